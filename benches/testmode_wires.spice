* Pregap tester wires for the testmode bench
* Written by scripts/tester_words.py; edit the word list there, not here.

* raise TEN while TCK is low
Vten ten_drive 0 PWL(0 0 7e-05 0 7.0005e-05 {vtester})
Vtck tck_drive 0 PWL(0 0 7.15e-05 0 7.1505e-05 {vtester} 7.2e-05 {vtester} 7.2005e-05 0 7.25e-05 0 7.2505e-05 {vtester} 7.3e-05 {vtester} 7.3005e-05 0 7.35e-05 0 7.3505e-05 {vtester} 7.4e-05 {vtester} 7.4005e-05 0 7.45e-05 0 7.4505e-05 {vtester} 7.5e-05 {vtester} 7.5005e-05 0 7.55e-05 0 7.5505e-05 {vtester} 7.6e-05 {vtester} 7.6005e-05 0 7.65e-05 0 7.6505e-05 {vtester} 7.7e-05 {vtester} 7.7005e-05 0 7.75e-05 0 7.7505e-05 {vtester} 7.8e-05 {vtester} 7.8005e-05 0 7.85e-05 0 7.8505e-05 {vtester} 7.9e-05 {vtester} 7.9005e-05 0 0.0010905 0 0.001090505 {vtester} 0.001091 {vtester} 0.001091005 0 0.0010915 0 0.001091505 {vtester} 0.001092 {vtester} 0.001092005 0 0.0010925 0 0.001092505 {vtester} 0.001093 {vtester} 0.001093005 0 0.0010935 0 0.001093505 {vtester} 0.001094 {vtester} 0.001094005 0 0.0010945 0 0.001094505 {vtester} 0.001095 {vtester} 0.001095005 0 0.0010955 0 0.001095505 {vtester} 0.001096 {vtester} 0.001096005 0 0.0010965 0 0.001096505 {vtester} 0.001097 {vtester} 0.001097005 0 0.0010975 0 0.001097505 {vtester} 0.001098 {vtester} 0.001098005 0 0.0013005 0 0.001300505 {vtester} 0.001301 {vtester} 0.001301005 0 0.0013015 0 0.001301505 {vtester} 0.001302 {vtester} 0.001302005 0 0.0013025 0 0.001302505 {vtester} 0.001303 {vtester} 0.001303005 0 0.0013035 0 0.001303505 {vtester} 0.001304 {vtester} 0.001304005 0 0.0013045 0 0.001304505 {vtester} 0.001305 {vtester} 0.001305005 0 0.0013055 0 0.001305505 {vtester} 0.001306 {vtester} 0.001306005 0 0.0013065 0 0.001306505 {vtester} 0.001307 {vtester} 0.001307005 0 0.0013075 0 0.001307505 {vtester} 0.001308 {vtester} 0.001308005 0 0.0016205 0 0.001620505 {vtester} 0.001621 {vtester} 0.001621005 0 0.0016215 0 0.001621505 {vtester} 0.001622 {vtester} 0.001622005 0 0.0016225 0 0.001622505 {vtester} 0.001623 {vtester} 0.001623005 0 0.0016235 0 0.001623505 {vtester} 0.001624 {vtester} 0.001624005 0 0.0016245 0 0.001624505 {vtester} 0.001625 {vtester} 0.001625005 0 0.0016255 0 0.001625505 {vtester} 0.001626 {vtester} 0.001626005 0 0.0016265 0 0.001626505 {vtester} 0.001627 {vtester} 0.001627005 0 0.0016275 0 0.001627505 {vtester} 0.001628 {vtester} 0.001628005 0 0.0016405 0 0.001640505 {vtester} 0.001641 {vtester} 0.001641005 0 0.0016415 0 0.001641505 {vtester} 0.001642 {vtester} 0.001642005 0 0.0016425 0 0.001642505 {vtester} 0.001643 {vtester} 0.001643005 0 0.0016435 0 0.001643505 {vtester} 0.001644 {vtester} 0.001644005 0 0.0016445 0 0.001644505 {vtester} 0.001645 {vtester} 0.001645005 0 0.0016455 0 0.001645505 {vtester} 0.001646 {vtester} 0.001646005 0 0.0016465 0 0.001646505 {vtester} 0.001647 {vtester} 0.001647005 0 0.0016475 0 0.001647505 {vtester} 0.001648 {vtester} 0.001648005 0)
Vtdi tdi_drive 0 PWL(0 0 7.2e-05 0 7.2005e-05 {vtester} 7.3e-05 {vtester} 7.3005e-05 0 7.8e-05 0 7.8005e-05 {vtester} 0.00109 {vtester} 0.001090005 0 0.001091 0 0.001091005 {vtester} 0.001092 {vtester} 0.001092005 0 0.001301 0 0.001301005 {vtester} 0.001302 {vtester} 0.001302005 0 0.001306 0 0.001306005 {vtester} 0.00162 {vtester} 0.001620005 0 0.001621 0 0.001621005 {vtester} 0.001622 {vtester} 0.001622005 0 0.001641 0 0.001641005 {vtester} 0.001642 {vtester} 0.001642005 0 0.001646 0 0.001646005 {vtester} 0.001647 {vtester} 0.001647005 0)

* drive through the channel resistance
Rten ten_drive TEN 1k
Rtck tck_drive TCK 1k
Rtdi tdi_drive TDI 1k
