.. ============================================================================
.. datasheet.rst   Gintrig power-rail ESD clamp datasheet
.. ============================================================================

Gintrig power-rail ESD clamp
============================

1 Description
-------------

Gintrig is an RC-triggered power-rail ESD clamp for the 1.8 V core domain of
a SKY130 chip. It is delivered as one drawn macro, placed between VDD and VSS,
and needs no bias, enable or trim. A fast edge on VDD leaves the detector node
DET low, so a single driver inverter pulls GATE to the rail and a 3600 um
non-snapback BFET carries the stress current to VSS. After the event DET
charges through the detector resistor, the driver trips and GATE returns to
VSS. A supply that rises slowly is tracked by DET, and the BFET stays off in
normal use. There is one inversion and no latch, so no DC bias point
holds the clamp on once DET has charged.

Charge left on GATE can still hold the clamp on for microseconds when a
supply that only sources lets the rail collapse after a stress on a powered
rail. Both pull-downs on GATE take their drive from the rail (the keeper's
gate is VDD and the driver NMOS's gate is DET), so they lose it as the rail
falls. With a 1.98 V supply of 0.2 A or 50 mA behind 10 ohm the clamp lets go
within 1.71 us at every corner, and the rail browns out below 1.62 V for up
to 1.23 us (section 13.1).

The detector resistor is res_high_po, poly over field oxide, so it cannot
collect the substrate electrons that hold DET low in a clamp with an n-well
resistor. A study of 1-stage and 3-stage inverter controlling circuits for
NMOS power-rail ESD clamps (section III.D) traced the latch-on of a
three-inverter clamp to that collection.

::

     VDD ──┬──────────────┬──────────────────────────┬────────┐
           │              │                          │        │
      R  100 kohm   ┌─────┴──────┐                   │      drain
      res_high_po   │   driver   │                   │  ┌─────┴─────┐
           │        │ pfet_01v8  │                   │  │   BFET    │
           ├─ DET ──┤ nfet_01v8  ├──── GATE ─────────┼──┤ nfet_01v8 │
           │        └─────┬──────┘        │     gate │  │ 3600 um   │
      C  2.0 pF           │          ┌────┴─────┐    │  └─────┬─────┘
      cap_mim_m3_1        │          │  keeper  ├────┘        │
           │              │          │ nfet_01v8│  (gate)     │
     VSS ──┴──────────────┴──────────┴──────────┴─────────────┘

The blocks and their devices are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - View
   * - gintrig_detector
     - 8 x res_high_po 1.41 x 53.07 um in series (100 kohm), 2 x
       cap_mim_m3_1 22.2 x 22.2 um (2.0 pF) placed over the resistor
     - drawn
   * - gintrig_driver
     - pfet_01v8 200 / 0.25 um in 20 fingers, nfet_01v8 0.42 / 8 um
     - drawn
   * - gintrig_keeper
     - nfet_01v8 0.42 / 15 um, gate on VDD
     - drawn
   * - gintrig_bfet
     - nfet_01v8, 180 fingers of 20 / 0.18 um
     - drawn
   * - gintrig
     - the four blocks in one top cell, with the SPICE subcircuit
       cells/gintrig.spice as its LVS reference
     - drawn

Gintrig5v, the same clamp for a 5 V domain on the kit's g5v0d10v5 devices,
is described in section 14. It is drawn as one macro, gintrig5v, and signed
off at every corner from the macro's own extraction.

2 Pins
------

The clamp has two pins, which are the macro's two supply plates. Each plate
is metal5 of 87.2 x 12.4 um over a metal4 plate, and the two are joined by
via4. The subcircuit line is ``.subckt gintrig VDD VSS``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Plate
     - Description
   * - VDD
     - inout, power
     - over the upper half of the BFET array
     - Protected rail, 1.62 to 1.98 V in operation.
   * - VSS
     - inout, ground
     - over the lower half of the BFET array
     - Ground rail and substrate of the clamp.

The figures assume that the chip's bus lands on the metal5 plates along their
whole length, and r_array (section 11) is computed with the current landing
evenly over the whole metal5 plate. They hold with up to 0.3 ohm of rail metal
between the pad and the plates.

The LEF abstract is build/layout/gintrig.lef, written by Magic from the drawn
cell. It carries the two pins on metal5 and everything else under OBS, which
also blocks metal4 over the MIMs, because their top plates are DET. The
Verilog black box is cells/gintrig.v, with VDD and VSS declared inout. DET and
GATE are labelled in the top cell for probing and are not pins.

3 Operation
-----------

The state of the clamp under each condition is given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - DET
     - GATE
     - BFET
   * - Standby at 1.62 to 1.98 V
     - VDD
     - VSS
     - off, leakage only
   * - Supply ramp of 1 ms
     - tracks VDD
     - VSS
     - off
   * - Step of 200 mV in 10 ns
     - lags VDD by at most the step
     - VSS
     - off, the driver PMOS stays in weak inversion
   * - ESD stress on an unpowered chip, 10 ns rise
     - near VSS, then rising with the detector constant
     - follows the rail
     - on for the whole 100 ns pulse
   * - Supply ramp of 100 ns through 10 ohm
     - lags VDD
     - near the driver trip point
     - conducts as a shunt regulator, then releases within a few detector
       constants

Under a stress the clamp node settles where the BFET carries the pad current
with GATE close to the rail. The driver PMOS holds GATE up against the keeper
and the driver NMOS, whose pull-down grows as DET charges. GATE therefore
droops slowly on its 5.7 to 5.8 pF (section 8) near the end of the pulse, and
the pad voltage rises with it. This is thinnest at ss_cold, where the detector
constant is shortest. The hold is given as gate_hold_min, the least ratio of
GATE to the clamp node from 10 to 110 ns of the 1 A stress.

4 Electrical characteristics
----------------------------

Every row of the specification is listed below with its worst figure over the
corners that it names (tt at 1.80 V and 27 C, ss_cold at 1.62 V and -40 C,
ss_hot at 1.62 V and 125 C, ff_hot at 1.98 V and 125 C, with the passives low
at ss and high at ff). The figures were printed by ``signoff run
signoff/gintrig.toml`` (signoff 1.6c), the run that ``.ci/run`` makes on a
clean clone. Every bench instantiates the macro gintrig alone and simulates
its own extraction (Magic, capacitance only), detector included, so the
source of these figures is given as "extracted (whole macro)". The stress is
driven through 50 ohm with a 10 ns rise, with 0.3 ohm of rail and 0.2 ohm of
array metal between the pad and the macro's pins, and VDD is read at the pad.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - clamp_tt, peak pad VDD at 1 A
     - 3.3 V max
     - 2.017 V
     - tt
     - extracted (whole macro)
   * - vdd_peak_1a, peak pad VDD at 1 A
     - 3.3 V max
     - 2.132 V
     - ss_hot
     - extracted (whole macro)
   * - vdd_90ns_1a, pad VDD at 90 ns of 1 A
     - 3.0 V max
     - 2.118 V
     - ss_hot
     - extracted (whole macro)
   * - vdd_90ns_1a_mismatch, 10 samples
     - 3.0 V max
     - 2.003 V
     - tt
     - extracted (whole macro)
   * - vdd_peak_1a_mismatch_cold, 10 samples
     - 3.3 V max
     - 2.034 V
     - ss_cold
     - extracted (whole macro)
   * - ramp_fast_release, current 3 us after a 100 ns ramp to 1.98 V
     - 1 mA max
     - 0.35 uA
     - ff_hot
     - extracted (whole macro)
   * - ramp_slow_peak, 1 ms ramp to 1.98 V
     - 200 uA max
     - 0.51 uA
     - ff_hot
     - extracted (whole macro)
   * - step_peak, 200 mV in 10 ns above the supply
     - 1 mA max
     - 59 uA
     - ss_cold
     - extracted (whole macro)
   * - standby_tt, 1.8 V, 27 C
     - 2 uA max
     - 1.5 nA
     - tt
     - extracted (whole macro)
   * - standby_ff_hot, 1.98 V, 125 C
     - 100 uA max
     - 0.30 uA
     - ff_hot
     - extracted (whole macro)
   * - model_agreement, model against transistors, peak pad VDD at 1 A
     - 10 % max
     - 0.48 %
     - ss_cold
     - model and extracted (whole macro)
   * - vdd_peak_1a_stretch (stretch)
     - 2.6 V max
     - 2.017 V
     - tt
     - extracted (whole macro)
   * - vdd_peak_2a, peak pad VDD at 2 A (stretch)
     - 3.6 V max
     - 3.305 V
     - ss_hot
     - extracted (whole macro)

Four budgets of the design are held as rows of the project's own in the same
configuration, and the same run printed them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - gate_hold, gate_hold_min of the 1 A stress
     - 0.9 min
     - 0.959
     - ss_cold
     - extracted (whole macro)
   * - gate_hold_mismatch_cold, 10 samples
     - 0.9 min
     - 0.9589
     - ss_cold
     - extracted (whole macro)
   * - release_2us, current 2 us after a 100 ns ramp to 1.98 V
     - 1 mA max
     - 4.0 uA
     - ff_hot
     - extracted (whole macro)
   * - model_vdd_peak, model peak pad VDD at 1 A
     - 3.3 V max
     - 2.132 V
     - ss_hot
     - model

stress_1a and stress_2a also print the largest voltage across the gate oxide
of each device over the run. The terms are defined below, with the clamp node
taken at the macro's VDD pin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Voltage
     - Oxide
   * - v_ox_keeper
     - clamp node
     - keeper, gate on VDD to source on VSS
   * - v_ox_driver_p
     - clamp node to DET
     - driver PMOS, gate to source
   * - v_ox_driver_gd
     - DET to GATE
     - both driver devices, gate to drain
   * - v_ox_driver_n
     - DET
     - driver NMOS, gate to source
   * - v_ox_bfet_gs
     - GATE
     - BFET, gate to source
   * - v_ox_bfet_dg
     - clamp node to GATE
     - BFET, drain to gate
   * - v_oxide_max
     - the largest of the six at each instant
     - any device of the clamp

The figures of both stresses at each corner are given below, from the same
run, extracted (whole macro). All are in volts.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - v_oxide_max
     - v_ox_keeper
     - v_ox_driver_p
     - v_ox_driver_gd
     - v_ox_driver_n
     - v_ox_bfet_gs
     - v_ox_bfet_dg
   * - stress_1a
     - tt
     - 1.756
     - 1.756
     - 1.574
     - 1.285
     - 0.625
     - 1.490
     - 1.082
   * - stress_1a
     - ss_cold
     - 1.867
     - 1.867
     - 1.659
     - 1.242
     - 0.761
     - 1.463
     - 1.192
   * - stress_1a
     - ss_hot
     - 1.697
     - 1.697
     - 1.496
     - 1.340
     - 0.781
     - 1.606
     - 1.053
   * - stress_1a
     - ff_hot
     - 1.555
     - 1.555
     - 1.402
     - 1.340
     - 0.542
     - 1.543
     - 0.960
   * - stress_2a
     - tt
     - 2.058
     - 2.058
     - 1.753
     - 1.739
     - 0.865
     - 2.044
     - 1.205
   * - stress_2a
     - ss_cold
     - 2.051
     - 2.051
     - 1.816
     - 1.650
     - 1.000
     - 1.971
     - 1.293
   * - stress_2a
     - ss_hot
     - 2.302
     - 2.302
     - 1.899
     - 1.883
     - 1.118
     - 2.286
     - 1.187
   * - stress_2a
     - ff_hot
     - 2.199
     - 2.199
     - 1.891
     - 1.878
     - 0.780
     - 2.186
     - 1.103

The keeper sets the worst at every corner of both stresses, because its gate
on VDD puts the whole clamp node across its oxide, and the highest figures
are 1.867 V at 1 A (ss_cold) and 2.302 V at 2 A (ss_hot).

The 1 A stress at ss_hot, the corner of the highest peak, and at ss_cold,
where the hold is thinnest, is shown below with the 2 A stress at ss_hot
(``make datasheet-plots``, extracted (whole macro)). At ss_hot the pad peaks
at the end of the rise, at 10 ns. At ss_cold GATE stays near 1.46 V while the
clamp node creeps up through the flat top, and the pad peaks at 110 ns.

.. image:: stress_1a_ss_hot.png

.. image:: stress_1a_ss_cold.png

.. image:: stress_2a_ss_hot.png

5 Mismatch
----------

Mismatch is run with 10 fixed-seed samples on the 90 ns figure at tt and on
the peak at ss_cold, where the hold is thinnest. The figures below were
printed by ``signoff run signoff/gintrig.toml``, and their source is
extracted (whole macro).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Spread over 10 samples
     - Limit
   * - vdd_90ns
     - tt
     - 2.0027 to 2.0034 V
     - 3.0 V max
   * - vdd_peak
     - ss_cold
     - 2.0327 to 2.0344 V
     - 3.3 V max
   * - gate_hold_min
     - ss_cold
     - 0.95886 to 0.95995
     - 0.9 min

The samples spread the ss_cold peak over 1.7 mV and the hold over 0.0011,
both far inside their limits.

6 Corner crossings
------------------

Each bench was run once at the four crossings that the supply, temperature
and passive ranges allow, outside CI, by ``make crossings``
(crossings/gintrig_crossings.toml, extracted (whole macro)). The same run took
the detector's and the macro's block benches (block_detector and block_macro,
section 11) to the crossings. Every row and budget of the stress, ramp, step
and standby benches is met at each crossing. The stress figures are given
below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - 1 A peak (V)
     - 1 A at 90 ns (V)
     - v_early (V)
     - gate_hold_min
     - v_oxide_max at 1 A (V)
     - 2 A peak (V)
     - v_oxide_max at 2 A (V)
   * - ss_cold_high
     - ss, 1.98 V, -40 C, high
     - 1.994
     - 1.979
     - 1.845
     - 0.987
     - 1.836
     - 2.991
     - 2.021
   * - ff_cold_low
     - ff, 1.98 V, -40 C, low
     - 1.960
     - 1.928
     - 1.799
     - 0.954
     - 1.789
     - 2.882
     - 1.881
   * - ff_hot_low
     - ff, 1.62 V, 125 C, low
     - 2.068
     - 2.055
     - 1.580
     - 0.991
     - 1.571
     - 3.204
     - 2.200
   * - ss_hot_high
     - ss, 1.98 V, 125 C, high
     - 2.131
     - 2.118
     - 1.683
     - 0.991
     - 1.673
     - 3.304
     - 2.301

The currents and the block figures of the same run are given below. The
block figures are not judged by that run. They lie inside the limits of
detector_time_constant (120 to 360 ns) and macro_rail_capacitance (25 pF) at
every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ramp_fast i_2us (A)
     - ramp_fast i_3us (A)
     - ramp_slow i_peak (A)
     - step i_peak (A)
     - standby (A)
     - t_det_63 (ns)
     - c_rail (pF)
   * - ss_cold_high
     - 3.7e-08
     - 1.5e-09
     - 1.7e-08
     - 5.8e-05
     - 4.1e-10
     - 267.7
     - 2.78
   * - ff_cold_low
     - 1.0e-09
     - 4.2e-10
     - 1.5e-08
     - 5.4e-05
     - 4.1e-10
     - 162.4
     - 2.58
   * - ff_hot_low
     - 7.2e-07
     - 3.0e-07
     - 5.1e-07
     - 5.5e-05
     - 2.4e-07
     - 177.0
     - 2.60
   * - ss_hot_high
     - 2.4e-05
     - 2.7e-07
     - 2.9e-07
     - 5.7e-05
     - 1.6e-07
     - 293.1
     - 2.75

The least hold is at ff_cold_low, where the fast driver NMOS and the shortest
detector constant release GATE earliest. The release after the fast ramp is
slowest at ss_hot_high, where the detector constant is longest.

The gating rows of the stress modes (section 13) were taken to the same
crossings by ``signoff sim crossings/gintrig_crossings.toml`` for the
powered, negative_1a and hbm_2kv benches (extracted (whole macro)), and are
met at each. The table below gives their figures, with the 50 mA supply in
the last column.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Powered peak (V)
     - Powered, current at 5 us (uA)
     - Powered, under 1 mA at (us)
     - Negative depth (V)
     - HBM 2 kV peak (V)
     - 50 mA, under 1 mA at (us)
   * - ss_cold_high
     - 3.901
     - 0.0004
     - 0.28
     - 1.704
     - 2.365
     - 0.28
   * - ff_cold_low
     - 4.079
     - 0.0004
     - 0.20
     - 1.702
     - 2.253
     - 0.20
   * - ff_hot_low
     - 3.440
     - 0.30
     - 1.17
     - 1.527
     - 2.281
     - 1.08
   * - ss_hot_high
     - 3.509
     - 0.16
     - 1.37
     - 1.527
     - 2.352
     - 1.15

7 Hold time and early peak
--------------------------

The early pad peak v_early is the highest pad VDD in the first 3 ns of the 1
A stress, before the BFET carries the generator current. It must not exceed
vdd_90ns at any corner, and it does not. The figures below were printed by
``signoff run signoff/gintrig.toml``, and their source is extracted (whole
macro).

.. list-table::
   :header-rows: 1

   * - Corner
     - v_early (V)
     - vdd_90ns (V)
     - gate_hold_min
   * - tt
     - 1.765
     - 2.003
     - 0.989
   * - ss_cold
     - 1.879
     - 2.004
     - 0.959
   * - ss_hot
     - 1.707
     - 2.118
     - 0.990
   * - ff_hot
     - 1.564
     - 2.055
     - 0.991

The hold time is the time from the start of a 1 A stress with a 1 us flat top
at which GATE falls below 0.9 of the clamp node. A longer pulse finds GATE
released and the pad rising. The table compares the model with the
transistors. The model's figures and both gate_hold_min columns come from the
model bench in ``signoff run signoff/gintrig.toml``, whose transistor stress
is the 1 A stress of section 4. The transistors' hold time comes from ``make
hold`` (benches/stress_hold.sp, extracted (whole macro)), run outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold time, model (ns)
     - Hold time, extracted (ns)
     - gate_hold_min, model
     - gate_hold_min, extracted
   * - tt
     - 246.6
     - 249.0
     - 0.9890
     - 0.9894
   * - ss_cold
     - 146.6
     - 153.2
     - 0.9530
     - 0.9595
   * - ss_hot
     - 303.8
     - 301.1
     - 0.9900
     - 0.9900
   * - ff_hot
     - 499.6
     - 493.9
     - 0.9915
     - 0.9915

At ss_cold the model releases GATE 6.6 ns early and its least hold is 0.0065
lower, so its figures there are on the safe side. At the other corners the
two hold times agree within 6 ns. Both hold the 100 ns pulse.

8 Behavioural model
-------------------

model/gintrig_model.py is a behavioural model of the clamp in Python and
NumPy. The rail behind the pad metal, GATE and DET are its three states. The
BFET, the driver PMOS pull-up, the driver NMOS and the keeper are current
tables from DC sweeps of the drawn blocks up to 6 V, so that a faulted run
stays inside them. The rail, GATE and gate-drain capacitances are curves
against voltage from AC runs of the assembled clamp. GATE takes its share of
the rail's edge through the gate-drain capacitance and integrates the
difference of the driver currents. DET is a first-order RC with a
feed-through of the rail's edge. Its capacitance is a curve against DET from
an AC run of the detector loaded by the driver, and its resistance is fitted
so that DET crosses 1 - 1/e of a rail step when the transistors' DET does.
For the MIM of this detector the curve is flat within 0.5 %, and the curve
serves the MOS capacitor of Gintrig5v (section 14). The stress circuit is integrated with a step of a
two-hundredth of each generator edge (50 ps for the 10 ns rise), with BDF2
through the edges and the first 3 ns and backward Euler on the flat parts.
The model starts from an unpowered clamp, or from a rail held by the supply
of section 13.1, where it also solves the pad node between that supply, the
generator and the metal.

The model bench (``model`` in signoff/gintrig.toml) runs these block
simulations at each corner through the sign-off's models and the extracted
netlists of the drawn blocks, fits the parameters, integrates the 1 A
stress, the powered stress and the 1 A VF-TLP pulse, and runs the same three
stresses on the extracted macro in decks of their own. Section 13.6 compares
the two stress modes.
The fitted parameters below were printed by that bench in ``signoff run
signoff/gintrig.toml`` (model, fitted to the extracted blocks). The detector
constant is the fitted one, which includes the driver PMOS gate and the drawn
wiring on DET, so at tt it is longer than the 200 ns of R times C. The trip
point is the DC input level at which the driver's output equals its input, at
the corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector constant (ns)
     - Feed-through
     - Trip point (V)
     - Rail at 2 V (pF)
     - GATE at 2 V (pF)
     - Gate-drain at 2 V (pF)
     - BFET leakage at the supply (A)
   * - tt
     - 251.3
     - 0.127
     - 1.093
     - 2.89
     - 5.79
     - 1.07
     - 1.5e-09
   * - ss_cold
     - 183.6
     - 0.132
     - 0.740
     - 2.98
     - 5.74
     - 1.02
     - 2.9e-10
   * - ss_hot
     - 205.5
     - 0.146
     - 1.132
     - 2.96
     - 5.74
     - 1.03
     - 1.2e-07
   * - ff_hot
     - 341.1
     - 0.125
     - 1.502
     - 2.79
     - 5.85
     - 1.12
     - 3.0e-07

The model's peak pad VDD at 1 A is compared with the transistors' at each
corner below, from the same run. model_agreement holds the error at 10% and
model_vdd_peak holds the model's peak at 3.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (V)
     - Extracted, whole macro (V)
     - Error (%)
   * - tt
     - 2.0176
     - 2.0171
     - 0.03
   * - ss_cold
     - 2.0433
     - 2.0334
     - 0.48
   * - ss_hot
     - 2.1323
     - 2.1323
     - 0.003
   * - ff_hot
     - 2.0669
     - 2.0670
     - 0.005

The BFET output curves that the model reads are shown below (``make
model-plots``, run by ``make datasheet-plots``). They are the DC sweep of the
extracted array (gintrig_bfet) itself, plotted at the sweep points.

.. image:: bfet_iv.png

9 Trigger map
-------------

``make map`` runs the model over rise times from 10 ns to 10 us and stress
currents from 0.1 to 2 A at each corner. Each point is the stress of section
4 with another rise and an open-circuit level of 50 ohm times the current
plus 3.3 V, and its figure is the peak pad VDD over the rise and the 100 ns
flat top. A point is held when that peak is at most 3.3 V. Where the clamp
node passes 6 V, the top of the model's tables, the clamp has not triggered.
The map below is from the model, fitted on the extracted blocks, with the
3.3 V boundary drawn in black.

.. image:: trigger_map.png

A slow edge is tracked by DET, so the driver PMOS sees too little gate drive
and GATE stays low while the rail climbs. The longest rise time that still
holds the pad at 3.3 V is given below for each corner and current (model,
``make map``, grid of four points a decade).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 A
     - 0.3 A
     - 1 A
     - 2 A
   * - tt
     - 562 ns
     - 562 ns
     - 316 ns
     - 178 ns
   * - ss_cold
     - 178 ns
     - 178 ns
     - 178 ns
     - 100 ns
   * - ss_hot
     - 562 ns
     - 562 ns
     - 562 ns
     - 178 ns
   * - ff_hot
     - 1.8 us
     - 1 us
     - 1 us
     - 562 ns

The two grid points that bracket the boundary were checked on the
transistors at 0.1 A and 1 A at every corner, outside CI, by ``make
map-check`` (benches/map_point.sp, extracted (whole macro)). Of the 16 points
15 agree and 1 misses. The miss is on the safe side of the model, which calls
the point not held while the transistors hold it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (A)
     - Rise time
     - Model (V)
     - Extracted, whole macro (V)
     - Agree
   * - tt
     - 0.1
     - 562 ns
     - 2.863
     - 2.824
     - yes
   * - tt
     - 0.1
     - 1 us
     - 4.206
     - 4.182
     - yes
   * - tt
     - 1
     - 316 ns
     - 2.750
     - 2.717
     - yes
   * - tt
     - 1
     - 562 ns
     - 3.598
     - 3.575
     - yes
   * - ss_cold
     - 0.1
     - 178 ns
     - 2.550
     - 2.471
     - yes
   * - ss_cold
     - 0.1
     - 316 ns
     - 3.335
     - 3.267
     - no, the model is 68 mV high
   * - ss_cold
     - 1
     - 178 ns
     - 3.217
     - 3.163
     - yes
   * - ss_cold
     - 1
     - 316 ns
     - 4.043
     - 3.989
     - yes
   * - ss_hot
     - 0.1
     - 562 ns
     - 2.339
     - 2.301
     - yes
   * - ss_hot
     - 0.1
     - 1 us
     - 3.545
     - 3.516
     - yes
   * - ss_hot
     - 1
     - 562 ns
     - 3.194
     - 3.194
     - yes
   * - ss_hot
     - 1
     - 1 us
     - 4.442
     - 4.441
     - yes
   * - ff_hot
     - 0.1
     - 1.8 us
     - 3.135
     - 3.118
     - yes
   * - ff_hot
     - 0.1
     - 3.2 us
     - 5.044
     - 5.047
     - yes
   * - ff_hot
     - 1
     - 1 us
     - 2.842
     - 2.852
     - yes
   * - ff_hot
     - 1
     - 1.8 us
     - 4.000
     - 4.014
     - yes

10 Supply ramps
---------------

The clamp current during the locked supply ramps is shown below at every
corner (``make ramp-plots``, run by ``make datasheet-plots``, extracted (whole
macro)). A 100 ns ramp to 1.98 V fires the clamp, which then conducts as a
shunt regulator until DET has charged. The current falls under 1 mA 1.51 us
after the end of the ramp at the slowest corner (ff_hot, ``make
ramp-firing``). The bands at the foot of the ss_cold and tt traces are the
solver's ripple at the 5 ns maximum step. A 1 ms ramp does not fire the clamp
at any corner, and the current is the displacement and leakage of the clamp.

.. image:: ramp_fast.png

.. image:: ramp_slow.png

A converter that powers the rail up in hundreds of nanoseconds fires the
clamp. The peak clamp current and the release time of a 0 to 1.98 V ramp
through 10 ohm are given below for ramp times from 100 ns to 10 us, from
``make ramp-firing`` (benches/ramp_firing.sp, extracted (whole macro)), run
outside CI. The release time is measured from the end of the ramp until the
clamp current last falls below 1 mA. "Not fired" means the peak stays below
1 mA, and the peak is then the displacement and leakage current.

.. list-table::
   :header-rows: 1

   * - Ramp time
     - tt peak (mA)
     - tt release (us)
     - ss_cold peak (mA)
     - ss_cold release (us)
     - ss_hot peak (mA)
     - ss_hot release (us)
     - ff_hot peak (mA)
     - ff_hot release (us)
   * - 100 ns
     - 91.3
     - 0.735
     - 53
     - 0.311
     - 109
     - 1.36
     - 113
     - 1.51
   * - 300 ns
     - 47.7
     - 0.322
     - 0.0548
     - not fired
     - 69.2
     - 0.654
     - 109
     - 1.31
   * - 1 us
     - 0.0126
     - not fired
     - 0.0102
     - not fired
     - 0.0828
     - not fired
     - 34.3
     - 0.401
   * - 3 us
     - 0.00375
     - not fired
     - 0.0036
     - not fired
     - 0.00922
     - not fired
     - 0.0146
     - not fired
   * - 10 us
     - 0.00118
     - not fired
     - 0.00116
     - not fired
     - 0.00284
     - not fired
     - 0.00389
     - not fired

11 Layout and area
------------------

The macro is drawn by three Magic scripts. layout/gintrig_core.tcl draws the
driver, keeper and BFET from the kit's device generators, each block in its
own guard ring, and layout/gintrig_detector.tcl draws the detector.
layout/gintrig_macro.tcl places them in the top cell gintrig, draws the
supply plates of section 2 and writes the LEF.

The BFET array lies along the top of the macro. It is one array of 180
fingers of 20 um in a p+ ring. Its drain and source strips are joined by
metal2 bands and metal3 straps, and each plate takes every metal3 strap of
its own net through via3 along the half of the array that it covers. A gate
bar along each end ties both gate combs to GATE. Below the array are placed,
from the left, the keeper, then the driver turned through 180 degrees so that
its PMOS n-well lies farthest from the array, then the detector mirrored
about its diagonal. The detector resistor is folded into eight segments of
53.07 um in one p+ ring, and the two MIMs are placed over it. GATE runs on a
metal2 trunk left of the array to the keeper drain and the driver output. The
array's first VDD metal3 strap is carried on down to the keeper gate and the
driver. The guard rings of the keeper, the driver NMOS and the detector are
joined to the array's ring strap on metal1 and metal2. The picture is made by
``make layout-png``.

.. image:: gintrig_macro.png

The driver's n-well lies 11.2 um from the BFET's diffusion and 5.6 um from
the keeper's, with both guard rings between. The kit's checked latch-up rules
are Magic's LU.2 and LU.3, which require every diffusion to lie within 15 um
of a tap, and the rings meet them. The kit's deck has no n-well to
n-diffusion latch-up spacing, so these distances are the design's choice.

The areas are the bounding boxes of the drawn cells. The driver, keeper and
BFET were printed by ``signoff run signoff/gintrig.toml``, and the detector
and the macro (row macro_area) by ``signoff run signoff/gintrig_macro.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Budget (um2)
   * - gintrig_bfet
     - 2464.1
     -
   * - gintrig_detector
     - 1329.7
     -
   * - gintrig_driver
     - 218.8
     -
   * - gintrig_keeper
     - 40.6
     -
   * - gintrig, 90.635 x 51.3 um
     - 4646.8
     - 6,000

The drawn cells are also signed off in configurations of kind analog. The
macro's own configuration, signoff/gintrig_macro.toml, gives zero DRC errors
on the macro and on each leaf in the kit's KLayout deck and in Magic's full
rules, an LVS match of the macro (19 devices and 2 ports), and a passing LEF
check (2 pins, no metal outside a PIN or OBS, 90.635 by 51.3 um). The rows of
these configurations are given below, from ``signoff run`` on each of them.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Figures over the corners
     - Worst corner
     - Source
   * - gintrig_macro
     - macro_rail_capacitance, VDD-to-VSS capacitance at the corner's supply,
       10 MHz
     - 25 pF max
     - 2.55 to 2.85 pF
     - ss_cold
     - extracted (whole macro)
   * - gintrig_detector
     - detector_time_constant, 63 % time of a 2 V step on DET with the drawn
       driver as load
     - 120 to 360 ns
     - 159.5 to 297.3 ns
     - ss_cold
     - extracted (detector and driver)
   * - gintrig_bfet
     - bfet_drain_1a, drain 90 ns into a 1 A stress, gate on drain
     - 2.35 V max
     - 1.450 to 1.588 V
     - ss_hot
     - extracted (BFET)
   * - gintrig_driver
     - driver_turn_on, DET falling to GATE at 90 % of the rail, BFET gate as
       load
     - 10 ns max
     - 1.75 to 4.54 ns
     - ss_cold
     - extracted (driver)
   * - gintrig_keeper
     - keeper_standby_gate, GATE against the off driver PMOS
     - 5 mV max
     - 0.21 mV
     - ff_hot
     - extracted (keeper)

The metal, via and contact resistance between the macro's pins and the
BFET's diffusion, r_array, is computed from the drawn layout by
tools/r_array.py, because the extraction is capacitance only. The script
traces VDD and VSS from their metal5 plates down to the diffusion, with the
chip's bus taken to land evenly over the whole metal5 plate, and it uses the
resistances of the SkyWater SKY130 PDK documentation (Parasitic Layout
Extraction, section Resistance Values). The stages printed by ``python3
tools/r_array.py -v`` on the drawn macro are given below.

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
     - 0.40
     - 90
     - 0.39
     - 91
   * - via1
     - 2.50
     - 1800
     - 2.47
     - 1820
   * - metal2 bands
     - 0.31
     - 4
     - 0.26
     - 4
   * - via2
     - 3.04
     - 1120
     - 2.84
     - 1200
   * - metal3 straps
     - 1.79
     - 14
     - 1.67
     - 15
   * - via3
     - 1.62
     - 2100
     - 1.52
     - 2250
   * - metal4 plate
     - 0.08
     - 1
     - 0.08
     - 1
   * - via4
     - 1.01
     - 378
     - 1.01
     - 378
   * - metal5 plate
     - 0.01
     - 1
     - 0.01
     - 1
   * - Sum
     - 48.9
     -
     - 48.0
     -

The two nets together add 0.097 ohm in series with the clamp. The same run
printed the worst current density in each metal layer with 2 A through the
clamp, given below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Worst density at 2 A (A/cm2)
     - Net
   * - li
     - 2.3e6
     - VDD
   * - metal1
     - 3.9e6
     - VDD
   * - metal2
     - 3.1e6
     - VDD
   * - metal3
     - 3.5e6
     - VDD
   * - metal4
     - 7.6e5
     - VSS
   * - metal5
     - 1.5e5
     - VDD

The worst current through one cut of each contact and via layer at 2 A, from
the same run, is given below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Worst current per cut at 2 A (mA)
     - Net
   * - licon
     - 0.38
     - VDD
   * - mcon
     - 0.41
     - VDD
   * - via1
     - 1.41
     - VDD
   * - via2
     - 2.11
     - VDD
   * - via3
     - 1.93
     - VDD
   * - via4
     - 7.62
     - VSS

The metal densities are compared with the adiabatic short-pulse level of
"Short-Time Failure of Metal Interconnect Caused by Current Pulses" (IEEE
Electron Device Letters, 1993, abstract), J^2 t = 1e8 A^2 s/cm^4 for a 300 C
rise of an oxide-covered aluminium line, which is 3.2e7 A/cm2 for 100 ns. The
worst metal density at 2 A is 3.9e6 A/cm2 (metal1), 8 times under it, which
meets the factor of five of the macro's budget. The via figures are given per
cut. The study of contact and via failure under short pulses
("Characterization of Contact and Via Failure under Short Duration High
Pulsed Current Stress") was not read for this datasheet, so no published
level is compared with them.

The stress benches carry 0.2 ohm, the larger of the budget and the computed
0.097 ohm, and a test fails when a bench carries less than the computed
figure.

Against the extracted core that came before the macro (driver, keeper and
BFET extracted, the detector from its schematic, in an earlier ``signoff run
signoff/gintrig.toml``), the macro moves the simulated figures little. The
worst 1 A peak is 2.132 V at ss_hot against 2.133 V on the core, and the
worst 2 A peak 3.305 V at ss_hot against 3.305 V. The benches carry 0.2 ohm
whichever figure is larger, so the lower computed r_array changes no
simulated figure. It leaves 0.103 ohm of margin in them, about 0.10 V at 1 A
and 0.21 V at 2 A (I x R, not simulated). The drawn detector carries about
95 fF of wiring on DET in its own extraction (``signoff run
signoff/gintrig_detector.toml``). It lengthens the detector constant by
about 4 % (model bench, 183.6 ns at ss_cold against 176.0 ns on the core),
raises gate_hold at ss_cold from 0.954 to 0.959 and slows the release at
ff_hot (i_2us 4.0 uA against 3.1 uA).

12 CPU time
-----------

Each bench was run once at tt on the extracted macro by ``make cputime``,
outside CI, with the model loading included. The budget is 30 s a bench and
60 s for ramp_slow.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt (s)
   * - stress_1a
     - 3.43
   * - stress_2a
     - 2.73
   * - ramp_fast
     - 0.67
   * - ramp_slow
     - 1.28
   * - step
     - 3.08
   * - standby
     - 0.98
   * - powered
     - 4.92
   * - negative_1a
     - 2.55
   * - hbm_2kv
     - 3.92
   * - hbm_4kv
     - 4.22
   * - vftlp_1a
     - 10.26
   * - vftlp_2a
     - 9.24

The VF-TLP benches take the longest, because their step is 1 ps through the
200 ps edges. The model bench prints its own CPU time, its ngspice runs
included (five block runs and the 1 A, powered and VF-TLP stresses on the
macro). It took 35.3 s at tt, 36.2 s at ss_cold, 33.7 s at ss_hot and 32.8 s
at ff_hot in ``signoff run signoff/gintrig.toml``. In that run the spec check
took 61 s and the faults check 77 s, as its log gives them.

13 Stress modes
---------------

The rows of section 4 judge one stress on an unpowered chip. A
power-management chip also meets a stress while its rail is up, a stress of
the other polarity, the HBM network itself and the sub-nanosecond edges of a
CDM-like discharge. Each mode has a bench of its own in benches/ and rows of
the project's own in signoff/gintrig.toml, none of them locked. Every figure
of this section is extracted (whole macro) and was printed by ``signoff run
signoff/gintrig.toml`` unless another run is named. Every bench also prints
the largest voltage across a gate oxide of the clamp, v_oxide_max, which in
every mode and at every corner is the keeper's gate-source voltage, the clamp
node itself.

The table below gives each mode at its worst corner. Stretch rows gate
nothing, and three of them are not met.

.. list-table::
   :header-rows: 1

   * - Row
     - Mode
     - Limit
     - Worst figure
     - Corner
     - v_oxide_max there (V)
     - Status
   * - powered_release
     - clamp-branch current 5 us after 1 A on a rail held at 1.98 V
     - 1 mA max
     - 0.30 uA
     - ff_hot
     - 3.413
     - met
   * - powered_release_limited
     - the same with the supply limited to 50 mA (stretch)
     - 1 mA max
     - 0.30 uA
     - ff_hot
     - 3.413
     - met
   * - powered_peak
     - peak pad VDD, 1 A on a rail held at 1.98 V (stretch)
     - 3.3 V max
     - 4.170 V
     - ss_cold
     - 3.740
     - not met, bounded by the topology (section 13.1)
   * - powered_start
     - offset of pad, DET and GATE from rest at the stress start
     - 10 mV max
     - 0.076 mV
     - ff_hot
     - not printed
     - met
   * - negative_1a
     - depth of pad VDD below VSS, 1 A, 100 ns
     - 3.3 V max
     - 1.704 V
     - ss_cold
     - 1.188
     - met
   * - hbm_2kv
     - peak pad VDD, 2 kV HBM
     - 3.3 V max
     - 2.395 V
     - ss_cold
     - 2.363
     - met
   * - hbm_4kv
     - peak pad VDD, 4 kV HBM (stretch)
     - 3.6 V max
     - 3.808 V
     - ss_hot
     - 2.588
     - not met at ss_hot and ff_hot (3.687 V)
   * - vftlp_1a
     - peak pad VDD, 1 A, 200 ps rise (stretch)
     - 3.3 V max
     - 3.544 V
     - ss_hot
     - 3.375
     - not met at any corner
   * - vftlp_2a
     - peak pad VDD, 2 A, 200 ps rise (stretch)
     - 3.3 V max
     - 4.239 V
     - ss_hot
     - 3.844
     - not met at any corner
   * - model_agreement_powered
     - model against transistors, powered peak
     - 10 % max
     - 1.15 %
     - ss_cold
     - not printed
     - met
   * - model_agreement_vftlp
     - model against transistors, 1 A VF-TLP peak
     - 10 % max
     - 2.90 %
     - tt
     - not printed
     - met

For comparison, v_oxide_max is 1.867 V under the 1 A stress of section 4
(ss_cold) and 2.302 V at 2 A (ss_hot). The fast edges and the powered stress
put 3.4 to 3.8 V across the keeper's oxide for under a nanosecond.

13.1 Powered stress
~~~~~~~~~~~~~~~~~~~

benches/powered.sp holds the pad at 1.98 V through 10 ohm from a supply that
only sources current, as a converter's output stage does. Its capability is
0.2 A, which is what 10 ohm passes into a shorted rail, and 50 mA in the
limited run (powered_release_limited, which sets i_supply = 0.05). The
generator idles at 1.98 V behind its 50 ohm, so it draws nothing from the
rail at rest, and rises to 53.3 V with the edges of section 4. The clamp
current is read in the clamp's own branch, between the array metal and the
macro's VDD pin. The transient starts from the operating point, which the
bench checks (powered_start), and keeps a step near 50 ps through both edges
of the stress and 5 ns after them.

DET starts at the rail, so the driver PMOS opens only once the rail is a PMOS
threshold above DET. The clamp then acts as a shunt regulator near DET +
\|Vtp\|, and the rail creeps up with DET through the flat top. At tt and
ss_cold the peak is therefore at the end of the pulse. At ss_hot and ff_hot,
where the thresholds are lower, it is a spike of about 0.5 ns while GATE
charges. After the pulse a supply that only sources cannot hold the rail
against the BFET, so the rail collapses while GATE is still charged. Both
pull-downs take their drive from the rail (the keeper's gate is VDD and the
driver NMOS's gate is DET), so GATE keeps the BFET on until the supply lifts
the rail again. The table below gives the figures at each corner, with the
50 mA supply in the last three columns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak (V)
     - At (ns)
     - At 90 ns (V)
     - Current at 5 us (uA)
     - Under 1 mA at (us)
     - Lowest rail (V)
     - Below 1.62 V (us)
     - 50 mA: under 1 mA at (us)
     - 50 mA: lowest rail (V)
     - 50 mA: below 1.62 V (us)
   * - tt
     - 3.695
     - 110
     - 3.625
     - 0.0017
     - 0.46
     - 0.86
     - 0.18
     - 0.48
     - 0.57
     - 0.20
   * - ss_cold
     - 4.170
     - 110
     - 4.053
     - 0.0004
     - 0.23
     - 1.50
     - 0.02
     - 0.23
     - 1.50
     - 0.02
   * - ss_hot
     - 3.532
     - 0.51
     - 3.373
     - 0.16
     - 1.71
     - 0.42
     - 1.23
     - 1.45
     - 0.20
     - 0.96
   * - ff_hot
     - 3.422
     - 0.44
     - 3.177
     - 0.30
     - 1.04
     - 0.41
     - 0.58
     - 0.91
     - 0.19
     - 0.47

Times are from the start of the stress. The clamp lets go within 1.71 us at
every corner with either supply, and the current 5 us after the stress is the
standby leakage. A load that pulls the rail down after the stress holds the
clamp on longer. With the generator idling at 0 V behind its 50 ohm and the
supply behind a diode, the design review of the plan (finding R22) found
56 mA still flowing 5 us after the stress at tt and more than 1 mA until
16.3 us. That case was not rerun here, and it is why the bench's generator
idles at the supply. The rail browns out below 1.62 V for up to 1.23 us (ss_hot),
which a load on this rail must ride through. The waveform at ss_cold is shown
below (``make plots``), with the time and the clamp current on log scales.

.. image:: powered_ss_cold.png

The powered peak is bounded by DET + \|Vtp\| in this topology. A sizing study
within the four blocks (design notes, ``make powered-study``, on the
schematic) found no change that brings it to 3.3 V at every corner while the
locked rows keep their margins. A wider driver PMOS raises it, a shorter one
leaks at ff_hot, more detector capacitance slows the release after a fast
supply ramp, and a stronger keeper loses the hold at ss_cold. A
voltage-triggered assist beside the RC trigger would lift the bound, and is
later work as a variant.

13.2 Negative stress
~~~~~~~~~~~~~~~~~~~~

benches/negative_1a.sp drives the VDD pad 1 A below VSS through 50 ohm for
100 ns on an unpowered chip, so the BFET's drain junction carries the
current. The depth of the pad below VSS is 1.636 V at tt, 1.704 V at
ss_cold, 1.527 V at ss_hot and 1.527 V at ff_hot, against the 3.3 V of
negative_1a.

13.3 HBM network
~~~~~~~~~~~~~~~~

benches/hbm_2kv.sp and benches/hbm_4kv.sp discharge 100 pF through 1.5 kohm
and 7.5 uH into the pad, behind the rail and array metal, on an unpowered
chip. This is the network of the HBM simulator circuit in ANSI/ESDA/JEDEC
JS-001, "Electrostatic Discharge Sensitivity Testing - Human Body Model
(HBM) - Component Level", section 4 (apparatus). The standard itself was not
read here, and the network's values are those that the design review gives
for it. It holds no stray capacitance of a real tester, so the current
starts at the full slope that the 7.5 uH allows, 267 A/us at 2 kV. The
capacitor starts at its
voltage through ic=
and uic. An .ic without uic would hold it at its voltage through the
operating point with the inductor shorted, and the pad would start at
17.3 V with no error. Each bench also prints the largest pad voltage after
the current's peak, which would catch a late rise when GATE releases in the
tail. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 kV peak (V)
     - 2 kV after the current peak (V)
     - 4 kV peak (V)
     - 4 kV after the current peak (V)
   * - tt
     - 2.271
     - 2.210
     - 3.501
     - 3.501
   * - ss_cold
     - 2.395
     - 2.174
     - 3.408
     - 3.408
   * - ss_hot
     - 2.352
     - 2.352
     - 3.808
     - 3.808
   * - ff_hot
     - 2.281
     - 2.281
     - 3.687
     - 3.687

The current peaks at 1.219 A (2 kV) and 2.439 A (4 kV) 17.9 ns into the
discharge at every corner. At 2 kV the pad peaks at tt and ss_cold in a
spike of about 0.25 ns, while the rail capacitance charges before the BFET
turns on, and elsewhere at the current's peak. GATE does not release in the
tail of an unpowered discharge, because neither pull-down has drive, so the
BFET conducts until the capacitor is spent and no late rise is seen. The 2 kV
waveform at ss_cold is shown below (``make plots``).

.. image:: hbm_2kv_ss_cold.png

13.4 Fast edges
~~~~~~~~~~~~~~~

benches/vftlp_1a.sp and benches/vftlp_2a.sp apply a VF-TLP pulse of 200 ps
rise, 5 ns flat top and 200 ps fall through 50 ohm, the shape of a CDM-like
event, with a step of a two-hundredth of the rise. The pad peaks before GATE
is up, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 A peak (V)
     - At (ps)
     - GATE there (V)
     - 2 A peak (V)
     - At (ps)
     - GATE there (V)
   * - tt
     - 3.371
     - 72
     - 0.962
     - 3.896
     - 57
     - 1.066
   * - ss_cold
     - 3.406
     - 72
     - 0.956
     - 3.856
     - 56
     - 1.037
   * - ss_hot
     - 3.544
     - 77
     - 0.975
     - 4.239
     - 201
     - 2.147
   * - ff_hot
     - 3.314
     - 72
     - 0.957
     - 3.995
     - 201
     - 2.098

The 1 A peak against rise time is given below, from ``make risetime``
(build/risetime/table.md, extracted (whole macro)), with the model's peak
from ``make risetime-model``. The 10 ns row is the stress of section 4 with a
5 ns flat top, and its peak is the same.

.. list-table::
   :header-rows: 1

   * - Rise time
     - tt (V)
     - ss_cold (V)
     - ss_hot (V)
     - ff_hot (V)
     - Model error, worst (%)
   * - 10 ns
     - 2.017
     - 1.999
     - 2.132
     - 2.067
     - +0.2 (ss_cold)
   * - 2 ns
     - 2.266
     - 2.392
     - 2.281
     - 2.114
     - -1.5 (ss_cold)
   * - 1 ns
     - 2.541
     - 2.642
     - 2.585
     - 2.402
     - -1.8 (tt)
   * - 0.2 ns
     - 3.371
     - 3.406
     - 3.544
     - 3.314
     - -2.9 (tt)

Up to a 2 ns rise the pad stays under 2.4 V at every corner. The 1 A edge at
ss_cold is shown below (``make plots``).

.. image:: vftlp_1a_ss_cold.png

13.5 TLP curve
~~~~~~~~~~~~~~

``make tlp`` (outside CI) applies 100 ns pulses with a 10 ns rise at 14
levels from 0.1 to 3 A at every corner, reads the quasi-static pad VDD and
pad current as their means from 70 to 90 ns, and after each pulse brings VDD
to 1.98 V through 10 ohm and reads the clamp current 30 us later
(benches/tlp.sp, build/tlp/table.md, extracted (whole macro)), with the
largest gate-oxide voltage of the run. The curve is shown below.

.. image:: tlp_curve.png

The table below gives the quasi-static pad VDD at four levels, where the
quasi-static pad current is 0.44, 1.03, 2.0 and 2.98 A at every corner.

.. list-table::
   :header-rows: 1

   * - Level (A)
     - tt (V)
     - ss_cold (V)
     - ss_hot (V)
     - ff_hot (V)
   * - 0.4
     - 1.353
     - 1.389
     - 1.393
     - 1.352
   * - 1.0
     - 2.003
     - 1.993
     - 2.118
     - 2.055
   * - 2.0
     - 3.044
     - 2.972
     - 3.282
     - 3.183
   * - 3.0
     - 4.077
     - 3.960
     - 4.459
     - 4.316

The largest gate-oxide voltage over each TLP run is 1.98 V up to 1 A, the
supply itself on the keeper's gate after the pulse, and grows to 2.60 V (tt),
2.48 V (ss_cold), 2.99 V (ss_hot) and 2.84 V (ff_hot) at 3 A, across the
keeper's oxide. The clamp current at 1.98 V after every level is the standby
leakage of the corner (1.7 nA at tt, 0.41 nA at ss_cold, 0.16 uA at ss_hot and 0.30 uA at
ff_hot), so the clamp released after every pulse. ngspice models no damage,
so this current shows the release only and says nothing of a failure level.

13.6 The model in the modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench starts the model from a powered rail (the rail and DET at
1.98 V, GATE at VSS, with the supply of section 13.1) and drives it with the
VF-TLP edge, and it runs the transistor decks of both modes on the extracted
macro. Through each edge its step is a two-hundredth of the edge, with BDF2
on the edges and backward Euler on the flat parts, and halving every step
moves no peak by more than 0.36 % (model_step_halving_stress,
model_step_halving_powered and model_step_halving_vftlp, 1 % max). The table
below compares the peaks and their times (model, and extracted (whole
macro)).

.. list-table::
   :header-rows: 1

   * - Corner
     - Powered, model (V at ns)
     - Powered, extracted (V at ns)
     - Error (%)
     - VF-TLP 1 A, model (V at ps)
     - VF-TLP 1 A, extracted (V at ps)
     - Error (%)
   * - tt
     - 3.730 at 110
     - 3.695 at 110
     - 0.97
     - 3.273 at 72
     - 3.371 at 72
     - 2.90
   * - ss_cold
     - 4.218 at 110
     - 4.170 at 110
     - 1.15
     - 3.310 at 72
     - 3.406 at 72
     - 2.80
   * - ss_hot
     - 3.554 at 0.50
     - 3.532 at 0.51
     - 0.63
     - 3.455 at 78
     - 3.544 at 77
     - 2.51
   * - ff_hot
     - 3.427 at 0.45
     - 3.422 at 0.44
     - 0.15
     - 3.220 at 72
     - 3.314 at 72
     - 2.83

The model follows both kinds of powered peak, the creep to the end of the
flat top and the early spike. On the 200 ps edge it reads 2.5 to 2.9 % low at
every corner, a bias that halving the step does not move. At 2 A with a
200 ps rise the transistors peak at 56 ps at tt and ss_cold in a spike that
the model does not carry, so there is no agreement row at 2 A.

14 Gintrig5v
------------

Gintrig5v is the same single-inverter clamp for a 5 V domain (4.5 to 5.5 V,
-40 to 125 C), on the kit's g5v0d10v5 devices, whose gate oxide is rated
5.5 V in operation and whose drain 10.5 V. It is placed between the 5 V
rail and VSS. Its leaves are xschem schematics, its assembly is
cells/gintrig5v.spice, and it is drawn as one macro, gintrig5v (section
14.2). Every bench simulates the whole macro from its own extraction (Magic,
capacitance only), with r_array at its 0.2 ohm budget, and every figure of
this section was printed by ``signoff run signoff/gintrig5v.toml`` (signoff
1.6c, extracted whole macro) unless another run is named.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Sized by
   * - gintrig5v_detector
     - 8 x res_high_po 1.41 x 53.07 um in series (100 kohm), nfet_g5v0d10v5
       85 / 8 um in 10 fingers as a capacitor (gate on DET; source, drain
       and body on VSS)
     - the hold at ss_cold and the release at ff_hot (detector5v_time_constant)
   * - gintrig5v_driver
     - pfet_g5v0d10v5 200 / 0.5 um in 10 fingers, nfet_g5v0d10v5 0.42 / 1.5 um
     - the hold, the release after the 5.5 V ramp and the HBM tail at 4 kV
   * - gintrig5v_keeper
     - nfet_g5v0d10v5 0.42 / 20 um, gate on VDD
     - as weak as the kit's 5 V device allows
   * - gintrig5v_bfet
     - 200 x nfet_g5v0d10v5 20 / 0.5 um, one instance a finger
     - the 5.0 V clamp-node budget, then the stretch rows

The kit rates cap_mim_m3_1 for 0 to 5.0 V, below the 5.5 V supply, so the
detector's capacitor is a 5 V NMOS. With the driver's gate as its load, DET
sees about 1.3 pF at 0 V and 2.4 pF above its threshold (the model bench's
AC sweep through the drawn leaves), so DET rises quickly through its first
volt before the RC sets in. The BFET's schematic has one instance a finger,
as Magic extracts the array, because every kit MOSFET carries fixed 50 ohm
body resistances per instance, and eight wide instances read the negative
stress 2.1 to 2.7 V deeper in the design review (design note 44).

14.1 Rows
~~~~~~~~~

The rows are the project's own, none of them locked, and follow those of the
specification scaled to the 5 V window. The benches are those of the 1.8 V
clamp. Each deck in benches/gintrig5v/ sets the 5 V levels (the generator's
open circuit of 50 ohm times the current plus the row's limit, the ramps and
the powered supply at 5.5 V, and the HBM run of 4 us) and takes its measures
from the same files in benches/common/. The table below gives every row at
every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vdd5v_peak_1a (V), clamp5v_tt at tt
     - 8.0 max
     - 3.486
     - 3.398
     - 3.907
     - 3.722
   * - vdd5v_90ns_1a (V)
     - 7.5 max
     - 3.448
     - 3.364
     - 3.858
     - 3.677
   * - ramp5v_fast_release, 3 us after the 5.5 V ramp (A)
     - 1e-3 max
     - 9.86e-09
     - 2.09e-09
     - 4.95e-07
     - 2.17e-06
   * - ramp5v_slow_peak (A)
     - 2e-4 max
     - 5.80e-08
     - 5.60e-08
     - 6.75e-07
     - 2.12e-06
   * - step5v_peak (A)
     - 1e-3 max
     - 5.37e-05
     - 5.50e-05
     - 5.41e-05
     - 5.65e-05
   * - standby5v_tt, standby5v_ff_hot (A)
     - 2e-6, 1e-4 max
     - 5.65e-09
     - 
     - 
     - 2.09e-06
   * - powered5v_release, 5 us after 1 A on 5.5 V (A)
     - 1e-3 max
     - 7.53e-09
     - 2.02e-09
     - 4.93e-07
     - 2.09e-06
   * - negative5v_1a, depth below VSS (V)
     - 3.3 max
     - 1.519
     - 1.604
     - 1.390
     - 1.389
   * - hbm5v_2kv, peak over 4 us (V)
     - 8.0 max
     - 3.714
     - 3.611
     - 4.183
     - 3.988
   * - hbm5v_4kv, peak over 4 us (V)
     - 8.0 max
     - 6.231
     - 5.983
     - 7.004
     - 6.792
   * - hbm5v_residual, pad at 3.9 us after 2 kV (V)
     - 5.5 max
     - 0.011
     - 0.050
     - 0.005
     - 0.002
   * - hbm5v_4kv_residual, pad at 3.9 us after 4 kV (V)
     - 5.5 max
     - 0.011
     - 0.051
     - 0.005
     - 0.002
   * - model5v_agreement (%)
     - 10 max
     - 0.001
     - 0.015
     - 0.009
     - 0.010
   * - vdd5v_peak_1a_stretch (V, stretch)
     - 4.5 max
     - 3.486
     - 3.398
     - 3.907
     - 3.722
   * - vdd5v_peak_2a (V, stretch)
     - 7.0 max
     - 5.451
     - 5.249
     - 6.131
     - 5.920
   * - powered5v_peak (V, stretch)
     - 9.0 max
     - 7.551
     - 7.930
     - 7.424
     - 7.158
   * - hbm5v_2kv_stretch (V, stretch)
     - 4.5 max
     - 3.714
     - 3.611
     - 4.183
     - 3.988


Every row is met at every corner, the four stretch rows included. Those are
set where the kit's own 5 V clamp does not reach at its worst corner
(architecture, section 13.1); that clamp was not simulated for this
datasheet. The budgets of the architecture are held as the rows below.


.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gate5v_hold
     - 0.9 min
     - 0.985
     - 0.986
     - 0.983
     - 0.983
   * - clamp5v_node_1a, clamp node at 1 A (V)
     - 5.0 max, ss_hot
     - 
     - 
     - 3.366
     - 
   * - release5v_2us (A)
     - 1e-3 max
     - 2.02e-07
     - 1.63e-08
     - 6.79e-07
     - 1.63e-05
   * - detector5v_time_constant (ns)
     - 110 to 250
     - 189.5
     - 153.1
     - 170.6
     - 234.7
   * - powered5v_start (V)
     - 0.01 max
     - 4.78e-06
     - 3.67e-06
     - 1.25e-05
     - 4.10e-05
   * - model5v_agreement_powered (%)
     - 10 max
     - 1.92
     - 2.83
     - 1.25
     - 0.96
   * - model5v_vdd_peak (V)
     - 8.0 max
     - 3.486
     - 3.399
     - 3.907
     - 3.722


The ten mismatch samples at ss_cold give gate_hold_min of 0.98622 to 0.98626
(gate5v_hold_mismatch_cold, 0.9 min), against 0.98624 for the nominal run.
The four crossings of the 5 V domain were run once on the extracted macro
(``make crossings5v``, design note 48).

14.2 Layout and area
~~~~~~~~~~~~~~~~~~~~

The leaves are drawn from the kit's generators by layout/gintrig5v_core.tcl
(BFET, driver and keeper) and layout/gintrig5v_detector.tcl, each in its own
guard ring, and layout/gintrig5v_macro.tcl places them and writes the LEF,
with the drawing procedures that the 1.8 V scripts share. The BFET array of
200 fingers of 20 um at L = 0.5 um lies along the top, the driver stands to
its left, and the keeper and the detector share the row below. The driver
NMOS's p+ ring keeps 0.6 um from the PMOS's 5 V n-well, which gives the
0.76 um that Magic's full rules ask from a diffusion in a 5 V well to a
p-tap. The VDD and VSS plates on metal4 and metal5 over the array are the
pins. The picture below is ``make layout-png``.

.. image:: gintrig5v_macro.png

The areas are the bounding boxes of the drawn cells, printed by ``signoff
run`` on each leaf's configuration and on signoff/gintrig5v_macro.toml. The
macro's budget is 8,000 um2, and the kit's own 5 V clamp cell is
15,000 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Row of its own configuration (extracted)
   * - gintrig5v_bfet
     - 3693.8
     - bfet5v_drain_1a, 3.152 V at ss_hot (5.0 V max)
   * - gintrig5v_driver
     - 306.05
     - driver5v_turn_on, 1.14 ns at ss_hot (10 ns max)
   * - gintrig5v_keeper
     - 67.093
     - keeper5v_standby_gate, 0.58 mV at ff_hot (5 mV max)
   * - gintrig5v_detector
     - 2415.4
     - detector5v_time_constant, 153.1 to 234.7 ns (110 to 250 ns)
   * - gintrig5v (177.385 x 41.485 um)
     - 7359
     - macro5v_rail_capacitance, 2.59 pF at ss_cold (25 pF max); LEF check

r_array from the macro's pins to the BFET's diffusion, computed by
tools/r_array.py from the drawn macro with the current landing evenly over
each plate, is 0.0416 ohm on VDD and 0.0409 ohm on VSS, 0.0825 ohm in all, so
the benches carry the 0.2 ohm budget. The worst current density at 2 A is
given below for each layer, with the largest current in one cut of each
contact and via (design note 47). The worst metal, metal1, is 9.1 times
under the 3.2e7 A/cm2 of section 11; no level is given for the cuts, as in
section 11.

.. list-table::
   :header-rows: 1

   * - Layer
     - j_max at 2 A (A/cm2)
     - Cut
     - i_max at 2 A (mA)
   * - li
     - 2.04e6
     - licon
     - 0.345
   * - metal1
     - 3.51e6
     - mcon
     - 0.372
   * - metal2
     - 1.39e6
     - via1
     - 1.27
   * - metal3
     - 1.90e6
     - via2
     - 1.11
   * - metal4
     - 4.77e5
     - via3
     - 1.06
   * - metal5
     - 1.42e5
     - via4
     - 5.21

14.3 Stress waveform
~~~~~~~~~~~~~~~~~~~~

The 1 A stress at ss_hot, the worst corner, is shown below (``make
doc/gintrig5v_stress_1a_ss_hot.png``, extracted whole macro). The pad peaks
at 3.907 V at the end of the rise, GATE stays at 0.983 of the clamp node or
more through the flat top, and DET reaches about 0.65 V by the end of the
rise, while the MOS capacitor is below its threshold, and then follows the
RC.

.. image:: gintrig5v_stress_1a_ss_hot.png

The 2 A stress peaks at 6.131 V at ss_hot. The powered stress on a rail held
at 5.5 V through 10 ohm, with 0.55 A of supply capability, peaks at 7.16 to
7.93 V, near DET + \|Vtp\| of the 5 V PMOS as in the 1.8 V clamp, and the
clamp lets go within 128 to 257 ns of the stress's start. While it still
conducts after the flat top the rail falls below 4.5 V at ss_hot (3.88 V at
its lowest, 31 ns below 4.5 V) and ff_hot (3.57 V, 41 ns), and then returns
to the supply as the clamp lets go (the clamp branch carries at most
2.09 uA 5 us after the stress); at tt and ss_cold it stays above 4.67 V. No
row limits the dip.

14.4 HBM tail
~~~~~~~~~~~~~

A 2 kV HBM discharge (100 pF through 1.5 kohm and 7.5 uH) peaks at
1.22 A. After the peak the clamp regulates near DET + \|Vtp\| while the
100 pF still holds charge. With the first-cut 1 / 0.5 um driver NMOS, GATE
fell to about 1 V as DET rose, the BFET let go, and the charge left on the
100 pF lifted the pad to 9.2 V at ss_cold, where it stayed (schematic,
``make driver-window``). With the drawn
0.42 / 1.5 um NMOS, GATE holds the BFET on through the tail and the pad is at
0.050 V 3.9 us after the start. The plot below (``make
doc/gintrig5v_hbm_tail.png``, tools/plot_hbm_tail.py) gives the discharge
at ss_cold with the first-cut NMOS and with the drawn one on the schematic,
both from ``make driver-window``, and with the drawn one on the extracted
macro.

.. image:: gintrig5v_hbm_tail.png

The 4 kV discharge peaks at 2.44 A and 5.98 to 7.00 V (ss_hot), and leaves
0.002 to 0.051 V at 3.9 us.

14.5 Negative stress
~~~~~~~~~~~~~~~~~~~~

The negative 1 A, 100 ns stress drives the pad below VSS through the BFET's
drain junctions and the other blocks' body diodes. The pad reaches 1.519 V
below VSS at tt, 1.604 V at ss_cold, 1.390 V at ss_hot and 1.389 V at
ff_hot (negative5v_1a, 3.3 V max). The largest voltage across a gate oxide
is then 0.87 to 1.09 V.

14.6 Driver window
~~~~~~~~~~~~~~~~~~

After a ramp to 5.5 V in 100 ns the clamp regulates the rail a little above
DET, so DET charges slowly and a strong driver PMOS keeps the BFET on past
2 us. The hold during the 1 A stress bounds the PMOS from below. The plot
below is the release at ff_hot against the driver PMOS width with the first
1 / 0.5 um NMOS (``make doc/ramp5v_release.png``, from ``make
driver-window``, schematic), which gives a window of 30 to 1500 um; 200 um
is drawn.

.. image:: ramp5v_release.png

The driver NMOS is bounded from both sides: by the release at ff_hot, as the
NMOS sets how far the rail sits above DET while the clamp regulates, and by
the HBM tail at 4 kV. Of eight NMOS sizes at the 200 um PMOS, 0.42 / 1,
0.42 / 1.5 and 0.42 / 2 um meet the hold, the release, the step, the
standby current and the 2 kV and 4 kV tails at every corner that the study
runs (design note 42). 0.42 / 2 um, drawn first, drew 0.29 mA at 2 us at
ff_hot on the extracted macro (``signoff run signoff/gintrig5v.toml`` with
that NMOS), and the drawn 0.42 / 1.5 um, near the middle
of the window in W/L, draws 16.3 uA. The upper edge of
detector5v_time_constant is set from the release with that NMOS, at 250 ns,
tightened from 300 ns (design note 43).

14.7 BFET width and cost
~~~~~~~~~~~~~~~~~~~~~~~~

The 5.0 V clamp-node budget at 1 A and ss_hot needs 2200 um of BFET on the
schematic. The 4000 um array meets the 1 A stretch row with 0.59 V and the
2 A stretch row with 0.87 V to spare at ss_hot on the extracted macro (``make
bfet-width`` on the schematic, design note 38). The drawn array is
3,693.8 um2 of the 7,359 um2 macro.

14.8 Gate-oxide voltage
~~~~~~~~~~~~~~~~~~~~~~~

The largest voltage across a gate oxide is the keeper's gate-source voltage,
the clamp node itself, in every stress. It is 3.37 V at 1 A and 5.12 V at
2 A (ss_hot) on an unpowered chip, 3.20 to 3.57 V in the 2 kV HBM and 4.76
to 5.79 V at the 4 kV current peak, 18 ns into the discharge (ss_hot worst),
and 7.08 to 7.60 V for about 100 ns in the powered stress (ss_cold worst).
The 4 kV peak at ss_hot and ff_hot and the powered stress are above the
oxide's 5.5 V operating rating. No row limits these voltages.

14.9 Model
~~~~~~~~~~

The behavioural model of section 8 is fitted to the drawn 5 V blocks by the
same model bench (``python3 model/model_bench.py --domain gintrig5v``),
through the sign-off's extracted netlists, with no new equations. Its BFET,
driver and keeper tables and its capacitance curves reach the 10.5 V drain
rating, its driver table is taken on a 5.0 V rail, and its detector
capacitance is the curve of DET of section 8. The fitted parameters below
were printed by the bench in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector constant (ns)
     - Detector R (kohm)
     - C at 0 V, above 1 V (pF)
     - Trip point (V)
     - Rail at 3 V (pF)
     - GATE at 3 V (pF)
     - CPU time (s)
   * - tt
     - 232.6
     - 99.3
     - 1.31, 2.40
     - 3.989
     - 2.81
     - 6.52
     - 56.4
   * - ss_cold
     - 189.1
     - 80.8
     - 1.32, 2.40
     - 3.336
     - 2.83
     - 6.43
     - 58.5
   * - ss_hot
     - 206.8
     - 89.2
     - 1.38, 2.38
     - 3.646
     - 2.80
     - 6.42
     - 57.3
   * - ff_hot
     - 285.1
     - 121.8
     - 1.42, 2.40
     - 4.694
     - 2.79
     - 6.63
     - 56.5

At 1 A the peak falls at the end of the 10 ns rise with GATE near the rail,
where the BFET's own curve sets it, so the model agrees within 0.015 %. The
powered stress also exercises the detector and driver tables, and the model
reads it 0.96 to 2.83 % high. The planted detector fault puts the model's
clamp node past its 10.5 V tables, and the bench then gives 10.966 to
10.970 V as a lower bound on the peak.

15 Pad cell
-----------

gintrig_pad is the dual-diode cell that every signal pad of either domain
takes, so that a stress on a signal pin reaches the clamp of its domain. A
diode_pd2nw_05v5 (p+ in n-well) leads from PAD to VDD and a
diode_pw2nd_05v5 (n+ in p-well) from VSS to PAD, each as stripes in its own
guard ring. Both diodes are rated 5.5 V reverse, so one cell serves both
domains. The cell is drawn (section 15.3), and every figure of this section
comes from its extraction, with rs_int=0 on every diode, and from the
extracted macro of the domain.

::

          VDD
           |
      pd2nw_05v5   28 stripes of 0.45 x 40 um, r_diode 0.52 ohm
           |
  PAD -----+
           |
      pw2nd_05v5   34 stripes of 0.45 x 40 um, r_diode 0.94 ohm
           |
          VSS

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Connection
   * - PAD
     - inout
     - the signal pad, anode of the upper diode and cathode of the lower
   * - VDD
     - inout
     - the domain's VDD bus, the upper diode's n-well
   * - VSS
     - inout
     - the domain's VSS bus, the lower diode's p-well and both guard rings

15.1 Rows
~~~~~~~~~

The four pin combinations of the joint HBM standard are each a bench at
1 A, 100 ns through 50 ohm with a 10 ns rise, on an unpowered chip. The
open-circuit level is 50 ohm times the current plus the row's limit. The
domain's extracted macro stands at the VDD pad behind the 0.3 ohm rail and
r_array, and each diode's r_diode is a resistor in series with its supply
pin. The figures below were printed by ``signoff sim`` of each bench at the
four corners of signoff/gintrig.toml and signoff/gintrig5v.toml (extracted
pad cell and macro).

.. list-table::
   :header-rows: 1

   * - Row (limit, 1.8 V / 5 V)
     - Domain
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pad_ps_1a, PAD positive against VSS (4.5 / 9.0 V)
     - 1.8 V
     - 3.511
     - 3.657
     - 3.412
     - 3.348
   * - pad_ps_1a
     - 5 V
     - 4.998
     - 5.040
     - 5.205
     - 5.023
   * - pad_nd_1a, PAD negative against VDD (4.5 / 9.0 V)
     - 1.8 V
     - 3.559
     - 3.633
     - 3.530
     - 3.466
   * - pad_nd_1a
     - 5 V
     - 5.052
     - 5.023
     - 5.327
     - 5.144
   * - pad_ns_1a, PAD negative against VSS (2.0 V)
     - both
     - 1.839
     - 1.898
     - 1.696
     - 1.696
   * - pad_pd_1a, PAD positive against VDD (2.0 V)
     - both
     - 1.792
     - 1.924
     - 1.577
     - 1.577

pad_ns_1a and pad_pd_1a read the same in both domains, because their
current reaches neither clamp. The largest gate-oxide voltage of the clamp
is the keeper's, at most 1.90 V (1.8 V, ss_cold) and 3.36 V (5 V, ss_hot)
in pad_ps_1a and pad_nd_1a. At the four crossings every pad figure met its
row (design note 54).

pad_leakage holds PAD at VSS and at VDD with VDD at the top of the supply,
ff, 125 C, and reads 0.110 uA in both domains against 1 uA. pad_capacitance
holds PAD at half the supply at tt and reads 2.341 pF at 0.9 V (1.8 V) and
2.098 pF at 2.5 V (5 V) at 10 MHz, against 1.0 pF. Of the 2.341 pF the
junctions take 1.133 pF (the same bench on the schematic) and the wiring the
rest. The row is not met and stands in signoff/pending (section 15.2).

At 1 A the upper diode drops 1.28 V (hot) to 1.62 V (ss_cold) from PAD to
the VDD pin and the lower one 1.70 to 1.90 V from the VSS pin to PAD,
r_diode included (pad_pd_1a less its 0.3 V of rail, and pad_ns_1a).

15.2 Sizing and r_diode
~~~~~~~~~~~~~~~~~~~~~~~

The kit's diode models carry no series resistance, so r_diode is computed
from the drawn cell by tools/r_diode.py: the well across each stripe's gap
to its taps and under the stripe, the contacts, and the li, metal and vias
up to the pins, with the kit's typical sheet and contact resistances. It is
0.512 ohm for the upper diode and 0.934 ohm for the lower, and the benches
carry 0.52 and 0.94 ohm (design note 50). The p-well's 4,400 ohm/sq across
the 0.34 um gap that the kit's generator draws sets the lower diode.

A sweep of stripe width and area, in the sign-off's own decks, sized both
diodes before drawing (``make pad-sizing``, design note 49). Narrow stripes
take the least capacitance for a given row figure in both diodes. The least
stripes that meet pad_pd_1a and pad_ns_1a at ss_cold, 22 upper and 31
lower of 0.45 x 40 um, take 0.976 pF of junction with no wiring and no
margin, so pad_capacitance is out of reach once the cell is drawn. Three
recorded attempts on the metal reached 1.925 pF at best, with both diode
rows lost in that one (design note 53). The cell is drawn at 28 and 34
stripes, which leave 0.076 and 0.102 V of margin on pad_pd_1a and
pad_ns_1a at ss_cold.

15.3 Layout
~~~~~~~~~~~

layout/gintrig_pad.tcl draws the cell from the kit's diode generators, each
diode in a subcell of its own, with the stripe sizes in
layout/gintrig_pad_sizes.tcl. The cell is 3,558.7 um2 (``signoff run
signoff/gintrig_pad.toml``, SIGNOFF PASS), with no DRC error in the kit's
KLayout deck or Magic's full rules and an LVS match. Its own row,
pad_cell_leakage, reads 0.110 uA at most over the 1.8 V corners. The pins
PAD, VDD and VSS are metal5 plates, PAD over the upper half and VDD and VSS
over the lower halves of their diodes, which a pad ring reaches. Metal2
bands cross the stripes, 1.2 um metal3 straps join the bands, and a metal4
strip over each strap carries it to its own plate. The LEF abstract is
written by Magic, and cells/gintrig_pad.v is the Verilog black box.

.. image:: gintrig_pad.png
   :width: 100%

16 Limitations
--------------

ngspice models channel conduction only, with no snapback or second
breakdown. The 1 A level, about the peak current of a 1.5 kV HBM event, is
therefore a simulated result and not a qualified HBM rating, and so is the 2 A
level. The BFET curves of section 8 rise above 4 V of drain in the kit's
models, and no breakdown limits them.

The trigger map and the hold time are from the behavioural model, checked on
the transistors at the points named in sections 7 and 9. The extraction is
capacitance only, so the stress benches carry r_array as a resistor.

The clamp can be held on by charge left on GATE when a supply that only
sources lets the rail collapse after a stress on a powered rail. It is
measured with the two supplies of section 13.1 only, and a supply of less
than 50 mA, or a load that pulls the rail down after the stress, can hold
it on longer. After an unpowered stress GATE keeps about 0.3 to 0.6 V for
microseconds, which draws nothing until a supply comes up.

The powered peak (4.17 V at ss_cold), the 4 kV HBM peak at ss_hot and ff_hot
and the VF-TLP peaks at every corner are above their stretch rows (section
13). The powered peak is bounded by DET + \|Vtp\| in this topology. The
fast-edge peaks put up to 3.8 V across the keeper's gate oxide for under a
nanosecond, and no row limits that voltage.

The model reads the 200 ps edge 2.5 to 2.9 % low at every corner, and does
not carry the 56 ps spike of the 2 A VF-TLP pulse at tt and ss_cold, so its
VF-TLP agreement is held at 1 A only. A model run whose clamp node leaves its
tables (6 V, or 10.5 V for Gintrig5v) stops there, and the model bench then gives the tables' top as a
lower bound on the peak, with a note.

The TLP curve's post-pulse current shows the release only, because ngspice
models no damage.

The 100 ns failure level of contacts and vias was not read from a published
study, so the per-cut via currents of section 11 are given with no level to
compare them with.

Gintrig5v's powered stress puts up to 7.60 V across the keeper's 5 V gate
oxide for the length of the flat top, and the 4 kV HBM peak up to 5.79 V at
ss_hot, above the oxide's 5.5 V operating rating, and no row limits either.
Its fast-edge modes were not run.

The pad cell's capacitance, 2.341 pF at tt in the 1.8 V domain and
2.098 pF in the 5 V domain, misses its 1.0 pF row, which the sizing sweep
and three recorded attempts show out of reach with the diode rows met
(section 15.2). ngspice 45 puts a step in the sidewall charge of the
lower diode at 0.1 V forward, which can stall a transient that turns it
off, so pad_ns_1a ends at 115 ns and pad_nd_1a runs with Gear integration
(design note 52). pad_ns_1a therefore ends before the floating rail, pulled
below VSS through the pad's capacitance, has settled: it is still at up to
-0.30 V at 115 ns, with the clamp off throughout.

Every row of the specification is met. No row of the specification is out
of reach; pad_capacitance, a row of the project's own, is. The rows of
the project's own that gate (powered_release, powered_start, negative_1a,
hbm_2kv and the model's agreement and step-halving rows) are met at every
corner. Every row of Gintrig5v, its four stretch rows included, is met at
every corner on the extracted macro.
