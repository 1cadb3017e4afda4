* Pregap core loop supply rejection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6

* rail from the pre-regulator through its output impedance
VSUP SUP 0 DC {vrail} AC 1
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
XOTA VRR 0 VTB VTA VG VBP VBNC pregap_ota
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
CLOAD VREF 0 0.2p

* guide the operating point away from the zero-current state
.nodeset v(VREF)=0.6 v(xcore.va)=0.68 v(xcore.vb)=0.68 v(VEB)=0.7

.control
set num_threads=1
save v(VRR) v(VREF)
op
let vref_op_v = v(VREF)
print vref_op_v
ac dec 20 10 10meg
let rej = db(v(VRR)/v(VREF))
meas ac psrr_vrr_vref_10k_db find rej at=10k
meas ac psrr_vrr_vref_1m_db find rej at=1meg
meas ac psrr_vrr_vref_dc_db find rej at=10
.endc
.end
