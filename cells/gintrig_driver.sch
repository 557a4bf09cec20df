v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig_driver.sch   single inverter driving the BFET gate
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Driver PMOS: 200 um in 20 fingers of 10 um, twice the first
estimate, to lift the trip point toward 0.6 of the rail.
L = 0.25 um because at 0.15 um the same device leaks 36 uA
at ff and 125 C and lifts GATE, and so the BFET, on a rail
under 0.5 V.} 100 -330 0 0 0.3 0.3 {}
T {Driver NMOS: 0.42 / 8 um, as weak as its release task allows.
GATE then holds the BFET on while DET charges, and the clamp
current 2 us after the 100 ns ramp is a few uA at ff_hot,
against 1 mA. Beyond 8 um the hold gains under 0.3%.} 100 -70 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=DET}
C {devices/opin.sym} -200 -200 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -250 0 0 {name=M1
L=0.25
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 40 -110 0 0 {name=M2
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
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
