* Pregap OTA input offset
.include ../spice/pregap_bias.spice
.param vrail=1.6

* ideal rail, with the OTA on its own feed
Vrail rail_drive 0 DC {vrail}
Rrail rail_drive VRR 2k
Crail VRR 0 130p
Vota_feed VRR ota_rail 0

* bias copy and the OTA under test
Xbias VRR 0 VBP VBN VBNC VCP pregap_bias
Xota ota_rail 0 INP INN OUT VBP VBNC pregap_ota

* tap common mode at half the V_EB of Q1
Iq1 0 emitter DC 0.9u
Xq1 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm CM 0 V = V(emitter)/2

* gate line level of a core leg at 2 uA
Xleg VGT VGT VRR VRR sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
Ileg VGT 0 DC 2u

* close the loop through a slow servo on the input difference
Eerror error 0 OUT VGT 1
Rservo error error_slow 1Meg
Cservo error_slow 0 1Meg
Bservo SERVO 0 V = -10*V(error_slow)
Bin_p INP 0 V = V(CM) + 0.5*V(SERVO)
Bin_n INN 0 V = V(CM) - 0.5*V(SERVO)
Cgates OUT 0 2p

.nodeset v(OUT)=0.8

.control
set num_threads=1
save v(INP) v(INN) v(OUT) v(VGT) v(CM) i(Vota_feed)

* read the offset at the operating point
echo step operating point
op
let ota_offset_mv = 1e3*(v(INP) - v(INN))
let ota_out_v = v(OUT)
let tap_cm_v = v(CM)
let ota_supply_ua = 1e6*i(Vota_feed)
print ota_offset_mv ota_out_v tap_cm_v ota_supply_ua
.endc
.end
