* Gintrig stand-in: detectors as one ideal RC, drivers as no load
* ============================================================================
* detector_rc.spice   100 kohm and 2 pF detectors, unloaded drivers
* ============================================================================

* The time constant is exactly 200 ns for both clamps, so DET reaches 63.2 %
* of a rail step 200 ns after it, plus half the 0.1 ns edge.

.subckt gintrig_detector VDD DET VSS
R1 VDD DET 100k
C1 DET VSS 2p
.ends gintrig_detector

.subckt gintrig_driver VDD DET GATE VSS
R1 DET VSS 1e12
.ends gintrig_driver

.subckt gintrig5v_detector VDD DET VSS
R1 VDD DET 100k
C1 DET VSS 2p
.ends gintrig5v_detector

.subckt gintrig5v_driver VDD DET GATE VSS
R1 DET VSS 1e12
.ends gintrig5v_driver
