v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig_pad.sch   dual-diode ESD cell of a signal pad
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {D1: diode_pd2nw_05v5, PAD to VDD, 28 stripes of 0.45 x 40 um
(504 um2). pad_pd_1a at ss_cold bounds it from below: 22 stripes
read 1.99 V against 2.0 V in the sizing sweep, and 28 leave about
0.08 V. Narrow stripes give the least capacitance for the row,
because the contacts and the well set r_diode per stripe.} 100 -330 0 0 0.3 0.3 {}
T {D2: diode_pw2nd_05v5, VSS to PAD, 34 stripes of 0.45 x 40 um
(612 um2). pad_ns_1a at ss_cold bounds it from below: the p-well
across the 0.34 um gap to its taps sets r_diode, 31 stripes read
1.96 V in the sweep, and 34 leave about 0.1 V. Each stripe adds
about 20 fF to PAD, so none is added beyond that.} 100 -170 0 0 0.3 0.3 {}
T {rs_int=0 on every stripe: the kit's picoohm default stops a
transient with 'timestep too small'. The series resistance of
each diode is computed from the drawing and carried by the
benches as r_diode.} 100 -40 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -200 -250 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -170 -300 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} -170 -250 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -170 -200 0 1 {name=l3 lab=VSS}
N -200 -300 -170 -300 {lab=PAD}
N -200 -250 -170 -250 {lab=VDD}
N -200 -200 -170 -200 {lab=VSS}
C {sky130_fd_pr/diode.sym} 40 -250 0 0 {name=D1[28:1]
model=diode_pd2nw_05v5
area=18
perim=80.9
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -280 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 40 -220 0 1 {name=l5 lab=PAD}
C {sky130_fd_pr/diode.sym} 40 -110 0 0 {name=D2[34:1]
model=diode_pw2nd_05v5
area=18
perim=80.9
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -140 0 1 {name=l6 lab=PAD}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l7 lab=VSS}
