v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig_pad.sym   dual-diode pad cell symbol, written by generate.py
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PAD dir=inout}
T {PAD} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.2 0.2 {}
T {@symname} -55 -65 0 0 0.25 0.25 {}
T {@name} 60 -65 0 0 0.2 0.2 {}
