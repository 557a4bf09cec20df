* Gintrig stand-in: one resistor across the supply
* ============================================================================
* supply_resistor.spice   990 ohm load across the supply
* ============================================================================

* With the 10 ohm source resistance of the supply benches, the clamp
* current is exactly v(sup) / 1 kohm.

.subckt gintrig VDD VSS
Rload VDD VSS 990
.ends gintrig
