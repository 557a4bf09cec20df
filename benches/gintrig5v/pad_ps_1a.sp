pad_ps_1a: 1 A, 100 ns, PAD positive against VSS, pad cell before Gintrig5v
* ============================================================================
* pad_ps_1a.sp   Gintrig5v, pad cell, 1 A PAD positive against VSS
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

* stress source (50 ohm x 1 A + 9.0 V), rail and array metal;
* r_array is the larger of its budget and the drawn macro's
* (tools/r_array.py)
.param v_open  = 59.0
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig5v

.include "$ROOT/benches/common/pad.inc"
.include "$ROOT/benches/common/pad_run.inc"
.include "$ROOT/benches/common/pad_ps.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
