* Pregap test controller with input pulls

.subckt pregap_ctrl VRRD VSS VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB

* Pull reference
XRREF VRRD pullbias VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1760 ; 13 MOhm sets about 75 nA, no floating series nodes
XMD pullbias pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; diode of the pull-down mirror, long L for low output conductance

* Tester pull-downs
XMTEN TEN pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirrors the reference 1:1, under 0.2 uA when driven high
XMTCK TCK pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMTEN
XMTDI TDI pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMTEN

* Trim pulls for code 16
XMT3 TRIM3 pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMTEN
XMT2 TRIM2 pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMTEN
XMT1 TRIM1 pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMTEN
XMT0 TRIM0 pullbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMTEN

* Pull TRIM4 up through poly on field oxide. A PMOS pull-up would put its drain junction between a driven
* pin and an unpowered VRRD.
XRUP VRRD TRIM4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1760 ; 13 MOhm, under 0.2 uA when driven low at the low resistor corner

* Synthesised logic
Xlogic VRRD VSS VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl_logic

.ends pregap_ctrl
