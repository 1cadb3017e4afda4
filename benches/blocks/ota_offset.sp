* Pregap OTA input offset and gain
.param vrail=1.6

* rail, with the OTA on its own feed
Vrail rail_drive 0 DC {vrail}
Rrail rail_drive VRR 2k
Crail VRR 0 130p
Vota_feed VRR ota_rail 0

Xbias VRR 0 VBP VBN VBNC VCP pregap_bias
Xota ota_rail 0 INP INN OUT VBP VBNC pregap_ota

* tap common mode at half the V_EB of a pnp at the Q1 current
Iq1 0 emitter DC 0.9u
Xq1 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm CM 0 V = V(emitter)/2

* gate line level that the core legs need at 2 uA
Xleg VGT VGT VRR VRR sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
Ileg VGT 0 DC 2u

* ideal servo on the input difference, open above a fraction of a nanohertz
Eerror error 0 OUT VGT 1
Rservo error error_slow 1Meg
Cservo error_slow 0 1Meg
Bservo SERVO 0 V = -10*V(error_slow)
Bin_p inp_servo 0 V = V(CM) + 0.5*V(SERVO)
Bin_n inn_servo 0 V = V(CM) - 0.5*V(SERVO)
Vin inp_drive inp_servo DC 0 AC 1

* tap source resistance, kept silent so the figures are the OTA's own
Rtap_p inp_drive INP 160k noisy=0
Rtap_n inn_servo INN 160k noisy=0

* legs' gate load
Cgates OUT 0 2p

.nodeset v(OUT)=0.8

.control
save v(INP) v(INN) v(OUT) v(VGT) v(CM) v(VRR) v(VBNC) i(Vota_feed)
echo step operating point
op
let ota_offset_mv = 1e3*(v(INP) - v(INN))
let ota_out_v = v(OUT)
let ota_target_v = v(VGT)
let tap_cm_v = v(CM)
let ota_supply_ua = 1e6*i(Vota_feed)
let vbnc_v = v(VBNC)
print ota_offset_mv ota_out_v ota_target_v tap_cm_v ota_supply_ua vbnc_v

* find the smallest margin above saturation, diodes left out
let ota_margin_mv = 1e4
set margin_device = none
foreach dev xmt xmp1 xmp2 xmp3 xmp4 xmn1 xmn2 xmn3 xmn4 xmrp xmloa xmlob xmo
  let margin = 1e3*(abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo $dev pfet_01v8_lvt margin $&margin mV
  if margin < ota_margin_mv
    let ota_margin_mv = margin
    set margin_device = $dev
  end
end
foreach dev xmspa xmsna xmcp xmcn xmk
  let margin = 1e3*(abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo $dev nfet_01v8 margin $&margin mV
  if margin < ota_margin_mv
    let ota_margin_mv = margin
    set margin_device = $dev
  end
end
print ota_margin_mv
echo smallest margin in $margin_device

* open-loop gain from the input difference
echo step open-loop gain
ac dec 10 1e-4 1e8
let gain_db = db(v(OUT))
meas ac ota_dc_gain_db find gain_db at=1e-3
meas ac ota_gbw_hz when gain_db=0 fall=1
.endc
.end
