hbm_4kv: 4 kV human-body-model discharge into an unpowered Gintrig
* ============================================================================
* hbm_4kv.sp   4 kV HBM discharge, pad VDD, current and oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* HBM level, run length, rail and array metal
* GATE is left above the falling pad with neither pull-down driven, so it
* holds for microseconds and the BFET conducts through the whole tail. The
* run ends at 2 us, when the 100 pF has discharged and no release can raise
* the pad.
.param v_hbm   = 4000
.param t_stop  = 2u
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig

.include "$ROOT/benches/common/hbm.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
