Gintrig5v powered: 1 A, 100 ns stress on a rail held at 5.5 V
* ============================================================================
* powered.sp   Gintrig5v, 1 A stress on a powered rail, release and brown-out
* ============================================================================

.include "$ROOT/cells/gintrig5v.spice"

* supply: the top of the range through 10 ohm, 0.55 A of capability (what
* 10 ohm passes into a shorted rail), and the bottom for the brown-out time
.param v_supply = 5.5
.param v_low    = 4.5
.param r_supply = 10
.param i_supply = 0.55

* stress source (50 ohm x 1 A + 9.0 V), rail and array metal; r_array is
* the larger of its budget and the drawn macro's (tools/r_array.py)
.param v_open   = 59.0
.param r_rail   = 0.3
.param r_array  = 0.2

xdut clamp 0 gintrig5v

.include "$ROOT/benches/common/powered.inc"
.include "$ROOT/benches/common/oxide.inc"

.end
