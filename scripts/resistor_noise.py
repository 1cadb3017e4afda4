#!/usr/bin/env python3
"""Thermal noise of res_xhigh_po for the noise bench"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESISTOR = "sky130_fd_pr__res_xhigh_po"
SHEET = 2000.0
TOP = "pregap"
INSTANCE = "xdut"


def subcircuits():
    """{name: (ports, lines)} of every subcircuit in spice/."""
    found = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            ports = [word for word in ports.split() if "=" not in word]
            found[name.lower()] = (ports, [line.split(";")[0].strip() for line in body.splitlines()])
    return found


def resistors(cells, name, prefix, nets):
    """(path, node, node, ohms) of every res_xhigh_po under the subcircuit, nodes named as ngspice flattens them."""
    ports, lines = cells[name]
    mapping = dict(zip((port.lower() for port in ports), nets))

    def node(word):
        word = word.lower()
        if word in ("0", "vss", "gnd"):
            return "0"
        return mapping.get(word, f"{prefix}.{word}")

    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or words[0][0].lower() != "x":
            continue
        model, connections = words[-1].lower(), [node(word) for word in words[1:-1]]
        if model == RESISTOR:
            sizes = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line))
            ohms = SHEET * (float(sizes["l"]) - 0.0592) / (float(sizes["w"]) - 0.056)
            yield f"{prefix}.{words[0].lower()}", connections[0], connections[1], ohms
        elif model in cells:
            yield from resistors(cells, model, f"{prefix}.{words[0].lower()}", connections)


def main():
    cells = subcircuits()
    top_ports = cells[TOP][0]
    found = list(resistors(cells, TOP, INSTANCE, [port.lower() for port in top_ports]))
    lines = [
        "* Pregap res_xhigh_po thermal noise",
        "* Written by scripts/resistor_noise.py from spice/; do not edit.",
        "* The kit's res_xhigh_po body is a behavioural element that ngspice gives no thermal noise, so each one",
        f"* gets a noise current of 4kT/R across it here, from a {SHEET:g} ohm/sq estimate of R. The source is a",
        "* resistor of value R on a node of its own, whose open-circuit noise drives a transconductance of 1/R.",
        "",
    ]
    # Name each source after its resistor, so that the noise shares can tell the blocks apart
    for path, first, second, ohms in found:
        name = path.removeprefix(f"{INSTANCE}.").replace(".", "_")
        lines += [f"* {path}", f"Rthermal_{name} thermal_{name} 0 {ohms:.6g}",
                  f"Gthermal_{name} {first} {second} thermal_{name} 0 {1 / ohms:.6g}"]
    (ROOT / "benches" / "resistor_noise.spice").write_text("\n".join(lines) + "\n")
    print(f"wrote benches/resistor_noise.spice: {len(found)} resistors")


if __name__ == "__main__":
    main()
