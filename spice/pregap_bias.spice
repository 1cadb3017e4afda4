* Pregap beta-multiplier bias
.subckt pregap_bias VRR VSS VBP VBN VBNC VCP

* beta-multiplier core
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; unit device, weak inversion at 0.5 uA
XM2 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; eight units, sets n VT ln 8 across RS
XM3 VBN VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; long L for output resistance and mirror match
XM4 VBP VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; diode of the PMOS gate line VBP
XRS NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.5 l=45 ; sets the PTAT current near 0.5 uA

* NMOS cascode gate for the OTA folding nodes
XM7 VBNC VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; half slice, 0.25 uA
XM8 VBNC VBNC NQ VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; same density as the OTA cascodes
XRNC NQ VSS VSS sky130_fd_pr__res_xhigh_po w=0.5 l=290 ; 1.16 Mohm puts the folding nodes near 0.3 V, above the sink degeneration

* PMOS cascode gate for the core legs
XM5 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; half slice, 0.25 uA
XM6 VCP VCP NP VRR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; same density as the core leg cascodes
XRCP VRR NP VSS sky130_fd_pr__res_xhigh_po w=0.5 l=300 ; 1.2 Mohm sets the mirror V_DS near 0.3 V

* start-up
* Hold the kick on NX until XM10, at the density of XM1, outweighs the pull-up. CX keeps NX up for a
* further microsecond or so, so the bias leaves the kick above a third of its running current.
XM9 NX9 VBN VRR VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; lvt, pulls NX up from a 1 V rail at ss, -40 C
XM12 NX12 VBN NX9 VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; three in series keep the pull-up near 50 nA once running
XM13 NX VBN NX12 VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM10 NX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; 0.42 of XM1, detects the bias current
XCX NX VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; MOS capacitor, about 0.25 pF
XM11 VBP NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; pulls VBP low from the zero-current state
.ends pregap_bias
