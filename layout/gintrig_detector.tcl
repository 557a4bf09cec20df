# ============================================================================
# gintrig_detector.tcl   Magic layout of the RC detector
# ============================================================================

# Run from build/layout with the kit's magicrc. Coordinates are in um, with
# the resistor centred on the origin.

source [file join [file dirname [info script]] gintrig_procs.tcl]

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# 53.07 um keeps the 100.0 kohm of four 107.35 um segments at tt, because
# the kit's model adds about 278 ohm of head resistance to every segment.

set segment_length 53.07
set segments       8
set segment_pitch  1.89
set pad_half_width 0.655
set ring_x         -7.885
set cap_size       22.2
set cap_gap        3.0
set cap_half_span  12.03
set cap_via_offset 11.07

# The pads, the ring and the cell's edge follow the body's end.
resistor_ends $segment_length
set ring_top  [expr {$body_end + 2.58}]
set edge_y    [expr {$body_end + 2.99}]

# ----------------------------------------------------------------------------
# MIM unit
# ----------------------------------------------------------------------------
# The generator always draws at the origin, so the unit is a subcell. Its
# bottom-plate contact strip (via3 and metal4) lies along its +x side.

generate gintrig_detector_mim cap_mim_m3_1 [list w $cap_size l $cap_size]
save gintrig_detector_mim

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# Eight segments in one p+ ring, with metal1 over every side of the ring.

generate gintrig_detector res_high_po_1p41 \
    [list l $segment_length nx $segments viagb 90 viagt 90 viagl 90 viagr 90]

proc segment_x {k} {
    global segments segment_pitch
    return [expr {$segment_pitch * ($k - ($segments - 1) / 2.0)}]
}

# series jumpers: top ends of 0-1, 2-3, 4-5, 6-7 and bottom ends of 1-2,
# 3-4, 5-6, so both ends of the chain are at the bottom
for {set k 0} {$k < $segments - 1} {incr k} {
    set x1 [expr {[segment_x $k] - $pad_half_width}]
    set x2 [expr {[segment_x [expr {$k + 1}]] + $pad_half_width}]
    if {$k % 2 == 0} {
        rect metal1 $x1 $pad_inner $x2 $pad_outer
    } else {
        rect metal1 $x1 -$pad_outer $x2 -$pad_inner
    }
}

# ----------------------------------------------------------------------------
# MIM pair over the resistor
# ----------------------------------------------------------------------------
# Both units are turned so that their plates run along the resistor, with
# the contact strips at the outer ends and the gap between them free.

set cap_y [expr {$cap_half_span + $cap_gap / 2.0}]
getcell gintrig_detector_mim 90  child 0 0 parent 0um -${cap_y}um
getcell gintrig_detector_mim 270 child 0 0 parent 0um ${cap_y}um

# top plates joined across the gap, down to DET on metal2
set det_x [segment_x [expr {$segments - 1}]]
rect metal4 4.4 -1.995 6.0 1.995
rect metal3 5.4 -0.3 7.4 0.3
rect via3   5.5 -0.2 5.9 0.2
rect via2   [expr {$det_x - 0.2}] -0.2 [expr {$det_x + 0.2}] 0.2
rect metal2 [expr {$det_x - 0.3}] -$edge_y [expr {$det_x + 0.3}] 0.3

# The bottom plates drop through via2, between each plate and its contact
# strip, onto a metal2 strip over the ring's left side. The strip meets the
# ring at the middle.
set via_y [expr {$cap_y + $cap_via_offset}]
rect metal2 [expr {$ring_x - 0.3}] [expr {-$via_y - 0.4}] [expr {$ring_x + 0.3}] [expr {$via_y + 0.4}]
foreach y [list -$via_y $via_y] {
    rect via2 [expr {$ring_x - 0.2}] [expr {$y - 0.3}] [expr {$ring_x + 0.2}] [expr {$y + 0.3}]
}
rect metal1 [expr {$ring_x - 0.3}] -0.5 [expr {$ring_x + 0.3}] 0.5
rect via1   [expr {$ring_x - 0.2}] -0.4 [expr {$ring_x + 0.2}] 0.4

# ends of the chain, VDD on metal2 down to the bottom edge
set vdd_x [segment_x 0]
rect metal2 [expr {$vdd_x - 0.3}] -$edge_y [expr {$vdd_x + 0.3}] [expr {0.1 - $via_low}]
foreach x [list $vdd_x $det_x] {
    rect via1 [expr {$x - 0.2}] -$via_high [expr {$x + 0.2}] -$via_low
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set pin_top [expr {1.0 - $edge_y}]
pin VDD metal2 1 [expr {$vdd_x - 0.3}] -$edge_y [expr {$vdd_x + 0.3}] $pin_top
pin DET metal2 2 [expr {$det_x - 0.3}] -$edge_y [expr {$det_x + 0.3}] $pin_top
pin VSS metal1 3 -1.0 -$edge_y 1.0 -$ring_top

finish gintrig_detector

quit -noprompt
