v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* macro_symbols.sch   both clamp macros placed on their rails
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {gintrig.sym} 0 0 0 0 {name=xclamp18}
C {gintrig5v.sym} 300 0 0 0 {name=xclamp50}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=VDD18}
C {devices/lab_pin.sym} -80 10 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l3 lab=VDD50}
C {devices/lab_pin.sym} 220 10 0 0 {name=l4 lab=VSS}
