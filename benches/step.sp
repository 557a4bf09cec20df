Gintrig step: 200 mV in 10 ns above the corner supply
* ============================================================================
* step.sp   clamp current for a fast supply step
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* 20 us ramp to the corner supply, held 30 us, then the step
.param r_sup  = 10
.param v_step = 0.2

vsup sup 0   pwl(0 0 20u {vdd} 50u {vdd} 50.01u {vdd+v_step})
rsup sup vdd {r_sup}

xdut vdd 0 gintrig

.control
set num_threads=1
save i(vsup)
tran 5n 52u 0 10n

let i_clamp = -i(vsup)
meas tran i_peak max i_clamp from=50u to=52u
.endc

.end
