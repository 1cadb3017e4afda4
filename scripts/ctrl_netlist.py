#!/usr/bin/env python3
"""Pregap controller gate netlist to SPICE."""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"1'b0": "VGND", "1'b1": "VPWR"}
MOSFET_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")


def net_name(token):
    """Turn a Verilog net reference into a SPICE node name."""
    token = token.strip()
    if token in CONSTANTS:
        return CONSTANTS[token]
    if token.startswith("\\"):
        token = token[1:]
    match = re.fullmatch(r"(\S+?)\[(\d+)\]", token)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if not re.fullmatch(r"[A-Za-z_][\w$]*", token):
        raise ValueError(f"unsupported net reference {token!r}")
    return token


def read_gates(path):
    """Read the module's ports, aliases and cell instances from a Yosys netlist."""
    with open(path) as handle:
        text = re.sub(r"/\*.*?\*/", "", handle.read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    # Find the single module and its port list
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise ValueError(f"{path}: expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [net_name(p) for p in port_text.split(",") if p.strip()]

    # Collect assignments as node aliases
    aliases = {}
    for left, right in re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        aliases[net_name(left)] = net_name(right)

    # Collect cell instances with named pins
    instances = []
    pattern = r"\b(sky130_fd_sc_hd__\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;"
    for cell, inst, pin_text in re.findall(pattern, body, flags=re.S):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", pin_text.strip(), flags=re.S):
            pins[pin] = net_name(net) if net else None
        instances.append((cell, net_name(inst.lstrip("\\")).strip("_") or inst, pins))
    if not instances:
        raise ValueError(f"{path}: no sky130_fd_sc_hd cells found")
    return name, ports, aliases, instances


def order_ports(ports):
    """Group bus bits under their base name, most significant bit first."""
    groups = []
    for port in ports:
        match = re.fullmatch(r"(.+)_(\d+)", port)
        base, index = (match.group(1), int(match.group(2))) if match else (port, None)
        for group in groups:
            if group[0] == base:
                group[1].append((index, port))
                break
        else:
            groups.append((base, [(index, port)]))
    ordered = []
    for _, bits in groups:
        ordered += [port for _, port in sorted(bits, key=lambda bit: -(bit[0] or 0))]
    return ordered


def read_kit_cells(path):
    """Read every subcircuit of the kit's cell library, with continuations joined."""
    cells = {}
    current = None
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "body": []}
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and line.strip() and not line.startswith("*"):
            cells[current]["body"].append(line)
    return cells


def add_junctions(line):
    """Give a kit transistor drain and source areas, which the kit netlist leaves at zero."""
    words = line.split()
    if len(words) < 6 or not MOSFET_MODEL.fullmatch(words[5]) or " ad=" in line:
        return line
    width = re.search(r"\bw=([0-9.e+-]+)u\b", line)
    if not width:
        raise ValueError(f"no width in {line!r}")
    w = float(width.group(1)) * 1e-6
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def write_logic(subckt, ports, aliases, instances, cells):
    """Write the logic subcircuit followed by the kit cells that it uses."""
    def resolve(node):
        seen = set()
        while node in aliases and node not in seen:
            seen.add(node)
            node = aliases[node]
        return node

    lines = [f".subckt {subckt} VPWR VGND {' '.join(order_ports(ports))}"]
    used = []
    for cell, inst, pins in instances:
        if cell not in cells:
            raise ValueError(f"cell {cell} is not in the kit netlist")
        nodes = []
        for port in cells[cell]["ports"]:
            if port in POWER_PINS:
                nodes.append(POWER_PINS[port])
            elif pins.get(port):
                nodes.append(resolve(pins[port]))
            else:
                nodes.append(f"open_{inst}_{port}")
        lines.append(f"X{inst} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(f".ends {subckt}")

    # Append the kit cells with junction areas
    for cell in sorted(used):
        lines.append("")
        lines.append(f".subckt {cell} {' '.join(cells[cell]['ports'])}")
        lines += [add_junctions(line) for line in cells[cell]["body"]]
        lines.append(f".ends {cell}")
    return lines, used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gates", help="Yosys gate netlist (Verilog)")
    parser.add_argument("wrapper", help="hand-written SPICE wrapper with the input pulls")
    parser.add_argument("output", help="combined SPICE file to write")
    parser.add_argument("--subckt", default="pregap_ctrl_logic")
    parser.add_argument("--kit", default=None, help="sky130_fd_sc_hd SPICE library")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = args.kit or f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    # Read the gate netlist and the kit cells
    print(f"ctrl_netlist: reading {args.gates}")
    module, ports, aliases, instances = read_gates(args.gates)
    print(f"ctrl_netlist: module {module}, {len(ports)} ports, {len(instances)} cells")
    cells = read_kit_cells(kit)

    # Build the logic subcircuit
    logic, used = write_logic(args.subckt, ports, aliases, instances, cells)
    print(f"ctrl_netlist: {len(used)} kit cell types: {' '.join(used)}")

    # Write wrapper, logic and kit cells as one file
    with open(args.wrapper) as handle:
        wrapper = handle.read().rstrip("\n")
    with open(args.output, "w") as handle:
        handle.write(wrapper + "\n\n" + "\n".join(logic) + "\n")
    print(f"ctrl_netlist: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
