* Pregap tester wires for the testmode bench
* Written by scripts/tester_words.py; edit the word list there, not here.

* raise TEN while TCK is low
Vten ten_drive 0 PWL(0 0 0.0001 0 0.000100005 {vtester})
Vtck tck_drive 0 PWL(0 0 0.0001015 0 0.000101505 {vtester} 0.000102 {vtester} 0.000102005 0 0.0001025 0 0.000102505 {vtester} 0.000103 {vtester} 0.000103005 0 0.0001035 0 0.000103505 {vtester} 0.000104 {vtester} 0.000104005 0 0.0001045 0 0.000104505 {vtester} 0.000105 {vtester} 0.000105005 0 0.0001055 0 0.000105505 {vtester} 0.000106 {vtester} 0.000106005 0 0.0001065 0 0.000106505 {vtester} 0.000107 {vtester} 0.000107005 0 0.0001075 0 0.000107505 {vtester} 0.000108 {vtester} 0.000108005 0 0.0001085 0 0.000108505 {vtester} 0.000109 {vtester} 0.000109005 0 0.0011205 0 0.001120505 {vtester} 0.001121 {vtester} 0.001121005 0 0.0011215 0 0.001121505 {vtester} 0.001122 {vtester} 0.001122005 0 0.0011225 0 0.001122505 {vtester} 0.001123 {vtester} 0.001123005 0 0.0011235 0 0.001123505 {vtester} 0.001124 {vtester} 0.001124005 0 0.0011245 0 0.001124505 {vtester} 0.001125 {vtester} 0.001125005 0 0.0011255 0 0.001125505 {vtester} 0.001126 {vtester} 0.001126005 0 0.0011265 0 0.001126505 {vtester} 0.001127 {vtester} 0.001127005 0 0.0011275 0 0.001127505 {vtester} 0.001128 {vtester} 0.001128005 0 0.0013305 0 0.001330505 {vtester} 0.001331 {vtester} 0.001331005 0 0.0013315 0 0.001331505 {vtester} 0.001332 {vtester} 0.001332005 0 0.0013325 0 0.001332505 {vtester} 0.001333 {vtester} 0.001333005 0 0.0013335 0 0.001333505 {vtester} 0.001334 {vtester} 0.001334005 0 0.0013345 0 0.001334505 {vtester} 0.001335 {vtester} 0.001335005 0 0.0013355 0 0.001335505 {vtester} 0.001336 {vtester} 0.001336005 0 0.0013365 0 0.001336505 {vtester} 0.001337 {vtester} 0.001337005 0 0.0013375 0 0.001337505 {vtester} 0.001338 {vtester} 0.001338005 0 0.0023405 0 0.002340505 {vtester} 0.002341 {vtester} 0.002341005 0 0.0023415 0 0.002341505 {vtester} 0.002342 {vtester} 0.002342005 0 0.0023425 0 0.002342505 {vtester} 0.002343 {vtester} 0.002343005 0 0.0023435 0 0.002343505 {vtester} 0.002344 {vtester} 0.002344005 0 0.0023445 0 0.002344505 {vtester} 0.002345 {vtester} 0.002345005 0 0.0023455 0 0.002345505 {vtester} 0.002346 {vtester} 0.002346005 0 0.0023465 0 0.002346505 {vtester} 0.002347 {vtester} 0.002347005 0 0.0023475 0 0.002347505 {vtester} 0.002348 {vtester} 0.002348005 0 0.0033505 0 0.003350505 {vtester} 0.003351 {vtester} 0.003351005 0 0.0033515 0 0.003351505 {vtester} 0.003352 {vtester} 0.003352005 0 0.0033525 0 0.003352505 {vtester} 0.003353 {vtester} 0.003353005 0 0.0033535 0 0.003353505 {vtester} 0.003354 {vtester} 0.003354005 0 0.0033545 0 0.003354505 {vtester} 0.003355 {vtester} 0.003355005 0 0.0033555 0 0.003355505 {vtester} 0.003356 {vtester} 0.003356005 0 0.0033565 0 0.003356505 {vtester} 0.003357 {vtester} 0.003357005 0 0.0033575 0 0.003357505 {vtester} 0.003358 {vtester} 0.003358005 0)
Vtdi tdi_drive 0 PWL(0 0 0.000102 0 0.000102005 {vtester} 0.000103 {vtester} 0.000103005 0 0.000108 0 0.000108005 {vtester} 0.00112 {vtester} 0.001120005 0 0.001121 0 0.001121005 {vtester} 0.001122 {vtester} 0.001122005 0 0.001331 0 0.001331005 {vtester} 0.001332 {vtester} 0.001332005 0 0.001336 0 0.001336005 {vtester} 0.001337 {vtester} 0.001337005 0 0.002341 0 0.002341005 {vtester} 0.002342 {vtester} 0.002342005 0 0.002346 0 0.002346005 {vtester} 0.00335 {vtester} 0.003350005 0 0.003351 0 0.003351005 {vtester} 0.003352 {vtester} 0.003352005 0)

* drive through the channel resistance
Rten ten_drive TEN 1k
Rtck tck_drive TCK 1k
Rtdi tdi_drive TDI 1k
