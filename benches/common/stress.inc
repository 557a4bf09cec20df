* ============================================================================
* stress.inc   100 ns TLP-like stress on an unpowered clamp
* ============================================================================
* The including deck sets v_open (50 ohm times the current plus the row's
* limit), r_rail and r_array, and places the clamp as xdut between clamp
* and 0. oxide.inc follows it.

vgen  gen  0     pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det)
tran 50p 200n 0 50p

meas tran vdd_peak max v(pad) from=0 to=200n
meas tran vdd_90ns find v(pad) at=90n

* clamp node, the BFET drain, for the array's budget
meas tran clamp_peak max v(clamp) from=0 to=200n
meas tran clamp_90ns find v(clamp) at=90n

* early pad peak, before the BFET carries the generator current
meas tran v_early max v(pad) from=0 to=3n

* GATE held against the clamp node through the flat top
* the offset avoids a divide by zero at t = 0, where the unpowered rail is 0 V
let gate_ratio = v(xdut.gate)/(v(clamp) + 1e-6)
meas tran gate_hold_min min gate_ratio from=10n to=110n
.endc
