block_driver: Gintrig5v driver turn-on into the BFET gate
* ============================================================================
* block_driver.sp   Gintrig5v GATE rise after a 10 ns fall of DET
* ============================================================================

vdd vdd 0 {vdd}
vdet det 0 pwl(0 {vdd} 10n {vdd} 20n 0)

xdut vdd det gate 0 gintrig5v_driver

* BFET gate as the load, 4000 um at L = 0.5 um in fingers of 20 um, drain
* and source on VSS
xload1 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload2 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload3 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload4 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload5 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload6 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload7 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload8 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload9 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xload10 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
save v(vdd) v(det) v(gate)
tran 10p 60n 0 10p

* from DET at half the rail to GATE at 90 % of it, printed in ns
let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_det_s when v(det)=$&half fall=1
meas tran t_high_s when v(gate)=$&high rise=1
let t_gate_90 = (t_high_s - t_det_s)*1e9
print t_gate_90
.endc

.end
