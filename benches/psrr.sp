* Pregap supply rejection at the corner supply
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.param host_ramp=10u

* supply with its AC drive
Vsupply supply_drive 0 DC {vdd} AC 1
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap
.option keepopinfo

.control
* Take the operating point from a power-up transient, because a plain one can land on a false state.
optran 0 0 0 2u 300u 0
save v(VREF) v(xdut.vrr)
ac dec 20 100 10meg
wrdata psrr_ac.txt v(VREF) v(xdut.vrr)

* state found
setplot op1
let vref_op_v = v(VREF)
let vrr_op_v = v(xdut.vrr)
print vref_op_v vrr_op_v
.endc
.end
