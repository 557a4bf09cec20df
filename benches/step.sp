Gintrig step: 200 mV in 10 ns above the corner supply
* ============================================================================
* step.sp   clamp current for a fast supply step
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

xdut vdd 0 gintrig

.include "$ROOT/benches/common/step.inc"

.end
