* Pregap tester wires held low

* functional mode
Vten ten_drive 0 0
Rten ten_drive TEN 1k
Vtck tck_drive 0 0
Rtck tck_drive TCK 1k
Vtdi tdi_drive 0 0
Rtdi tdi_drive TDI 1k
