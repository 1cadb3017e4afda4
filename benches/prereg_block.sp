* Pregap pre-regulator power-up
.include ../spice/pregap_prereg.spice

* supply through 1 ohm, 10 us ramp to the corner supply
VSUP VSRC 0 PWL(0 0 10u {vdd})
RSUP VSRC VDD 1

* sense line tied to the rail, as the top does
XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

* downstream load on VRR
RLOAD VRR 0 107k
CLOAD VRR 0 20p

.control
set num_threads=1
save v(VRR) v(VRRD) v(VRR_OK)

* power up and read the rail
echo step power-up
tran 20n 100u 0 100n uic
meas tran vrr_v avg v(VRR) from=90u to=100u
meas tran vrr_peak_v max v(VRR)
meas tran vrrd_v avg v(VRRD) from=90u to=100u
meas tran vrr_ok_v avg v(VRR_OK) from=90u to=100u
print vrr_v vrr_peak_v vrrd_v vrr_ok_v
.endc
.end
