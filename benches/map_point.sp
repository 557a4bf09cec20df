map_point: i_stress stress with rise t_rise on an unpowered Gintrig
* ============================================================================
* map_point.sp   one trigger-map point, pad VDD and GATE
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source, rail and array metal
.param t_rise   = 10n
.param i_stress = 1
.param r_rail   = 0.3
.param r_array  = 0.2

* tran and meas read these as vectors, after any override of t_rise
* the step stays at 50 ps up to a 20 ns rise, then grows with the rise to
* keep a 3 us point near 60 s of CPU
.csparam t_stop = {t_rise + 100n}
.csparam t_step = {max(50p, t_rise / 400)}

vgen  gen  0     pwl(0 0 {t_rise} {50 * i_stress + 3.3} {t_rise + 100n} {50 * i_stress + 3.3} {t_rise + 110n} 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

xdut clamp 0 gintrig

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate)
tran $&t_step $&t_stop 0 $&t_step

meas tran vdd_peak max v(pad) from=0 to=$&t_stop

* last point, because the run can stop just short of t_stop and find at= fails
let v_gate_end = v(xdut.gate)[length(v(xdut.gate)) - 1]
print v_gate_end
.endc

.end
