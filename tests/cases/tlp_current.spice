* Gintrig stand-in: clamp current set by a waveform
* ============================================================================
* tlp_current.spice   current drawn from the rail, by time
* ============================================================================

* i_out, i_first, i_second, i_early and i_late are defined by the testbench.
* During the pulse the stand-in draws i_out, except from 68 to 92 ns, where
* it draws i_first and then i_second, crossing over symmetrically about
* 80 ns. The mean from 70 to 90 ns is therefore the mean of the two. After
* the pulse it draws i_early from 24 to 26 us and i_late from 29 to 31 us,
* each with 0.5 us edges, and nothing otherwise. The list ends on a flat
* segment out to 1 s, because pwl() extends its last segment. Nothing else
* draws current, so the clamp branch carries exactly this waveform.

.subckt gintrig VDD VSS
Bload VDD VSS I = pwl(time,
+   0,      0,
+   10n,    {i_out},
+   66n,    {i_out},
+   68n,    {i_first},
+   79n,    {i_first},
+   81n,    {i_second},
+   92n,    {i_second},
+   94n,    {i_out},
+   110n,   {i_out},
+   120n,   0,
+   24u,    0,
+   24.5u,  {i_early},
+   25.5u,  {i_early},
+   26u,    0,
+   29u,    0,
+   29.5u,  {i_late},
+   30.5u,  {i_late},
+   31u,    0,
+   1,      0)

* detector node and BFET gate at rest, for the oxide lines
Rdet  DET  VSS 1k
Rgate GATE VSS 1k

.ends gintrig
