# Gintrig

Gintrig is a transistor-level power-rail ESD clamp for the 1.8 V core domain of a SKY130 power-management chip, delivered as one drawn macro that is placed between VDD and VSS. A fast edge on VDD leaves the detector node DET low, so a single driver inverter pulls GATE to the rail and a 3600 um non-snapback BFET carries the stress current. After about one RC constant DET has charged, the driver trips and GATE returns to VSS. A slow supply ramp (1 ms) is tracked by DET, so the BFET stays off in normal use. There is one inversion and no latch, so no DC bias point holds the clamp on once DET has charged. Charge left on GATE is another matter. After a stress on a powered rail, a supply that cannot hold the rail lets it collapse while GATE is still charged, and both pull-downs lose their drive with it (the keeper's gate is VDD and the driver NMOS's gate is DET), so GATE can hold the BFET on for microseconds. With a 1.98 V supply of 0.2 A or 50 mA behind 10 ohm the clamp lets go within 1.71 us of a 1 A stress at every corner (datasheet, section 13.1). The detector resistor is poly over field oxide, not n-well, so it cannot collect the substrate electrons whose current through an n-well resistor would hold DET low. A study of 1-stage and 3-stage inverter controlling circuits for NMOS power-rail ESD clamps (section III.D) traced the latch-on of a three-inverter clamp with an n-well detector resistor to that collection.

```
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
```

