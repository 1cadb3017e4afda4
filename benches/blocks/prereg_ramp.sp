* Pregap pre-regulator supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vfinal=5.5

* supply through 1 ohm, 10 us ramp
VSUP VSRC 0 PWL(0 0 1u 0 11u {vfinal})
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

* downstream load on VRR
RLOAD VRR 0 107k
CLOAD VRR 0 20p

* controller on VRRD, 50 uA for 10 ns at 1 MHz from 60 us
VCLK CLK 0 PULSE(0 1 60u 1n 1n 10n 1u)
BCTL VRRD 0 I = (0.2u + 50u*v(CLK)) * min(max(v(VRRD), 0), 1)

.control
set num_threads=1
save VRR VRRD VRR_OK VDD
tran 20n 100u
meas tran vrr_v avg v(vrr) from=90u to=100u
meas tran vrr_peak_v max v(vrr)
meas tran vrr_min_v min v(vrr) from=40u to=100u
meas tran vrrd_v avg v(vrrd) from=90u to=100u
meas tran t_settle when v(vrr)=1.5 rise=1
meas tran t_ok when v(vrr_ok)=0.7 rise=1
meas tran vrr_ok_peak_early_v max v(vrr_ok) from=0 to=5u
let vrr_settle_us = t_settle*1e6 - 1
let vrr_ok_delay_us = t_ok*1e6 - 1
print vrr_v vrr_peak_v vrr_min_v vrrd_v vrr_settle_us vrr_ok_delay_us vrr_ok_peak_early_v
.endc
.end
