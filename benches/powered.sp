Gintrig powered: 1 A, 100 ns stress on a rail held at 1.98 V
* ============================================================================
* powered.sp   1 A stress on a powered rail, release and brown-out
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* supply: the top of the range through 10 ohm, 0.2 A of capability (what
* 10 ohm passes into a shorted rail), and the bottom for the brown-out time
.param v_supply = 1.98
.param v_low    = 1.62
.param r_supply = 10
.param i_supply = 0.2

* stress source (50 ohm x 1 A + 3.3 V), rail and array metal
.param v_open   = 53.3
.param r_rail   = 0.3
.param r_array  = 0.2

xdut clamp 0 gintrig

.include "$ROOT/benches/common/powered.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
