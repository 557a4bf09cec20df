* ============================================================================
* standby.inc   standby current, averaged from a transient
* ============================================================================
* The including deck places the clamp as xdut between vdd and 0. An
* operating point can fall back silently to a transient one, so the current
* is averaged over 10 us of a real power-up instead.

.param r_sup = 10

vsup sup 0   pwl(0 0 20u {vdd})
rsup sup vdd {r_sup}

.control
set num_threads=1
save i(vsup)
tran 20n 50u 0 50n

let i_clamp = -i(vsup)
meas tran i_standby avg i_clamp from=40u to=50u
.endc
