# Gintrig

Gintrig is a transistor-level power-rail ESD clamp for the 1.8 V core domain of a SKY130 power-management chip. It is placed between VDD and VSS. A fast edge on VDD leaves the detector node DET low, so a single driver inverter pulls GATE to the rail and a 3600 um non-snapback BFET carries the stress current. After about one RC constant DET has charged, the driver trips and GATE returns to VSS. A slow supply ramp (1 ms) is tracked by DET, so the BFET stays off in normal use. There is one inversion and no stored state, so no bias point can hold the clamp on once DET has charged. The detector resistor is poly over field oxide, not n-well, so it cannot collect the substrate electrons whose current through an n-well resistor would hold DET low. A study of 1-stage and 3-stage inverter controlling circuits for NMOS power-rail ESD clamps (section III.D) traced the latch-on of a three-inverter clamp with an n-well detector resistor to that collection.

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

## 1 Results

The table below gives every row of the specification. Each figure is the worst over the corners that the row names (tt, ss_cold, ss_hot and ff_hot, or the one corner given). The driver, keeper and BFET are simulated from their extracted layout (capacitance only) and the detector from its schematic, as the specification asks, so every figure is marked "extracted core". signoff labels a row "on the schematic" while any block of its bench has no layout, which stays true of every row here because the detector is kept a schematic, so the source of each figure is marked in this table instead. All figures were printed by `signoff run signoff/gintrig.toml` (signoff 1.6c), the run that `.ci/run` makes.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| clamp_tt, peak pad VDD at 1 A | 3.3 V max | 2.017 V | tt | extracted core | met |
| vdd_peak_1a, peak pad VDD at 1 A | 3.3 V max | 2.133 V | ss_hot | extracted core | met |
| vdd_90ns_1a, pad VDD at 90 ns, 1 A | 3.0 V max | 2.118 V | ss_hot | extracted core | met |
| vdd_90ns_1a_mismatch, 10 samples | 3.0 V max | 2.004 V | tt | extracted core | met |
| vdd_peak_1a_mismatch_cold, 10 samples | 3.3 V max | 2.041 V | ss_cold | extracted core | met |
| ramp_fast_release, current at 3 us | 1 mA max | 0.34 uA | ff_hot | extracted core | met |
| ramp_slow_peak, 1 ms ramp | 200 uA max | 0.51 uA | ff_hot | extracted core | met |
| step_peak, 200 mV in 10 ns | 1 mA max | 57 uA | ss_cold | extracted core | met |
| standby_tt, 1.8 V, 27 C | 2 uA max | 1.5 nA | tt | extracted core | met |
| standby_ff_hot, 1.98 V, 125 C | 100 uA max | 0.30 uA | ff_hot | extracted core | met |
| model_agreement, model against transistors | 10 % max | 0.53 % | ss_cold | model and extracted core | met |
| vdd_peak_1a_stretch (stretch) | 2.6 V max | 2.017 V | tt | extracted core | met |
| vdd_peak_2a (stretch) | 3.6 V max | 3.305 V | ss_hot | extracted core | met |

Three budgets of the architecture are held as rows of the project's own in the same configuration, and the same run printed them. gate_hold_min is the least ratio of GATE to the clamp node from 10 ns to 110 ns of the 1 A stress, i_2us is the clamp current 2 us after the 100 ns ramp, and model_vdd_peak is the behavioural model's own peak pad VDD at 1 A.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| gate_hold | 0.9 min | 0.954 | ss_cold | extracted core |
| gate_hold_mismatch_cold, 10 samples | 0.9 min | 0.9543 | ss_cold | extracted core |
| release_2us | 1 mA max | 3.1 uA | ff_hot | extracted core |
| model_vdd_peak | 3.3 V max | 2.133 V | ss_hot | model |

The ten ss_cold mismatch samples give gate_hold_min of 0.9543, 0.9546, 0.9545, 0.9544, 0.9544, 0.9545, 0.9544, 0.9547, 0.9546 and 0.9546 (samples 1 to 10), and the nominal ss_cold run gives 0.9544. The early pad peak v_early (the highest pad VDD in the first 3 ns) must not exceed vdd_90ns at any corner. The table below gives both, from the stress_1a runs of the same sign-off.

