* ============================================================================
* pad_ns.inc   PAD negative against VSS, VDD floating
* ============================================================================
* Path: lower diode. The including deck sets v_open, which is negative.

vgen  gen  0    pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad  50

* The run ends halfway down the fall, because the lower diode's turn-off
* after the pulse crosses the sidewall step that stalls ngspice (pad.inc).
* The clamp does not turn on here, but the floating rail, pulled below VSS
* through the pad's capacitance, has not settled by then.
.control
set num_threads=1
save v(pad) v(vddpad) v(clamp) v(xdut.gate) v(xdut.det)
tran 50p 115n 0 50p

let pad_below = -v(pad)
meas tran pad_depth max pad_below from=0 to=115n
.endc
