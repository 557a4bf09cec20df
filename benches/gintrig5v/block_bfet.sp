block_bfet: Gintrig5v BFET array at 1 A, gate tied to drain
* ============================================================================
* block_bfet.sp   drain voltage of the Gintrig5v BFET array at 1 A
* ============================================================================

* A 50 ohm generator with a 10 ns edge; its open voltage gives 1 A into a
* drain near 3 V. The gate is tied to the drain, the fully driven case.
.param v_open = 53

vgen gen   0     pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen gen   drain 50

xdut drain drain 0 gintrig5v_bfet

.control
set num_threads=1
save v(gen) v(drain)
* the run goes 80 ns past the pulse, so the drain is seen back at VSS
tran 50p 200n 0 50p

meas tran v_drain_peak max v(drain) from=0 to=110n
meas tran v_drain_90ns find v(drain) at=90n
let i_drain = (v(gen) - v(drain))/50
meas tran i_drain_90ns find i_drain at=90n
.endc

.end
