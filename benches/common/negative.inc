* ============================================================================
* negative.inc   1 A negative stress on an unpowered clamp
* ============================================================================
* The including deck sets v_open, r_rail and r_array, and places the clamp
* as xdut between clamp and 0. oxide.inc follows it.

* stress source, rail and array metal
* VSS is node 0, so the pad is driven negative. The current returns through
* the BFET's drain junction, forward biased to the substrate.
vgen  gen  0     pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det)
tran 50p 200n 0 50p

* depth of the pad below VSS
let pad_below = -v(pad)
meas tran vdd_negative max pad_below
.endc
