v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig_keeper.sch   weak pull-down holding the BFET gate low
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {M1: nfet_01v8 0.42 / 15 um, gate on VDD. Its task is to sink the
driver PMOS leakage, about 1 nA at ff_hot, with GATE held low.
It sinks 58 nA there with GATE at 10 mV, so GATE stays under 1 mV,
and the 1 ms ramp draws under 1 uA. Near 10 uA at a 3 V rail
(0.015% of the driver PMOS). At 20 um the operating point
failed at ss, so 15 um is the weakest that was kept.} 100 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -250 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -170 -300 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -170 -250 0 1 {name=l2 lab=GATE}
C {devices/lab_pin.sym} -170 -200 0 1 {name=l3 lab=VSS}
N -200 -300 -170 -300 {lab=VDD}
N -200 -250 -170 -250 {lab=GATE}
N -200 -200 -170 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -250 0 0 {name=M1
L=15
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
C {devices/lab_pin.sym} 60 -280 0 1 {name=l4 lab=GATE}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 60 -250 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l7 lab=VSS}
