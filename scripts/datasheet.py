#!/usr/bin/env python3
"""Pregap datasheet curves and results table"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import macro_deck
import measure
import tc_sweep

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/pregap.toml"
CURVES = ROOT / "doc/datasheet"
DATASHEET = ROOT / "doc/datasheet.md"
TABLE_START = "<!-- results table: written by scripts/datasheet.py -->"
TABLE_END = "<!-- end of results table -->"
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]

WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 78, 20, 48, 52
FONT = "DejaVu-Sans"
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#17becf"]


class DatasheetError(Exception):
    pass


# Drawing

def nice_step(span, count=5):
    """A tick step of 1, 2 or 5 times a power of ten that cuts span into about count parts."""
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def linear_ticks(low, high, tight=False):
    """Axis ends, ticks and tick decimals. A tight axis ends at the data, or at a tick within 2% of a step
    beyond it, and a loose one on the ticks around the data."""
    if high <= low:
        low, high = low - 1e-3 * max(abs(low), 1), high + 1e-3 * max(abs(high), 1)
    step = nice_step(high - low)
    if tight:
        first = math.ceil(low / step - 0.02) * step
        last = math.floor(high / step + 0.02) * step
        low, high = min(low, first), max(high, last)
    else:
        # Leave a margin of 3% at each end, and keep a curve that settles from 0 V on a frame at 0
        margin = 0.03 * (high - low)
        bottom = 0.0 if 0 <= low + 0.02 * (high - low) and low - margin < 0 else low - margin
        first = math.floor(bottom / step + 1e-9) * step
        last = math.ceil((high + margin) / step - 1e-9) * step
        low, high = first, last
    count = round((last - first) / step)
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    return low, high, [first + index * step for index in range(count + 1)], decimals


def quote(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


class Plot:
    """A line or bar chart drawn in ImageMagick's vector language."""

    def __init__(self, title, x_label, y_label, log_x=False):
        self.title, self.x_label, self.y_label, self.log_x = title, x_label, y_label, log_x
        self.series, self.bars, self.markers = [], [], []

    def line(self, xs, ys, label, dashed=False):
        if len(xs) != len(ys) or len(xs) < 2:
            raise DatasheetError(f"curve {label!r} needs two or more points, each with one value")
        self.series.append((list(xs), list(ys), label, dashed))

    def bar(self, low, high, height):
        self.bars.append((low, high, height))

    def marker(self, x, label):
        self.markers.append((x, label))

    def ranges(self):
        xs = [x for series in self.series for x in series[0]] + [edge for bar in self.bars for edge in bar[:2]]
        xs += [x for x, _ in self.markers]
        ys = [y for series in self.series for y in series[1]] + [bar[2] for bar in self.bars]
        if self.bars:
            ys.append(0)
        return min(xs), max(xs), min(ys), max(ys)

    def draw(self):
        x_low, x_high, y_low, y_high = self.ranges()
        if self.log_x:
            x_first, x_last = math.floor(math.log10(x_low)), math.ceil(math.log10(x_high))
            x_ticks = list(range(x_first, x_last + 1))
        else:
            x_first, x_last, x_ticks, x_decimals = linear_ticks(x_low, x_high, tight=True)
        y_first, y_last, y_ticks, y_decimals = linear_ticks(y_low, y_high)
        right, bottom = WIDTH - RIGHT, HEIGHT - BOTTOM

        def px(x):
            value = math.log10(x) if self.log_x else x
            return LEFT + (value - x_first) / (x_last - x_first) * (right - LEFT)

        def py(y):
            return bottom - (y - y_first) / (y_last - y_first) * (bottom - TOP)

        def tick_x(tick):
            return LEFT + (tick - x_first) / (x_last - x_first) * (right - LEFT)

        commands = [f"viewbox 0 0 {WIDTH} {HEIGHT}", "fill white", f"rectangle 0,0 {WIDTH},{HEIGHT}",
                    f"font {FONT}", "font-size 13"]

        # Draw the grid and tick labels
        commands += ["push graphic-context", "stroke #d9d9d9", "stroke-width 1", "fill none"]
        for tick in x_ticks:
            commands.append(f"line {tick_x(tick):.1f},{TOP} {tick_x(tick):.1f},{bottom}")
        for tick in y_ticks:
            commands.append(f"line {LEFT},{py(tick):.1f} {right},{py(tick):.1f}")
        commands += ["pop graphic-context", "push graphic-context", "fill black", "stroke none", "text-anchor middle"]
        for tick in x_ticks:
            label = engineering(10 ** tick) if self.log_x else f"{tick:.{x_decimals}f}"
            commands.append(f"text {tick_x(tick):.1f},{bottom + 17} {quote(label)}")
        commands.append("text-anchor end")
        for tick in y_ticks:
            commands.append(f"text {LEFT - 6},{py(tick) + 4:.1f} {quote(f'{tick:.{y_decimals}f}')}")

        # Label the axes and the plot
        commands += ["text-anchor middle", f"text {(LEFT + right) / 2:.1f},{HEIGHT - 12} {quote(self.x_label)}",
                     "text-anchor start", f"text 8,{TOP - 10} {quote(self.y_label)}",
                     "font-size 15", "text-anchor middle", f"text {WIDTH / 2:.1f},22 {quote(self.title)}",
                     "pop graphic-context"]

        # Draw the bars, markers and curves
        commands += ["push graphic-context", "stroke #333333", "stroke-width 1", f"fill {COLOURS[0]}"]
        for low, high, height in self.bars:
            if height > 0:
                commands.append(f"rectangle {px(low):.1f},{py(height):.1f} {px(high):.1f},{py(0):.1f}")
        commands += ["pop graphic-context", "push graphic-context", "fill none", "stroke #555555", "stroke-width 1.5",
                     "stroke-dasharray 4 3"]
        for x, _ in self.markers:
            commands.append(f"line {px(x):.1f},{TOP} {px(x):.1f},{bottom}")
        commands += ["pop graphic-context", "push graphic-context", "fill #333333", "stroke none"]
        for x, label in self.markers:
            left_half = px(x) < (LEFT + right) / 2
            commands += [f"text-anchor {'start' if left_half else 'end'}",
                         f"text {px(x) + (5 if left_half else -5):.1f},{TOP + 16} {quote(label)}"]
        commands.append("pop graphic-context")
        for index, (xs, ys, label, dashed) in enumerate(self.series):
            points = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(xs, ys))
            commands += ["push graphic-context", "fill none", f"stroke {COLOURS[index % len(COLOURS)]}",
                         "stroke-width 2", *(["stroke-dasharray 7 4"] if dashed else []), f"polyline {points}",
                         "pop graphic-context"]

        # Frame the plot and add the legend
        commands += ["push graphic-context", "fill none", "stroke black", "stroke-width 1",
                     f"rectangle {LEFT},{TOP} {right},{bottom}", "pop graphic-context"]
        labelled = [(index, series) for index, series in enumerate(self.series) if series[2]]
        if labelled:
            width = 34 + 7.4 * max(len(series[2]) for _, series in labelled)
            height = 8 + 18 * len(labelled)
            corner_x, corner_y = right - width - 8, self.legend_top(px, py, width, height, right, bottom)
            commands += ["push graphic-context", "fill white", "stroke #999999", "stroke-width 1",
                         f"rectangle {corner_x:.1f},{corner_y:.1f} {corner_x + width:.1f},{corner_y + height:.1f}",
                         "pop graphic-context"]
            for row, (index, (_, _, label, dashed)) in enumerate(labelled):
                y = corner_y + 13 + 18 * row
                commands += ["push graphic-context", "fill none", f"stroke {COLOURS[index % len(COLOURS)]}",
                             "stroke-width 2", *(["stroke-dasharray 7 4"] if dashed else []),
                             f"line {corner_x + 6:.1f},{y - 4:.1f} {corner_x + 26:.1f},{y - 4:.1f}",
                             "pop graphic-context", "push graphic-context", "fill black", "stroke none",
                             "text-anchor start", f"text {corner_x + 31:.1f},{y:.1f} {quote(label)}",
                             "pop graphic-context"]
        return "\n".join(commands) + "\n"

    def legend_top(self, px, py, width, height, right, bottom):
        """The legend's top edge in whichever right-hand corner the curves cross least."""
        left = right - width - 8

        def crossings(top):
            return sum(left <= px(x) <= left + width and top <= py(y) <= top + height
                       for xs, ys, _, _ in self.series for x, y in zip(xs, ys))

        upper, lower = TOP + 8, bottom - height - 8
        return upper if crossings(upper) <= crossings(lower) else lower

    def save(self, path):
        path.unlink(missing_ok=True)
        done = subprocess.run(["magick", "-size", f"{WIDTH}x{HEIGHT}", "mvg:-", "-alpha", "off", "-depth", "8",
                               f"png24:{path}"], input=self.draw().encode(), capture_output=True)
        if done.returncode != 0 or not Path(path).is_file():
            raise DatasheetError(f"ImageMagick failed on {path}: {done.stderr.decode().strip()[:200]}")
        print(f"wrote {path.relative_to(ROOT)}", flush=True)


