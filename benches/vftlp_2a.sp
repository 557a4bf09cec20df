vftlp_2a: 2 A VF-TLP pulse on an unpowered Gintrig
* ============================================================================
* vftlp_2a.sp   2 A very-fast TLP pulse, pad VDD peak, GATE, oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* pulse source, rail and array metal
* The model bench reads these lines as plain numbers, so none holds a unit
* suffix or an expression.
.param v_open  = 103.6
.param t_rise  = 200e-12
.param t_flat  = 5e-9
.param r_rail  = 0.3
.param r_array = 0.2

* tran reads these as vectors, after any override of t_rise
* The step follows the rise, 1 ps at 200 ps, so the early peak is resolved.
.csparam t_step = {t_rise / 200}
.csparam t_stop = {2 * t_rise + t_flat + 10n}

vgen  gen  0     pwl(0 0 {t_rise} {v_open} {t_rise + t_flat} {v_open} {2 * t_rise + t_flat} 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

xdut clamp 0 gintrig

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det)
tran $&t_step $&t_stop 0 $&t_step

meas tran vdd_peak max v(pad)

* time of the first sample at the peak, and GATE there
* Samples below the peak are moved 1 s on, past the run, so vecmin() finds
* the first one at the peak. The peak is found again with vecmax(), because
* the vector that meas leaves holds vdd_peak to seven digits only.
let at_peak = v(pad) ge vecmax(v(pad))
let t_peak  = vecmin(time + (1 - at_peak))
print t_peak
meas tran gate_at_peak find v(xdut.gate) at=$&t_peak
.endc
.include "$ROOT/benches/common/oxide.inc"

.end
