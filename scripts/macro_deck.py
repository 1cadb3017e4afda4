"""Pregap transient decks for trim and temperature runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET = 0.600
# The search keeps the highest code at or below half a step over the target, so the error stays near +-0.25%
STEP = 0.005
RESISTOR = "sky130_fd_pr__res_xhigh_po"
# Length of res_xhigh_po that the kit takes off for its heads, which the coefficient leaves alone
HEAD = 0.0592

# Body coefficient of res_xhigh_po in the kit's model card, which ngspice drops
# Take tc1 from sky130_fd_pr's card, where it moves with the corner's shift var_mult * rsheet. The combined
# library's card puts the whole sheet resistance there, which reads -2.47e-3 at typical.
TC2 = 2.7e-6
TNOM = 25.0
RSHEET = 2000.0
VAR_MULT = {"typ": 0.0, "high": 0.15, "low": -0.15}


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SystemExit(f"Error: SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def resistor_factor(temperature, res_corner):
    """Length scale of res_xhigh_po that restores its body coefficient at this temperature."""
    tc1 = -1.47e-3 - 5e-7 * VAR_MULT[res_corner] * RSHEET
    delta = temperature - TNOM
    return 1 + tc1 * delta + TC2 * delta * delta


def temperature_step(temperature, res_corner):
    """Control lines that move to a temperature, with the resistor lengths scaled by the body coefficient
    at that temperature (or left as drawn where res_corner is None)."""
    factor = resistor_factor(temperature, res_corner) if res_corner else 1.0
    return [f"alterparam rtk = {factor:.8f}", "reset", f"set temp = {temperature}"]


def scale_resistors(text, length):
    """The netlist text with each res_xhigh_po length l replaced by length(l), and how many were replaced."""
    count = 0

    def scale(match):
        nonlocal count
        count += 1
        return f"{match[1]}{length(match[2])}"

    lines = [re.sub(r"(?i)(\bl\s*=\s*)([0-9.eE+-]+)", scale, line) if RESISTOR in line else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n", count


def scalable_netlist(source, target):
    """Copy the cells' netlist with every res_xhigh_po length scaled by the parameter rtk."""
    text, count = scale_resistors(Path(source).read_text(), lambda l: f"{{({l}-{HEAD})*rtk+{HEAD}}}")
    Path(target).write_text(".param rtk=1\n" + text)
    return count


def circuit(netlist):
    """The macro powered up through its supply ramp (steady in operating points). Each trim pin follows a host rail that ramps with the
    supply, through a buffer whose gain of 0 or 1 a search can alter, and the channel resistance."""
    pins = "\n".join(f"Etrim{bit} trim{bit}_drive 0 host_rail 0 0\nRtrim{bit} trim{bit}_drive TRIM{bit} 1k" for bit in range(5))
    return f"""
.include "{environment('HEADER')}"
.include "{netlist}"
.include "{ROOT / 'spice/pregap.spice'}"
.include "{ROOT / 'benches/wires_idle.spice'}"
.include "{ROOT / 'benches/loads.spice'}"
Vsupply supply_drive 0 DC {{vdd}} PWL(0 0 10u {{vdd}})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap
Vhost host_rail 0 DC {{vtester}} PWL(0 0 10u {{vtester}})
{pins}
"""


# Power-up and settling times of the transient search
POWER_UP = 120e-6
SETTLE = 30e-6
HOLD = 20e-6
# Length of a settled point's power-up, which at ss_cold, -40 C with the coefficient takes about 95 us
POINT = 200e-6


def settled_vref(name):
    """Control lines that store the last V_REF of the present transient in name."""
    return [f"let {name} = v(vref)[length(v(vref)) - 1]"]


