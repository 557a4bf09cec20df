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

Gintrig5v is the same single-inverter clamp for the 5 V domain of the chip (4.5 to 5.5 V, such as a converter's input), built on the kit's g5v0d10v5 devices, whose gate oxide takes 5.5 V and whose drain is rated to 10.5 V. Its detector keeps the 100 kohm res_high_po chain and replaces the MIM, which the kit rates for 5.0 V only, with an nfet_g5v0d10v5 used as a capacitor. Gintrig5v is drawn as one macro, gintrig5v, of 7,359 um2, and every row of its configuration is signed off at every corner from the macro's own extraction (section 2). Every signal pad of either domain takes gintrig_pad, a drawn dual-diode cell that leads a stress on the pin to the clamp of its domain (section 3).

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

Gintrig5v's rows are the project's own (none is locked), scaled to the 5 V design window, in signoff/gintrig5v.toml with the corners tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C, res and cap low), ss_hot (4.5 V, 125 C, low) and ff_hot (5.5 V, 125 C, high). Its benches in benches/gintrig5v/ set the 5 V levels and take their measures from the same files in benches/common/ as the 1.8 V benches. The stress generator's open circuit is 50 ohm times the current plus the row's limit (58.0 V at 1 A, 107.0 V at 2 A, 59.0 V for the powered stress), the ramps run to 5.5 V, and the HBM benches discharge 100 pF through 1.5 kohm and 7.5 uH and run for 4 us, so that the tail after the current peak is seen. Every bench simulates the whole drawn macro from its own extraction (Magic, capacitance only), with r_array at its 0.2 ohm budget, which is larger than the 0.082 ohm computed from the macro's pins. Every figure below is marked "extracted (whole macro)" and was printed by `signoff run signoff/gintrig5v.toml` (signoff 1.6c), which gives SIGNOFF PASS with no schematic note in its report.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| clamp5v_tt, peak pad VDD at 1 A | 8.0 V max | 3.486 V | tt | extracted (whole macro) | met |
| vdd5v_peak_1a, peak pad VDD at 1 A | 8.0 V max | 3.907 V | ss_hot | extracted (whole macro) | met |
| vdd5v_90ns_1a, pad VDD at 90 ns, 1 A | 7.5 V max | 3.858 V | ss_hot | extracted (whole macro) | met |
| ramp5v_fast_release, current 3 us after 0 to 5.5 V in 100 ns | 1 mA max | 2.17 uA | ff_hot | extracted (whole macro) | met |
| ramp5v_slow_peak, 1 ms ramp to 5.5 V | 200 uA max | 2.12 uA | ff_hot | extracted (whole macro) | met |
| step5v_peak, 200 mV in 10 ns | 1 mA max | 56.5 uA | ff_hot | extracted (whole macro) | met |
| standby5v_tt, 5.0 V, 27 C | 2 uA max | 5.6 nA | tt | extracted (whole macro) | met |
| standby5v_ff_hot, 5.5 V, 125 C | 100 uA max | 2.09 uA | ff_hot | extracted (whole macro) | met |
| powered5v_release, clamp current 5 us after 1 A on a rail held at 5.5 V | 1 mA max | 2.09 uA | ff_hot | extracted (whole macro) | met |
| negative5v_1a, depth of the pad below VSS at 1 A | 3.3 V max | 1.604 V | ss_cold | extracted (whole macro) | met |
| hbm5v_2kv, pad peak over 4 us of a 2 kV HBM discharge | 8.0 V max | 4.183 V | ss_hot | extracted (whole macro) | met |
| hbm5v_4kv, pad peak over 4 us of a 4 kV HBM discharge | 8.0 V max | 7.004 V | ss_hot | extracted (whole macro) | met |
| hbm5v_residual, pad 3.9 us after a 2 kV discharge starts | 5.5 V max | 0.050 V | ss_cold | extracted (whole macro) | met |
| hbm5v_4kv_residual, pad 3.9 us after a 4 kV discharge starts | 5.5 V max | 0.051 V | ss_cold | extracted (whole macro) | met |
| model5v_agreement, model against transistors at 1 A | 10 % max | 0.015 % | ss_cold | model and extracted (whole macro) | met |
| vdd5v_peak_1a_stretch (stretch) | 4.5 V max | 3.907 V | ss_hot | extracted (whole macro) | met |
| vdd5v_peak_2a, peak pad VDD at 2 A (stretch) | 7.0 V max | 6.131 V | ss_hot | extracted (whole macro) | met |
| powered5v_peak, pad peak on a rail held at 5.5 V (stretch) | 9.0 V max | 7.930 V | ss_cold | extracted (whole macro) | met |
| hbm5v_2kv_stretch (stretch) | 4.5 V max | 4.183 V | ss_hot | extracted (whole macro) | met |

