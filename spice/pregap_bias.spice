* Pregap beta-multiplier bias
.subckt pregap_bias VRR VSS VBP VBN VBNC VCP

* beta-multiplier core
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; unit device, weak inversion at 0.5 uA
* Draw XM2 as eight units of XM1's size. A single w=8 device carries about 35% more current per um
* than a w=1 unit in the kit's models, which gave the schematic a ratio near 11 against the drawn 8.
XM2A VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; eight units, set n VT ln 8 across RS
XM2B VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2C VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2D VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2E VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2F VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2G VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2H VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM3 VBN VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; long L for output resistance and mirror match
XM4 VBP VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; diode of the PMOS gate line VBP
XRS NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=25.2 ; sets the PTAT current near 0.5 uA

* NMOS cascode gate for the OTA folding nodes
XM7 VBNC VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; half slice, 0.25 uA
XM8 VBNC VBNC NQ VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; same density as the OTA cascodes
XRNC NQ VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=182.4 ; 1.16 Mohm puts the folding nodes near 0.3 V, above the sink degeneration

* PMOS cascode gate for the core legs
XM5 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; half slice, 0.25 uA
XM6 VCP VCP NP VRR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; same density as the core leg cascodes
XRCP VRR NP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=188.6 ; 1.2 Mohm sets the mirror V_DS near 0.3 V

* start-up
* Hold the kick on NX until XM10, at the density of XM1, outweighs the pull-up.
* The pull-up takes its gates from VBNC, which is at VSS in the zero-current state and near 1.05 V once
* running. With its gates on VBN it kept about 170 nA at ff, 125 C and 1.85 V for as long as the macro ran.
XM9 NX9 VBNC VRR VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; lvt, pulls NX up from a 1 V rail at ss, -40 C
XM12 NX12 VBNC NX9 VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; three in series, under 50 nA once running
XM13 NX VBNC NX12 VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM10 NX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; 0.42 of XM1, detects the bias current
* XCX has its drain on NX and its gate on VSS, so it adds only a few fF of junction to NX, not the 0.25 pF
* of a gate capacitor. The start-up was tuned with it so, and its timing meets every row.
XCX NX VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; drain junction on NX
XM11 VBP NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; pulls VBP low from the zero-current state
.ends pregap_bias
