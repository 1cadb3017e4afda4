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
XM9 NX9 VBN VRR VRR sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; weak pull-up, gate on VBN so it eases once running
XM12 NX VBN NX9 VRR sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; second half of the 30 um pull-up
XM10 NX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; detects current in XM1, overrides XM9
XM11 VBP NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; pulls VBP low from the zero-current state
.ends pregap_bias
