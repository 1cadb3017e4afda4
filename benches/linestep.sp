* Pregap supply steps with a test word applied
.include ../spice/pregap.spice
.include teststep_wires.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to 5.5 V, then 1 us steps down to 2.4 V and back
Vsupply supply_drive 0 PWL(0 0 10u 5.5 200u 5.5 201u 2.4 400u 2.4 401u 5.5 600u 5.5)
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(TEST) v(xdut.vrr)
tran 20n 600u 0 100n uic

* rail limits over the ramp and both steps
meas tran vrr_peak_v max v(xdut.vrr) from=0 to=600u
meas tran vrr_min_v min v(xdut.vrr) from=190u to=600u

* trim override and selection survive the steps
meas tran vref_before avg v(VREF) from=180u to=200u
meas tran vref_low avg v(VREF) from=380u to=400u
meas tran vref_after avg v(VREF) from=580u to=600u
meas tran pin_low avg v(TEST) from=380u to=400u
let shift_low = abs(vref_low - vref_before)
let shift_after = abs(vref_after - vref_before)
let vref_kept_mv = 1e3*(shift_low + shift_after + abs(shift_low - shift_after))/2
let pin_follow_mv = 1e3*abs(pin_low - vref_low)
print vref_kept_mv pin_follow_mv
.endc
.end
