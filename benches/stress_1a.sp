stress_1a: 1 A, 100 ns stress on an unpowered Gintrig
* ============================================================================
* stress_1a.sp   1 A TLP-like stress, pad VDD, GATE hold, oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source (50 ohm x 1 A + 3.3 V), rail and array metal
.param v_open  = 53.3
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig

.include "$ROOT/benches/common/stress.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
