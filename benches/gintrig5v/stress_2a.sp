stress_2a: 2 A, 100 ns stress on an unpowered Gintrig5v
* ============================================================================
* stress_2a.sp   Gintrig5v, 2 A TLP-like stress, pad VDD and gate oxide
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

* stress source (50 ohm x 2 A + 7.0 V), rail and array metal; r_array is
* the larger of its budget and the drawn macro's (tools/r_array.py)
.param v_open  = 107.0
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig5v

.include "$ROOT/benches/common/stress.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
