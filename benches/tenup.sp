* Pregap power-up with the tester holding TEN high
.include ../spice/pregap.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* TEN follows the tester rail from the start, TCK and TDI stay low
Vten ten_drive 0 PWL(0 0 {host_ramp} {vtester})
Rten ten_drive TEN 1k
Vtck tck_drive 0 0
Rtck tck_drive TCK 1k
Vtdi tdi_drive 0 0
Rtdi tdi_drive TDI 1k

* ramp to the corner supply
Vsupply supply_drive 0 PWL(0 0 10u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(TEST)
tran 100n 150u 0 250n uic
meas tran vref_v avg v(VREF) from=130u to=150u
meas tran pin_level avg v(TEST) from=130u to=150u
let test_pin_mv = 1e3*abs(pin_level)
print test_pin_mv
.endc
.end
