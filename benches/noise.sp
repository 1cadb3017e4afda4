* Pregap output noise at 3.3 V
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins_steady.spice
.include loads.spice
.include resistor_noise.spice
.param host_ramp=10u

* quiet supply
Vsupply supply_drive 0 DC {vdd} AC 0
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
* Take the operating point from a power-up transient, because a plain one can land on a false state.
optran 0 0 0 2u 300u 0
op
let vref_op_v = v(VREF)
print vref_op_v

* output noise and its density at two frequencies
noise v(VREF) Vsupply dec 10 10 100k 1
setplot noise1
* Read the points at 10 Hz and 1 kHz, the first and the 21st of ten a decade from 10 Hz.
let vn_10hz_nv = 1e9*onoise_spectrum[0]
let vn_1khz_nv = 1e9*onoise_spectrum[20]
print vn_10hz_nv vn_1khz_nv
wrdata noise_density.txt onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

* write every source's integrated noise for the block shares
set filetype=ascii
write noise_sources.raw all
.endc
.end
