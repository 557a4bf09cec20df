v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig.sym   Gintrig macro symbol, written by generate.py
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path gintrig.spice])"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VDD dir=inout}
T {VDD} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
T {VSS} -55 4 0 0 0.2 0.2 {}
T {@symname} -55 -55 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
