* Pregap bias and OTA start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6

* rail in its band 8 us after a 10 us supply ramp
* The rail is driven through 2 kohm into 100 pF, so its corner sits well above the bias's own time scale.
VSUP SUP 0 PWL(0 0 10u 1.2 18u 1.45 20u {vrail})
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

.control
set num_threads=1
save v(VRR) v(VREF) v(VBN) v(VBP) v(xbias.nx) v(xota.nr) v(xota.nk) v(VG) v(xota.o1) v(VTA) v(VTB) v(xcore.nx) v(xota.nfp) v(xota.nfn)
save @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm9.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xmbp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xmbs.msky130_fd_pr__nfet_01v8[id] v(xota.nb) @m.xota.xmbk.msky130_fd_pr__nfet_01v8[id]

* power up
echo step power-up
tran 0.1u 120u 0 0.1u uic
meas tran t_band when v(VRR)=1.45 rise=1
let ibias = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran ibias_final find ibias at=119u
meas tran nr_final find v(xota.nr) at=119u
meas tran nk_final find v(xota.nk) at=119u
meas tran vref_final find v(VREF) at=119u

* milestones after the rail is in its band
let low_bias = time*(ibias lt 0.9*ibias_final)
let low_nr = time*(v(xota.nr) lt 0.9*nr_final)
let off_nk = time*(abs(v(xota.nk) - nk_final) gt 0.1*nk_final)
let off_vref = time*(abs(v(VREF) - vref_final) gt 0.01*vref_final)
let bias_us = (maximum(low_bias) - t_band)*1e6
let nr_us = (maximum(low_nr) - t_band)*1e6
let nk_us = (maximum(off_nk) - t_band)*1e6
let vref_us = (maximum(off_vref) - t_band)*1e6
let ibias_ua = ibias_final*1e6
print ibias_ua bias_us nr_us nk_us vref_us

* start-up currents left once running
meas tran nx_v find v(xbias.nx) at=119u
meas tran nb_v find v(xota.nb) at=119u
meas tran kick_pull find @m.xbias.xm9.msky130_fd_pr__pfet_01v8_lvt[id] at=119u
meas tran boost_feed find @m.xota.xmbp.msky130_fd_pr__pfet_01v8_lvt[id] at=119u
meas tran boost_left find @m.xota.xmbs.msky130_fd_pr__nfet_01v8[id] at=119u
meas tran boost_nk_left find @m.xota.xmbk.msky130_fd_pr__nfet_01v8[id] at=119u
let start_left_na = (abs(kick_pull) + abs(boost_feed))*1e9
let boost_left_pa = (abs(boost_left) + abs(boost_nk_left))*1e12
print start_left_na boost_left_pa
.endc
.end
