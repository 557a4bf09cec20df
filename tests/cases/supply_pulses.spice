* Gintrig stand-in: two trapezoidal current pulses
* ============================================================================
* supply_pulses.spice   two current pulses drawn from the supply
* ============================================================================

* t_first, t_second, t_edge, i_first and i_second are defined by the
* testbench. Each pulse rises over t_edge, stays flat for 4 t_edge and falls
* over t_edge. The flat top must be longer than the bench's largest time step,
* because the B source places no breakpoints at its corners. The list ends on
* a flat segment out to 1 s, because pwl() extends its last segment.

.subckt gintrig VDD VSS
Bload VDD VSS I = pwl(time,
+   0,                     0,
+   {t_first},             0,
+   {t_first+t_edge},      {i_first},
+   {t_first+5*t_edge},    {i_first},
+   {t_first+6*t_edge},    0,
+   {t_second},            0,
+   {t_second+t_edge},     {i_second},
+   {t_second+5*t_edge},   {i_second},
+   {t_second+6*t_edge},   0,
+   1,                     0)
.ends gintrig
