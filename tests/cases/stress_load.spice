* Gintrig stand-in: clamp node and GATE driven by waveforms
* ============================================================================
* stress_load.spice   clamp node and GATE set by waveforms
* ============================================================================

* v_rest, v_first, v_second, hold_first and hold_second are defined by the
* testbench. The unpowered case sets v_rest to 0 V, because the stress bench
* divides by the clamp node over the whole run.
* A B source pwl() extends its last segment past the final point, so every
* list ends on a flat segment out to 1 s.

.subckt gintrig VDD VSS

* clamp node, one plateau per half of the flat top
Bclamp VDD VSS V = pwl(time,
+   0,    {v_rest},
+   10n,  {v_first},
+   50n,  {v_first},
+   60n,  {v_second},
+   110n, {v_second},
+   120n, {v_rest},
+   1,    {v_rest})

* GATE crosses 0.9 V rising at 2 ns, falling at 5 ns and rising again before
* 10 ns, then follows the clamp node at 0.98 with one dip per plateau
Bgate GATE VSS V = pwl(time,
+   0,    0,
+   4n,   1.8,
+   6n,   0,
+   10n,  {0.98*v_first},
+   20n,  {0.98*v_first},
+   22n,  {hold_first*v_first},
+   28n,  {hold_first*v_first},
+   30n,  {0.98*v_first},
+   50n,  {0.98*v_first},
+   60n,  {0.98*v_second},
+   70n,  {0.98*v_second},
+   72n,  {hold_second*v_second},
+   78n,  {hold_second*v_second},
+   80n,  {0.98*v_second},
+   110n, {0.98*v_second},
+   120n, 0,
+   1,    0)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
