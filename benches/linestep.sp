* Pregap supply steps with a test word applied
.include ../spice/pregap.spice
.include teststep_wires.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to 5.5 V, then 1 us steps down to 2.4 V and back
* Step only once V_REF has recovered from sharing its charge with the 100 pF pin, which takes about
* 10 time constants of R3 against 115 pF after the word at 79 us.
Vsupply supply_drive 0 PWL(0 0 10u 5.5 800u 5.5 801u 2.4 950u 2.4 951u 5.5 1100u 5.5)
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(TEST) v(xdut.vrr)
tran 1u 1100u 0 1u uic

* rail limits over the ramp and both steps
meas tran vrr_peak_v max v(xdut.vrr) from=0 to=1100u
meas tran vrr_min_v min v(xdut.vrr) from=790u to=1100u

* trim override and selection survive the steps
meas tran vref_before avg v(VREF) from=780u to=800u
meas tran vref_low avg v(VREF) from=930u to=950u
meas tran vref_after avg v(VREF) from=1080u to=1100u
meas tran pin_low avg v(TEST) from=930u to=950u
let shift_low = abs(vref_low - vref_before)
let shift_after = abs(vref_after - vref_before)
let vref_kept_mv = 1e3*(shift_low + shift_after + abs(shift_low - shift_after))/2
let pin_follow_mv = 1e3*abs(pin_low - vref_low)
print vref_kept_mv pin_follow_mv
.endc
.end
