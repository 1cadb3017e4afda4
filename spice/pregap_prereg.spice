* Pregap pre-regulator
.subckt pregap_prereg VDD VSS VRR VRRP VRRS VRRD VRR_OK

* reference on the sense line
* Feed the reference and every tap junction from VRRS, so that a step on the sense line moves them with
* the divider. The top ties VRRS and VRRP to VRR. A break at VRRS leaves XCC's path from VRR to the pass
* gate closed; only a break at VRRP, the pass drain, opens every path of the loop.
XMR1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit device of the 1:8 weak-inversion pair
* Write XMR2 as the eight units that are drawn. One w=32 device carries more current per micron than
* eight w=4 units in the kit's models, and the extracted VRR came out 80 mV low.
XMR2A VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; eight units of XMR1 for n VT ln 8 across RBM
XMR2B VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMR2C VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMR2D VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMR2E VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMR2F VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMR2G VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMR2H VBP VBN RS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XRBM RS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=36 ; sets 0.25 uA at 27 C with the eight units
XKRS RS RS RS VRRS sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; junction against the false solution, as on the divider taps
XMR3 VBN VBP VRRS VRRS sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; long L for supply rejection
XMR4 VBP VBP VRRS VRRS sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; long L for supply rejection
XMR5 VREF VBP VRRS VRRS sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; PTAT copy into the output network

* over-voltage guard
* Pull VREF down once VRRS passes about 3.5 V. Impact ionisation in XMR2 above 5 V lifts VREF with VRR and
* makes a second DC state with VRR at VDD.
XMOV VREF GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; off below 0.3 V on GT

* fractional bandgap output
XRY VREF VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=585 ; scales V_EB to about 0.6
XRX VREF EQ VSS sky130_fd_pr__res_xhigh_po w=0.35 l=405 ; PTAT share of VREF
XQR VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XJEQ EQ EQ EQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; junction against the false solution, as on the divider taps
* Slow VREF to about 3 us. On a 1 us power-up edge at ss, -40 C the reference current overshoots as VRR
* rises, and with 0.4 pF VREF followed it to 1.0 V, which lifted the clamp's threshold to 2.1 V.
XCREF VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 nf=1 ; 1 pF filters VRR ripple on VREF and holds the clamp's threshold while the reference starts

* amplifier bias from the reference
XMBN VBC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; copy of the reference current, 0.25 uA
XMBC VBH VRRS VBC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; keeps VDD off the copy device
XMBD VBH VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; PMOS bias line on VDD

* error amplifier
XMT TAIL VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; tail equal to the reference current
XMA DA FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; wide for weak inversion at 0.8 V input
XMB DB VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; wide for weak inversion at 0.8 V input
* Feed each mirror input two more reference copies. XCC's current enters at DB, and DB's conductance
* over XCC sets a pole that must lie well above the zero that XCC makes with the input pair. The pair's
* current alone puts the two within a factor of 1.3.
XMEA1 DA VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; reference copy into DA, balances the DB feed
XMEA2 DA VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; reference copy into DA
XMEB1 DB VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; reference copy into DB, raises DB's conductance five times with XMEB2
XMEB2 DB VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; reference copy into DB
XMNA DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; mirror input, wide to stay in weak inversion at 2.5 reference currents
XMNB DB DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; mirror input, wide to stay in weak inversion at 2.5 reference currents
XMNO PG DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; output sink, unit mirror
XMNF DP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; feeds the upper mirror
XMPD DP DP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; upper mirror input, keeps DP's pole above 5 MHz
XMPO PG DP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; output source, unit mirror

* pass device and gate tie
XMPASS VRRP PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=20 ; weak inversion at 20 uA, Vsd down to 0.8 V, fingers of 2 um as the limit's replica
XCPG PG VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF holds the pass gate on VDD through supply steps
XCC VRR DB sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 3 pF Miller current into the mirror node keeps PG off VRR, splits the poles against the VRR decoupling

* pass current limit
* Copy the pass current at 1:20 against a threshold and lift PG with four times the excess. In dropout
* the amplifier pulls PG to ground, and a supply return then finds the pass fully on. XRLF carries most
* of the threshold, which falls with temperature as the diode's V_GS does. A threshold of reference
* copies alone follows VRR while the reference starts, and the rail held at 0.74 V.
XMLR LR PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; one finger of the pass, 1:20
XMLC LR VRRS LX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; keeps VDD off the copy device
XMLIA LX VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; two reference copies, 0.5 uA at 27 C
XMLIB LX VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XRLF LR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66 ; 375 kohm, 1.3 uA to 2.7 uA at the diode's V_GS, a limit of 40 uA to 60 uA with the copies
XMLD LR LR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; takes the excess
XMLM LP LR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; mirrors the excess
XMLP LP LP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; mirror input on VDD
XMLU PG LP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; lifts PG with four times the excess

* feedback divider
XRFA VRRS FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=491 ; upper leg, 3.6 Mohm, sets VRR at 1.905 VREF
XRFB FB TCL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=60 ; clamp tap at 0.467 of VRR, so the clamp acts at 1.125 times the set point
XRFC TCL GT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=328 ; lower part of the 7.6 Mohm string
XRFD GT VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155 ; guard tap at 0.15 of VRR

* Give the gate-only taps junctions to VSS and to VRRS. Without them the solver can settle where the
* resistor model turns negative, with taps at thousands of volts.
XJFB FB FB FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; smallest junction
XJTCL TCL TCL TCL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; smallest junction
XJGT GT GT GT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; smallest junction
XKFB FB FB FB VRRS sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; smallest junction
XKTCL TCL TCL TCL VRRS sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; smallest junction
XKGT GT GT GT VRRS sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; smallest junction

