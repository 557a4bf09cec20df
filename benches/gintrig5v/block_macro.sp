block_macro: VDD-to-VSS capacitance of the Gintrig5v macro
* ============================================================================
* block_macro.sp   rail capacitance of the drawn Gintrig5v macro
* ============================================================================

* The supply sits at the corner's level through the 10 ohm of a supply
* ramp. The admittance is taken at the macro's own pins, so the source
* resistance drops out of the figure.
vsup  supply 0      dc {vdd} ac 1
rsup  supply rail   10

xdut  rail 0 gintrig5v

.control
set num_threads=1
ac lin 1 10meg 10meg

* 10 MHz carries a 200 mV, 10 ns step and lies well above the detector pole
let admittance = -i(vsup)/v(rail)
let c_rail_pf  = imag(admittance)/(2*pi*10e6)*1e12
print c_rail_pf
.endc

.end
