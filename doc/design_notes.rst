.. ============================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ============================================================================

Gintrig design notes
====================

Each note gives a failure met while the circuit was built, its cause and its
fix. Figures are from the schematic unless a note names the extracted core
(driver, keeper and BFET extracted, detector as a schematic) or the extracted
macro (the whole clamp drawn as one cell). Runs named ``signoff sim`` or
``signoff run`` use signoff/gintrig.toml unless a note names another
configuration, and the other runs are single ngspice decks with the kit's
combined models, written while sizing and not kept in the project.

1 BFET width over the kit's bins
--------------------------------

A single nfet_01v8 of 3000 um (nf = 150) stopped ngspice with "could not find
a valid modelname". The kit bins the device on its total width, and the widest
bin ends at 1010 um. The array is therefore built from six repeated devices of
600 um with 30 fingers each.

2 Driver PMOS leakage at ff and 125 C
-------------------------------------

With a first-cut driver PMOS of 100 um at L = 0.15 um, a 1 ms ramp to 1.98 V drew a 336 uA peak
at ff and 125 C, against the 200 uA row, with the rail near 0.46 V. The standby
current at 1.98 V was 17 uA. The 0.15 um pfet_01v8 leaks enough with its gate
at its source to hold GATE within a few millivolts of a rail under 0.5 V, and
the BFET then conducts in weak inversion. A 200 um PMOS leaks 36 uA at 0.15 um
and 0.9 nA at 0.25 um (ff, 125 C, 1.98 V). The PMOS was moved to L = 0.25 um.
The 1 ms ramp now peaks at 0.30 uA at ff_hot (``signoff run``).

3 Trip point below the window
-----------------------------

With the keeper in place and the PMOS at L = 0.25 um, the DC trip point of the
driver fell to 0.52 of the rail at 1.8 V (tt), below the 0.6 to 0.8 window of
the plan. The trip point at a 1.8 V rail sits where the PMOS is near its
threshold, so it moves little with the NMOS size. The NMOS was lengthened to
2 um and the keeper to 10 um, and the PMOS widened to 200 um. The DC trip point
is still about 0.59 of the rail at 1.8 V at tt and 0.49 at ss, -40 C, so the
window is not met yet.
The hold that the window protects was met. In stress_1a GATE stayed at 0.91
of the clamp node or more from 10 ns to 110 ns at every corner (0.917 at
ss_cold), and at 0.99 or more at tt (``signoff sim``). The window has since
been retired in favour of direct budgets on the hold and on the release after
the fast ramp (review finding R11), so the trip point is no longer sized.

4 Turn-on budget
----------------

stress_1a prints t_gate, the time at which GATE reaches 0.9 V. It is 1.50 ns
at tt and 1.30 ns at ss_cold, against a budget of 0.5 ns. A stronger driver
does not help. In an early sizing run, 400 um of PMOS in place of 100 um moved
t_gate by under 20 ps. Once the BFET conducts, its current sets the clamp node
and GATE together, and GATE sits below the clamp node. GATE therefore reaches
0.9 V only when the generator drives at least the current that the BFET
carries with 0.9 V on gate and drain. That is 128 mA at tt, which the 50 ohm
generator reaches at about 7.4 V open circuit, 1.4 ns into its rise. The
budget was set to keep the rail from following the generator before the BFET
conducts, and that is met. The pad stays under 1.75 V at tt and under 1.93 V
at ss_cold in the first 2 ns (``make plots`` data, schematic). No fix was
made, because a narrower BFET would meet the budget only by clamping worse.
The budget has been replaced by v_early, the highest pad VDD in the first
3 ns, which must not exceed vdd_90ns (review finding R10).

5 Hold ratio at t = 0
---------------------

stress_1a divided GATE by the clamp node over the whole run to find its least
ratio. On an unpowered rail the clamp node can be exactly 0 V at t = 0, and
ngspice then stops with a divide error and prints no gate_hold_min. The short
test of that measurement found it. The divisor now carries a 1 uV offset,
which moves the ratio by under 1 ppm on a 1.5 V clamp node.

6 Keeper length at ss
---------------------

The keeper was first lengthened from 10 um to 20 um to make it as weak as its
task allows. With L = 20 um the operating point of every bench failed at
ss_cold and ss_hot ("timestep too small" after gmin and source stepping), in
``signoff sim`` runs on the schematic. At L = 15 um every corner converges,
and the keeper still sinks 58 nA with GATE at 10 mV at ff and 125 C, against
about 1 nA of driver PMOS leakage (a single ngspice deck of the two devices).
The keeper was set to 0.42 / 15 um. The weaker keeper lifted the least hold
at ss_cold from 0.920 to 0.953 on the schematic, because the keeper, with its
gate on the rail, is the main pull-down on GATE while DET is still low. The
driver NMOS went from 2 um to 8 um, which added only 0.007 more.

7 Detector fault after the hold repair
--------------------------------------

The planted detector fault was a slip of one decimal place in the resistor
length, which left a time constant of about 22 ns. After the driver NMOS and
keeper were weakened, that slip gave only 2.51 V at tt (``signoff sim`` on the
schematic), under the 3.3 V of clamp_tt, because the weaker pull-down holds
GATE up for longer after DET has charged. It still fails the hold budget
(gate_hold_min 0.739). The fault now slips the decimal point by two places,
1.0735 um in place of 107.35 um, about 4 ns, and clamp_tt reads 5.33 V with it
on the extracted core (``signoff run``). The design was not changed to catch
it.

8 Wire loads in the drawn blocks
--------------------------------

The first LVS run of the BFET failed on the two ideal capacitors that stood in
for its wire loads. The drawn blocks lost their estimated loads, and the
extracted netlist now carries the real ones. They are larger than estimated
(0.82 pF from VDD to VSS in place of 250 fF, and about 0.18 pF on GATE in place
of 50 fF), and the figures of the extracted core are still within every row.

9 Driver NMOS gate contact
--------------------------

The driver's first layout failed DRC on metal1 width and spacing next to the
NMOS gate. With the generator's bottom gate contact turned off, the generator
centres the device's bounding box, which moved the channel 0.155 um down
under the painted straps. Both gate contacts were kept, and the source was
tied across to the contacted right side of its guard ring instead. The
keeper is drawn the same way.

10 BFET rails and via3
----------------------

With metal4 rails 1.8 um tall, the via3 blocks under them cost 16 mOhm a net
and r_array came to 0.1375 ohm. The rails were made 3.0 um tall, which doubled
the via3 cuts and brought r_array to 0.1219 ohm for 214 um2 more area.

11 Crossings
------------

Each bench was run at the four crossings of the corners, on the schematic
after the repairs of notes 6 and 7 and on the extracted core. Every row of
the specification and every budget is met at each crossing, so no block was
mended there. The least hold is at ff_cold_low, where the fast driver NMOS
and the low detector constant release GATE earliest. The release after the
fast ramp is slowest at ss_hot_high, where the detector constant is highest.

The schematic run used ``signoff sim crossings/gintrig_crossings.toml BENCH
--corner CROSSING --samples 0 --schematic`` for each bench and crossing, which
is what ``make crossings VIEW=schematic`` runs. That schematic still held the
BFET's estimated wire loads, while those of the driver and keeper (65 fF in
all) had already been removed. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 1 A peak (V)
     - 1 A at 90 ns (V)
     - v_early (V)
     - gate_hold_min
     - 2 A peak (V)
     - ramp_fast i_2us (A)
     - ramp_fast i_3us (A)
     - ramp_slow i_peak (A)
     - step i_peak (A)
     - standby (A)
   * - ss_cold_high
     - 2.016
     - 2.001
     - 1.867
     - 0.988
     - 3.036
     - 2.6e-08
     - 7.2e-10
     - 1.4e-08
     - 4.2e-05
     - 2.5e-11
   * - ff_cold_low
     - 1.995
     - 1.956
     - 1.780
     - 0.947
     - 2.929
     - 3.2e-10
     - 2.9e-11
     - 1.3e-08
     - 3.8e-05
     - 3.1e-11
   * - ff_hot_low
     - 2.093
     - 2.079
     - 1.591
     - 0.991
     - 3.252
     - 5.3e-07
     - 3e-07
     - 4.5e-07
     - 3.9e-05
     - 2.4e-07
   * - ss_hot_high
     - 2.154
     - 2.141
     - 1.661
     - 0.991
     - 3.351
     - 6.4e-06
     - 2.2e-07
     - 2.5e-07
     - 4.1e-05
     - 1.6e-07

The extracted run is ``make crossings``, with the driver, keeper and BFET
extracted and the detector as a schematic. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 1 A peak (V)
     - 1 A at 90 ns (V)
     - v_early (V)
     - gate_hold_min
     - 2 A peak (V)
     - ramp_fast i_2us (A)
     - ramp_fast i_3us (A)
     - ramp_slow i_peak (A)
     - step i_peak (A)
     - standby (A)
   * - ss_cold_high
     - 1.994
     - 1.979
     - 1.855
     - 0.987
     - 2.991
     - 2.9e-08
     - 1.2e-09
     - 1.7e-08
     - 5.6e-05
     - 4.1e-10
   * - ff_cold_low
     - 1.968
     - 1.933
     - 1.802
     - 0.948
     - 2.885
     - 7.8e-10
     - 4.1e-10
     - 1.5e-08
     - 5.2e-05
     - 4.1e-10
   * - ff_hot_low
     - 2.068
     - 2.055
     - 1.588
     - 0.991
     - 3.204
     - 6.6e-07
     - 3e-07
     - 5.1e-07
     - 5.3e-05
     - 2.4e-07
   * - ss_hot_high
     - 2.131
     - 2.118
     - 1.684
     - 0.991
     - 3.304
     - 1.7e-05
     - 2.5e-07
     - 2.9e-07
     - 5.5e-05
     - 1.6e-07

12 r_array of the drawn BFET
----------------------------

