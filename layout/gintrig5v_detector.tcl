# ============================================================================
# gintrig5v_detector.tcl   Magic layout of the Gintrig5v RC detector
# ============================================================================

# Run from build/layout5v with the kit's magicrc. Coordinates are in um. The
# resistor is turned so that its segments run along x, with its centre on
# the origin, and the MOS capacitor lies end to end with it on the right.

source [file join [file dirname [info script]] gintrig_procs.tcl]

fresh {gintrig5v_detector gintrig5v_detector_resistor gintrig5v_detector_cap}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# 53.07 um per segment, as in the 1.8 V detector, keeps the chain at
# 100.0 kohm at tt with the kit's head resistance on every segment.

set segment_length 53.07
set segments       8
set segment_pitch  1.89
set pad_half_width 0.655

set cap_finger_width  8.5
set cap_length        8
set cap_fingers       10
set cap_pitch         8.29
set cap_half_width    42.45
set cap_half_height   5.39
set cap_gap           1.0

# The pads and the ring follow the body's end.
resistor_ends $segment_length

# ring edges, at the chain's end and along the long sides
set ring_edge  [expr {$body_end + 2.935}]
set ring_metal [expr {$body_end + 2.61}]
set ring_side  8.095
set side_metal 7.77
set edge_y     -8.6

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# Eight segments in one p+ ring, drawn upright as in the 1.8 V detector and
# turned when placed. Jumpers join the top ends of 0-1, 2-3, 4-5, 6-7 and
# the bottom ends of 1-2, 3-4, 5-6, so both ends of the chain are at the
# bottom.

proc segment_x {k} {
    global segments segment_pitch
    return [expr {$segment_pitch * ($k - ($segments - 1) / 2.0)}]
}

generate gintrig5v_detector_resistor res_high_po_1p41 \
    [list l $segment_length nx $segments viagb 90 viagt 90 viagl 90 viagr 90]

for {set k 0} {$k < $segments - 1} {incr k} {
    set x1 [expr {[segment_x $k] - $pad_half_width}]
    set x2 [expr {[segment_x [expr {$k + 1}]] + $pad_half_width}]
    if {$k % 2 == 0} {
        rect metal1 $x1 $pad_inner $x2 $pad_outer
    } else {
        rect metal1 $x1 -$pad_outer $x2 -$pad_inner
    }
}
save gintrig5v_detector_resistor

# ----------------------------------------------------------------------------
# MOS capacitor
# ----------------------------------------------------------------------------
# Ten fingers of 8.5 x 8 um in their own p+ ring. Gate contacts are on the
# bottom side only, where a metal1 bar joins them. The ring carries metal1
# on its top side alone, because DET crosses its bottom and left sides on
# metal1 and the generator's contacts clash at a corner where two metal
# sides meet. Every source and drain strip rises to the top side.

generate gintrig5v_detector_cap nfet_g5v0d10v5 \
    [list w $cap_finger_width l $cap_length nf $cap_fingers topc 0 botc 1 \
          viagt 100 viagr 0 viagl 0 viagb 0]

set gate_bar_low  -4.485
set gate_bar_high -4.255
set gate_bar_end  [expr {$cap_pitch * $cap_fingers / 2.0 - 0.155}]
set cap_ring_low  4.945
set cap_ring_high 5.175
rect metal1 -$gate_bar_end $gate_bar_low $gate_bar_end $gate_bar_high

for {set k 0} {$k <= $cap_fingers} {incr k} {
    set x [expr {$cap_pitch * ($k - $cap_fingers / 2.0)}]
    rect metal1 [expr {$x - 0.115}] 4.3 [expr {$x + 0.115}] [expr {$cap_ring_high - 0.075}]
}
save gintrig5v_detector_cap

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The resistor is turned through 270 degrees, which brings the ends of the
# chain to its right end, segment 0 at the bottom and segment 7 at the top.
# The capacitor's bottom is level with the resistor's.

set cap_x [expr {$ring_edge + $cap_gap + $cap_half_width}]
set cap_y [expr {$cap_half_height - $ring_side}]

load gintrig5v_detector -silent
box values 0 0 0 0
getcell gintrig5v_detector_resistor 270 child 0 0 parent 0 0
box values 0 0 0 0
getcell gintrig5v_detector_cap child 0 0 parent ${cap_x}um ${cap_y}um

# ----------------------------------------------------------------------------
# Chain ends
# ----------------------------------------------------------------------------
# DET leaves segment 0 and VDD segment 7, each through via1 on its pad, and
# both drop on metal2 to the bottom edge, VDD over the ring's right side.

set det_y  [segment_x 0]
set vdd_y  [segment_x [expr {$segments - 1}]]
set det_x  [expr {($via_low + $via_high) / 2.0}]
set vdd_x  [expr {$ring_metal - 0.065}]

rect via1   $via_low [expr {$det_y - 0.2}] $via_high [expr {$det_y + 0.2}]
rect metal2 [expr {$det_x - 0.4}] $edge_y [expr {$det_x + 0.4}] [expr {$det_y + 0.3}]

rect via1   $via_low [expr {$vdd_y - 0.2}] $via_high [expr {$vdd_y + 0.2}]
rect metal2 [expr {$det_x - 0.4}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}]
rect metal2 [expr {$vdd_x - 0.3}] $edge_y [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}]

# ----------------------------------------------------------------------------
# Capacitor gate
# ----------------------------------------------------------------------------
# A metal1 run along the bottom of both rings, over their bare li1 sides,
# from the gate bar to the DET strap.

set run_low   -8.05
set run_high  -7.6
set link_x    [expr {$cap_x - $cap_pitch * $cap_fingers / 2.0 + 1.0}]

rect metal1 [expr {$det_x - 0.4}] $run_low [expr {$link_x + 1.0}] $run_high
rect metal1 $link_x $run_low [expr {$link_x + 1.0}] [expr {$cap_y + $gate_bar_high}]
rect via1   [expr {$det_x - 0.2}] [expr {$run_low + 0.05}] [expr {$det_x + 0.2}] [expr {$run_high - 0.05}]

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
# The resistor ring's right side meets the capacitor ring's top side.

rect metal1 $ring_metal [expr {$cap_y + $cap_ring_low}] \
    [expr {$cap_x - $cap_half_width + 0.5}] [expr {$cap_y + $cap_ring_high}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set pin_top [expr {$edge_y + 1.0}]
pin VDD metal2 1 [expr {$vdd_x - 0.3}] $edge_y [expr {$vdd_x + 0.3}] $pin_top
pin DET metal2 2 [expr {$det_x - 0.4}] $edge_y [expr {$det_x + 0.4}] $pin_top
pin VSS metal1 3 24.0 $edge_y 26.0 -$side_metal

finish gintrig5v_detector

quit -noprompt
