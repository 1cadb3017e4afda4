* Pregap pre-regulator slow supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vfinal=2.4

* 1 ms ramp
VSUP VSRC 0 PWL(0 0 1m {vfinal} 1.2m {vfinal})
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p
RCTL VRRD 0 8Meg

.control
set num_threads=1
save VRR VRRD VRR_OK VDD
tran 200n 1.2m
meas tran vrr_v avg v(vrr) from=1.1m to=1.2m
meas tran vrr_peak_v max v(vrr)
meas tran t_ok when v(vrr_ok)=0.7 rise=1
meas tran vrr_ok_rise_v find v(vrrd) when v(vrr_ok)=0.7 rise=1
meas tran vdd_at_ok_v find v(vdd) when v(vrr_ok)=0.7 rise=1
meas tran vrr_ok_glitch_v max v(vrr_ok) from=0 to=100u
print vrr_v vrr_peak_v vrr_ok_rise_v vdd_at_ok_v vrr_ok_glitch_v
.endc
.end
