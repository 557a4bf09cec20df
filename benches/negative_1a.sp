negative_1a: 1 A negative stress, VSS above VDD, on an unpowered Gintrig
* ============================================================================
* negative_1a.sp   1 A negative stress, pad VDD and gate oxide
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source, rail and array metal
* VSS is node 0, so the pad is driven negative. The current returns through
* the BFET's drain junction, forward biased to the substrate.
.param v_open  = -53.3
.param r_rail  = 0.3
.param r_array = 0.2

vgen  gen  0     pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

xdut clamp 0 gintrig

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det)
tran 50p 200n 0 50p

* depth of the pad below VSS
let pad_below = -v(pad)
meas tran vdd_negative max pad_below

* gate-oxide voltage of each device
* The terms and the single ox_worst line are those of stress_1a.sp, so a
* missing DET or GATE voids v_oxide_max here as well.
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
