* Pregap tester wires for the teststep bench
* Written by scripts/tester_words.py; edit the word list there, not here.

* raise TEN while TCK is low
Vten ten_drive 0 PWL(0 0 0.0001 0 0.000100005 {vtester})
Vtck tck_drive 0 PWL(0 0 0.0001015 0 0.000101505 {vtester} 0.000102 {vtester} 0.000102005 0 0.0001025 0 0.000102505 {vtester} 0.000103 {vtester} 0.000103005 0 0.0001035 0 0.000103505 {vtester} 0.000104 {vtester} 0.000104005 0 0.0001045 0 0.000104505 {vtester} 0.000105 {vtester} 0.000105005 0 0.0001055 0 0.000105505 {vtester} 0.000106 {vtester} 0.000106005 0 0.0001065 0 0.000106505 {vtester} 0.000107 {vtester} 0.000107005 0 0.0001075 0 0.000107505 {vtester} 0.000108 {vtester} 0.000108005 0 0.0001085 0 0.000108505 {vtester} 0.000109 {vtester} 0.000109005 0)
Vtdi tdi_drive 0 PWL(0 0 0.000101 0 0.000101005 {vtester} 0.000103 {vtester} 0.000103005 0 0.000104 0 0.000104005 {vtester} 0.000105 {vtester} 0.000105005 0 0.000108 0 0.000108005 {vtester})

* drive through the channel resistance
Rten ten_drive TEN 1k
Rtck tck_drive TCK 1k
Rtdi tdi_drive TDI 1k