| Corner | v_early (V) | vdd_90ns (V) | gate_hold_min |
|---|---|---|---|
| tt | 1.768 | 2.003 | 0.989 |
| ss_cold | 1.876 | 2.009 | 0.954 |
| ss_hot | 1.711 | 2.118 | 0.990 |
| ff_hot | 1.569 | 2.055 | 0.991 |

The four crossings of the corners (ss_cold_high, ff_cold_low, ff_hot_low and ss_hot_high) meet every row and budget, on the schematic and on the extracted core. Their figures are in the design notes (section "Crossings"). The least hold there is 0.948 at ff_cold_low, and the slowest release is 17 uA at 2 us at ss_hot_high.

The datasheet, doc/datasheet.rst, gives every figure with its source and run, the stress waveforms at the worst corners, the behavioural model and its fitted parameters, the trigger map with its transistor spot checks, the ramp-firing table, the hold time, the areas and the CPU times. The 1 A stress at tt is shown below (`make plots`, extracted core). The pad peaks at 2.02 V at the end of the rise and stays near 2.00 V through the flat top, while GATE follows the clamp node and DET charges toward the trip point.

![stress_1a at tt](doc/stress_1a_tt.png)

The behavioural model (model/gintrig_model.py) has the rail, GATE and DET as states, current tables of the drawn blocks and capacitance curves, all fitted at each corner by the model bench from block runs through the sign-off's netlists. Its peak pad VDD at 1 A agrees with the extracted core within 0.53 % at every corner (worst at ss_cold), printed by the same sign-off run.

## 2 Blocks

Every leaf is an xschem schematic under cells/, and the assembly cells/gintrig.spice is a hand-written SPICE subcircuit. The leaf sizes are listed below. The detector resistor is drawn in one of the kit's res_high_po widths, so that it can be laid out as simulated.

| Cell | Ports | Devices |
|---|---|---|
| gintrig_detector | VDD DET VSS | 4 x res_high_po 1.41 x 107.35 um in series (100 kohm), 2 x cap_mim_m3_1 22.2 x 22.2 um (2.0 pF) |
| gintrig_driver | VDD DET GATE VSS | pfet_01v8 200 / 0.25 um (20 fingers), nfet_01v8 0.42 / 8 um |
| gintrig_keeper | VDD GATE VSS | nfet_01v8 0.42 / 15 um, gate on VDD |
| gintrig_bfet | VDD GATE VSS | 6 x nfet_01v8 600 / 0.18 um, 30 fingers of 20 um each |
| gintrig | VDD VSS | the four leaves |

The symbols and the BFET schematic are written by cells/generate.py, and a test compares them with the committed files.

## 3 Layout

The driver, keeper and BFET are drawn by layout/gintrig_core.tcl, a Magic script that calls the kit's device generators, each block in its own guard ring. The BFET is one generator array of 180 fingers of 20 um in a p+ ring. Its drain and source strips are joined by metal2 bands, metal3 straps and metal4 rails along the two long sides, so every finger sees the same path, and a gate bar along each end ties both gate combs to GATE. The picture below is made by `make layout-png` (tools/plot_layout.py) from the drawn cells.

![drawn core](doc/gintrig_core.png)

The areas are the bounding boxes of the drawn cells, printed by the same sign-off run.

| Block | Area (um2) |
|---|---|
| gintrig_bfet | 2464.1 |
| gintrig_driver | 218.8 |
| gintrig_keeper | 40.6 |
| core (sum) | 2723.5 |

Each drawn block has a configuration of kind analog in signoff/, with zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and one row of the project's own, from a short bench that loads the block with its real neighbour. The figures below were printed by `signoff run` on each configuration, on the extracted block.

