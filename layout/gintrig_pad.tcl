# ============================================================================
# gintrig_pad.tcl   Magic layout of the dual-diode pad cell and its LEF
# ============================================================================

# Run from build/layout_pad with the kit's magicrc. Each diode is drawn in a
# subcell of its own, gintrig_pad_upper and gintrig_pad_lower, and the top
# cell gintrig_pad places them side by side. Coordinates are in um.

source [file join [file dirname [info script]] gintrig_procs.tcl]
source [file join [file dirname [info script]] gintrig_pad_sizes.tcl]

fresh {gintrig_pad gintrig_pad_upper gintrig_pad_lower}
file delete gintrig_pad.lef

# ----------------------------------------------------------------------------
# Diode arrays
# ----------------------------------------------------------------------------
# With doverlap the generator puts one 0.17 um tap strip between stripes,
# 0.34 um from each, so taps and stripes alternate at half the stripe pitch
# from the tap column at the left end of the ring. The generator gives the
# taps li only, so mcon and metal1 are added along each. Metal2 bands run
# across the array, tap net and PAD in turn, and metal3 straps at a 3 um
# pitch cross them, as over the BFET arrays. The straps are 1.2 um wide, half
# the BFET's, because the wiring between PAD and the supplies loads every
# signal: at 2.4 um they added about 0.1 pF.

proc stripe_pitch {width} {
    expr {$width + 0.85}
}

# Draw one diode into cell, centred on the origin, and return its straps as
# {x net top}.
proc diode_array {cell device width length stripes tap_net} {
    generate $cell $device [list w $width l $length nx $stripes doverlap 1]

    # The generator leaves a FIXED_BBOX of its last ring pass, which would
    # set the placed cell's bounds, so it is removed.
    property FIXED_BBOX ""

    set pitch   [stripe_pitch $width]
    set x_first [expr {-$pitch * $stripes / 2.0}]
    set half    [expr {$length / 2.0}]

    # tap contacts
    for {set k 0} {$k <= $stripes} {incr k} {
        set x [expr {$x_first + $pitch * $k}]
        rect mcon   [expr {$x - 0.085}] [expr {-$half + 0.1}]  [expr {$x + 0.085}] [expr {$half - 0.1}]
        rect metal1 [expr {$x - 0.13}]  [expr {-$half + 0.04}] [expr {$x + 0.13}]  [expr {$half - 0.04}]
    }

    # metal2 bands
    set count    [expr {int($length / 2.5)}]
    set y_first  [expr {-(2.5 * $count - 0.5) / 2.0}]
    set band_end [expr {-$x_first + 0.25}]
    set bands [bfet_bands $x_first [expr {$pitch / 2.0}] [expr {2 * $stripes}] $band_end \
                   [list $tap_net PAD] $count $y_first]

    # metal3 straps
    set nets       [list PAD $tap_net]
    set straps     [expr {int(($band_end - 1.2) / 1.5) + 1}]
    set strap_last [expr {1.5 * ($straps - 1)}]
    set result {}
    for {set i 0} {$i < $straps} {incr i} {
        set x   [expr {-$strap_last + 3.0 * $i}]
        set net [lindex $nets [expr {$i % 2}]]
        rect metal3 [expr {$x - 0.6}] $y_first [expr {$x + 0.6}] [expr {-$y_first}]
        strap_to_bands $x $net $bands 0.4
        lappend result [list $x $net [expr {-$y_first}]]
    }
    return $result
}

# upper diode, VDD on its n+ taps
set upper_straps [diode_array gintrig_pad_upper diode_pd2nw_05v5 \
                      $upper_width $upper_length $upper_stripes VDD]

# The outer p+ guard ring (VSS) lies 0.69 um outside the tap ring. It gets
# mcon along its sides and ends and a metal1 ring over them.
set upper_taps  [expr {[stripe_pitch $upper_width] * $upper_stripes / 2.0}]
set upper_guard [expr {$upper_taps + 0.69}]
set upper_half  [expr {$upper_length / 2.0}]
set guard_row   [expr {$upper_half + 1.115}]

