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
.endc
.include "$ROOT/benches/common/oxide.inc"

.end
