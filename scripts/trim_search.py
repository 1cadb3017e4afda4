#!/usr/bin/env python3
"""Pregap trim search at 27 C"""

from pathlib import Path

import macro_deck


def main():
    folder = Path(macro_deck.environment("DIR"))

    # Power up at code 16, then search the pins in the same transient
    control = [
        ".control",
        "save v(vref)",
        *macro_deck.trim_search("result"),
        ".endc",
    ]
    deck = "* Pregap trim search\n" + macro_deck.circuit(macro_deck.environment("NETLIST")) + "\n".join(control) + "\n.end\n"
    output = macro_deck.run(folder / "trim.sp", deck)
    found = macro_deck.values(output, "result_")
    if not {"result_untrimmed", "result_trimmed"} <= set(found):
        raise SystemExit(f"Error: the trim deck printed only {sorted(found)}")

    # Report the error after and before trim
    print(f"untrimmed_error_pct = {(found['result_untrimmed'] / macro_deck.TARGET - 1) * 100:.6g}")
    print(f"vref_error_pct = {(found['result_trimmed'] / macro_deck.TARGET - 1) * 100:.6g}")
    print(f"trim_code = {macro_deck.code(found, 'result')}")


if __name__ == "__main__":
    main()