Gintrig5v is the same single-inverter clamp for the 5 V domain of the chip (4.5 to 5.5 V, such as a converter's input), built on the kit's g5v0d10v5 devices, whose gate oxide takes 5.5 V and whose drain is rated to 10.5 V. Its detector keeps the 100 kohm res_high_po chain and replaces the MIM, which the kit rates for 5.0 V only, with an nfet_g5v0d10v5 used as a capacitor. Gintrig5v is designed and signed off as schematics at every corner (section 2); its layout is not drawn yet.

```
  VDD ──┬──────────────┬────────────────────────────────┬────────┐
        │              │                                │        │
   R  100 kohm   ┌─────┴───────────┐                    │      drain
   res_high_po   │     driver      │                    │  ┌─────┴──────────┐
        │        │ pfet_g5v0d10v5  │                    │  │      BFET      │
        ├─ DET ──┤ nfet_g5v0d10v5  ├──── GATE ──────────┼──┤ nfet_g5v0d10v5 │
        │        └─────┬───────────┘        │      gate │  │ 4000 um, L 0.5 │
   C  2.0 pF           │          ┌─────────┴──────┐    │  └─────┬──────────┘
   nfet_g5v0d10v5      │          │     keeper     ├────┘        │
   (gate on DET)       │          │ nfet_g5v0d10v5 │  (gate)     │
        │              │          │                │             │
  VSS ──┴──────────────┴──────────┴────────────────┴─────────────┘
```

## 1 Results

The table below gives every row of the specification. Each figure is the worst over the corners that the row names (tt, ss_cold, ss_hot and ff_hot, or the one corner given). Every bench simulates the whole macro from its own extraction (Magic, capacitance only), so every figure is marked "extracted (whole macro)". All figures were printed by `signoff run signoff/gintrig.toml` (signoff 1.6c), the run that `.ci/run` makes.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| clamp_tt, peak pad VDD at 1 A | 3.3 V max | 2.017 V | tt | extracted (whole macro) | met |
| vdd_peak_1a, peak pad VDD at 1 A | 3.3 V max | 2.132 V | ss_hot | extracted (whole macro) | met |
| vdd_90ns_1a, pad VDD at 90 ns, 1 A | 3.0 V max | 2.118 V | ss_hot | extracted (whole macro) | met |
| vdd_90ns_1a_mismatch, 10 samples | 3.0 V max | 2.003 V | tt | extracted (whole macro) | met |
| vdd_peak_1a_mismatch_cold, 10 samples | 3.3 V max | 2.034 V | ss_cold | extracted (whole macro) | met |
| ramp_fast_release, current at 3 us | 1 mA max | 0.35 uA | ff_hot | extracted (whole macro) | met |
| ramp_slow_peak, 1 ms ramp | 200 uA max | 0.51 uA | ff_hot | extracted (whole macro) | met |
| step_peak, 200 mV in 10 ns | 1 mA max | 59 uA | ss_cold | extracted (whole macro) | met |
| standby_tt, 1.8 V, 27 C | 2 uA max | 1.5 nA | tt | extracted (whole macro) | met |
| standby_ff_hot, 1.98 V, 125 C | 100 uA max | 0.30 uA | ff_hot | extracted (whole macro) | met |
| model_agreement, model against transistors | 10 % max | 0.48 % | ss_cold | model and extracted (whole macro) | met |
| vdd_peak_1a_stretch (stretch) | 2.6 V max | 2.017 V | tt | extracted (whole macro) | met |
| vdd_peak_2a (stretch) | 3.6 V max | 3.305 V | ss_hot | extracted (whole macro) | met |

Three budgets of the architecture are held as rows of the project's own in the same configuration, and the same run printed them. gate_hold_min is the least ratio of GATE to the clamp node from 10 ns to 110 ns of the 1 A stress, i_2us is the clamp current 2 us after the 100 ns ramp, and model_vdd_peak is the behavioural model's own peak pad VDD at 1 A.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| gate_hold | 0.9 min | 0.959 | ss_cold | extracted (whole macro) |
| gate_hold_mismatch_cold, 10 samples | 0.9 min | 0.9589 | ss_cold | extracted (whole macro) |
| release_2us | 1 mA max | 4.0 uA | ff_hot | extracted (whole macro) |
| model_vdd_peak | 3.3 V max | 2.132 V | ss_hot | model |

The stress modes beyond the specification have rows of the project's own in the same configuration, none of them locked, and the same run printed them. The powered bench holds the pad at 1.98 V through 10 ohm from a supply that only sources (0.2 A, or 50 mA in the limited row) and adds the 1 A stress from a generator that idles at 1.98 V. The negative stress drives the pad 1 A below VSS, the HBM benches discharge 100 pF through 1.5 kohm and 7.5 uH, and the VF-TLP benches apply a 200 ps rise and a 5 ns flat top.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| powered_release, clamp current 5 us after the powered stress | 1 mA max | 0.30 uA | ff_hot | extracted (whole macro) | met |
| powered_release_limited, the same with 50 mA (stretch) | 1 mA max | 0.30 uA | ff_hot | extracted (whole macro) | met |
| powered_peak, pad peak of the powered stress (stretch) | 3.3 V max | 4.170 V | ss_cold | extracted (whole macro) | not met |
| powered_start, offset from rest at the stress start | 10 mV max | 0.076 mV | ff_hot | extracted (whole macro) | met |
| negative_1a, depth of the pad below VSS | 3.3 V max | 1.704 V | ss_cold | extracted (whole macro) | met |
| hbm_2kv, pad peak | 3.3 V max | 2.395 V | ss_cold | extracted (whole macro) | met |
| hbm_4kv, pad peak (stretch) | 3.6 V max | 3.808 V | ss_hot | extracted (whole macro) | not met |
| vftlp_1a, pad peak (stretch) | 3.3 V max | 3.544 V | ss_hot | extracted (whole macro) | not met |
| vftlp_2a, pad peak (stretch) | 3.3 V max | 4.239 V | ss_hot | extracted (whole macro) | not met |
| model_agreement_powered | 10 % max | 1.15 % | ss_cold | model and extracted (whole macro) | met |
| model_agreement_vftlp | 10 % max | 2.90 % | tt | model and extracted (whole macro) | met |
| model_step_halving_stress, _powered and _vftlp | 1 % max | 0.36 % | ff_hot (powered) | model | met |

The powered peak is bounded in this topology. DET starts at the rail, so the driver opens only once the rail is a PMOS threshold above DET, and the rail regulates near DET + \|Vtp\| and creeps up as DET charges. A sizing study of the four blocks (design notes, `make powered-study`) found no change that brings it to 3.3 V while the locked rows keep their margins. The datasheet's section 13 gives every mode at every corner, the TLP curve, the peak against rise time and the gate-oxide voltages, which reach 3.74 V in the powered stress and 3.84 V at 2 A with a 200 ps rise, always across the keeper's oxide.

The ten ss_cold mismatch samples give gate_hold_min of 0.9596, 0.9598, 0.9598, 0.9593, 0.9600, 0.9589, 0.9594, 0.9599, 0.9597 and 0.9592 (samples 1 to 10), and the nominal ss_cold run gives 0.9595. The early pad peak v_early (the highest pad VDD in the first 3 ns) must not exceed vdd_90ns at any corner. Both stress benches also print the largest voltage across a gate oxide of the clamp, v_oxide_max, which at every corner is the keeper's VGS, the clamp node itself. The table below gives these figures from the stress_1a and stress_2a runs of the same sign-off.

| Corner | v_early (V) | vdd_90ns (V) | gate_hold_min | v_oxide_max at 1 A (V) | v_oxide_max at 2 A (V) |
|---|---|---|---|---|---|
| tt | 1.765 | 2.003 | 0.989 | 1.756 | 2.058 |
| ss_cold | 1.879 | 2.004 | 0.959 | 1.867 | 2.051 |
| ss_hot | 1.707 | 2.118 | 0.990 | 1.697 | 2.302 |
| ff_hot | 1.564 | 2.055 | 0.991 | 1.555 | 2.199 |

Against the drawn core with the detector as a schematic, the whole macro moves the 1 A worst from 2.133 V to 2.132 V and leaves the 2 A worst at 3.305 V, both at ss_hot. r_array from the macro's pins is 0.097 ohm, below the 0.122 ohm of the array alone, because the plates take via3 along the whole length of every strap. The benches carry the larger of the computed figure and the 0.2 ohm budget, which is still 0.2 ohm, so the new r_array changes no simulated figure and leaves about 0.10 V of margin at 1 A and 0.21 V at 2 A (I x R, not simulated). The drawn detector adds about 95 fF of wiring on DET, which lengthens the model's fitted detector constant by about 4 % (183.6 ns against 176 ns at ss_cold), raises gate_hold at ss_cold from 0.954 to 0.959 and slows the release at ff_hot from 3.1 uA to 4.0 uA at 2 us.

The four crossings of the corners (ss_cold_high, ff_cold_low, ff_hot_low and ss_hot_high) meet every row and budget on the extracted macro (`make crossings`). Their figures are in the datasheet. The least hold there is 0.954 at ff_cold_low, and the slowest release is 24 uA at 2 us at ss_hot_high.

The datasheet, doc/datasheet.rst, gives every figure with its source and run, the stress waveforms at the worst corners, the behavioural model and its fitted parameters, the trigger map with its transistor spot checks, the ramp-firing table, the hold time, the areas and the CPU times. The 1 A stress at tt is shown below (`make plots`, extracted whole macro). The pad peaks at 2.02 V at the end of the rise and stays near 2.00 V through the flat top, while GATE follows the clamp node and DET charges toward the trip point.

![stress_1a at tt](doc/stress_1a_tt.png)

The behavioural model (model/gintrig_model.py) has the rail, GATE and DET as states, current tables of the drawn blocks and capacitance curves, all fitted at each corner by the model bench from block runs through the sign-off's netlists. Its peak pad VDD at 1 A agrees with the extracted macro within 0.48 % at every corner (worst at ss_cold), printed by the same sign-off run.

## 2 Gintrig5v

Gintrig5v's rows are the project's own (none is locked), scaled to the 5 V design window, in signoff/gintrig5v.toml with the corners tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C, res and cap low), ss_hot (4.5 V, 125 C, low) and ff_hot (5.5 V, 125 C, high). Its benches in benches/gintrig5v/ set the 5 V levels and take their measures from the same files in benches/common/ as the 1.8 V benches. The stress generator's open circuit is 50 ohm times the current plus the row's limit (58.0 V at 1 A, 107.0 V at 2 A, 59.0 V for the powered stress) and the ramps run to 5.5 V. Every figure below is on the schematic, with estimated wire loads and r_array at its 0.2 ohm budget, and was printed by `signoff run signoff/gintrig5v.toml` (signoff 1.6c), which gives SIGNOFF PASS. Rows that the architecture holds on the extraction once drawn are listed as such in signoff/pending.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| clamp5v_tt, peak pad VDD at 1 A | 8.0 V max | 3.508 V | tt | schematic | met |
| vdd5v_peak_1a, peak pad VDD at 1 A | 8.0 V max | 3.928 V | ss_hot | schematic | met |
| vdd5v_90ns_1a, pad VDD at 90 ns, 1 A | 7.5 V max | 3.883 V | ss_hot | schematic | met |
| ramp5v_fast_release, current 3 us after 0 to 5.5 V in 100 ns | 1 mA max | 2.09 uA | ff_hot | schematic | met |
| ramp5v_slow_peak, 1 ms ramp to 5.5 V | 200 uA max | 2.10 uA | ff_hot | schematic | met |
| step5v_peak, 200 mV in 10 ns | 1 mA max | 43.6 uA | ff_hot | schematic | met |
| standby5v_tt, 5.0 V, 27 C | 2 uA max | 4.6 nA | tt | schematic | met |
| standby5v_ff_hot, 5.5 V, 125 C | 100 uA max | 2.07 uA | ff_hot | schematic | met |
| powered5v_release, clamp current 5 us after 1 A on a rail held at 5.5 V | 1 mA max | 2.07 uA | ff_hot | schematic | met |
| model5v_agreement, model against transistors at 1 A | 10 % max | 0.012 % | ss_cold | model and schematic | met |
| vdd5v_peak_1a_stretch (stretch) | 4.5 V max | 3.928 V | ss_hot | schematic | met |
| vdd5v_peak_2a, peak pad VDD at 2 A (stretch) | 7.0 V max | 6.168 V | ss_hot | schematic | met |
| powered5v_peak, pad peak on a rail held at 5.5 V (stretch) | 9.0 V max | 8.114 V | ss_cold | schematic | met |

