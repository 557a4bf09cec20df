* Gintrig stand-in: resistor load with a broken source line
* ============================================================================
* garbled.spice   stand-in whose source line is cut short
* ============================================================================

* The B source line ends inside its pwl() argument list.

.subckt gintrig VDD VSS
Rload VDD VSS 990
Bload VDD VSS I = pwl(time, 0, 0, 10n,
.ends gintrig
