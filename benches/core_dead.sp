* Pregap core restart from the dead state
.include ../spice/pregap_bias.spice
.include ../spice/pregap_ota.spice
.include ../spice/pregap_core.spice
.param rail=1.6

* ideal rail through the pre-regulator's output impedance, one for each copy
VSUP SUP 0 DC {rail} PWL(0 0 10u {rail})
RSUP SUP VRR 2k
CRR VRR 0 100p
RSUPH SUP VRRH 2k
CRRH VRRH 0 100p

* trim code 16 through the controller's output resistance
VT4 B4 0 DC {rail} PWL(0 0 10u {rail})
VT0 B0 0 DC 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

* plain power-up for the running value
XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias
XOTA VRR 0 VTB VTA VG VBP VBNC pregap_ota
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core
CLOAD VREF 0 1p

* second copy with its gate line held
XBIASH VRRH 0 VBPH VBNH VBNCH VCPH pregap_bias
XOTAH VRRH 0 VTBH VTAH VGH VBPH VBNCH pregap_ota
XCOREH VRRH 0 VGH VCPH VTAH VTBH VREFH VEBH T0 T1 T2 T3 T4 VBPH VRRH pregap_core
CLOADH VREFH 0 1p

* once the core runs, hold its gate drive at vg_drive through 1 kohm for 50 us, with 1 us edges
VHOLD HOLD 0 PWL(0 0 80u 0 81u 1 131u 1 132u 0)
BHOLD 0 VGH I=v(HOLD)*({rail}-{vg_drive}-v(VGH))/1k

.control
save v(VREF) v(VREFH) v(VRRH) v(VGH) v(xcoreh.va) v(xcoreh.vs) v(xcoreh.nx)
tran 0.2u 182u 0 0.5u uic

* legs against the running ones, and Q1 against the replica, at the end of the hold
meas tran vref_run_v find v(VREF) at=181u
meas tran vref_held_v find v(VREFH) at=130u
meas tran hold_va_v find v(xcoreh.va) at=130u
meas tran hold_vs_v find v(xcoreh.vs) at=130u
let hold_leg_pct = 100*vref_held_v/vref_run_v
print hold_leg_pct

* release of the detector and V_REF 50 us after the hand-over
meas tran release_us when v(xcoreh.nx)=0.8 rise=1 td=131u
let release_after_us = 1e6*release_us - 132
print release_after_us
meas tran vref_restart_v find v(VREFH) at=181u
let restart_error_pct = 100*(vref_restart_v - vref_run_v)/vref_run_v
print restart_error_pct
.endc
.end
