* Pregap macro top
.subckt pregap VDD VSS VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* pre-regulator, its sense tied to the rail
Xprereg VDD VSS VRR VRR VRR VRRD VRR_OK pregap_prereg

* bias and core loop
Xbias VRR VSS VBP VBN VBNC VCP pregap_bias
Xota VRR VSS VTB VTA VG VBP VBNC pregap_ota
Xcore VRR VSS VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VRR pregap_core

* test path
Xctrl VRRD VSS VRR_OK TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 SELREF SELHALF SELVEB pregap_ctrl
Xmux VRR VSS VREF VEB TEST SELREF SELHALF SELVEB pregap_mux

* estimated wire loads between the blocks
* The core's nets (VG, VTA, VTB, VREF, VEB) carry their wiring in the core's extraction.
Cw_vrr VRR VSS 200f
Cw_vrrd VRRD VSS 50f
Cw_test TEST VSS 60f
.ends pregap