tools/r_array.py reads the BFET's GDS and traces VDD and VSS from their metal4
labels down to the diffusion. The cuts of each layer share the current
evenly, so a cut stage is the resistance of one cut over the number of cuts.
Each conductor piece is solved as a line along its long axis, with the cuts
below drawing equal current and those above held at 0 V. The metal4 rails are
the ports and are not counted. The resistances per cut and per square are
those of the SkyWater SKY130 PDK documentation, Parasitic Layout Extraction,
section Resistance Values: licon on n-diffusion 185 ohm, mcon 9.3 ohm, via
4.5 ohm, via2 and via3 3.41 ohm, local interconnect 12.8 ohm/sq, metal1 and
metal2 0.125 ohm/sq and metal3 0.047 ohm/sq. The stages are given below, in
mOhm, from the script's run on the drawn array.

.. list-table::
   :header-rows: 1

   * - Stage
     - VDD (mOhm)
     - VDD cuts or pieces
     - VSS (mOhm)
     - VSS cuts or pieces
   * - licon
     - 35.44
     - 5220
     - 35.05
     - 5278
   * - li strips
     - 0.83
     - 90
     - 0.82
     - 91
   * - mcon
     - 1.88
     - 4950
     - 1.86
     - 5005
   * - metal1 strips
     - 0.33
     - 90
     - 0.33
     - 91
   * - via1
     - 2.50
     - 1800
     - 2.47
     - 1820
   * - metal2 bands
     - 0.26
     - 4
     - 0.22
     - 4
   * - via2
     - 3.04
     - 1120
     - 2.84
     - 1200
   * - metal3 straps
     - 9.46
     - 14
     - 8.83
     - 15
   * - via3
     - 8.12
     - 420
     - 7.58
     - 450
   * - Sum
     - 61.9
     -
     - 60.0
     -

The array therefore adds 0.122 ohm in series with the clamp. Both stress
benches carry the larger of that and the 0.2 ohm budget, which is 0.2 ohm,
and tests/test_r_array.py fails when either carries less than the computed
figure. The script has since been changed (note 23), and it now reads
0.1236 ohm for the array alone and 0.097 ohm from the macro's pins.

13 Model capacitances at one bias
---------------------------------

The first model took its rail, GATE and gate-drain capacitances from one AC
run at the flat-top bias (rail 2.0 V, GATE 1.9 V). At ss_cold it gave an early
pad peak of 2.105 V at 0.6 ns, against 1.903 V on the transistors, because the
BFET gate capacitance is only 3.7 pF below threshold against 5.7 pF in
inversion, so the model's GATE charged too slowly. The peak still agreed
within 3.3%, but it fell at the wrong time. Each capacitance is now a curve
against voltage, swept from 0 to 6 V by the model bench, and the early peak at
ss_cold reads 1.897 V (model bench, ``signoff sim``).

14 Model table interpolation
----------------------------

With plain bilinear interpolation of the BFET table (0.1 V steps), the model
read 1.0166 A where the extracted array carries 1.0203 A at ss_cold (drain
1.526 V, gate 1.456 V). The BFET is in saturation there, so the model raised
its clamp node by 29 mV to make up the missing 0.4%, and the end-of-pulse
peak read 1.2% high. The tables are now interpolated with cubics, on the
current along the drain axis and on asinh of the current along the gate axis,
which read 1.0204 A at the same point.

15 Model capacitance run with the detector fault
------------------------------------------------

The first capacitance run kept the detector in the circuit. With the
detector fault (a 4 ns constant) the shorted resistor no longer isolated the
MIM at 100 MHz, and DET carried the rail's AC signal into the driver, so the
fitted gate-drain capacitance came out negative and the model bench stopped
on its own range check. A fault that crashes the bench is not a catch. DET is
now held at the rail by a source during the capacitance run, and the
detector's own share of the rail edge stays in its fitted feed-through.

16 Newton at table cell edges
-----------------------------

The slopes of the cubic tables jump at cell edges, and at tt Newton cycled
there by 26 uV at 117.7 ns with a residual near zero, so the model stopped.
Such a cycle is now accepted below 0.1 mV once half the iterations are spent,
and a step that still fails is split in four, down to 1/64 of it. With the
detector fault, GATE was pushed below VSS after the pulse by the gate-drain
coupling, off the tables, which start at VSS. A node held at a table edge now
counts as settled there.

17 Detector segment length after the fold
-----------------------------------------

The detector resistor was folded into eight segments, so that it fits below
the BFET array (note 19). At half the old length, eight segments of 53.675 um
read 101.1 kohm at tt, 1.1% above the four segments of 107.35 um, because the
kit's model adds about 278 ohm of head resistance to every segment (an
ngspice operating-point run on the kit's tt corner gave 277.5 ohm plus
230.3 ohm/um). The segments are 53.07 um long, which gives 100.0 kohm.

18 Detector ring contacts at the corners
----------------------------------------

With metal1 and contacts on 100% of every side of the detector's guard ring,
the generator's contact strips overlapped at the corners, and Magic's full
rules gave 10 errors (mcon.1, mcon.2 and met1.1). Each side is now covered to
90%, which clears them.

19 Detector fold and floorplan
------------------------------

The generator draws the four 107.35 um segments with their ring in
8.6 x 113.1 um, which is longer than the 89.3 um array, so the detector could
not be placed beside or below the array without widening the macro to about
113 um. Of the two ways out, the fold was chosen. The eight segments of note
17 and their ring take 16.3 x 59 um, and the two MIMs (metal3 and metal4) are
placed over the resistor (poly, local interconnect and metal1), so the
detector takes 22.6 x 58.9 um. Placing the MIMs over the driver and keeper
was not enough on its own, because the full-length resistor still did not
fit beside the array, and the two blocks (260 um2) are far smaller than the
MIM pair (1,115 um2). The macro's bounding box is 90.635 x 51.3 um
(4646.8 um2, ``signoff run signoff/gintrig_macro.toml``), against a budget
of 6,000 um2.

20 MIM spacing to the array's straps
------------------------------------

The first placement left the MIMs 1.0 um below the array's metal3 straps, and
Magic's full rules gave 51 errors of capm.11 (a MIM at least 1.34 um from
unrelated metal3). The detector was moved 0.5 um further from the array.

21 Via on the driver's guard ring
---------------------------------

The via1 that takes the driver NMOS's ring up to the VSS strap failed via.5a,
because the generator's ring metal1 is narrower there than its bounding box
shows. A metal1 patch in the top cell now encloses the via, kept 0.15 um from
the driver's own metal1.

22 Wiring capacitance on DET
----------------------------

The drawn detector carries 106.6 fF of wiring (``signoff run
signoff/gintrig_detector.toml``), 95 fF of it from DET to VSS, and most of
that is Magic counting the metal4 top plate over the metal3 bottom plate
(about 951 um2) beside the MIM's own model, which probably counts that
capacitance twice. The extracted 63% time of the detector is about 5% above
the schematic's at ss_cold (159.5 ns from ``signoff run
signoff/gintrig_detector.toml`` against 151.0 ns from ``signoff sim
signoff/gintrig_detector.toml block_detector --schematic``), and the model's
fitted constant at ss_cold went from 176 ns on the core to 183.6 ns on the
macro. The row holds with margin
at every corner and crossing, so nothing was changed. The longer constant
raised gate_hold at ss_cold from 0.954 to 0.959 and slowed the release at
ff_hot (i_2us from 3.1 uA to 4.0 uA).

23 Current per via cut
----------------------

To print the worst current per cut, tools/r_array.py needs the spread of
current over the cuts of each layer. The first rule held every cut above a
conductor at 0 V, which sent most of the current through the first row of each
array, and on the BFET the worst via3 read about six times the mean. Each cut
now reaches 0 V through its own resistance, and the same solution gives the
conductor's power. Each line branch's resistance is also integrated over its
width in place of the width at its middle. The array alone now reads
0.1236 ohm in place of 0.1219 ohm, and the small hand-made test case gives
the same figures as before.

24 A drawn macro and its listed leaves
--------------------------------------

How signoff treats a drawn top cell beside its listed leaves was settled with
``signoff extract signoff/gintrig.toml gintrig`` and one ``signoff sim
signoff/gintrig.toml stress_1a --corner tt``, first on a rough top cell in a
scratch copy and then on the macro. With gintrig listed with its layout and
the assembly cells/gintrig.spice as its schematic, every bench's cell netlist
holds the macro alone, extracted flat by Magic, and the deck's own copy of
the assembly is dropped. The leaves stay listed with their layouts, for the
area rows, and the model bench, which lists all five cells, receives all five
extracted subcircuits, so its block runs keep the leaves while its stress
runs the macro. DET and GATE are nets of the assembly and are labelled in the
macro's top cell, so the benches still probe them as v(xdut.det) and
v(xdut.gate). On the rough top cell, whose nets did not match, the same probe
failed by name, so the labels matter under a layout fault too. The DET label
sits on the detector's DET wire and the GATE label on the GATE trunk, so that
under the routing fault of DET and GATE swapped both nets keep a label.
report.json of the sign-off notes no cell of gintrig.toml as simulated from
its SPICE netlist, and no row as met on the schematic.

25 LVS and the detector's resistor length
-----------------------------------------

The tool's notes say that LVS does not compare resistor bodies. With the
detector's segment length slipped by two decimal places, ``signoff extract
signoff/gintrig_detector.toml gintrig_detector`` still reported a mismatch of
the merged series length (424.56 um in the schematic against 4.24 um in the
layout). The detector's row detector_time_constant catches the same fault
(5.2 to 9.1 ns against at least 120 ns), and so do clamp_tt and
model_vdd_peak in signoff/gintrig.toml.

26 r_array from the macro's pins
--------------------------------

tools/r_array.py now traces each net from its label on the macro's metal5
plate down through via4, the metal4 plate, via3 and the array's own layers to
the diffusion of gintrig_bfet, with the bus taken to land evenly over the whole
metal5 plate. The plates are solved on a grid of about 0.13 um, and the other
conductors as lines, as before. Metal4 and metal5 are 0.047 and 0.029 ohm/sq
and a via4 cut 0.38 ohm (SkyWater SKY130 PDK documentation, Parasitic Layout
Extraction, section Resistance Values). The stages below are in mOhm, from the
script's run on the drawn macro.

