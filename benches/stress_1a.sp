stress_1a: 1 A, 100 ns stress on an unpowered Gintrig
* ============================================================================
* stress_1a.sp   1 A TLP-like stress, pad VDD and GATE hold
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source, rail and array metal
.param v_open  = 53.3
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

meas tran vdd_peak max v(pad) from=0 to=200n
meas tran vdd_90ns find v(pad) at=90n

* early pad peak, before the BFET carries the generator current
meas tran v_early max v(pad) from=0 to=3n

* GATE held against the clamp node through the flat top
* the offset avoids a divide by zero at t = 0, where the unpowered rail is 0 V
let gate_ratio = v(xdut.gate)/(v(clamp) + 1e-6)
meas tran gate_hold_min min gate_ratio from=10n to=110n
.endc

.end
