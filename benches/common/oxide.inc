* ============================================================================
* oxide.inc   largest gate-oxide voltage of each clamp device
* ============================================================================
* Included after a bench's own .control block, which has run the transient
* and saved v(clamp), v(xdut.det) and v(xdut.gate); the clamp node is the
* BFET drain and the rail of the driver and keeper.

.control
* DET to GATE is the gate-to-drain voltage of both driver devices. max() of
* two vectors works point by point. Every term enters the one ox_worst line,
* so a missing DET or GATE voids v_oxide_max instead of leaving the worst of
* the remaining terms.
let ox_keeper    = abs(v(clamp))
let ox_driver_p  = abs(v(clamp) - v(xdut.det))
let ox_driver_gd = abs(v(xdut.det) - v(xdut.gate))
let ox_driver_n  = abs(v(xdut.det))
let ox_bfet_gs   = abs(v(xdut.gate))
let ox_bfet_dg   = abs(v(clamp) - v(xdut.gate))
let ox_worst     = max(max(max(ox_keeper, ox_driver_p), max(ox_driver_gd, ox_driver_n)), max(ox_bfet_gs, ox_bfet_dg))

meas tran v_ox_keeper    max ox_keeper
meas tran v_ox_driver_p  max ox_driver_p
meas tran v_ox_driver_gd max ox_driver_gd
meas tran v_ox_driver_n  max ox_driver_n
meas tran v_ox_bfet_gs   max ox_bfet_gs
meas tran v_ox_bfet_dg   max ox_bfet_dg
meas tran v_oxide_max    max ox_worst
.endc
