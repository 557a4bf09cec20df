* ============================================================================
* pad_pd.inc   PAD positive against VDD, VSS floating
* ============================================================================
* Path: upper diode and rail. The including deck sets v_open.

vgen  gen  vddpad  pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad     50

.control
let pad_above = v(pad) - v(vddpad)
meas tran pad_peak max pad_above from=0 to=1u
.endc
