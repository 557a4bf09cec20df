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
