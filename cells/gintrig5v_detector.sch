v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig5v_detector.sch   RC transient detector of the 5 V clamp, 200 ns
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {R1-R8: 8 x res_high_po 1.41 x 53.07 um, 12.5 kohm each (tt, 27 C),
100 kohm in all, the 1.8 V detector's chain. res_high_po is poly
over field oxide, with no rating across its body, and collects no
substrate carriers.} 0 -460 0 0 0.3 0.3 {}
T {M1: nfet_g5v0d10v5 85 / 8 um in 10 fingers, used as a capacitor: gate on
DET; source, drain and body on VSS. 680 um2 of 5 V gate gives 2.0 pF
in inversion (2.9 fF/um2 with its edges) and about 1.2 pF at 0 V.
The 5 V oxide takes the 5.5 V supply, where the MIM is rated to
5.0 V. L = 8 um keeps the channel's own RC under 1 ns.} 820 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/opin.sym} -200 -250 0 0 {name=p2 lab=DET}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -170 -300 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -170 -250 0 0 {name=l2 lab=DET}
C {devices/lab_pin.sym} -170 -200 0 1 {name=l3 lab=VSS}
N -200 -300 -170 -300 {lab=VDD}
N -200 -250 -170 -250 {lab=DET}
N -200 -200 -170 -200 {lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 -250 0 0 {name=R1
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -280 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 -250 0 0 {name=R2
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 160 -220 0 1 {name=l8 lab=n2}
C {devices/lab_pin.sym} 140 -250 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 -250 0 0 {name=R3
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l10 lab=n2}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l11 lab=n3}
C {devices/lab_pin.sym} 240 -250 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 -250 0 0 {name=R4
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l13 lab=n3}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l14 lab=n4}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 -250 0 0 {name=R5
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l16 lab=n4}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l17 lab=n5}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -250 0 0 {name=R6
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l19 lab=n5}
C {devices/lab_pin.sym} 560 -220 0 1 {name=l20 lab=n6}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 660 -250 0 0 {name=R7
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l22 lab=n6}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l23 lab=n7}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -250 0 0 {name=R8
L=53.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -280 0 1 {name=l25 lab=n7}
C {devices/lab_pin.sym} 760 -220 0 1 {name=l26 lab=DET}
C {devices/lab_pin.sym} 740 -250 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -250 0 0 {name=M1
L=8
W=85
nf=10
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
C {devices/lab_pin.sym} 920 -280 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l41 lab=DET}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l43 lab=VSS}
