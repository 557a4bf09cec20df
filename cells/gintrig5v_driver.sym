v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* gintrig5v_driver.sym   5 V driver symbol, written by generate.py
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
B 4 -60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
T {VDD} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=DET dir=in}
T {DET} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=GATE dir=out}
T {GATE} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 60 -75 0 0 0.2 0.2 {}
