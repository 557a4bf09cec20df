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
The last column says what has been run so far. Figures are from the schematic,
printed by ``signoff run signoff/gintrig.toml`` unless another run is named.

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
     - The benches run with r_array = 0.2 ohm at all four corners (1 A worst
       2.156 V, 2 A worst 3.352 V, both at ss_hot). The hand calculation
       waits for the drawn array.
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
     - Covered in later work. The model and its bench are not built yet and
       the row is listed in signoff/pending.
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
       2.5e-11 A to 4.3e-5 A, and none was refused.
   * - R6
     - The step bench put a slow power-up and a 10 ns edge in one transient
       with no maximum step, which on the extracted array would take hours.
     - moderate
     - The step and standby benches power up in 20 us, and every transient
       sets its maximum step. Each bench is timed on the extracted core at tt.
     - Timing of every bench on the extracted netlist, recorded in the
       datasheet.
     - Every bench sets its maximum step. The schematic timing at tt is in
       the README (0.28 s to 0.70 s of CPU a bench). The extracted timing
       waits for the drawn core.
