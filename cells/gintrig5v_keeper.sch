v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig5v_keeper.sch   weak pull-down holding the 5 V BFET gate low
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {M1: nfet_g5v0d10v5 0.42 / 20 um, gate on VDD. Its task is to sink
the driver PMOS leakage with GATE held low whenever the driver NMOS
does not, as on a rail that rises with DET still low. It is made as
weak as the kit's narrowest 5 V device at a long L allows, so that
it takes little from the driver PMOS during a stress.} 100 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -250 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -170 -300 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -170 -250 0 1 {name=l2 lab=GATE}
C {devices/lab_pin.sym} -170 -200 0 1 {name=l3 lab=VSS}
N -200 -300 -170 -300 {lab=VDD}
N -200 -250 -170 -250 {lab=GATE}
N -200 -200 -170 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -250 0 0 {name=M1
L=20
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
C {devices/lab_pin.sym} 60 -280 0 1 {name=l4 lab=GATE}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 60 -250 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l7 lab=VSS}
