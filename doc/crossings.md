# Crossing runs

The sign-off corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The runs below cross those pairings once, outside CI, with `make crossings` (scripts/crossing_runs.py). Each ran the main, startup and stability benches of signoff/pregap.toml on the schematic of every block, at commit dc59ca7 on 2026-12-25. Every bench, the startup ramp included, runs at the crossing's supply.

| Crossing | Devices | Supply, temperature | Passives | V_REF (main) | VRR | Supply current | Start-up time | Core loop margin | Pre-regulator margin | OTA saturation margin |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 5.5 V, -40 C | high | 0.6013 V | 1.601 V | 13.1 uA | 53.0 us | 81.1 deg | 74.7 deg | 110 mV |
| ff_hot_low_supply | ff | 2.4 V, 125 C | low | 0.5961 V | 1.582 V | 20.4 uA | 41.0 us | 72.0 deg | 51.3 deg | 128 mV |
| ss_passives_low | ss | 3.3 V, 27 C | low | 0.6015 V | 1.594 V | 19.5 uA | 41.7 us | 72.2 deg | 58.8 deg | 120 mV |
| ff_passives_high | ff | 3.3 V, 27 C | high | 0.6010 V | 1.581 V | 13.3 uA | 65.2 us | 78.9 deg | 69.1 deg | 121 mV |

Every block works at every crossing, and V_REF stays within the 0.582 V to 0.618 V window of the corners. The start-up time exceeds the 50 us limit at ss_cold_high_supply and ff_passives_high as it does at the sign-off corners, where startup_time is listed in signoff/pending. No other row misses at a crossing, so none was added.
