pad_leakage: PAD leakage of the pad cell at both ends of the supply
* ============================================================================
* pad_leakage.sp   reverse leakage of both diodes, PAD at VSS and at VDD
* ============================================================================

* Both domains run this deck at their ff_hot corner, the top of the supply
* at 125 C. One copy of the cell holds PAD at VSS, the other at VDD, so each
* diode in turn stands off the whole supply.
vsup  vdd   0  {vdd}
vlow  pad0  0  0
vhigh pad1  0  {vdd}

xlow  pad0  vdd 0 gintrig_pad
xhigh pad1  vdd 0 gintrig_pad

.control
set num_threads=1
op

* currents in A, the larger of the two
let i_leak_low  = abs(i(vlow))
let i_leak_high = abs(i(vhigh))
let i_leak      = max(i_leak_low, i_leak_high)
print i_leak_low i_leak_high i_leak
.endc

.end
