* Pregap tester wires for the teststep bench
* Written by scripts/tester_words.py; edit the word list there, not here.

* raise TEN while TCK is low
Vten ten_drive 0 PWL(0 0 7e-05 0 7.0005e-05 {vtester})
Vtck tck_drive 0 PWL(0 0 7.15e-05 0 7.1505e-05 {vtester} 7.2e-05 {vtester} 7.2005e-05 0 7.25e-05 0 7.2505e-05 {vtester} 7.3e-05 {vtester} 7.3005e-05 0 7.35e-05 0 7.3505e-05 {vtester} 7.4e-05 {vtester} 7.4005e-05 0 7.45e-05 0 7.4505e-05 {vtester} 7.5e-05 {vtester} 7.5005e-05 0 7.55e-05 0 7.5505e-05 {vtester} 7.6e-05 {vtester} 7.6005e-05 0 7.65e-05 0 7.6505e-05 {vtester} 7.7e-05 {vtester} 7.7005e-05 0 7.75e-05 0 7.7505e-05 {vtester} 7.8e-05 {vtester} 7.8005e-05 0 7.85e-05 0 7.8505e-05 {vtester} 7.9e-05 {vtester} 7.9005e-05 0)
Vtdi tdi_drive 0 PWL(0 0 7.1e-05 0 7.1005e-05 {vtester} 7.3e-05 {vtester} 7.3005e-05 0 7.4e-05 0 7.4005e-05 {vtester} 7.5e-05 {vtester} 7.5005e-05 0 7.8e-05 0 7.8005e-05 {vtester})

* drive through the channel resistance
Rten ten_drive TEN 1k
Rtck tck_drive TCK 1k
Rtdi tdi_drive TDI 1k
