* ============================================================================
* pad_run.inc   pad stress run until the clamp has let go
* ============================================================================
* Included after pad.inc by the stresses whose current reaches the clamp or
* the rail (pad_ps, pad_pd and pad_nd).

.control
set num_threads=1
save v(pad) v(vddpad) v(clamp) v(xdut.gate) v(xdut.det)
tran 50p 1u 0 50p

* rail left charged once the clamp has let go
let rail_left = abs(v(vddpad))
meas tran rail_residual find rail_left at=0.99u
.endc
