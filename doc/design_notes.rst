.. ============================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ============================================================================

Gintrig design notes
====================

Each note gives a failure met while the circuit was built, its cause and its
fix. Figures are from the schematic unless a note names the extracted core. Runs named ``signoff sim`` or
``signoff run`` use signoff/gintrig.toml, and the other runs are single
ngspice decks with the kit's combined models, written while sizing and not
kept in the project.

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
figure.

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
