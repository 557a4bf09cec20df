block_keeper: keeper holding GATE against the off driver PMOS
* ============================================================================
* block_keeper.sp   standby GATE voltage with the driver PMOS leaking
* ============================================================================

vdd vdd 0 {vdd}

xdut vdd gate 0 gintrig_keeper

* driver PMOS, off, gate and source on VDD
xload gate vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=200 nf=20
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
