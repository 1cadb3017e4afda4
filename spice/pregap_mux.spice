* Pregap analog test mux

.subckt pregap_mux VRR VSS VREF VEB TEST SELREF SELHALF SELVEB

* Select level shift to VRR
XIR1P ref_b SELREF VRR VRR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; hvt so that an input at VRRD (VRR - 0.1 V) leaves it off
XIR1N ref_b SELREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long L keeps idle leakage low
XIR2P ref_on ref_b VRR VRR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1P
XIR2N ref_on ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1N
XIH1P half_b SELHALF VRR VRR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1P
XIH1N half_b SELHALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1N
XIH2P half_on half_b VRR VRR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1P
XIH2N half_on half_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1N
XIV1P veb_b SELVEB VRR VRR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1P
XIV1N veb_b SELVEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1N
XIV2P veb_on veb_b VRR VRR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1P
XIV2N veb_on veb_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIR1N

* VREF T-switch
XMRAN VREF ref_on ref_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt passes 0.6 V at ss_cold, small area for low charge injection into 15 pF
XMRAP VREF ref_b ref_mid VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet width to balance injection
XMRBN ref_mid ref_on TEST VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long L cuts leakage from TEST into the grounded middle at ff_hot
XMRBP ref_mid ref_b TEST VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMRBN
XMRG ref_mid ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; grounds the middle while off, only sinks switch leakage

* VRR/2 divider
XRHT VRR half VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542 ; 4 MOhm for 0.2 uA at 1.6 V
XRHB half VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542 ; matches XRHT

* Divider boost while VRR/2 is selected
* Add a 2 x 2 MOhm divider in parallel while selected, because 2 MOhm against 100 pF cannot settle to 1 mV in 1 ms.
XMBP boost_top half_b VRR VRR sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few kOhm, well under 0.5% of the 2 MOhm leg
XRBT boost_top half VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 MOhm
XRBB half boost_bottom VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; matches XRBT
XMBN boost_bottom half_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about the Ron of XMBP

* VRR/2 and VEB gates
XMHN half half_on TEST VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt conducts at 0.73 V with a 1.45 V gate at ss_cold
XMHP half half_b TEST VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, about 80 kOhm for the pair at ss_cold
XMVN VEB veb_on TEST VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMHN, passes 0.8 V at ss_cold
XMVP VEB veb_b TEST VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMHP

* Pin pull-down while nothing is selected
XMP1 TEST ref_b pull1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; three in series form the NOR of the selects, long L for low leakage
XMP2 pull1 half_b pull2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMP1
XMP3 pull2 veb_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMP1

.ends pregap_mux
