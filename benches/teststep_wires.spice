* Pregap tester wires for the teststep bench
* Written by scripts/tester_words.py; edit the word list there, not here.

* raise TEN while TCK is low
Vten ten_drive 0 PWL(0 0 4e-05 0 4.0005e-05 {vtester})
Vtck tck_drive 0 PWL(0 0 4.15e-05 0 4.1505e-05 {vtester} 4.2e-05 {vtester} 4.2005e-05 0 4.25e-05 0 4.2505e-05 {vtester} 4.3e-05 {vtester} 4.3005e-05 0 4.35e-05 0 4.3505e-05 {vtester} 4.4e-05 {vtester} 4.4005e-05 0 4.45e-05 0 4.4505e-05 {vtester} 4.5e-05 {vtester} 4.5005e-05 0 4.55e-05 0 4.5505e-05 {vtester} 4.6e-05 {vtester} 4.6005e-05 0 4.65e-05 0 4.6505e-05 {vtester} 4.7e-05 {vtester} 4.7005e-05 0 4.75e-05 0 4.7505e-05 {vtester} 4.8e-05 {vtester} 4.8005e-05 0 4.85e-05 0 4.8505e-05 {vtester} 4.9e-05 {vtester} 4.9005e-05 0)
Vtdi tdi_drive 0 PWL(0 0 4.1e-05 0 4.1005e-05 {vtester} 4.3e-05 {vtester} 4.3005e-05 0 4.4e-05 0 4.4005e-05 {vtester} 4.5e-05 {vtester} 4.5005e-05 0 4.8e-05 0 4.8005e-05 {vtester})

* drive through the channel resistance
Rten ten_drive TEN 1k
Rtck tck_drive TCK 1k
Rtdi tdi_drive TDI 1k
