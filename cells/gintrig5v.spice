* ============================================================================
* gintrig5v.spice   Gintrig5v power-rail ESD clamp of the 5 V domain, top assembly
* ============================================================================

.subckt gintrig5v VDD VSS

* detector and driver
xdet  VDD DET VSS      gintrig5v_detector
xdrv  VDD DET GATE VSS gintrig5v_driver

* gate hold-down and clamp device
xkeep VDD GATE VSS     gintrig5v_keeper
xbfet VDD GATE VSS     gintrig5v_bfet

.ends gintrig5v
