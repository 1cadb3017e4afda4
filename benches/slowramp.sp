* Pregap start-up from a 1 ms supply ramp
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=1m

* slow ramp to the corner supply
Vsupply supply_drive 0 PWL(0 0 1m {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr)
tran 200n 1200u 0 100n uic
meas tran vrr_v avg v(xdut.vrr) from=1150u to=1200u
meas tran vref_v avg v(VREF) from=1150u to=1200u
.endc
.end