* shunt clamp
XMCT CT VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; the whole reference current, so that the clamp turns fast when the supply returns
XMCA CA TCL CT CT sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; compares the tap with VREF
XMCB YC VREF CT CT sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; compares the tap with VREF
XMCN1 CA CA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; mirror input
XMCN2 YC CA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; holds YC at VSS below the threshold
XMSH VRR YC SH VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; sinks the pass current of a ramp
XMSE SH TCL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; blocks the shunt while VRR is below 1.2 V, where the comparator is starved

* start-up
XMSW SB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; cuts the start-up current once the reference runs
XRS SB S VSS sky130_fd_pr__res_xhigh_po w=0.35 l=130 ; 0.95 Mohm sets 1.4 to 4.6 uA over the supply range
XJSB SB SB SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; junction against the false solution, as on the divider taps
XMSD S S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; mirror input
XMPR PG PG RQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; replica of the pass at 1:40 bounds the start-up current
XMSW2 RQ G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; removes the replica once the reference runs
XMS1 PG S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; opens the pass device, first unit
XMS2 PG S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; opens the pass device, second unit
XMK VBP S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; kicks the reference with a tenth of the start-up current
XMGD G S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; holds the cut switch on until the reference current passes a fifth of the start-up current
XMGA1 G VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; reference current lifts G, about three copies a unit, first of four units, short to keep the gate load off VBH
XMGA2 G VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; second unit
XMGA3 G VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; third unit
XMGA4 G VBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; fourth unit
* Pull G toward VRRS through a resistor, so that the start-up re-arms whenever the reference current is missing.
* Its current ends in the rail and adds nothing to the own current.
XRG G VRRS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680 ; 5 Mohm, 0.8 uA at 5.5 V against 3 uA of reference copy
* Tie G to VDD, not to VSS. Held at VSS, G lagged a 1 us supply return after a brown-out, the start-up
* armed for about 0.7 us and pulled the pass gate down while VRR was low. XRG still arms it on a 10 us ramp.
XCG G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, G follows fast supply edges
* Lift the pass gate by a step in proportion to VDD when G rises and the start-up lets go. The start-up
* current grows with VDD, so the pass is left with that much more excess current at 5.5 V.
XCK PG G sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 0.05 pF against 5.2 pF on PG, 50 mV step at 5.5 V
XMSC S VRRS SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; keeps VDD off the sense device
XMSI SX VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; pulls S to VSS once the reference runs

* logic rail filter
XRD VRR VRRD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=135 ; 200 kohm
XCD1 VSS VRRD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one third of the 50 pF
XCD2 VSS VRRD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one third of the 50 pF
XCD3 VSS VRRD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one third of the 50 pF

* VRR decoupling
* Hold VRR with about 65 pF. The core legs draw their current from VRR while the gate line follows it,
* so a soft VRR above the regulator's crossover feeds the core loop back on itself through the OTA.
* Split the capacitor between NMOS and PMOS halves. Either kind alone left a false solution at one corner.
XCR1 VSS VRR VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one quarter of the 65 pF, NMOS half inverted with its gate on VRR
XCR2 VSS VRR VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one quarter of the 65 pF
XCR3 VRR VSS VRR VRR sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one quarter of the 65 pF, PMOS half inverted with its gate on VSS
XCR4 VRR VSS VRR VRR sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 nf=1 ; one quarter of the 65 pF

* power-good divider
XRO1 VRRD TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=466 ; upper leg
XRO2 TAP NH VSS sky130_fd_pr__res_xhigh_po w=0.35 l=800 ; middle leg
XRO3 NH VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=390 ; shorted while the flag is low
XJTAP TAP TAP TAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; junction against the false solution, as on the divider taps
XKTAP TAP TAP TAP VRRD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; junction against the false solution, as on the divider taps
XMH NH OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; hysteresis switch
XKNH NH NH NH VRRD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; junction against the false solution, as on the divider taps

* power-good comparator
XMOT OT VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 ; one fifth of the reference current
XMOA YA TAP OT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; compares the tap with VREF
XMOB YB VREF OT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; compares the tap with VREF
XMOPB YB YB VRRD VRRD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; mirror input
XMOPA YA YB VRRD VRRD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; mirror output
XMOC Z2 YA VRRD VRRD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; low threshold for VRRD = 1 V, long L keeps its hot leakage under the load current
XMOS Z2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 ; load of the second stage
XMF Z2 S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; holds the flag low while the start-up runs, eight times the start-up current beats XMOC at ss -40
* Starve the pull-down of the first inverter from the reference and load OKB, so that the flag rises
* about 3 us after the comparator while it still falls at once. VREF trails the reference current by
* 1 to 3 us at -40 C, and the comparator would flag a low VRRD as good in that window.
XMI1P OKB Z2 VRRD VRRD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; low threshold works down to VRRD = 0.6 V, long L limits crossbar current
XMI1N OKB Z2 OKS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; low threshold works down to VRRD = 0.6 V, long L limits crossbar current
XMI1S OKS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 ; one fifth of the reference current, and none while the reference is dead
XCO VSS OKB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; 0.3 pF, about 3 us at 50 nA
XMI2P VRR_OK OKB VRRD VRRD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; standard threshold keeps hot leakage low, drives the reset inputs
XMI2N VRR_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; standard threshold keeps hot leakage low, drives the reset inputs

.ends pregap_prereg
