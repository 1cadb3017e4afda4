* Pregap trim pins at code 16, steady

* drive from the host rail, held at the tester level
* Give the operating-point benches a plain DC source. With a PWL beside its DC value, the operating
* point takes the PWL's value at time 0 and sees TRIM4 low.
Vtrim4 trim4_drive 0 DC {vtester}
Rtrim4 trim4_drive TRIM4 1k
Vtrim3 trim3_drive 0 0
Rtrim3 trim3_drive TRIM3 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive TRIM0 1k
