* Pregap brown-out train
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=10u

* ramp to the corner supply, then dips to 1.0, 1.3, 1.5 and 1.8 V, each for 20 us and for 100 us
* Every dip has 1 us edges and the next one starts 55 us after its return.
Vsupply supply_drive 0 PWL(0 0 10u {vdd}
+ 150u {vdd} 151u 1.0 171u 1.0 172u {vdd}
+ 227u {vdd} 228u 1.0 328u 1.0 329u {vdd}
+ 384u {vdd} 385u 1.3 405u 1.3 406u {vdd}
+ 461u {vdd} 462u 1.3 562u 1.3 563u {vdd}
+ 618u {vdd} 619u 1.5 639u 1.5 640u {vdd}
+ 695u {vdd} 696u 1.5 796u 1.5 797u {vdd}
+ 852u {vdd} 853u 1.8 873u 1.8 874u {vdd}
+ 929u {vdd} 930u 1.8 1030u 1.8 1031u {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

.control
save v(VREF) v(xdut.vrr)
tran 100n 1086u 0 200n uic

* reference before the first dip
meas tran vref_before_v avg v(VREF) from=130u to=150u

* rail peak and reference 50 us after each return
foreach rise 171 328 405 562 639 796 873 1030
  let start = $rise * 1e-6
  let settled = start + 51e-6
  let stop = start + 56e-6
  meas tran vrr_return_peak_v max v(xdut.vrr) from=$&start to=$&stop
  meas tran vref_return_v find v(VREF) at=$&settled
  let vref_return_error_pct = 100*(vref_return_v - vref_before_v)/vref_before_v
  print vref_return_error_pct
end
.endc
.end
