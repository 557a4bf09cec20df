vftlp_1a: 1 A VF-TLP pulse on an unpowered Gintrig
* ============================================================================
* vftlp_1a.sp   1 A very-fast TLP pulse, pad VDD peak, GATE, oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* pulse source, rail and array metal
* The model bench reads these lines as plain numbers, so none holds a unit
* suffix or an expression.
.param v_open  = 53.3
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

* gate-oxide voltage of each device
* DET to GATE is the gate-to-drain voltage of both driver devices. max() of
* two vectors works point by point. Every term enters the one ox_worst line,
* so a missing DET or GATE voids v_oxide_max instead of leaving the worst of
* the remaining terms.
let ox_keeper    = abs(v(clamp))
let ox_driver_p  = abs(v(clamp) - v(xdut.det))
let ox_driver_gd = abs(v(xdut.det) - v(xdut.gate))
let ox_driver_n  = abs(v(xdut.det))
let ox_bfet_gs   = abs(v(xdut.gate))
let ox_bfet_dg   = abs(v(clamp) - v(xdut.gate))
let ox_worst     = max(max(max(ox_keeper, ox_driver_p), max(ox_driver_gd, ox_driver_n)), max(ox_bfet_gs, ox_bfet_dg))

meas tran v_ox_keeper    max ox_keeper
meas tran v_ox_driver_p  max ox_driver_p
meas tran v_ox_driver_gd max ox_driver_gd
meas tran v_ox_driver_n  max ox_driver_n
meas tran v_ox_bfet_gs   max ox_bfet_gs
meas tran v_ox_bfet_dg   max ox_bfet_dg
meas tran v_oxide_max    max ox_worst
.endc

.end
