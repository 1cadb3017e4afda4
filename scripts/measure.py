#!/usr/bin/env python3
"""Pregap measurements"""

import argparse
import math
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


# Read ngspice wrdata output

def read_columns(path, width):
    """Rows of floats from a wrdata file, each with exactly width columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise MeasureError(f"{x:g} lies outside the sweep {pairs[0][0]:g} to {pairs[-1][0]:g}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


# Box-method temperature coefficient

def box_tc_ppm(temperatures, volts, reference_temp=27.0):
    """(Vmax - Vmin) / (V(reference_temp) * (Tmax - Tmin)), in ppm/C."""
    if len(temperatures) != len(volts) or len(volts) < 2:
        raise MeasureError("a TC needs two or more temperature points, each with one voltage")
    if len(set(temperatures)) != len(temperatures):
        raise MeasureError("a temperature appears twice in the sweep")
    span = max(temperatures) - min(temperatures)
    nominal = interpolate(temperatures, volts, reference_temp)
    if nominal <= 0:
        raise MeasureError(f"the voltage at {reference_temp:g} C is {nominal:g}, not positive")
    return (max(volts) - min(volts)) / (nominal * span) * 1e6


# Supply rejection

def rejection_db(frequencies, gains, frequency):
    """-20 log10 |gain| at frequency, the gain interpolated linearly in dB over log frequency."""
    if any(f <= 0 for f in frequencies):
        raise MeasureError("frequencies must be positive")
    if any(g <= 0 for g in gains):
        raise MeasureError("a gain magnitude is zero or negative")
    decibels = [20 * math.log10(g) for g in gains]
    return -interpolate([math.log10(f) for f in frequencies], decibels, math.log10(frequency))


def magnitudes(rows, column):
    """|re + j im| of the complex vector whose real part sits in column."""
    return [math.hypot(row[column], row[column + 1]) for row in rows]


# Settling

def settle_time(times, volts, tolerance, final=None, start=0.0):
    """Time after start at which volts last enters the band final +- tolerance*|final| and stays."""
    if len(times) != len(volts) or len(times) < 2:
        raise MeasureError("settling needs two or more time points, each with one voltage")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time points are out of order")
    if final is None:
        final = volts[-1]
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("the settling band is empty")
    if abs(volts[-1] - final) > band:
        raise MeasureError(f"the waveform ends at {volts[-1]:g}, outside {final:g} +- {band:g}")
    entered = times[0]
    for index in range(1, len(times)):
        if abs(volts[index - 1] - final) > band:
            # Cross into the band between two samples
            v0, v1, t0, t1 = volts[index - 1], volts[index], times[index - 1], times[index]
            edge = final + math.copysign(band, v0 - final)
            entered = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return max(entered - start, 0.0)


# Noise shares

NOISE_GROUPS = [
    ("core_resistors", "xcore", "r"),
    ("core_pnps", "xcore", "q"),
    ("core_mos", "xcore", "m"),
    ("ota", "xota", None),
    ("bias", "xbias", None),
    ("prereg", "xprereg", None),
]


def read_ascii_raw(path):
    """{vector: value} of a one-point ASCII raw file, as ngspice writes the integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected the one of an integrated noise plot")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line {line.strip()[:60]!r}")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    words = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(words) != count:
        raise MeasureError(f"{path}: {len(words)} values for {count} variables")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return dict(zip(names, values))


def device_noise(vectors):
    """{device: integrated output noise in V rms} from an integrated noise plot, one entry a noise source.

    ngspice names a device's total onoise_total, a separator and the device, and each of its parts the
    same with a further separator and the part's name, so a name that extends another one is a part."""
    names = sorted(name for name in vectors if name.startswith("onoise_total") and name != "onoise_total")
    devices = {}
    for name in names:
        if any(name.startswith(other) and name[len(other)] in "._" for other in devices):
            continue
        devices[name] = vectors[name]
    if "onoise_total" not in vectors:
        raise MeasureError("the plot has no onoise_total")
    if not devices:
        raise MeasureError("the plot names no noise source")
    return {name[len("onoise_total") + 1:]: value for name, value in devices.items()}


