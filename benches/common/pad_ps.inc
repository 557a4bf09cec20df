* ============================================================================
* pad_ps.inc   PAD positive against VSS, VDD floating
* ============================================================================
* Path: upper diode, rail, clamp. The including deck sets v_open.

vgen  gen  0    pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad  50

.control
meas tran pad_peak max v(pad) from=0 to=1u
.endc
