pad_nd_1a: 1 A, 100 ns, PAD negative against VDD, pad cell before Gintrig
* ============================================================================
* pad_nd_1a.sp   Gintrig, pad cell, 1 A PAD negative against VDD
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source (50 ohm x 1 A + 4.5 V, negative), rail and array metal
.param v_open  = -54.5
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig

.include "$ROOT/benches/common/pad.inc"
.include "$ROOT/benches/common/pad_run.inc"
.include "$ROOT/benches/common/pad_nd.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
