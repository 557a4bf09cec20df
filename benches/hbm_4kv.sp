hbm_4kv: 4 kV human-body-model discharge into an unpowered Gintrig
* ============================================================================
* hbm_4kv.sp   4 kV HBM discharge, pad VDD, current and oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* HBM network and rail metal
* 100 pF, 1.5 kohm and 7.5 uH of the HBM simulator circuit of ANSI/ESDA/JEDEC
* JS-001, "Electrostatic Discharge Sensitivity Testing - Human Body Model
* (HBM) - Component Level", section 4 (apparatus).
.param v_hbm   = 4000
.param r_rail  = 0.3
.param r_array = 0.2

chbm  charge 0     100p ic={v_hbm}
rhbm  charge coil  1.5k
lhbm  coil   pad   7.5u
rrail pad    rail  {r_rail}
rarr  rail   clamp {r_array}

xdut clamp 0 gintrig

* step control
* Every PULSE corner is a breakpoint, and ngspice cuts the step after each,
* so these two isolated trains hold the step under 5 ps through the pad spike
* of the first nanosecond (the rail capacitance charges before the BFET turns
* on) and under 60 ps to 61 ns, past the current peak. The tail runs at 1 ns.
* Each train keeps a flat top, because two corners at one time make ngspice
* drop the breakpoints that follow.
vfine fine 0 pulse(0 1 0  5p   5p   5p   20p  50)
vpeak peak 0 pulse(0 1 1n 100p 100p 100p 400p 150)

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det) i(lhbm)

* The 100 pF starts at v_hbm through ic= and uic, and every other node at
* 0 V. An .ic without uic would hold it at 4 kV through the operating point
* with the inductor shorted, and the pad would start at 18.3 V with no error.
* GATE is left above the falling pad with neither pull-down driven, so it
* holds for microseconds and the BFET conducts through the whole tail. The
* run ends at 2 us, when the 100 pF has discharged and no release can raise
* the pad.
tran 5p 2u 0 1n uic

meas tran vdd_peak max v(pad)

* current in the 1.5 kohm branch, into the pad
let i_branch = i(lhbm)
meas tran i_peak max i_branch

* pad from the current peak on
meas tran t_i_peak max_at i_branch
meas tran vdd_after_peak max v(pad) from=$&t_i_peak
.endc
.include "$ROOT/benches/common/oxide.inc"

.end
