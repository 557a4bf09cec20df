hbm_2kv: 2 kV human-body-model discharge into an unpowered Gintrig5v
* ============================================================================
* hbm_2kv.sp   Gintrig5v, 2 kV HBM discharge, tail, current and oxide
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

* HBM level, run length, rail and array metal; r_array is the larger of
* its budget and the drawn macro's (tools/r_array.py)
* After the current peak the clamp regulates near DET + |Vtp| while the
* 100 pF still holds charge, and a driver NMOS that pulls GATE down too early
* leaves the rail charged with the clamp off. The tail ends by about 1.4 us,
* so the run goes to 4 us and the pad is read at 3.9 us.
.param v_hbm   = 2000
.param t_stop  = 4u
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig5v

.include "$ROOT/benches/common/hbm.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
