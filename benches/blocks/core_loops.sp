* Pregap core loop in the macro's blocks
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.include ../../spice/pregap_mux.spice
.temp 27
.param vsupply=3.3 vbit=1.6

* supply through its source resistance
VSUP VSRC 0 DC {vsupply}
RSUP VSRC VDD 1

* trim code 16
VT4 B4 0 {vbit}
VT0 B0 0 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

* the blocks as the top wires them, mux idle, controller as a resistor on VRRD
XPRE VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg
XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XOTA VRR 0 VTB VTA OUT VBP VBNC pregap_ota
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
XMUX VRR 0 VREF VEB TEST 0 0 0 pregap_mux
RCTL VRRD 0 8Meg
CNEXT VREF 0 1p
CTEST TEST 0 100p

* core break at VG, driven either from ground or from VRR
LCORE OUT VG 1e12
CCORE VG CDRIVE 1
VCORE CDRIVE CREF DC 0 AC 0
RREF CREF 0 1e-3
RRREF CREF VRR 1e12

* guide the core away from its zero-current state
.nodeset v(VREF)=0.6 v(xcore.va)=0.68 v(xcore.vb)=0.68 v(VEB)=0.7

.control
set num_threads=1
save v(OUT) v(VG) v(VRR) v(VREF)
op
let vrr_op_v = v(VRR)
let vref_op_v = v(VREF)
print vrr_op_v vref_op_v

alter vcore acmag = 1

* core loop, injection from ground as in the macro bench
ac dec 20 1 100meg
let lg = -v(OUT)/v(VG)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
let lg_ph = lg_ph - 360*floor((lg_ph[0] + 180)/360)
meas ac core_ugf_hz when lg_db=0 fall=1
meas ac core_ph_ugf find lg_ph when lg_db=0 fall=1
let core_pm_deg = 180 + core_ph_ugf
meas ac core_gm_db find lg_db when lg_ph=-180 fall=1
print core_pm_deg

* Refer the injection to VRR. The OTA output stage hangs from VRR, so this is the return ratio of its gain.
alter rref = 1e12
alter rrref = 1e-3
ac dec 20 1 100meg
let lgr = -(v(OUT) - v(VRR))/(v(VG) - v(VRR))
let lgr_db = db(lgr)
let lgr_ph = 180/pi*cph(lgr)
let lgr_ph = lgr_ph - 360*floor((lgr_ph[0] + 180)/360)
meas ac core_vrr_ugf_hz when lgr_db=0 fall=1
meas ac core_vrr_ph_ugf find lgr_ph when lgr_db=0 fall=1
let core_vrr_pm_deg = 180 + core_vrr_ph_ugf
meas ac core_vrr_gm_db find lgr_db when lgr_ph=-180 fall=1
print core_vrr_pm_deg
.endc
.end
