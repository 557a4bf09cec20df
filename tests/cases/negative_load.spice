* Gintrig stand-in: clamp node driven below VSS by a waveform
* ============================================================================
* negative_load.spice   clamp node below VSS at both generator edges
* ============================================================================

* v_bump, v_first and v_second are defined by the testbench. The clamp node
* rises to v_bump from 1 ns to 3 ns, above VSS. It reaches -v_first exactly
* at the end of the generator's rising edge and -v_second exactly at the start
* of its falling edge, and sits at -1 V in between, so a pulse that is late
* or short misses the deeper one. Every waveform is piecewise linear, so the
* pad peaks at a corner of this list, and the list ends on a flat segment out
* to 1 s because pwl() extends its last segment.

.subckt gintrig VDD VSS

* clamp node
Bclamp VDD VSS V = pwl(time,
+   0,    0,
+   1n,   {v_bump},
+   3n,   {v_bump},
+   4n,   0,
+   10n,  {-v_first},
+   20n,  -1,
+   100n, -1,
+   110n, {-v_second},
+   120n, 0,
+   1,    0)

* GATE tracking the clamp node
Bgate GATE VSS V = 0.98*v(VDD)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
