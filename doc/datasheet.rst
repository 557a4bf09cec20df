.. ============================================================================
.. datasheet.rst   Gintrig power-rail ESD clamp datasheet
.. ============================================================================

Gintrig power-rail ESD clamp
============================

1 Description
-------------

Gintrig is an RC-triggered power-rail ESD clamp for the 1.8 V core domain of
a SKY130 chip. It is placed between VDD and VSS and needs no bias, enable or
trim. A fast edge on VDD leaves the detector node DET low, so a single driver
inverter pulls GATE to the rail and a 3600 um non-snapback BFET carries the
stress current to VSS. After the event DET charges through the detector
resistor, the driver trips and GATE returns to VSS. A supply that rises slowly
is tracked by DET, and the BFET stays off in normal use. There is one
inversion and no stored state, so no bias point can hold the clamp on once DET
has charged.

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
     - 4 x res_high_po 1.41 x 107.35 um in series (100 kohm), 2 x
       cap_mim_m3_1 22.2 x 22.2 um (2.0 pF)
     - schematic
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
     - the four blocks, a SPICE subcircuit
     - assembly

2 Pins
------

The clamp has two pins. The subcircuit line is ``.subckt gintrig VDD VSS``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Protected rail, 1.62 to 1.98 V in operation. The figures hold with up
       to 0.3 ohm of rail metal between the pad and the clamp.
   * - VSS
     - ground
     - Ground rail and substrate of the clamp.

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
     - lags VDD by under 1 mV
     - VSS
     - off
   * - Step of 200 mV in 10 ns
     - lags VDD by at most 0.2 V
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
droops slowly on its 5.7 pF near the end of the pulse, and the pad voltage
rises with it. This is thinnest at ss_cold, where the detector constant is
shortest. The hold is given as gate_hold_min, the least ratio of GATE to the
clamp node from 10 to 110 ns of the 1 A stress.

4 Electrical characteristics
----------------------------

Every row of the specification is listed below with its worst figure over the
corners that it names (tt at 1.80 V and 27 C, ss_cold at 1.62 V and -40 C,
ss_hot at 1.62 V and 125 C, ff_hot at 1.98 V and 125 C, with the passives low
at ss and high at ff). The figures were printed by ``signoff run
signoff/gintrig.toml``, the run that ``.ci/run`` makes on a clean clone. The
source "extracted" means the driver, keeper and BFET simulated from their
extracted layout (capacitance only) and the detector from its schematic,
which the specification keeps a schematic. The stress is driven through 50
ohm with a 10 ns rise, with 0.3 ohm of rail and 0.2 ohm of array metal
between the pad and the clamp, and VDD is read at the pad.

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
     - extracted
   * - vdd_peak_1a, peak pad VDD at 1 A
     - 3.3 V max
     - 2.133 V
     - ss_hot
     - extracted
   * - vdd_90ns_1a, pad VDD at 90 ns of 1 A
     - 3.0 V max
     - 2.118 V
     - ss_hot
     - extracted
   * - vdd_90ns_1a_mismatch, 10 samples
     - 3.0 V max
     - 2.004 V
     - tt
     - extracted
   * - vdd_peak_1a_mismatch_cold, 10 samples
     - 3.3 V max
     - 2.041 V
     - ss_cold
     - extracted
   * - ramp_fast_release, current 3 us after a 100 ns ramp to 1.98 V
     - 1 mA max
     - 0.34 uA
     - ff_hot
     - extracted
   * - ramp_slow_peak, 1 ms ramp to 1.98 V
     - 200 uA max
     - 0.51 uA
     - ff_hot
     - extracted
   * - step_peak, 200 mV in 10 ns above the supply
     - 1 mA max
     - 57 uA
     - ss_cold
     - extracted
   * - standby_tt, 1.8 V, 27 C
     - 2 uA max
     - 1.5 nA
     - tt
     - extracted
   * - standby_ff_hot, 1.98 V, 125 C
     - 100 uA max
     - 0.30 uA
     - ff_hot
     - extracted
   * - model_agreement, model against transistors, peak pad VDD at 1 A
     - 10 % max
     - 0.53 %
     - ss_cold
     - model and extracted
   * - vdd_peak_1a_stretch (stretch)
     - 2.6 V max
     - 2.017 V
     - tt
     - extracted
   * - vdd_peak_2a, peak pad VDD at 2 A (stretch)
     - 3.6 V max
     - 3.305 V
     - ss_hot
     - extracted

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
     - 0.954
     - ss_cold
     - extracted
   * - gate_hold_mismatch_cold, 10 samples
     - 0.9 min
     - 0.9543
     - ss_cold
     - extracted
   * - release_2us, current 2 us after a 100 ns ramp to 1.98 V
     - 1 mA max
     - 3.1 uA
     - ff_hot
     - extracted
   * - model_vdd_peak, model peak pad VDD at 1 A
     - 3.3 V max
     - 2.133 V
     - ss_hot
     - model

