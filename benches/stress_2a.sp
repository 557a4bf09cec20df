stress_2a: 2 A, 100 ns stress on an unpowered Gintrig
* ============================================================================
* stress_2a.sp   2 A TLP-like stress, pad VDD
* ============================================================================

.include "$ROOT/cells/gintrig.spice"

* stress source, rail and array metal
.param v_open  = 103.6
.param r_rail  = 0.3
.param r_array = 0.2

vgen  gen  0     pwl(0 0 10n {v_open} 110n {v_open} 120n 0)
rgen  gen  pad   50
rrail pad  rail  {r_rail}
rarr  rail clamp {r_array}

xdut clamp 0 gintrig

.control
set num_threads=1
save v(pad)
tran 50p 200n 0 50p

meas tran vdd_peak max v(pad) from=0 to=200n
.endc

.end
