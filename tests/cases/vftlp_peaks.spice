* Gintrig stand-in: two clamp-node peaks and a GATE ramp
* ============================================================================
* vftlp_peaks.spice   clamp node with two peaks on a flat base
* ============================================================================

* v_base, v_first, v_second, t_first, t_second and t_width are defined by the
* testbench. The clamp node rises to v_base in 10 ps and peaks at t_first and
* t_second, each peak a triangle t_width wide on either side. Its slopes are
* shallow against the bench's 1 ps step, so the sample nearest each corner
* reads the peak within a few mV. GATE rises at 0.2 V/ns, so GATE at the peak
* tells its time. The list ends on a flat segment out to 1 s, because pwl()
* extends its last segment.

.subckt gintrig VDD VSS

* clamp node
Bclamp VDD VSS V = pwl(time,
+   0,                    0,
+   10p,                  {v_base},
+   {t_first - t_width},  {v_base},
+   {t_first},            {v_first},
+   {t_first + t_width},  {v_base},
+   {t_second - t_width}, {v_base},
+   {t_second},           {v_second},
+   {t_second + t_width}, {v_base},
+   1,                    {v_base})

* GATE ramp
Bgate GATE VSS V = pwl(time, 0, 0, 10n, 2, 1, 2)

* detector tap
Rtop  VDD DET 1k
Rbot  DET VSS 1k

.ends gintrig
