* Pregap pre-regulator supply rejection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vsupply=3.3

VSUP VSRC 0 DC {vsupply} AC 1
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p
RCTL VRRD 0 8Meg


* Solve with no nodeset, as the macro benches do.
.control
set num_threads=1
save VRR VDD
op
let vrr_op_v = v(vrr)
print vrr_op_v
ac dec 20 10 10Meg
let rej = -db(v(vrr)/v(vdd))
meas ac psrr_vrr_10k_db find rej at=10k
meas ac psrr_vrr_100_db find rej at=100
meas ac psrr_vrr_1m_db find rej at=1Meg
print psrr_vrr_100_db psrr_vrr_10k_db psrr_vrr_1m_db
.endc
.end
