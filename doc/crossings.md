# Crossing runs

The sign-off corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The runs below cross those pairings once, outside CI, with `make crossings` (scripts/crossing_runs.py). Each ran the main, startup and stability benches of signoff/pregap.toml on the schematic of every block, at commit 5f5deae on 2026-12-27. Every bench, the startup ramp included, runs at the crossing's supply. The pre-regulator's loop is broken at the pass drain.

| Crossing | Devices | Supply, temperature | Passives | V_REF (main) | VRR | Supply current | Start-up time | Core loop margin | Pre-regulator margin | Pre-regulator gain margin | OTA saturation margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 5.5 V, -40 C | high | 0.6015 V | 1.568 V | 15.7 uA | 33.2 us | 82.8 deg | 56.2 deg | 32.7 dB | 100 mV |
| ff_hot_low_supply | ff | 2.4 V, 125 C | low | 0.5952 V | 1.655 V | 27.4 uA | 32.7 us | 74.6 deg | 55.5 deg | 32.8 dB | 107 mV |
| ss_passives_low | ss | 3.3 V, 27 C | low | 0.6015 V | 1.593 V | 23.8 uA | 31.6 us | 75.6 deg | 55.4 deg | 32.1 dB | 112 mV |
| ff_passives_high | ff | 3.3 V, 27 C | high | 0.6010 V | 1.606 V | 17.0 uA | 33.5 us | 80.1 deg | 54.8 deg | 32.8 dB | 128 mV |

Every block works at every crossing, V_REF stays within the 0.582 V to 0.618 V window of the corners, and no row of the three benches misses at a crossing, so none was added.
