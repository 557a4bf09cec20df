* Gintrig stand-in: early clamp-node bump ahead of a higher plateau
* ============================================================================
* stress_early.spice   clamp node with a bump in the first 3 ns
* ============================================================================

* v_bump, v_dip and v_top are defined by the testbench. The bump is flat from
* 1 ns to 2 ns, so the pad peaks at 2 ns within a print step. After 3 ns the
* clamp node climbs to v_top, above the bump, which only a window that runs
* past 3 ns would report.

.subckt gintrig VDD VSS

* clamp node
Bclamp VDD VSS V = pwl(time,
+   0,    0,
+   1n,   {v_bump},
+   2n,   {v_bump},
+   2.5n, {v_dip},
+   10n,  {v_top},
+   110n, {v_top},
+   120n, 0,
+   1,    0)

* GATE tracking the clamp node
Bgate GATE VSS V = 0.98*v(VDD)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
