#!/usr/bin/env python3
"""Pregap datasheet curves and results table"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import macro_deck
import measure
import tc_sweep

# Load without matplotlib as well, since the tests read runs through this file where it is not installed
try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker
except ModuleNotFoundError:
    matplotlib = None

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/pregap.toml"
CURVES = ROOT / "doc/datasheet"
DATASHEET = ROOT / "doc/datasheet.md"
REQUIREMENTS = "scripts/datasheet-requirements.txt"
TABLE_START = "<!-- results table: written by scripts/datasheet.py -->"
TABLE_END = "<!-- end of results table -->"
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
NOISE_SUPPLY = 3.3

WIDTH, HEIGHT, DPI = 640, 400, 100
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#17becf"]
STYLE = {
    "font.size": 9,
    "axes.titlesize": 11,
    "axes.formatter.useoffset": False,
    "axes.grid": True,
    "axes.axisbelow": True,
    "grid.color": "#d9d9d9",
    "grid.linewidth": 0.8,
    "lines.linewidth": 1.8,
    "legend.fontsize": 8.5,
    "legend.framealpha": 0.9,
    "savefig.dpi": DPI,
    "savefig.facecolor": "white",
}


class DatasheetError(Exception):
    pass


# Drawing

def chart(x_label, y_label):
    figure, axes = pyplot.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI))
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.margins(x=0)
    return figure, axes


def line(axes, xs, ys, label=None, **style):
    if len(xs) != len(ys) or len(xs) < 2:
        raise DatasheetError(f"curve {label!r} needs two or more points, each with one value")
    axes.plot(xs, ys, label=label, **style)


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(ticker.EngFormatter(sep=""))


def save(figure, axes, title, image):
    axes.set_title(title)
    if axes.get_legend_handles_labels()[1]:
        axes.legend(loc="best")
    figure.tight_layout()
    path = CURVES / image
    figure.savefig(path)
    pyplot.close(figure)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


# Run folders

class Runs:
    """The spec folders of one or more signoff output folders."""

    def __init__(self, folders, corners):
        self.corner_table = corners
        self.corners = sorted(corners, key=len, reverse=True)
        self.runs = {}
        self.values = {}
        self.verdicts = {}
        for folder in folders:
            spec = Path(folder) / "spec"
            if not spec.is_dir():
                raise DatasheetError(f"{folder}: no spec folder, so this is not a signoff output folder")
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                    self.runs.setdefault(bench.name, {})[run.name] = run
            self.read_values(spec / "values.csv")
            self.read_verdicts(spec / "table.md")
            print(f"read {folder}: {', '.join(sorted(path.name for path in spec.iterdir() if path.is_dir())) or 'no runs'}",
                  flush=True)

    def read_values(self, path):
        if not path.is_file():
            return
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        if rows and not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
            raise DatasheetError(f"{path}: unexpected columns {sorted(rows[0])}")
        found = {}
        for row in rows:
            try:
                value = float(row["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {row['row']} at {row['where']} has no number: {row['value']!r}") from None
            found.setdefault(row["row"], []).append((row["where"], value))

        # Let a later folder replace a row whole, since a statistic prints two values at one place
        for name in sorted(set(found) & set(self.values)):
            print(f"note: {path} replaces the figures of {name}", flush=True)
        self.values.update(found)

    def read_verdicts(self, path):
        """{about text: status} from signoff's own table."""
        if not path.is_file():
            return
        for line in path.read_text().splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 8 and cells[0] not in ("Row", "---"):
                self.verdicts[cells[0]] = cells[-1]

    def conditions(self, name):
        """(corner, {temp, vdd, sample}) of a run folder's name such as ss_cold_temp_-40_vdd_2.4."""
        corner = next((corner for corner in self.corners if name == corner or name.startswith(corner + "_")), None)
        if corner is None:
            raise DatasheetError(f"run {name!r} starts with no known corner")
        words = name[len(corner):].strip("_").split("_") if name != corner else []
        if len(words) % 2:
            raise DatasheetError(f"run {name!r} does not read as corner and key_value pairs")
        return corner, {key: number_or_text(value) for key, value in zip(words[::2], words[1::2])}

    def pick(self, bench, corner, file_name, temp=None, vdd=None):
        """The run folder of bench at corner, temp and vdd (None where the name leaves them out)."""
        for name, path in self.runs.get(bench, {}).items():
            found_corner, found = self.conditions(name)
            if (found_corner == corner and "sample" not in found and found.get("temp") == temp
                    and found.get("vdd") == vdd):
                if not (path / file_name).is_file():
                    raise DatasheetError(f"{path} holds no {file_name}")
                return path
        wanted = " ".join(f"{key}={value:g}" for key, value in (("temp", temp), ("vdd", vdd)) if value is not None)
        raise DatasheetError(f"no {bench} run at {corner} {wanted}".strip() + f" in the folders given ({file_name})")

    def every(self, bench, file_name):
        """Every run of bench that holds file_name, in corner order."""
        paths = [path for path in self.runs.get(bench, {}).values() if (path / file_name).is_file()]
        if not paths:
            raise DatasheetError(f"no {bench} run with {file_name} in the folders given")
        return sorted(paths, key=lambda path: self.order(path.name))

    def order(self, name):
        corner, found = self.conditions(name)
        return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else 9, found.get("temp", 27), found.get("vdd", 0),
                found.get("sample", 0))

    def label(self, name):
        corner, found = self.conditions(name)
        settings = {**self.corner_table[corner], **found}
        return f"{corner}, {settings['temp']:g} C, {settings['vdd']:g} V"


