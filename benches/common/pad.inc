* ============================================================================
* pad.inc   pad cell, diode resistance and rail of the pad stresses
* ============================================================================
* The including deck sets v_open, r_rail and r_array, places the clamp as
* xdut between clamp and 0 and includes one of pad_ps, pad_ns, pad_pd or
* pad_nd, which drives PAD through 50 ohm, after pad_run where the stress
* reaches the clamp. VSS is node 0 in every stress.
* Where the stress returns to the VDD pad, VSS is tied to nothing else, so
* it floats against the generator as the standard's combination asks.

* series resistance of each diode, the larger of its budget and the figure
* computed from the drawn cell (tools/r_diode.py)
.param r_diode_upper = 0.52
.param r_diode_lower = 0.94

* pad cell; the VDD pad and the clamp lie at the far end of the rail
xpad  pad     pad_vdd pad_vss gintrig_pad
rdu   pad_vdd rail    {r_diode_upper}
rdl   pad_vss 0       {r_diode_lower}
rrail rail    vddpad  {r_rail}
rarr  vddpad  clamp   {r_array}

* ngspice 45 moves the sidewall charge of the kit's pw2nd_05v5 by a step
* where its forward bias crosses 0.1 V (fcs times php), because it joins the
* two sides of that charge with the bottom junction's F1. A stress that
* turns the lower diode off after the pulse can stall there, and whether it
* does depends on the step sequence. pad_nd sets its own integration, and
* pad_ns ends in the pulse's fall, before that turn-off.