The budgets of the architecture for Gintrig5v are held as rows of the same configuration, and the same run printed them.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| gate5v_hold | 0.9 min | 0.983 | ss_hot | schematic |
| gate5v_hold_mismatch_cold, 10 samples | 0.9 min | 0.9863 | ss_cold | schematic |
| clamp5v_node_1a, BFET drain at 1 A | 5.0 V max | 3.388 V | ss_hot | schematic |
| release5v_2us, current 2 us after the 5.5 V ramp | 1 mA max | 2.75 uA | ff_hot | schematic |
| detector5v_time_constant, 63 % time of a 3.5 V step on DET | 110 to 300 ns | 149.2 to 228.9 ns | ss_cold, ff_hot | schematic |
| powered5v_start, offset from rest at the stress start | 10 mV max | 0.017 mV | ff_hot | schematic |
| model5v_agreement_powered, model against transistors, powered peak | 10 % max | 2.93 % | ss_cold | model and schematic |
| model5v_vdd_peak, the model's own peak at 1 A | 8.0 V max | 3.928 V | ss_hot | model |
| model5v_step_halving_stress | 1 % max | 2.0e-5 % | ss_cold | model |

The driver was sized in the window between the hold and the release after the 5.5 V ramp (design notes, `make driver-window`). With its 1 / 0.5 um NMOS the driver PMOS may lie between 30 um, below which the hold fails at ss_hot, and 1500 um, above which the clamp still draws more than 1 mA 2 us after the ramp at ff_hot. The drawn 200 um sits near the middle in ratio. The 1.8 V driver's weak NMOS (0.42 / 8 um) leaves no window at all, because while the clamp regulates the NMOS sets how fast DET charges. The BFET's 5.0 V clamp-node budget needs 2200 um, and 4000 um meets both stretch rows at every corner (`make bfet-width`) for about 1,580 um2 of array more. The four crossings of the 5 V domain meet every row and budget (`make crossings5v`). The largest voltage across a gate oxide is 3.39 V at 1 A, 5.16 V at 2 A (ss_hot) and 7.64 V in the powered stress (ss_cold), each across the keeper's oxide, the clamp node itself, against the 5.5 V at which the g5v0d10v5 oxide is rated in operation. The datasheet's section 14 gives every figure at every corner.

