# ============================================================================
# gintrig_core.tcl   Magic layout of the driver, keeper and BFET array
# ============================================================================

# Run from build/layout with the kit's magicrc. Every cell is written there
# as CELL.mag and CELL.gds. Coordinates are in um.

source [file join [file dirname [info script]] gintrig_procs.tcl]

# ----------------------------------------------------------------------------
# BFET array
# ----------------------------------------------------------------------------
# One generator call of 180 fingers of 20 um in one guard ring. Strips
# (source and drain, one contact column each) alternate from the left end,
# sources on even strips, so both outer strips are VSS.

set finger_width  20
set finger_length 0.18
set fingers       180
set pitch         0.48

generate gintrig_bfet nfet_01v8 [list w $finger_width l $finger_length nf $fingers viagb 100]

set x_first [expr {-$pitch * $fingers / 2.0}]
set x_last  [expr {-$x_first}]
set nets    {VSS VDD}

# metal2 bands across the fingers, with via1 from each strip to its net's
set bands [bfet_bands $x_first $pitch $fingers 43.45]

# metal3 straps, VDD up to the top rail and VSS down to the bottom one
for {set i 0} {$i < 29} {incr i} {
    set x [expr {-42.0 + 3.0 * $i}]
    set net [lindex $nets [expr {$i % 2}]]
    if {$net eq "VDD"} {
        rect metal3 [expr {$x - 1.2}] -7.45 [expr {$x + 1.2}] 13.6
        rect via3   [expr {$x - 1.0}] 10.95 [expr {$x + 1.0}] 13.45
    } else {
        rect metal3 [expr {$x - 1.2}] -13.6 [expr {$x + 1.2}] 7.45
        rect via3   [expr {$x - 1.0}] -13.45 [expr {$x + 1.0}] -10.95
        rect via2   [expr {$x - 1.0}] -11.45 [expr {$x + 1.0}] -10.82
    }
    strap_to_bands $x $net $bands
}

# guard ring tied to the VSS straps
rect metal1 -43.745 -11.6 43.745 -10.67
rect metal2 -43.745 -11.6 43.745 -10.67
rect via1   -43.5 -11.45 43.5 -10.82

# gate combs: the generator contacts odd fingers at the top end and even
# fingers at the bottom end, so both bars are needed
rect metal1 -45.3 10.16 43.105 10.39
rect metal1 -45.3 -10.39 43.105 -10.16

# ports
pin VDD  metal4 1 -43.6 10.8 43.6 13.8
pin GATE metal1 2 -45.3 -10.39 -44.8 10.39
pin VSS  metal4 3 -43.6 -13.8 43.6 -10.8

finish gintrig_bfet

# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------
# The PMOS (20 fingers of 10 um) sits in its n-well ring with the NMOS in
# its own p+ ring below it. Each device is drawn in a subcell because the
# generator always draws at the origin.

set pmos_width    10
set pmos_length   0.25
set pmos_fingers  20
set pmos_pitch    0.54
set nmos_length   8
set nmos_y        -9.0

generate gintrig_driver_pmos pfet_01v8 \
    [list w $pmos_width l $pmos_length nf $pmos_fingers viagt 100]
save gintrig_driver_pmos

generate gintrig_driver_nmos nfet_01v8 [list w 0.42 l $nmos_length nf 1 viagr 100]
save gintrig_driver_nmos

load gintrig_driver -silent
place gintrig_driver_pmos 0 0 0
place gintrig_driver_nmos 0 0 $nmos_y

# PMOS sources on even strips to VDD, drains on odd strips to GATE
driver_strips $pmos_pitch $pmos_fingers -4.2 3.4

# well ring to VDD
rect metal1 -5.945 5.715 5.945 6.45
rect via1   -5.7 5.85 5.7 6.3

# NMOS drain to GATE on metal2
set drain_x [expr {-$nmos_length / 2.0 - 0.145}]
set source_x [expr {-$drain_x}]
drain_to_metal2 $drain_x $nmos_y -4.4

# NMOS source to the right side of its ring
set ring_x [expr {$nmos_length / 2.0 + 0.715}]
rect metal1 $source_x [expr {$nmos_y - 0.115}] $ring_x [expr {$nmos_y + 0.115}]

# DET: both PMOS gate combs and the NMOS gate, tied on the left
set gate_pad [expr {$nmos_length / 2.0 - 0.02}]
rect metal1 -6.9 5.205 5.275 5.435
rect metal1 -6.9 -5.435 5.275 -5.205
rect metal1 -6.9 [expr {$nmos_y + 0.37}] [expr {-$gate_pad}] [expr {$nmos_y + 0.6}]

# ports
pin VDD  metal2 1 -5.9 0.6 5.9 6.45
pin DET  metal1 2 -6.9 [expr {$nmos_y + 0.37}] -6.5 5.435
pin GATE metal2 3 -5.6 -4.4 5.6 -0.6
ring_pin VSS 4 $ring_x $nmos_y

finish gintrig_driver

# ----------------------------------------------------------------------------
# Keeper
# ----------------------------------------------------------------------------
# Gate on VDD, drain on GATE and source on VSS, in its own p+ ring.

set keeper_length 15

generate gintrig_keeper nfet_01v8 [list w 0.42 l $keeper_length nf 1 viagr 100]

set drain_x [expr {-$keeper_length / 2.0 - 0.145}]
set source_x [expr {-$drain_x}]
set gate_pad [expr {$keeper_length / 2.0 - 0.02}]
set ring_x [expr {$keeper_length / 2.0 + 0.715}]
rect metal1 $source_x -0.115 $ring_x 0.115

pin VDD  metal1 1 [expr {-$gate_pad}] 0.37 $gate_pad 0.6
pin GATE metal1 2 [expr {$drain_x - 0.115}] -0.21 [expr {$drain_x + 0.115}] 0.21
ring_pin VSS 3 $ring_x 0

finish gintrig_keeper

quit -noprompt
