* Pregap res_xhigh_po thermal noise
* Written by scripts/resistor_noise.py from spice/; do not edit.
* The kit's res_xhigh_po body is a behavioural element that ngspice gives no thermal noise, so each one
* gets a noise current of 4kT/R across it here, from a 2000 ohm/sq estimate of R. The source is a
* resistor of value R on a node of its own, whose open-circuit noise drives a transconductance of 1/R.

* xdut.xprereg.xrbm
Rthermal0 thermal0 0 264903
Gthermal0 xdut.xprereg.rs 0 thermal0 0 3.77496e-06
* xdut.xprereg.xry
Rthermal1 thermal1 0 3.97919e+06
Gthermal1 xdut.xprereg.vref 0 thermal1 0 2.51307e-07
* xdut.xprereg.xrx
Rthermal2 thermal2 0 2.7547e+06
Gthermal2 xdut.xprereg.vref xdut.xprereg.eq thermal2 0 3.63016e-07
* xdut.xprereg.xrfa
Rthermal3 thermal3 0 3.33973e+06
Gthermal3 xdut.vrr xdut.xprereg.fb thermal3 0 2.99425e-07
* xdut.xprereg.xrfb
Rthermal4 thermal4 0 407761
Gthermal4 xdut.xprereg.fb xdut.xprereg.tcl thermal4 0 2.45242e-06
* xdut.xprereg.xrfc
Rthermal5 thermal5 0 2.23089e+06
Gthermal5 xdut.xprereg.tcl xdut.xprereg.gt thermal5 0 4.48252e-07
* xdut.xprereg.xrfd
Rthermal6 thermal6 0 1.05402e+06
Gthermal6 xdut.xprereg.gt 0 thermal6 0 9.48749e-07
* xdut.xprereg.xrs
Rthermal7 thermal7 0 883951
Gthermal7 xdut.xprereg.sb xdut.xprereg.s thermal7 0 1.13128e-06
* xdut.xprereg.xrg
Rthermal8 thermal8 0 4.62545e+06
Gthermal8 xdut.xprereg.g xdut.vrr thermal8 0 2.16195e-07
* xdut.xprereg.xrd
Rthermal9 thermal9 0 199322
Gthermal9 xdut.vrr xdut.vrrd thermal9 0 5.01701e-06
* xdut.xprereg.xro1
Rthermal10 thermal10 0 3.16967e+06
Gthermal10 xdut.vrrd xdut.xprereg.tap thermal10 0 3.15491e-07
* xdut.xprereg.xro2
Rthermal11 thermal11 0 5.44177e+06
Gthermal11 xdut.xprereg.tap xdut.xprereg.nh thermal11 0 1.83764e-07
* xdut.xprereg.xro3
Rthermal12 thermal12 0 2.65266e+06
Gthermal12 xdut.xprereg.nh 0 thermal12 0 3.7698e-07
* xdut.xbias.xrs
Rthermal13 thermal13 0 202436
Gthermal13 xdut.xbias.ns 0 thermal13 0 4.93983e-06
* xdut.xbias.xrnc
Rthermal14 thermal14 0 1.30604e+06
Gthermal14 xdut.xbias.nq 0 thermal14 0 7.65674e-07
* xdut.xbias.xrcp
Rthermal15 thermal15 0 1.35108e+06
Gthermal15 xdut.vrr xdut.xbias.np thermal15 0 7.40146e-07
* xdut.xota.xrr1
Rthermal16 thermal16 0 163164
Gthermal16 xdut.xota.sr xdut.xota.rr1 thermal16 0 6.12878e-06
* xdut.xota.xrr2
Rthermal17 thermal17 0 163164
Gthermal17 xdut.xota.rr1 0 thermal17 0 6.12878e-06
* xdut.xota.xrsp1
Rthermal18 thermal18 0 108762
Gthermal18 xdut.xota.sp xdut.xota.rsp1 thermal18 0 9.19437e-06
* xdut.xota.xrsp2
Rthermal19 thermal19 0 108762
Gthermal19 xdut.xota.rsp1 0 thermal19 0 9.19437e-06
* xdut.xota.xrsn1
Rthermal20 thermal20 0 108762
Gthermal20 xdut.xota.sn xdut.xota.rsn1 thermal20 0 9.19437e-06
* xdut.xota.xrsn2
Rthermal21 thermal21 0 108762
Gthermal21 xdut.xota.rsn1 0 thermal21 0 9.19437e-06
* xdut.xota.xrld1
Rthermal22 thermal22 0 206707
Gthermal22 xdut.vrr xdut.xota.rld1 thermal22 0 4.83776e-06
* xdut.xota.xrld2
Rthermal23 thermal23 0 206707
Gthermal23 xdut.xota.rld1 xdut.xota.ld thermal23 0 4.83776e-06
* xdut.xota.xrlo1
Rthermal24 thermal24 0 206707
Gthermal24 xdut.vrr xdut.xota.rlo1 thermal24 0 4.83776e-06
* xdut.xota.xrlo2
Rthermal25 thermal25 0 206707
Gthermal25 xdut.xota.rlo1 xdut.xota.lo thermal25 0 4.83776e-06
* xdut.xota.xrk
Rthermal26 thermal26 0 339733
Gthermal26 xdut.xota.nk xdut.xota.nkd thermal26 0 2.94349e-06
* xdut.xota.xrz
Rthermal27 thermal27 0 236249
Gthermal27 xdut.xota.o1 xdut.xota.nc thermal27 0 4.23282e-06
* xdut.xcore.xrl1
Rthermal28 thermal28 0 70201
Gthermal28 xdut.vrr xdut.xcore.nl1 thermal28 0 1.42448e-05
* xdut.xcore.xrl2
Rthermal29 thermal29 0 70201
Gthermal29 xdut.vrr xdut.xcore.nl2 thermal29 0 1.42448e-05
* xdut.xcore.xrl3
Rthermal30 thermal30 0 70201
Gthermal30 xdut.vrr xdut.xcore.nl3 thermal30 0 1.42448e-05
* xdut.xcore.xrl4
Rthermal31 thermal31 0 70201
Gthermal31 xdut.vrr xdut.xcore.nl4 thermal31 0 1.42448e-05
* xdut.xcore.xrcv
Rthermal32 thermal32 0 1.19007e+06
Gthermal32 xdut.vcp xdut.xcore.vcp4 thermal32 0 8.40284e-07
* xdut.xcore.xr1
Rthermal33 thermal33 0 61876
Gthermal33 xdut.xcore.vb xdut.xcore.ve2 thermal33 0 1.61613e-05
* xdut.xcore.xr2a1
Rthermal34 thermal34 0 77409.3
Gthermal34 xdut.xcore.va xdut.xcore.na1 thermal34 0 1.29183e-05
* xdut.xcore.xr2a2
Rthermal35 thermal35 0 77409.3
Gthermal35 xdut.xcore.na1 xdut.xcore.na2 thermal35 0 1.29183e-05
* xdut.xcore.xr2a3
Rthermal36 thermal36 0 77409.3
Gthermal36 xdut.xcore.na2 xdut.xcore.na3 thermal36 0 1.29183e-05
* xdut.xcore.xr2a4
Rthermal37 thermal37 0 77409.3
Gthermal37 xdut.xcore.na3 xdut.vta thermal37 0 1.29183e-05
* xdut.xcore.xr2a5
Rthermal38 thermal38 0 77409.3
Gthermal38 xdut.vta xdut.xcore.na5 thermal38 0 1.29183e-05
* xdut.xcore.xr2a6
Rthermal39 thermal39 0 77409.3
Gthermal39 xdut.xcore.na5 xdut.xcore.na6 thermal39 0 1.29183e-05
* xdut.xcore.xr2a7
Rthermal40 thermal40 0 77409.3
Gthermal40 xdut.xcore.na6 xdut.xcore.na7 thermal40 0 1.29183e-05
* xdut.xcore.xr2a8
Rthermal41 thermal41 0 77409.3
Gthermal41 xdut.xcore.na7 0 thermal41 0 1.29183e-05
* xdut.xcore.xr2b1
Rthermal42 thermal42 0 77409.3
Gthermal42 xdut.xcore.vb xdut.xcore.nb1 thermal42 0 1.29183e-05
* xdut.xcore.xr2b2
Rthermal43 thermal43 0 77409.3
Gthermal43 xdut.xcore.nb1 xdut.xcore.nb2 thermal43 0 1.29183e-05
* xdut.xcore.xr2b3
Rthermal44 thermal44 0 77409.3
Gthermal44 xdut.xcore.nb2 xdut.xcore.nb3 thermal44 0 1.29183e-05
* xdut.xcore.xr2b4
Rthermal45 thermal45 0 77409.3
Gthermal45 xdut.xcore.nb3 xdut.vtb thermal45 0 1.29183e-05
* xdut.xcore.xr2b5
Rthermal46 thermal46 0 77409.3
Gthermal46 xdut.vtb xdut.xcore.nb5 thermal46 0 1.29183e-05
* xdut.xcore.xr2b6
Rthermal47 thermal47 0 77409.3
Gthermal47 xdut.xcore.nb5 xdut.xcore.nb6 thermal47 0 1.29183e-05
* xdut.xcore.xr2b7
Rthermal48 thermal48 0 77409.3
Gthermal48 xdut.xcore.nb6 xdut.xcore.nb7 thermal48 0 1.29183e-05
* xdut.xcore.xr2b8
Rthermal49 thermal49 0 77409.3
Gthermal49 xdut.xcore.nb7 0 thermal49 0 1.29183e-05
* xdut.xcore.xr3b1
Rthermal50 thermal50 0 70201
Gthermal50 vref xdut.xcore.nr1 thermal50 0 1.42448e-05
* xdut.xcore.xr3b2
Rthermal51 thermal51 0 70201
Gthermal51 xdut.xcore.nr1 xdut.xcore.nr2 thermal51 0 1.42448e-05
* xdut.xcore.xr3b3
Rthermal52 thermal52 0 70201
Gthermal52 xdut.xcore.nr2 xdut.xcore.nr3 thermal52 0 1.42448e-05
* xdut.xcore.xr3b4
Rthermal53 thermal53 0 70201
Gthermal53 xdut.xcore.nr3 xdut.xcore.nt4 thermal53 0 1.42448e-05
* xdut.xcore.xr3t4
Rthermal54 thermal54 0 24073.6
Gthermal54 xdut.xcore.nt4 xdut.xcore.nt3 thermal54 0 4.15393e-05
* xdut.xcore.xr3t3
Rthermal55 thermal55 0 12012
Gthermal55 xdut.xcore.nt3 xdut.xcore.nt2 thermal55 0 8.32499e-05
* xdut.xcore.xr3t2
Rthermal56 thermal56 0 5977.67
Gthermal56 xdut.xcore.nt2 xdut.xcore.nt1 thermal56 0 0.000167289
* xdut.xcore.xr3t1a
Rthermal57 thermal57 0 5977.67
Gthermal57 xdut.xcore.nt1 xdut.xcore.nt0 thermal57 0 0.000167289
* xdut.xcore.xr3t1b
Rthermal58 thermal58 0 5977.67
Gthermal58 xdut.xcore.nt1 xdut.xcore.nt0 thermal58 0 0.000167289
* xdut.xcore.xr3t0a
Rthermal59 thermal59 0 5977.67
Gthermal59 xdut.xcore.nt0 0 thermal59 0 0.000167289
* xdut.xcore.xr3t0b
Rthermal60 thermal60 0 5977.67
Gthermal60 xdut.xcore.nt0 0 thermal60 0 0.000167289
* xdut.xcore.xr3t0c
Rthermal61 thermal61 0 5977.67
Gthermal61 xdut.xcore.nt0 0 thermal61 0 0.000167289
* xdut.xcore.xr3t0d
Rthermal62 thermal62 0 5977.67
Gthermal62 xdut.xcore.nt0 0 thermal62 0 0.000167289
* xdut.xctrl.xrref
Rthermal63 thermal63 0 1.19724e+07
Gthermal63 xdut.vrrd xdut.xctrl.pullbias thermal63 0 8.35255e-08
* xdut.xctrl.xrup
Rthermal64 thermal64 0 1.19724e+07
Gthermal64 xdut.vrrd trim4 thermal64 0 8.35255e-08
* xdut.xmux.xrht
Rthermal65 thermal65 0 3.68667e+06
Gthermal65 xdut.vrr xdut.xmux.half thermal65 0 2.71247e-07
* xdut.xmux.xrhb
Rthermal66 thermal66 0 3.68667e+06
Gthermal66 xdut.xmux.half 0 thermal66 0 2.71247e-07
* xdut.xmux.xrbt
Rthermal67 thermal67 0 1.84313e+06
Gthermal67 xdut.xmux.boost_top xdut.xmux.half thermal67 0 5.42554e-07
* xdut.xmux.xrbb
Rthermal68 thermal68 0 1.84313e+06
Gthermal68 xdut.xmux.half xdut.xmux.boost_bottom thermal68 0 5.42554e-07
