* Pregap core block power-up
.include ../spice/pregap_bias.spice
.include ../spice/pregap_ota.spice
.include ../spice/pregap_core.spice
.param rail=1.6

* ideal rail through the pre-regulator's output impedance
VSUP SUP 0 DC {rail} PWL(0 0 10u {rail})
RSUP SUP VRR 2k
CRR VRR 0 100p

* trim code 16 through the controller's output resistance
VT4 B4 0 DC {rail} PWL(0 0 10u {rail})
VT0 B0 0 DC 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

* core with the OTA and bias as schematics
XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XOTA VRR 0 VTB VTA VG VBP VBNC pregap_ota
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
CLOAD VREF 0 1p

.control
set num_threads=1
save v(VREF) v(VRR) v(VEB)

* power up and read the settled output
echo step power-up
tran 1u 300u 0 1u uic
meas tran vref_v find v(VREF) at=299u
meas tran vrr_v find v(VRR) at=299u
meas tran veb_v find v(VEB) at=299u
print vref_v vrr_v veb_v
.endc
.end
