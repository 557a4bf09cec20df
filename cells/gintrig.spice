* ============================================================================
* gintrig.spice   Gintrig power-rail ESD clamp, top assembly
* ============================================================================

.subckt gintrig VDD VSS

* detector and driver
xdet  VDD DET VSS      gintrig_detector
xdrv  VDD DET GATE VSS gintrig_driver

* gate hold-down and clamp device
xkeep VDD GATE VSS     gintrig_keeper
xbfet VDD GATE VSS     gintrig_bfet

.ends gintrig
