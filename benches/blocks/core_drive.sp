* Pregap core gate drive of the dead state and detector margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_core.spice
.temp -40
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

* gate line forced in place of the OTA, swept slowly from off to beyond the balance
* The injection is fed from VSS, so the legs alone set VA.
VGATE GATE 0 PWL(0 {rail} 100u {rail} 1100u 0.5)
RGATE GATE VG 1k
VFEED VINJ 0 0

XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VINJ pregap_core

.control
set num_threads=1
save v(VRR) v(VG) v(VTA) v(VTB) v(xcore.va) v(xcore.vs) @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 1100u 0 1u

* running leg at the balance of the taps, and Q1 against the released replica there
let leg = abs(@m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let diff = v(VTA) - v(VTB)
let margin = v(xcore.va) - v(xcore.vs)
meas tran t_balance when diff=0 cross=last
meas tran leg_nominal find leg at=t_balance
meas tran margin_v find margin at=t_balance
let nominal_ua = 1e6*leg_nominal
let running_margin_mv = 1e3*margin_v
print nominal_ua running_margin_mv

* gate drive and VA where the legs carry 30% of their running current
let fraction = leg/leg_nominal
meas tran t_dead when fraction=0.3 cross=1
meas tran vg_dead find v(VG) at=t_dead
meas tran va_dead find v(xcore.va) at=t_dead
meas tran vrr_dead find v(VRR) at=t_dead
let dead_drive_v = vrr_dead - vg_dead
print dead_drive_v va_dead
.endc
.end
