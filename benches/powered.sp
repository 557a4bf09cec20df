Gintrig powered: 1 A, 100 ns stress on a rail held at 1.98 V
* ============================================================================
* powered.sp   1 A stress on a powered rail, release and brown-out
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* supply, stress source, rail and array metal
.param v_supply = 1.98
.param r_supply = 10
.param i_supply = 0.2
.param v_open   = 53.3
.param r_rail   = 0.3
.param r_array  = 0.2

* A converter's output stage sources current and never sinks it. i_supply is
* its current capability; 0.2 A is what 10 ohm passes into a shorted rail.
bsup 0 pad i = min({i_supply}, max(0, ({v_supply} - v(pad)) / {r_supply}))

* The generator idles at the supply, so it draws nothing from the rail at DC.
vgen  gen    0     pwl(0 {v_supply} 10n {v_open} 110n {v_open} 120n {v_supply})
rgen  gen    pad   50
rrail pad    rail  {r_rail}
rarr  rail   feed  {r_array}
vclamp feed  clamp 0

xdut clamp 0 gintrig

* Step schedule. Every corner of this pulse train is a breakpoint, so the step
* stays near 50 ps through both edges of the stress, and tmax (5 ns) takes
* over once the train ends at 160 ns.
vstep step 0 pulse(0 1 0 200p 200p 200p 800p 200)
rstep step 0 1k

.control
set num_threads=1
save v(gen) v(pad) v(clamp) v(xdut.gate) v(xdut.det) i(vclamp)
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
let rail_low = v(pad) lt 1.62
meas tran rail_min min v(pad) from=120n to=20u
meas tran t_brownout integ rail_low from=120n to=20u

* gate-oxide voltage of each device
* DET to GATE is the gate-to-drain voltage of both driver devices. max() of
* two vectors works point by point. Every term enters the one ox_worst line,
* so a missing DET or GATE voids v_oxide_max instead of leaving the worst of
* the remaining terms.
let ox_keeper    = abs(v(clamp))
let ox_driver_p  = abs(v(clamp) - v(xdut.det))
let ox_driver_gd = abs(v(xdut.det) - v(xdut.gate))
let ox_driver_n  = abs(v(xdut.det))
let ox_bfet_gs   = abs(v(xdut.gate))
let ox_bfet_dg   = abs(v(clamp) - v(xdut.gate))
let ox_worst     = max(max(max(ox_keeper, ox_driver_p), max(ox_driver_gd, ox_driver_n)), max(ox_bfet_gs, ox_bfet_dg))

meas tran v_ox_keeper    max ox_keeper
meas tran v_ox_driver_p  max ox_driver_p
meas tran v_ox_driver_gd max ox_driver_gd
meas tran v_ox_driver_n  max ox_driver_n
meas tran v_ox_bfet_gs   max ox_bfet_gs
meas tran v_ox_bfet_dg   max ox_bfet_dg
meas tran v_oxide_max    max ox_worst
.endc

.end
