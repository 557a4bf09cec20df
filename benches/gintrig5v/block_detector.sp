block_detector: Gintrig5v detector charging after a fast rail step
* ============================================================================
* block_detector.sp   Gintrig5v, DET 63 % time after a 3.5 V rail step
* ============================================================================

* 3.5 V is near the clamp node under 1 A, where the MOS capacitor is past
* its threshold for most of the charge
.param v_step = 3.5

xdut  rail det 0      gintrig5v_detector
xload rail det rail 0 gintrig5v_driver

.include "$ROOT/benches/common/block_detector.inc"

.end