def number_or_text(word):
    try:
        return float(word)
    except ValueError:
        return word


ANALOG_BLOCKS = ["pregap_prereg", "pregap_bias", "pregap_ota", "pregap_core", "pregap_mux"]


def netlist(paths):
    """The netlist named in the cells of these runs: extracted blocks, some of them, or schematics."""
    kinds = set()
    for path in paths:
        cells = Path(path) / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{path} holds no cells.spice, so its netlist is unknown")
        drawn = set(re.findall(r"(?m)^\* (pregap_\w+), extracted", cells.read_text()))
        if drawn >= set(ANALOG_BLOCKS):
            kinds.add("extracted blocks")
        elif drawn:
            kinds.add("extracted " + ", ".join(block.removeprefix("pregap_") for block in ANALOG_BLOCKS if block in drawn))
        else:
            kinds.add("schematic")
    return " and ".join(sorted(kinds))


# Curves

def temperature_curve(runs, corners):
    figure, axes = chart("Temperature (C)", "V_REF (V)")
    used = []
    for corner in CORNER_ORDER:
        path = runs.pick("tc", corner, "tc.log", temp=None)
        found = macro_deck.values((path / "tc.log").read_text(), "tcpoint_coefficient_")
        volts = [macro_deck.settled(found, f"tcpoint_coefficient_{index}") for index in range(len(tc_sweep.TEMPERATURES))]
        line(axes, tc_sweep.TEMPERATURES, volts, f"{corner}, {corners[corner]['vdd']:g} V")
        used.append(path)
    save(figure, axes, f"V_REF over temperature after trim at 27 C ({netlist(used)})", "vref_temperature.png")


def supply_curve(runs, corners):
    figure, axes = chart("Supply VDD (V)", "V_REF (V)")
    used = []
    for index, corner in enumerate(CORNER_ORDER):
        path = runs.pick("line", corner, "line_sweep.txt", temp=corners[corner]["temp"])
        rows = measure.read_columns(path / "line_sweep.txt", 4)

        # Dash the later lines, since trim can put two corners on one flat line
        line(axes, [row[0] for row in rows], [row[1] for row in rows], f"{corner}, {corners[corner]['temp']:g} C",
             linestyle="--" if index else "-")
        used.append(path)
    save(figure, axes, f"V_REF over supply ({netlist(used)})", "vref_supply.png")


def rejection_curve(runs, corners):
    path = runs.pick("psrr", "tt", "psrr_ac.txt", temp=corners["tt"]["temp"], vdd=corners["tt"]["vdd"])
    rows = measure.read_columns(path / "psrr_ac.txt", 6)
    frequencies = [row[0] for row in rows]
    figure, axes = chart("Frequency (Hz)", "Rejection (dB)")
    frequency_axis(axes)
    for label, column in (("VDD to V_REF", 1), ("VDD to VRR", 4)):
        line(axes, frequencies, [-20 * math.log10(gain) for gain in measure.magnitudes(rows, column)], label,
             linestyle="--" if column == 4 else "-")
    save(figure, axes, f"Supply rejection at tt, 27 C, 3.3 V ({netlist([path])})", "psrr.png")


def run_curves(runs, bench, file_name, title, x_label, y_label, x_scale):
    """One line for each run of bench, from the two columns of file_name, leaving out the mismatch samples."""
    paths = [path for path in runs.every(bench, file_name) if "sample" not in runs.conditions(path.name)[1]]
    figure, axes = chart(x_label, y_label)
    for path in paths:
        rows = measure.read_columns(path / file_name, 2)
        line(axes, [row[0] * x_scale for row in rows], [row[1] for row in rows], runs.label(path.name))
    return figure, axes, f"{title} ({netlist(paths)})"


