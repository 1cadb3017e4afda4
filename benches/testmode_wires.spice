* Pregap tester wires for the testmode bench
* Written by scripts/tester_words.py; edit the word list there, not here.

* raise TEN while TCK is low
Vten ten_drive 0 PWL(0 0 0.0001 0 0.000100005 {vtester})
Vtck tck_drive 0 PWL(0 0 0.0001015 0 0.000101505 {vtester} 0.000102 {vtester} 0.000102005 0 0.0001025 0 0.000102505 {vtester} 0.000103 {vtester} 0.000103005 0 0.0001035 0 0.000103505 {vtester} 0.000104 {vtester} 0.000104005 0 0.0001045 0 0.000104505 {vtester} 0.000105 {vtester} 0.000105005 0 0.0001055 0 0.000105505 {vtester} 0.000106 {vtester} 0.000106005 0 0.0001065 0 0.000106505 {vtester} 0.000107 {vtester} 0.000107005 0 0.0001075 0 0.000107505 {vtester} 0.000108 {vtester} 0.000108005 0 0.0001085 0 0.000108505 {vtester} 0.000109 {vtester} 0.000109005 0 0.0011205 0 0.001120505 {vtester} 0.001121 {vtester} 0.001121005 0 0.0011215 0 0.001121505 {vtester} 0.001122 {vtester} 0.001122005 0 0.0011225 0 0.001122505 {vtester} 0.001123 {vtester} 0.001123005 0 0.0011235 0 0.001123505 {vtester} 0.001124 {vtester} 0.001124005 0 0.0011245 0 0.001124505 {vtester} 0.001125 {vtester} 0.001125005 0 0.0011255 0 0.001125505 {vtester} 0.001126 {vtester} 0.001126005 0 0.0011265 0 0.001126505 {vtester} 0.001127 {vtester} 0.001127005 0 0.0011275 0 0.001127505 {vtester} 0.001128 {vtester} 0.001128005 0 0.0013305 0 0.001330505 {vtester} 0.001331 {vtester} 0.001331005 0 0.0013315 0 0.001331505 {vtester} 0.001332 {vtester} 0.001332005 0 0.0013325 0 0.001332505 {vtester} 0.001333 {vtester} 0.001333005 0 0.0013335 0 0.001333505 {vtester} 0.001334 {vtester} 0.001334005 0 0.0013345 0 0.001334505 {vtester} 0.001335 {vtester} 0.001335005 0 0.0013355 0 0.001335505 {vtester} 0.001336 {vtester} 0.001336005 0 0.0013365 0 0.001336505 {vtester} 0.001337 {vtester} 0.001337005 0 0.0013375 0 0.001337505 {vtester} 0.001338 {vtester} 0.001338005 0 0.0028405 0 0.002840505 {vtester} 0.002841 {vtester} 0.002841005 0 0.0028415 0 0.002841505 {vtester} 0.002842 {vtester} 0.002842005 0 0.0028425 0 0.002842505 {vtester} 0.002843 {vtester} 0.002843005 0 0.0028435 0 0.002843505 {vtester} 0.002844 {vtester} 0.002844005 0 0.0028445 0 0.002844505 {vtester} 0.002845 {vtester} 0.002845005 0 0.0028455 0 0.002845505 {vtester} 0.002846 {vtester} 0.002846005 0 0.0028465 0 0.002846505 {vtester} 0.002847 {vtester} 0.002847005 0 0.0028475 0 0.002847505 {vtester} 0.002848 {vtester} 0.002848005 0 0.0038505 0 0.003850505 {vtester} 0.003851 {vtester} 0.003851005 0 0.0038515 0 0.003851505 {vtester} 0.003852 {vtester} 0.003852005 0 0.0038525 0 0.003852505 {vtester} 0.003853 {vtester} 0.003853005 0 0.0038535 0 0.003853505 {vtester} 0.003854 {vtester} 0.003854005 0 0.0038545 0 0.003854505 {vtester} 0.003855 {vtester} 0.003855005 0 0.0038555 0 0.003855505 {vtester} 0.003856 {vtester} 0.003856005 0 0.0038565 0 0.003856505 {vtester} 0.003857 {vtester} 0.003857005 0 0.0038575 0 0.003857505 {vtester} 0.003858 {vtester} 0.003858005 0)
Vtdi tdi_drive 0 PWL(0 0 0.000102 0 0.000102005 {vtester} 0.000103 {vtester} 0.000103005 0 0.000108 0 0.000108005 {vtester} 0.00112 {vtester} 0.001120005 0 0.001121 0 0.001121005 {vtester} 0.001122 {vtester} 0.001122005 0 0.001331 0 0.001331005 {vtester} 0.001332 {vtester} 0.001332005 0 0.001336 0 0.001336005 {vtester} 0.001337 {vtester} 0.001337005 0 0.002841 0 0.002841005 {vtester} 0.002842 {vtester} 0.002842005 0 0.002846 0 0.002846005 {vtester} 0.00385 {vtester} 0.003850005 0 0.003851 0 0.003851005 {vtester} 0.003852 {vtester} 0.003852005 0)

* drive through the channel resistance
Rten ten_drive TEN 1k
Rtck tck_drive TCK 1k
Rtdi tdi_drive TDI 1k
