Gintrig ramp_fast: 0 to 1.98 V in 100 ns through 10 ohm
* ============================================================================
* ramp_fast.sp   clamp release after a fast supply ramp
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

.param v_top = 1.98
.param r_sup = 10

vsup sup 0   pwl(0 0 100n {v_top})
rsup sup vdd {r_sup}

xdut vdd 0 gintrig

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

.end
