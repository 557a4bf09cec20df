* The cells of bench vftlp_1a
* gintrig, extracted by Magic
.subckt gintrig VDD VSS
R0 VDD VSS 1k
.ends
