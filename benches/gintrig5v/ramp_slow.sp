Gintrig5v ramp_slow: 0 to 5.5 V in 1 ms through 10 ohm
* ============================================================================
* ramp_slow.sp   Gintrig5v, clamp current during a slow supply ramp
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

.param v_top = 5.5
.param r_sup = 10

xdut vdd 0 gintrig5v

.include "$ROOT/benches/common/ramp_slow.inc"

.end
