* Pregap core loop OTA
.subckt pregap_ota VRR VSS INP INN OUT VBP VBNC

* tail
XMT NT VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; two slices of the bias leg, 1 uA

* input pair, four fingers a side
XMP1 NFP INP NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1 ; 780 um2 a side for 0.55 mV pair sigma
XMP2 NFP INP NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMP3 NFP INP NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMP4 NFP INP NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMN1 NFN INN NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMN2 NFN INN NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMN3 NFN INN NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMN4 NFN INN NT VRR sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1

* sink bias replica at two thirds of a sink
* Feed the replica 0.5 uA, so that it charges the sink gates on NR twice as fast at power-up.
XMRP NR VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; one bias slice, 0.5 uA
XMRN NR NR SR VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; two thirds of XMSP
XRR1 SR RR1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=228 ; one and a half times the sink degeneration
XRR2 RR1 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=228

* degenerated folding sinks
XMSPA NFP NR SP VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 0.75 uA, 480 um2 against flicker noise, as two units
XMSPB NFP NR SP VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XRSP1 SP RSP1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=152 ; two units of 108 kohm, 0.16 V
XRSP2 RSP1 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=152
XMSNA NFN NR SN VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMSNB NFN NR SN VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XRSN1 SN RSN1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=152
XRSN2 RSN1 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=152

* NMOS cascodes
XMCP O1 VBNC NFP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; density of the bias replica
XMCN ND VBNC NFN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* degenerated load mirror
XRLD1 VRR RLD1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=140 ; two units of 205 kohm, 0.1 V
XRLD2 RLD1 LD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=140
XMLDA ND ND LD VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; diode, 0.25 uA, as two units
XMLDB ND ND LD VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XRLO1 VRR RLO1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=140
XRLO2 RLO1 LO VSS sky130_fd_pr__res_xhigh_po w=1.41 l=140
XMLOA O1 ND LO VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMLOB O1 ND LO VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* PMOS common-source output stage
XMO OUT O1 VRR VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 13 uS at 1.7 uA, V_SG leaves XMLO 0.1 V at ff_hot
XMK OUT NK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; 1.7 uA, 200 um2 against flicker noise

* filter the output sink gate
* Feed XMK from a diode of its own through a low-pass. Noise of a bias diode otherwise reaches VG
* unsuppressed above the loop bandwidth and dominates V_REF noise. The filter hangs on NKD and not on
* VBN, because charging it from VBN held the bias start-up for about 20 us.
XMKP NKD VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; half slice, 0.25 uA
XMKD NKD NKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; half of the bias diode, so NKD sits at VBN
XRK NK NKD VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; about 370 kohm
* Hold the filter capacitance in accumulation. A PMOS with its gate on NK and its well on VSS keeps 2.77 pF
* to 3.23 pF from 0.5 V to 0.9 V at every corner, where an NMOS at NK sits near its threshold.
XCK1 VSS NK VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; accumulation capacitor, about 3 pF, well tied to VSS
XCK2 VSS NK VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* boost NR and NK while starting
* XMBS and XMBK follow NB until NR nears its working point, where XMBN outweighs the small feed of XMBP
* and pulls NB low. The replica alone would charge the 10 pF on NR from 0.5 uA, and the bias diode
* the filter on NK from a part of its own current.
XMBP NB VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; a sixteenth of a bias slice, 0.03 uA
XMBN NB NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; trips with NR near VBN
XMBS VRR NB NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; source follower into NR
XMBK VRR NB NK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; source follower into NK

* Miller compensation
XCC1 NC OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, sets the core loop's slew during start-up
XRZ O1 NC VSS sky130_fd_pr__res_xhigh_po w=1.41 l=160 ; about 230 kohm, zero near 100 kHz for phase with 8 pF on VG
.ends pregap_ota
