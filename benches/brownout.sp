* Pregap brown-out to 1.0 V and return
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to the corner supply, then 20 us at 1.0 V with 1 us edges
Vsupply supply_drive 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.0 171u 1.0 172u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr)
tran 100n 225u 0 200n uic

* reference before the dip and 50 us after the return
meas tran vref_before_v avg v(VREF) from=130u to=150u
meas tran vref_return_v find v(VREF) at=222u
let vref_return_error_pct = 100*(vref_return_v - vref_before_v)/vref_before_v
print vref_return_error_pct

* rail after the return
meas tran vrr_return_peak_v max v(xdut.vrr) from=171u to=225u
.endc
.end
