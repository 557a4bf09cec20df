* Gintrig stand-in: clamp node forced through an HBM discharge
* ============================================================================
* hbm_load.spice   clamp node plateaus under an HBM discharge
* ============================================================================

* v_early, v_first, v_second, v_kick and v_late are defined by the
* testbench. The clamp node is forced, so the HBM network is a linear RLC
* driven by this piecewise-linear list, and the testbench solves it in
* closed form. The early plateau ends before the natural current peak near
* 18 ns. Pulling the node down to -v_kick from 250 ns drives a second current
* peak, above the first when v_kick is large enough. The list ends on a flat
* segment out to 1 s, because pwl() extends its last segment.

.subckt gintrig VDD VSS

* clamp node
Bclamp VDD VSS V = pwl(time,
+   0,    0,
+   2n,   {v_early},
+   7n,   {v_early},
+   8n,   {v_first},
+   99n,  {v_first},
+   100n, {v_second},
+   199n, {v_second},
+   200n, 0,
+   249n, 0,
+   250n, {-v_kick},
+   299n, {-v_kick},
+   300n, 0,
+   399n, 0,
+   400n, {v_late},
+   499n, {v_late},
+   500n, 0,
+   1,    0)

* GATE tracking the clamp node
Bgate GATE VSS V = 0.98*v(VDD)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
