* The cells of bench vftlp_1a
* gintrig
.subckt gintrig VDD VSS
xkeep VDD GATE VSS gintrig_keeper
.ends
