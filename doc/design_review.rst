.. ============================================================================
.. design_review.rst   review findings of the Gintrig plan and their coverage
.. ============================================================================

Gintrig design review
=====================

1 Findings
----------

The plan was reviewed against the specification before any design work, by
reviewers who had no part in it. Each finding below names its failing case,
its severity, the fix taken into the plan and the test or run that covers it.
The last column says what has been run so far. Figures are printed by
``signoff run signoff/gintrig.toml`` on the whole macro, extracted from its
layout, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The BFET array's straps and contacts are not simulated, because the
       extraction is capacitance only. A realistic 0.2 ohm array would put the
       real pad near 3.05 V at 1 A, 90 ns, ss_hot, while the bench printed
       2.85 V.
     - serious
     - Both stress benches carry r_array (0.2 ohm until the array is drawn,
       then the value computed from the drawn widths and contact counts) in
       series with the 0.3 ohm rail. Budgets are based on a 0.5 V drop at 1 A.
     - stress_1a and stress_2a with r_array at every corner, and the hand
       calculation of the drawn array in the datasheet.
     - Run. tools/r_array.py gives 0.097 ohm from the macro's pins (0.124 ohm
       for the array alone from its own metal4 rails), and both stress
       benches carry the larger figure, 0.2 ohm. The 1 A worst is 2.132 V
       and the 2 A worst 3.305 V, both at ss_hot. The calculation is in the
       design notes.
   * - R2
     - At ss_cold the peak of the 1 A stress can fall in the first half
       nanosecond while GATE is still charging. A model with a DC trip point
       and no capacitance would read 13 to 20% low and fail the 10% agreement
       row.
     - serious
     - The model has two states, rail and GATE, with fitted rail and gate
       capacitance and the gate-drain share, and the driver PMOS current
       against source-gate voltage, integrated with an implicit step.
     - model_agreement at ss_cold.
     - Run and met. The model's rail, GATE and DET are states, and its
       capacitances are curves against voltage. At ss_cold the model gives an
       early peak of 1.897 V against the transistors' 1.903 V (on the
       extracted core), and model_agreement is 0.47% there on the whole
       macro, the worst of the four corners.
   * - R3
     - A turn-on budget of GATE at 1.5 V within 3 ns guards the current, not
       the voltage. A driver that just meets it would let the unclamped rail
       follow the generator to about 8 V.
     - moderate
     - GATE at 0.9 V within 0.5 ns of the stress start at ss_cold, with a
       first estimate of 100 um for the driver PMOS. stress_1a prints t_gate.
     - stress_1a at ss_cold (t_gate and vdd_peak).
     - Replaced by R10. The first cut gave t_gate of 1.30 ns at ss_cold,
       and no driver can meet the budget, because GATE cannot lead the rail.
       stress_1a no longer prints t_gate.
   * - R4
     - A trip point of "0.65 or higher" has no upper bound. At 0.9 the clamp
       releases the 100 ns ramp at ff_hot in about 2.2 us, which with the
       0.5 us before regulation leaves more than 1 mA at 3 us.
     - moderate
     - The trip point is a window of 0.6 to 0.8 of the rail, for rails from
       0.8 to 2.7 V.
     - ramp_fast at ff_hot, and the crossings run with the trip point at its
       window edges.
     - Replaced by R11. The window was a proxy for the hold and the
       release, which are now held directly.
   * - R5
     - signoff refuses a lone-maximum figure whose ratio to the limit falls in
       a band tied to the unit's prefix, so leakage-level currents in mA or uA
       would have had no value.
     - serious
     - The current rows are locked in amperes. Each bench prints its figure
       once, in amperes and positive.
     - ramp_fast, ramp_slow, step and standby at every corner.
     - Run. Every current row has a value at every corner it names, from
       4.1e-10 A to 5.7e-5 A, and none was refused.
   * - R6
     - The step bench put a slow power-up and a 10 ns edge in one transient
       with no maximum step, which on the extracted array would take hours.
     - moderate
     - The step and standby benches power up in 20 us, and every transient
       sets its maximum step. Each bench is timed on the extracted core at tt.
     - Timing of every bench on the extracted netlist, recorded in the
       datasheet.
     - Run. Every bench sets its maximum step. On the extracted macro at tt
       a bench takes 0.9 s to 3.4 s of CPU (``make cputime``, in the README),
       against 30 s.

2 Review of the first cut
-------------------------