def startup_curve(runs):
    figure, axes, title = run_curves(runs, "startup", "startup_vref.txt", "Start-up after a 10 us supply ramp",
                                     "Time (us)", "V_REF (V)", 1e6)
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    save(figure, axes, title, "startup.png")


def spread_histogram(runs):
    paths = runs.every("trim", "command.log")
    errors = []
    for path in paths:
        found = macro_deck.values((path / "command.log").read_text(), "untrimmed_error_pct")
        if "untrimmed_error_pct" not in found:
            raise DatasheetError(f"{path / 'command.log'} holds no untrimmed_error_pct")
        errors.append(found["untrimmed_error_pct"])
    bounds = [value for _, value in runs.values.get("untrimmed_spread", [])]
    if len(bounds) != 2:
        raise DatasheetError(f"values.csv holds {len(bounds)} untrimmed_spread values, not the two 3 sigma bounds")

    # Count the samples in bins of 1% that take in both bounds
    figure, axes = chart("Error against 0.600 V (%)", "Samples")
    low, high = math.floor(min(errors + bounds)), math.ceil(max(errors + bounds))
    axes.hist(errors, bins=range(low, high + 1), color=COLOURS[0], edgecolor="#333333", linewidth=0.8)
    axes.margins(x=0.03)
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.grid(axis="x", visible=False)

    # Mark the 3 sigma bounds
    middle = (low + high) / 2
    for bound, label in ((min(bounds), "mean - 3 sigma"), (max(bounds), "mean + 3 sigma")):
        axes.axvline(bound, color="#333333", linestyle="--", linewidth=1.2)
        axes.annotate(label, (bound, 1), xycoords=("data", "axes fraction"), xytext=(5 if bound < middle else -5, -12),
                      textcoords="offset points", ha="left" if bound < middle else "right", color="#333333")
    save(figure, axes, f"V_REF error before trim, {len(errors)} mismatch samples at tt ({netlist(paths)})",
         "untrimmed_spread.png")
    print(f"untrimmed error over {len(errors)} samples: {min(errors):.3g}% to {max(errors):.3g}%, "
          f"3 sigma bounds {min(bounds):.3g}% and {max(bounds):.3g}%", flush=True)


def load_curve(runs):
    figure, axes, title = run_curves(runs, "load", "vref_load.txt", "V_REF against a DC load to ground",
                                     "Load current (nA)", "V_REF (V)", 1e9)
    save(figure, axes, title, "vref_load.png")


def trim_curve(runs):
    paths = [path for path in runs.runs.get("model", {}).values() if (path / "model_trim.txt").is_file()]
    if not paths:
        (CURVES / "vref_trim.png").unlink(missing_ok=True)
        print("note: no model run with model_trim.txt, so the trim curve is not drawn", flush=True)
        return
    path = sorted(paths, key=lambda path: runs.order(path.name))[0]
    rows = measure.read_columns(path / "model_trim.txt", 2)
    figure, axes = chart("Trim code", "V_REF (V)")
    line(axes, [row[0] for row in rows], [row[1] for row in rows])
    axes.xaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    save(figure, axes, f"V_REF against the trim code at {runs.label(path.name)} (model)", "vref_trim.png")


def noise_densities(runs):
    """(run folder, frequencies in Hz, densities in nV/rtHz) of the noise run at each corner."""
    found = []
    for corner in CORNER_ORDER:
        path = runs.pick("noise", corner, "noise_density.txt", vdd=NOISE_SUPPLY)
        rows = measure.read_columns(path / "noise_density.txt", 2)
        if min(row[0] for row in rows) <= 0 or min(row[1] for row in rows) <= 0:
            raise DatasheetError(f"{path / 'noise_density.txt'} holds a frequency or density that is not positive")
        found.append((path, [row[0] for row in rows], [row[1] * 1e9 for row in rows]))
    return found


def noise_curve(runs):
    found = noise_densities(runs)
    figure, axes = chart("Frequency (Hz)", "Noise density (nV/rtHz)")
    frequency_axis(axes)
    for path, frequencies, densities in found:
        line(axes, frequencies, densities, runs.label(path.name))

    # Tick each decade at 1, 2 and 5, since the densities span little more than one decade
    axes.set_yscale("log")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    title = f"V_REF output noise density at {NOISE_SUPPLY:g} V ({netlist([path for path, _, _ in found])})"
    save(figure, axes, title, "noise_density.png")


# Results table

