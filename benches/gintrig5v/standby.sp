Gintrig5v standby: supply current at the corner supply
* ============================================================================
* standby.sp   Gintrig5v, standby current, averaged from a transient
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

xdut vdd 0 gintrig5v

.include "$ROOT/benches/common/standby.inc"

.end
