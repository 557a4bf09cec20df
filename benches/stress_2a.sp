stress_2a: 2 A, 100 ns stress on an unpowered Gintrig
* ============================================================================
* stress_2a.sp   2 A TLP-like stress, pad VDD and gate oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source (50 ohm x 2 A + 3.6 V), rail and array metal
.param v_open  = 103.6
.param r_rail  = 0.3
.param r_array = 0.2

xdut clamp 0 gintrig

.include "$ROOT/benches/common/stress.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
