pad_ns_1a: 1 A, 100 ns, PAD negative against VSS, pad cell before Gintrig5v
* ============================================================================
* pad_ns_1a.sp   Gintrig5v, pad cell, 1 A PAD negative against VSS
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

* stress source (50 ohm x 1 A + 2.0 V, negative), rail and array metal;
* r_array is the larger of its budget and the drawn macro's
* (tools/r_array.py)
.param v_open  = -52.0
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig5v

.include "$ROOT/benches/common/pad.inc"
.include "$ROOT/benches/common/pad_ns.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