def trim_search(prefix):
    """Control lines of a successive-approximation search of the trim pins in one transient.
    The transient powers up at code 16, whose V_REF it prints as PREFIX_untrimmed, then tries one bit a
    step, each step settling for SETTLE before V_REF is read. It prints PREFIX_bit0 to PREFIX_bit4 and
    PREFIX_trimmed, and keeps the chosen pin gains in the variables trim_gain0 to trim_gain4, which
    outlive the transient's plot."""
    end = POWER_UP + 6 * SETTLE
    lines = [*(f"set trim_gain{bit} = 0" for bit in range(5)), "set trim_gain4 = 1", *apply_code(),
             f"stop when time = {POWER_UP:.6g}",
             f"tran 100n {end:.6g} 0 500n uic", *settled_vref(f"{prefix}_untrimmed"), f"print {prefix}_untrimmed"]
    stop = POWER_UP
    for bit in range(4, -1, -1):
        if bit != 4:
            stop += SETTLE
            lines += [f"set trim_gain{bit} = 1", f"alter etrim{bit} gain = 1",
                      f"stop when time = {stop:.6g}", "resume"]
        lines += [*settled_vref("trial_vref"),
                  f"if trial_vref > {TARGET * (1 + STEP / 2)}",
                  f"  set trim_gain{bit} = 0",
                  f"  alter etrim{bit} gain = 0",
                  "end",
                  f'echo "{prefix}_bit{bit} = $trim_gain{bit}"']
    return lines + ["resume", *settled_vref(f"{prefix}_trimmed"), f"print {prefix}_trimmed", "delete all"]


def code(found, prefix):
    """The trim code from the pin levels that trim_search printed."""
    bits = [found.get(f"{prefix}_bit{bit}") for bit in range(5)]
    if None in bits:
        raise SystemExit(f"Error: the search printed {sum(bit is not None for bit in bits)} of 5 trim bits")
    return sum(2 ** bit for bit, level in enumerate(bits) if level > 0)


def apply_code():
    """Control lines that set the trim pins from trim_gain0 to trim_gain4, as after a reset."""
    return [f"alter etrim{bit} gain = $trim_gain{bit}" for bit in range(5)]


def settled_point(name):
    """Control lines of a power-up transient that print V_REF at its end as name, and HOLD earlier as
    name_early. Each point powers up from zero, since an operating point can land on the zero-current state
    or on a false state of the poly resistors, and the two readings agree only once V_REF has settled."""
    early = POINT - HOLD
    return [f"tran 500n {POINT:.6g} 0 2u uic",
            f"meas tran {name} find v(vref) at={POINT:.6g}",
            f"meas tran {name}_early find v(vref) at={early:.6g}"]


def settled(found, name, tolerance=5e-5):
    """The V_REF of a settled_point, once it has moved less than tolerance over its last HOLD."""
    point, before = found.get(name), found.get(f"{name}_early")
    if point is None or before is None:
        raise SystemExit(f"Error: {name} or its earlier reading was not printed")
    if abs(point - before) > tolerance:
        raise SystemExit(f"Error: {name} moved from {before:.6g} V to {point:.6g} V in its last {HOLD * 1e6:g} us, so it has not settled")
    return point


def run(deck_path, text):
    """Run ngspice on the deck, writing its output beside it as it goes; stop on any error."""
    deck_path = Path(deck_path)
    deck_path.write_text(text)
    log = deck_path.with_suffix(".log")
    print(f"running ngspice on {deck_path}, output in {log.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=stream, stderr=subprocess.STDOUT, cwd=deck_path.parent)
    output = log.read_text()
    # An overflow in a resistor's expression during gmin stepping is recovered from, and each result is checked
    bad = [line for line in output.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)
           and not re.search(r"out of range for \^", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"Error: ngspice failed on {deck_path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return output


def values(output, prefix):
    """{name: value} of the lines 'prefix_name = number' that the deck printed."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*({prefix}\w*)\s*=\s*(\S+)", output):
        try:
            found[name] = float(value)
        except ValueError:
            raise SystemExit(f"Error: {name} has no number: {value}") from None
    return found
