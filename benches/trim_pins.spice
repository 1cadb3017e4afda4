* Pregap trim pins at code 16

* drive from a host rail that ramps with the supply, steady in operating points
Vtrim4 trim4_drive 0 DC {vtester} PWL(0 0 {host_ramp} {vtester})
Rtrim4 trim4_drive TRIM4 1k
Vtrim3 trim3_drive 0 0
Rtrim3 trim3_drive TRIM3 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive TRIM0 1k
