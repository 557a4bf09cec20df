block_detector: detector charging after a fast rail step
* ============================================================================
* block_detector.sp   DET 63 % time after a 2 V rail step
* ============================================================================

.param v_step = 2

xdut  rail det 0      gintrig_detector
xload rail det rail 0 gintrig_driver

.include "$ROOT/benches/common/block_detector.inc"

.end
