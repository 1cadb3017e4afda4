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

* gate line forced in place of the OTA, loop open
VGATE GATE 0 DC {rail}
RGATE GATE VG 1k

XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VBN pregap_core

.control
set num_threads=1
let top = @vsup[dc]
let half = top/2
set top = "$&top"
set half = "$&half"
save v(VTA) v(VTB) v(xcore.nxb) @m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmisw.msky130_fd_pr__pfet_01v8[id]

* raise the leg current from zero
echo step sweep up
dc VGATE $top 0 -2m
let leg = abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
let diff = v(VTA) - v(VTB)
meas dc leg_nominal find leg when diff=0 cross=last
meas dc leg_release find leg when v(xcore.nxb)=$half rise=last
let release_pct = leg_release/leg_nominal*100
let nominal_ua = leg_nominal*1e6
print nominal_ua release_pct

* lower it again until the start-up engages
echo step sweep down
dc VGATE 0 $top 2m
let leg = abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
meas dc leg_engage find leg when v(xcore.nxb)=$half fall=1
let engage_pct = leg_engage/dc1.leg_nominal*100
print engage_pct
.endc
.end
