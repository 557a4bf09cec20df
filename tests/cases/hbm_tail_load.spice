* Gintrig stand-in: clamp node forced through an HBM discharge and its tail
* ============================================================================
* hbm_tail_load.spice   clamp node plateau, drop and late climb
* ============================================================================

* v_first, v_drop and v_end are defined by the testbench. The clamp node
* holds v_first through the current peak, drops to v_drop by 1.1 us and climbs
* from 3 us to v_end at 4 us, so the pad at 3.9 us is 0.9 of the way up the
* climb, apart from its end value. The list ends on a flat segment out to 1 s,
* because pwl() extends its last segment.

.subckt gintrig VDD VSS

* clamp node
Bclamp VDD VSS V = pwl(time,
+   0,    0,
+   10n,  {v_first},
+   1u,   {v_first},
+   1.1u, {v_drop},
+   3u,   {v_drop},
+   4u,   {v_end},
+   1,    {v_end})

* GATE tracking the clamp node
Bgate GATE VSS V = 0.98*v(VDD)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
