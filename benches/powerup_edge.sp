* Pregap power-up on a 1 us edge
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=1u

* step to the corner supply in 1 us
Vsupply supply_drive 0 PWL(0 0 1u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(xdut.vrr)
tran 20n 30u 0 100n uic
meas tran vrr_edge_peak_v max v(xdut.vrr) from=0 to=30u
meas tran vrr_edge_end_v avg v(xdut.vrr) from=25u to=30u
.endc
.end
