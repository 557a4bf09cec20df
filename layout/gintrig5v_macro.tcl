# ============================================================================
# gintrig5v_macro.tcl   Magic layout of the Gintrig5v macro and its LEF
# ============================================================================

# Run from build/layout5v after gintrig5v_core.tcl and gintrig5v_detector.tcl,
# whose cells it places. Coordinates are in um, with the BFET array at the
# origin.

source [file join [file dirname [info script]] gintrig_procs.tcl]
source [file join [file dirname [info script]] gintrig5v_sizes.tcl]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The driver stands left of the array, its PMOS level with it and its NMOS
# below. The keeper and the detector share the row under the array. The
# detector's VDD pin lies under the VDD strap at x = -3, which is carried
# down to it.

set driver_x    -87.6
set keeper_x    -73.5
set keeper_y    -13.6
set detector_x  -32.0
set detector_y  -20.1

fresh gintrig5v
file delete gintrig5v.lef
load gintrig5v -silent
place gintrig5v_bfet     0 0           0
place gintrig5v_driver   0 $driver_x   0
place gintrig5v_keeper   0 $keeper_x   $keeper_y
place gintrig5v_detector 0 $detector_x $detector_y

# ----------------------------------------------------------------------------
# Supply plates
# ----------------------------------------------------------------------------
# VDD over the upper half of the array and VSS over the lower half, each a
# metal4 plate with metal5 above, so that a chip's bus lands along the whole
# array. Each plate takes every metal3 strap of its own net through via3
# along the half that it covers, the array's own port strips included.

set straps      53
set strap_pitch 3.0
set strap_last  [expr {$strap_pitch * ($straps - 1) / 2.0}]
set plate_x     [expr {$strap_last + 1.3}]
set plate_top   11.3
set plate_bottom -11.6
set top_gap     1.4

supply_plates $plate_x $plate_top $plate_bottom $top_gap $straps $strap_pitch 11.1 -11.4

# ----------------------------------------------------------------------------
# GATE
# ----------------------------------------------------------------------------
# The driver's output metal2 runs on right over the array's gate pin, and
# a trunk drops from it to the keeper drain.

set trunk_left  -83.9
set trunk_right -83.4

rect metal2 -82.7 -9.9 -80.8 -0.6
rect via1   -81.18 -9.7 -80.92 -0.8

rect metal2 $trunk_left -13.81 $trunk_right -9.9
rect metal1 $trunk_left -13.81 $trunk_right -13.39
rect via1   -83.78 -13.73 -83.52 -13.47

# ----------------------------------------------------------------------------
# VDD to the driver, the keeper gate and the detector
# ----------------------------------------------------------------------------
# The driver's VDD metal2 joins two VDD bands of the array. The VDD straps
# at x = -69 and x = -3 (metal3) are carried on down to the keeper gate and
# the detector's VDD pin.

rect metal2 -82.7 2.75 -79.25 4.75
rect metal2 -82.7 7.75 -79.25 9.75

rect metal3 -70.2 -13.3 -67.8 -7.45
rect metal1 -69.6 -13.23 -68.4 -12.7
rect via1   -69.13 -13.1 -68.87 -12.84
rect metal2 -69.5 -13.2 -68.5 -12.7
rect via2   -69.14 -13.12 -68.86 -12.84

rect metal3 -4.2 -28.6 -1.8 -7.45
rect via2   -3.14 -28.5 -2.86 -27.9

# ----------------------------------------------------------------------------
# VSS of the driver, the keeper and the detector
# ----------------------------------------------------------------------------
# Every ring joins the metal1 and metal2 bar along the bottom of the
# array's own ring: the driver NMOS ring by a run above the keeper, the
# keeper ring at its right side and the detector ring at five places.

# the driver NMOS's ring metal1, 0.23 um wide, right of the driver's centre
set driver_ring_left [expr {$driver_x + [nmos5v_ring_x $driver_nmos_length] - 0.115}]
rect metal1 $driver_ring_left -12.5 -79.0 -12.1
rect metal1 -79.6 -12.5 -79.0 -11.0

rect metal1 -62.9 -12.6 -62.5 -11.0

foreach x {-50 -40 -30 -20 -10} {
    rect metal1 [expr {$x - 0.5}] -12.4 [expr {$x + 0.5}] -11.0
}

# ----------------------------------------------------------------------------
# DET
# ----------------------------------------------------------------------------
# The detector's DET pin faces down, so DET runs on metal2 under the keeper
# to the driver's DET metal1 on its left edge.

set det_low  -30.0
set det_high -29.4

rect metal1 -94.1 $det_low -93.7 -12.8
rect via1   -94.03 -29.83 -93.77 -29.57
rect metal2 -94.1 $det_low -4.1 $det_high
rect metal2 -4.9 $det_low -4.1 -28.6

# ----------------------------------------------------------------------------
# Pins and probe labels
# ----------------------------------------------------------------------------

box values -40um ${det_low}um -39um ${det_high}um
label DET c metal2

box values ${trunk_left}um -12um ${trunk_right}um -11um
label GATE c metal2

plate_pins $plate_x $top_gap $plate_top $plate_bottom

select top cell
save gintrig5v
gds write gintrig5v.gds

# ----------------------------------------------------------------------------
# LEF abstract
# ----------------------------------------------------------------------------
# Everything but the two plates is written as obstruction.

lef write gintrig5v -hide -toplayer

quit -noprompt
