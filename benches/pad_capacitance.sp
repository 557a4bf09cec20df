pad_capacitance: PAD capacitance of the pad cell at half the supply
* ============================================================================
* pad_capacitance.sp   small-signal PAD capacitance, both junctions
* ============================================================================

* Both domains run this deck, each at its own supply. VDD and VSS are AC
* ground, so both diodes' junctions and the cell's wiring load PAD.
vsup  vdd  0  {vdd}
vpad  pad  0  dc {vdd/2} ac 1

xpad  pad  vdd 0 gintrig_pad

.control
set num_threads=1
ac lin 1 10meg 10meg

let admittance = -i(vpad)/v(pad)
let c_pad_pf   = imag(admittance)/(2*pi*10e6)*1e12
print c_pad_pf
.endc

.end
