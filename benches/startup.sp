* Pregap start-up from a 10 us ramp to 2.4 V
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to the corner supply
Vsupply supply_drive 0 PWL(0 0 10u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr)
tran 100n 110u 0 200n uic
meas tran vref_final avg v(VREF) from=100u to=110u
meas tran vrr_peak_v max v(xdut.vrr) from=0 to=110u
wrdata startup_vref.txt v(VREF)
.endc
.end
