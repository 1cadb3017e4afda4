#!/usr/bin/env python3
"""Pregap runs at crossings that the sign-off corners do not reach"""

import resistor_tc_runs

ROOT = resistor_tc_runs.ROOT
CROSSINGS = '''
[[corner]]
name = "ss_cold_high_supply"
process = "ss"
vdd = 5.5
temp = -40
res = "high"
cap = "high"
params = {vtester = 1.5}

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 2.4
temp = 125
res = "low"
cap = "low"
params = {vtester = 1.7}

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 3.3
temp = 27
res = "low"
cap = "low"
params = {vtester = 1.6}

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 3.3
temp = 27
res = "high"
cap = "high"
params = {vtester = 1.6}
'''
BENCHES = ["main", "startup", "stability"]


def main():
    folder = ROOT / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    resistor_tc_runs.configuration(config, ROOT / "spice", corners=CROSSINGS, benches=BENCHES)
    summary = ["| crossing | bench | figures |", "|---|---|---|"]
    for corner in ("ss_cold_high_supply", "ff_hot_low_supply", "ss_passives_low", "ff_passives_high"):
        for bench in BENCHES:
            print(f"running {bench} at {corner}", flush=True)
            lines = resistor_tc_runs.figures(config, bench, corner)
            if not lines:
                lines = [f"{bench} {corner}: no figures, see build/signoff/crossings.sim.{bench}"]
            for line in lines:
                summary.append(f"| {corner} | {bench} | {line.split(':', 1)[1].strip()} |")
    (folder / "summary.md").write_text("\n".join(summary) + "\n")
    print("wrote build/crossings/summary.md")


if __name__ == "__main__":
    main()
