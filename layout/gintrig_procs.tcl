# ============================================================================
# gintrig_procs.tcl   drawing procedures shared by the layout scripts
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
}

# Load a cell and draw one device of the kit's generator into it, at the
# origin, with params over the device's defaults.
proc generate {cell device params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
}

# Place a saved cell with its origin at (x, y) um.
proc place {cell orientation x y} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# Magic's load reads a saved cell back and the generators paint over it, so
# a script removes the cells of an earlier run before it draws them again.
proc fresh {cells} {
    foreach cell $cells {
        file delete $cell.mag $cell.gds
    }
}

# Metal1 and via1 on the driver PMOS's strips, centred on the cell: sources
# on even strips from 0.8 um up to VDD, drains on odd strips from low up to
# GATE, each run length um long.
proc driver_strips {pitch fingers low length} {
    set x_first [expr {-$pitch * $fingers / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x_first + $pitch * $k}]
        set y0 [expr {$k % 2 == 0 ? 0.8 : $low}]
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.05}] [expr {$x + 0.13}] [expr {$y0 + $length + 0.05}]
        rect via1   [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + $length}]
    }
}

# Metal1, via1 and metal2 on an NMOS drain contact at (x, y), the metal2
# rising to top.
proc drain_to_metal2 {x y top} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] $top
}

# A port on the metal1 of a device's guard ring, labelled in a 0.23 um
# square centred at (x, y).
proc ring_pin {name index x y} {
    box values [expr {$x - 0.115}]um [expr {$y - 0.115}]um [expr {$x + 0.115}]um [expr {$y + 0.115}]um
    label $name c metal1
    port make $index
}

# Ends of a res_high_po segment of length l, in um from its centre. The
# generator draws each body 0.16 um shorter than l, and the contact pads and
# their vias follow the body's end. Sets body_end, pad_inner, pad_outer,
# via_low and via_high in the caller.
proc resistor_ends {segment_length} {
    upvar body_end body_end pad_inner pad_inner pad_outer pad_outer via_low via_low via_high via_high
    set body_end  [expr {($segment_length - 0.16) / 2.0}]
    set pad_inner [expr {$body_end + 0.025}]
    set pad_outer [expr {$body_end + 2.13}]
    set via_low   [expr {$body_end + 0.745}]
    set via_high  [expr {$body_end + 1.345}]
}

# Metal2 bands across a BFET array, VSS and VDD in turn from the bottom, 2 um
# high at a 2.5 um pitch from y = -9.75 um, with metal1 and via1 from each
# source and drain strip to every band of its own net (sources, VSS, on even
# strips). Returns the bands as {y0 y1 net}. Other strip arrays, such as a
# diode's taps and stripes, give their own two nets (the first on even
# strips), band count and lowest band.
proc bfet_bands {x_first pitch fingers band_end {nets {VSS VDD}} {count 8} {y_first -9.75}} {
    set bands {}
    for {set j 0} {$j < $count} {incr j} {
        set y0 [expr {$y_first + 2.5 * $j}]
        lappend bands [list $y0 [expr {$y0 + 2.0}] [lindex $nets [expr {$j % 2}]]]
        rect metal2 -$band_end $y0 $band_end [expr {$y0 + 2.0}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x_first + $pitch * $k}]
        set net [lindex $nets [expr {$k % 2}]]
        foreach band $bands {
            lassign $band y0 y1 band_net
            if {$band_net ne $net} continue
            rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.15}] [expr {$x + 0.13}] [expr {$y1 - 0.15}]
            rect via1   [expr {$x - 0.13}] [expr {$y0 + 0.20}] [expr {$x + 0.13}] [expr {$y1 - 0.20}]
        }
    }
    return $bands
}

# via2 from a metal3 strap at x to every band of its net, half um each side
# of the strap's centre (1 um on the 2.4 um straps of the BFET arrays)
proc strap_to_bands {x net bands {half 1.0}} {
    foreach band $bands {
        lassign $band y0 y1 band_net
        if {$band_net ne $net} continue
        rect via2 [expr {$x - $half}] [expr {$y0 + 0.15}] [expr {$x + $half}] [expr {$y1 - 0.15}]
    }
}

# The supply plates over a BFET array: VDD from 0.6 um up to top and VSS
# from bottom up to -0.6 um, each a metal4 plate plate_x um each side with
# metal5 above it from top_gap and via4 between. Each plate takes every
# metal3 strap of its own net through via3 along the half that it covers:
# the straps lie at strap_pitch about the centre, VSS first, and the via3
# runs from 0.8 um up to via_top (VDD) and from via_bottom up to -0.8 um
# (VSS).
proc supply_plates {plate_x top bottom top_gap straps strap_pitch via_top via_bottom} {
    set plate_gap 0.6
    rect metal4 -$plate_x $plate_gap $plate_x $top
    rect metal4 -$plate_x $bottom $plate_x -$plate_gap

    set strap_last [expr {$strap_pitch * ($straps - 1) / 2.0}]
    for {set strap 0} {$strap < $straps} {incr strap} {
        set x [expr {-$strap_last + $strap_pitch * $strap}]
        if {$strap % 2} {
            rect via3 [expr {$x - 1.0}] 0.8 [expr {$x + 1.0}] $via_top
        } else {
            rect via3 [expr {$x - 1.0}] $via_bottom [expr {$x + 1.0}] -0.8
        }
    }

    rect metal5 -$plate_x $top_gap $plate_x $top
    rect metal5 -$plate_x $bottom $plate_x -$top_gap
    rect via4 [expr {-$plate_x + 0.4}] [expr {$top_gap + 0.4}] [expr {$plate_x - 0.4}] [expr {$top - 0.4}]
    rect via4 [expr {-$plate_x + 0.4}] [expr {$bottom + 0.4}] [expr {$plate_x - 0.4}] [expr {-$top_gap - 0.4}]
}

# The macro's pins: the VDD plate from top_gap up to top and the VSS plate
# from bottom up to -top_gap, both on metal5 and plate_x um each side.
proc plate_pins {plate_x top_gap top bottom} {
    box values -${plate_x}um ${top_gap}um ${plate_x}um ${top}um
    label VDD c metal5
    port make 1
    port class inout
    port use power
    box values -${plate_x}um ${bottom}um ${plate_x}um -${top_gap}um
    label VSS c metal5
    port make 2
    port class inout
    port use ground
}

# Centre of the metal1 of the guard ring that the kit's generator draws
# around a one-finger g5v0d10v5 NMOS of gate length l, from the device's
# centre along its length.
proc nmos5v_ring_x {length} {
    expr {$length / 2.0 + 0.815}
}
