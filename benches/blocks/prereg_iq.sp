* Pregap pre-regulator own current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vsupply=3.3

VSUP VSRC 0 PWL(0 0 1u 0 11u {vsupply})
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p
RCTL VRRD 0 8Meg

.control
set num_threads=1
save VRR VRRD @m.xdut.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsw2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmct.msky130_fd_pr__pfet_01v8_lvt[id] i(VSUP)
tran 50n 200u
meas tran idd avg i(vsup) from=180u to=200u
meas tran vrr avg v(vrr) from=180u to=200u
meas tran vrrd avg v(vrrd) from=180u to=200u
meas tran isu avg @m.xdut.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id] from=180u to=200u
meas tran isu2 avg @m.xdut.xmsw2.msky130_fd_pr__pfet_g5v0d10v5[id] from=180u to=200u
meas tran ish avg @m.xdut.xmsh.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran ict avg @m.xdut.xmct.msky130_fd_pr__pfet_01v8_lvt[id] from=180u to=200u
* own current excludes the 107 kohm load and the 8 Mohm controller stand-in
let iq_ua = (-idd - vrr/107k - vrrd/8Meg)*1e6
let startup_leak_na = (abs(isu) + abs(isu2))*1e9
let clamp_leak_na = (abs(ish) + abs(ict))*1e9
print iq_ua startup_leak_na clamp_leak_na
.endc
.end