The budgets of the architecture for Gintrig5v are held as rows of the same configuration, and the same run printed them.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| gate5v_hold | 0.9 min | 0.983 | ss_hot | extracted (whole macro) |
| gate5v_hold_mismatch_cold, 10 samples | 0.9 min | 0.9862 | ss_cold | extracted (whole macro) |
| clamp5v_node_1a, BFET drain at 1 A | 5.0 V max | 3.366 V | ss_hot | extracted (whole macro) |
| release5v_2us, current 2 us after the 5.5 V ramp | 1 mA max | 16.3 uA | ff_hot | extracted (whole macro) |
| detector5v_time_constant, 63 % time of a 3.5 V step on DET | 110 to 250 ns | 153.1 to 234.7 ns | ss_cold, ff_hot | extracted (whole macro) |
| powered5v_start, offset from rest at the stress start | 10 mV max | 0.041 mV | ff_hot | extracted (whole macro) |
| model5v_agreement_powered, model against transistors, powered peak | 10 % max | 2.83 % | ss_cold | model and extracted (whole macro) |
| model5v_vdd_peak, the model's own peak at 1 A | 8.0 V max | 3.907 V | ss_hot | model |
| model5v_step_halving_stress | 1 % max | 4.5e-5 % | ss_hot | model |

A 2 kV discharge left the first-cut clamp's pad at 9.2 V 3.9 us after the start at ss_cold with the clamp off (schematic, `make driver-window`), beyond the 5.5 V oxide rating: after the current peak the driver NMOS pulled GATE down while the 100 pF still held charge. The driver NMOS is therefore bounded from both sides, by the tail at 4 kV (strong enough to pull GATE early is too strong) and by the release 2 us after the 5.5 V ramp at ff_hot (too weak keeps the BFET on). Of eight NMOS sizes (design notes, `make driver-window`, schematic) 0.42 / 1, 0.42 / 1.5 and 0.42 / 2 um meet both. 0.42 / 2 um, drawn first, drew 0.29 mA at 2 us at ff_hot on the extracted macro (`signoff run signoff/gintrig5v.toml` with that NMOS), and the drawn 0.42 / 1.5 um sits near the middle of the window and draws 16.3 uA (extracted, the run of the tables above). The upper edge of detector5v_time_constant is set from the release with that NMOS and was tightened from 300 to 250 ns (`make detector-window`). The 2 kV discharge at ss_cold is shown below before and after the change (`make doc/gintrig5v_hbm_tail.png`).

![2 kV HBM tail of Gintrig5v at ss_cold](doc/gintrig5v_hbm_tail.png)

The macro's area is 7,359 um2 (177.385 x 41.485 um, the drawn layout's bounding box printed by `signoff run signoff/gintrig5v_macro.toml`), within its 8,000 um2 budget and about half of the kit's own 5 V clamp cell of 15,000 um2. r_array from the macro's pins is 0.0825 ohm (0.0416 ohm on VDD, 0.0409 ohm on VSS, computed by tools/r_array.py from the drawn layout), and at 2 A the worst metal is metal1 at 3.5e6 A/cm2, 9.1 times under 3.2e7 A/cm2, with at most 5.2 mA in one via4 cut (design notes). The largest voltage across a gate oxide, printed by the stress benches of the same run (extracted whole macro), is the keeper's, the clamp node itself: 3.37 V at 1 A and 5.12 V at 2 A (ss_hot), 5.57 to 5.79 V at the 4 kV current peak, 18 ns into the discharge (ff_hot and ss_hot) and 7.08 to 7.60 V in the powered stress (ss_cold worst), against the 5.5 V at which the g5v0d10v5 oxide is rated in operation; no row limits them. The four crossings of the 5 V domain were run once on the extracted macro (`make crossings5v`, design notes). The datasheet's section 14 gives every figure at every corner.

![drawn Gintrig5v macro](doc/gintrig5v_macro.png)