.. list-table::
   :header-rows: 1

   * - Stage
     - VDD (mOhm)
     - VSS (mOhm)
   * - licon
     - 35.44
     - 35.05
   * - li strips
     - 0.83
     - 0.82
   * - mcon
     - 1.88
     - 1.86
   * - metal1 strips
     - 0.40
     - 0.39
   * - via1
     - 2.50
     - 2.47
   * - metal2 bands
     - 0.31
     - 0.26
   * - via2
     - 3.04
     - 2.84
   * - metal3 straps
     - 1.79
     - 1.67
   * - via3
     - 1.62
     - 1.52
   * - metal4 plate
     - 0.08
     - 0.08
   * - via4
     - 1.01
     - 1.01
   * - metal5 plate
     - 0.01
     - 0.01
   * - Sum
     - 48.9
     - 48.0

The plates take via3 along the whole length of each strap, so the metal3
stage falls from about 9 mOhm to under 2 mOhm, and the macro reads 0.097 ohm
against 0.124 ohm for the array alone from its end rails. The benches still
carry 0.2 ohm.

27 Crossings on the macro
-------------------------

``make crossings`` was run again on the extracted macro, with the detector's
and the macro's block benches added to crossings/gintrig_crossings.toml.
Every row and budget is met at each crossing, so no block was mended. The
least hold is 0.954 at ff_cold_low, the slowest release 24 uA at 2 us at
ss_hot_high, the worst 2 A peak 3.304 V at ss_hot_high, the detector's 63%
time 162 to 293 ns and the rail capacitance 2.58 to 2.78 pF. The datasheet
gives the figures of each crossing.

28 Powered stress above 3.3 V
-----------------------------

The powered bench (benches/powered.sp) holds the pad at 1.98 V through
10 ohm from a supply that only sources, up to 0.2 A, and adds the 1 A,
100 ns stress from a generator that idles at 1.98 V. On the extracted macro
(``signoff run``) the pad peaks at 3.69 V at tt, 4.17 V at ss_cold, 3.53 V
at ss_hot and 3.42 V at ff_hot, against the 3.3 V of the powered_peak stretch
row. DET starts at the rail, so the driver PMOS only opens once the rail is
a PMOS threshold above DET. At tt and ss_cold the rail then regulates near
DET + \|Vtp\| and creeps up with DET until the end of the flat top (DET is
2.44 V at 110 ns at tt). At ss_hot and ff_hot, where the thresholds are
lower, the peak is a spike of about 0.5 ns while GATE charges. The release
row is met at every corner with both supplies. The clamp current 5 us after
the stress is at most 0.3 uA, and it falls under 1 mA 0.23 to 1.71 us after
the stress starts. The rail browns out below 1.62 V for up to 1.23 us
(ss_hot) on the full supply and 0.96 us on the 50 mA supply, and its lowest
point is 0.19 V (ff_hot, 50 mA).

29 Powered-stress study within the four blocks
----------------------------------------------

tools/powered_study.py (``make powered-study``) edits one device of the
schematic netlist that signoff composes and runs the powered bench with both
supplies at every corner, and the 1 A stress, step, fast ramp and standby
benches at ss_cold and ff_hot. The tables below give its figures, all on the
schematic, where the baseline reads 3.709 V at tt against 3.694 V extracted.
"failed" marks a run in which ngspice found no operating point. The first
table gives what each variant buys on the powered stress, with the release
and the brown-out of both supplies taken at their worst corner.

