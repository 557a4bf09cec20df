* ============================================================================
* hbm.inc   HBM discharge into an unpowered clamp
* ============================================================================
* The including deck sets v_hbm, t_stop, r_rail and r_array, and places the
* clamp as xdut between clamp and 0. oxide.inc follows it.

* HBM network and rail metal
* 100 pF, 1.5 kohm and 7.5 uH of the HBM simulator circuit of ANSI/ESDA/JEDEC
* JS-001, "Electrostatic Discharge Sensitivity Testing - Human Body Model
* (HBM) - Component Level", section 4 (apparatus).
chbm  charge 0     100p ic={v_hbm}
rhbm  charge coil  1.5k
lhbm  coil   pad   7.5u
rrail pad    rail  {r_rail}
rarr  rail   clamp {r_array}

* step control
* Every PULSE corner is a breakpoint, and ngspice cuts the step after each,
* so these two isolated trains hold the step under 5 ps through the pad spike
* of the first nanosecond (the rail capacitance charges before the BFET turns
* on) and under 60 ps to 61 ns, past the current peak. The tail runs at 1 ns.
* Each train keeps a flat top, because two corners at one time make ngspice
* drop the breakpoints that follow.
vfine fine 0 pulse(0 1 0  5p   5p   5p   20p  50)
vpeak peak 0 pulse(0 1 1n 100p 100p 100p 400p 150)

* run length, as a vector for the control block
.csparam t_end = {t_stop}

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det) i(lhbm)

* The 100 pF starts at v_hbm through ic= and uic, and every other node at
* 0 V. An .ic without uic would hold it at v_hbm through the operating point
* with the inductor shorted, and Gintrig's pad would start at 17.3 V (2 kV)
* or 18.3 V (4 kV) with no error.
tran 5p $&t_end 0 1n uic

meas tran vdd_peak max v(pad)

* current in the 1.5 kohm branch, into the pad
let i_branch = i(lhbm)
meas tran i_peak max i_branch

* pad from the current peak on
meas tran t_i_peak max_at i_branch
meas tran vdd_after_peak max v(pad) from=$&t_i_peak

* Pad after the tail, read only by a run that reaches 3.9 us. A shorter run
* prints no vdd_residual, because a find past its end would fail.
if t_end ge 3.9e-6
  meas tran vdd_residual find v(pad) at=3.9u
end
.endc