The drawn macro above (`make layout-png`) has the BFET array of 200 fingers of 20 um at L = 0.5 um in its guard ring along the top, the driver to its left with its PMOS n-well at the kit's 5 V well spacing from every n-diffusion, and below the array the keeper, the detector's eight res_high_po segments and its MOS capacitor, each leaf in its own ring. The VDD and VSS plates on metal4 and metal5 over the array are the macro's pins.

The same behavioural model, with no new equations, is fitted to the drawn 5 V blocks by the model bench (`python3 model/model_bench.py --domain gintrig5v`) through the sign-off's extracted netlists. Its tables reach the 10.5 V drain rating and its detector capacitance is a curve of DET. At 1 A the peak falls at the end of the rise, where the BFET's own curve sets it, so the model agrees within 0.015 %. The powered stress exercises the detector and driver tables as well and agrees within 2.83 %.

## 3 Pad cell

gintrig_pad (PAD, VDD, VSS) is the dual-diode cell that every signal pad of either domain takes, so that a stress on a signal pin reaches the clamp of its domain. A p+ in n-well diode (diode_pd2nw_05v5) leads from PAD to VDD and an n+ in p-well diode (diode_pw2nd_05v5) from VSS to PAD, each as stripes in its own guard ring. Both are rated 5.5 V reverse, so one cell serves both domains. A positive stress on PAD against VSS reaches the clamp through the upper diode and the rail, and a negative one against VDD through the clamp and the lower diode.

```
          VDD
           │
      ┌────┴────┐   pd2nw_05v5, 28 stripes of 0.45 x 40 um
      │    ▲    │   r_diode 0.52 ohm
      └────┬────┘
  PAD ─────┤
      ┌────┴────┐   pw2nd_05v5, 34 stripes of 0.45 x 40 um
      │    ▲    │   r_diode 0.94 ohm
      └────┬────┘
           │
          VSS
```

The kit's diode models carry no series resistance, so each diode's resistance, r_diode, is computed from the drawn cell by tools/r_diode.py (the well across the stripe-to-tap gap and under each stripe, the contacts, and the metal up to the pins) and carried in the benches as a resistor in series with that diode's supply pin. The drawn cell gives 0.512 and 0.934 ohm, the benches carry 0.52 and 0.94 ohm (benches/common/pad.inc), and a test fails when they carry less. Every diode instance sets rs_int=0, in the schematic and in the extraction that the benches simulate (tools/pad_extraction.py), because the kit's picoohm default stops a stress transient. The stripe width and the stripe counts come from a sweep run before drawing (`make pad-sizing`, design notes).

The rows are the project's own and sit in both domains' configurations. Each pin combination of the joint HBM standard is a bench at 1 A, 100 ns through 50 ohm with a 10 ns rise, on an unpowered chip, with the domain's extracted macro behind the 0.3 ohm rail and r_array; the VDD pad and the clamp lie at the far end of the rail. Every figure below was printed by `signoff sim` of its bench at the four corners of each configuration, on the extracted pad cell and the extracted macro, and again by `signoff run signoff/gintrig.toml` and `signoff run signoff/gintrig5v.toml` in the clean-clone run of `.ci/run` (section 8).

| Row | Stress | Limit, 1.8 V | Figure, 1.8 V | Limit, 5 V | Figure, 5 V | Status |
|---|---|---|---|---|---|---|
| pad_ps_1a | PAD positive, VSS grounded, VDD floating | 4.5 V | 3.657 V (ss_cold) | 9.0 V | 5.205 V (ss_hot) | met |
| pad_ns_1a | PAD negative, VSS grounded, VDD floating | 2.0 V | 1.898 V (ss_cold) | 2.0 V | 1.898 V (ss_cold) | met |
| pad_pd_1a | PAD positive, VDD grounded, VSS floating | 2.0 V | 1.924 V (ss_cold) | 2.0 V | 1.924 V (ss_cold) | met |
| pad_nd_1a | PAD negative, VDD grounded, VSS floating | 4.5 V | 3.633 V (ss_cold) | 9.0 V | 5.327 V (ss_hot) | met |
| pad_leakage | PAD at VSS and at the top of the supply, ff, 125 C | 1 uA | 0.110 uA (ff_hot) | 1 uA | 0.110 uA (ff_hot) | met |
| pad_capacitance | PAD at half the supply, tt, 10 MHz | 1.0 pF | 2.341 pF (tt) | 1.0 pF | 2.098 pF (tt) | not met, in signoff/pending |

