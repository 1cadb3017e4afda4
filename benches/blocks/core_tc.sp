* Pregap core loop temperature coefficient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pregap_bias.spice
.include ../../spice/pregap_ota.spice
.include ../../spice/pregap_core.spice
.temp 27
.param vrail=1.6 vbit=1.6 kt=1

* rail from the pre-regulator through its output impedance
VSUP SUP 0 PWL(0 0 10u {vrail})
RSUP SUP VRR 2k
CRR VRR 0 100p

* trim code 16
VT4 B4 0 {vbit}
VT0 B0 0 0
RT4 B4 T4 1k
RT3 B0 T3 1k
RT2 B0 T2 1k
RT1 B0 T1 1k
RT0 B0 T0 1k

XBIAS VRR 0 VBP VBN VBNC VCP pregap_bias ktc={kt}
XOTA VRR 0 VTB VTA VG VBP VBN VBNC pregap_ota ktc={kt}
XCORE VRR 0 VG VCP VTA VTB VREF VEB T0 T1 T2 T3 T4 VBP VBN pregap_core ktc={kt}
CLOAD VREF 0 0.2p

.control
set num_threads=1
* sheet resistance of res_xhigh_po at this corner
set rsbase = 2000
save v(VREF)
let temps = vector(12)*15 - 40
let temps[11] = 125
let plain = vector(12)
let scaled = vector(12)
let vref27 = vector(2)

* sweep temperature, then again with the body coefficient applied
* through the length scale ktc, because alterparam cannot reach the kit's sheet parameter
let pass = 0
while pass < 2
  let i = 0
  while i < 13
    if i < 12
      let t = temps[i]
    else
      let t = 27
    end
    let k = 1
    if pass = 1
      let tc1 = -1.47e-3 - 5e-7*$rsbase
      let k = 1 + tc1*(t-25) + 2.7e-6*(t-25)^2
    end
    alterparam kt = $&k
    reset
    option temp = $&t
    tran 1u 300u 0 0.5u uic
    meas tran v find v(VREF) at=299u
    if i < 12
      if pass = 0
        let const.plain[i] = v
      else
        let const.scaled[i] = v
      end
    else
      let const.vref27[pass] = v
    end
    echo step pass $&pass temp $&t vref $&v
    let i = i + 1
  end
  let pass = pass + 1
end
setplot const
let vref_27c_v = vref27[0]
let vref_27c_scaled_v = vref27[1]
let tc_ppm_plain = (maximum(plain) - minimum(plain))/(vref27[0]*165)*1e6
let tc_ppm = (maximum(scaled) - minimum(scaled))/(vref27[1]*165)*1e6
let vref_cold_v = scaled[0]
let vref_hot_v = scaled[11]
print vref_27c_v vref_27c_scaled_v vref_cold_v vref_hot_v tc_ppm_plain tc_ppm
.endc
.end
