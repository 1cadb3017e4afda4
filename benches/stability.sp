* Pregap loop gain of the core and pre-regulator loops
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.param host_ramp=10u

* macro blocks wired as in spice/pregap.spice, with a probe in each loop
Xprereg VDD 0 VRR VRRS VRRD VRR_OK pregap_prereg
Xbias VRR 0 VBP VBN VBNC VCP pregap_bias
Xota VRR 0 VTB VTA vg_drive VBP VBNC pregap_ota
Xcore VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VINJ pregap_core
Xctrl VRRD 0 VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl
Xmux VRR 0 VREF VEB TEST SELREF SELHALF SELVEB pregap_mux
Cw_vrr VRR 0 200f
Cw_vrrd VRRD 0 50f
Cw_test TEST 0 60f

* feed of the core's start-up injection, read once the core runs
Vinj VRR VINJ 0

* Tian probes, a series source and a shunt current at each break
Vprobe_core VG vg_drive DC 0 AC 0
Iprobe_core 0 VG DC 0 AC 0
Vprobe_prereg VRRS VRR DC 0 AC 0
Iprobe_prereg 0 VRRS DC 0 AC 0

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1

.option keepopinfo

.control
* Take every operating point from a power-up transient. The macro has a zero-current state, and a plain
* operating point also lands on unstable equilibria of the pre-regulator or on false states of the poly resistors.
optran 0 0 0 2u 300u 0
save i(Vinj) v(VREF) v(VRR) v(VG) v(vg_drive) v(VTA) v(VTB) v(VRRS) i(Vprobe_core) i(Vprobe_prereg)

* core loop, voltage then current injection
alter @vprobe_core[acmag] = 1
ac dec 20 1 100meg

* state found, and what it leaves of the start-up currents
setplot op1
let vref_op_v = v(VREF)
let vrr_op_v = v(VRR)
print vref_op_v vrr_op_v
let core_start_na = 1e9*abs(i(Vinj))
let prereg_start_na = 1e9*abs(@m.xprereg.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id])
print core_start_na prereg_start_na

* smallest margin above saturation in the OTA, its diodes and capacitors left out
let ota_margin_mv = 1e4
foreach device xmt xmp1 xmp2 xmp3 xmp4 xmn1 xmn2 xmn3 xmn4 xmrp xmlo xmo
  let margin = 1e3*(abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if margin < ota_margin_mv
    let ota_margin_mv = margin
  end
end
foreach device xmsp xmsn xmcp xmcn xmk
  let margin = 1e3*(abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < ota_margin_mv
    let ota_margin_mv = margin
  end
end
print ota_margin_mv
setplot ac1
let v1 = v(VG)
let i1 = -i(Vprobe_core)
let ota_in = v(VTB) - v(VTA)
let ota_gain = v(vg_drive)/ota_in
let ota_db = db(ota_gain)
meas ac ota_gain_db find ota_db at=1
alter @vprobe_core[acmag] = 0
alter @iprobe_core[acmag] = 1
ac dec 20 1 100meg
let delta = ac1.i1*v(VG) + ac1.v1*i(Vprobe_core)
let core_gain = -(delta - i(Vprobe_core))/(delta - i(Vprobe_core) + 1)
let core_db = db(core_gain)
let core_phase = 180/pi*cph(core_gain)
let core_phase = core_phase - 360*floor((core_phase[0] + 180)/360)
meas ac core_dc_db find core_db at=1
meas ac core_ugf_hz when core_db=0 fall=1
meas ac core_phase_ugf find core_phase when core_db=0 fall=1
let core_pm_deg = 180 + core_phase_ugf
print core_pm_deg
alter @iprobe_core[acmag] = 0

* pre-regulator loop, voltage then current injection
alter @vprobe_prereg[acmag] = 1
ac dec 20 1 100meg
let v1 = v(VRRS)
let i1 = -i(Vprobe_prereg)
alter @vprobe_prereg[acmag] = 0
alter @iprobe_prereg[acmag] = 1
ac dec 20 1 100meg
let delta = ac3.i1*v(VRRS) + ac3.v1*i(Vprobe_prereg)
let prereg_gain = -(delta - i(Vprobe_prereg))/(delta - i(Vprobe_prereg) + 1)
let prereg_db = db(prereg_gain)
let prereg_phase = 180/pi*cph(prereg_gain)
let prereg_phase = prereg_phase - 360*floor((prereg_phase[0] + 180)/360)
meas ac prereg_dc_db find prereg_db at=1
meas ac prereg_ugf_hz when prereg_db=0 fall=1
meas ac prereg_phase_ugf find prereg_phase when prereg_db=0 fall=1
let prereg_pm_deg = 180 + prereg_phase_ugf
print prereg_pm_deg
.endc
.end
