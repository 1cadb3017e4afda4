* Pregap pre-regulator supply steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27

* start at 2.4 V, 1 us step up at 100 us, 1 us step down at 200 us
VSUP VSRC 0 PWL(0 0 1u 0 11u 2.4 100u 2.4 101u 5.5 200u 5.5 201u 2.4 300u 2.4)
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p

* controller on VRRD, 50 uA for 10 ns at 1 MHz from 60 us
VCLK CLK 0 PULSE(0 1 60u 1n 1n 10n 1u)
BCTL VRRD 0 I = (0.2u + 50u*v(CLK)) * min(max(v(VRRD), 0), 1)

.control
set num_threads=1
save VRR VRR_OK VRRD
tran 20n 300u
meas tran vrr_before_v avg v(vrr) from=90u to=100u
meas tran vrr_up_peak_v max v(vrr) from=100u to=200u
meas tran vrr_up_min_v min v(vrr) from=100u to=200u
meas tran vrr_down_peak_v max v(vrr) from=200u to=300u
meas tran vrr_down_min_v min v(vrr) from=200u to=300u
meas tran vrr_after_v avg v(vrr) from=290u to=300u
meas tran vrr_ok_min_v min v(vrr_ok) from=90u to=300u
let vrr_peak_v = max(vrr_up_peak_v, vrr_down_peak_v)
let vrr_min_v = min(vrr_up_min_v, vrr_down_min_v)
print vrr_before_v vrr_after_v vrr_peak_v vrr_min_v vrr_ok_min_v
.endc
.end
