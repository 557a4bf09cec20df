block_keeper: Gintrig5v keeper holding GATE against the off driver PMOS
* ============================================================================
* block_keeper.sp   Gintrig5v standby GATE voltage, driver PMOS leaking
* ============================================================================

vdd vdd 0 {vdd}

xdut vdd gate 0 gintrig5v_keeper

* driver PMOS, off, gate and source on VDD
xload gate vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=200 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
op

* printed in mV
let v_gate_standby = v(gate)*1000
print v_gate_standby
.endc

.end