The same behavioural model, with no new equations, is fitted to the 5 V blocks by the model bench (`python3 model/model_bench.py --domain gintrig5v`). Its tables reach the 10.5 V drain rating and its detector capacitance is a curve of DET, which the 1.8 V fit now uses as well. At 1 A the peak falls at the end of the rise, where the BFET's own curve sets it, so the model agrees within 0.012 %. The powered stress exercises the detector and driver tables as well and agrees within 2.93 %.

## 3 Blocks

Every leaf is an xschem schematic under cells/, and the assembly cells/gintrig.spice is a hand-written SPICE subcircuit, which is also the schematic that the macro's LVS matches. The leaf sizes are listed below.

| Cell | Ports | Devices |
|---|---|---|
| gintrig_detector | VDD DET VSS | 8 x res_high_po 1.41 x 53.07 um in series (100 kohm), 2 x cap_mim_m3_1 22.2 x 22.2 um (2.0 pF) |
| gintrig_driver | VDD DET GATE VSS | pfet_01v8 200 / 0.25 um (20 fingers), nfet_01v8 0.42 / 8 um |
| gintrig_keeper | VDD GATE VSS | nfet_01v8 0.42 / 15 um, gate on VDD |
| gintrig_bfet | VDD GATE VSS | 6 x nfet_01v8 600 / 0.18 um, 30 fingers of 20 um each |
| gintrig | VDD VSS | the four leaves |

