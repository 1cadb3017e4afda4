* Pregap pre-regulator loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vsupply=3.3

VSUP VSRC 0 {vsupply}
RSUP VSRC VDD 1

* loop broken at VRRS, DC closed through the inductor
XDUT VDD 0 VRR VRRS VRRD VRR_OK pregap_prereg
LBRK VRR VRRS 1Meg
CINJ VINJ VRRS 1
VINJ VINJ 0 DC 0 AC 1

RLOAD VRR 0 107k
CLOAD VRR 0 20p
RCTL VRRD 0 8Meg


* Solve with no nodeset, as the macro benches do.
.control
set num_threads=1
save VRR VRRS
op
let vrr_op_v = v(vrr)
print vrr_op_v
ac dec 40 10 100Meg
let lg = -v(vrr)/v(vrrs)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_hz when lgdb=0 fall=1
meas ac dc_gain_db find lgdb at=10
meas ac ph_ugf find lgph when lgdb=0 fall=1
let prereg_pm_deg = 180 + ph_ugf
meas ac gm_f when lgph=-180 fall=1
print ugf_hz dc_gain_db prereg_pm_deg
.endc
.end
