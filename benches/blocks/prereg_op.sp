* Pregap pre-regulator operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_prereg.spice
.temp 27
.param vsupply=3.3

VSUP VSRC 0 {vsupply}
RSUP VSRC VDD 1

XDUT VDD 0 VRR VRR VRR VRRD VRR_OK pregap_prereg

RLOAD VRR 0 107k
CLOAD VRR 0 20p
RCTL VRRD 0 8Meg

* Solve with no nodeset, so that the solver finds the state by itself.
.control
set num_threads=1
save VRR VRRD VRR_OK VDD i(VSUP) XDUT.G XDUT.S XDUT.VBN XDUT.VREF XDUT.PG
op
let vrr_op_v = v(vrr)
let vrrd_op_v = v(vrrd)
let vrr_ok_op_v = v(vrr_ok)
let vbn_op_v = v(xdut.vbn)
let vref_op_v = v(xdut.vref)
let gate_op_v = v(xdut.g)
let idd_op_ua = -i(vsup)*1e6
print vrr_op_v vrrd_op_v vrr_ok_op_v vbn_op_v vref_op_v gate_op_v idd_op_ua
.endc
.end
