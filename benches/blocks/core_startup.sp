* Pregap core loop start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6

* rail from the pre-regulator through its output impedance
VSUP SUP 0 PWL(0 0 10u {vrail})
RSUP SUP VRR 2k
VSLOW SLOW 0 PWL(0 0 1m {vrail})
RSLOW SLOW VRR 1e12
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
save v(VRR) v(VREF) v(xcore.nx) @m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]

* fast rail ramp
echo step ramp 10 us
tran 0.2u 300u uic
meas tran vref_fast_v find v(VREF) at=299u
let err = abs(v(VREF) - vref_fast_v)
let late = time*(err gt 0.01*vref_fast_v)
let settle_fast_us = maximum(late)*1e6
let residual_fast_na = abs(@m.xcore.xmisw.msky130_fd_pr__pfet_01v8[id])*1e9
print settle_fast_us residual_fast_na

* leg current at which the start-up lets go, against its final value
let leg = abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran leg_final find leg at=299u
meas tran t_release when v(xcore.nx)=0.7 rise=last
meas tran leg_release find leg at=t_release
let release_pct = leg_release/leg_final*100
print release_pct

* slow rail ramp
echo step ramp 1 ms
alter RSUP 1e12
alter RSLOW 2k
tran 1u 1.3m uic
meas tran vref_slow_v find v(VREF) at=1.299m
meas tran vrr_slow_v find v(VRR) at=1.299m
let err = abs(v(VREF) - vref_slow_v)
let late = time*(err gt 0.01*vref_slow_v)
let settle_slow_us = maximum(late)*1e6
let residual_slow_na = abs(@m.xcore.xmisw.msky130_fd_pr__pfet_01v8[id])*1e9
let ibias_ua = 8*@m.xbias.xm2a.msky130_fd_pr__nfet_01v8[id]*1e6
print settle_slow_us residual_slow_na ibias_ua
.endc
.end
