* Pregap loop gain of the core and pre-regulator loops
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* the macro's blocks, wired as in spice/pregap.spice but with both loops broken
Xprereg VDD 0 vrr_out vrr_sense VRRD VRR_OK pregap_prereg
Xbias vrr_out 0 VBP VBN VBNC VCP pregap_bias
Xota vrr_out 0 VTB VTA vg_out VBP VBN VBNC pregap_ota
Xcore vrr_out 0 vg_in VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VBN pregap_core
Xctrl VRRD 0 VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl
Xmux vrr_out 0 VREF VEB TEST SELREF SELHALF SELVEB pregap_mux

* wire loads of spice/pregap.spice
Cw_vrr vrr_out 0 200f
Cw_vrrd VRRD 0 50f
Cw_vg vg_in 0 30f
Cw_vta VTA 0 20f
Cw_vtb VTB 0 20f
Cw_vref VREF 0 40f
Cw_veb VEB 0 30f
Cw_test TEST 0 60f

* break each loop with a choke and inject through a large capacitor, which keeps the DC point
Lbreak_core vg_out vg_in 1e12
Cinject_core vg_in core_drive 1
Vinject_core core_drive 0 DC 0 AC 0
Lbreak_prereg vrr_out vrr_sense 1e12
Cinject_prereg vrr_sense prereg_drive 1
Vinject_prereg prereg_drive 0 DC 0 AC 0

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1

.control
save v(vg_out) v(vg_in) v(vrr_out) v(vrr_sense) v(VREF)
op
let vref_op_v = v(VREF)
print vref_op_v

* smallest saturation margin of the OTA devices (the diode XM8 is left out)
let margin1 = abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin2 = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin3 = abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin4 = abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let margin5 = abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let margin6 = abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let margin7 = abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let margin9 = abs(@m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin10 = abs(@m.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin11 = abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let ota_margin = margin1
let ota_margin = (ota_margin + margin2 - abs(ota_margin - margin2))/2
let ota_margin = (ota_margin + margin3 - abs(ota_margin - margin3))/2
let ota_margin = (ota_margin + margin4 - abs(ota_margin - margin4))/2
let ota_margin = (ota_margin + margin5 - abs(ota_margin - margin5))/2
let ota_margin = (ota_margin + margin6 - abs(ota_margin - margin6))/2
let ota_margin = (ota_margin + margin7 - abs(ota_margin - margin7))/2
let ota_margin = (ota_margin + margin9 - abs(ota_margin - margin9))/2
let ota_margin = (ota_margin + margin10 - abs(ota_margin - margin10))/2
let ota_margin = (ota_margin + margin11 - abs(ota_margin - margin11))/2
let ota_margin_mv = 1e3*ota_margin

* start-up currents left once running
let core_start_na = 1e9*abs(@m.xcore.xmisw.msky130_fd_pr__pfet_01v8[id])
let prereg_start_na = 1e9*abs(@m.xprereg.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id])
print ota_margin_mv core_start_na prereg_start_na

* core loop
alter vinject_core acmag = 1
ac dec 20 1 100meg
let core_gain = -v(vg_out)/v(vg_in)
let core_db = db(core_gain)
let core_phase = 180/pi*cph(core_gain)
let core_phase = core_phase - 360*floor((core_phase[0] + 180)/360)
meas ac core_dc_db find core_db at=1
meas ac core_ugf_hz when core_db=0 fall=1
meas ac core_phase_ugf find core_phase when core_db=0 fall=1
let core_pm_deg = 180 + core_phase_ugf
print core_pm_deg

* pre-regulator loop
alter vinject_core acmag = 0
alter vinject_prereg acmag = 1
ac dec 20 1 100meg
let prereg_gain = -v(vrr_out)/v(vrr_sense)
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
