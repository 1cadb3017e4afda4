* Pregap output noise at 3.3 V
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.include resistor_noise.spice
.param host_ramp=10u

* quiet supply
Vsupply supply_drive 0 DC {vdd} AC 0
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
op
noise v(VREF) Vsupply dec 10 10 100k 1
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
