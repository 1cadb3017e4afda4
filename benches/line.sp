* Pregap line regulation from 2.4 V to 5.5 V
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* start at 2.4 V, then sweep slowly to 5.5 V
Vsupply supply_drive 0 PWL(0 0 10u 2.4 150u 2.4 450u 5.5 550u 5.5)
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr)
tran 100n 550u 0 100n uic
meas tran vref_low avg v(VREF) from=130u to=150u
meas tran vref_high avg v(VREF) from=530u to=550u
meas tran vref_top max v(VREF) from=150u to=550u
meas tran vref_bottom min v(VREF) from=150u to=550u
meas tran vrr_low avg v(xdut.vrr) from=130u to=150u
meas tran vrr_high avg v(xdut.vrr) from=530u to=550u
let vref_change_mv = 1e3*(vref_top - vref_bottom)
let vrr_change_mv = 1e3*(vrr_high - vrr_low)
print vref_change_mv vrr_change_mv
.endc
.end
