block_driver: Gintrig5v driver turn-on into the BFET gate
* ============================================================================
* block_driver.sp   Gintrig5v GATE rise after a 10 ns fall of DET
* ============================================================================

vdd vdd 0 {vdd}
vdet det 0 pwl(0 {vdd} 10n {vdd} 20n 0)

xdut vdd det gate 0 gintrig5v_driver

* The drawn BFET as the load, drain and source on VSS, so that GATE sees
* the array's gate and its extracted gate comb
xload 0 gate 0 gintrig5v_bfet

.control
set num_threads=1
save v(vdd) v(det) v(gate)
tran 10p 60n 0 10p

* from DET at half the rail to GATE at 90 % of it, printed in ns
let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_det_s when v(det)=$&half fall=1
meas tran t_high_s when v(gate)=$&high rise=1
let t_gate_90 = (t_high_s - t_det_s)*1e9
print t_gate_90
.endc

.end
