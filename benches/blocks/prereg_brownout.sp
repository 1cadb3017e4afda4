* Pregap pre-regulator supply brown-out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vsupply=3.3
.param vdip=1.0

* power up, then dip to 1 V for 20 us with 1 us edges
VSUP VSRC 0 PWL(0 0 1u 0 11u {vsupply} 100u {vsupply} 101u {vdip} 121u {vdip} 122u {vsupply} 300u {vsupply})
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p
RCTL VRRD 0 8Meg

.control
set num_threads=1
save VRR VRRD VRR_OK VDD XDUT.VBN
tran 20n 300u
meas tran vrr_before_v avg v(vrr) from=90u to=100u
meas tran vrr_dip_v min v(vrr) from=100u to=122u
meas tran vbn_dip_v min v(xdut.vbn) from=100u to=122u
meas tran vrrd_dip_v min v(vrrd) from=100u to=140u
meas tran vrr_ok_dip_v min v(vrr_ok) from=100u to=200u
meas tran t_back when v(vrr)=1.5 rise=1 from=122u
meas tran vrr_peak_v max v(vrr) from=122u to=300u
meas tran vrr_v avg v(vrr) from=280u to=300u
meas tran vrr_ok_end_v avg v(vrr_ok) from=280u to=300u
let vrr_recover_us = t_back*1e6 - 122
print vrr_before_v vrr_dip_v vrrd_dip_v vbn_dip_v vrr_ok_dip_v vrr_recover_us vrr_peak_v vrr_v vrr_ok_end_v
.endc
.end
