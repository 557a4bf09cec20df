negative_1a: 1 A negative stress, VSS above VDD, on an unpowered Gintrig
* ============================================================================
* negative_1a.sp   1 A negative stress, pad VDD and gate oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source (50 ohm x 1 A + 3.3 V, negative), rail and array metal
.param v_open  = -53.3
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig

.include "$ROOT/benches/common/negative.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
