* ============================================================================
* ramp_slow.inc   clamp current during a supply ramp in 1 ms
* ============================================================================
* The including deck sets v_top and r_sup and places the clamp as xdut
* between vdd and 0.

vsup sup 0   pwl(0 0 1m {v_top})
rsup sup vdd {r_sup}

.control
set num_threads=1
save i(vsup)
tran 1u 1.1m 0 1u

let i_clamp = -i(vsup)
meas tran i_peak max i_clamp from=0 to=1.1m
.endc
