* ============================================================================
* powered.inc   1 A stress on a powered rail, release and brown-out
* ============================================================================
* The including deck sets v_supply (the top of the supply range), v_low
* (its bottom, for the brown-out time), r_supply, i_supply, v_open, r_rail
* and r_array, and places the clamp as xdut between clamp and 0. oxide.inc
* follows it.

* A converter's output stage sources current and never sinks it. i_supply is
* its current capability.
bsup 0 pad i = min({i_supply}, max(0, ({v_supply} - v(pad)) / {r_supply}))

* The generator idles at the supply, so it draws nothing from the rail at DC.
vgen  gen    0     pwl(0 {v_supply} 10n {v_open} 110n {v_open} 120n {v_supply})
rgen  gen    pad   50
rrail pad    rail  {r_rail}
rarr  rail   feed  {r_array}
vclamp feed  clamp 0

* the brown-out level as a node, for the control block
vlow  low    0     {v_low}

* Step schedule. Every corner of this pulse train is a breakpoint, so the step
* stays near 50 ps through both edges of the stress, and tmax (5 ns) takes
* over once the train ends at 160 ns.
vstep step 0 pulse(0 1 0 200p 200p 200p 800p 200)
rstep step 0 1k

.control
set num_threads=1
save v(gen) v(pad) v(clamp) v(xdut.gate) v(xdut.det) i(vclamp) v(low)
tran 1n 20u 0 5n

* operating point at the stress start, where the generator is at v_supply
meas tran supply_start find v(gen) at=0
meas tran pad_start    find v(pad) at=0
meas tran det_start    find v(xdut.det) at=0
meas tran gate_start   find v(xdut.gate) at=0
let start_offset = max(max(abs(supply_start - pad_start), abs(pad_start - det_start)), abs(gate_start))
echo "start_offset = $&start_offset"

* pad during the stress
meas tran vdd_peak max v(pad) from=0 to=170n
meas tran vdd_90ns find v(pad) at=90n

* clamp branch after the stress, as a magnitude because the branch can
* return a few pA of displacement current while its nodes settle
let i_clamp = abs(i(vclamp))
meas tran i_5us find i_clamp at=5.12u
meas tran t_release when i_clamp=1e-3 fall=last

* rail after the stress
let rail_low = v(pad) lt v(low)
meas tran rail_min min v(pad) from=120n to=20u
meas tran t_brownout integ rail_low from=120n to=20u
.endc
