v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig5v_bfet.sch   BFET array, 4000 um, written by generate.py
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {M1-M8: 8 x nfet_g5v0d10v5 500 / 0.5 um, 25 fingers of 20 um each,
200 fingers and 4000 um in all. About 2,200 um holds the clamp
node under the 5.0 V budget at 1 A, ss_hot; 4000 um holds pad VDD
under 4.5 V at 1 A and 7.0 V at 2 A at ss_hot, where the kit's clamp does not.
L = 0.5 um, the g5v0d10v5 minimum, rated for a 10.5 V drain.
500 um per device because the kit bins stop at 1010 um.
C1, C2: estimated wire loads of the gate comb and drain straps,
twice the 1.8 V array's for its longer buses.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -170 -300 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -170 -250 0 1 {name=l2 lab=GATE}
C {devices/lab_pin.sym} -170 -200 0 1 {name=l3 lab=VSS}
N -200 -300 -170 -300 {lab=VDD}
N -200 -250 -170 -250 {lab=GATE}
N -200 -200 -170 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -250 0 0 {name=M1
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 60 -280 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=GATE}
C {devices/lab_pin.sym} 60 -250 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -250 0 0 {name=M2
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 200 -280 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 160 -250 0 0 {name=l9 lab=GATE}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -250 0 0 {name=M3
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 340 -280 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l13 lab=GATE}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -250 0 0 {name=M4
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 480 -280 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l17 lab=GATE}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=M5
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 620 -280 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l21 lab=GATE}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -250 0 0 {name=M6
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 760 -280 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l25 lab=GATE}
C {devices/lab_pin.sym} 760 -250 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 760 -220 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -250 0 0 {name=M7
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 900 -280 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l29 lab=GATE}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -250 0 0 {name=M8
L=0.5
W=500
nf=25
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
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1000 -250 0 0 {name=l33 lab=GATE}
C {devices/lab_pin.sym} 1040 -250 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1040 -220 0 1 {name=l35 lab=VSS}
C {devices/capa.sym} 40 -120 0 0 {name=C1 m=1 value=100f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l36 lab=GATE}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l37 lab=VSS}
C {devices/capa.sym} 240 -120 0 0 {name=C2 m=1 value=400f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l39 lab=VSS}
