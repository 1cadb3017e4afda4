* Pregap test controller shift bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/ctrl/pregap_ctrl.spice

.param vrr=1.6 vt=1.6 tr=5n

* Logic rail through the VRRD filter
Vrail rail 0 {vrr}
Rfilter rail vrrd 200k
Cfilter vrrd 0 50p
Vsense vrrd vrrd_ctrl 0

* Tester wires through 1 kOhm
Vok ok_src 0 {vt}
Vten ten_src 0 pwl(0 0 10u 0 {10u+tr} {vt} 30u {vt} {30u+tr} 0)
Vtck tck_src 0 pulse(0 {vt} 12.5u {tr} {tr} {0.5u-tr} 1u 16)
* TDI carries 95h (override, trim 5, VREF) and then EBh (override, trim 26, VEB), MSB first
Vtdi tdi_src 0 pwl(0 0 12.000u 0 12.005u {vt} 13.000u {vt} 13.005u 0 15.000u 0 15.005u {vt} 16.000u {vt} 16.005u 0
+ 17.000u 0 17.005u {vt} 18.000u {vt} 18.005u 0 19.000u 0 19.005u {vt} 23.000u {vt} 23.005u 0 24.000u 0 24.005u {vt}
+ 25.000u {vt} 25.005u 0 26.000u 0 26.005u {vt} 28.000u {vt} 28.005u 0)
Rok ok_src vrr_ok 1k
Rten ten_src ten 1k
Rtck tck_src tck 1k
Rtdi tdi_src tdi 1k

* TRIM pins left open, so the pulls must give code 16
Xctrl vrrd_ctrl 0 vrr_ok ten tck tdi trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 selref selhalf selveb pregap_ctrl

* Trim switch gates and mux inverters as loads
Cl4 t4 0 10f
Cl3 t3 0 10f
Cl2 t2 0 10f
Cl1 t1 0 10f
Cl0 t0 0 10f
Clref selref 0 5f
Clhalf selhalf 0 5f
Clveb selveb 0 5f

.control
set num_threads=1
option method=gear

* Tighten reltol and the step, because looser settings let the flip-flop latches resolve wrongly
option reltol=1e-4
save v(vrrd) i(vsense) i(vrail) v(t4) v(t3) v(t2) v(t1) v(t0) v(selref) v(selhalf) v(selveb) v(trim4) v(trim0)
tran 1n 50u 0 0.5n

* Read the outputs in reset, after each word and after TEN falls
compose check_time values 8u 21u 29u 34u
compose expect_code values 16 5 26 16
compose expect_select values 0 1 3 0
let failures = 0
let index = 0
while index lt length(check_time)
  let when = check_time[index]
  meas tran rail find v(vrrd) at=$&when
  meas tran b4 find v(t4) at=$&when
  meas tran b3 find v(t3) at=$&when
  meas tran b2 find v(t2) at=$&when
  meas tran b1 find v(t1) at=$&when
  meas tran b0 find v(t0) at=$&when
  meas tran s1 find v(selref) at=$&when
  meas tran s2 find v(selhalf) at=$&when
  meas tran s3 find v(selveb) at=$&when
  let code = 16*(b4 gt rail/2) + 8*(b3 gt rail/2) + 4*(b2 gt rail/2) + 2*(b1 gt rail/2) + (b0 gt rail/2)
  let highs = (s1 gt rail/2) + (s2 gt rail/2) + (s3 gt rail/2)
  let select = (s1 gt rail/2) + 2*(s2 gt rail/2) + 3*(s3 gt rail/2)
  if code ne expect_code[index] or select ne expect_select[index] or highs gt 1
    let failures = failures + 1
  end
  echo "check $&index at $&when s: code $&code select $&select"
  let index = index + 1
end

* Rail current while clocking and idle
meas tran i_clock avg i(vsense) from=12u to=28u
meas tran i_idle avg i(vsense) from=40u to=50u
meas tran rail_min min v(vrrd) from=10u to=30u
meas tran rail_idle avg v(vrrd) from=40u to=50u
let clock_ua = 1e6*i_clock
let idle_na = 1e9*i_idle
let rail_dip_mv = 1000*(rail_idle - rail_min)
echo "failures = $&failures"
echo "clock_ua = $&clock_ua"
echo "idle_na = $&idle_na"
echo "rail_dip_mv = $&rail_dip_mv"
.endc
.end
