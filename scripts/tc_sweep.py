#!/usr/bin/env python3
"""Pregap temperature sweep after trim"""

from pathlib import Path

import macro_deck
import measure

TEMPERATURES = [-40, -20, 0, 27, 45, 65, 85, 105, 125]


def sweep(label, res_corner):
    """Control lines that trim at 27 C in a transient, then power up at each temperature at the trimmed code,
    with or without the body coefficient."""
    lines = [*macro_deck.temperature_step(27, res_corner), *macro_deck.trim_search(f"tcpoint_{label}")]
    for index, temperature in enumerate(TEMPERATURES):
        lines += [*macro_deck.temperature_step(temperature, res_corner), *macro_deck.apply_code(),
                  *macro_deck.settled_point(f"tcpoint_{label}_{index}")]
    return lines


def main():
    folder = Path(macro_deck.environment("DIR"))
    res_corner = macro_deck.environment("RES")

    # Make the resistor lengths scalable
    netlist = folder / "cells_scaled.spice"
    count = macro_deck.scalable_netlist(macro_deck.environment("NETLIST"), netlist)
    if count == 0:
        raise SystemExit("Error: no res_xhigh_po length was found to scale")
    print(f"scaling {count} res_xhigh_po lengths", flush=True)

    # Sweep plain first, then with the coefficient
    control = [".control", "save v(vref)", *sweep("plain", None), *sweep("coefficient", res_corner), ".endc"]
    deck = "* Pregap temperature sweep\n" + macro_deck.circuit(netlist) + "\n".join(control) + "\n.end\n"
    output = macro_deck.run(folder / "tc.sp", deck)
    found = macro_deck.values(output, "tcpoint_")

    # Report the box TC of each sweep
    for label, suffix in (("plain", "_plain"), ("coefficient", "")):
        volts = [macro_deck.settled(found, f"tcpoint_{label}_{index}") for index in range(len(TEMPERATURES))]
        # Check the point at 27 C against the trimmed transient
        drift = abs(volts[TEMPERATURES.index(27)] - found.get(f"tcpoint_{label}_trimmed", float("nan")))
        if not drift < 3e-4:
            raise SystemExit(f"Error: the {label} point at 27 C is {drift * 1e3:.3g} mV off the trimmed transient")
        print(f"tc_ppm{suffix} = {measure.box_tc_ppm(TEMPERATURES, volts):.6g}")
        print(f"tc_code{suffix} = {macro_deck.code(found, f'tcpoint_{label}')}")
        print(f"tc_vref27_v{suffix} = {volts[TEMPERATURES.index(27)]:.6g}")


if __name__ == "__main__":
    main()
