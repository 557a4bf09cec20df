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
``signoff run signoff/gintrig.toml`` with the driver, keeper and BFET extracted
from their layout and the detector as a schematic, unless another run is
named.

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
     - Run. tools/r_array.py gives 0.122 ohm for the drawn array, and both
       stress benches carry the larger figure, 0.2 ohm. The 1 A worst is
       2.133 V and the 2 A worst 3.305 V, both at ss_hot. The calculation is
       in the design notes.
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
       early peak of 1.897 V against the transistors' 1.903 V, and
       model_agreement is 0.53% there, the worst of the four corners.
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
     - Run. Every bench sets its maximum step. On the extracted core at tt
       a bench takes 2.0 s to 5.4 s of CPU (``make cputime``, in the README),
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
     - Run and met. The 10 samples give 2.0405 V to 2.0414 V, and
       gate_hold_min from 0.9543 to 0.9547.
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
     - Run and met. The least hold is 0.954 at ss_cold, 0.9543 over its
       mismatch samples, and 0.948 at the ff_cold_low crossing.
   * - R9
     - The detector resistor was 1 um wide, a width that the kit's generator
       does not draw.
     - moderate
     - Four res_high_po segments of 1.41 x 107.35 um, 25 kohm each.
     - The detector netlist, and its LVS when it is drawn.
     - Netlist changed. The detector stays a schematic, so its LVS is not
       run.
   * - R10
     - The turn-on budget of R3 cannot be met by any driver, because GATE
       cannot lead the rail. What it guarded, the early pad voltage, was met.
     - moderate
     - stress_1a prints v_early, the highest pad VDD in the first 3 ns,
       which must not exceed vdd_90ns at any corner.
     - stress_1a at every corner and crossing.
     - Run and met at every corner and crossing. The closest is ss_cold,
       1.876 V against 2.009 V.
   * - R11
     - The trip-point window of R4 is a proxy, and the first cut missed it
       (0.59 at tt) while the hold and the release it protects were met.
     - moderate
     - The window is dropped. The hold of R8 and a clamp current under 1 mA
       by 2 us after the 100 ns ramp are held directly. The DC trip point
       becomes a model parameter.
     - The release_2us row (ramp_fast i_2us), the crossings run, and the
       model bench for the trip point.
     - Run and met. i_2us is 3.1 uA at ff_hot and 17 uA at the ss_hot_high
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
     - Run and met. model_agreement is at most 0.53% (ss_cold), and the
       detector fault moves model_vdd_peak to 3.92 to 5.83 V, caught at every
       corner. At ss_cold the model's gate_hold_min is 0.947 against the
       transistors' 0.954, and its hold time on a 1 us flat top is 141.8 ns
       against 148.5 ns (``make hold``).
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
     - Run. The contacts are 70 mOhm of the computed 0.122 ohm.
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
       0.122 ohm.
