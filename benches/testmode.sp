* Pregap test mode with the tester on the pin
.include ../spice/pregap.spice
.include testmode_wires.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to the corner supply
Vsupply supply_drive 0 PWL(0 0 10u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(TEST) v(xdut.vrr) v(xdut.veb) v(xdut.xmux.half)
tran 1u 2660u 0 1u uic

* pin against VREF 1 ms after the word that selects it
meas tran pin_vref avg v(TEST) from=1079u to=1089u
meas tran vref_vref avg v(VREF) from=1079u to=1089u
let pin_error_mv = 1e3*abs(pin_vref - vref_vref)

* pin against VEB and VRR/2
meas tran pin_veb avg v(TEST) from=1608u to=1618u
meas tran node_veb avg v(xdut.veb) from=1608u to=1618u
meas tran pin_half avg v(TEST) from=2648u to=2658u
meas tran node_half avg v(xdut.xmux.half) from=2648u to=2658u
let pin_veb_error_mv = 1e3*abs(pin_veb - node_veb)
let pin_half_error_mv = 1e3*abs(pin_half - node_half)

* VREF and VRR while the mux steps among the other nodes, 200 us after VREF is released
meas tran vref_start find v(VREF) at=1300u
let vref_excursion = abs(v(VREF) - vref_start)
meas tran vref_worst max vref_excursion from=1300u to=2660u
meas tran vrr_start find v(xdut.vrr) at=1300u
meas tran vrr_bottom min v(xdut.vrr) from=1300u to=2660u
let vref_disturb_mv = 1e3*vref_worst
let vrr_dip_mv = 1e3*(vrr_start - vrr_bottom)
print pin_error_mv pin_half_error_mv pin_veb_error_mv vref_disturb_mv vrr_dip_mv

* VREF dip when it is selected, at the eighth rising edge of the first word (78.5 us)
meas tran vref_select_min_v min v(VREF) from=78.5u to=1089u
meas tran vref_select_90us_v find v(VREF) at=168.5u
print vref_select_min_v vref_select_90us_v
.endc
.end
