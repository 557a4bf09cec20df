Gintrig stress_hold: 1 A with a 1 us flat top on an unpowered Gintrig
* ============================================================================
* stress_hold.sp   GATE hold time under a long 1 A stress
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress_1a's source and metal, with a 1 us flat top
.param v_open  = 53.3
.param r_rail  = 0.3
.param r_array = 0.2

vgen  gen  0     pwl(0 0 10n {v_open} 1010n {v_open} 1020n 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

xdut clamp 0 gintrig

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate)
tran 100p 1010n 0 100p

* the offset keeps t = 0 finite, where the unpowered rail is 0 V
let gate_ratio = v(xdut.gate)/(v(clamp) + 1e-6)
meas tran t_hold when gate_ratio=0.9 fall=1 from=10n
.endc

.end
