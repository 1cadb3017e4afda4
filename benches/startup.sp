* Pregap start-up from a 10 us ramp to 2.4 V
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to the corner supply
Vsupply supply_drive 0 PWL(0 0 10u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

* copy of the bias diode XM1 at VBN, because the extraction renumbers the bias's devices
EREP RG 0 xdut.vbn 0 1
VREP RG RD 0
XREP RD RG 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.control
save v(VREF) v(xdut.vrr) v(xdut.xcore.nx) i(VREP)
tran 100n 110u 0 200n uic
meas tran vref_final avg v(VREF) from=100u to=110u
meas tran vrr_peak_v max v(xdut.vrr) from=0 to=110u
wrdata startup_vref.txt v(VREF)

* milestones: rail in its band, bias at 90% of its current, core start-up released
meas tran vrr_band_s when v(xdut.vrr)=1.45 rise=last
meas tran ibias_final avg i(VREP) from=100u to=110u
let bias_fraction = i(VREP)/ibias_final
meas tran bias_s when bias_fraction=0.9 rise=last
let release_margin = v(xdut.xcore.nx) - v(xdut.vrr)/2
meas tran release_s when release_margin=0 rise=last
let vrr_band_us = 1e6*vrr_band_s
let bias_us = 1e6*bias_s
let release_us = 1e6*release_s
print vrr_band_us bias_us release_us
.endc
.end
