Gintrig5v step: 200 mV in 10 ns above the corner supply
* ============================================================================
* step.sp   Gintrig5v, clamp current for a fast supply step
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

xdut vdd 0 gintrig5v

.include "$ROOT/benches/common/step.inc"

.end
