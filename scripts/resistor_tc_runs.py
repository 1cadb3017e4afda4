#!/usr/bin/env python3
"""Pregap runs with the res_xhigh_po body coefficient"""

import re
import subprocess
import sys
from pathlib import Path

import macro_deck

ROOT = macro_deck.ROOT
CELLS = ["pregap_prereg", "pregap_bias", "pregap_ota", "pregap_core", "pregap_mux"]
RES_CORNER = {"tt": "typ", "ss_cold": "high", "ff_hot": "low"}
POINTS = [("tt", -40), ("ss_cold", -40), ("tt", 125), ("ff_hot", 125)]
BENCHES = {
    "startup": ["--at", "vdd=2.4"],
    "psrr": ["--at", "vdd=3.3"],
    "stability": [],
}


def scaled_cells(folder, factor):
    """Copy the cells with every res_xhigh_po length scaled by factor, the kit's head length left as it is."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text, _ = macro_deck.scale_resistors((ROOT / "spice" / f"{cell}.spice").read_text(),
                                             lambda l: f"{(float(l) - macro_deck.HEAD) * factor + macro_deck.HEAD:.6g}")
        (folder / f"{cell}.spice").write_text(text)


def configuration(path, cells, corners=None, benches=BENCHES):
    """A configuration with the options and benches of signoff/pregap.toml on the given cells, at the
    sign-off corners unless others are given."""
    limits = (ROOT / "signoff/pregap.limits.toml").read_text()
    project = (ROOT / "signoff/pregap.toml").read_text()
    corners = corners or "".join(re.findall(r"(?ms)^\[\[corner\]\].*?(?=^\[\[|\Z)", limits))
    benches = "".join(block for block in re.findall(r"(?ms)^\[\[bench\]\].*?(?=^\[\[|^#|\Z)", project)
                      if re.search(r'name = "(%s)"' % "|".join(benches), block))
    options = re.search(r"(?ms)^\[spice\].*?(?=^#|^\[\[|\Z)", project)[0]
    text = f'''kind = "models"
kit = "sky130"

[models]
no_liberty = "runs with the resistor coefficient, outside sign-off"

{corners}
[library]
cells = {CELLS + ["pregap_ctrl"]}
schematic = "{cells.relative_to(ROOT)}/{{cell}}.spice"

[[cell]]
name = "pregap_ctrl"
schematic = "build/ctrl/pregap_ctrl.spice"
netlist = "build/ctrl/pregap_ctrl.spice"

{options}
{benches}'''
    path.write_text(text.replace("'", '"'))


def figures(config, bench, corner, *extra):
    """The figure lines that one signoff sim run of a bench prints, echoed as they come; none if it failed."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
    if done.returncode != 0 or not lines:
        print(done.stdout + done.stderr, file=sys.stderr)
        return []
    for line in lines:
        print(line, flush=True)
    return lines


def main():
    summary = ["| corner | temp | bench | figures |", "|---|---|---|---|"]
    for corner, temperature in POINTS:
        factor = macro_deck.resistor_factor(temperature, RES_CORNER[corner])
        folder = ROOT / "build/rtc" / f"{corner}_{temperature}"
        scaled_cells(folder / "spice", factor)
        config = folder / "rtc.toml"
        configuration(config, folder / "spice")
        for bench, extra in BENCHES.items():
            print(f"running {bench} at {corner}, {temperature} C, resistor lengths x {factor:.4f}", flush=True)
            lines = figures(config, bench, corner, "--at", f"temp={temperature}", *extra)
            if not lines:
                raise SystemExit(f"Error: {bench} at {corner}, {temperature} C gave no figures")
            for line in lines:
                summary.append(f"| {corner} | {temperature} | {bench} | {line.split(':', 1)[1].strip()} |")
    (ROOT / "build/rtc/summary.md").write_text("\n".join(summary) + "\n")
    print("wrote build/rtc/summary.md")


if __name__ == "__main__":
    main()