The first transistor-level cut was read as netlists and waveforms, and the
plan was checked against it. The findings below use the same columns. R10
replaces the fix of R3 and R11 replaces the fix of R4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R7
     - The only mismatch run sat at tt, where GATE holds at 0.989 of the
       clamp node and nothing depends on matching. Its 10 samples spread by
       0.4 mV.
     - serious
     - A second mismatch row, vdd_peak_1a_mismatch_cold, takes the 1 A peak
       at ss_cold over 10 samples.
     - vdd_peak_1a_mismatch_cold, and gate_hold_mismatch_cold on the same
       samples.
     - Run and met. The 10 samples give 2.0327 V to 2.0344 V, and
       gate_hold_min from 0.9589 to 0.9600.
   * - R8
     - The hold is thinnest at cold. At ss_cold GATE fell to 0.917 of the
       clamp node at 110 ns, and a longer flat top would have released the
       BFET 7 ns after the pulse.
     - moderate
     - gate_hold_min at least 0.9 at every corner, crossing and ss_cold
       mismatch sample. The driver NMOS went from 0.42 / 2 um to
       0.42 / 8 um and the keeper from 0.42 / 10 um to 0.42 / 15 um. The
       detector constant stays 200 ns.
     - The gate_hold and gate_hold_mismatch_cold rows, and the crossings run.
     - Run and met. The least hold is 0.959 at ss_cold, 0.9589 over its
       mismatch samples, and 0.954 at the ff_cold_low crossing
       (``make crossings``).
   * - R9
     - The detector resistor was 1 um wide, a width that the kit's generator
       does not draw.
     - moderate
     - Four res_high_po segments of 1.41 x 107.35 um, 25 kohm each.
     - The detector netlist, and its LVS when it is drawn.
     - Drawn. The detector is drawn in the kit's 1.41 um width, folded into
       eight segments of 53.07 um (R26), and its LVS matches in
       signoff/gintrig_detector.toml.
   * - R10
     - The turn-on budget of R3 cannot be met by any driver, because GATE
       cannot lead the rail. What it guarded, the early pad voltage, was met.
     - moderate
     - stress_1a prints v_early, the highest pad VDD in the first 3 ns,
       which must not exceed vdd_90ns at any corner.
     - stress_1a at every corner and crossing.
     - Run and met at every corner and crossing. The closest is ss_cold,
       1.879 V against 2.004 V.
   * - R11
     - The trip-point window of R4 is a proxy, and the first cut missed it
       (0.59 at tt) while the hold and the release it protects were met.
     - moderate
     - The window is dropped. The hold of R8 and a clamp current under 1 mA
       by 2 us after the 100 ns ramp are held directly. The DC trip point
       becomes a model parameter.
     - The release_2us row (ramp_fast i_2us), the crossings run, and the
       model bench for the trip point.
     - Run and met. i_2us is 4.0 uA at ff_hot and 24 uA at the ss_hot_high
       crossing. The model bench prints the DC trip point at each corner,
       from 0.740 V at ss_cold to 1.502 V at ff_hot.

3 Review of the plan for the layout and the model
-------------------------------------------------

The plan for the layout and the model was read against the requirements and
the first cut, working from the kit's generator and rules. The findings use
the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R12
     - A model whose driver is a DC trip point releases the clamp too early
       at ss_cold, or never, and then misses the detector fault.
     - serious
     - DET, GATE and the rail are three states, and GATE integrates the
       difference of two driver current tables.
     - model_agreement at ss_cold, model_vdd_peak with the detector fault,
       and the model's hold at ss_cold against the transistors'.
     - Run and met. model_agreement is at most 0.47% (ss_cold), and the
       detector fault moves model_vdd_peak to 2.86 to 5.39 V, over its
       limit at three corners. At ss_cold the model's gate_hold_min is 0.953
       against the transistors' 0.959, and its hold time on a 1 us flat top
       is 146.4 ns against 153.2 ns (``make hold``).
   * - R13
     - Fingers over about 28 um break Magic's rule that holds every
       n-diffusion within 15 um of a substrate tap.
     - moderate
     - The BFET is drawn as 180 fingers of 20 um in one guard ring.
     - DRC of gintrig_bfet in its analog configuration.
     - Run. Zero DRC errors in the kit's KLayout deck and in Magic's full
       rules.
   * - R14
     - At L = 0.18 um the generator leaves room for one contact column per
       strip, not two.
     - moderate
     - One column, and r_array computed with it.
     - DRC of gintrig_bfet, and tools/r_array.py.
     - Run. The contacts are 70 mOhm of the computed 0.097 ohm.
   * - R15
     - Below L = 0.26 um the generator contacts alternate fingers at opposite
       ends, so a gate bus fed at one end leaves 90 fingers floating.
     - moderate
     - A gate bar runs along each end, and both are tied to GATE.
     - LVS of gintrig_bfet, and the planted layout fault.
     - Run. LVS matches, and the fault that leaves the bottom comb unstrapped
       is caught by LVS.
   * - R16
     - r_array was a typed constant, so a dropped via stack would pass every
       check.
     - moderate
     - tools/r_array.py computes it from the drawn layout, and a test fails
       when a stress bench carries less.
     - tests/test_r_array.py.
     - Run and passing. The benches carry 0.2 ohm against the computed
       0.097 ohm from the macro's pins.

