* Pregap pre-regulator rail under mismatch

* supply
Vsupply supply_drive 0 DC {vdd}
Rsupply supply_drive VDD 1
Xprereg VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

* Load the rail with the current that the macro draws from it, so that the core's own states
* stay out of the spread of VRR.
Rload VRR 0 107k
Cload VRR 0 20p
Rcontrol VRRD 0 8Meg

* steer the operating point to the running state
.nodeset v(VRR)=1.6 v(xprereg.vref)=0.84

.control
save v(VRR) v(xprereg.vref) v(xprereg.fb) v(xprereg.rs)
echo "operating point"
op
let vrr_op_v = v(VRR)
let prereg_ref_v = v(xprereg.vref)
let amp_offset_mv = 1e3*(v(xprereg.fb) - v(xprereg.vref))
let ptat_drop_mv = 1e3*v(xprereg.rs)
print vrr_op_v prereg_ref_v amp_offset_mv ptat_drop_mv

* confirm the state with a short transient
echo "transient from the operating point"
tran 20n 20u 0 50n
meas tran vrr_v find v(VRR) at=20u
let vrr_drift_mv = 1e3*abs(vrr_v - op1.vrr_op_v)
print vrr_drift_mv
.endc
.end