| Configuration | Row | Limit | Figure | Worst corner |
|---|---|---|---|---|
| gintrig_bfet | bfet_drain_1a, drain at 90 ns of 1 A, gate on drain | 2.35 V max | 1.588 V | ss_hot |
| gintrig_driver | driver_turn_on, DET falling to GATE at 90 % of the rail, BFET gate as load | 10 ns max | 4.54 ns | ss_cold |
| gintrig_keeper | keeper_standby_gate, GATE against the off driver PMOS | 5 mV max | 0.21 mV | ff_hot |

The metal, via and contact resistance of the BFET array, r_array, is computed from the drawn layout by tools/r_array.py (0.122 ohm, calculation in the design notes). Both stress benches carry the larger of that figure and the 0.2 ohm budget, and a test fails when either carries less.

## 4 Commands

The kit must be under PDK_ROOT (sky130A), and xschem, magic, netgen, klayout, ngspice, python3 (with NumPy) and signoff must be on PATH. On a fresh machine the main job, the 1 A stress at the typical corner with its figures, is run by

    make stress

and the tests, which are what `.ci/run` runs after the sign-off, are run by

    make test

`make test` installs pytest first when it is missing, and draws the core first because the r_array tests read it. The other targets are listed below. Those marked outside CI write their results under build/ and are recorded in the datasheet.

| Target | What it does |
|---|---|
| `make layout` | draws the driver, keeper and BFET into build/layout |
| `make signoff` | the whole sign-off of signoff/gintrig.toml |
| `make model-params` | the model bench at every corner, into build/model/run |
| `make map` | the model's trigger map, build/model/trigger_map.md and doc/trigger_map.png (outside CI) |
| `make map-check` | transistor runs at the map's boundary points, build/model/map_check.md (outside CI) |
| `make hold` | the transistors' hold time on a 1 us flat top (outside CI) |
| `make ramp-firing` | peak current and release for ramps of 100 ns to 10 us, build/ramp_firing/table.md (outside CI) |
| `make crossings` | every bench at the four crossings, `VIEW=schematic` for the schematic (outside CI) |
| `make datasheet-plots` | every PNG of the datasheet (needs matplotlib) |
| `make cputime` | the CPU time of each bench at tt |

`bash .ci/run` is the CI script: it installs pytest, klayout and NumPy when they are missing, netlists the leaves, draws the core, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## 5 Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows at every corner and plants the faults of tests/faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Today every configuration in signoff/ gives SIGNOFF PASS, and signoff/pending lists nothing.

Four faults are planted. The two circuit faults each turn clamp_tt from met to failed, the detector fault also fails the model's own row, and the layout fault fails LVS of the BFET. The figures below were printed by the same sign-off runs.

| Fault | Slip | Caught by |
|---|---|---|
| detector_short_resistor | detector segments entered as 1.0735 um, time constant about 4 ns | clamp_tt, 5.33 V at tt (extracted core) |
| detector_short_resistor_model | the same slip | model_vdd_peak, 3.92 to 5.83 V over the corners (model) |
| driver_ports_swapped | the assembly lists the driver's DET and GATE in the wrong order | clamp_tt, 5.61 V at tt (extracted core) |
| bfet_gate_comb_open | the BFET's bottom gate comb left unstrapped | LVS of gintrig_bfet (90 fingers with a floating gate) |

## 6 Bench CPU time

Each bench was run once at tt by `make cputime` on this machine, with the model loading included, on the extracted core. The budget is 30 s a bench and 60 s for ramp_slow. The model bench prints its own CPU time, its ngspice runs included, which was 21 to 22 s at each corner.

| Bench | CPU time at tt (s) |
|---|---|
| stress_1a | 4.38 |
| stress_2a | 3.71 |
| ramp_fast | 1.14 |
| ramp_slow | 1.77 |
| step | 4.64 |
| standby | 1.46 |

The whole `signoff run signoff/gintrig.toml`, faults included, took 95 s of wall time on 8 cores, and the whole of `.ci/run` on a clean clone took 123 s and 125 s in two runs.

## 7 Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst holds the review table of the plan, and doc/design_notes.rst the design failures met so far with their causes and fixes, the crossings tables and the r_array calculation.
