* Pregap test controller with input pulls

.subckt pregap_ctrl VRRD VSS VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB

* Pull reference
XMR1 VRRD VSS pull1 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; six long hvt devices in series set about 55 nA
XMR2 pull1 VSS pull2 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMR1
XMR3 pull2 VSS pull3 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMR1
XMR4 pull3 VSS pull4 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMR1
XMR5 pull4 VSS pull5 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMR1
XMR6 pull5 VSS pullbias VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMR1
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
XMU1 VRRD VSS up1 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; five long hvt devices in series stay under 0.2 uA when TRIM4 is driven low
XMU2 up1 VSS up2 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMU1
XMU3 up2 VSS up3 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMU1
XMU4 up3 VSS up4 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMU1
XMU5 up4 VSS TRIM4 VRRD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMU1

* Synthesised logic
Xlogic VRRD VSS VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl_logic

.ends pregap_ctrl
