# ============================================================================
# gintrig5v_core.tcl   Magic layout of the Gintrig5v driver, keeper and BFET
# ============================================================================

# Run from build/layout5v with the kit's magicrc. Every cell is written there
# as CELL.mag and CELL.gds. Coordinates are in um.

source [file join [file dirname [info script]] gintrig_procs.tcl]
source [file join [file dirname [info script]] gintrig5v_sizes.tcl]

fresh {gintrig5v_bfet gintrig5v_driver gintrig5v_driver_pmos gintrig5v_driver_nmos gintrig5v_keeper}

# ----------------------------------------------------------------------------
# BFET array
# ----------------------------------------------------------------------------
# One generator call of 200 fingers of 20 um in one guard ring. Strips
# (source and drain, one contact column each) alternate from the left end,
# sources on even strips, so both outer strips are VSS. At L = 0.5 um the
# generator contacts every finger at both ends.

set finger_width  20
set finger_length 0.5
set fingers       200
set pitch         0.79
set straps        53
set strap_pitch   3.0

generate gintrig5v_bfet nfet_g5v0d10v5 [list w $finger_width l $finger_length nf $fingers viagb 100]

set x_first    [expr {-$pitch * $fingers / 2.0}]
set band_end   [expr {-$x_first + 0.25}]
set ring_end   [expr {-$x_first + 0.745}]
set strap_last [expr {$strap_pitch * ($straps - 1) / 2.0}]
set nets       {VSS VDD}

# metal2 bands across the fingers, with via1 from each strip to its net's
set bands [bfet_bands $x_first $pitch $fingers $band_end]

# metal3 straps, VDD up to its port strip and VSS down to the ring
for {set i 0} {$i < $straps} {incr i} {
    set x [expr {-$strap_last + $strap_pitch * $i}]
    set net [lindex $nets [expr {$i % 2}]]
    if {$net eq "VDD"} {
        rect metal3 [expr {$x - 1.2}] -7.45 [expr {$x + 1.2}] 11.3
        rect via3   [expr {$x - 1.0}] 8.8 [expr {$x + 1.0}] 11.1
    } else {
        rect metal3 [expr {$x - 1.2}] -11.6 [expr {$x + 1.2}] 7.45
        rect via3   [expr {$x - 1.0}] -11.4 [expr {$x + 1.0}] -8.8
        rect via2   [expr {$x - 1.0}] -11.45 [expr {$x + 1.0}] -10.82
    }
    strap_to_bands $x $net $bands
}

# guard ring tied to the VSS straps
rect metal1 -$ring_end -11.6 $ring_end -10.67
rect metal2 -$ring_end -11.6 $ring_end -10.67
rect via1   [expr {-$ring_end + 0.25}] -11.45 [expr {$ring_end - 0.25}] -10.82

# gate bars along both ends, joined on the left
set gate_left [expr {$x_first - 2.3}]
set gate_right [expr {-$x_first + 0.105}]
rect metal1 $gate_left 10.16 $gate_right 10.39
rect metal1 $gate_left -10.39 $gate_right -10.16

# ports; the metal4 strips lie over the ends of the fingers
pin VDD  metal4 1 [expr {-$strap_last - 1.3}] 8.6 [expr {$strap_last + 1.3}] 11.3
pin GATE metal1 2 $gate_left -10.39 [expr {$gate_left + 0.5}] 10.39
pin VSS  metal4 3 [expr {-$strap_last - 1.3}] -11.6 [expr {$strap_last + 1.3}] -8.6

finish gintrig5v_bfet

# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------
# The PMOS (10 fingers of 20 um) sits in its n-well ring with the NMOS in
# its own p+ ring below it. Each device is drawn in a subcell because the
# generator always draws at the origin.

set pmos_width   20
set pmos_length  0.5
set pmos_fingers 10
set pmos_pitch   0.79
set well_bottom  -11.485

