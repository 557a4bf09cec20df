Gintrig ramp_slow: 0 to 1.98 V in 1 ms through 10 ohm
* ============================================================================
* ramp_slow.sp   clamp current during a slow supply ramp
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

.param v_top = 1.98
.param r_sup = 10

vsup sup 0   pwl(0 0 1m {v_top})
rsup sup vdd {r_sup}

xdut vdd 0 gintrig

.control
set num_threads=1
save i(vsup)
tran 1u 1.1m 0 1u

let i_clamp = -i(vsup)
meas tran i_peak max i_clamp from=0 to=1.1m
.endc

.end
