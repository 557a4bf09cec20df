v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig5v_driver.sch   single inverter driving the 5 V BFET gate
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Driver PMOS: pfet_g5v0d10v5 200 / 0.5 um in 10 fingers of 20 um.
The hold at ss_cold bounds it from below (30 um keeps 0.9 at ss_hot
only just) and the release 2 us after the 5.5 V ramp at ff_hot from
above (about 1.5 mm). 200 um sits near the middle of that window in
ratio, and charges the 4000 um BFET gate within the 10 ns edge.} 100 -330 0 0 0.3 0.3 {}
T {Driver NMOS: nfet_g5v0d10v5 0.42 / 1.5 um, bounded from both sides.
Release at ff_hot bounds it from above in L: weak, the rail sits high
above DET while the clamp regulates after a fast ramp, and DET charges
slowly (0.42 / 2.7 draws 1.0 mA at 2 us, 0.42 / 3 draws 3.7 mA). The
HBM tail at 4 kV bounds it from below: strong, GATE falls while the
pad is still above 5.5 V (0.55 / 1 leaves 4.5 to 9.4 V after 4 kV,
0.7 / 1 leaves 5.3 to 10.0 V). 0.42 / 1 to 0.42 / 2 meet both, and
W/L = 0.28 sits near the middle of 0.16 to 0.55 in ratio. 0.42 / 2
drew 0.29 mA at 2 us on the extraction, too near the release edge.} 100 -70 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=DET}
C {devices/opin.sym} -200 -200 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -250 0 0 {name=M1
L=0.5
W=200
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -110 0 0 {name=M2
L=1.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -280 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -250 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l3 lab=DET}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l4 lab=GATE}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l5 lab=GATE}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l6 lab=DET}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -170 -300 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -170 -250 0 1 {name=l12 lab=DET}
C {devices/lab_pin.sym} -170 -200 0 0 {name=l13 lab=GATE}
C {devices/lab_pin.sym} -170 -150 0 1 {name=l14 lab=VSS}
N -200 -300 -170 -300 {lab=VDD}
N -200 -250 -170 -250 {lab=DET}
N -200 -200 -170 -200 {lab=GATE}
N -200 -150 -170 -150 {lab=VSS}
