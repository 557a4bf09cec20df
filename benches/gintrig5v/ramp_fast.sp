Gintrig5v ramp_fast: 0 to 5.5 V in 100 ns through 10 ohm
* ============================================================================
* ramp_fast.sp   Gintrig5v, clamp release after a fast supply ramp
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

.param v_top = 5.5
.param r_sup = 10

xdut vdd 0 gintrig5v

.include "$ROOT/benches/common/ramp_fast.inc"

.end
