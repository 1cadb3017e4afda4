* Pregap OTA output-sink filter corner
.param vrail=1.6

* rail
Vrail rail_drive 0 DC {vrail}
Rrail rail_drive VRR 2k
Crail VRR 0 65p

Xbias VRR 0 VBP VBN VBNC VCP pregap_bias
Xota VRR 0 INP INN OUT VBP VBNC pregap_ota

* tap common mode at half the V_EB of a pnp at the Q1 current
Iq1 0 emitter DC 0.9u
Xq1 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm CM 0 V = V(emitter)/2

* gate line level that the core legs need at 2 uA
Xleg VGT VGT VRR VRR sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
Ileg VGT 0 DC 2u

* slow servo on the input difference holds the output at that level
Eerror error 0 OUT VGT 1
Rservo error error_slow 1Meg
Cservo error_slow 0 1Meg
Bservo SERVO 0 V = -10*V(error_slow)
Bin_p INP 0 V = V(CM) + 0.5*V(SERVO)
Bin_n INN 0 V = V(CM) - 0.5*V(SERVO)
Cgates OUT 0 2p

* test current into the filter's diode, as its own noise enters
Itest 0 xota.nkd DC 0 AC 1n

.nodeset v(OUT)=0.8

.control
* bias of the filter capacitors
op
let nk_v = v(xota.nk)
print nk_v

* corner from the diode to the sink gate
ac dec 20 100 10meg
let filter_db = db(v(xota.nk)/v(xota.nkd))
meas ac nk_filter_hz when filter_db=-3.0103
let nk_filter_khz = nk_filter_hz/1e3
print nk_filter_khz
.endc
.end
