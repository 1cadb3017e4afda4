* Pregap closed-loop steps of the core and pre-regulator loops
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.param host_ramp=10u

* macro blocks wired as in spice/pregap.spice, with the sense line split from the rail
Xprereg VDD 0 VRR VRR VRRS VRRD VRR_OK pregap_prereg
Xbias VRR 0 VBP VBN VBNC VCP pregap_bias
Xota VRR 0 VTB VTA VG VBP VBNC pregap_ota
Xcore VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
Xctrl VRRD 0 VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl
Xmux VRR 0 VREF VEB TEST SELREF SELHALF SELVEB pregap_mux
Cw_vrr VRR 0 200f
Cw_vrrd VRRD 0 50f
Cw_test TEST 0 60f

* Step the pre-regulator's sense line by 10 mV, so that VRR steps by -10 mV as after a reference step.
Vstep_prereg VRRS VRR DC 0 PULSE(0 10m 10u 20n 20n 1 2)

* Pull 5 nA out of the VTA tap, a small offset step that moves VREF by a few millivolts.
Istep_core VTA 0 DC 0 PULSE(0 5n 60u 20n 20n 1 2)

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1

.control
* Take the operating point from a power-up transient, because a plain one can land on a false state.
optran 0 0 0 2u 300u 0
save v(VREF) v(VRR) v(VG)
tran 20n 110u 0 50n

* pre-regulator step
meas tran vrr_before avg v(VRR) from=8u to=10u
meas tran vrr_after avg v(VRR) from=55u to=60u
meas tran vrr_low min v(VRR) from=10u to=60u
meas tran vrr_high max v(VRR) from=10u to=60u
let vrr_step = vrr_after - vrr_before
let vrr_swing = vrr_low - vrr_before
if vrr_step > 0
  let vrr_swing = vrr_high - vrr_before
end
let prereg_overshoot_pct = 100*(vrr_swing/vrr_step - 1)

* core step, seen as the legs' gate drive inside the loop
* Read VRR - VG rather than VG, which also follows the rail's own answer to the load change, or VREF,
* which its filter smooths.
let drive = v(VRR) - v(VG)
meas tran drive_before avg drive from=55u to=60u
meas tran drive_after avg drive from=105u to=110u
meas tran drive_low min drive from=60u to=110u
meas tran drive_high max drive from=60u to=110u
let drive_step = drive_after - drive_before
let drive_swing = drive_low - drive_before
if drive_step > 0
  let drive_swing = drive_high - drive_before
end
let core_overshoot_pct = 100*(drive_swing/drive_step - 1)
meas tran vref_before avg v(VREF) from=55u to=60u
meas tran vref_after avg v(VREF) from=105u to=110u
let vref_step = vref_after - vref_before
let vref_step_mv = 1e3*vref_step
let vrr_step_mv = 1e3*vrr_step
let drive_step_mv = 1e3*drive_step
print vrr_step_mv prereg_overshoot_pct vref_step_mv drive_step_mv core_overshoot_pct
.endc
.end
