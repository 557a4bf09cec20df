* ============================================================================
* ramp_fast.inc   clamp release after a supply ramp in 100 ns
* ============================================================================
* The including deck sets v_top and r_sup and places the clamp as xdut
* between vdd and 0.

vsup sup 0   pwl(0 0 100n {v_top})
rsup sup vdd {r_sup}

.control
set num_threads=1
save v(vdd) i(vsup)
tran 2n 3.2u 0 5n

* source current, positive into the clamp
let i_clamp = -i(vsup)
meas tran i_2us find i_clamp at=2u
meas tran i_3us find i_clamp at=3u
meas tran i_ramp_max max i_clamp from=0 to=3u
.endc