def engineering(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if value >= scale:
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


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


def netlist(paths):
    """The netlist named in the cells of these runs: extracted core or schematic."""
    kinds = set()
    for path in paths:
        cells = Path(path) / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{path} holds no cells.spice, so its netlist is unknown")
        kinds.add("extracted core" if re.search(r"(?m)^\* pregap_core, extracted", cells.read_text()) else "schematic")
    return " and ".join(sorted(kinds))


# Curves

def temperature_curve(runs, corners):
    plot = Plot("", "Temperature (C)", "V_REF (V)")
    used = []
    for corner in CORNER_ORDER:
        path = runs.pick("tc", corner, "tc.log", temp=None)
        found = macro_deck.values((path / "tc.log").read_text(), "tcpoint_coefficient_")
        volts = [macro_deck.settled(found, f"tcpoint_coefficient_{index}") for index in range(len(tc_sweep.TEMPERATURES))]
        plot.line(tc_sweep.TEMPERATURES, volts, f"{corner}, {corners[corner]['vdd']:g} V")
        used.append(path)
    plot.title = f"V_REF over temperature after trim at 27 C ({netlist(used)})"
    plot.save(CURVES / "vref_temperature.png")


def supply_curve(runs, corners):
    plot = Plot("", "Supply VDD (V)", "V_REF (V)")
    used = []
    for corner in CORNER_ORDER:
        path = runs.pick("line", corner, "line_sweep.txt", temp=corners[corner]["temp"])
        rows = measure.read_columns(path / "line_sweep.txt", 4)
        plot.line([row[0] for row in rows], [row[1] for row in rows], f"{corner}, {corners[corner]['temp']:g} C")
        used.append(path)
    plot.title = f"V_REF over supply ({netlist(used)})"
    plot.save(CURVES / "vref_supply.png")


def rejection_curve(runs, corners):
    path = runs.pick("psrr", "tt", "psrr_ac.txt", temp=corners["tt"]["temp"], vdd=corners["tt"]["vdd"])
    rows = measure.read_columns(path / "psrr_ac.txt", 6)
    frequencies = [row[0] for row in rows]
    plot = Plot(f"Supply rejection at tt, 27 C, 3.3 V ({netlist([path])})", "Frequency (Hz)", "Rejection (dB)", log_x=True)
    for label, column in (("VDD to V_REF", 1), ("VDD to VRR", 4)):
        plot.line(frequencies, [-20 * math.log10(gain) for gain in measure.magnitudes(rows, column)], label,
                  dashed=column == 4)
    plot.save(CURVES / "psrr.png")


def run_curves(runs, bench, file_name, title, x_label, y_label, x_scale, image):
    """One line for each run of bench, from the two columns of file_name, leaving out the mismatch samples."""
    paths = [path for path in runs.every(bench, file_name) if "sample" not in runs.conditions(path.name)[1]]
    plot = Plot(f"{title} ({netlist(paths)})", x_label, y_label)
    for path in paths:
        rows = measure.read_columns(path / file_name, 2)
        plot.line([row[0] * x_scale for row in rows], [row[1] for row in rows], runs.label(path.name))
    plot.save(CURVES / image)


def startup_curve(runs):
    run_curves(runs, "startup", "startup_vref.txt", "Start-up after a 10 us supply ramp", "Time (us)", "V_REF (V)",
               1e6, "startup.png")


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
    plot = Plot(f"V_REF error before trim, {len(errors)} mismatch samples at tt ({netlist(paths)})",
                "Error against 0.600 V (%)", "Samples")
    low, high = math.floor(min(errors + bounds)), math.ceil(max(errors + bounds))
    for edge in range(low, high):
        plot.bar(edge, edge + 1, sum(edge <= error < edge + 1 or (edge + 1 == high and error == high) for error in errors))
    plot.marker(min(bounds), "mean - 3 sigma")
    plot.marker(max(bounds), "mean + 3 sigma")
    plot.save(CURVES / "untrimmed_spread.png")
    print(f"untrimmed error over {len(errors)} samples: {min(errors):.3g}% to {max(errors):.3g}%, "
          f"3 sigma bounds {min(bounds):.3g}% and {max(bounds):.3g}%", flush=True)


def load_curve(runs):
    run_curves(runs, "load", "vref_load.txt", "V_REF against a DC load to ground", "Load current (nA)", "V_REF (V)",
               1e9, "vref_load.png")


def trim_curve(runs):
    paths = [path for path in runs.runs.get("model", {}).values() if (path / "model_trim.txt").is_file()]
    if not paths:
        (CURVES / "vref_trim.png").unlink(missing_ok=True)
        print("note: no model run with model_trim.txt, so the trim curve is not drawn", flush=True)
        return
    path = sorted(paths, key=lambda path: runs.order(path.name))[0]
    rows = measure.read_columns(path / "model_trim.txt", 2)
    plot = Plot(f"V_REF against the trim code at {runs.label(path.name)} (model)", "Trim code", "V_REF (V)")
    plot.line([row[0] for row in rows], [row[1] for row in rows], "")
    plot.save(CURVES / "vref_trim.png")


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
        if not shutil.which("magick"):
            raise DatasheetError("ImageMagick (magick) is not on the path, and the curves need it")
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
