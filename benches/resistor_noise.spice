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
Rthermal7 thermal7 0 2.31252e+06
Gthermal7 xdut.xprereg.sb xdut.xprereg.s thermal7 0 4.32428e-07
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
Rthermal14 thermal14 0 1.12586e+06
Gthermal14 xdut.xbias.nq 0 thermal14 0 8.8821e-07
* xdut.xbias.xrcp
Rthermal15 thermal15 0 1.35108e+06
Gthermal15 xdut.vrr xdut.xbias.np thermal15 0 7.40146e-07
* xdut.xota.xrz
Rthermal16 thermal16 0 44778.4
Gthermal16 xdut.xota.o1 xdut.xota.nc thermal16 0 2.23322e-05
* xdut.xcore.xrl1
Rthermal17 thermal17 0 70201
Gthermal17 xdut.vrr xdut.xcore.nl1 thermal17 0 1.42448e-05
* xdut.xcore.xrl2
Rthermal18 thermal18 0 70201
Gthermal18 xdut.vrr xdut.xcore.nl2 thermal18 0 1.42448e-05
* xdut.xcore.xrl3
Rthermal19 thermal19 0 70201
Gthermal19 xdut.vrr xdut.xcore.nl3 thermal19 0 1.42448e-05
* xdut.xcore.xrl4
Rthermal20 thermal20 0 70201
Gthermal20 xdut.vrr xdut.xcore.nl4 thermal20 0 1.42448e-05
* xdut.xcore.xr1
Rthermal21 thermal21 0 61876
Gthermal21 xdut.xcore.vb xdut.xcore.ve2 thermal21 0 1.61613e-05
* xdut.xcore.xr2a1
Rthermal22 thermal22 0 77409.3
Gthermal22 xdut.xcore.va xdut.xcore.na1 thermal22 0 1.29183e-05
* xdut.xcore.xr2a2
Rthermal23 thermal23 0 77409.3
Gthermal23 xdut.xcore.na1 xdut.xcore.na2 thermal23 0 1.29183e-05
* xdut.xcore.xr2a3
Rthermal24 thermal24 0 77409.3
Gthermal24 xdut.xcore.na2 xdut.xcore.na3 thermal24 0 1.29183e-05
* xdut.xcore.xr2a4
Rthermal25 thermal25 0 77409.3
Gthermal25 xdut.xcore.na3 xdut.vta thermal25 0 1.29183e-05
* xdut.xcore.xr2a5
Rthermal26 thermal26 0 77409.3
Gthermal26 xdut.vta xdut.xcore.na5 thermal26 0 1.29183e-05
* xdut.xcore.xr2a6
Rthermal27 thermal27 0 77409.3
Gthermal27 xdut.xcore.na5 xdut.xcore.na6 thermal27 0 1.29183e-05
* xdut.xcore.xr2a7
Rthermal28 thermal28 0 77409.3
Gthermal28 xdut.xcore.na6 xdut.xcore.na7 thermal28 0 1.29183e-05
* xdut.xcore.xr2a8
Rthermal29 thermal29 0 77409.3
Gthermal29 xdut.xcore.na7 0 thermal29 0 1.29183e-05
* xdut.xcore.xr2b1
Rthermal30 thermal30 0 77409.3
Gthermal30 xdut.xcore.vb xdut.xcore.nb1 thermal30 0 1.29183e-05
* xdut.xcore.xr2b2
Rthermal31 thermal31 0 77409.3
Gthermal31 xdut.xcore.nb1 xdut.xcore.nb2 thermal31 0 1.29183e-05
* xdut.xcore.xr2b3
Rthermal32 thermal32 0 77409.3
Gthermal32 xdut.xcore.nb2 xdut.xcore.nb3 thermal32 0 1.29183e-05
* xdut.xcore.xr2b4
Rthermal33 thermal33 0 77409.3
Gthermal33 xdut.xcore.nb3 xdut.vtb thermal33 0 1.29183e-05
* xdut.xcore.xr2b5
Rthermal34 thermal34 0 77409.3
Gthermal34 xdut.vtb xdut.xcore.nb5 thermal34 0 1.29183e-05
* xdut.xcore.xr2b6
Rthermal35 thermal35 0 77409.3
Gthermal35 xdut.xcore.nb5 xdut.xcore.nb6 thermal35 0 1.29183e-05
* xdut.xcore.xr2b7
Rthermal36 thermal36 0 77409.3
Gthermal36 xdut.xcore.nb6 xdut.xcore.nb7 thermal36 0 1.29183e-05
* xdut.xcore.xr2b8
Rthermal37 thermal37 0 77409.3
Gthermal37 xdut.xcore.nb7 0 thermal37 0 1.29183e-05
* xdut.xcore.xr3b1
Rthermal38 thermal38 0 70201
Gthermal38 vref xdut.xcore.nr1 thermal38 0 1.42448e-05
* xdut.xcore.xr3b2
Rthermal39 thermal39 0 70201
Gthermal39 xdut.xcore.nr1 xdut.xcore.nr2 thermal39 0 1.42448e-05
* xdut.xcore.xr3b3
Rthermal40 thermal40 0 70201
Gthermal40 xdut.xcore.nr2 xdut.xcore.nr3 thermal40 0 1.42448e-05
* xdut.xcore.xr3b4
Rthermal41 thermal41 0 70201
Gthermal41 xdut.xcore.nr3 xdut.xcore.nt4 thermal41 0 1.42448e-05
* xdut.xcore.xr3t4
Rthermal42 thermal42 0 24073.6
Gthermal42 xdut.xcore.nt4 xdut.xcore.nt3 thermal42 0 4.15393e-05
* xdut.xcore.xr3t3
Rthermal43 thermal43 0 12012
Gthermal43 xdut.xcore.nt3 xdut.xcore.nt2 thermal43 0 8.32499e-05
* xdut.xcore.xr3t2
Rthermal44 thermal44 0 5977.67
Gthermal44 xdut.xcore.nt2 xdut.xcore.nt1 thermal44 0 0.000167289
* xdut.xcore.xr3t1a
Rthermal45 thermal45 0 5977.67
Gthermal45 xdut.xcore.nt1 xdut.xcore.nt0 thermal45 0 0.000167289
* xdut.xcore.xr3t1b
Rthermal46 thermal46 0 5977.67
Gthermal46 xdut.xcore.nt1 xdut.xcore.nt0 thermal46 0 0.000167289
* xdut.xcore.xr3t0a
Rthermal47 thermal47 0 5977.67
Gthermal47 xdut.xcore.nt0 0 thermal47 0 0.000167289
* xdut.xcore.xr3t0b
Rthermal48 thermal48 0 5977.67
Gthermal48 xdut.xcore.nt0 0 thermal48 0 0.000167289
* xdut.xcore.xr3t0c
Rthermal49 thermal49 0 5977.67
Gthermal49 xdut.xcore.nt0 0 thermal49 0 0.000167289
* xdut.xcore.xr3t0d
Rthermal50 thermal50 0 5977.67
Gthermal50 xdut.xcore.nt0 0 thermal50 0 0.000167289
* xdut.xcore.xrl5
Rthermal51 thermal51 0 309372
Gthermal51 xdut.vrr xdut.xcore.nl5 thermal51 0 3.23236e-06
* xdut.xctrl.xrref
Rthermal52 thermal52 0 1.19724e+07
Gthermal52 xdut.vrrd xdut.xctrl.pullbias thermal52 0 8.35255e-08
* xdut.xctrl.xrup
Rthermal53 thermal53 0 1.19724e+07
Gthermal53 xdut.vrrd trim4 thermal53 0 8.35255e-08
* xdut.xmux.xrht
Rthermal54 thermal54 0 3.68667e+06
Gthermal54 xdut.vrr xdut.xmux.half thermal54 0 2.71247e-07
* xdut.xmux.xrhb
Rthermal55 thermal55 0 3.68667e+06
Gthermal55 xdut.xmux.half 0 thermal55 0 2.71247e-07
* xdut.xmux.xrbt
Rthermal56 thermal56 0 1.84313e+06
Gthermal56 xdut.xmux.boost_top xdut.xmux.half thermal56 0 5.42554e-07
* xdut.xmux.xrbb
Rthermal57 thermal57 0 1.84313e+06
Gthermal57 xdut.xmux.half xdut.xmux.boost_bottom thermal57 0 5.42554e-07
