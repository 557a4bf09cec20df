v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig_detector.sch   RC transient detector, 200 ns
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {R1-R4: 4 x res_high_po 1.41 x 107.35 um, 25 kohm each (tt, 27 C),
100 kohm in all. Poly over field oxide collects no substrate carriers.
1.41 um is the narrowest width that the kit draws at or above the
first cut's 1 um, so the chain keeps its matching.} 0 -420 0 0 0.3 0.3 {}
T {C1, C2: 2 x cap_mim_m3_1 22.2 x 22.2 um, 2.0 pF in all.
Bottom plate on VSS, so its substrate load sits on the rail.} 420 -420 0 0 0.3 0.3 {}
T {DET wire to the driver, estimated} 420 -120 0 0 0.3 0.3 {}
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
L=107.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -280 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 -250 0 0 {name=R2
L=107.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 160 -220 0 1 {name=l8 lab=n2}
C {devices/lab_pin.sym} 140 -250 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 -250 0 0 {name=R3
L=107.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l10 lab=n2}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l11 lab=n3}
C {devices/lab_pin.sym} 240 -250 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 -250 0 0 {name=R4
L=107.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l13 lab=n3}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l14 lab=DET}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -250 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l16 lab=DET}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -250 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -280 0 1 {name=l18 lab=DET}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l19 lab=VSS}
C {devices/capa.sym} 480 -60 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l20 lab=DET}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l21 lab=VSS}
