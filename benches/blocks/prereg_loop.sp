* Pregap pre-regulator loop gain in the macro
.include ../wires_idle.spice
.include ../trim_pins.spice
.include ../loads.spice
.param host_ramp=100n

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1

* the macro's blocks as in spice/pregap.spice, with the pass drain split from the rail
Xprereg VDD 0 VRR VRRP VRR VRRD VRR_OK pregap_prereg
Xbias VRR 0 VBP VBN VBNC VCP pregap_bias
Xota VRR 0 VTB VTA VG VBP VBNC pregap_ota
Xcore VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
Xctrl VRRD 0 VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl
Xmux VRR 0 VREF VEB TEST SELREF SELHALF SELVEB pregap_mux

* wire loads of spice/pregap.spice
Cw_vrr VRR 0 200f
Cw_vrrd VRRD 0 50f
Cw_vg VG 0 30f
Cw_vta VTA 0 20f
Cw_vtb VTB 0 20f
Cw_vref VREF 0 40f
Cw_veb VEB 0 30f
Cw_test TEST 0 60f

* double injection at the pass drain, where every path from VRR back to the pass gate opens
Vprobe VRR VRRP DC 0 AC 1
Iprobe 0 VRR DC 0 AC 0

* load step of 2 uA at 30 us
Iload VRR 0 DC 0 PWL(0 0 30u 0 30.1u 2u)

* steer the operating point to the running state
.nodeset v(VRR)=1.6 v(VRRP)=1.6 v(xprereg.vref)=0.84 v(xprereg.fb)=0.84 v(xprereg.vbn)=0.45 v(xprereg.vbp)=0.75 v(xprereg.s)=0 v(VREF)=0.6 v(xcore.va)=0.68 v(xcore.vb)=0.68 v(VEB)=0.7

.control
save v(VRR) v(VREF) i(Vprobe)

* Let a failed operating point fall back to a 200 us transient, long enough for the macro to settle.
optran 1 1 1 100n 200u 0
echo "operating point"
op
let vrr_op_v = v(VRR)
let vref_op_v = v(VREF)
print vrr_op_v vref_op_v

* confirm the state, then step the load
echo "transient with a 2 uA load step"
tran 10n 80u 0 20n
meas tran vrr_before_v find v(VRR) at=30u
meas tran vref_before_v find v(VREF) at=30u
let vrr_drift_mv = 1e3*abs(vrr_before_v - op1.vrr_op_v)
let vref_drift_mv = 1e3*abs(vref_before_v - op1.vref_op_v)
print vrr_drift_mv vref_drift_mv

* overshoot of the recovery past the settled value, against the dip
meas tran vrr_after_v avg v(VRR) from=70u to=80u
meas tran vrr_dip_v min v(VRR) from=30u to=70u
let dip_mark = vrr_dip_v + 20e-6
meas tran dip_time when v(VRR)=$&dip_mark fall=1 from=30u
meas tran vrr_over_v max v(VRR) from=$&dip_time to=70u
let dip_mv = 1e3*(vrr_after_v - vrr_dip_v)
let prereg_overshoot_pct = 100*(vrr_over_v - vrr_after_v)/(vrr_after_v - vrr_dip_v)
print dip_mv prereg_overshoot_pct

* voltage injection, then current injection
echo "loop gain by double injection"
ac dec 40 10 100meg
let v1 = v(VRR)
let i1 = -i(Vprobe)
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 10 100meg
let v2 = v(VRR)
let i2 = -i(Vprobe)

* loop gain from Tian's formula, phase unwrapped from low frequency
let delta = ac1.i1*v2 - ac1.v1*i2
let loop = -(delta + i2)/(delta + i2 + 1)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_phase = loop_phase - 360*floor((loop_phase[0] + 180)/360)
meas ac prereg_dc_gain_db find loop_db at=10
meas ac prereg_ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
let prereg_pm_deg = 180 + phase_at_ugf

* gain margin over the band where the phase is past -180, 100 dB where it never gets there
let past = loop_phase lt -180
let margin = -loop_db*past + 100*(1 - past)
let prereg_gm_db = vecmin(margin)

* Estimate the overshoot that a two-pole loop of this margin gives, with damping near margin/100.
let damping = prereg_pm_deg/100
let damping = (damping + 0.9 - abs(damping - 0.9))/2
let expected_overshoot_pct = 100*exp(-pi*damping/sqrt(1 - damping^2))
print prereg_pm_deg prereg_gm_db expected_overshoot_pct
.endc
.end
