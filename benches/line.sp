* Pregap line regulation from 2.4 V to 5.5 V
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.param host_ramp=10u

* supply, swept in DC from 2.4 V
Vsupply supply_drive 0 DC 2.4
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
* Take the first point from a power-up transient at 2.4 V, because a plain operating point can land on a
* false state; the sweep then follows the running state up to 5.5 V.
optran 0 0 0 2u 300u 0
save v(VREF) v(xdut.vrr)
dc Vsupply 2.4 5.5 0.1
wrdata line_sweep.txt v(VREF) v(xdut.vrr)
let last = length(v(VREF)) - 1
let vref_low = v(VREF)[0]
let vref_top = vecmax(v(VREF))
let vref_bottom = vecmin(v(VREF))
let vrr_low = v(xdut.vrr)[0]
let vrr_high = v(xdut.vrr)[last]
let vref_change_mv = 1e3*(vref_top - vref_bottom)
let vrr_change_mv = 1e3*(vrr_high - vrr_low)
print vref_low vref_change_mv vrr_change_mv
.endc
.end