def specification():
    """Every [[spec]] row of the locked limits and of the project, with the corners, in that order."""
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    rows = [dict(row, own=False) for row in limits["spec"]] + [dict(row, own=True) for row in project.get("spec", [])]
    abouts = [row.get("about") for row in rows]
    if len(set(abouts)) != len(abouts):
        raise DatasheetError("two rows share one about text, so signoff's table cannot tell them apart")
    corners = {corner["name"]: corner for corner in limits["corner"]}
    return rows, corners


def number(value):
    return f"{value:.4g}"


def unit_text(row):
    unit = row.get("unit", "")
    return unit if unit in ("", "%") else f" {unit}"


def limit_text(row):
    unit = unit_text(row)
    if "min" in row and "max" in row:
        text = f"{number(row['min'])}{unit} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    if row.get("statistic"):
        text += f" at {row['statistic'].replace('sigma', ' sigma')}"
    return text


def typical(where):
    """Whether a values.csv place is the tt corner at 27 C and 3.3 V, one run and not a statistic."""
    words = where.replace(",", " ").split()
    if not words or words[0] != "tt" or any(word.startswith("sample") or "sigma" in word for word in words):
        return False
    found = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return float(found.get("temp", 27)) == 27 and float(found.get("vdd", 3.3)) == 3.3


def bench_netlist(runs, bench):
    """What a bench simulated: the RTL, the routed controller, the model against the macro, or the macro's cells."""
    words = {"logic": "RTL in Icarus", "flow": "routed controller"}
    if bench in words:
        return words[bench]
    paths = [path for path in runs.runs.get(bench, {}).values() if (path / "cells.spice").is_file()]
    if not paths:
        raise DatasheetError(f"no run of bench {bench} holds cells.spice, so its netlist is unknown")
    cells = netlist(paths)
    return f"model against {cells}" if bench == "model" else cells


def results_table(runs, rows, name):
    lines = [f"Figures from {name}. Min and max are taken over every corner, temperature, supply and mismatch sample "
             "of the row, and typical is the tt corner at 27 C and 3.3 V.", "",
             "| Row | Limit | Min | Typical | Max | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    missing = []
    for row in rows:
        marks = [word for word, flag in (("own", row["own"]), ("stretch", row.get("stretch"))) if flag]
        title = row["name"] + (f" ({', '.join(marks)})" if marks else "")
        unit = unit_text(row)
        found = runs.values.get(row["name"])
        if not found:
            missing.append(row["name"])
            lines.append(f"| {title} | {limit_text(row)} | | | | | not run |")
            continue
        values = [value for _, value in found]
        middle = [value for where, value in found if typical(where)]
        netlists = [bench_netlist(runs, row["figure"].split(".")[0])]
        verdict = runs.verdicts.get(row.get("about"), "no verdict")
        status = verdict.split()[0] if verdict.split()[:1] in (["met"], ["missed"]) else verdict
        lines.append(f"| {title} | {limit_text(row)} | {number(min(values))}{unit} | "
                     f"{number(middle[0]) + unit if len(middle) == 1 else ''} | {number(max(values))}{unit} | "
                     f"{', '.join(netlists)} | {status} |")
    return "\n".join(lines) + "\n", missing


def write_table(text):
    document = DATASHEET.read_text()
    if document.count(TABLE_START) != 1 or document.count(TABLE_END) != 1:
        raise DatasheetError(f"{DATASHEET.relative_to(ROOT)} must hold each table marker exactly once")
    head, rest = document.split(TABLE_START)
    _, tail = rest.split(TABLE_END)
    DATASHEET.write_text(f"{head}{TABLE_START}\n{text}{TABLE_END}{tail}")
    print(f"wrote the results table in {DATASHEET.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Pregap datasheet curves and results table")
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/pregap")
    parser.add_argument("--name", required=True, help="name of the run, for the table's caption")
    args = parser.parse_args(argv)

    try:
        if matplotlib is None:
            raise DatasheetError(f"matplotlib is not installed, and the curves need it: pip install -r {REQUIREMENTS}")
        matplotlib.rcParams.update({**STYLE, "axes.prop_cycle": matplotlib.cycler(color=COLOURS)})
        rows, corners = specification()
        runs = Runs(args.folders, corners)
        CURVES.mkdir(parents=True, exist_ok=True)

        # Draw the curves
        temperature_curve(runs, corners)
        supply_curve(runs, corners)
        rejection_curve(runs, corners)
        startup_curve(runs)
        spread_histogram(runs)
        load_curve(runs)
        trim_curve(runs)
        noise_curve(runs)

        # Fill in the results table
        text, missing = results_table(runs, rows, args.name)
        write_table(text)
        print(f"{len(rows)} rows, {len(rows) - len(missing)} with figures"
              + (f", not run: {' '.join(missing)}" if missing else ""), flush=True)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