def noise_group(device):
    """(block, kind) of a device name: kind is the element letter, block the instance under the macro."""
    if len(device) > 2 and device[1] == ".":
        kind, path = device[0].lower(), device[2:].lower().split(".")
        return (path[1] if len(path) > 2 and path[0] == "xdut" else "other"), kind
    words = device.lower().split("_")
    if words[0] == "rthermal" and len(words) > 2:
        return words[1], "r"
    return "other", device[0].lower()


def noise_shares(vectors, tolerance=0.01):
    """Percent of the output noise power in each group of NOISE_GROUPS, and in the rest."""
    devices = device_noise(vectors)
    total = vectors["onoise_total"]
    power = sum(value * value for value in devices.values())
    if total <= 0 or abs(power - total * total) > tolerance * total * total:
        raise MeasureError(f"the sources add up to {math.sqrt(power):g} V rms, not the total {total:g}")
    shares = {name: 0.0 for name, _, _ in NOISE_GROUPS}
    shares["other"] = 0.0
    for device, value in devices.items():
        block, kind = noise_group(device)
        group = next((name for name, where, letter in NOISE_GROUPS
                      if where == block and letter in (None, kind)), "other")
        shares[group] += 100 * value * value / power
    return shares


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pregap measurements on ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)
    tc = commands.add_parser("tc", help="box TC from a file of temperature and voltage columns")
    tc.add_argument("file")
    tc.add_argument("--name", default="tc_ppm")
    psrr = commands.add_parser("psrr", help="rejection from an AC wrdata file with the supply driven at 1 V")
    psrr.add_argument("file")
    psrr.add_argument("--vectors", type=int, required=True, help="complex vectors in the file")
    psrr.add_argument("--at", nargs="+", type=float, required=True, help="frequencies")
    psrr.add_argument("--names", nargs="+", required=True, help="one figure name per vector and frequency")
    psrr.add_argument("--ratio", nargs=2, type=int, action="append", default=[],
                      help="also report vector A over vector B (0-based), named after the plain figures")
    settle = commands.add_parser("settle", help="settling time from a transient wrdata file")
    settle.add_argument("file")
    settle.add_argument("--tolerance", type=float, required=True)
    settle.add_argument("--start", type=float, default=0.0)
    settle.add_argument("--name", default="settle_us")
    shares = commands.add_parser("noise-shares", help="each block's share of the output noise from an integrated noise plot")
    shares.add_argument("file")
    args = parser.parse_args(argv)

    try:
        if args.command == "tc":
            rows = read_columns(args.file, 2)
            print(f"{args.name} = {box_tc_ppm([row[0] for row in rows], [row[1] for row in rows]):.6g}")
        elif args.command == "psrr":
            rows = read_columns(args.file, 3 * args.vectors)
            frequencies = [row[0] for row in rows]
            gains = [magnitudes(rows, 3 * index + 1) for index in range(args.vectors)]
            for numerator, denominator in args.ratio:
                gains.append([a / b for a, b in zip(gains[numerator], gains[denominator])])
            if len(args.names) != len(gains) * len(args.at):
                raise MeasureError(f"{len(args.names)} names for {len(gains)} gains at {len(args.at)} frequencies")
            names = iter(args.names)
            for gain in gains:
                for frequency in args.at:
                    print(f"{next(names)} = {rejection_db(frequencies, gain, frequency):.6g}")
        elif args.command == "noise-shares":
            for name, share in noise_shares(read_ascii_raw(args.file)).items():
                print(f"noise_{name}_pct = {share:.4g}")
        else:
            rows = read_columns(args.file, 2)
            seconds = settle_time([row[0] for row in rows], [row[1] for row in rows], args.tolerance, start=args.start)
            print(f"{args.name} = {seconds * 1e6:.6g}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
