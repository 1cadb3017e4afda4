* Pregap output loads

* reference input of the next stage
Cnext VREF 0 1p

* tester channel on the test pin
Ctester TEST 0 100p
