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

The table below gives every row of the specification. Each figure is the worst over the corners that the row names (tt, ss_cold, ss_hot and ff_hot, or the one corner given). Every figure comes from the schematic, with estimated wire loads, because no block is drawn yet. All were printed by `signoff run signoff/gintrig.toml` (signoff 1.6c), the run that `.ci/run` makes.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| clamp_tt, peak pad VDD at 1 A | 3.3 V max | 2.041 V | tt | schematic | met |
| vdd_peak_1a, peak pad VDD at 1 A | 3.3 V max | 2.156 V | ss_hot | schematic | met on the schematic, extracted view pending |
| vdd_90ns_1a, pad VDD at 90 ns, 1 A | 3.0 V max | 2.141 V | ss_hot | schematic | met on the schematic, extracted view pending |
| vdd_90ns_1a_mismatch, 10 samples | 3.0 V max | 2.027 V | tt | schematic | met |
| ramp_fast_release, current at 3 us | 1 mA max | 0.30 uA | ff_hot | schematic | met |
| ramp_slow_peak, 1 ms ramp | 200 uA max | 0.30 uA | ff_hot | schematic | met |
| step_peak, 200 mV in 10 ns | 1 mA max | 43 uA | ss_cold | schematic | met |
| standby_tt, 1.8 V, 27 C | 2 uA max | 1.1 nA | tt | schematic | met on the schematic, extracted view pending |
| standby_ff_hot, 1.98 V, 125 C | 100 uA max | 0.29 uA | ff_hot | schematic | met on the schematic, extracted view pending |
| model_agreement | 10 % max | none | | model | pending, the model is not built yet |
| vdd_peak_1a_stretch (stretch) | 2.6 V max | 2.041 V | tt | schematic | met |
| vdd_peak_2a (stretch) | 3.6 V max | 3.352 V | ss_hot | schematic | met |

The 1 A stress at tt is shown below (`make plots`, schematic). The pad peaks at 2.04 V at the end of the rise and stays near 2.03 V through the flat top. GATE stays at 0.989 of the clamp node or more from 10 ns to 110 ns (gate_hold_min in stress_1a). DET reaches 0.43 of the clamp node at 110 ns.

![stress_1a at tt](doc/stress_1a_tt.png)

The turn-on figure t_gate (GATE at 0.9 V) is printed for information. It is 1.50 ns at tt, 1.30 ns at ss_cold, 1.46 ns at ss_hot and 1.66 ns at ff_hot (`signoff sim signoff/gintrig.toml stress_1a --corner CORNER`, schematic). This misses the 0.5 ns turn-on budget of the architecture at every corner. The cause and the early pad voltage that the budget guards are given in the design notes (section "Turn-on budget").

## 2 Blocks

Every leaf is an xschem schematic under cells/, and the assembly cells/gintrig.spice is a hand-written SPICE subcircuit. The leaf sizes are listed below.

| Cell | Ports | Devices |
|---|---|---|
| gintrig_detector | VDD DET VSS | 4 x res_high_po 1 x 75.8 um in series (100 kohm), 2 x cap_mim_m3_1 22.2 x 22.2 um (2.0 pF) |
| gintrig_driver | VDD DET GATE VSS | pfet_01v8 200 / 0.25 um (20 fingers), nfet_01v8 0.42 / 2 um |
| gintrig_keeper | VDD GATE VSS | nfet_01v8 0.42 / 10 um, gate on VDD |
| gintrig_bfet | VDD GATE VSS | 6 x nfet_01v8 600 / 0.18 um, 30 fingers of 20 um each |
| gintrig | VDD VSS | the four leaves |

The symbols and the BFET schematic are written by cells/generate.py, and a test compares them with the committed files.

## 3 Commands

The kit must be under PDK_ROOT (sky130A), and xschem, ngspice, python3 and signoff must be on PATH. On a fresh machine the main job, the 1 A stress at the typical corner with its figures, is run by

    make stress

and the tests, which are what `.ci/run` runs after the sign-off, are run by

    make test

`make test` needs pytest (`python3 -m pip install pytest`). `make signoff` runs the whole sign-off, `make plots` remakes the PNG above (it needs matplotlib), and `make cputime` prints the CPU time of each bench. `bash .ci/run` is the CI script: it installs pytest, netlists the leaves, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## 4 Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows at every corner and plants the faults of tests/faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Today's verdict is SIGNOFF OPEN, because the model bench does not exist yet.

The two planted faults each turn clamp_tt from met to failed. The figures below were printed by `signoff sim signoff/gintrig.toml stress_1a --corner tt` with each patch applied.

| Fault | Slip | clamp_tt with the fault (tt, schematic) |
|---|---|---|
| detector_short_resistor | detector segments entered as 7.58 um, time constant about 23 ns | 4.10 V |
| bfet_finger_width | BFET width entered per finger, 120 um in all | 13.5 V |

## 5 Bench CPU time

Each bench was run once at tt by `make cputime` on this machine, with the model loading included. The figures are for the schematic netlist.

| Bench | CPU time at tt (s) |
|---|---|
| stress_1a | 0.43 |
| stress_2a | 0.47 |
| ramp_fast | 0.28 |
| ramp_slow | 0.37 |
| step | 0.70 |
| standby | 0.42 |

The whole `signoff run signoff/gintrig.toml`, faults included, took under 10 s of wall time on 8 cores.

## 6 Documents

doc/design_review.rst holds the review table of the plan, and doc/design_notes.rst the design failures met so far with their causes and fixes.