pad_capacitance is out of reach with the two diode rows met. The least stripes that meet pad_pd_1a and pad_ns_1a already take 0.976 pF of junction before any wiring, because the lower diode needs about 1,200 um of stripe to bring the p-well under 1 ohm, and the drawn cell's junctions take 1.133 pF and its wiring about 1.2 pF more. Three recorded attempts on the metal (doc/attempts, design notes) reached 1.925 pF at best, and that one lost both diode rows. The row stays in signoff/pending with those figures, and its configurations end SIGNOFF OPEN.

At 1 A the upper diode drops 1.28 to 1.62 V from PAD to the VDD pin and the lower one 1.70 to 1.90 V from the VSS pin to PAD, r_diode included (pad_pd_1a less its 0.3 V of rail, and pad_ns_1a), ss_cold the highest. The cell is 3,558.7 um2 (`signoff run signoff/gintrig_pad.toml`), and its pins PAD, VDD and VSS are metal5 plates that a pad ring reaches. Its own configuration, signoff/gintrig_pad.toml, holds the cell's DRC, LVS, LEF and Verilog view and one row on the cell alone, pad_cell_leakage, 0.110 uA at most at every corner of the 1.8 V domain (SIGNOFF PASS). cells/gintrig_pad.sym and cells/gintrig_pad.v are its symbol and black box.

![drawn pad cell](doc/gintrig_pad.png)

The upper diode stands on the left in its n-well with the outer p+ guard ring, and the lower one on the right. Metal2 bands cross the stripes, metal3 straps join the bands, and metal4 over each strap carries it to its own metal5 pin: PAD over the upper half, VDD and VSS over the lower halves.

## 4 Blocks

Every leaf is an xschem schematic under cells/, and the assembly cells/gintrig.spice is a hand-written SPICE subcircuit, which is also the schematic that the macro's LVS matches. The leaf sizes are listed below.

| Cell | Ports | Devices |
|---|---|---|
| gintrig_detector | VDD DET VSS | 8 x res_high_po 1.41 x 53.07 um in series (100 kohm), 2 x cap_mim_m3_1 22.2 x 22.2 um (2.0 pF) |
| gintrig_driver | VDD DET GATE VSS | pfet_01v8 200 / 0.25 um (20 fingers), nfet_01v8 0.42 / 8 um |
| gintrig_keeper | VDD GATE VSS | nfet_01v8 0.42 / 15 um, gate on VDD |
| gintrig_bfet | VDD GATE VSS | 6 x nfet_01v8 600 / 0.18 um, 30 fingers of 20 um each |
| gintrig | VDD VSS | the four leaves |

Gintrig5v's leaves and its assembly, cells/gintrig5v.spice, follow the same pattern on the kit's 5 V devices, and the assembly is the schematic that the 5 V macro's LVS matches. The BFET's schematic has one instance a finger, as Magic extracts the array, because every kit MOSFET carries fixed body resistances per instance and eight wide instances read the negative stress 2.1 to 2.7 V deeper in the design review (design notes).

| Cell | Ports | Devices |
|---|---|---|
| gintrig5v_detector | VDD DET VSS | 8 x res_high_po 1.41 x 53.07 um in series (100 kohm), nfet_g5v0d10v5 85 / 8 um in 10 fingers as a capacitor, gate on DET (2.0 pF in inversion) |
| gintrig5v_driver | VDD DET GATE VSS | pfet_g5v0d10v5 200 / 0.5 um (10 fingers), nfet_g5v0d10v5 0.42 / 1.5 um |
| gintrig5v_keeper | VDD GATE VSS | nfet_g5v0d10v5 0.42 / 20 um, gate on VDD |
| gintrig5v_bfet | VDD GATE VSS | 200 x nfet_g5v0d10v5 20 / 0.5 um, one instance a finger, 4000 um in all |
| gintrig5v | VDD VSS | the four leaves |