4 Review of the drawn core
--------------------------

With every row met on the extracted core, the build was read as netlists,
layout and waveforms by one reviewer with no part in it, beside a set of
stress modes that the project's benches did not cover. Its findings use the
same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R17
     - A 1 A, 100 ns stress on a powered rail. DET starts at VDD, so the
       driver PMOS opens only once the rail is about one PMOS threshold above
       DET, and the clamp settles as a shunt regulator near DET + \|Vtp\|. The
       pad peaked at 3.74 V at ss_cold and 4.09 V with the supply at 1.98 V.
     - serious
     - A powered-stress bench at every corner, with the supply at 1.98 V
       through 10 ohm from an element that only sources, a release row that
       gates and a peak row that is a stretch row, and a design study within
       the four blocks.
     - The powered-stress bench at every corner, and the study in the design
       notes.
     - Run. powered_release is met at every corner (0.30 uA at 5 us at
       ff_hot), and the pad peaks at 3.695 V at tt and 4.170 V at ss_cold,
       so the powered_peak stretch row is not met. The study of the driver
       PMOS width and length, the keeper and the detector's capacitance
       and split found no change that meets 3.3 V while the locked rows
       keep their margins, so none was kept (design notes 28 and 29).
   * - R18
     - The BFET's VDD and VSS ports were two 3 um metal4 strips that every
       bench treated as one node, and r_array stopped at via3. A bus landed at
       one end would add about 0.46 ohm to each net and carry 7.9e7 A/cm2 in
       metal4 at 2 A, about 2.5 times the 3.2e7 A/cm2 at which a 100 ns pulse
       heats an oxide-covered aluminium line by 300 C, and 2 A at ss_hot
       would read 4.90 V.
     - serious
     - The macro's pins are a metal4 plate with metal5 above over each half
       of the array, so a chip's bus lands along the whole array. r_array
       runs from those plates to the devices, with every metal and via layer,
       and the script prints the worst current density in each layer at 2 A.
     - tools/r_array.py and its test from the macro's pins, stress_1a and
       stress_2a carrying the result, and the densities in the datasheet.
     - Run and met. r_array is 0.0489 ohm on VDD and 0.0480 ohm on VSS,
       0.097 ohm in all, and the benches carry 0.2 ohm. The worst density at
       2 A is 3.9e6 A/cm2 (metal1), 8 times under 3.2e7 A/cm2 (R27), and
       the worst via cut carries 7.6 mA (via4). 2 A at ss_hot reads 3.305 V.
   * - R19
     - Fast edges. With a 200 ps rise and a 5 ns pulse the pad peaks before
       GATE is up: 3.41 V at 1 A and 3.86 V at 2 A at ss_cold.
     - moderate
     - A VF-TLP bench at 1 A and 2 A at every corner with stretch rows at
       3.3 V, and the 1 A peak against rise time in the datasheet.
     - The VF-TLP bench and the rise-time table.
     - Run. vftlp_1a reads 3.314 to 3.544 V and vftlp_2a 3.856 to
       4.239 V, so both stretch rows are not met at any corner. The 1 A
       peak against rise time is in the datasheet, under 2.4 V up to a
       2 ns rise.
   * - R20
     - No bench printed the voltage across any gate oxide, although the
       keeper's gate sits on VDD and the driver PMOS and the BFET see the rail
       across their oxide.
     - moderate
     - Every stress bench prints the largest voltage across a gate oxide of
       the clamp and each device's own figure.
     - Every stress bench.
     - Run. stress_1a and stress_2a print v_oxide_max and the keeper, driver
       and BFET terms. The worst is 1.867 V at 1 A (ss_cold) and 2.302 V at
       2 A (ss_hot), set at each corner by the keeper's VGS, which is the
       clamp node. The stress-mode benches print the same terms. The
       worst is the keeper's VGS in every mode: 3.740 V in the powered
       stress (ss_cold), 1.188 V in the negative stress, 2.363 V and
       2.588 V in the 2 kV and 4 kV HBM, and 3.375 V and 3.844 V in the
       1 A and 2 A VF-TLP (ss_hot).
   * - R21
     - The model's agreement was measured on one stress, where the rail drop
       and the BFET's DC table set most of the peak, so it said little about
       the driver's dynamics.
     - moderate
     - Model agreement also in the powered stress, the VF-TLP edge and the
       2 ns rise, each at every corner, as rows of the project's own at 10%.
     - The model bench in those modes.
     - Run and met. model_agreement_powered reads 0.15 to 1.15 % and
       model_agreement_vftlp 2.51 to 2.90 %. The 2 ns rise is compared
       outside CI by ``make risetime-model``, 0.1 to 1.5 % low.