foreach side {-1 1} {
    set x [expr {$side * $upper_guard}]
    set y [expr {$side * $guard_row}]
    rect mcon   [expr {$x - 0.085}] [expr {-$upper_half - 0.6}] [expr {$x + 0.085}] [expr {$upper_half + 0.6}]
    rect mcon   [expr {-$upper_taps - 0.2}] [expr {$y - 0.085}] [expr {$upper_taps + 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {-$guard_row - 0.115}] [expr {$x + 0.115}] [expr {$guard_row + 0.115}]
    rect metal1 [expr {-$upper_guard - 0.115}] [expr {$y - 0.115}] [expr {$upper_guard + 0.115}] [expr {$y + 0.115}]
}

save gintrig_pad_upper

# lower diode, VSS on its p+ taps and ring
set lower_straps [diode_array gintrig_pad_lower diode_pw2nd_05v5 \
                      $lower_width $lower_length $lower_stripes VSS]
set lower_taps [expr {[stripe_pitch $lower_width] * $lower_stripes / 2.0}]
set lower_half [expr {$lower_length / 2.0}]

save gintrig_pad_lower

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The upper diode stands on the left, its guard ring 1 um from the lower
# diode's left tap column, with the origin midway. A metal1 bridge over the
# gap ties the guard ring's metal1 to that of the lower diode's VSS taps.

set upper_x [expr {-$upper_guard - 0.5}]
set lower_x [expr {$lower_taps + 0.5}]

load gintrig_pad -silent
place gintrig_pad_upper 0 $upper_x 0
place gintrig_pad_lower 0 $lower_x 0

set bridge_half [expr {min($upper_half, $lower_half) - 0.04}]
rect metal1 -0.615 -$bridge_half 0.63 $bridge_half

# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------
# PAD over the upper half of both diodes, VDD over the lower half of the
# upper diode and VSS over the lower half of the lower one, each a metal5
# plate. Every strap reaches its own net's plate through via3, a metal4 strip
# over the strap along the half that the plate covers, and via4. Metal4 is
# kept to these strips, because whole metal4 plates over the straps of the
# other net added about 0.08 pF to PAD. VDD and VSS part midway between the
# two diodes' nearest straps.

set plate_left   [expr {$upper_x - $upper_guard}]
set plate_right  [expr {$lower_x + $lower_taps}]
set plate_top    [expr {max($guard_row, $lower_half + 0.425)}]
set plate_gap    0.6
set top_gap      1.4
set upper_edge   [expr {$upper_x + [lindex $upper_straps end 0] + 1.2}]
set lower_edge   [expr {$lower_x + [lindex $lower_straps 0 0] - 1.2}]
set split        [expr {($upper_edge + $lower_edge) / 2.0}]

foreach {origin straps} [list $upper_x $upper_straps $lower_x $lower_straps] {
    foreach strap $straps {
        lassign $strap x net top
        set x [expr {$origin + $x}]
        if {$net eq "PAD"} {
            rect metal4 [expr {$x - 1.2}] $plate_gap [expr {$x + 1.2}] $plate_top
            rect via3   [expr {$x - 0.4}] 0.8 [expr {$x + 0.4}] [expr {$top - 0.2}]
            rect via4   [expr {$x - 0.8}] [expr {$top_gap + 0.4}] [expr {$x + 0.8}] [expr {$plate_top - 0.4}]
        } else {
            rect metal4 [expr {$x - 1.2}] -$plate_top [expr {$x + 1.2}] -$plate_gap
            rect via3   [expr {$x - 0.4}] [expr {-$top + 0.2}] [expr {$x + 0.4}] -0.8
            rect via4   [expr {$x - 0.8}] [expr {-$plate_top + 0.4}] [expr {$x + 0.8}] [expr {-$top_gap - 0.4}]
        }
    }
}

set pad_plate [list $plate_left $top_gap $plate_right $plate_top]
set vdd_plate [list $plate_left -$plate_top [expr {$split - 0.8}] -$top_gap]
set vss_plate [list [expr {$split + 0.8}] -$plate_top $plate_right -$top_gap]

foreach plate [list $pad_plate $vdd_plate $vss_plate] {
    rect metal5 {*}$plate
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

foreach {name index use plate} [list PAD 1 signal $pad_plate VDD 2 power $vdd_plate VSS 3 ground $vss_plate] {
    pin $name metal5 $index {*}$plate
    port class inout
    port use $use
}

finish gintrig_pad

# ----------------------------------------------------------------------------
# LEF abstract
# ----------------------------------------------------------------------------
# Everything but the three plates is written as obstruction.

lef write gintrig_pad -hide -toplayer

quit -noprompt
