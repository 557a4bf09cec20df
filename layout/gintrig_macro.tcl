# ============================================================================
# gintrig_macro.tcl   Magic layout of the Gintrig macro and its LEF
# ============================================================================

# Run from build/layout after gintrig_core.tcl and gintrig_detector.tcl,
# whose cells it places. Coordinates are in um, with the BFET array at the
# origin.

source [file join [file dirname [info script]] gintrig_procs.tcl]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The BFET array fills the upper part. Below it the keeper, then the driver
# turned through 180 degrees, so that its PMOS n-well lies farthest from the
# array and its DET input faces the detector on its right. The detector is
# mirrored about its diagonal, which brings its pins to its left edge.

set keeper_x    -36.5
set keeper_y    -15.4
set driver_x    -39.065
set driver_y    -27.3
set detector_x  -1.955
set detector_y  -26.2

load gintrig -silent
place gintrig_bfet   0   0         0
place gintrig_keeper 0   $keeper_x $keeper_y
place gintrig_driver 180 $driver_x $driver_y
place gintrig_detector 90v $detector_x $detector_y

# ----------------------------------------------------------------------------
# Supply plates
# ----------------------------------------------------------------------------
# VDD over the upper half of the array and VSS over the lower half, each a
# metal4 plate with metal5 above, so that a chip's bus lands along the whole
# array. Each plate takes every metal3 strap of its own net through via3
# along the half that it covers.

set plate_x   43.6
set plate_top 13.8
set top_gap   1.4

supply_plates $plate_x $plate_top -$plate_top $top_gap 29 3.0 10.6 -10.6

# ----------------------------------------------------------------------------
# GATE
# ----------------------------------------------------------------------------
# A metal2 trunk left of the array joins the array's gate pin, the keeper
# drain and the driver output.

set trunk_left  -46.6
set trunk_right -46.0

rect metal2 $trunk_left -26.7 $trunk_right -9.9

rect metal1 $trunk_left -10.39 -44.8 -9.9
rect via1   -46.5 -10.35 -46.1 -9.95

rect metal1 $trunk_left -15.61 -44.26 -15.19
rect via1   -46.5 -15.55 -46.1 -15.25

rect metal2 $trunk_left -26.7 -44.665 -22.9

# ----------------------------------------------------------------------------
# VDD to the keeper gate and the driver
# ----------------------------------------------------------------------------
# The array's first VDD strap (metal3) is carried on down over the keeper
# and the driver.

set vdd_left  -40.2
set vdd_right -37.8

rect metal3 $vdd_left -33.5 $vdd_right -7.45

rect via2   -40.0 -33.3 -38.0 -28.3

rect metal1 -39.6 -15.03 -38.4 -14.55
rect via1   -39.4 -14.95 -38.6 -14.63
rect metal2 -39.7 -15.05 -38.3 -14.5
rect via2   -39.5 -14.95 -38.5 -14.6

# ----------------------------------------------------------------------------
# VSS of the keeper and the driver
# ----------------------------------------------------------------------------
# Both rings join the metal1 and metal2 strap along the bottom of the
# array's own ring.

rect metal1 -28.6 -14.6 -28.17 -11.3

rect metal1 -43.85 -17.94 -43.25 -17.37
rect via1   -43.75 -17.88 -43.35 -17.45
rect metal2 -43.85 -17.95 -43.15 -10.8

# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
# DET reaches the driver input on metal2 and VDD the driver's own VDD metal2.
# The ring's upper side joins the array's VSS strap at five places.

rect metal2 -32.6 -19.885 -30.4 -19.285
rect metal1 -32.565 -19.885 -31.6 -19.285
rect via1   -32.45 -19.8 -31.75 -19.37

rect metal2 -33.5 -33.115 -30.4 -32.515

foreach x {-24 -14 -4 6 16} {
    rect metal1 [expr {$x - 0.5}] -18.43 [expr {$x + 0.5}] -11.3
}

# ----------------------------------------------------------------------------
# Pins and probe labels
# ----------------------------------------------------------------------------

box values -31.2um -19.885um -30.4um -19.285um
label DET c metal2

box values ${trunk_left}um -20um ${trunk_right}um -19um
label GATE c metal2

plate_pins $plate_x $top_gap $plate_top -$plate_top

select top cell
save gintrig
gds write gintrig.gds

# ----------------------------------------------------------------------------
# LEF abstract
# ----------------------------------------------------------------------------
# Everything but the two plates is written as obstruction, which also blocks
# metal4 over the MIMs, whose top plates are DET.

lef write gintrig -hide -toplayer

quit -noprompt
