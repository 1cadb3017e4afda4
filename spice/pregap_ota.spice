* Pregap core loop OTA
.subckt pregap_ota VRR VSS INP INN OUT VBP VBN VBNC

* input pair and tail
XM1 NT VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; four slices of the bias leg, 1 uA
XM2 NFP INP NT VRR sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; large area for 0.5 mV offset, n-well on VRR lifts the source
XM3 NFN INN NT VRR sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; matched to XM2

* folding current sinks and NMOS cascodes
XM4 NFP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 1 uA, long L
XM5 NFN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matched to XM4
XM6 O1 VBNC NFP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; cascode, density of the bias replica
XM7 ND VBNC NFN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matched to XM6

* load mirror referenced to VRR
XM8 ND ND VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; diode, 0.5 uA
XM9 O1 ND VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; matched to XM8

* PMOS common-source output stage
XM10 OUT O1 VRR VRR sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; three times XM9 density match, 1.5 uA
XM11 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; 1.5 uA sink

* Miller compensation
XCC NC OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; about 1.3 pF
XRZ O1 NC VSS sky130_fd_pr__res_xhigh_po w=0.5 l=10 ; zero nulling, about 40 kohm
.ends pregap_ota
