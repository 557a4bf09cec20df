Gintrig standby: supply current at the corner supply
* ============================================================================
* standby.sp   standby current, averaged from a transient
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

xdut vdd 0 gintrig

.include "$ROOT/benches/common/standby.inc"

.end
