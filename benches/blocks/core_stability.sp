* Pregap core loop stability
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6

* rail from the pre-regulator through its output impedance
VSUP SUP 0 {vrail}
RSUP SUP VRR 2k
CRR VRR 0 100p

* trim code 16
VT4 B4 0 {vbit}
VT0 B0 0 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XOTA VRR 0 VTB VTA OUT VBP VBNC pregap_ota
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
CLOAD VREF 0 0.2p

* break the loop on VG, closed at DC, open in AC
LBRK OUT VG 1G
VAC INJ 0 DC 0 AC 1
CINJ INJ VG 1

* guide the operating point away from the zero-current state
.nodeset v(VREF)=0.6 v(xcore.va)=0.68 v(xcore.vb)=0.68 v(VEB)=0.7

.control
set num_threads=1
save v(OUT) v(VG) v(VREF) v(VTA) v(VTB)
op
let vref_op_v = v(VREF)
print vref_op_v
ac dec 20 1 100meg
let lg = -v(OUT)/v(VG)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac core_dc_gain_db find lg_db at=1
meas ac core_ugf_hz when lg_db=0
meas ac ph_ugf find lg_ph when lg_db=0
let core_pm_deg = 180 + ph_ugf
print core_pm_deg

* OTA gain from the tap difference to its output
let ota = v(OUT)/(v(VTB) - v(VTA))
let ota_db = db(ota)
meas ac ota_gain_db find ota_db at=1
.endc
.end
