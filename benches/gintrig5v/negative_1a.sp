negative_1a: 1 A negative stress, VSS above VDD, on an unpowered Gintrig5v
* ============================================================================
* negative_1a.sp   Gintrig5v, 1 A negative stress, pad VDD and gate oxide
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

* stress source (50 ohm x 1 A + 3.3 V, negative), rail and array metal;
* r_array is the larger of its budget and the drawn macro's
* (tools/r_array.py)
.param v_open  = -53.3
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig5v

.include "$ROOT/benches/common/negative.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
