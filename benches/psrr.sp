* Pregap supply rejection at the corner supply
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* supply with its AC drive
Vsupply supply_drive 0 DC {vdd} AC 1
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr)
op
print v(VREF) v(xdut.vrr)
ac dec 20 100 10meg
wrdata psrr_ac.txt v(VREF) v(xdut.vrr)
.endc
.end
