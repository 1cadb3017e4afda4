* Pregap core leg matching
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.param rail=1.6

* rail from the pre-regulator through its output impedance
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

* offset on the OTA input from the Q1 side, stepped by 1 mV once settled
VOFF VTAO VTA DC 0 PWL(0 0 300u 0 301u 1m)
XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XOTA VRR 0 VTB VTAO VG VBP VBNC pregap_ota
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
CLOAD VREF 0 1p

.control
set num_threads=1
save v(VREF) v(VRR) v(VG) v(VCP) v(VTA) v(VTB) v(VEB) v(xcore.va) v(xcore.vb)
save @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcore.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]

* power up, then step the offset
echo step power-up
tran 1u 400u 0 1u uic
meas tran vref_op_v find v(VREF) at=299u
meas tran vref_step_v find v(VREF) at=399u
meas tran vrr_v find v(VRR) at=299u
meas tran vg_v find v(VG) at=299u
meas tran vcp_v find v(VCP) at=299u
meas tran va_v find v(xcore.va) at=299u
meas tran veb_v find v(VEB) at=299u

echo step leg currents
meas tran leg1 find @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] at=299u
meas tran leg2 find @m.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] at=299u
meas tran leg3 find @m.xcore.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] at=299u
meas tran leg4 find @m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id] at=299u
let leg_ua = abs(leg1)*1e6
let leg2_ratio_pct = (leg2/leg1 - 1)*100
let leg3_ratio_pct = (leg3/leg1 - 1)*100
let leg4_ratio_pct = (leg4/leg1 - 1)*100
let leg32_ratio_pct = (leg3/leg2 - 1)*100
print leg_ua leg2_ratio_pct leg3_ratio_pct leg4_ratio_pct leg32_ratio_pct

echo step leg margins
let leg_margin_mv = 1e4
foreach dev xmp1 xmp2 xmp3 xmp4 xmc1 xmc2 xmc3 xmc4
  let m = (abs(@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo $dev margin $&m mV
  if m < leg_margin_mv
    let leg_margin_mv = m
  end
end
print leg_margin_mv

echo step gate line load
let vg_load_pf = 0
foreach dev xmp1 xmp2 xmp3 xmp4
  let vg_load_pf = vg_load_pf + abs(@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgg])*1e12
end
print vg_load_pf

* Refer the R2 tap ratio error to V_REF through the gain from the 1 mV offset step.
echo step tap ratio
meas tran vta_v find v(VTA) at=299u
meas tran vtb_v find v(VTB) at=299u
meas tran vb_v find v(xcore.vb) at=299u
let tap_error_pct = (vta_v/va_v/(vtb_v/vb_v) - 1)*100
let tap_gain = (vref_step_v - vref_op_v)/1m
let tap_vref_pct = tap_gain*tap_error_pct*vtb_v/vref_op_v
print tap_error_pct tap_gain tap_vref_pct
.endc
.end
