* Pregap Banba core
.subckt pregap_core VRR VSS VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VINJ

* cascoded PMOS legs
XRL1 VRR NL1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13 ; one R3 base unit, about 0.14 V of degeneration
XRL2 VRR NL2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13
XRL3 VRR NL3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13
XRL4 VRR NL4 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13
XMP1 NS1 VG NL1 VRR sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 256 um2 with degeneration, 0.4% leg match
XMP2 NS2 VG NL2 VRR sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XMP3 NS3 VG NL3 VRR sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XMP4 NS4 VG NL4 VRR sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XMC1 VA VCP NS1 VRR sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; wide and short, so its V_SG sits about 0.1 V under the VCP replica and the mirror keeps room for its degeneration
XMC2 VB VCP NS2 VRR sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XMC3 VREF VCP NS3 VRR sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XMC4 VEB VCP4 NS4 VRR sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* cascode gate of the VEB leg, filtered off VCP
* Selecting VEB onto the discharged test pin drops VEB by 0.8 V at once. Through XMC4's gate overlap that
* kicked the shared VCP line by 3.6 mV and V_REF by 0.32 mV at ss_cold.
XRCV VCP VCP4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=175 ; 1 Mohm, 2 us against XCCV
XCCV VCP4 VRR sky130_fd_pr__cap_mim_m3_1 w=30 l=31 ; 1.9 pF, one VREF capacitor unit, takes the kick locally

* pnp pair, Q1 against eight Q2 units
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 ; centre of the 3 x 3 array
XQ21 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 1 of N = 8
XQ22 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 2 of N = 8
XQ23 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 3 of N = 8
XQ24 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 4 of N = 8
XQ25 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 5 of N = 8
XQ26 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 6 of N = 8
XQ27 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 7 of N = 8
XQ28 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit 8 of N = 8

* PTAT resistor
XR1 VB VE2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=86.5 ; sets V_T ln 8 current near 0.9 uA

* tapped R2 on the Q1 side, four equal segments a half
XR2A1 VA NA1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2 ; unit segment for interdigitation
XR2A2 NA1 NA2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2A3 NA2 NA3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2A4 NA3 VTA VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2A5 VTA NA5 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2A6 NA5 NA6 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2A7 NA6 NA7 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2A8 NA7 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2

* tapped R2 on the Q2 side
XR2B1 VB NB1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B2 NB1 NB2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B3 NB2 NB3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B4 NB3 VTB VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B5 VTB NB5 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B6 NB5 NB6 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B7 NB6 NB7 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2
XR2B8 NB7 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=108.2

* output resistor R3, base
XR3B1 VREF NR1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13 ; quarter of the 92.7% base
XR3B2 NR1 NR2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13
XR3B3 NR2 NR3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13
XR3B4 NR3 NT4 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=98.13

* binary trim segments at the ground end
* Build the segments from an 8.41 um unit (2% of nominal), with the 4% and 8% segments as single runs
* of two and four unit lengths. A node between series units meets nothing but poly, and the solver
* can park it at -5e8 V, where the body term of res_xhigh_po turns negative (V_REF then reads 2.85 V).
XR3T4 NT4 NT3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=33.69 ; 8%, four unit lengths
XR3T3 NT3 NT2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=16.84 ; 4%, two unit lengths
XR3T2 NT2 NT1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41 ; 2%, one unit
XR3T1A NT1 NT0 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41 ; 1%, two units in parallel
XR3T1B NT1 NT0 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41
XR3T0A NT0 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41 ; 0.5%, four units in parallel
XR3T0B NT0 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41
XR3T0C NT0 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41
XR3T0D NT0 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=8.41

* segment shorts, on while the bit is 0
XMS4 NT4 TB4 NT3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; under 60 ohm at 1.45 V gate drive
XMS3 NT3 TB3 NT2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; under 60 ohm at 1.45 V gate drive
XMS2 NT2 TB2 NT1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; under 60 ohm at 1.45 V gate drive
XMS1 NT1 TB1 NT0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; under 60 ohm at 1.45 V gate drive
XMS0 NT0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; under 60 ohm at 1.45 V gate drive

* trim bit inverters on VRR
XMIP0 TB0 T0 VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIP1 TB1 T1 VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIP2 TB2 T2 VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIP3 TB3 T3 VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIP4 TB4 T4 VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic

* replica pnp for the test mux
XQR VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40 ; same device as Q1

* output filter capacitor, four MIM units
* Keep V_REF's pole fast for the start-up (tau about 3 us). The charge that once set 15 pF came through
* the VEB leg's cascode gate, which now has a filter of its own.
XCF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=31 ; about 1.9 pF
XCF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=31 ; about 1.9 pF
XCF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=31 ; about 1.9 pF
XCF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=31 ; about 1.9 pF

* start-up sense, Q1 against a replica pnp at a sixth of its current
* Decide on whether Q1 conducts. A fraction of the leg current cannot tell the running core from the
* state at -40 C where both pnps are off and VA = VB, which holds the legs near a third of their current.
XQS VSS VSS VS sky130_fd_pr__pnp_05v5_W3p40L3p40 ; in the ring of the Q1 array, same device as Q1
XMRS VS VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; quarter slice, V_T ln 6 under VA when running
XMRH NRH VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; three more quarter slices while starting, V_T ln 4 of hysteresis
XMRHS VS NX NRH VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; switch, on while NX is low

* comparator, weak-inversion PMOS pair
XMCT NCT VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; half slice tail
XMCA NCA VA NCT VRR sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 64 um2 for 1.9 mV pair sigma
XMCS NC VS NCT VRR sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMCLA NCA NCA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; load mirror, 0.8 mV at the input
XMCLS NC NCA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* detector inverters, NX high once Q1 conducts
XMXP NXB NC VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMXN NXB NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMYP NX NXB VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic
XMYN NX NXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static logic

* injection into the Q1 node while starting
* Feed the injection from a pin of its own, which the top ties to VRR, so that a bench can read what is
* left of it once the core runs. Keep it at half the starting replica, so that it cannot lift VA past
* the replica on its own, and Q1 still carries twice the running replica's current when it is cut.
XMIS NI VBP VINJ VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; half slice, half the starting replica
XMISW VA NX NI VRR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; off once NX is high, leaves only leakage

.ends pregap_core
