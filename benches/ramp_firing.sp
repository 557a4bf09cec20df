Gintrig ramp_firing: 0 to 1.98 V in t_ramp through 10 ohm
* ============================================================================
* ramp_firing.sp   clamp current when a supply ramp fires it
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

.param t_ramp = 100n
.param v_top  = 1.98
.param r_sup  = 10

* tran and meas read these as vectors, after any override of t_ramp
.csparam t_end  = {t_ramp}
.csparam t_stop = {t_ramp + 20u}

vsup sup 0   pwl(0 0 {t_ramp} {v_top})
rsup sup vdd {r_sup}

xdut vdd 0 gintrig

.control
set num_threads=1
save i(vsup)
tran 5n $&t_stop 0 5n

* source current, positive into the clamp
let i_clamp = -i(vsup)
meas tran i_peak max i_clamp from=0

* last point, because the run can stop just short of t_stop and find at= fails
let i_end = i_clamp[length(i_clamp) - 1]
print i_end
meas tran t_release trig at=$&t_end targ i_clamp val=1e-3 fall=last
.endc

.end
