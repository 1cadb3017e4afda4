* Pregap test mux select and disturb bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_mux.spice

.param vrr=1.6 vsel={vrr-0.1}

* Rail from the pre-regulator
Vrail rail 0 {vrr}
Rrail rail vrr 2k

* Core outputs
Vcore core 0 0.6
Rcore core vref 300k
Cref vref 0 15p
Ieb bias veb 2u
Vbias bias 0 3.3
XQ 0 0 veb sky130_fd_pr__pnp_05v5_W3p40L3p40

* Select timing
.param t1=0.2m t2=1.2m t3=1.4m t4=2.4m t5=2.5m t6=3.5m t7=3.6m t8=3.8m t9=4.0m tr=5n
Vref_sel sref 0 pwl(0 0 {t1} 0 {t1+tr} {vsel} {t2} {vsel} {t2+tr} 0)
Vhalf_sel shalf 0 pwl(0 0 {t3} 0 {t3+tr} {vsel} {t4} {vsel} {t4+tr} 0 {t7} 0 {t7+tr} {vsel} {t8} {vsel} {t8+tr} 0)
Vveb_sel sveb 0 pwl(0 0 {t5} 0 {t5+tr} {vsel} {t6} {vsel} {t6+tr} 0 {t8} 0 {t8+tr} {vsel} {t9} {vsel} {t9+tr} 0)
Rref_sel sref selref 1k
Rhalf_sel shalf selhalf 1k
Rveb_sel sveb selveb 1k

* Tester load
Rtest test pin 1k
Ctest pin 0 100p

Xmux vrr 0 vref veb test selref selhalf selveb pregap_mux

* Copy of one divider leg at its own bias, to take the divider out of the idle figure
Vcal cal 0 {vrr/2}
XRcal cal 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=542

.control
set num_threads=1
option method=gear
save v(vref) v(pin) v(veb) v(xmux.half) v(vrr) i(vrail) i(vcal)
tran 0.5u 4.2m 0 2u

* Idle current with nothing selected
meas tran i_idle avg i(vrail) from=0.1m to=0.2m
meas tran v_half_idle avg v(xmux.half) from=0.1m to=0.2m
meas tran v_rail_idle avg v(vrr) from=0.1m to=0.2m
meas tran i_cal avg i(vcal) from=0.1m to=0.2m

* Pin against each node 1 ms after its select
meas tran pin_ref find v(pin) at=1.2m
meas tran node_ref find v(vref) at=1.2m
meas tran pin_half find v(pin) at=2.4m
meas tran node_half find v(xmux.half) at=2.4m
meas tran pin_veb find v(pin) at=3.5m
meas tran node_veb find v(veb) at=3.5m

* VREF kick from the T-switch turning off
meas tran kick_max max v(vref) from=1.2m to=1.4m
meas tran kick_min min v(vref) from=1.2m to=1.4m

* VREF excursion while stepping among the other nodes
meas tran vref_start find v(vref) at=1.4m
meas tran vref_max max v(vref) from=1.4m to=4.2m
meas tran vref_min min v(vref) from=1.4m to=4.2m

let pin_error_ref_mv = 1000*abs(pin_ref - node_ref)
let pin_error_half_mv = 1000*abs(pin_half - node_half)
let pin_error_veb_mv = 1000*abs(pin_veb - node_veb)
let vref_disturb_mv = 1000*max(vref_max - vref_start, vref_start - vref_min)
let vref_kick_mv = 1000*max(kick_max - node_ref, node_ref - kick_min)
let idle_ua = -1e6*i_idle
let divider_ua = -1e6*i_cal*(v_rail_idle - v_half_idle)/(v_rail_idle/2)
let idle_other_na = 1000*(idle_ua - divider_ua)
echo "vref_v = $&node_ref"
echo "half_v = $&node_half"
echo "veb_v = $&node_veb"
echo "pin_error_ref_mv = $&pin_error_ref_mv"
echo "pin_error_half_mv = $&pin_error_half_mv"
echo "pin_error_veb_mv = $&pin_error_veb_mv"
echo "vref_disturb_mv = $&vref_disturb_mv"
echo "vref_kick_mv = $&vref_kick_mv"
echo "idle_ua = $&idle_ua"
echo "divider_ua = $&divider_ua"
echo "idle_other_na = $&idle_other_na"
.endc
.end