Gintrig5v's leaves and its assembly, cells/gintrig5v.spice, follow the same pattern on the kit's 5 V devices. They are schematics with estimated wire loads (100 fF on GATE and 400 fF on VDD in the BFET's schematic) until they are drawn.

| Cell | Ports | Devices |
|---|---|---|
| gintrig5v_detector | VDD DET VSS | 8 x res_high_po 1.41 x 53.07 um in series (100 kohm), nfet_g5v0d10v5 85 / 8 um in 10 fingers as a capacitor, gate on DET (2.0 pF in inversion) |
| gintrig5v_driver | VDD DET GATE VSS | pfet_g5v0d10v5 200 / 0.5 um (10 fingers), nfet_g5v0d10v5 1 / 0.5 um |
| gintrig5v_keeper | VDD GATE VSS | nfet_g5v0d10v5 0.42 / 20 um, gate on VDD |
| gintrig5v_bfet | VDD GATE VSS | 8 x nfet_g5v0d10v5 500 / 0.5 um, 25 fingers of 20 um each |
| gintrig5v | VDD VSS | the four leaves |

The symbols and the BFET schematic are written by cells/generate.py, and a test compares them with the committed files. The macro's pins are given below. DET and GATE are labelled in the top cell for the benches' probes and are not pins.

| Pin | Layer | Description |
|---|---|---|
| VDD | metal5 over metal4, 87.2 x 12.4 um over the upper half of the BFET array | protected rail, 1.62 to 1.98 V in operation |
| VSS | metal5 over metal4, 87.2 x 12.4 um over the lower half of the BFET array | ground rail and substrate |

The figures assume that the chip's VDD and VSS buses land on the metal5 plates along their whole length, and r_array is computed with the current landing evenly over each plate. build/layout/gintrig.lef is the LEF abstract that Magic writes from the drawn cell, with the pins on metal5 and everything else, metal4 over the MIMs included, under OBS. cells/gintrig.v is the Verilog black box, with inout VDD and VSS.

## 4 Layout

The driver, keeper and BFET are drawn by layout/gintrig_core.tcl and the detector by layout/gintrig_detector.tcl, each from the kit's device generators and in its own guard ring. layout/gintrig_macro.tcl draws the macro, gintrig, and writes its LEF. The BFET array fills the upper part of the macro. Below it, from the left, lie the keeper, the driver turned through 180 degrees so that its PMOS n-well is farthest from the array, and the detector, whose resistor is folded into eight segments with the two MIMs over it. The driver's n-well lies 11.2 um from the BFET's diffusion and 5.6 um from the keeper's, with both guard rings between them. The kit's checked latch-up rules are LU.2 and LU.3 of Magic's full rules (every diffusion within 15 um of a tap), which the rings meet, and its rule deck has no n-well to n-diffusion spacing for latch-up, so those distances are the design's own choice. GATE runs on a metal2 trunk left of the array, the array's first VDD strap is carried down on metal3 to the keeper's gate and the driver, and the rings of the keeper, the driver NMOS and the detector are joined to the array's ring strap on metal1 and metal2. The VDD and VSS plates take every metal3 strap of their own net through via3. The picture below is made by `make layout-png` (tools/plot_layout.py).

![drawn macro](doc/gintrig_macro.png)

The areas are the bounding boxes of the drawn cells, printed by `signoff run signoff/gintrig.toml` (leaves) and `signoff run signoff/gintrig_macro.toml` (macro). The macro's budget is 6,000 um2.

| Cell | Area (um2) |
|---|---|
| gintrig_bfet | 2464.1 |
| gintrig_driver | 218.8 |
| gintrig_keeper | 40.6 |
| gintrig_detector | 1329.7 |
| gintrig (macro, 90.635 x 51.3 um) | 4646.8 |

Each drawn cell is checked in a configuration of kind analog in signoff/, with zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and one row of the project's own, from a short bench that loads the cell with its real neighbour. The macro's configuration also checks its LEF. The figures below were printed by `signoff run` on each configuration, on the extracted cells.

| Configuration | Row | Limit | Figure | Worst corner |
|---|---|---|---|---|
| gintrig_macro | macro_rail_capacitance, VDD to VSS at 10 MHz | 25 pF max | 2.85 pF | ss_cold |
| gintrig_macro | macro_area, bounding box | 6000 um2 max | 4646.8 um2 | |
| gintrig_detector | detector_time_constant, 63 % time of a 2 V step on DET, driver as load | 120 to 360 ns | 159.5 to 297.3 ns | ss_cold, ff_hot |
| gintrig_bfet | bfet_drain_1a, drain at 90 ns of 1 A, gate on drain | 2.35 V max | 1.588 V | ss_hot |
| gintrig_driver | driver_turn_on, DET falling to GATE at 90 % of the rail, BFET gate as load | 10 ns max | 4.54 ns | ss_cold |
| gintrig_keeper | keeper_standby_gate, GATE against the off driver PMOS | 5 mV max | 0.21 mV | ff_hot |

The metal, via and contact resistance from the macro's pins to the BFET's diffusion, r_array, is computed from the drawn layout by tools/r_array.py, because the extraction is capacitance only. It is 0.0489 ohm on VDD and 0.0480 ohm on VSS, 0.097 ohm in all (calculation in the design notes). The script also prints the worst current density in each layer at 2 A. The worst metal is metal1 at 3.9e6 A/cm2, 8 times under the 3.2e7 A/cm2 at which a 100 ns pulse heats an oxide-covered aluminium line by 300 C ("Short-Time Failure of Metal Interconnect Caused by Current Pulses", IEEE Electron Device Letters, 1993, abstract), and the worst via cut carries 7.6 mA (via4). No published study of via failure under short pulses was read here, so no level is given for the vias. Both stress benches carry the larger of the computed r_array and the 0.2 ohm budget, and a test fails when either carries less.

## 5 Commands

The kit must be under PDK_ROOT (sky130A), and xschem, magic, netgen, klayout, ngspice, python3 (with NumPy) and signoff must be on PATH. On a fresh machine the main job, the 1 A stress at the typical corner with its figures, is run by

    make stress

and the tests, which are what `.ci/run` runs after the sign-off, are run by

    make test

`make test` installs pytest, pyslang and matplotlib first when they are missing, and draws the macro first because the r_array tests read it. The other targets are listed below. Those marked outside CI write their results under build/ and are recorded in the datasheet.

| Target | What it does |
|---|---|
| `make layout` | draws the leaves, the macro and its LEF into build/layout |
| `make signoff` | the whole sign-off of signoff/gintrig.toml |
| `make signoff5v` | the whole sign-off of signoff/gintrig5v.toml |
| `make model-params` | the model bench at every corner, into build/model/run |
| `make map` | the model's trigger map, build/model/trigger_map.md and doc/trigger_map.png (outside CI) |
| `make map-check` | transistor runs at the map's boundary points, build/model/map_check.md (outside CI) |
| `make hold` | the transistors' hold time on a 1 us flat top (outside CI) |
| `make ramp-firing` | peak current and release for ramps of 100 ns to 10 us, build/ramp_firing/table.md (outside CI) |
| `make crossings` | every bench, the detector's and the macro's block benches included, at the four crossings, `VIEW=schematic` for the schematic (outside CI) |
| `make datasheet-plots` | every PNG of the datasheet (needs matplotlib) |
| `make cputime` | the CPU time of each bench at tt |
| `make powered-study` | sizing variants of the leaves against the powered stress, on the schematic, build/powered_study/table.md (outside CI) |
| `make risetime` | the 1 A VF-TLP peak for rises of 10, 2, 1 and 0.2 ns, build/risetime/table.md (outside CI) |
| `make risetime-model` | the model against the same sweep, build/risetime/model.md (outside CI) |
| `make tlp` | the TLP curve from 0.1 to 3 A, build/tlp/table.md and doc/tlp_curve.png (outside CI) |
| `make driver-window` | Gintrig5v driver variants against the hold and the release, build/driver_window/table.md, on the schematic (outside CI) |
| `make bfet-width` | Gintrig5v BFET widths against the clamp-node budget and the stretch rows, build/bfet_width/table.md (outside CI) |
| `make detector-window` | Gintrig5v detector resistor lengths against the hold and the release, build/detector_window/table.md (outside CI) |
| `make crossings5v` | every Gintrig5v bench but the model at the four crossings of the 5 V domain, on the schematic (outside CI) |

`bash .ci/run` is the CI script: it installs pytest, klayout, NumPy, pyslang and matplotlib when they are missing, netlists the leaves, draws the macro, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## 6 Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows at every corner and plants the faults of tests/faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Every configuration in signoff/ gives SIGNOFF PASS. signoff/pending lists no row of a configuration. Stretch rows gate nothing, and four of them are printed as not met: powered_peak, hbm_4kv, vftlp_1a and vftlp_2a. signoff/pending lists these four with their worst figures, the published failure level of vias, which was not read, Gintrig5v's layout, macro and extracted rows, and the pad diodes, which are not built yet.

Nine faults are planted. The seven of the 1.8 V clamp are each a slip in a layout script, because the layout is where every simulated netlist comes from. Gintrig5v is still a schematic, so its two entries plant one slip in a schematic. The figures below were printed by the sign-off runs of the configuration named.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| detector_short_segment | gintrig | detector segments drawn 0.5307 um long in place of 53.07 um | clamp_tt, 5.375 V at tt (extracted whole macro) |
| detector_short_segment_model | gintrig | the same slip | model_vdd_peak, 2.86 to 5.39 V over the corners, over the limit at three (model) |
| det_gate_swapped | gintrig | the GATE trunk routed to the driver's input and the detector's DET wire to its output | clamp_tt, 5.609 V at tt (extracted whole macro) |
| det_ring_via | gintrig | a via1 dropped where the detector's DET strip crosses the metal1 of its VSS ring | powered_release, 0.120 to 0.126 A over the corners (extracted whole macro) |
| keeper_gate_open | gintrig_macro | the via2 of the keeper's gate stack left out | LVS of the macro (the keeper's gate off VDD) |
| detector_short_segment_layout | gintrig_detector | the same slip as detector_short_segment | detector_time_constant, 5.2 to 9.1 ns (extracted) |
| bfet_gate_comb_open | gintrig_bfet | the BFET's bottom gate comb left unstrapped | LVS of gintrig_bfet (90 fingers with a floating gate) |
| mos_cap_gate_on_vdd | gintrig5v | the gate of the detector's MOS capacitor labelled VDD in place of DET | clamp5v_tt, 15.19 V at tt (schematic) |
| mos_cap_gate_on_vdd_model | gintrig5v | the same slip | model5v_vdd_peak, 10.95 to 10.96 V over the corners, a lower bound where the model's clamp node leaves its 10.5 V tables (model) |

