* Pregap test mux, pin following VREF
.include ../spice/pregap_mux.spice
.param rail=1.6

* ideal rail and the core's outputs
VRAIL VRR 0 DC {rail}
VCORE CORE 0 DC 0.6
RCORE CORE VREF 300k
CREF VREF 0 15p
VVEB VEB 0 DC 0.65

* select VREF at 10 us from the rail's level, the other selects low
VSEL SEL 0 PWL(0 0 10u 0 10.1u {rail})
RSEL SEL SELREF 1k
RHALF SELHALF 0 1k
RVEB SELVEB 0 1k

* tester load on the pin
CTEST TEST 0 100p

XMUX VRR 0 VREF VEB TEST SELREF SELHALF SELVEB pregap_mux

.control
set num_threads=1
save v(VREF) v(TEST)

* select and wait 1 ms
echo step select VREF
tran 1u 1010u
meas tran pin_v find v(TEST) at=1010u
meas tran vref_v find v(VREF) at=1010u
let pin_error_mv = 1e3*(pin_v - vref_v)
let vref_error_mv = 1e3*(vref_v - 0.6)
print pin_error_mv vref_error_mv
.endc
.end
