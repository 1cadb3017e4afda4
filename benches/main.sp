* Pregap power-up at the corner supply
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* supply ramp through the source resistance
Vsupply supply_drive 0 PWL(0 0 10u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr) i(Vsupply)
tran 100n 150u 0 250n uic
meas tran vref_v avg v(VREF) from=130u to=150u
meas tran vrr_v avg v(xdut.vrr) from=130u to=150u
meas tran vrr_peak_v max v(xdut.vrr) from=0 to=150u
meas tran isupply avg i(Vsupply) from=130u to=150u
let idd_ua = -isupply*1e6
print idd_ua
.endc
.end
