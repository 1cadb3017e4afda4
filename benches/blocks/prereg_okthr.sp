* Pregap pre-regulator power-good thresholds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vsupply=3.3

VSUP VSRC 0 PWL(0 0 1u 0 11u {vsupply})
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p

* pull VRRD down through R_D and let it back up, 2 ms triangle to 4.5 uA
IPULL VRRD 0 PWL(0 0 100u 0 1.1m 4.5u 2.1m 0)

.control
set num_threads=1
save VRR VRRD VRR_OK
tran 500n 2.1m
meas tran vrr_ok_fall_v find v(vrrd) when v(vrr_ok)=0.7 fall=1
meas tran vrr_ok_rise_v find v(vrrd) when v(vrr_ok)=0.7 rise=2
let vrr_ok_hyst_v = vrr_ok_rise_v - vrr_ok_fall_v
print vrr_ok_rise_v vrr_ok_fall_v vrr_ok_hyst_v
.endc
.end
