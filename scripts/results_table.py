#!/usr/bin/env python3
"""Results table of the README from a whole run"""

import argparse
import csv
import math
import sys
from pathlib import Path

import datasheet


def read_values(folder):
    """Values of each row in a run folder's spec/values.csv, as (value, where) pairs."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    values = {}
    for record in csv.DictReader(path.open()):
        try:
            number = float(record["value"])
        except ValueError:
            continue
        values.setdefault(record["row"], []).append((number, record["where"]))
    return values


def margin(row, value):
    """Distance of a value from the nearer of its row's limits, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else math.inf


def worst(row, values):
    return min(values, key=lambda pair: margin(row, pair[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="run folder of the macro on its extracted blocks")
    parser.add_argument("--schematic", nargs="+", default=[],
                        help="run folders of the same rows on the blocks' schematics, a later folder's rows replacing an earlier one's")
    args = parser.parse_args()

    print(f"reading {args.extracted}", file=sys.stderr)
    extracted = read_values(args.extracted)
    schematic = {}
    for folder in args.schematic:
        schematic.update(read_values(folder))

    print("| Row | Limit | Worst, extracted | Where | Schematic | Status |")
    print("|---|---|---|---|---|---|")
    rows, _ = datasheet.specification()
    for row in rows:
        name = row["name"]
        marks = [word for word, flag in (("own", row["own"]), ("stretch", row.get("stretch"))) if flag]
        kind = f" ({', '.join(marks)})" if marks else ""
        if name not in extracted:
            print(f"| {name}{kind} | {datasheet.limit_text(row)} | not measured | | | not measured |")
            continue
        value, where = worst(row, extracted[name])
        status = "met" if margin(row, value) >= 0 else "missed"
        beside = ""
        if name in schematic:
            other, _ = worst(row, schematic[name])
            room = abs(margin(row, value))
            if abs(other - value) > 0.1 * room:
                beside = f"{datasheet.number(other)}{datasheet.unit_text(row)}"
        print(f"| {name}{kind} | {datasheet.limit_text(row)} | {datasheet.number(value)}{datasheet.unit_text(row)} | {where} | {beside} | {status} |")


if __name__ == "__main__":
    main()
