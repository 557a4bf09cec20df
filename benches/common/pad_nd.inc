* ============================================================================
* pad_nd.inc   PAD negative against VDD, VSS floating
* ============================================================================
* Path: clamp, then lower diode. The including deck sets v_open, which is
* negative.

vgen  gen  vddpad  pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad     50

* Gear with a looser truncation tolerance, because the trapezoidal rule
* stalled at the lower diode's sidewall step just after the pulse (pad.inc).
* The 50 ps step limit still sets the accuracy, and the depth moved by under
* 0.1 mV against the trapezoidal rule where both ran.
.option method=gear trtol=20

.control
let pad_below = v(vddpad) - v(pad)
meas tran pad_depth max pad_below from=0 to=1u
.endc
