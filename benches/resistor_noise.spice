* Pregap res_xhigh_po thermal noise
* Written by scripts/resistor_noise.py from spice/; do not edit.
* The kit's res_xhigh_po body is a behavioural element that ngspice gives no thermal noise, so each one
* gets a noise current of 4kT/R across it here, from a 2000 ohm/sq estimate of R. The source is a
* resistor of value R on a node of its own, whose open-circuit noise drives a transconductance of 1/R.

* xdut.xprereg.xrbm
Rthermal_xprereg_xrbm thermal_xprereg_xrbm 0 244495
Gthermal_xprereg_xrbm xdut.xprereg.rs 0 thermal_xprereg_xrbm 0 4.09006e-06
* xdut.xprereg.xry
Rthermal_xprereg_xry thermal_xprereg_xry 0 3.97919e+06
Gthermal_xprereg_xry xdut.xprereg.vref 0 thermal_xprereg_xry 0 2.51307e-07
* xdut.xprereg.xrx
Rthermal_xprereg_xrx thermal_xprereg_xrx 0 2.7547e+06
Gthermal_xprereg_xrx xdut.xprereg.vref xdut.xprereg.eq thermal_xprereg_xrx 0 3.63016e-07
* xdut.xprereg.xrlf
Rthermal_xprereg_xrlf thermal_xprereg_xrlf 0 448577
Gthermal_xprereg_xrlf xdut.xprereg.lr 0 thermal_xprereg_xrlf 0 2.22927e-06
* xdut.xprereg.xrfa
Rthermal_xprereg_xrfa thermal_xprereg_xrfa 0 3.33973e+06
Gthermal_xprereg_xrfa xdut.vrr xdut.xprereg.fb thermal_xprereg_xrfa 0 2.99425e-07
* xdut.xprereg.xrfb
Rthermal_xprereg_xrfb thermal_xprereg_xrfb 0 407761
Gthermal_xprereg_xrfb xdut.xprereg.fb xdut.xprereg.tcl thermal_xprereg_xrfb 0 2.45242e-06
* xdut.xprereg.xrfc
Rthermal_xprereg_xrfc thermal_xprereg_xrfc 0 2.23089e+06
Gthermal_xprereg_xrfc xdut.xprereg.tcl xdut.xprereg.gt thermal_xprereg_xrfc 0 4.48252e-07
* xdut.xprereg.xrfd
Rthermal_xprereg_xrfd thermal_xprereg_xrfd 0 1.05402e+06
Gthermal_xprereg_xrfd xdut.xprereg.gt 0 thermal_xprereg_xrfd 0 9.48749e-07
* xdut.xprereg.xrs
Rthermal_xprereg_xrs thermal_xprereg_xrs 0 883951
Gthermal_xprereg_xrs xdut.xprereg.sb xdut.xprereg.s thermal_xprereg_xrs 0 1.13128e-06
* xdut.xprereg.xrg
Rthermal_xprereg_xrg thermal_xprereg_xrg 0 4.62545e+06
Gthermal_xprereg_xrg xdut.xprereg.g xdut.vrr thermal_xprereg_xrg 0 2.16195e-07
* xdut.xprereg.xrd
Rthermal_xprereg_xrd thermal_xprereg_xrd 0 199322
Gthermal_xprereg_xrd xdut.vrr xdut.vrrd thermal_xprereg_xrd 0 5.01701e-06
* xdut.xprereg.xro1
Rthermal_xprereg_xro1 thermal_xprereg_xro1 0 3.16967e+06
Gthermal_xprereg_xro1 xdut.vrrd xdut.xprereg.tap thermal_xprereg_xro1 0 3.15491e-07
* xdut.xprereg.xro2
Rthermal_xprereg_xro2 thermal_xprereg_xro2 0 5.44177e+06
Gthermal_xprereg_xro2 xdut.xprereg.tap xdut.xprereg.nh thermal_xprereg_xro2 0 1.83764e-07
* xdut.xprereg.xro3
Rthermal_xprereg_xro3 thermal_xprereg_xro3 0 2.65266e+06
Gthermal_xprereg_xro3 xdut.xprereg.nh 0 thermal_xprereg_xro3 0 3.7698e-07
* xdut.xbias.xrs
Rthermal_xbias_xrs thermal_xbias_xrs 0 171026
Gthermal_xbias_xrs xdut.xbias.ns 0 thermal_xbias_xrs 0 5.84707e-06
* xdut.xbias.xrnc
Rthermal_xbias_xrnc thermal_xbias_xrnc 0 1.24041e+06
Gthermal_xbias_xrnc xdut.xbias.nq 0 thermal_xbias_xrnc 0 8.06183e-07
* xdut.xbias.xrcp
Rthermal_xbias_xrcp thermal_xbias_xrcp 0 1.28259e+06
Gthermal_xbias_xrcp xdut.vrr xdut.xbias.np thermal_xbias_xrcp 0 7.79672e-07
* xdut.xota.xrr1
Rthermal_xota_xrr1 thermal_xota_xrr1 0 163164
Gthermal_xota_xrr1 xdut.xota.sr xdut.xota.rr1 thermal_xota_xrr1 0 6.12878e-06
* xdut.xota.xrr2
Rthermal_xota_xrr2 thermal_xota_xrr2 0 163164
Gthermal_xota_xrr2 xdut.xota.rr1 0 thermal_xota_xrr2 0 6.12878e-06
* xdut.xota.xrsp1
Rthermal_xota_xrsp1 thermal_xota_xrsp1 0 108762
Gthermal_xota_xrsp1 xdut.xota.sp xdut.xota.rsp1 thermal_xota_xrsp1 0 9.19437e-06
* xdut.xota.xrsp2
Rthermal_xota_xrsp2 thermal_xota_xrsp2 0 108762
Gthermal_xota_xrsp2 xdut.xota.rsp1 0 thermal_xota_xrsp2 0 9.19437e-06
* xdut.xota.xrsn1
Rthermal_xota_xrsn1 thermal_xota_xrsn1 0 108762
Gthermal_xota_xrsn1 xdut.xota.sn xdut.xota.rsn1 thermal_xota_xrsn1 0 9.19437e-06
* xdut.xota.xrsn2
Rthermal_xota_xrsn2 thermal_xota_xrsn2 0 108762
Gthermal_xota_xrsn2 xdut.xota.rsn1 0 thermal_xota_xrsn2 0 9.19437e-06
* xdut.xota.xrld1
Rthermal_xota_xrld1 thermal_xota_xrld1 0 206707
Gthermal_xota_xrld1 xdut.vrr xdut.xota.rld1 thermal_xota_xrld1 0 4.83776e-06
* xdut.xota.xrld2
Rthermal_xota_xrld2 thermal_xota_xrld2 0 206707
Gthermal_xota_xrld2 xdut.xota.rld1 xdut.xota.ld thermal_xota_xrld2 0 4.83776e-06
* xdut.xota.xrlo1
Rthermal_xota_xrlo1 thermal_xota_xrlo1 0 206707
Gthermal_xota_xrlo1 xdut.vrr xdut.xota.rlo1 thermal_xota_xrlo1 0 4.83776e-06
* xdut.xota.xrlo2
Rthermal_xota_xrlo2 thermal_xota_xrlo2 0 206707
Gthermal_xota_xrlo2 xdut.xota.rlo1 xdut.xota.lo thermal_xota_xrlo2 0 4.83776e-06
* xdut.xota.xrk
Rthermal_xota_xrk thermal_xota_xrk 0 339733
Gthermal_xota_xrk xdut.xota.nk xdut.xota.nkd thermal_xota_xrk 0 2.94349e-06
* xdut.xota.xrz
Rthermal_xota_xrz thermal_xota_xrz 0 236249
Gthermal_xota_xrz xdut.xota.o1 xdut.xota.nc thermal_xota_xrz 0 4.23282e-06
* xdut.xcore.xrl1
Rthermal_xcore_xrl1 thermal_xcore_xrl1 0 70201
Gthermal_xcore_xrl1 xdut.vrr xdut.xcore.nl1 thermal_xcore_xrl1 0 1.42448e-05
* xdut.xcore.xrl2
Rthermal_xcore_xrl2 thermal_xcore_xrl2 0 70201
Gthermal_xcore_xrl2 xdut.vrr xdut.xcore.nl2 thermal_xcore_xrl2 0 1.42448e-05
* xdut.xcore.xrl3
Rthermal_xcore_xrl3 thermal_xcore_xrl3 0 70201
Gthermal_xcore_xrl3 xdut.vrr xdut.xcore.nl3 thermal_xcore_xrl3 0 1.42448e-05
* xdut.xcore.xrl4
Rthermal_xcore_xrl4 thermal_xcore_xrl4 0 70201
Gthermal_xcore_xrl4 xdut.vrr xdut.xcore.nl4 thermal_xcore_xrl4 0 1.42448e-05
* xdut.xcore.xrcv
Rthermal_xcore_xrcv thermal_xcore_xrcv 0 1.19007e+06
Gthermal_xcore_xrcv xdut.vcp xdut.xcore.vcp4 thermal_xcore_xrcv 0 8.40284e-07
* xdut.xcore.xr1
Rthermal_xcore_xr1 thermal_xcore_xr1 0 61876
Gthermal_xcore_xr1 xdut.xcore.vb xdut.xcore.ve2 thermal_xcore_xr1 0 1.61613e-05
* xdut.xcore.xr2a1
Rthermal_xcore_xr2a1 thermal_xcore_xr2a1 0 77409.3
Gthermal_xcore_xr2a1 xdut.xcore.va xdut.xcore.na1 thermal_xcore_xr2a1 0 1.29183e-05
* xdut.xcore.xr2a2
Rthermal_xcore_xr2a2 thermal_xcore_xr2a2 0 77409.3
Gthermal_xcore_xr2a2 xdut.xcore.na1 xdut.xcore.na2 thermal_xcore_xr2a2 0 1.29183e-05
* xdut.xcore.xr2a3
Rthermal_xcore_xr2a3 thermal_xcore_xr2a3 0 77409.3
Gthermal_xcore_xr2a3 xdut.xcore.na2 xdut.xcore.na3 thermal_xcore_xr2a3 0 1.29183e-05
* xdut.xcore.xr2a4
Rthermal_xcore_xr2a4 thermal_xcore_xr2a4 0 77409.3
Gthermal_xcore_xr2a4 xdut.xcore.na3 xdut.vta thermal_xcore_xr2a4 0 1.29183e-05
* xdut.xcore.xr2a5
Rthermal_xcore_xr2a5 thermal_xcore_xr2a5 0 77409.3
Gthermal_xcore_xr2a5 xdut.vta xdut.xcore.na5 thermal_xcore_xr2a5 0 1.29183e-05
* xdut.xcore.xr2a6
Rthermal_xcore_xr2a6 thermal_xcore_xr2a6 0 77409.3
Gthermal_xcore_xr2a6 xdut.xcore.na5 xdut.xcore.na6 thermal_xcore_xr2a6 0 1.29183e-05
* xdut.xcore.xr2a7
Rthermal_xcore_xr2a7 thermal_xcore_xr2a7 0 77409.3
Gthermal_xcore_xr2a7 xdut.xcore.na6 xdut.xcore.na7 thermal_xcore_xr2a7 0 1.29183e-05
* xdut.xcore.xr2a8
Rthermal_xcore_xr2a8 thermal_xcore_xr2a8 0 77409.3
Gthermal_xcore_xr2a8 xdut.xcore.na7 0 thermal_xcore_xr2a8 0 1.29183e-05
* xdut.xcore.xr2b1
Rthermal_xcore_xr2b1 thermal_xcore_xr2b1 0 77409.3
Gthermal_xcore_xr2b1 xdut.xcore.vb xdut.xcore.nb1 thermal_xcore_xr2b1 0 1.29183e-05
* xdut.xcore.xr2b2
Rthermal_xcore_xr2b2 thermal_xcore_xr2b2 0 77409.3
Gthermal_xcore_xr2b2 xdut.xcore.nb1 xdut.xcore.nb2 thermal_xcore_xr2b2 0 1.29183e-05
* xdut.xcore.xr2b3
Rthermal_xcore_xr2b3 thermal_xcore_xr2b3 0 77409.3
Gthermal_xcore_xr2b3 xdut.xcore.nb2 xdut.xcore.nb3 thermal_xcore_xr2b3 0 1.29183e-05
* xdut.xcore.xr2b4
Rthermal_xcore_xr2b4 thermal_xcore_xr2b4 0 77409.3
Gthermal_xcore_xr2b4 xdut.xcore.nb3 xdut.vtb thermal_xcore_xr2b4 0 1.29183e-05
* xdut.xcore.xr2b5
Rthermal_xcore_xr2b5 thermal_xcore_xr2b5 0 77409.3
Gthermal_xcore_xr2b5 xdut.vtb xdut.xcore.nb5 thermal_xcore_xr2b5 0 1.29183e-05
* xdut.xcore.xr2b6
Rthermal_xcore_xr2b6 thermal_xcore_xr2b6 0 77409.3
Gthermal_xcore_xr2b6 xdut.xcore.nb5 xdut.xcore.nb6 thermal_xcore_xr2b6 0 1.29183e-05
* xdut.xcore.xr2b7
Rthermal_xcore_xr2b7 thermal_xcore_xr2b7 0 77409.3
Gthermal_xcore_xr2b7 xdut.xcore.nb6 xdut.xcore.nb7 thermal_xcore_xr2b7 0 1.29183e-05
* xdut.xcore.xr2b8
Rthermal_xcore_xr2b8 thermal_xcore_xr2b8 0 77409.3
Gthermal_xcore_xr2b8 xdut.xcore.nb7 0 thermal_xcore_xr2b8 0 1.29183e-05
* xdut.xcore.xr3b1
Rthermal_xcore_xr3b1 thermal_xcore_xr3b1 0 70201
Gthermal_xcore_xr3b1 vref xdut.xcore.nr1 thermal_xcore_xr3b1 0 1.42448e-05
* xdut.xcore.xr3b2
Rthermal_xcore_xr3b2 thermal_xcore_xr3b2 0 70201
Gthermal_xcore_xr3b2 xdut.xcore.nr1 xdut.xcore.nr2 thermal_xcore_xr3b2 0 1.42448e-05
* xdut.xcore.xr3b3
Rthermal_xcore_xr3b3 thermal_xcore_xr3b3 0 70201
Gthermal_xcore_xr3b3 xdut.xcore.nr2 xdut.xcore.nr3 thermal_xcore_xr3b3 0 1.42448e-05
* xdut.xcore.xr3b4
Rthermal_xcore_xr3b4 thermal_xcore_xr3b4 0 70201
Gthermal_xcore_xr3b4 xdut.xcore.nr3 xdut.xcore.nt4 thermal_xcore_xr3b4 0 1.42448e-05
* xdut.xcore.xr3t4
Rthermal_xcore_xr3t4 thermal_xcore_xr3t4 0 24073.6
Gthermal_xcore_xr3t4 xdut.xcore.nt4 xdut.xcore.nt3 thermal_xcore_xr3t4 0 4.15393e-05
* xdut.xcore.xr3t3
Rthermal_xcore_xr3t3 thermal_xcore_xr3t3 0 12012
Gthermal_xcore_xr3t3 xdut.xcore.nt3 xdut.xcore.nt2 thermal_xcore_xr3t3 0 8.32499e-05
* xdut.xcore.xr3t2
Rthermal_xcore_xr3t2 thermal_xcore_xr3t2 0 5977.67
Gthermal_xcore_xr3t2 xdut.xcore.nt2 xdut.xcore.nt1 thermal_xcore_xr3t2 0 0.000167289
* xdut.xcore.xr3t1a
Rthermal_xcore_xr3t1a thermal_xcore_xr3t1a 0 5977.67
Gthermal_xcore_xr3t1a xdut.xcore.nt1 xdut.xcore.nt0 thermal_xcore_xr3t1a 0 0.000167289
* xdut.xcore.xr3t1b
Rthermal_xcore_xr3t1b thermal_xcore_xr3t1b 0 5977.67
Gthermal_xcore_xr3t1b xdut.xcore.nt1 xdut.xcore.nt0 thermal_xcore_xr3t1b 0 0.000167289
* xdut.xcore.xr3t0a
Rthermal_xcore_xr3t0a thermal_xcore_xr3t0a 0 5977.67
Gthermal_xcore_xr3t0a xdut.xcore.nt0 0 thermal_xcore_xr3t0a 0 0.000167289
* xdut.xcore.xr3t0b
Rthermal_xcore_xr3t0b thermal_xcore_xr3t0b 0 5977.67
Gthermal_xcore_xr3t0b xdut.xcore.nt0 0 thermal_xcore_xr3t0b 0 0.000167289
* xdut.xcore.xr3t0c
Rthermal_xcore_xr3t0c thermal_xcore_xr3t0c 0 5977.67
Gthermal_xcore_xr3t0c xdut.xcore.nt0 0 thermal_xcore_xr3t0c 0 0.000167289
* xdut.xcore.xr3t0d
Rthermal_xcore_xr3t0d thermal_xcore_xr3t0d 0 5977.67
Gthermal_xcore_xr3t0d xdut.xcore.nt0 0 thermal_xcore_xr3t0d 0 0.000167289
* xdut.xctrl.xrref
Rthermal_xctrl_xrref thermal_xctrl_xrref 0 1.19724e+07
Gthermal_xctrl_xrref xdut.vrrd xdut.xctrl.pullbias thermal_xctrl_xrref 0 8.35255e-08
* xdut.xctrl.xrup
Rthermal_xctrl_xrup thermal_xctrl_xrup 0 1.19724e+07
Gthermal_xctrl_xrup xdut.vrrd trim4 thermal_xctrl_xrup 0 8.35255e-08
* xdut.xmux.xrht
Rthermal_xmux_xrht thermal_xmux_xrht 0 3.68667e+06
Gthermal_xmux_xrht xdut.vrr xdut.xmux.half thermal_xmux_xrht 0 2.71247e-07
* xdut.xmux.xrhb
Rthermal_xmux_xrhb thermal_xmux_xrhb 0 3.68667e+06
Gthermal_xmux_xrhb xdut.xmux.half 0 thermal_xmux_xrhb 0 2.71247e-07
* xdut.xmux.xrbt
Rthermal_xmux_xrbt thermal_xmux_xrbt 0 1.84313e+06
Gthermal_xmux_xrbt xdut.xmux.boost_top xdut.xmux.half thermal_xmux_xrbt 0 5.42554e-07
* xdut.xmux.xrbb
Rthermal_xmux_xrbb thermal_xmux_xrbb 0 1.84313e+06
Gthermal_xmux_xrbb xdut.xmux.half xdut.xmux.boost_bottom thermal_xmux_xrbb 0 5.42554e-07
