* Pregap bias block power-up
.include ../spice/pregap_bias.spice
.include ../spice/pregap_ota.spice
.param rail=1.6

* ideal rail through the pre-regulator's output impedance
VSUP SUP 0 DC {rail} PWL(0 0 10u {rail})
RSUP SUP VRR 2k
CRR VRR 0 100p

* bias with the OTA as its load, inputs at the core's tap level
VIB VRR VRRB 0
XBIAS VRRB 0 VBP VBN VBNC VCP pregap_bias
VCM CM 0 0.3
XOTA VRR 0 CM CM VG VBP VBNC pregap_ota
CG VG 0 8p
CCP VCP 0 1p

* copy of the VBP diode XM4 with its drain held at VBP
* Copy the devices whose current is read, because the extraction renumbers the block's own devices.
* The copies must keep the schematic's sizes.
XDIODE DD VBP VRR VRR sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
EDIODE DF 0 VBP 0 1
VDIODE DD DF 0

* copy of the start-up pull-up with its drain held at NX
XPULL9 P9 VBNC VRR VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPULL12 P12 VBNC P9 VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPULL13 PD VBNC P12 VRR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
EPULL PF 0 xbias.nx 0 1
VPULL PD PF 0

.control
set num_threads=1
save v(VBP) v(VBN) v(VBNC) v(VCP) v(xbias.nx) i(VDIODE) i(VPULL) i(VIB) @m.xota.xmbp.msky130_fd_pr__pfet_01v8_lvt[id]

* power up and read the running state
echo step power-up
tran 0.2u 120u 0 0.2u uic
meas tran idiode avg i(VDIODE) from=100u to=120u
meas tran ipull avg i(VPULL) from=100u to=120u
meas tran ifeed avg @m.xota.xmbp.msky130_fd_pr__pfet_01v8_lvt[id] from=100u to=120u
meas tran iblock avg i(VIB) from=100u to=120u
meas tran vbn_v avg v(VBN) from=100u to=120u
meas tran vbp_v avg v(VBP) from=100u to=120u
meas tran vbnc_v avg v(VBNC) from=100u to=120u
meas tran vcp_v avg v(VCP) from=100u to=120u
meas tran nx_v avg v(xbias.nx) from=100u to=120u

* currents in uA and nA
echo step currents
let ibias_ua = abs(idiode)*1e6
let block_ua = abs(iblock)*1e6
let pullup_na = abs(ipull)*1e9
let boost_feed_na = abs(ifeed)*1e9
let start_left_na = pullup_na + boost_feed_na
print ibias_ua block_ua pullup_na boost_feed_na start_left_na
.endc
.end