5 Review of the plan for the macro and the stress modes
-------------------------------------------------------

Before the macro and the stress modes were built, one more reviewer read the
plan for them and checked it with single runs on the sign-off's netlists,
Magic runs of the kit's generators and the tool's code. Its findings use the
same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R22
     - After a powered stress the rail can collapse while GATE stays charged.
       Both pull-downs take their drive from the rail (the keeper's gate is
       VDD, the driver NMOS's gate is DET), so GATE holds the BFET on. With a
       sourcing-only supply and a generator idling at 0 V, 56 mA still flowed
       at 5 us at tt and more than 1 mA until 16.3 us.
     - serious
     - The powered bench states its supply exactly, measures the clamp
       current in the clamp's own branch, prints the lowest rail, the time
       below 1.62 V and the time at which the current falls under 1 mA, and
       runs again with a 50 mA supply. The design study weighs the weak
       pull-down of R8 against this release.
     - The powered bench at every corner, with both supplies.
     - Run and met with both supplies. The clamp current falls under 1 mA
       within 1.71 us with 0.2 A and 1.45 us with 50 mA, and reads at most
       0.30 uA at 5 us. The rail browns out below 1.62 V for up to 1.23 us
       (ss_hot). A stronger keeper halves the limited release and loses
       the hold at ss_cold (0.78), so the weak pull-down of R8 stays
       (design note 29).
   * - R23
     - Once every bench simulates the macro's extraction, a patch on a
       schematic reaches no simulated figure, so the circuit faults would pass
       unseen, and kind models runs no drawn check on the macro.
     - serious
     - The macro has its own configuration of kind analog with its layout,
       LEF and one row. The circuit faults are slips in the layout scripts.
     - The faults check of every configuration.
     - Run. Every fault is caught: the short detector segment by clamp_tt
       (5.375 V), by model_vdd_peak (up to 5.39 V) and by the detector's own
       row (5.2 ns), DET and GATE swapped in the macro's routing by clamp_tt
       (5.609 V), the keeper gate left off VDD by the macro's LVS, and the
       BFET's open gate comb by the BFET's LVS.
   * - R24
     - The model's 20 ps backward-Euler step is not accurate for edges faster
       than 10 ns, and it reads 14 to 16% low with a 200 ps rise.
     - serious
     - The model's step through an edge is tied to the rise time, halving it
       must move the peak by under 1%, and the time of the peak is compared
       too. The VF-TLP agreement row is held at 1 A only.
     - model_agreement_vftlp at every corner, with the step-halving check.
     - Run and met. The step is a two-hundredth of each edge, with BDF2
       through the edges (design note 33), and halving it moves no peak
       by more than 0.36 %. The model reads the 200 ps edge 2.5 to 2.9 %
       low, and its peak times agree within 1 ps. The 2 A spike is stated
       as a limitation in the datasheet.
   * - R25
     - The detector's window did not say which figure it bounds, and the
       clean design sat 2 ns inside its edge in one measure and 6% inside in
       the other.
     - moderate
     - The detector's row is the 63% time of a 2 V step on DET with the drawn
       driver as its load, 120 to 360 ns at every corner.
     - The detector's analog configuration.
     - Run and met. detector_time_constant reads 159.5 ns (ss_cold) to
       297.3 ns (ff_hot) extracted, and 162 to 293 ns at the crossings. The
       short-segment fault reads 5.2 to 9.1 ns and is caught. The LVS of the
       detector also reports the merged series length, so that fault fails
       LVS too.
   * - R26
     - The area budget rested on a detector of about 1,600 um2, while the
       kit's generators draw it in 2,091 um2, and the 113 um resistor does not
       fit beside the 89 x 28 um array.
     - moderate
     - The macro's budget is 6,000 um2. The resistor is folded or the MIMs
       are placed over other blocks, and the supply plates keep off the MIMs'
       metal4.
     - The macro's area, printed by its configuration.
     - Run and met. The resistor is folded into eight segments of 53.07 um
       with the two MIMs over it, so the detector takes 22.6 x 58.9 um. The
       macro's bounding box is 90.635 x 51.3 um, 4646.8 um2 (macro_area).

6 Review of the whole macro
---------------------------

The landed macro was read as a designer would, from its layout scripts,
picture, configurations, LEF, faults, r_array output, datasheet and
waveforms. One finding needed a repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R27
     - The datasheet compared the macro's densities at 2 A with 7.9e7 A/cm2
       and called it aluminium's failure level at 100 ns. The published
       adiabatic level is 3.2e7 A/cm2 at 100 ns (J^2 t = 1e8 A^2 s/cm^4 for a
       300 C rise, "Short-Time Failure of Metal Interconnect Caused by
       Current Pulses", IEEE Electron Device Letters, 1993, abstract).
     - moderate
     - The datasheet and this table compare with 3.2e7 A/cm2 and cite it.
       The open item on failure levels narrows to the vias.
     - The r_array script's densities against the cited level, in the
       datasheet.
     - Done. The worst metal density at 2 A, 3.9e6 A/cm2 in metal1, is 8
       times under 3.2e7 A/cm2, which meets the factor of five of the
       budget. The via level is still open in signoff/pending.

7 Review of the plan for the 5 V variant and the pad diodes
-----------------------------------------------------------

One reviewer read the plan for the 5 V variant and the pad diodes before any
of it was built, and checked it with single ngspice runs on a stand-in 5 V
clamp and on single kit diodes. Gintrig5v is now drawn and signed off from
its extraction, and R30 to R32 are closed there. The pad diodes are drawn
as the pad cell gintrig_pad, and R28 and R29 are closed on its extraction
in both domains.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R28
     - A placeholder r_diode of 1.0 ohm cannot meet the 2.0 V pad rows. At
       1 A the kit's models drop 1.11 V across a 1,000 um2 pd2nw_05v5 and
       0.98 V across a 100 um2 pw2nd_05v5 at tt, so pad_pd_1a reads 2.03 V
       at tt and 2.41 V with the rail.
     - serious
     - r_diode is 0.4 ohm for the upper diode (about 1,000 um2) and 0.6 ohm
       for the lower one (about 300 um2), as placeholders and budgets.
     - pad_pd_1a, pad_ns_1a and pad_ps_1a at every corner, with r_diode from
       the drawn cell.
     - Run and met. The sizing sweep (design note 49) replaced the
       placeholders: r_diode is computed from the drawn cell at 0.512 and
       0.934 ohm (tools/r_diode.py, note 50) and the benches carry 0.52 and
       0.94 ohm. pad_pd_1a reads 1.577 to 1.924 V and pad_ns_1a 1.696 to
       1.898 V (ss_cold) in both domains, pad_ps_1a 3.348 to 3.657 V
       (1.8 V) and 4.998 to 5.205 V (5 V), all on the extracted cell and
       macros (``signoff sim`` of each bench at the four corners).
   * - R29
     - The kit's diode models put a series resistance of picoohms on an
       internal node, which stopped pad transients with "timestep too small"
       and quantised a DC sweep.
     - moderate
     - Every pad diode instance sets rs_int=0, and all the resistance is
       carried in r_diode.
     - Every pad bench at every corner completes.
     - Run and met. The schematic sets rs_int=0 on every stripe, and the
       cell is signed off on Magic's extraction with rs_int=0 added to each
       diode (tools/pad_extraction.py, design note 51), because Magic's
       netlist brought the default back. Every pad bench completes at every
       corner and crossing of both domains; pad_ns_1a ends at 115 ns and
       pad_nd_1a runs with Gear integration, to avoid a sidewall charge
       step of ngspice 45 in the lower diode (note 52). pad_ns_1a thus
       ends before its floating rail has settled, which signoff/pending
       lists.
   * - R30
     - While the 5 V clamp regulates after a 5.5 V ramp, the rail sits only
       Vx above DET, so the release takes 7 to 10 RC. A 350 um driver PMOS
       drew 81 mA at 2 us, and 7 um lost the hold.
     - moderate
     - The release bounds the driver's strength from above as the hold
       bounds it from below. The design notes record the window found.
     - ramp5v_fast_release and the 2 us budget at every corner and crossing.
     - Run and met on the extracted macro. With a 1 / 0.5 um driver NMOS the
       PMOS window is 30 to 1500 um (``make driver-window``, design note 37).
       The HBM tail then bounded the NMOS from the other side (R33), and with
       the drawn 200 um PMOS and 0.42 / 1.5 um NMOS the clamp draws 16.3 uA
       at 2 us at ff_hot and keeps a hold of 0.983 (``signoff run
       signoff/gintrig5v.toml``, extracted). With the 1.8 V driver's
       0.42 / 8 um NMOS there is no window.
   * - R31
     - The kit rates cap_mim_m3_1 for 0 to 5.0 V, below the 5.5 V supply,
       and two MIMs in series would not fit the 8,000 um2 budget.
     - moderate
     - The 5 V detector uses an nfet_g5v0d10v5 as its capacitor, as the
       kit's own 5 V clamp does.
     - The detector's own row and the hold at every corner.
     - Run and met on the extracted macro. detector5v_time_constant reads
       153.1 to 234.7 ns on the drawn detector, against 110 to 250 ns, the
       lower edge from the hold and the upper edge from the release with the
       drawn NMOS (R37, design note 43), and gate5v_hold is at least 0.983 at
       every corner and 0.9862 in every ss_cold mismatch sample.
   * - R32
     - The model's BFET table stops at 6 V of drain, while a powered 1 A
       stress on a 5.5 V rail peaks at 7.2 to 7.7 V.
     - moderate
     - The 5 V fit extends the BFET and driver tables to 10.5 V, and the
       detector's capacitance is a table of DET.
     - model5v_agreement at every corner.
     - Run and met. The 5 V tables reach 10.5 V, the detector's capacitance
       is a curve of DET in both domains, and through the drawn leaves
       model5v_agreement reads at most 0.015 % and model5v_agreement_powered
       at most 2.83 % (extracted macro). The 1.8 V rows moved by under 0.02
       points (design note 40).

8 Review of Gintrig5v as transistors
------------------------------------

Gintrig5v on its schematic was read with its benches, its model fit and its
window studies, and a second reading checked the plan for the drawn macro
with single ngspice runs on the 5 V schematic. Five findings were made; R33,
R34, R35 and R37 are built here, and R36 belongs to the pad cell. Figures in
the last column are printed by ``signoff run signoff/gintrig5v.toml`` on the
extracted macro unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R33
     - A 2 kV HBM discharge into the unpowered Gintrig5v leaves the rail high.
       After the current peak the clamp regulates near DET + \|Vtp\| while
       the 100 pF still holds charge, the 1 / 0.5 um driver NMOS pulls GATE
       to about 1 V as DET rises, and the pad climbs to 5.1 to 9.2 V with the
       clamp off, beyond the 5.5 V oxide rating. No 5 V bench applied HBM.
     - serious
     - The 5 V configuration runs the HBM benches for 4 us, with rows on the
       peak (8.0 V), on the pad 3.9 us after the start (5.5 V) and a 4.5 V
       stretch row, and the tail bounds the driver NMOS from above as the
       release bounds it from below.
     - hbm5v_2kv, hbm5v_residual and hbm5v_2kv_stretch at every corner and
       crossing, and the driver window study with the tail as a column.
     - Run and met. The first-cut NMOS left 9.208 V at ss_cold on the
       schematic (``make driver-window``). With the drawn 0.42 / 1.5 um
       NMOS hbm5v_2kv reads 3.611 to 4.183 V (ss_hot), hbm5v_residual 0.002
       to 0.050 V (ss_cold), and the stretch row is met. The crossings on
       the extraction are in design note 48.
   * - R34
     - Each kit MOSFET carries fixed 50 ohm body resistances per instance,
       so the schematic's eight wide BFET instances read the negative 1 A
       stress at -3.5 to -3.8 V, where one instance per finger, as Magic
       extracts the array, reads -1.1 to -1.4 V.
     - moderate
     - The negative row is held on the extraction, the schematic has one
       instance a finger, and the hazard is stated in the design notes.
     - negative5v_1a on the extracted macro at every corner.
     - Run and met. cells/generate.py writes the 5 V array as 200 instances
       of 20 um, and negative5v_1a reads 1.389 to 1.604 V in magnitude
       (ss_cold) against 3.3 V (design note 44).
   * - R35
     - The tail's bound on the driver NMOS moves with the HBM level. A
       0.7 / 1 um NMOS drains the 2 kV tail but leaves 5.3 to 9.9 V after
       4 kV, and the plan's window was wrong at both ends.
     - serious
     - Rows hbm5v_4kv (8.0 V) and hbm5v_4kv_residual (5.5 V at 3.9 us) at
       every corner and crossing, and the window's bound taken at 4 kV.
     - hbm5v_4kv and hbm5v_4kv_residual at every corner and crossing, and
       the driver window study at 4 kV.
     - Run and met. Of eight NMOS sizes (``make driver-window``, design note
       42) 0.42 / 1, 0.42 / 1.5 and 0.42 / 2 um meet the hold, the release,
       the step, the standby current and both tails; 0.55 / 1, 0.7 / 1 and
       1 / 0.5 um fail the 4 kV tail, and 0.42 / 2.7 and 0.42 / 3 um the
       release. With the drawn 0.42 / 1.5 um hbm5v_4kv reads 5.983 to
       7.004 V (ss_hot) and hbm5v_4kv_residual 0.002 to 0.051 V (ss_cold).
   * - R36
     - The r_diode budgets of the pad cell cannot be met together with its
       pad capacitance row, computed with spreading under each stripe from
       the kit's sheet and contact resistances.
     - serious
     - Both diodes are sized in one sweep of stripe width and area before
       drawing, and the r_diode budgets come from the sweep; a row that no
       geometry meets is listed with its best figure after three recorded
       attempts.
     - The sizing sweep in the design notes, and pad_ns_1a, pad_pd_1a and
       pad_capacitance on the drawn cell.
     - Run. Confirmed: the sweep (``make pad-sizing``, design note 49)
       finds 0.976 pF of junction at the least stripes that meet pad_pd_1a
       and pad_ns_1a, and the drawn cell reads 2.341 pF (1.8 V) and
       2.098 pF (5 V) at tt with its wiring. After three recorded attempts
       (note 53, best 1.925 pF) pad_capacitance stays unmet in
       signoff/pending, and the two diode rows are met.
   * - R37
     - The detector window (110 to 300 ns) was set with the fast-releasing
       1 / 0.5 um NMOS. With an NMOS that holds the 4 kV tail a resistor
       10 % long passes the detector's own row and LVS, which does not
       compare resistor bodies, and fails only release5v_2us.
     - moderate
     - The row's upper edge is set from the release at ff_hot with the
       chosen NMOS; the lower edge stays set by the hold. The row is
       tightened, not eased.
     - detector5v_time_constant on the drawn detector.
     - Run and met. With the drawn 0.42 / 1.5 um NMOS a resistor 10 % long
       (251.8 ns at ff_hot) still releases at 0.283 mA and 12 % long
       (256.4 ns) draws 1.22 mA (``make detector-window``, schematic, design
       note 43), so the upper edge is 250 ns. The drawn detector reads 153.1
       to 234.7 ns (``signoff run signoff/gintrig5v_detector.toml``).

9 Review of the plan for the fast-edge capacitor
------------------------------------------------

A further reading checked the plan for a coupling capacitor from VDD to GATE
(architecture, section 14) with ngspice runs on the signed-off 1.8 V macro
with a kit pfet_01v8 capacitor added. The capacitor is not built yet, so
each finding below stays open, and the item fast_edge_capacitor in
signoff/pending holds them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R38
     - The capacitor's upper bound was taken from the current 3 us after the
       fast ramp, but the budget is the release by 2 us. With the real
       device, which sits near VGS = 0 while the clamp regulates, 195 um2 of
       gate at 0.5 um fingers draws 1.12 to 1.36 mA at 2 us, and ss_hot_high
       is the worst case.
     - serious
     - The upper bound is the 2 us release at ff_hot and every crossing,
       with the real device.
     - release_2us at every corner, the crossings run, and the sizing study
       in the design notes.
     - Not built yet. The capacitor does not exist yet.
   * - R39
     - The 1 A VF-TLP peak comes at 70 to 80 ps, and a 2 um channel needs
       about 80 ps to fill, which the kit's cards (trnqsmod = 0) treat as
       instant, so sign-off would read a 2 um-finger capacitor 0.3 to 0.4 V
       low.
     - serious
     - Fingers of 0.5 um or less, contacted on both sides, and one recorded
       run of vftlp_1a with the channel's charging time modelled.
     - The recorded run, and vftlp_1a at every corner in CI.
     - Not built yet. The capacitor does not exist yet.
   * - R40
     - The detector row's upper edge (360 ns) was set without the capacitor;
       with 130 um2 a resistor 20 % long passes its own row and LVS and draws
       2.06 mA at 2 us at ff_hot.
     - moderate
     - The row's upper edge is set again from the 2 us release with the
       chosen capacitor. The row is tightened, not eased.
     - detector_time_constant on the drawn detector.
     - Not built yet. The capacitor does not exist yet.

10 Review of Gintrig5v drawn, and of the plan for fast edges
------------------------------------------------------------

The drawn 5 V macro was run beside the kit's own 5 V clamp on the
sign-off's extraction, and a second reading checked the plan for faster
gates in both domains with what-ifs on both extracted macros. Gintrig5v
leads the kit's clamp on every bench but the 200 ps VF-TLP edge. None of
these findings is built yet; they belong to the driver window of both
domains.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R41
     - On a 1 A VF-TLP edge Gintrig5v reads 5.13 to 6.36 V where the kit's
       5 V clamp reads 4.52 to 5.84 V, and no 5 V row applies that edge. The
       200 um driver PMOS lifts the 4,000 um BFET's gate too slowly.
     - serious
     - VF-TLP rows for the 5 V clamp, and the driver resized in a window of
       PMOS width and NMOS size with the VF-TLP peak as a bound.
     - The rows at every corner on the extraction, and the window study.
     - Not built yet.
   * - R42
     - The 1.8 V HBM decks stop at 2 us and no 1.8 V row reads the pad after
       the tail, while a stronger driver NMOS is what left the 5 V rail high
       after 4 kV.
     - moderate
     - The 1.8 V HBM decks run for 4 us, with hbm_residual and
       hbm_4kv_residual (pad at 3.9 us) at most 1.98 V.
     - The two rows at every corner.
     - Not built yet.
   * - R43
     - A 1.8 V driver scaled three times reads 2.86 to 3.11 V on the 1 A
       VF-TLP and releases better than a VDD-to-GATE capacitor, which the
       plan had as the only lever at 1.8 V.
     - moderate
     - The driver is the lever in both domains, and the capacitor is swept
       in the same study at 1.8 V.
     - The window study.
     - Not built yet.
   * - R44
     - The 5 V what-ifs ran in another form (55 V, 0.3 ohm, 5 ps) than the
       sign-off (58 V, 0.5 ohm, 1 ps) and read 0.2 to 0.3 V low.
     - serious
     - Every 5 V VF-TLP figure and the kit's are given in the sign-off's
       form, with vftlp5v_1a_stretch at 5.8 V and vftlp5v_2a at 7.5 V.
     - The 5 V VF-TLP rows, and the window study in the sign-off's form.
     - Not built yet.
   * - R45
     - At 5 V and PMOS x3 the NMOS window is about W/L 0.57 to 0.69, with a
       cliff on each side (release at 0.56, 4 kV tail at 0.70).
     - serious
     - Fine NMOS steps at each PMOS width, and the most robust point drawn.
     - The window study.
     - Not built yet.
   * - R46
     - The 5 V tail was held at the four corners only, and the chosen NMOS
       will sit within 10 to 20 % of the tail's cliff at ss_cold.
     - serious
     - The tail rows at every corner and crossing, and hbm5v_4kv_residual
       in ten ss_cold mismatch samples.
     - The crossings run and the mismatch row.
     - Not built yet.
   * - R47
     - A wider PMOS ties DET more closely to the rail and raises the
       powered peak (1.8 V x3: 4.31 against 4.17 V; 5 V x3: 8.05 against
       7.93 V) and the keeper's oxide voltage.
     - serious
     - The powered peak, at most 0.15 V above today's, and the keeper's
       oxide in the powered stress are bounds of the study.
     - powered_peak, powered5v_peak and the printed oxide voltages.
     - Not built yet.
   * - R48
     - The 5 V model has never run a fast edge, and at x3 its DET jumps
       1.1 V in the first nanosecond across the MOS capacitor's threshold.
     - serious
     - model5v_agreement_vftlp (10 %) and model5v_step_halving_vftlp (1 %)
       at every corner.
     - The two rows.
     - Not built yet.

11 Review of the macro symbols
------------------------------

A chip schematic placing each macro symbol was netlisted with xschem 3.4.7
and run in ngspice 45 with the sign-off's start-up file, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R49
     - A chip netlist from either macro symbol leaves the four leaves
       undefined (ngspice: "unknown subckt").
     - moderate
     - README section 4 calls for the leaves netlisted with top_is_subckt
       set.
     - One ngspice .op of each chip netlist.
     - Mended; with those leaves both ran.
