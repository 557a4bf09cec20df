* Gintrig stand-in: current sink with DET and GATE offsets at rest
* ============================================================================
* powered_load.spice   clamp current profile for the powered bench
* ============================================================================

* i_first, i_second, i_tail_first, i_tail_second, det_offset and gate_rest
* are defined by the testbench. The sink follows the generator's edges, so
* the pad sits at 53.3 V - 50 ohm x current on the flat top. After the
* pulse it draws i_tail_first to 1 us and i_tail_second to 2 us, then 3 mA
* with a dip to 0.5 mA at 2.5 us, then 2 mA to 5.5 us, then nothing. Every
* segment is linear, and the list ends flat out to 1 s.

.subckt gintrig VDD VSS

* clamp current
Bload VDD VSS I = pwl(time,
+   0,       0,
+   10n,     {i_first},
+   60n,     {i_first},
+   61n,     {i_second},
+   110n,    {i_second},
+   120n,    {i_tail_first},
+   1u,      {i_tail_first},
+   1.01u,   {i_tail_second},
+   2u,      {i_tail_second},
+   2.01u,   3m,
+   2.5u,    3m,
+   2.51u,   0.5m,
+   2.6u,    0.5m,
+   2.61u,   2m,
+   5.5u,    2m,
+   5.51u,   0,
+   1,       0)

* detector node and BFET gate at rest
Bdet  DET  VSS V = v(VDD, VSS) - {det_offset}
Bgate GATE VSS V = {gate_rest}

.ends gintrig
