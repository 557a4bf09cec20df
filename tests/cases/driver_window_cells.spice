* The cells of bench stress_1a
* gintrig5v_detector
.subckt gintrig5v_detector VDD DET VSS
XR1 n1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR2 n2 n1 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR3 n3 n2 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR4 n4 n3 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR5 n5 n4 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR6 n6 n5 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR7 n7 n6 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XR8 DET n7 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XM1 VSS DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=85 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends gintrig5v_detector

* gintrig5v_driver
.subckt gintrig5v_driver VDD DET GATE VSS
XM1 GATE DET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=200 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 GATE DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends gintrig5v_driver

* gintrig5v_keeper
.subckt gintrig5v_keeper VDD GATE VSS
XM1 GATE VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends gintrig5v_keeper

* gintrig5v_bfet
.subckt gintrig5v_bfet VDD GATE VSS
XM1 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=25 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
C1 GATE VSS 100f m=1
C2 VDD VSS 400f m=1
.ends gintrig5v_bfet
