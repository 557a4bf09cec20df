* Gintrig stand-in: clamp node forced, no GATE net
* ============================================================================
* stress_no_gate.spice   clamp node forced, GATE net absent
* ============================================================================

.subckt gintrig VDD VSS

* clamp node
Bclamp VDD VSS V = pwl(time, 0, 0.1, 10n, 2.5, 110n, 2.5, 120n, 0.1, 1, 0.1)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
