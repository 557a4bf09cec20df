Gintrig ramp_fast: 0 to 1.98 V in 100 ns through 10 ohm
* ============================================================================
* ramp_fast.sp   clamp release after a fast supply ramp
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

.param v_top = 1.98
.param r_sup = 10

xdut vdd 0 gintrig

.include "$ROOT/benches/common/ramp_fast.inc"

.end
