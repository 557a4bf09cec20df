* ============================================================================
* block_detector.inc   DET charging after a fast rail step
* ============================================================================
* The including deck sets v_step and places the detector between rail, det
* and 0, with the driver as its load and GATE on the rail, as in the hold.

vrail rail   0 pwl(0 0 0.1n {v_step})
vref  target 0 {0.632 * v_step}

.control
set num_threads=1
save v(rail) v(det) v(target)
tran 0.1n 1u 0 1n

meas tran t_det_s when v(det)=v(target) rise=1
let t_det_63 = t_det_s*1e9
print t_det_63
.endc
