* Pregap core loop operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6

* rail from the pre-regulator through its output impedance
VSUP SUP 0 PWL(0 0 10u {vrail})
RSUP SUP VRR 2k
CRR VRR 0 100p

* separate feeds so that each block current can be read
VIB VRR VRRB 0
VIO VRR VRRO 0
VIC VRR VRRC 0

* trim bits through the controller's output resistance
VT4 B4 0 {vbit}
VT3 B3 0 0
VT2 B2 0 0
VT1 B1 0 0
VT0 B0 0 0
RT4 B4 T4 1k
RT3 B3 T3 1k
RT2 B2 T2 1k
RT1 B1 T1 1k
RT0 B0 T0 1k

XBIAS VRRB 0 VBP VBN VBNC VCP pregap_bias
XOTA VRRO 0 VTB VTA VG VBP VBNC pregap_ota
XCORE VRRC 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRRC pregap_core

* next stage, the test mux T-switch input and wiring
CLOAD VREF 0 0.2p

.control
set num_threads=1
set vhi = 1.6
save v(VRR) v(VREF) v(VG) v(VEB) v(VTA) v(VTB) i(VIB) i(VIO) i(VIC)

* settle at code 16 from a rail ramp
echo step code 16
tran 1u 400u uic
meas tran vref_v find v(VREF) at=399u
meas tran veb_v find v(VEB) at=399u
meas tran vg_v find v(VG) at=399u
meas tran ib find i(VIB) at=399u
meas tran io find i(VIO) at=399u
meas tran ic find i(VIC) at=399u
let ibias_block_ua = ib*1e6
let ota_ua = io*1e6
let core_ua = ic*1e6
print ibias_block_ua ota_ua core_ua

* margins at the end of the code 16 run
echo step margins
let ibias_ua = 8*@m.xbias.xm2a.msky130_fd_pr__nfet_01v8[id]*1e6
let leg_ua = abs(@m.xcore.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let startup_residual_na = abs(@m.xcore.xmisw.msky130_fd_pr__pfet_01v8[id])*1e9
print ibias_ua leg_ua startup_residual_na
* leg margins above saturation
let leg_margin_mv = 1e4
foreach dev xmp1 xmp2 xmp3 xmp4 xmc1 xmc2 xmc3 xmc4
  let m = (abs(@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo $dev margin $&m mV
  if m < leg_margin_mv
    let leg_margin_mv = m
  end
end
print leg_margin_mv

* OTA margins above saturation
let ota_margin_mv = 1e4
foreach dev xm1 xm2 xm3 xm8 xm9 xm10
  let m = (abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo $dev margin $&m mV
  if m < ota_margin_mv
    let ota_margin_mv = m
  end
end
foreach dev xm4 xm5 xm6 xm7 xm11
  let m = (abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo $dev margin $&m mV
  if m < ota_margin_mv
    let ota_margin_mv = m
  end
end
print ota_margin_mv

* read the codes at both ends
echo step code 0
alter VT4 dc=0
tran 1u 400u uic
meas tran vref_code0_v find v(VREF) at=399u
echo step code 31
alter VT4 dc=$vhi
alter VT3 dc=$vhi
alter VT2 dc=$vhi
alter VT1 dc=$vhi
alter VT0 dc=$vhi
tran 1u 400u uic
meas tran vref_code31_v find v(VREF) at=399u
alter VT3 dc=0
alter VT2 dc=0
alter VT1 dc=0
alter VT0 dc=0

.endc
.end