The symbols and the BFET schematics are written by cells/generate.py, and a test compares them with the committed files. Each macro also has an xschem symbol of its top cell, cells/gintrig.sym and cells/gintrig5v.sym. Each includes the macro's SPICE assembly (cells/gintrig.spice or cells/gintrig5v.spice), which instantiates the four leaves, so a chip netlist made from either symbol must also include the four leaves as subcircuits, which xschem writes from their schematics in cells/ with `--tcl 'set top_is_subckt 1'`; the netlists that `make netlists` writes to build/xschem/ leave the .subckt line commented out and define none. The 1.8 V macro's pins are given below. DET and GATE are labelled in the top cell for the benches' probes and are not pins.

| Pin | Layer | Description |
|---|---|---|
| VDD | metal5 over metal4, 87.2 x 12.4 um over the upper half of the BFET array | protected rail, 1.62 to 1.98 V in operation |
| VSS | metal5 over metal4, 87.2 x 12.4 um over the lower half of the BFET array | ground rail and substrate |

The figures assume that the chip's VDD and VSS buses land on the metal5 plates along their whole length, and r_array is computed with the current landing evenly over each plate. build/layout/gintrig.lef is the LEF abstract that Magic writes from the drawn cell, with the pins on metal5 and everything else, metal4 over the MIMs included, under OBS. cells/gintrig.v is the Verilog black box, with inout VDD and VSS.

Gintrig5v's pins are of the same kind, from build/layout5v/gintrig5v.lef.

| Pin | Layer | Description |
|---|---|---|
| VDD | metal5 over metal4, 158.6 x 9.9 um over the upper half of the BFET array | protected rail, 4.5 to 5.5 V in operation |
| VSS | metal5 over metal4, 158.6 x 10.2 um over the lower half of the BFET array | ground rail and substrate |

build/layout5v/gintrig5v.lef is its LEF abstract and cells/gintrig5v.v its Verilog black box.

## 5 Layout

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

Gintrig5v is drawn the same way, in build/layout5v, with the drawing procedures that the 1.8 V scripts share (layout/gintrig_procs.tcl): layout/gintrig5v_core.tcl draws the BFET (one generator call of 200 fingers of 20 um at L = 0.5 um in one guard ring), the driver and the keeper, layout/gintrig5v_detector.tcl the detector with its eight res_high_po segments and its MOS capacitor, and layout/gintrig5v_macro.tcl the macro, gintrig5v, with its LEF; the driver NMOS's size, which the core and macro scripts both need, is set once in layout/gintrig5v_sizes.tcl. The g5v0d10v5 devices carry the kit's high-voltage layers. The driver stands left of the array with its PMOS level with it, and its NMOS's p+ ring keeps 0.6 um from the PMOS's n-well, which gives the 0.76 um that Magic's full rules ask from a diffusion in a 5 V well to a p-tap, with the NMOS's n-diffusion a further 1.1 um inside that ring. Magic's full rules and the kit's KLayout deck, which hold the kit's 5 V well spacings, give no error on the macro, and a planted slip that narrows the 0.6 um to 0.1 um fails them (section 7). The keeper and the detector share the row under the array. The picture at section 2 is made by `make layout-png`. The areas were printed by `signoff run` on the leaf configurations and on signoff/gintrig5v_macro.toml; the macro's budget is 8,000 um2.

| Cell | Area (um2) |
|---|---|
| gintrig5v_bfet | 3693.8 |
| gintrig5v_driver | 306.05 |
| gintrig5v_keeper | 67.093 |
| gintrig5v_detector | 2415.4 |
| gintrig5v (macro, 177.385 x 41.485 um) | 7359 |

Each drawn 5 V leaf and the macro has its own configuration of kind analog, with zero DRC errors, an LVS match and one row on the extracted cell, loaded by its real neighbour. The figures below were printed by `signoff run` on each, and each gives SIGNOFF PASS.

| Configuration | Row | Limit | Figure | Worst corner |
|---|---|---|---|---|
| gintrig5v_macro | macro5v_rail_capacitance, VDD to VSS at 10 MHz | 25 pF max | 2.59 pF | ss_cold |
| gintrig5v_macro | macro5v_area, bounding box | 8000 um2 max | 7359 um2 | |
| gintrig5v_detector | detector5v_time_constant, 63 % time of a 3.5 V step on DET, driver as load | 110 to 250 ns | 153.1 to 234.7 ns | ss_cold, ff_hot |
| gintrig5v_bfet | bfet5v_drain_1a, peak drain of 1 A, gate on drain | 5.0 V max | 3.152 V | ss_hot |
| gintrig5v_driver | driver5v_turn_on, DET falling to GATE at 90 % of the rail, the drawn BFET as load | 10 ns max | 1.14 ns | ss_hot |
| gintrig5v_keeper | keeper5v_standby_gate, GATE against the off driver PMOS | 5 mV max | 0.58 mV | ff_hot |

