tlp: one TLP point at i_level on an unpowered Gintrig, then 1.98 V
* ============================================================================
* tlp.sp   TLP point, quasi-static pad VDD and current, release
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* pulse level, supply, rail and array metal
.param i_level = 1
.param v_top   = 1.98
.param r_sup   = 10
.param r_rail  = 0.3
.param r_array = 0.2

* generator, open-circuit 50 x i_level + 3.3 V, switched off at 1 us
vgen  gen  0    pwl(0 0 10n {50 * i_level + 3.3} 110n {50 * i_level + 3.3} 120n 0)
rgen  gen  gsw  50
sgen  gsw  pad  gen_on 0 branch
vgon  gen_on 0  pwl(0 1 1u 1 1.01u 0)

* supply, switched on at 1 us and ramped from 2 us to 22 us
* The 20 us ramp is slow against the detector constant, so it does not fire
* the clamp itself.
vsup  sup  0    pwl(0 0 2u 0 22u {v_top})
rsup  sup  ssw  {r_sup}
ssup  ssw  pad  sup_on 0 branch
vson  sup_on 0  pwl(0 0 1u 0 1.01u 1)

* Both branches are open (1e12 ohm) when switched off, so the chip is
* unpowered during the pulse and the idle generator does not load the
* rail at 1.98 V.
.model branch sw vt=0.5 vh=0 ron=1m roff=1e12

* rail, array metal and the clamp's own branch
rrail  pad  rail  {r_rail}
rarr   rail arr   {r_array}
vclamp arr  clamp 0

xdut clamp 0 gintrig

.control
set num_threads=1
save v(pad) v(clamp) v(xdut.gate) v(xdut.det) i(vclamp)
tran 50p 31u 0 1n

* quasi-static point, means over the flat top from 70 to 90 ns
* meas avg weights the time points unevenly and reads a step inside the
* window up to 2 % off, so the means are taken from integrals, which
* interpolate at both ends. The integrals go to /dev/null, so that only the
* means are printed and judged.
meas tran pad_integral integ v(pad) from=70n to=90n > /dev/null
meas tran clamp_charge integ i(vclamp) from=70n to=90n > /dev/null
let v_qs = pad_integral / 20n
let i_qs = clamp_charge / 20n
print v_qs i_qs

* clamp current 8 us after the supply reached 1.98 V
* ngspice models no damage, so this shows whether the clamp released, not
* the leakage of a stressed device.
meas tran i_after find i(vclamp) at=30u
.endc
.include "$ROOT/benches/common/oxide.inc"

.end