The drawn blocks are signed off in configurations of their own, each with
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match and one row on the block alone. The figures were printed by ``signoff
run`` on signoff/gintrig_bfet.toml, signoff/gintrig_driver.toml and
signoff/gintrig_keeper.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - bfet_drain_1a, drain at 90 ns of 1 A, gate on drain
     - 2.35 V max
     - 1.588 V
     - ss_hot
     - extracted
   * - driver_turn_on, DET falling to GATE at 90 % of the rail, BFET gate as
       load
     - 10 ns max
     - 4.54 ns
     - ss_cold
     - extracted
   * - keeper_standby_gate, GATE against the off driver PMOS
     - 5 mV max
     - 0.21 mV
     - ff_hot
     - extracted

The 1 A stress at ss_hot, the corner of the highest peak, and at ss_cold,
where the hold is thinnest, is shown below with the 2 A stress at ss_hot
(``make plots``, extracted). At ss_hot the pad peaks at the end of the rise.
At ss_cold GATE stays near 1.46 V while the clamp node creeps up through the
flat top, and the pad peaks at 110 ns.

.. image:: stress_1a_ss_hot.png

.. image:: stress_1a_ss_cold.png

.. image:: stress_2a_ss_hot.png

5 Mismatch
----------

Mismatch is run with 10 fixed-seed samples on the 90 ns figure at tt and on
the peak at ss_cold, where the hold is thinnest. The figures below were
printed by ``signoff run signoff/gintrig.toml`` (extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Spread over 10 samples
     - Limit
   * - vdd_90ns
     - tt
     - 2.004 V worst
     - 3.0 V max
   * - vdd_peak
     - ss_cold
     - 2.0405 to 2.0414 V
     - 3.3 V max
   * - gate_hold_min
     - ss_cold
     - 0.9543 to 0.9547
     - 0.9 min

The BFET is too wide for mismatch to matter, and the driver's spread moves
the hold by less than 0.001.

6 Corner crossings
------------------

Each bench was run once at the four crossings that the supply, temperature
and passive ranges allow, outside CI, by ``make crossings`` (extracted) and
``make crossings VIEW=schematic``. Every row and budget is met at each of
them. The extracted figures that come closest to a limit are given below.
The full tables are in the design notes, section "Crossings".

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - 1 A peak (V)
     - 2 A peak (V)
     - gate_hold_min
     - i_2us (A)
   * - ss_cold_high
     - ss, 1.98 V, -40 C, high
     - 1.994
     - 2.991
     - 0.987
     - 2.9e-08
   * - ff_cold_low
     - ff, 1.98 V, -40 C, low
     - 1.968
     - 2.885
     - 0.948
     - 7.8e-10
   * - ff_hot_low
     - ff, 1.62 V, 125 C, low
     - 2.068
     - 3.204
     - 0.991
     - 6.6e-07
   * - ss_hot_high
     - ss, 1.98 V, 125 C, high
     - 2.131
     - 3.304
     - 0.991
     - 1.7e-05

7 Hold time and early peak
--------------------------

The early pad peak v_early is the highest pad VDD in the first 3 ns of the 1
A stress, before the BFET carries the generator current. It must not exceed
vdd_90ns at any corner, and it does not. The figures below were printed by
``signoff run signoff/gintrig.toml`` (extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - v_early (V)
     - vdd_90ns (V)
     - gate_hold_min
   * - tt
     - 1.768
     - 2.003
     - 0.989
   * - ss_cold
     - 1.876
     - 2.009
     - 0.954
   * - ss_hot
     - 1.711
     - 2.118
     - 0.990
   * - ff_hot
     - 1.569
     - 2.055
     - 0.991

The hold time is the time from the start of a 1 A stress with a 1 us flat top
at which GATE falls below 0.9 of the clamp node. A longer pulse finds GATE
released and the pad rising. The table compares the model with the transistors. The model's
figures come from its bench in ``signoff run signoff/gintrig.toml``, and the
transistors' from ``make hold`` (benches/stress_hold.sp, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold time, model (ns)
     - Hold time, extracted (ns)
     - gate_hold_min, model
     - gate_hold_min, extracted
   * - tt
     - 238.0
     - 240.4
     - 0.9888
     - 0.9892
   * - ss_cold
     - 141.8
     - 148.5
     - 0.9472
     - 0.9544
   * - ss_hot
     - 292.4
     - 289.5
     - 0.9899
     - 0.9899
   * - ff_hot
     - 483.2
     - 477.3
     - 0.9914
     - 0.9914

At ss_cold the model releases GATE 6.7 ns early and holds it 0.007 lower at
110 ns, so its figures there are on the safe side. Both hold the 100 ns
pulse.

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
feed-through of the rail's edge, fitted to a step response of the detector
loaded by the driver. The stress circuit is integrated with backward Euler
and 20 ps steps through the edges.

The model bench (``model`` in signoff/gintrig.toml) runs these block
simulations at each corner through the sign-off's models and extracted
netlists, fits the parameters, integrates the 1 A stress, and runs the
transistor stress in a deck of its own. The fitted parameters below were
printed by that bench in ``signoff run signoff/gintrig.toml``. The detector
constant is the fitted one, which includes the driver PMOS gate on DET, so it
is longer than the 200 ns of R times C. The trip point is the DC input level
at which the driver's output equals its input, at the corner's supply.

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
     - 242.2
     - 0.131
     - 1.093
     - 2.89
     - 5.79
     - 1.07
     - 1.5e-09
   * - ss_cold
     - 176.0
     - 0.137
     - 0.740
     - 2.97
     - 5.74
     - 1.02
     - 2.9e-10
   * - ss_hot
     - 197.4
     - 0.152
     - 1.132
     - 2.96
     - 5.74
     - 1.03
     - 1.2e-07
   * - ff_hot
     - 330.3
     - 0.129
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
     - Extracted (V)
     - Error (%)
   * - tt
     - 2.0179
     - 2.0174
     - 0.03
   * - ss_cold
     - 2.0517
     - 2.0410
     - 0.53
   * - ss_hot
     - 2.1325
     - 2.1326
     - 0.002
   * - ff_hot
     - 2.0671
     - 2.0672
     - 0.005

At ss_cold the model also follows the early peak (1.897 V against 1.903 V at
0.56 ns), which needs the capacitances as curves. The BFET output curves that
the model reads are shown below (``make model-plots``). They are the DC
sweep of the extracted array itself, plotted at the sweep points.

.. image:: bfet_iv.png

9 Trigger map
-------------

``make map`` runs the model over rise times from 10 ns to 10 us and stress
currents from 0.1 to 2 A at each corner. Each point is the stress of section
4 with another rise and an open-circuit level of 50 ohm times the current
plus 3.3 V, and its figure is the peak pad VDD over the rise and the 100 ns
flat top. A point is held when that peak is at most 3.3 V. Where the clamp
node passes 6 V, the top of the model's tables, the clamp has not triggered.
The map below is from the model, with the 3.3 V boundary drawn in black.

.. image:: trigger_map.png

A slow edge is tracked by DET, so the driver PMOS sees too little gate drive
and GATE settles near 0.7 V while the rail climbs. The longest rise time that
still holds the pad at 3.3 V is given below for each corner and current
(model, ``make map``, grid of four points a decade).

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
     - 100 ns
     - 56 ns
   * - ss_hot
     - 562 ns
     - 562 ns
     - 316 ns
     - 178 ns
   * - ff_hot
     - 1.8 us
     - 1 us
     - 1 us
     - 562 ns

The two grid points that bracket the boundary were checked on the
transistors at 0.1 A and 1 A at every corner, outside CI, by ``make
map-check`` (benches/map_point.sp, extracted). Of the 16 points 14 agree and
2 miss, and both misses are on the safe side of the model, which calls them
not held.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (A)
     - Rise time
     - Model (V)
     - Extracted (V)
     - Agree
   * - tt
     - 0.1
     - 562 ns
     - 2.960
     - 2.918
     - yes
   * - tt
     - 0.1
     - 1 us
     - 4.354
     - 4.327
     - yes
   * - tt
     - 1
     - 316 ns
     - 2.822
     - 2.788
     - yes
   * - tt
     - 1
     - 562 ns
     - 3.702
     - 3.677
     - yes
   * - ss_cold
     - 0.1
     - 178 ns
     - 2.638
     - 2.559
     - yes
   * - ss_cold
     - 0.1
     - 316 ns
     - 3.452
     - 3.380
     - yes
   * - ss_cold
     - 1
     - 100 ns
     - 2.670
     - 2.578
     - yes
   * - ss_cold
     - 1
     - 178 ns
     - 3.309
     - 3.254
     - no, the model is 55 mV high
   * - ss_hot
     - 0.1
     - 562 ns
     - 2.436
     - 2.395
     - yes
   * - ss_hot
     - 0.1
     - 1 us
     - 3.694
     - 3.662
     - yes
   * - ss_hot
     - 1
     - 316 ns
     - 2.478
     - 2.477
     - yes
   * - ss_hot
     - 1
     - 562 ns
     - 3.300
     - 3.297
     - no, the model is 3 mV high
   * - ff_hot
     - 0.1
     - 1.8 us
     - 3.245
     - 3.224
     - yes
   * - ff_hot
     - 0.1
     - 3.2 us
     - 5.208
     - 5.212
     - yes
   * - ff_hot
     - 1
     - 1 us
     - 2.908
     - 2.918
     - yes
   * - ff_hot
     - 1
     - 1.8 us
     - 4.110
     - 4.124
     - yes

10 Supply ramps
---------------

The clamp current during the locked supply ramps is shown below at every
corner (``make ramp-plots``, extracted). A 100 ns ramp to 1.98 V fires the
clamp, which then conducts as a shunt regulator until DET has charged. The
current falls under 1 mA 1.48 us after the end of the ramp at the slowest
corner (ff_hot). The
band in the ss_cold trace below 10 nA is the solver's ripple at the 5 ns
step. A 1 ms ramp does not fire the clamp at any corner, and the current is
the displacement and leakage of the clamp.

.. image:: ramp_fast.png

.. image:: ramp_slow.png

A converter that powers the rail up in hundreds of nanoseconds fires the
clamp. The peak clamp current and the release time of a 0 to 1.98 V ramp
through 10 ohm are given below for ramp times from 100 ns to 10 us, from
``make ramp-firing`` (benches/ramp_firing.sp, extracted). The release time is
measured from the end of the ramp until the clamp current last falls below 1
mA. "Not fired" means the peak stays below 1 mA, and the peak is then the
displacement and leakage current.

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
     - 89.8
     - 0.70
     - 50.5
     - 0.29
     - 108
     - 1.32
     - 113
     - 1.48
   * - 300 ns
     - 44.2
     - 0.30
     - 0.046
     - not fired
     - 65.4
     - 0.61
     - 108
     - 1.26
   * - 1 us
     - 0.012
     - not fired
     - 0.010
     - not fired
     - 0.073
     - not fired
     - 29.9
     - 0.36
   * - 3 us
     - 0.0036
     - not fired
     - 0.0035
     - not fired
     - 0.0090
     - not fired
     - 0.014
     - not fired
   * - 10 us
     - 0.0011
     - not fired
     - 0.0011
     - not fired
     - 0.0028
     - not fired
     - 0.0038
     - not fired

11 Layout and area
------------------

The driver, keeper and BFET are drawn by layout/gintrig_core.tcl from the
kit's device generators, each block in its own guard ring. The BFET is one
array of 180 fingers of 20 um in a p+ ring. Its drain and source strips are
joined by metal2 bands, metal3 straps and metal4 rails along the two long
sides (VDD at the top, VSS at the bottom), and a gate bar along each end ties
both gate combs to GATE. The detector stays a schematic. The picture is made
by ``make layout-png``.

.. image:: gintrig_core.png

The areas are the bounding boxes of the drawn cells, printed by ``signoff run
signoff/gintrig.toml``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - gintrig_bfet
     - 2464.1
   * - gintrig_driver
     - 218.8
   * - gintrig_keeper
     - 40.6
   * - Core
     - 2723.5

The metal, via and contact resistance of the BFET array, r_array, is
computed from the drawn layout by tools/r_array.py, because the extraction is
capacitance only. The script traces VDD and VSS from their metal4 rails down
to the diffusion, with the SKY130 PDK documentation's resistances (Parasitic
Layout Extraction, section Resistance Values). Its stages are summed below
in two groups, licon to metal1 and via1 to via3. The full calculation is in
the design notes, section "r_array of the drawn BFET".

.. list-table::
   :header-rows: 1

   * - Net
     - licon to metal1 (mOhm)
     - via1 to via3 (mOhm)
     - Sum (mOhm)
   * - VDD
     - 38.5
     - 23.4
     - 61.9
   * - VSS
     - 38.1
     - 21.9
     - 60.0

The array adds 0.122 ohm in series with the clamp. The stress benches carry
0.2 ohm, the larger of that figure and the budget, and a test fails when a
bench carries less than the computed figure.

12 CPU time
-----------

Each bench was run once at tt on the extracted core by ``make cputime``, with
the model loading included. The budget is 30 s a bench and 60 s for
ramp_slow.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt (s)
   * - stress_1a
     - 4.38
   * - stress_2a
     - 3.71
   * - ramp_fast
     - 1.14
   * - ramp_slow
     - 1.77
   * - step
     - 4.64
   * - standby
     - 1.46

The model bench prints its own CPU time, its ngspice runs included (five
block runs and the transistor stress). It took 22.0 s at tt, 21.4 s at
ss_cold, 22.0 s at ss_hot and 21.3 s at ff_hot in ``make model-params``.
The whole of ``signoff run signoff/gintrig.toml``, faults included, takes
about 95 s of wall time on 8 cores.

13 Limitations
--------------

ngspice models channel conduction only, with no snapback or second
breakdown. The 1 A level, about the peak current of a 1.5 kV HBM event, is
therefore a simulated result and not a qualified HBM rating, and so is the 2 A
level. The BFET curves of section 8 rise above 4 V of drain in the kit's
models, and no breakdown limits them.

The trigger map and the hold time are from the behavioural model, checked on
the transistors at the points named in sections 7 and 9. The detector is
simulated from its schematic with estimated wire loads. The stress benches
carry r_array as a resistor, because the extraction is capacitance only.

Every row of the specification is met. No row is out of reach.
