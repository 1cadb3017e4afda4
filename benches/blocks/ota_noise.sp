* Pregap OTA input noise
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
echo step operating point
op
let ota_out_v = v(OUT)
print ota_out_v

* input-referred density with the taps silent
echo step noise
noise v(OUT) Vin dec 10 10 100k 1
setplot noise1
* Read the points by index, because meas does not take a noise plot. Ten points a decade from 10 Hz put
* 10 Hz at index 0 and 1 kHz at index 20.
let noise_10hz_at = frequency[0]
let noise_1khz_at = frequency[20]
let ota_noise_10hz_nv = 1e9*inoise_spectrum[0]
let ota_noise_1khz_nv = 1e9*inoise_spectrum[20]
print noise_10hz_at noise_1khz_at
print ota_noise_10hz_nv ota_noise_1khz_nv
.endc
.end