r_array of the 5 V macro, computed by tools/r_array.py from the drawn layout, is 0.0416 ohm on VDD and 0.0409 ohm on VSS, 0.0825 ohm in all. At 2 A the worst metal is metal1 at 3.5e6 A/cm2, 9.1 times under 3.2e7 A/cm2, and the worst via cut carries 5.2 mA (via4). The benches carry the 0.2 ohm budget.

## 6 Commands

The kit must be under PDK_ROOT (sky130A), and xschem, magic, netgen, klayout, ngspice, python3 (with its venv module) and signoff must be on PATH. On a fresh machine the main job, the 1 A stress at the typical corner with its figures, is run by

    make stress

and the tests, which are what `.ci/run` runs after the sign-off, are run by

    make test

The Python packages that the project imports (pytest, NumPy, klayout, pyslang and matplotlib) are installed by `make venv` into a virtual environment, build/venv, because a system Python marked as externally managed refuses pip. Every target that needs them makes it first, and the Makefile puts its bin folder first on PATH, so the model benches that signoff starts as python3 find them too. `make test` draws both macros and the pad cell first, because the r_array and r_diode tests read them. The other targets are listed below. Those marked outside CI write their results under build/ and are recorded in the datasheet.

| Target | What it does |
|---|---|
| `make venv` | the virtual environment build/venv with the packages that the project imports |
| `make layout` | draws the leaves, the macro and its LEF into build/layout |
| `make layout5v` | draws Gintrig5v's leaves, its macro and its LEF into build/layout5v |
| `make layout-pad` | draws the pad cell and its LEF into build/layout_pad |
| `make pad-extraction` | the pad cell's extraction with rs_int=0 on every diode, which the benches simulate |
| `make layout-png` | the layout pictures doc/gintrig_macro.png, doc/gintrig5v_macro.png and doc/gintrig_pad.png |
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
| `make driver-window` | Gintrig5v driver variants against the hold, the release, the step, the standby current and the HBM tail at 2 kV and 4 kV, build/driver_window/table.md, on the schematic (outside CI) |
| `make bfet-width` | Gintrig5v BFET widths against the clamp-node budget and the stretch rows, build/bfet_width/table.md (outside CI) |
| `make detector-window` | Gintrig5v detector resistor lengths against the hold and the release, build/detector_window/table.md (outside CI) |
| `make crossings5v` | every Gintrig5v bench but the model at the four crossings of the 5 V domain, on the extracted macro, `VIEW=schematic` for the schematic (outside CI) |
| `make pad-sizing` | stripe width and area of both pad diodes against pad_pd_1a, pad_ns_1a and the pad capacitance, build/pad_sizing/table.md (outside CI) |
| `make doc/gintrig5v_hbm_tail.png` | the 2 kV HBM tail of Gintrig5v at ss_cold with the first-cut and the drawn driver NMOS, after `make driver-window` (outside CI) |

`bash .ci/run` is the CI script: it installs Debian's python3-venv when Python has no venv module, makes build/venv, netlists the leaves, draws both macros and the pad cell, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## 7 Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows at every corner and plants the faults of tests/faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. signoff/gintrig.toml and signoff/gintrig5v.toml end SIGNOFF OPEN, because their pad_capacitance rows are out of reach and stand in signoff/pending with their figures (section 3); every other configuration in signoff/ gives SIGNOFF PASS. Stretch rows gate nothing, and four of them are printed as not met: powered_peak, hbm_4kv, vftlp_1a and vftlp_2a. signoff/pending lists these four with their worst figures, the two pad_capacitance rows, pad_ns_1a, whose run ends at 115 ns before the floating rail has settled because a sidewall charge step of ngspice 45 stalls it there (design note 52), the published failure level of vias, which was not read, and the fast-edge capacitor of architecture section 14, which is not built yet. Every other Gintrig5v row, its four stretch rows included, and every other pad row is met at every corner on the extracted cells.