# The NMOS's p+ ring keeps 0.6 um from the 5 V n-well, which holds the
# 0.76 um that Magic's rules ask from the PMOS's diffusion in the well to a
# p-tap (diff/tap.20 with .17 and .19); the NMOS's n-diffusion sits a
# further 1.1 um inside the ring.
set well_space   0.6
set nmos_ring_y  [expr {$driver_nmos_width / 2.0 + 1.11}]
set nmos_y       [expr {$well_bottom - $well_space - $nmos_ring_y}]

generate gintrig5v_driver_pmos pfet_g5v0d10v5 \
    [list w $pmos_width l $pmos_length nf $pmos_fingers viagt 100]
save gintrig5v_driver_pmos

generate gintrig5v_driver_nmos nfet_g5v0d10v5 \
    [list w $driver_nmos_width l $driver_nmos_length nf 1 viagr 100]
save gintrig5v_driver_nmos

load gintrig5v_driver -silent
place gintrig5v_driver_pmos 0 0 0
place gintrig5v_driver_nmos 0 0 $nmos_y

# PMOS sources on even strips to VDD, drains on odd strips to GATE
driver_strips $pmos_pitch $pmos_fingers -9.7 8.9

# well ring to VDD
rect metal1 -4.845 10.8 4.845 11.45
rect via1   -4.6 10.9 4.6 11.35

# NMOS drain up to the GATE metal2
set half_length [expr {$driver_nmos_length / 2.0}]
set half_width  [expr {$driver_nmos_width / 2.0}]
set drain_x  [expr {-$half_length - 0.145}]
set source_x [expr {-$drain_x}]
set ring_x   [nmos5v_ring_x $driver_nmos_length]
drain_to_metal2 $drain_x $nmos_y -9.7

# NMOS source to the right side of its ring
rect metal1 $source_x [expr {$nmos_y - 0.115}] $ring_x [expr {$nmos_y + 0.115}]

# DET: both PMOS gate bars and the NMOS gate, tied on the left
set gate_pad_x [expr {$half_length - 0.02}]
set gate_pad_y [expr {$nmos_y + $half_width + 0.16}]
rect metal1 -6.5 10.205 4.085 10.435
rect metal1 -6.5 -10.435 4.085 -10.205
rect metal1 -6.5 $gate_pad_y [expr {-$gate_pad_x}] [expr {$gate_pad_y + 0.23}]

# ports
pin VDD  metal2 1 -4.9 0.6 4.9 11.45
pin DET  metal1 2 -6.5 $gate_pad_y -6.1 10.435
pin GATE metal2 3 -4.9 -9.9 4.9 -0.6
ring_pin VSS 4 $ring_x $nmos_y

finish gintrig5v_driver

# ----------------------------------------------------------------------------
# Keeper
# ----------------------------------------------------------------------------
# Gate on VDD, drain on GATE and source on VSS, in its own p+ ring.

set keeper_width  0.42
set keeper_length 20

generate gintrig5v_keeper nfet_g5v0d10v5 [list w $keeper_width l $keeper_length nf 1 viagr 100]

set half_length [expr {$keeper_length / 2.0}]
set half_width  [expr {$keeper_width / 2.0}]
set drain_x  [expr {-$half_length - 0.145}]
set source_x [expr {-$drain_x}]
set ring_x   [nmos5v_ring_x $keeper_length]
set gate_pad_x [expr {$half_length - 0.02}]
set gate_pad_y [expr {$half_width + 0.16}]
rect metal1 $source_x -0.115 $ring_x 0.115

pin VDD  metal1 1 [expr {-$gate_pad_x}] $gate_pad_y $gate_pad_x [expr {$gate_pad_y + 0.23}]
pin GATE metal1 2 [expr {$drain_x - 0.115}] [expr {-$half_width}] [expr {$drain_x + 0.115}] $half_width
ring_pin VSS 3 $ring_x 0

finish gintrig5v_keeper

quit -noprompt
