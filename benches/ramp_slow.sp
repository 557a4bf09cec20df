Gintrig ramp_slow: 0 to 1.98 V in 1 ms through 10 ohm
* ============================================================================
* ramp_slow.sp   clamp current during a slow supply ramp
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

.param v_top = 1.98
.param r_sup = 10

xdut vdd 0 gintrig

.include "$ROOT/benches/common/ramp_slow.inc"

.end
