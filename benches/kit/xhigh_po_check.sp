* res_xhigh_po temperature and noise check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* one kit resistor and an ideal one of the same value
XRkit kit_top 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=100
Rideal ideal_top 0 71.5k
Vkit kit_drive 0 DC 1 AC 1
Videal ideal_drive 0 DC 1 AC 1
Rfeed_kit kit_drive kit_top 1e12
Rfeed_ideal ideal_drive ideal_top 1e12
Vbias bias_top 0 1
XRbias bias_top 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=100

.control
set num_threads=1

* current at both ends of the temperature range
set temp = -40
op
let current_cold_ua = -i(vbias)*1e6
print current_cold_ua
set temp = 125
op
let current_hot_ua = -i(vbias)*1e6
print current_hot_ua

* thermal noise at 1 kHz
set temp = 27
noise v(kit_top) vkit lin 2 1k 2k
setplot noise2
let kit_nv = onoise_spectrum[0]*1e9
print kit_nv
noise v(ideal_top) videal lin 2 1k 2k
setplot noise4
let ideal_nv = onoise_spectrum[0]*1e9
print ideal_nv
.endc
.end
