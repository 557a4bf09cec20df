* gintrig_pad, extracted by Magic
.subckt gintrig_pad PAD VDD VSS
X0 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=80.9 area=18
X1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=80.9 area=18
Cw0 PAD VDD 5.294e-13
Cw1 PAD VSS 7.2363e-13
.ends
