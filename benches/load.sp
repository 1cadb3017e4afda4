* Pregap V_REF against a DC load
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.param host_ramp=10u

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

* load drawn from VREF to ground, swept in DC
Iload VREF 0 DC 0

.control
* Take the operating points from a power-up transient, because a plain operating point can land on a
* false state.
optran 0 0 0 2u 300u 0
save v(VREF)
dc Iload 0 100n 2n
wrdata vref_load.txt v(VREF)

* shift at 10 nA
let vref_op_v = v(VREF)[0]
meas dc vref_10na find v(VREF) at=10n
let vref_shift_10na_mv = 1e3*(vref_op_v - vref_10na)
print vref_op_v vref_shift_10na_mv
.endc
.end
