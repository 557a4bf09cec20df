* ============================================================================
* step.inc   clamp current for a 200 mV supply step in 10 ns
* ============================================================================
* The including deck places the clamp as xdut between vdd and 0. The
* supply ramps to the corner's vdd in 20 us, holds for 30 us, then steps.

.param r_sup  = 10
.param v_step = 0.2

vsup sup 0   pwl(0 0 20u {vdd} 50u {vdd} 50.01u {vdd+v_step})
rsup sup vdd {r_sup}

.control
set num_threads=1
save i(vsup)
tran 5n 52u 0 10n

let i_clamp = -i(vsup)
meas tran i_peak max i_clamp from=50u to=52u
.endc