.. list-table::
   :header-rows: 1

   * - Variant
     - Powered peak tt / ss_cold / ss_hot / ff_hot (V)
     - 0.2 A: latest fall under 1 mA (us)
     - 0.2 A: longest below 1.62 V (us)
     - 50 mA: latest fall under 1 mA (us)
     - 50 mA: lowest rail (V)
     - 50 mA: longest below 1.62 V (us)
   * - baseline
     - 3.709 / 4.145 / 3.521 / 3.403
     - 1.57
     - 1.11
     - 1.3
     - 0.182
     - 0.839
   * - driver PMOS 2000 um
     - 3.962 / 4.542 / 3.771 / 3.529
     - 1.1
     - 0.604
     - 1.34
     - 0.424
     - 0.817
   * - driver PMOS 100 um
     - 3.745 / 4.162 / 3.639 / 3.536
     - 1.6
     - 1.14
     - 1.31
     - 0.171
     - 0.859
   * - driver PMOS 50 um
     - 3.852 / 4.195 / 3.801 / 3.694
     - 1.32
     - 0.865
     - 1.07
     - 0.194
     - 0.615
   * - driver PMOS L 0.20 um
     - 3.621 / 4.069 / 3.427 / 3.301
     - 1.62
     - 1.16
     - 1.35
     - 0.181
     - 0.88
   * - driver PMOS L 0.18 um
     - 3.526 / 3.998 / 3.363 / 3.165
     - 1.68
     - 1.2
     - 1.4
     - 0.181
     - 0.919
   * - driver PMOS L 0.15 um
     - 3.284 / 3.791 / 3.182 / failed
     - failed
     - failed
     - failed
     - failed
     - failed
   * - keeper L 2 um
     - 3.858 / 4.319 / 3.623 / 3.407
     - 0.598
     - 0.365
     - 0.586
     - 0.191
     - 0.35
   * - keeper L 6 um
     - 3.768 / 4.224 / 3.524 / 3.406
     - 1.09
     - 0.748
     - 0.925
     - 0.183
     - 0.578
   * - keeper L 20 um
     - 3.695 / failed / failed / 3.402
     - failed
     - failed
     - failed
     - failed
     - failed
   * - detector 3 pF
     - 3.573 / 3.94 / 3.49 / 3.375
     - 1.32
     - 0.844
     - 1.09
     - 0.181
     - 0.615
   * - detector 4 pF
     - 3.551 / 3.824 / 3.472 / 3.362
     - 1.19
     - 0.705
     - 0.992
     - 0.181
     - 0.514
   * - detector split (one MIM at the chain's middle)
     - 3.774 / 4.23 / 3.621 / 3.483
     - 1.73
     - 1.29
     - 1.46
     - 0.183
     - 1.01

The second table gives what each variant costs on the locked rows and
budgets at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Variant
     - gate_hold ss_cold / ff_hot
     - step ss_cold / ff_hot (uA)
     - ramp_fast at 2 us, ss_cold / ff_hot (uA)
     - ramp_fast at 3 us, ss_cold / ff_hot (uA)
     - standby ss_cold / ff_hot (nA)
   * - baseline
     - 0.952 / 0.991
     - 37.8 / 32.7
     - 0.000341 / 1.93
     - 2.77e-05 / 0.321
     - 0.0134 / 295
   * - driver PMOS 2000 um
     - 0.721 / 0.994
     - 56.3 / 51.4
     - 0.0124 / 3.56e+03
     - 0.000582 / 0.804
     - 0.0166 / 310
   * - driver PMOS 100 um
     - 0.945 / 0.985
     - 36.2 / 31.2
     - 0.000214 / 1.36
     - 2.18e-05 / 0.312
     - 0.0132 / 294
   * - driver PMOS 50 um
     - 0.936 / 0.971
     - 35.4 / 30.4
     - 0.000128 / 1.11
     - 1.56e-05 / 0.308
     - 0.0131 / 294
   * - driver PMOS L 0.20 um
     - 0.963 / 0.993
     - 37.4 / 32.9
     - 0.000365 / 12.9
     - 3.84e-05 / 0.371
     - 0.0143 / 314
   * - driver PMOS L 0.18 um
     - 0.97 / 0.994
     - 37.2 / 36.3
     - 0.000399 / 3.53e+03
     - 6.89e-05 / 0.946
     - 0.0171 / 611
   * - driver PMOS L 0.15 um
     - 0.978 / 0.995
     - 37 / 3e+04
     - 0.000615 / 8.89e+04
     - 9.89e-05 / 6.73e+04
     - 0.0198 / 1.27e+07
   * - keeper L 2 um
     - 0.781 / 0.991
     - 37.7 / 32.5
     - 0.000175 / 0.382
     - 2.38e-05 / 0.298
     - 0.0134 / 295
   * - keeper L 6 um
     - 0.876 / 0.991
     - 37.4 / 32.4
     - 0.00021 / 0.499
     - 2.56e-05 / 0.301
     - 0.0134 / 295
   * - keeper L 20 um
     - failed / 0.991
     - failed / 33
     - failed / 4.8
     - failed / 0.342
     - failed / 295
   * - detector 3 pF
     - 0.988 / 0.992
     - 38 / 32.8
     - 0.0118 / 295
     - 0.000207 / 0.591
     - 0.0134 / 295
   * - detector 4 pF
     - 0.989 / 0.992
     - 38.1 / 32.9
     - 0.0865 / 2.02e+04
     - 0.00344 / 1.91
     - 0.0134 / 295
   * - detector split (one MIM at the chain's middle)
     - 0.935 / 0.99
     - 39.6 / 33.9
     - 3.64e-05 / 0.759
     - 2.44e-05 / 0.299
     - 0.0134 / 295

A wider driver PMOS raises the powered peak, because its gate capacitance
from VDD to DET makes DET follow the rail, and at 2000 um it loses the hold at
ss_cold. A narrower one is too weak to lift GATE against the pull-down. A
shorter PMOS lowers the threshold that sets the bound, by 0.09 V at 0.20 um
and 0.18 V at 0.18 um, but its leakage at ff_hot slows the release after the
fast ramp (3.5 mA at 2 us at 0.18 um) and at 0.15 um holds the clamp on in
standby (12.7 mA), as in note 2. More detector capacitance slows the creep of
DET and lowers the peak by 0.15 to 0.32 V at 4 pF, while the release after
the fast ramp at ff_hot reaches 20 mA at 2 us. A stronger keeper halves the
release on the 50 mA supply (0.59 us at L = 2 um), shortens the brown-out
from 0.84 to 0.35 us, and drops the hold at ss_cold to 0.78, under the 0.9
budget, so the weak pull-down of R8 stays. The release on the limited supply
is already met with more than 3.5 us to spare. A keeper of L = 20 um left
ngspice without an operating point at ss_cold and ss_hot. The step row and the standby current move by under 10% in every
variant that keeps the fast ramp's release.

No variant brings the powered peak to 3.3 V at every corner while the locked
rows and budgets keep their margins, so no change was kept. The best one
that keeps them, a 0.20 um driver PMOS, buys 0.08 to 0.10 V, reaches the
stretch row at no corner but ff_hot (3.301 V), and raises the release at
2 us at ff_hot sevenfold. The powered peak therefore stays unmet as a stretch
row, bounded by DET + \|Vtp\| in this topology, and a voltage-triggered
assist is the way past it.

30 Step schedule of the powered bench
-------------------------------------

The powered bench must run 20 us for the release and the brown-out, while the
stress edges need a step near 50 ps. With one maximum step of 2 ns the deck
took 10.0 s at tt and sampled the edges coarsely. ngspice takes one maximum
step for the whole transient, so the bench adds a pulse train on a dummy node
whose corners fall every 200 ps over the first 160 ns. Every corner is a
breakpoint, which keeps the step near 50 ps through both edges, and the
5 ns maximum step takes over once the train ends. The deck now runs in about
5 s at each corner, and its figures agree with a run at a 25 ps schedule
within 0.1 mV at the peak.

31 HBM spike under-read
-----------------------

The first HBM deck ran with a 50 ps maximum step and read 2.19 V at tt for
2 kV. In the first 0.25 ns the rail capacitance charges before the BFET
turns on, and the pad spikes to 2.27 V, which the coarse step sampled past.
The deck now holds the step under 5 ps for the first nanosecond and under
60 ps to 61 ns with two breakpoint trains on dummy nodes, and 1 ns after
that. A rerun at 1 ps moved the ss_cold figure by 0.02 %. A pulse train with
zero width has two corners at one time, after which ngspice dropped every
later breakpoint, so both trains keep a flat top.

32 VF-TLP and TLP measures
--------------------------

The vector that ``meas`` leaves after a max is rounded to seven digits, which
missed the time of the VF-TLP peak, so t_peak is read with ``vecmax``
instead. ``meas avg`` misread a step inside the window of the TLP deck by up
to 2 %, so v_qs and i_qs are the ``integ`` over 70 to 90 ns divided by 20 ns.
After each TLP pulse a generator idling at 0 V behind 50 ohm would load the
rail with 40 mA at 1.98 V and mask the clamp's own current, so the generator
and the supply each sit behind a switch that is 1e12 ohm when open, and the
current is read in the clamp's own branch.

33 Model step on the fast edges
-------------------------------

With its step tied to a two-hundredth of each edge, the backward-Euler model
still moved the powered peak at ff_hot by 1.03 % when every step was halved,
against the 1 % of model_step_halving_powered. The peak sat at 3.368 V at
the end of the rise with the normal step and at the 0.45 ns spike with the
halved one. The edges and the first 3 ns are now integrated with BDF2 on a
variable step. With the capacitances frozen at the start of each step, as
backward Euler takes them, BDF2 stayed first order (0.27 % on the VF-TLP
edge), so they are taken at the new point with their slopes in the Jacobian.
The largest halving change is now 0.36 % (powered, ff_hot).

34 Model fault without a figure
-------------------------------

After the change of note 33 the first ``signoff run`` failed its faults
check on detector_short_segment_model. With the short detector, the model's
powered run at ss_cold passed 6 V at 94.3 ns, the top of its tables, and the
model bench stopped with an error, so no run of model_vdd_peak went from
pass to fail at ss_cold. A run that leaves the tables now stops there and
gives the tables' top as a lower bound on its peak, with a note, which fails
any row that the true peak would fail. The fault is caught again, with
model_vdd_peak at 5.385 V at ss_cold (5.418 V on the transistors).

35 Stress modes at the crossings
--------------------------------

The powered, negative_1a and hbm_2kv benches were run at the four crossings
(``signoff sim crossings/gintrig_crossings.toml``, extracted macro), and
``make crossings`` now takes them too. Every gating row is met there. The
powered peak is highest at ff_cold_low (4.079 V), below the 4.170 V of
ss_cold, and the slowest release is 1.37 us at ss_hot_high. The negative
depth reads 1.527 to 1.704 V and the 2 kV HBM peak 2.253 to 2.365 V. No block
was mended.

36 Gintrig5v detector capacitor
-------------------------------

The kit rates cap_mim_m3_1 for 0 to 5.0 V, and Gintrig5v's detector sees the
5.5 V supply in standby at ff_hot and more during a stress (review finding
R31). Its capacitor is therefore an nfet_g5v0d10v5 of 85 x 8 um with its
gate on DET and source, drain and body on VSS, behind the 1.8 V clamp's
100 kohm chain. With the driver's gate as its load, the model bench's
small-signal sweep reads 1.24 pF at 0 V, 2.26 pF at 1 V and 2.33 pF at 3 V
on DET at tt (``signoff run signoff/gintrig5v.toml``, schematic), so DET
rises quickly through its first volt and the RC sets in above it.

The detector's own row, detector5v_time_constant, is the 63 % time of a
3.5 V rail step on DET with the 5 V driver as its load. Its limits come from
the resistor lengths of the table below (``make detector-window``,
tools/driver_window.py, schematic), with the other leaves at their sizes.
The hold at ss_cold passes 0.9 between scale 0.65 and 0.72, near 100 ns at
ss_cold, and the release at ff_hot passes 1 mA between scale 1.3 and 1.5,
near 320 ns at ff_hot. The row holds 110 to 300 ns at every corner, and the
drawn lengths read 149.2 to 228.9 ns.

.. list-table::
   :header-rows: 1

   * - Resistor scale
     - t_det_63 ss_cold (ns)
     - t_det_63 tt (ns)
     - t_det_63 ff_hot (ns)
     - hold ss_cold
     - i_2us ff_hot (uA)
   * - 0.65
     - 97.7
     - 120.8
     - 149.3
     - 0.889
     - 2.09
   * - 0.72
     - 108.0
     - 133.5
     - 165.1
     - 0.926
     - 2.13
   * - 0.8
     - 119.8
     - 148.1
     - 183.3
     - 0.961
     - 2.21
   * - 1 (drawn)
     - 149.2
     - 184.7
     - 228.9
     - 0.986
     - 2.75
   * - 1.3
     - 193.8
     - 240.2
     - 297.9
     - 0.987
     - 10.4
   * - 1.5
     - 223.8
     - 277.6
     - 344.5
     - 0.987
     - 17117
   * - 1.7
     - 253.9
     - 315.1
     - 391.4
     - 0.987
     - 61878

37 Gintrig5v driver window
--------------------------

While Gintrig5v regulates after the 0 to 5.5 V ramp, the rail sits only a
little above DET, so DET charges slowly and a strong driver PMOS keeps the
BFET on past 2 us (review finding R30). The hold during the 1 A stress
bounds the PMOS from below. The table below is ``make driver-window``
(tools/driver_window.py, schematic), each row one driver with the other
leaves at their sizes. Currents are in uA, and the release budget is
1000 uA at 2 us.

.. list-table::
   :header-rows: 1

   * - PMOS W (um)
     - NMOS W / L (um)
     - hold ss_cold
     - hold ss_hot
     - 1 A peak ss_hot (V)
     - i_2us ff_hot
     - i_3us ff_hot
     - step ff_hot
     - step ss_cold
     - standby tt (nA)
     - standby ff_hot (nA)
   * - 20
     - 1 / 0.5
     - 0.890
     - 0.858
     - 4.366
     - 2.22
     - 2.07
     - 41.3
     - 39.9
     - 4.56
     - 2071
   * - 30
     - 1 / 0.5
     - 0.925
     - 0.902
     - 4.199
     - 2.27
     - 2.08
     - 41.4
     - 40.0
     - 4.58
     - 2072
   * - 50
     - 1 / 0.5
     - 0.954
     - 0.940
     - 4.067
     - 2.34
     - 2.08
     - 41.7
     - 40.3
     - 4.58
     - 2072
   * - 100
     - 1 / 0.5
     - 0.975
     - 0.968
     - 3.974
     - 2.49
     - 2.08
     - 42.4
     - 41.0
     - 4.60
     - 2073
   * - 200 (drawn)
     - 1 / 0.5
     - 0.986
     - 0.983
     - 3.928
     - 2.75
     - 2.09
     - 43.6
     - 42.4
     - 4.64
     - 2075
   * - 500
     - 1 / 0.5
     - 0.993
     - 0.992
     - 3.902
     - 3.58
     - 2.13
     - 47.2
     - 46.3
     - 4.77
     - 2080
   * - 1000
     - 1 / 0.5
     - 0.991
     - 0.994
     - 3.893
     - 15
     - 2.25
     - 52.2
     - 51.8
     - 4.98
     - 2089
   * - 1500
     - 1 / 0.5
     - 0.967
     - 0.995
     - 3.891
     - 762
     - 2.45
     - 56.5
     - 56.8
     - 5.19
     - 2098
   * - 2000
     - 1 / 0.5
     - 0.926
     - 0.995
     - 3.890
     - 16742
     - 2.76
     - 60.3
     - 61.1
     - 5.41
     - 2108
   * - 3000
     - 1 / 0.5
     - 0.847
     - 0.995
     - 3.891
     - 49564
     - 4.68
     - 67.0
     - 68.6
     - 5.83
     - 2126
   * - 35
     - 0.42 / 8
     - 0.935
     - 0.916
     - 4.150
     - 35406
     - 3.08
     - 38.3
     - 36.2
     - 4.57
     - 2073
   * - 100
     - 0.42 / 8
     - 0.975
     - 0.968
     - 3.974
     - 66704
     - 4.61
     - 39.1
     - 37.1
     - 4.60
     - 2075
   * - 350
     - 0.42 / 8
     - 0.991
     - 0.989
     - 3.909
     - 113475
     - 34.1
     - 42.1
     - 40.3
     - 4.71
     - 2086
   * - 200
     - 2 / 0.5
     - 0.986
     - 0.983
     - 3.929
     - 2.55
     - 2.09
     - 44.9
     - 43.5
     - 4.64
     - 2075

With the 1 / 0.5 um NMOS the window is 30 to 1500 um of PMOS. Below it the
hold fails, first at ss_hot, because the PMOS charges the 6.1 pF of the BFET
gate too slowly through the 10 ns edge. Above it the release fails, and the
hold at ss_cold falls again at 2000 um and more. The drawn 200 um sits near
the middle of the window in ratio, with a hold of 0.983 and 2.75 uA at 2 us.

The first cut carried over the 1.8 V driver's rule, an NMOS as weak as its
release allows, at 0.42 / 8 um. On a scratch copy of the clamp that NMOS
with a 35 um PMOS still drew about 40 mA at 2 us, and the table confirms it
at every PMOS width, so with that NMOS there is no window at all. While the
clamp regulates, the NMOS sets how far the rail sits above DET and so how
fast DET charges, which makes it the release's lever. At 1 / 0.5 um the
window opens and the hold keeps its margin. Doubling it again to 2 / 0.5 um
moves the release at 200 um only from 2.75 to 2.55 uA, so 1 / 0.5 um was
kept. The HBM tail later bounded the NMOS from the other side, and the
drawn driver has a 0.42 / 1.5 um NMOS (note 42).

38 Gintrig5v BFET width and the stretch rows
--------------------------------------------

The 5.0 V clamp-node budget at 1 A and ss_hot sets the BFET's least width,
and the stretch rows (1 A at most 4.5 V and 2 A at most 7.0 V at every
corner) set where the width was chosen. The table below is
``make bfet-width`` (tools/driver_window.py --study bfet, schematic), at
ss_hot. The wire loads of the BFET schematic (100 fF on GATE, 400 fF on VDD)
were left at their values for every width.

.. list-table::
   :header-rows: 1

   * - BFET W (um)
     - 1 A clamp peak (V)
     - 1 A pad peak (V)
     - 1 A hold
     - 2 A pad peak (V)
     - standby ff_hot (nA)
   * - 2000
     - 5.262
     - 5.785
     - 0.993
     - time-out
     - 1039
   * - 2200
     - 4.936
     - 5.462
     - 0.992
     - time-out
     - 1146
   * - 2600
     - 4.426
     - 4.956
     - 0.990
     - 7.696
     - 1350
   * - 3000
     - 4.034
     - 4.569
     - 0.988
     - 7.193
     - 1560
   * - 3500
     - 3.667
     - 4.205
     - 0.986
     - 6.637
     - 1816
   * - 4000 (drawn)
     - 3.388
     - 3.928
     - 0.983
     - 6.168
     - 2075
   * - 5000
     - 2.989
     - 3.533
     - 0.978
     - 5.462
     - 2592

The budget is met from 2200 um, the 1 A stretch row from 3000 um at ss_hot
with 0.07 V to spare, and the 2 A stretch row from 3500 um. 4000 um keeps
0.57 V of margin on the 1 A stretch row and 0.83 V on the 2 A one, on the
schematic and with r_array at its 0.2 ohm budget. Against the 2200 um that
the budget alone needs, the stretch rows cost 1800 um of array, about
1,580 um2 at the 0.88 um2 per um that the architecture gives for Magic's
L = 0.5 um array, 0.93 uA more standby at ff_hot and about 2.7 pF more gate
for the driver to charge. The 4000 um array is then about 3,510 um2 of the
8,000 um2 macro budget. The 2 A runs at 2000 and 2200 um were stopped at the
10 min time-out, where the pad passes 7.7 V and ngspice slows in the
device's high-field region, so no figure is given for them.

39 Gintrig5v crossings
----------------------

Every Gintrig5v bench but the model was run once at the four crossings of
the 5 V domain (``make crossings5v``, crossings/gintrig5v_crossings.toml,
schematic, no mismatch samples). Every row and budget is met at each of
them, the rows bound to one corner included. The figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_high
     - ff_cold_low
     - ff_hot_low
     - ss_hot_high
   * - 1 A peak (8.0 V, stretch 4.5 V)
     - 3.419
     - 3.240
     - 3.745
     - 3.928
   * - 1 A at 90 ns (7.5 V)
     - 3.387
     - 3.214
     - 3.704
     - 3.881
   * - gate_hold_min (0.9 min)
     - 0.987
     - 0.986
     - 0.983
     - 0.983
   * - 1 A clamp peak (5.0 V)
     - 2.873
     - 2.693
     - 3.203
     - 3.387
   * - 2 A peak (stretch 7.0 V)
     - 5.289
     - 5.067
     - 5.961
     - 6.168
   * - ramp_fast i_2us (1 mA)
     - 84.6 nA
     - 25.1 nA
     - 2.15 uA
     - 809 nA
   * - ramp_fast i_3us (1 mA)
     - 3.3 nA
     - 7.4 nA
     - 2.08 uA
     - 500 nA
   * - ramp_slow i_peak (200 uA)
     - 42.5 nA
     - 41.0 nA
     - 2.10 uA
     - 519 nA
   * - step i_peak (1 mA)
     - 41.7 uA
     - 41.8 uA
     - 42.8 uA
     - 41.1 uA
   * - standby (2 uA at tt, 100 uA at ff_hot)
     - 0.91 nA
     - 1.04 nA
     - 1.41 uA
     - 0.50 uA
   * - powered i_5us (1 mA)
     - 0.91 nA
     - 1.04 nA
     - 2.07 uA
     - 0.50 uA
   * - powered start offset (10 mV)
     - 0.67 uV
     - 0.76 uV
     - 17 uV
     - 4 uV
   * - powered peak (stretch 9.0 V)
     - 7.929
     - 7.910
     - 7.489
     - 7.536
   * - detector t_det_63 (110 to 300 ns)
     - 200.7
     - 153.0
     - 170.3
     - 223.6

40 Model detector as a table of DET
-----------------------------------

The model's detector was a first-order RC with one fitted constant. The MOS
capacitor of Gintrig5v halves its capacitance below its threshold, so one
constant cannot follow DET through its first volt (review finding R32). The
detector's capacitance is now a curve of DET from the model bench's
small-signal sweep, and its resistance is fitted so that the model's DET
crosses 1 - 1/e of a rail step at the time that the transistors' does. With a
flat curve this is the old constant. The sweep holds the rail and GATE a
fixed amount above DET, so the driver PMOS stays on as during the hold. On a
fixed rail the PMOS switching off had put a 10 % dip into the 1.8 V curve and
moved model_agreement_powered at tt from 0.97 % to 1.45 %. The 1.8 V rows
moved by under 0.02 points (model_agreement 0.466 to 0.485 % at ss_cold,
model_agreement_powered 1.168 to 1.151 %), and the trigger map's spot check
still agrees at 15 of 16 points. The 5 V fit takes its tables to the 10.5 V
drain rating and its driver table on a 5.0 V rail.

41 Model checks at 10.5 V
-------------------------

The first 5 V fit stopped on the model's check that the capacitance matrix
is positive definite, at GATE points above 6.5 V with the rail held at 3 V,
a state that the clamp never reaches. The check now compares the largest
coupling with the least rail and gate capacitance over the curves, which is
what the integration needs. The detector fault of the 5 V configuration
fitted a feed-through of 0.92 to 0.94 with the capacitor across the rail, and
the parameter range, which stopped at 0.9, now stops at 0.99, so that the
model bench reports a figure for the fault instead of refusing its own fit.

42 Gintrig5v HBM tail and the driver NMOS
-----------------------------------------

A 2 kV HBM discharge (100 pF through 1.5 kohm and 7.5 uH, with uic) left
the first-cut clamp's pad at 9.208 V 3.9 us after the start at ss_cold, with
the clamp off, against the 5.5 V oxide rating (review findings R33 and
R35). After the current peak the clamp regulates near DET + \|Vtp\| while
the 100 pF still holds charge. DET rises, the 1 / 0.5 um driver NMOS pulls
GATE to about 1 V, where the 5 V BFET carries little, and the charge left on
the 100 pF lifts the rail. The HBM benches now run for 4 us, and the rows
hbm5v_2kv, hbm5v_4kv, hbm5v_residual, hbm5v_4kv_residual and
hbm5v_2kv_stretch judge the peak and the pad at 3.9 us. A weak NMOS holds
GATE up through the tail, so the tail bounds the NMOS's strength from
above, as the release 2 us after the 5.5 V ramp at ff_hot bounds it from
below.

The table below is ``make driver-window`` (tools/driver_window.py, the NMOS
variants at the 200 um PMOS, schematic, 96 runs, 3.6 min of wall time). The
tail columns are the pad at 3.9 us. Every variant keeps the hold, the step
and the standby current; they differ in the release and the tail.

.. list-table::
   :header-rows: 1

   * - NMOS W / L (um)
     - hold ss_cold
     - hold ss_hot
     - i_2us ff_hot (uA)
     - i_3us ff_hot (uA)
     - step ff_hot (uA)
     - step ss_cold (uA)
     - standby tt (nA)
     - standby ff_hot (nA)
     - 2 kV residual ss_cold (V)
     - 4 kV residual tt (V)
     - 4 kV residual ss_cold (V)
     - 4 kV residual ss_hot (V)
     - 4 kV residual ff_hot (V)
     - 4 kV peak ss_hot (V)
   * - 0.42 / 1
     - 0.987
     - 0.983
     - 3.89
     - 2.15
     - 42.6
     - 44.5
     - 5.6
     - 2108
     - 0.052
     - 0.012
     - 0.053
     - 0.006
     - 0.002
     - 7.060
   * - 0.42 / 1.5 (drawn)
     - 0.987
     - 0.983
     - 6.42
     - 2.16
     - 42.2
     - 44
     - 5.6
     - 2108
     - 0.052
     - 0.012
     - 0.053
     - 0.006
     - 0.002
     - 7.060
   * - 0.42 / 2
     - 0.987
     - 0.983
     - 23
     - 2.18
     - 42
     - 43.8
     - 5.6
     - 2108
     - 0.052
     - 0.012
     - 0.053
     - 0.006
     - 0.002
     - 7.059
   * - 0.42 / 2.7
     - 0.987
     - 0.983
     - 1011
     - 2.21
     - 41.8
     - 43.5
     - 5.6
     - 2109
     - 0.052
     - 0.012
     - 0.053
     - 0.006
     - 0.002
     - 7.059
   * - 0.42 / 3
     - 0.987
     - 0.983
     - 3693
     - 2.22
     - 41.8
     - 43.4
     - 5.6
     - 2109
     - 0.052
     - 0.012
     - 0.053
     - 0.006
     - 0.002
     - 7.059
   * - 0.55 / 1
     - 0.987
     - 0.983
     - 3.57
     - 2.14
     - 42.9
     - 44.9
     - 5.6
     - 2108
     - 0.052
     - 6.950
     - 9.434
     - 5.493
     - 4.466
     - 7.060
   * - 0.7 / 1
     - 0.987
     - 0.983
     - 3.37
     - 2.14
     - 43.2
     - 45.4
     - 5.6
     - 2107
     - 0.052
     - 7.664
     - 9.960
     - 7.465
     - 5.335
     - 7.508
   * - 1 / 0.5
     - 0.987
     - 0.983
     - 2.79
     - 2.12
     - 44.9
     - 47.1
     - 5.6
     - 2107
     - 9.208
     - 8.212
     - 10.377
     - 8.229
     - 6.027
     - 8.302

The 2 kV tail passes every NMOS but the first cut, while 0.55 / 1 and
0.7 / 1 um drain it and still leave 4.5 to 10.0 V after 4 kV, so the
tail's bound is taken at 4 kV. Three NMOS meet every bound: 0.42 / 1,
0.42 / 1.5 and 0.42 / 2 um. In W/L the window runs from above 0.156
(0.42 / 2.7, 1.01 mA at 2 us) to below 0.55 (0.55 / 1, 9.43 V after 4 kV at
ss_cold). The attempts were:

1. 1 / 0.5 um, the first cut: 9.208 V after 2 kV and 10.377 V after 4 kV
   at ss_cold.
2. 0.42 / 2 um, inside the window on the schematic with 23 uA at 2 us at
   ff_hot. On the extracted macro (``signoff run signoff/gintrig5v.toml``)
   release5v_2us read 0.293 mA at ff_hot, under its 1 mA but 13 times the
   schematic's figure. The drawn detector's time constant at ff_hot is
   234.8 ns against 228.9 ns on the schematic, and near the release edge
   the current at 2 us grows three to four times for every 2 % of RC (note
   43), so W/L = 0.21 lay too near that edge.
3. 0.42 / 1.5 um, drawn: W/L = 0.28 sits near the middle of the sampled
   window in ratio. On the extracted macro release5v_2us reads 16.3 uA at
   ff_hot, hbm5v_residual 0.050 V and hbm5v_4kv_residual 0.051 V at
   ss_cold, and gate5v_hold 0.983 at ss_hot (``signoff run
   signoff/gintrig5v.toml``).

The plot below is ``make doc/gintrig5v_hbm_tail.png``
(tools/plot_hbm_tail.py): the 2 kV discharge at ss_cold with the first-cut
NMOS and with the drawn one, on the schematic, and with the drawn one on the
extracted macro.

.. image:: gintrig5v_hbm_tail.png

43 Gintrig5v detector edge with the drawn NMOS
----------------------------------------------

detector5v_time_constant was first 110 to 300 ns, with its upper edge set
from the release with the 1 / 0.5 um NMOS (note 36). A weaker NMOS releases
more slowly, and LVS does not compare resistor bodies, so a resistor drawn
long would pass the detector's own row and fail only release5v_2us (review
finding R37). The table below is ``make detector-window``
(tools/driver_window.py --study detector, schematic) with the 0.42 / 1.5 um
NMOS, 60 runs.

.. list-table::
   :header-rows: 1

   * - resistor scale
     - segment L (um)
     - t_det_63 ss_cold (ns)
     - t_det_63 tt (ns)
     - t_det_63 ff_hot (ns)
     - hold ss_cold
     - i_2us ff_hot (uA)
   * - 0.65
     - 34.5
     - 97.8
     - 120.8
     - 149.3
     - 0.947
     - 2.2
   * - 0.72
     - 38.21
     - 108.0
     - 133.5
     - 165.1
     - 0.975
     - 2.33
   * - 0.8
     - 42.46
     - 119.8
     - 148.1
     - 183.2
     - 0.986
     - 2.58
   * - 1 (drawn)
     - 53.07
     - 149.2
     - 184.7
     - 228.9
     - 0.987
     - 6.42
   * - 1.02
     - 54.13
     - 152.2
     - 188.4
     - 233.4
     - 0.987
     - 8.72
   * - 1.04
     - 55.19
     - 155.1
     - 192.1
     - 238.0
     - 0.987
     - 13.5
   * - 1.06
     - 56.25
     - 158.2
     - 195.8
     - 242.6
     - 0.987
     - 26.1
   * - 1.08
     - 57.32
     - 161.1
     - 199.5
     - 247.2
     - 0.987
     - 72.1
   * - 1.1
     - 58.38
     - 164.1
     - 203.2
     - 251.8
     - 0.987
     - 283
   * - 1.12
     - 59.44
     - 167.0
     - 206.8
     - 256.4
     - 0.987
     - 1222
   * - 1.15
     - 61.03
     - 171.5
     - 212.4
     - 263.3
     - 0.987
     - 5924
   * - 1.2
     - 63.68
     - 178.9
     - 221.7
     - 274.8
     - 0.987
     - 19156

The longest resistor that still releases at ff_hot is 10 % long, at
251.8 ns and 0.283 mA; 12 % long (256.4 ns) draws 1.22 mA. The row's upper
edge is now 250 ns, and its lower edge stays at 110 ns from the hold. With
the 0.42 / 2 um NMOS of note 42 the same study gave 242.6 ns at 6 % long
(0.635 mA) as the longest releasing, and the row stood at 240 ns until the
NMOS changed. The drawn detector reads 153.1 to 234.7 ns (``signoff run
signoff/gintrig5v_detector.toml``, extracted, with the drawn driver as its
load).

44 Body resistance of the 5 V BFET instances
--------------------------------------------

Each kit MOSFET model carries fixed 50 ohm body resistances per instance.
The first 5 V BFET schematic had eight 500 um instances, and the design
review (finding R34) read the negative 1 A stress on it at -3.5 to -3.8 V,
against -1.1 to -1.4 V with one instance per 20 um finger, as Magic extracts
the array. A row whose current runs through the body diodes then depends on
how the schematic splits the array. cells/generate.py now writes the 5 V
array as 200 instances of 20 um, so that the schematic and the extraction
agree. negative5v_1a reads 1.389 to 1.604 V in magnitude on the extracted
macro (ss_cold worst, ``signoff run signoff/gintrig5v.toml``). A schematic
whose diode path matters is split one instance a finger.

45 Cells of an earlier run in the 5 V layout folder
---------------------------------------------------

After the driver NMOS was shortened from 2 to 1.5 um, LVS of the driver
(``signoff run signoff/gintrig5v_driver.toml``) found W = 0.62 and
L = 1.62 um in the layout, and DRC found poly, licon and
metal spacing errors at the NMOS. Magic's load reads a saved cell back, and
the generator painted the new NMOS over the one that the earlier run had
saved in build/layout5v. The detector script already removed its cells
first; the core and macro scripts now do so as well, so a redraw starts
from an empty cell.

46 Driver ring tie in the 5 V macro
-----------------------------------

With the shorter NMOS the driver NMOS's ring moved 0.25 um left, and the
macro's metal1 run that ties that ring to the array's VSS bar, which started
at a fixed x, left a 0.02 um gap to the ring. DRC gave metal1 spacing errors
there, and LVS found that the driver NMOS reached VSS only through the
substrate (``signoff run signoff/gintrig5v_macro.toml``). The run now starts
from the ring's position, which the core and macro scripts both take from
one NMOS length (layout/gintrig5v_sizes.tcl) and one rule for the
generator's ring (layout/gintrig_procs.tcl).

47 r_array and current density of the 5 V macro
-----------------------------------------------

tools/r_array.py reads the drawn macro (build/layout5v/gintrig5v.gds, cell
gintrig5v, device cell gintrig5v_bfet) the way note 26 reads the 1.8 V one,
with the current landing evenly over each plate. It gives 0.0416 ohm on VDD
and 0.0409 ohm on VSS, 0.0825 ohm in all, so the benches carry the 0.2 ohm
budget. At 2 A the worst current density in each layer is given below; the
worst metal, metal1, is 9.1 times under 3.2e7 A/cm2.

.. list-table::
   :header-rows: 1

   * - Layer
     - j_max at 2 A (A/cm2)
     - Layer
     - i_max per cut at 2 A (mA)
   * - li
     - 2.04e6 (VDD)
     - licon
     - 0.345 (VDD)
   * - metal1
     - 3.51e6 (VDD)
     - mcon
     - 0.372 (VDD)
   * - metal2
     - 1.39e6 (VDD)
     - via1
     - 1.27 (VDD)
   * - metal3
     - 1.90e6 (VDD)
     - via2
     - 1.11 (VDD)
   * - metal4
     - 4.77e5 (VSS)
     - via3
     - 1.06 (VDD)
   * - metal5
     - 1.42e5 (VDD)
     - via4
     - 5.21 (VSS)

48 Gintrig5v crossings on the extraction
----------------------------------------

Every Gintrig5v bench but the model was run once at the four crossings of
the 5 V domain on the extracted macro (``make crossings5v``,
crossings/gintrig5v_crossings.toml, no mismatch samples, 44 runs in 6.7 min
of wall time). All 92 row checks that the runs printed are met, the rows
bound to one corner included. The figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_high
     - ff_cold_low
     - ff_hot_low
     - ss_hot_high
   * - 1 A peak (8.0 V, stretch 4.5 V)
     - 3.398
     - 3.218
     - 3.723
     - 3.907
   * - 1 A at 90 ns (7.5 V)
     - 3.364
     - 3.186
     - 3.677
     - 3.858
   * - gate_hold_min (0.9 min)
     - 0.987
     - 0.986
     - 0.983
     - 0.983
   * - 1 A clamp peak (5.0 V)
     - 2.852
     - 2.670
     - 3.180
     - 3.366
   * - 2 A peak (stretch 7.0 V)
     - 5.249
     - 5.026
     - 5.920
     - 6.131
   * - ramp_fast i_2us (1 mA)
     - 163 nA
     - 25.7 nA
     - 2.5 uA
     - 1.87 uA
   * - ramp_fast i_3us (1 mA)
     - 5.2 nA
     - 2.29 nA
     - 2.1 uA
     - 526 nA
   * - ramp_slow i_peak (200 uA)
     - 56.1 nA
     - 56.8 nA
     - 2.12 uA
     - 676 nA
   * - step i_peak (1 mA)
     - 54.4 uA
     - 54.1 uA
     - 55.4 uA
     - 53.8 uA
   * - standby (2 uA at tt, 100 uA at ff_hot)
     - 2.01 nA
     - 2.15 nA
     - 1.42 uA
     - 493 nA
   * - powered i_5us (1 mA)
     - 2.02 nA
     - 2.16 nA
     - 2.09 uA
     - 493 nA
   * - powered start offset (10 mV)
     - 3.67 uV
     - 3.64 uV
     - 41 uV
     - 12.5 uV
   * - powered peak (stretch 9.0 V)
     - 7.763
     - 7.735
     - 7.254
     - 7.325
   * - powered rail minimum after the stress (no row)
     - 5.228
     - 5.332
     - 3.734
     - 3.677
   * - negative depth (3.3 V)
     - 1.604
     - 1.603
     - 1.389
     - 1.390
   * - 2 kV HBM peak (8.0 V, stretch 4.5 V)
     - 3.611
     - 3.420
     - 3.988
     - 4.183
   * - 2 kV pad at 3.9 us (5.5 V)
     - 0.049
     - 0.022
     - 0.002
     - 0.004
   * - 4 kV HBM peak (8.0 V)
     - 5.983
     - 5.741
     - 6.792
     - 7.004
   * - 4 kV pad at 3.9 us (5.5 V)
     - 0.050
     - 0.023
     - 0.002
     - 0.005
   * - detector t_det_63 (110 to 250 ns)
     - 205.8
     - 157.0
     - 174.6
     - 229.4

The powered stress leaves the rail below 4.5 V for 34 and 40 ns after the
flat top at ff_hot_low and ss_hot_high (3.73 and 3.68 V at its lowest),
while the clamp still conducts (it lets go at 249 and 262 ns), as at ff_hot
(3.57 V for 41 ns) and ss_hot (3.88 V for 31 ns) in the sign-off. No 5 V row limits it. The
schematic's crossings of note 39 were run with the first-cut driver.

49 Pad diode sizing sweep
-------------------------

Both pad diodes were sized before drawing in one sweep of stripe width and
area (``make pad-sizing``, tools/pad_sizing.py), in the sign-off's own decks:
signoff composes pad_pd_1a and pad_ns_1a at ss_cold and pad_capacitance at
tt, with the extracted 1.8 V macro behind the rail, and each variant
replaces the pad cell and r_diode. Each diode is swept alone in the cell,
40 um stripes at 0.45, 0.6 and 0.8 um, one instance a stripe as Magic
extracts them, and r_diode is planned from the sizes by the equations of
note 50 with 0.06 ohm for the metal. The upper diode is judged on
pad_pd_1a and the lower on pad_ns_1a (2.0 V each), and each row of the table
gives that diode's share of pad_capacitance from its perimeter and area.
The 1.8 V domain is the worst for the capacitance, because its PAD sits at
0.9 V against 2.5 V at 5 V, and the two diode rows read the same in both
domains.

.. list-table::
   :header-rows: 1

   * - Diode
     - w (um)
     - Stripes
     - Area (um2)
     - Perimeter (um)
     - r_diode (ohm)
     - Row figure, ss_cold (V)
     - Share, tt (pF)
     - Row
   * - upper
     - 0.45
     - 14
     - 252
     - 1133
     - 0.879
     - 2.294
     - 0.227
     - missed
   * - upper
     - 0.45
     - 17
     - 306
     - 1375
     - 0.735
     - 2.149
     - 0.276
     - missed
   * - upper
     - 0.45
     - 19
     - 342
     - 1537
     - 0.665
     - 2.077
     - 0.308
     - missed
   * - upper
     - 0.45
     - 22
     - 396
     - 1780
     - 0.583
     - 1.992
     - 0.357
     - met
   * - upper
     - 0.45
     - 25
     - 450
     - 2023
     - 0.520
     - 1.927
     - 0.406
     - met
   * - upper
     - 0.45
     - 28
     - 504
     - 2265
     - 0.471
     - 1.876
     - 0.454
     - met
   * - upper
     - 0.45
     - 33
     - 594
     - 2670
     - 0.409
     - 1.810
     - 0.536
     - met
   * - upper
     - 0.45
     - 44
     - 792
     - 3560
     - 0.322
     - 1.716
     - 0.714
     - met
   * - upper
     - 0.6
     - 10
     - 240
     - 812
     - 1.238
     - 2.648
     - 0.196
     - missed
   * - upper
     - 0.6
     - 12
     - 288
     - 974
     - 1.044
     - 2.456
     - 0.235
     - missed
   * - upper
     - 0.6
     - 15
     - 360
     - 1218
     - 0.848
     - 2.261
     - 0.293
     - missed
   * - upper
     - 0.6
     - 17
     - 408
     - 1380
     - 0.756
     - 2.168
     - 0.332
     - missed
   * - upper
     - 0.6
     - 19
     - 456
     - 1543
     - 0.683
     - 2.093
     - 0.371
     - missed
   * - upper
     - 0.6
     - 21
     - 504
     - 1705
     - 0.624
     - 2.033
     - 0.411
     - missed
   * - upper
     - 0.6
     - 25
     - 600
     - 2030
     - 0.534
     - 1.940
     - 0.489
     - met
   * - upper
     - 0.6
     - 33
     - 792
     - 2680
     - 0.420
     - 1.819
     - 0.645
     - met
   * - upper
     - 0.8
     - 8
     - 256
     - 653
     - 1.257
     - 2.669
     - 0.192
     - missed
   * - upper
     - 0.8
     - 9
     - 288
     - 734
     - 1.125
     - 2.540
     - 0.216
     - missed
   * - upper
     - 0.8
     - 11
     - 352
     - 898
     - 0.934
     - 2.350
     - 0.264
     - missed
   * - upper
     - 0.8
     - 12
     - 384
     - 979
     - 0.862
     - 2.278
     - 0.288
     - missed
   * - upper
     - 0.8
     - 14
     - 448
     - 1142
     - 0.748
     - 2.163
     - 0.336
     - missed
   * - upper
     - 0.8
     - 16
     - 512
     - 1306
     - 0.663
     - 2.076
     - 0.384
     - missed
   * - upper
     - 0.8
     - 19
     - 608
     - 1550
     - 0.568
     - 1.979
     - 0.456
     - met
   * - upper
     - 0.8
     - 25
     - 800
     - 2040
     - 0.447
     - 1.852
     - 0.599
     - met
   * - lower
     - 0.45
     - 22
     - 396
     - 1780
     - 1.381
     - 2.339
     - 0.439
     - missed
   * - lower
     - 0.45
     - 25
     - 450
     - 2023
     - 1.224
     - 2.183
     - 0.499
     - missed
   * - lower
     - 0.45
     - 28
     - 504
     - 2265
     - 1.100
     - 2.059
     - 0.559
     - missed
   * - lower
     - 0.45
     - 31
     - 558
     - 2508
     - 1.000
     - 1.959
     - 0.619
     - met
   * - lower
     - 0.45
     - 33
     - 594
     - 2670
     - 0.943
     - 1.901
     - 0.659
     - met
   * - lower
     - 0.45
     - 39
     - 702
     - 3155
     - 0.808
     - failed
     - failed
     - failed
   * - lower
     - 0.45
     - 44
     - 792
     - 3560
     - 0.723
     - 1.677
     - 0.879
     - met
   * - lower
     - 0.45
     - 56
     - 1008
     - 4530
     - 0.581
     - 1.530
     - 1.118
     - met
   * - lower
     - 0.6
     - 17
     - 408
     - 1380
     - 1.850
     - 2.787
     - 0.436
     - missed
   * - lower
     - 0.6
     - 19
     - 456
     - 1543
     - 1.663
     - 2.606
     - 0.488
     - missed
   * - lower
     - 0.6
     - 21
     - 504
     - 1705
     - 1.511
     - 2.458
     - 0.539
     - missed
   * - lower
     - 0.6
     - 23
     - 552
     - 1868
     - 1.386
     - 2.335
     - 0.590
     - missed
   * - lower
     - 0.6
     - 25
     - 600
     - 2030
     - 1.280
     - 2.231
     - 0.642
     - missed
   * - lower
     - 0.6
     - 29
     - 696
     - 2355
     - 1.113
     - 2.064
     - 0.744
     - missed
   * - lower
     - 0.6
     - 33
     - 792
     - 2680
     - 0.986
     - failed
     - failed
     - failed
   * - lower
     - 0.6
     - 42
     - 1008
     - 3410
     - 0.788
     - 1.735
     - 1.078
     - met
   * - lower
     - 0.8
     - 12
     - 384
     - 979
     - 2.666
     - 3.551
     - 0.399
     - missed
   * - lower
     - 0.8
     - 14
     - 448
     - 1142
     - 2.297
     - 3.205
     - 0.466
     - missed
   * - lower
     - 0.8
     - 16
     - 512
     - 1306
     - 2.019
     - 2.942
     - 0.532
     - missed
   * - lower
     - 0.8
     - 17
     - 544
     - 1387
     - 1.905
     - 2.832
     - 0.565
     - missed
   * - lower
     - 0.8
     - 19
     - 608
     - 1550
     - 1.712
     - 2.646
     - 0.632
     - missed
   * - lower
     - 0.8
     - 22
     - 704
     - 1795
     - 1.488
     - 2.428
     - 0.732
     - missed
   * - lower
     - 0.8
     - 25
     - 800
     - 2040
     - 1.318
     - 2.260
     - 0.832
     - missed
   * - lower
     - 0.8
     - 31
     - 992
     - 2530
     - 1.075
     - 2.019
     - 1.031
     - missed

Two lower-diode runs stopped with "timestep too small" 55 ps into the
rise, at the sidewall step of note 52, and are shown as failed. For a given
row figure the narrowest stripe takes the least capacitance in both diodes,
because the well term and the contacts grow with the stripe count while the
junction grows with the area. The least stripes that meet the rows, 22 upper
and 31 lower of 0.45 x 40 um, take 0.357 and 0.619 pF, together 0.976 pF of
junction before any wiring, with 8 and 41 mV of margin. pad_capacitance is
therefore out of reach once the wiring is drawn (note 53). The cell is drawn
at 28 upper and 34 lower stripes of 0.45 x 40 um, so that both rows keep
about 0.1 V of margin on the drawn r_diode, and the budgets of r_diode,
0.52 and 0.94 ohm, are taken from that drawing. The sweep's 0.06 ohm of
metal is what the first drawing gave; the drawn cell's thinner metal3 straps
(note 53) came to 0.100 and 0.077 ohm. With that metal 22 upper stripes
would read about 2.03 V, so about 24 would be the least, 0.03 pF more,
which only moves the capacitance further from its row. The drawn counts
were checked on the extraction (pad_pd_1a 1.924 V and pad_ns_1a 1.898 V at
ss_cold).

50 r_diode of the drawn pad cell
--------------------------------

The kit's diode models carry no series resistance, so tools/r_diode.py
computes each pad diode's from the drawn cell (build/layout_pad/gintrig_pad.gds),
and the pad benches carry it as an explicit resistor in series with that
diode's supply pin. Each stripe of width w and length L, with its taps at
gap g on both sides, gives

   R = rho_well / L * (w / 12 + g / 2) + rho_diff * (w - c) / (12 L)

with all stripes in parallel. The g / 2 term is the well between the
stripe's edges and both taps, the w / 12 term the spreading under the
stripe with the junction current collected at both edges, and the last
term the stripe's own diffusion beside its contact column of width c. The
sheets are the kit's typical values from the extract section of its Magic
technology file: n-well 950 and p-well 4400 ohm/sq, p+ 197 and n+ 120
ohm/sq. The contacts add 585 ohm per licon on p+ and 185 ohm on n+, divided
by the count on each side, and the li, metal and vias up to the metal5 pins
are solved as r_array's are (note 26). The drawn cell, 28 upper and 34 lower
stripes of 0.45 x 40 um with a 0.34 um gap, gives the figures below.

.. list-table::
   :header-rows: 1

   * - Part (ohm)
     - Upper, pd2nw_05v5
     - Lower, pw2nd_05v5
   * - well, spreading and diffusion
     - 0.180
     - 0.673
   * - stripe licon
     - 0.179
     - 0.047
   * - tap licon
     - 0.052
     - 0.137
   * - li, metal and vias, both sides
     - 0.100
     - 0.077
   * - r_diode
     - 0.512
     - 0.934

The benches carry 0.52 and 0.94 ohm (benches/common/pad.inc), and a test
fails when either is below the drawn figure. The p-well's sheet resistance
across the 0.34 um gap that the kit's generator draws dominates the lower
diode, which is why it needs the wider area of the two.

51 Extracted pad diodes without rs_int
--------------------------------------

Once the pad benches took the drawn cell, pad_pd_1a at ss_cold ran for
minutes with no end. Magic's netlist gives each diode its area and
perimeter but no rs_int, so the kit's picoohm default returned, the hazard
of review finding R29 that the schematic had avoided with rs_int=0. The
cell is now signed off on its own extraction: make pad-extraction runs
``signoff extract`` on layout/gintrig_pad_extraction.toml, a configuration
that CI does not run because one that names the edited netlist can't
extract it, and tools/pad_extraction.py adds rs_int=0 to every kit diode
line. The three configurations that simulate the cell name that netlist as
its extraction, and signoff holds it to the schematic. pad_pd_1a then ran
in 31 s.

52 Sidewall charge step of the lower pad diode
----------------------------------------------

With rs_int=0 in place, pad_nd_1a still stalled just after the pulse at
ss_cold (1.8 V) and ff_hot (5 V), and so did pad_ns_1a for some sizes of
the sizing sweep (note 49) and for the drawn cell at ss_cold (5 V). The
step control took minutes for 0.1 ns. A deck with one pw2nd_05v5 behind
50 ohm and 1.38 ohm reproduced it: 396 um2 with 1780 um of perimeter
stalled at the end of the pulse, 396 um2 with no perimeter ran, and a
perimeter alone stopped with "timestep too small" 21 ps into the rise with
the diode at exactly 0.1 V forward. That is fcs times php of the sidewall
(0.5 x 0.2 V). Above that point ngspice 45 writes the sidewall depletion
charge with the bottom junction's F1 term, so the charge jumps there by
about 0.32 V times the sidewall's zero-bias capacitance, about 32 fC for
the drawn lower diode, and no step can cross it while the current that
must supply it is small. The area and perimeter are the extraction's and
the model is the kit's, so neither was changed. The benches avoid the
crossing where they can. pad_ns_1a ends at 115 ns, halfway down the
pulse's fall. Its current does not pass the clamp, and GATE stays at 0 V,
but the floating VDD rail is pulled below VSS through the pad's capacitance,
to -0.34 to -0.47 V, and at 114.9 ns it still sits at -0.02 to -0.30 V
(5 V ss_cold the lowest; one-off runs of the sign-off's decks at the four
corners of both domains with these measures added, not kept). The bench
therefore ends before the rail has settled, and signoff/pending lists that.
Run to 1 us, it stalled somewhere in every form tried on the 16 decks of
both domains' corners and crossings: the trapezoidal rule at trtol 7 and 20
at 5 V ss_cold and ss_cold_high, and Gear with trtol=20 at ss_cold and
ss_cold_high in both domains.
pad_nd_1a must run on until the clamp has let go, so it uses Gear
integration with trtol=20, under which it completed at every corner and
crossing of both domains; its depth moved by under 0.1 mV against the
trapezoidal rule where both ran. pad_ps_1a and pad_pd_1a turn the upper
diode off, which has no such step, and keep the default. Whether a run
crosses the step depends on its step sequence, so a change of cell, deck
or corner can meet it again; the sizing sweep stops a run after 240 s and
prints it as a time-out.

53 Pad capacitance out of reach
-------------------------------

pad_capacitance reads 2.341 pF on the drawn cell at tt in the 1.8 V
domain, PAD at 0.9 V, and 2.098 pF in the 5 V domain, PAD at 2.5 V
(``signoff sim signoff/gintrig.toml pad_capacitance --corner tt`` and the
same on signoff/gintrig5v.toml), against 1.0 pF. The junctions alone take
1.133 pF of it (the same bench with ``--schematic``) and the wiring the
rest. The sizing sweep (note 49) shows why the row can't be met: the least
stripes that meet pad_pd_1a and pad_ns_1a at ss_cold, 22 upper and 31
lower of 0.45 um, already take 0.976 pF of junction, with no margin on
either row, because the lower diode needs about 1,200 um of stripe to
bring the p-well under 1 ohm. Narrow stripes are the best case in both
diodes, since the wiring and the well terms grow with the stripe count and
not with its width. Three attempts were recorded, one file each in
doc/attempts: the first drawing (2.364 pF), thinner metal3 straps with
metal4 only over each strap (2.191 pF), and tap metal1 cut to stubs under
the bands (1.925 pF, with both rows lost to the tap li's resistance). The
cell is drawn with the metal of the second attempt and 28 upper and 34
lower stripes, which keep 0.076 and 0.102 V of margin on pad_pd_1a and
pad_ns_1a at ss_cold. The row stays in signoff/pending with 1.925 pF as the
best figure of the attempts, and its entry in both configurations names the
three records as out_of_reach.

54 Pad cell at the crossings
----------------------------

The four pin-combination benches were run once on the extracted macro of
each domain with the drawn pad cell at the four crossings
(``signoff sim crossings/gintrig_crossings.toml BENCH --corner
ss_cold_high,ff_cold_low,ff_hot_low,ss_hot_high`` and the same on
crossings/gintrig5v_crossings.toml). Every figure met its row.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_high
     - ff_cold_low
     - ff_hot_low
     - ss_hot_high
   * - pad_ps_1a, 1.8 V (4.5 V)
     - 3.618
     - 3.584
     - 3.349
     - 3.411
   * - pad_nd_1a, 1.8 V (4.5 V)
     - 3.594
     - 3.560
     - 3.467
     - 3.529
   * - pad_ps_1a, 5 V (9.0 V)
     - 5.039
     - 4.862
     - 5.023
     - 5.205
   * - pad_nd_1a, 5 V (9.0 V)
     - 5.022
     - 4.845
     - 5.145
     - 5.326
   * - pad_ns_1a, both (2.0 V)
     - 1.898
     - 1.898
     - 1.696
     - 1.696
   * - pad_pd_1a, both (2.0 V)
     - 1.924
     - 1.924
     - 1.577
     - 1.577

The diode rows do not depend on the supply, and pad_ns_1a and pad_pd_1a
read the same in both domains, because their current reaches neither
clamp.