Twelve faults are planted, each a slip in a layout script, because the layout is where every simulated netlist comes from. Each patch's first lines say that it is a deliberate test bug. The figures below were printed by the sign-off runs of the configuration named.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| detector_short_segment | gintrig | detector segments drawn 0.5307 um long in place of 53.07 um | clamp_tt, 5.375 V at tt (extracted whole macro) |
| detector_short_segment_model | gintrig | the same slip | model_vdd_peak, 2.86 to 5.39 V over the corners, over the limit at three (model) |
| det_gate_swapped | gintrig | the GATE trunk routed to the driver's input and the detector's DET wire to its output | clamp_tt, 5.609 V at tt (extracted whole macro) |
| det_ring_via | gintrig | a via1 dropped where the detector's DET strip crosses the metal1 of its VSS ring | powered_release, 0.120 to 0.126 A over the corners (extracted whole macro) |
| keeper_gate_open | gintrig_macro | the via2 of the keeper's gate stack left out | LVS of the macro (the keeper's gate off VDD) |
| detector_short_segment_layout | gintrig_detector | the same slip as detector_short_segment | detector_time_constant, 5.2 to 9.1 ns (extracted) |
| bfet_gate_comb_open | gintrig_bfet | the BFET's bottom gate comb left unstrapped | LVS of gintrig_bfet (90 fingers with a floating gate) |
| mos_cap_gate_on_vdd_layout | gintrig5v | the via that joins the MOS capacitor's gate to DET drawn under the VDD strap | clamp5v_tt, 8.956 V at tt (extracted whole macro) |
| mos_cap_gate_on_vdd_layout_model | gintrig5v | the same slip | model5v_vdd_peak, 10.966 to 10.970 V over the corners, a lower bound where the model's clamp node leaves its 10.5 V tables (model) |
| mos_cap_gate_on_vdd_layout | gintrig5v_detector | the same slip | detector5v_time_constant, 0.067 ns (extracted) |
| driver_well_space | gintrig5v_macro | the driver NMOS's p+ ring drawn 0.1 um from the PMOS's 5 V n-well in place of 0.6 um | DRC of the macro (diff/tap.20 with .17 and .19, 32 errors) |
| pad_tap_mcon | gintrig_pad | the mcon along every tap column of both diodes left out | LVS of the pad cell (the upper diode's n-well off VDD) |

## 8 Bench CPU time

Each bench was run once at tt by `make cputime` on this machine, with the model loading included, on the extracted macro; the pad benches were timed the same way by `python3 tools/bench_cputime.py --corner tt` with their names given, on the extracted macro and pad cell. The pad stresses that reach the clamp run for 1 us, until it has let go. The budget is 30 s a bench and 60 s for ramp_slow. The model bench prints its own CPU time, its ngspice runs included, which was 32.8 to 36.2 s at each corner.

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
| pad_ps_1a | 17.30 |
| pad_ns_1a | 2.36 |
| pad_pd_1a | 16.51 |
| pad_nd_1a | 16.13 |
| pad_leakage | 0.19 |
| pad_capacitance | 0.17 |

Gintrig5v's benches run on its extracted macro too (`make cputime`, the second table). Its model bench printed 56.4 to 58.5 s of CPU time at each corner in `signoff run signoff/gintrig5v.toml`, its runs through the drawn leaves included.

| Gintrig5v bench | CPU time at tt (s) |
|---|---|
| stress_1a | 2.52 |
| stress_2a | 2.73 |
| ramp_fast | 1.50 |
| ramp_slow | 1.24 |
| step | 4.57 |
| standby | 0.94 |
| powered | 5.87 |
| negative_1a | 3.63 |
| hbm_2kv | 6.65 |
| hbm_4kv | 5.70 |
| block_detector | 0.32 |
| pad_ps_1a | 17.09 |
| pad_ns_1a | 2.25 |
| pad_pd_1a | 15.65 |
| pad_nd_1a | 16.67 |
| pad_leakage | 0.20 |
| pad_capacitance | 0.19 |

The whole of `.ci/run` on a clean clone with an empty HOME, the thirteen sign-off configurations with their twelve faults and the 623 tests included, took 673 s of wall time on 8 cores in one run, against the 30 minutes that CI aims at.

## 9 Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst holds the review table of the plan, and doc/design_notes.rst the design failures met so far with their causes and fixes, the crossings tables, the r_array and r_diode calculations and the pad sizing sweep. doc/attempts holds the three recorded attempts at the pad capacitance row.
