* Pregap core start-up release threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6

* rail and trim code 16
VSUP VRR 0 {vrail}
VT4 B4 0 {vbit}
VT0 B0 0 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

* gate line forced in place of the OTA, loop open
VGATE GATE 0 {vrail}
RGATE GATE VG 1k

XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VBN pregap_core

.control
set num_threads=1
set vhi = 1.6
save v(VTA) v(VTB) v(xcore.nxb) @m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]

* raise the leg current, then lower it again
echo step sweep up
dc VGATE $vhi 0 -2m
let leg = abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
let diff = v(VTA) - v(VTB)
meas dc vg_nominal when diff=0 fall=last
meas dc leg_nominal find leg when diff=0 fall=last
meas dc leg_release find leg when v(xcore.nxb)=0.7 rise=last
let release_pct = leg_release/leg_nominal*100
print release_pct
echo step sweep down
dc VGATE 0 $vhi 2m
let leg = abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
meas dc leg_engage find leg when v(xcore.nxb)=0.7 fall=1
let engage_pct = leg_engage/dc1.leg_nominal*100
print engage_pct
.endc
.end
