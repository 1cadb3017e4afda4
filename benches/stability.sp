* Pregap loop gain of the core and pre-regulator loops
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.param host_ramp=10u

* macro blocks wired as in spice/pregap.spice, with a probe in each loop
Xprereg VDD 0 VRR VRRP VRR VRRD VRR_OK pregap_prereg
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

* copy of the pre-regulator's start-up switch XMSW, because the extraction renumbers the block's devices
Ecopy_g copy_g 0 xprereg.g 0 1
Ecopy_sb copy_sb 0 xprereg.sb 0 1
Vcopy_sw copy_sb copy_drain 0
Xcopy_sw copy_drain copy_g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* copies of the OTA devices whose saturation margin is read, every terminal driven through a buffer
Ecopy_vrr copy_vrr 0 VRR 0 1
Ecopy_vbp copy_vbp 0 VBP 0 1
Ecopy_vbnc copy_vbnc 0 VBNC 0 1
Ecopy_inp copy_inp 0 VTB 0 1
Ecopy_inn copy_inn 0 VTA 0 1
Ecopy_out copy_out 0 vg_drive 0 1
Ecopy_nt copy_nt 0 xota.nt 0 1
Ecopy_nfp copy_nfp 0 xota.nfp 0 1
Ecopy_nfn copy_nfn 0 xota.nfn 0 1
Ecopy_nr copy_nr 0 xota.nr 0 1
Ecopy_o1 copy_o1 0 xota.o1 0 1
Ecopy_nd copy_nd 0 xota.nd 0 1
Ecopy_lo copy_lo 0 xota.lo 0 1
Ecopy_sp copy_sp 0 xota.sp 0 1
Ecopy_sn copy_sn 0 xota.sn 0 1
Ecopy_nk copy_nk 0 xota.nk 0 1
Xcopy_xmt copy_nt copy_vbp copy_vrr copy_vrr sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Xcopy_xmp copy_nfp copy_inp copy_nt copy_vrr sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
Xcopy_xmn copy_nfn copy_inn copy_nt copy_vrr sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
Xcopy_xmrp copy_nr copy_vbp copy_vrr copy_vrr sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xcopy_xmlo copy_o1 copy_nd copy_lo copy_vrr sky130_fd_pr__pfet_01v8_lvt w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Xcopy_xmo copy_out copy_o1 copy_vrr copy_vrr sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Xcopy_xmsp copy_nfp copy_nr copy_sp 0 sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
Xcopy_xmsn copy_nfn copy_nr copy_sn 0 sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
Xcopy_xmcp copy_o1 copy_vbnc copy_nfp 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xcopy_xmcn copy_nd copy_vbnc copy_nfn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xcopy_xmk copy_out copy_nk 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* Tian probes, a series source and a shunt current at each break
Vprobe_core VG vg_drive DC 0 AC 0
Iprobe_core 0 VG DC 0 AC 0
* Break the pre-regulator at the pass drain, where every path from VRR back to the pass gate opens.
Vprobe_prereg VRR VRRP DC 0 AC 0
Iprobe_prereg 0 VRR DC 0 AC 0

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1

.option keepopinfo

.control
* Take every operating point from a power-up transient. The macro has a zero-current state, and a plain
* operating point also lands on unstable equilibria of the pre-regulator or on false states of the poly resistors.
optran 0 0 0 2u 300u 0
save i(Vinj) i(Vcopy_sw) v(VREF) v(VRR) v(VG) v(vg_drive) v(VTA) v(VTB) i(Vprobe_core) i(Vprobe_prereg)

* core loop, voltage then current injection
alter @vprobe_core[acmag] = 1
ac dec 20 1 100meg

* state found, and what it leaves of the start-up currents
setplot op1
let vref_op_v = v(VREF)
let vrr_op_v = v(VRR)
print vref_op_v vrr_op_v
let core_start_na = 1e9*abs(i(Vinj))
let prereg_start_na = 1e9*abs(i(Vcopy_sw))
print core_start_na prereg_start_na

* smallest margin above saturation in the OTA, its diodes and capacitors left out
* The copies carry the drawn units' sizes, where the layout splits a device, and every unit of a pair
* sits at the same node voltages.
let ota_margin_mv = 1e4
foreach device xmt xmp xmn xmrp xmlo xmo
  let margin = 1e3*(abs(@m.xcopy_{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcopy_{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if margin < ota_margin_mv
    let ota_margin_mv = margin
  end
end
foreach device xmsp xmsn xmcp xmcn xmk
  let margin = 1e3*(abs(@m.xcopy_{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcopy_{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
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
let v1 = v(VRR)
let i1 = -i(Vprobe_prereg)
alter @vprobe_prereg[acmag] = 0
alter @iprobe_prereg[acmag] = 1
ac dec 20 1 100meg
let delta = ac3.i1*v(VRR) + ac3.v1*i(Vprobe_prereg)
let prereg_gain = -(delta - i(Vprobe_prereg))/(delta - i(Vprobe_prereg) + 1)
let prereg_db = db(prereg_gain)
let prereg_phase = 180/pi*cph(prereg_gain)
let prereg_phase = prereg_phase - 360*floor((prereg_phase[0] + 180)/360)
meas ac prereg_dc_db find prereg_db at=1
meas ac prereg_ugf_hz when prereg_db=0 fall=1
meas ac prereg_phase_ugf find prereg_phase when prereg_db=0 fall=1
let prereg_pm_deg = 180 + prereg_phase_ugf
print prereg_pm_deg

* gain margin where the phase first passes -180 degrees above the crossover
let prereg_ugf = prereg_ugf_hz
meas ac prereg_gm_hz when prereg_phase=-180 cross=1 from=$&prereg_ugf
meas ac prereg_gm_gain_db find prereg_db at=$&prereg_gm_hz
let prereg_gain_margin_db = -prereg_gm_gain_db
print prereg_gain_margin_db
.endc
.end