## 7 Bench CPU time

Each bench was run once at tt by `make cputime` on this machine, with the model loading included, on the extracted macro. The budget is 30 s a bench and 60 s for ramp_slow. The model bench prints its own CPU time, its ngspice runs included, which was 32.8 to 36.2 s at each corner.

| Bench | CPU time at tt (s) |
|---|---|
| stress_1a | 3.43 |
| stress_2a | 2.73 |
| ramp_fast | 0.67 |
| ramp_slow | 1.28 |
| step | 3.08 |
| standby | 0.98 |
| powered | 4.92 |
| negative_1a | 2.55 |
| hbm_2kv | 3.92 |
| hbm_4kv | 4.22 |
| vftlp_1a | 10.26 |
| vftlp_2a | 9.24 |

Gintrig5v's benches run on the schematic and take under 0.5 s each at tt (`make cputime`, the second table). Its model bench printed 21.9 to 28.4 s of CPU time at each corner in `signoff run signoff/gintrig5v.toml`.

| Gintrig5v bench | CPU time at tt (s) |
|---|---|
| stress_1a | 0.25 |
| stress_2a | 0.24 |
| ramp_fast | 0.18 |
| ramp_slow | 0.20 |
| step | 0.40 |
| standby | 0.25 |
| powered | 0.46 |
| block_detector | 0.15 |

The whole of `.ci/run` on a clean clone with an empty HOME, the seven sign-off configurations with their nine faults and the 465 tests included, took from 268 s to 411 s of wall time on 8 cores in three runs.

## 8 Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst holds the review table of the plan, and doc/design_notes.rst the design failures met so far with their causes and fixes, the crossings tables and the r_array calculation.
