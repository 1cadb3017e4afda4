* Pregap core start-up release threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_core.spice
.param rail=1.6

* rail and trim code 16
VSUP VRR 0 DC {rail}
VT4 B4 0 DC {rail}
VT0 B0 0 DC 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

* gate line forced in place of the OTA, loop open, swept slowly down and back
VGATE GATE 0 PWL(0 {rail} 100u {rail} 1100u 0.3 2100u {rail})
RGATE GATE VG 1k

XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core

.control
set num_threads=1
save v(VTA) v(VTB) v(xcore.nx) @m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 2100u 0 1u

* leg current at the balance of the taps, at the release and where it engages again
let leg = abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
let diff = v(VTA) - v(VTB)
meas tran leg_nominal find leg when diff=0 cross=1
meas tran leg_release find leg when v(xcore.nx)=0.8 rise=1
meas tran leg_engage find leg when v(xcore.nx)=0.8 fall=1
let nominal_ua = leg_nominal*1e6
let release_pct = leg_release/leg_nominal*100
let engage_pct = leg_engage/leg_nominal*100
print nominal_ua release_pct engage_pct
.endc
.end
