#!/usr/bin/env python3
"""Pregap model parameters and agreement"""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import macro_deck
import measure

ROOT = macro_deck.ROOT
BLOCK_TEMPERATURES = [-40, -25, -10, 5, 27, 40, 55, 70, 85, 100, 115, 125]
MACRO_TEMPERATURES = [-40, -20, 0, 27, 45, 65, 85, 105, 125]
NOMINAL = 27.0
KELVIN = 273.15
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19
CODE = 16
# Trim gate drive at the VRR level
GATE_V = 1.6
# Supply from which the model counts the pre-regulator's delay, on a 10 us ramp to 2.4 V
START_V = 2.0
PARAMETERS = "pregap_model_parameters.svh"

CORE_LINES = r"XQ1|XQ2\d|XR1|XR2[AB]\d|XR3\w+|XMS\d"
LEG_LINES = r"XRL1|XMP1|XMC1"
SENSE = {"XR1": ("VB", "R1TOP"), "XR2A1": ("VA", "R2TOP"), "XR3B1": ("VREF", "R3TOP")}


def thermal(celsius):
    return BOLTZMANN_Q * (celsius + KELVIN)


def schematic_lines(pattern, renames):
    """Device lines of the core's schematic whose names match, with the named nodes renamed and the
    res_xhigh_po lengths made scalable by rtk."""
    text = (ROOT / "spice/pregap_core.spice").read_text()
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if not re.fullmatch(pattern, name, re.IGNORECASE):
            continue
        device = line.split(";")[0].split()
        for node, new in renames.get(name, ()):
            device = [new if field == node else field for field in device]
        lines.append(" ".join(device))
    text, count = macro_deck.scale_resistors("\n".join(lines), lambda l: f"{{({l}-{macro_deck.HEAD})*rtk+{macro_deck.HEAD}}}")
    return text, len(lines), count


def core_deck(res_corner):
    """Q1, the eight Q2 units, R1, both R2 strings and R3 with its trim, from the core's schematic, held in
    the Banba balance by ideal mirrors and an ideal amplifier."""
    renames = {name: [pair] for name, pair in SENSE.items()}
    devices, count, scaled = schematic_lines(CORE_LINES, renames)
    if count < 30 or scaled < 20:
        raise SystemExit(f"Error: found {count} core devices and {scaled} resistors in the schematic")
    gates = "\n".join(f"Vtb{bit} tb{bit} 0 DC {0 if CODE >> bit & 1 else GATE_V}" for bit in range(5))
    control = [".control", "set num_threads=1"]
    for index, temperature in enumerate(BLOCK_TEMPERATURES):
        control += [*macro_deck.temperature_step(temperature, res_corner), "op",
                    f"let pair{index}_veb = v(va)",
                    f"let pair{index}_veb2 = v(ve2)",
                    f"let pair{index}_tap = v(va) / v(ta)",
                    f"let pair{index}_tapv = v(ta)",
                    f"let pair{index}_leg = v(ctl) * 1e-6",
                    f"let pair{index}_r1 = (v(vb) - v(ve2)) / i(vsr1)",
                    f"let pair{index}_r2 = v(va) / i(vsr2)",
                    f"let pair{index}_r3 = v(vref) / i(vsr3)",
                    f"let pair{index}_vref = v(vref)",
                    f"print pair{index}_veb pair{index}_veb2 pair{index}_tap pair{index}_tapv pair{index}_leg "
                    f"pair{index}_r1 pair{index}_r2 pair{index}_r3 pair{index}_vref"]
    control += macro_deck.temperature_step(NOMINAL, res_corner)
    for code in range(32):
        control += [f"alter vtb{bit} dc = {0 if code >> bit & 1 else GATE_V}" for bit in range(5)]
        control += ["op", f"let trim{code}_r3 = v(vref) / i(vsr3)", f"print trim{code}_r3"]
    control += [".endc"]
    return f"""* Pregap core devices in an ideal balance
.include "{macro_deck.environment('HEADER')}"
.param rtk=1
.subckt pregap_core_devices VA VB VE2 VTA VTB VREF TB0 TB1 TB2 TB3 TB4 VSS R1TOP R2TOP R3TOP
{devices}
.ends
Xdevices va vb ve2 ta tb vref tb0 tb1 tb2 tb3 tb4 0 r1top r2top r3top pregap_core_devices
Vsr1 vb r1top 0
Vsr2 va r2top 0
Vsr3 vref r3top 0
{gates}
* equal leg currents, set by the tap difference
* The 0.1 uA floor removes the zero-current and reverse states, and moves the taps by under 1e-9 V.
Bamp ctl 0 V = max(0.1, 0.1 + 1e9 * (v(ta) - v(tb)))
Ga 0 va ctl 0 1e-6
Gb 0 vb ctl 0 1e-6
Gr 0 vref ctl 0 1e-6
.nodeset v(ctl)=2 v(va)=0.65 v(vb)=0.65 v(ve2)=0.6 v(vref)=0.6 v(ta)=0.33 v(tb)=0.33
""" + "\n".join(control) + "\n.end\n"


def ota_deck(netlist, res_corner, core, vrr):
    """The bias and the OTA driving one core leg, whose current the OTA's input difference servoes to the
    core's current, with the inputs at the core's tap voltage."""
    leg, count, _ = schematic_lines(LEG_LINES, {"XMC1": [("VA", "LD")]})
    if count != 3:
        raise SystemExit(f"Error: found {count} of the 3 leg devices in the schematic")
    control = [".control", "set num_threads=1"]

    def point(name, temperature, current, tap, rail):
        return [f"alterparam itarget = {current:.6e}", f"alterparam vcm = {tap:.6f}", f"alterparam vrail = {rail:.5f}",
                *macro_deck.temperature_step(temperature, res_corner), "optran 0 0 0 2u 300u 0", "op",
                f"let {name}_offset = v(vd)", f"let {name}_vg = v(vg)", f"let {name}_leg = i(vleg)",
                f"print {name}_offset {name}_vg {name}_leg"]

    for index, temperature in enumerate(BLOCK_TEMPERATURES):
        control += point(f"ota{index}", temperature, core["leg"][index], core["tapv"][index], vrr)
    middle = BLOCK_TEMPERATURES.index(NOMINAL)
    control += point("otagain", NOMINAL, core["leg"][middle] * 1.02, core["tapv"][middle], vrr)
    control += [".endc"]
    return f"""* Pregap OTA on one core leg
.include "{macro_deck.environment('HEADER')}"
.include "{netlist}"
.param rtk=1 itarget=2e-6 vcm=0.33 vrail={vrr:.5f}
.subckt pregap_leg VRR VG VCP LD VSS
{leg}
.ends
Vrail vrr 0 DC {{vrail}}
Xbias vrr 0 vbp vbn vbnc vcp pregap_bias
Xota vrr 0 inp inn vg vbp vbnc pregap_ota
Xleg vrr vg vcp ld 0 pregap_leg
Vleg ld lb 0
Vlb lb 0 DC {{2*vcm}}
* input difference from the leg current, at about the core's own loop gain
Bvd vd 0 V = 1e5 * (i(vleg) - itarget)
Bp inp 0 V = vcm + 0.5 * v(vd)
Bn inn 0 V = vcm - 0.5 * v(vd)
""" + "\n".join(control) + "\n.end\n"


def core_group(netlist, rail_source):
    """The bias, OTA and core at code 16 on an ideal rail, with the next stage's 1 pF on VREF."""
    return f""".include "{macro_deck.environment('HEADER')}"
.include "{netlist}"
{rail_source}
Xbias vrr 0 vbp vbn vbnc vcp pregap_bias
Xota vrr 0 vtb vta vg vbp vbnc pregap_ota
Xcore vrr 0 vg vcp vta vtb vref veb 0 0 0 0 b4 vbp vrr pregap_core
Cload vref 0 1p
"""


def start_deck(netlist, vrr):
    """The core group from a rail ramp, for the core's start-up time and its load on VRR."""
    rail = f"""Vrail rail 0 DC {vrr:.5f} PWL(0 0 10u {vrr:.5f})
Vsense rail vrr 0
Crail vrr 0 100p
Vt4 b4 0 DC {vrr:.5f} PWL(0 0 10u {vrr:.5f})"""
    return "* Pregap core start from its rail\n" + core_group(netlist, rail) + """.control
set num_threads=1
save v(vref) i(vsense)
tran 500n 300u 0 1u uic
wrdata start_vref.txt v(vref)
meas tran start_load find i(vsense) at=299u
print start_load
.endc
.end
"""


def core_rejection_deck(netlist, vrr):
    """The core group on a steady rail, for the rejection from VRR to V_REF."""
    rail = f"""Vrail vrr 0 DC {vrr:.5f} AC 1
Vt4 b4 0 DC {vrr:.5f}"""
    return "* Pregap core rejection from its rail\n" + core_group(netlist, rail) + """.option keepopinfo
.control
set num_threads=1
save v(vref)
* Take the operating point from a power-up transient, because a plain one can land on the zero-current state
optran 0 0 0 2u 300u 0
ac dec 20 10 10meg
wrdata core_ac.txt v(vref)
setplot op1
let core_op = v(vref)
print core_op
.endc
.end
"""


def prereg_deck(netlist, load, analysis):
    """The pre-regulator with the core's load, either for its rejection from VDD at 3.3 V or for 10 us
    ramps to 2.4 V, which times VRR_OK, to 2.0 V for the dropout and to 3.3 V for the nominal rail."""
    if analysis == "ac":
        source = "Vsupply vdd 0 DC 3.3 AC 1"
        control = ["* Take the operating point from a power-up transient, because a plain one lands on a false state",
                   "optran 0 0 0 2u 300u 0", "ac dec 20 10 10meg",
                   "wrdata prereg_ac.txt v(vrr)", "setplot op1", "let prereg_op = v(vrr)", "print prereg_op"]
    else:
        source = "Vsupply vdd 0 DC 0 PWL(0 0 10u 2.4)"
        control = ["tran 200n 300u 0 1u uic",
                   "meas tran prereg_ok_time when v(ok) = 0.8 rise=1",
                   "print prereg_ok_time"]
        for level in ("2.0", "3.3"):
            name = level.replace(".", "")
            control += [f"alter @vsupply[pwl] = [ 0 0 10u {level} ]", "tran 200n 300u 0 1u uic",
                        f"meas tran prereg_end{name} find v(vrr) at=299u", f"print prereg_end{name}"]
    return f"""* Pregap pre-regulator alone
.include "{macro_deck.environment('HEADER')}"
.include "{netlist}"
{source}
Xprereg vdd 0 vrr vrr vrr vrrd ok pregap_prereg
Iload vrr 0 DC {load:.4e}
Cload vrr 0 200f
.option keepopinfo
.control
set num_threads=1
save v(vrr) v(ok)
""" + "\n".join(control) + "\n.endc\n.end\n"


def macro_deck_text(netlist, res_corner):
    """The whole macro at code 16, powered up at each temperature with the resistor coefficient."""
    lines = [".control", "save v(vref)", *(f"set trim_gain{bit} = {CODE >> bit & 1}" for bit in range(5))]
    for index, temperature in enumerate(MACRO_TEMPERATURES):
        lines += [*macro_deck.temperature_step(temperature, res_corner), *macro_deck.apply_code(),
                  *macro_deck.settled_point(f"macro_{index}")]
    lines += [".endc"]
    return "* Pregap macro over temperature\n" + macro_deck.circuit(netlist) + "\n".join(lines) + "\n.end\n"


def series(found, prefix, name, count):
    values = []
    for index in range(count):
        key = f"{prefix}{index}_{name}"
        if key not in found:
            raise SystemExit(f"Error: {key} was not printed")
        values.append(found[key])
    return values


def fit_polynomial(xs, ys, degree):
    """Coefficients, lowest power first, of the least-squares polynomial."""
    size = degree + 1
    matrix = [[sum(x ** (i + j) for x in xs) for j in range(size)] + [sum(y * x ** i for x, y in zip(xs, ys))] for i in range(size)]
    # Eliminate with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    return [matrix[i][size] / matrix[i][i] for i in range(size)]


def fit_emitter_base(temperatures, volts):
    """V_G0 and the curvature of V_EB(T) = V_G0 - (V_G0 - V_EB0) T/T0 - c V_T ln(T/T0), with V_EB0 taken at 27 C."""
    veb0 = volts[temperatures.index(NOMINAL)]
    rows = []
    for celsius, volt in zip(temperatures, volts):
        ratio = (celsius + KELVIN) / (NOMINAL + KELVIN)
        rows.append((1 - ratio, -thermal(celsius) * math.log(ratio), volt - veb0 * ratio))
    # Solve the 2 x 2 normal equations
    a11 = sum(r[0] * r[0] for r in rows)
    a12 = sum(r[0] * r[1] for r in rows)
    a22 = sum(r[1] * r[1] for r in rows)
    b1 = sum(r[0] * r[2] for r in rows)
    b2 = sum(r[1] * r[2] for r in rows)
    det = a11 * a22 - a12 * a12
    bandgap = (b1 * a22 - b2 * a12) / det
    curvature = (a11 * b2 - a12 * b1) / det
    return bandgap, veb0, curvature


def emitter_base(celsius, bandgap, veb0, curvature):
    ratio = (celsius + KELVIN) / (NOMINAL + KELVIN)
    return bandgap - (bandgap - veb0) * ratio - curvature * thermal(celsius) * math.log(ratio)


def model_bench(folder, name):
    """Testbench that powers the model up at 3.3 V and reads V_REF at each temperature, with the bench's
    parameters and then at each trim code, or with the shipped model's defaults."""
    temperatures = ", ".join(f"{t:.1f}" for t in MACRO_TEMPERATURES)
    parameters = "" if name == "shipped" else f'`include "{PARAMETERS}"'
    trim_sweep = "" if name == "shipped" else f"""
    // Step the trim pins at 27 C
    dut.temperature = 27.0;
    file = $fopen("{folder / 'model_trim.txt'}", "w");
    for (code = 0; code < 32; code = code + 1) begin
      trim = code;
      #100000;
      $fdisplay(file, "%0d %.9f", code, vref);
    end
    $fclose(file);"""
    return f"""`timescale 1ns / 1ps
module model_bench;
  real vdd = 0.0, vss = 0.0, vref, test;
  logic ten = 1'b0, tck = 1'b0, tdi = 1'b0;
  logic [4:0] trim = 5'd{CODE};
  real temperatures [{len(MACRO_TEMPERATURES)}] = '{{{temperatures}}};
  integer index, code, file;

  pregap_model dut (.VDD(vdd), .VSS(vss), .VREF(vref), .TEST(test), .TEN(ten), .TCK(tck), .TDI(tdi),
                    .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]));
{parameters}

  initial begin
    // Ramp the supply in 10 us
    repeat (100) #100 vdd = vdd + 0.033;
    #400000;
    for (index = 0; index < {len(MACRO_TEMPERATURES)}; index = index + 1) begin
      dut.temperature = temperatures[index];
      #100000;
      $display("model_%0d = %.9f", index, vref);
    end
{trim_sweep}
    $finish;
  end
endmodule
"""


def run_icarus(folder, name):
    bench = folder / f"model_{name}.sv"
    bench.write_text(model_bench(folder, name))
    binary = folder / f"model_{name}.vvp"
    print(f"running the {name} model in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), str(bench), str(ROOT / "model/pregap_model.sv"),
                               str(ROOT / "rtl/pregap_ctrl.sv")], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise SystemExit(f"Error: iverilog failed:\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"model_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"Error: vvp failed:\n{done.stderr}")
    return macro_deck.values(done.stdout, "model_")


def main():
    folder = Path(macro_deck.environment("DIR"))
    res_corner = macro_deck.environment("RES")
    netlist = folder / "cells_scaled.spice"
    if macro_deck.scalable_netlist(macro_deck.environment("NETLIST"), netlist) == 0:
        raise SystemExit("Error: no res_xhigh_po length was found to scale")

    # Start the macro's temperature sweep, the longest run, beside the block runs
    pool = ThreadPoolExecutor(max_workers=2)
    print("running the macro over temperature", flush=True)
    macro_run = pool.submit(macro_deck.run, folder / "macro.sp", macro_deck_text(netlist, res_corner))

    # Core devices in balance
    print("running the core devices", flush=True)
    output = macro_deck.run(folder / "pair.sp", core_deck(res_corner))
    found = macro_deck.values(output, "pair")
    trims = macro_deck.values(output, "trim")
    count = len(BLOCK_TEMPERATURES)
    core = {name: series(found, "pair", name, count) for name in ("veb", "veb2", "tap", "tapv", "leg", "r1", "r2", "r3", "vref")}
    if not all(0.3e-6 < current < 10e-6 for current in core["leg"]):
        raise SystemExit(f"Error: the balanced core's leg current {core['leg']} is not the running state")

    # Core start and its load, then the pre-regulator with that load
    print("running the core start from its rail", flush=True)
    start = macro_deck.values(macro_deck.run(folder / "start.sp", start_deck(netlist, 1.6)), "start_")
    waveform = measure.read_columns(folder / "start_vref.txt", 2)
    start_settle = measure.settle_time([row[0] for row in waveform], [row[1] for row in waveform], 0.01)
    print("running the pre-regulator", flush=True)
    load = abs(start["start_load"])
    prereg = macro_deck.values(macro_deck.run(folder / "prereg_ac.sp", prereg_deck(netlist, load, "ac")), "prereg_")
    prereg.update(macro_deck.values(macro_deck.run(folder / "prereg_ramp.sp", prereg_deck(netlist, load, "tran")), "prereg_"))
    if not 1.45 < prereg["prereg_op"] < 1.85:
        raise SystemExit(f"Error: the pre-regulator's AC runs at VRR = {prereg['prereg_op']:.4g} V, not in its band")
    vrr = prereg["prereg_end33"]

    # Core rejection from the rail
    print("running the core's rejection from VRR", flush=True)
    core_op = macro_deck.values(macro_deck.run(folder / "core_ac.sp", core_rejection_deck(netlist, vrr)), "core_op")
    if not 0.582 < core_op["core_op"] < 0.618:
        raise SystemExit(f"Error: the core's AC run sits at V_REF = {core_op['core_op']:.4g} V, not in the running state")

    # OTA on a core leg
    print("running the OTA", flush=True)
    ota_found = macro_deck.values(macro_deck.run(folder / "ota.sp", ota_deck(netlist, res_corner, core, vrr)), "ota")
    offsets = series(ota_found, "ota", "offset", count)

    # Fit the core equation
    vt = [thermal(t) for t in BLOCK_TEMPERATURES]
    middle = BLOCK_TEMPERATURES.index(NOMINAL)
    bandgap, veb0, curvature = fit_emitter_base(BLOCK_TEMPERATURES, core["veb"])
    veb_residual = max(abs(emitter_base(t, bandgap, veb0, curvature) - v) for t, v in zip(BLOCK_TEMPERATURES, core["veb"]))
    logs = [(a - b) / v for a, b, v in zip(core["veb"], core["veb2"], vt)]
    log_fit = fit_polynomial([t - NOMINAL for t in BLOCK_TEMPERATURES], logs, 2)
    r2_r1 = [r2 / r1 for r1, r2 in zip(core["r1"], core["r2"])]
    r3_r2 = [r3 / r2 for r2, r3 in zip(core["r2"], core["r3"])]
    slope21 = fit_polynomial(BLOCK_TEMPERATURES, r2_r1, 1)[1]
    slope32 = fit_polynomial(BLOCK_TEMPERATURES, r3_r2, 1)[1]
    codes = [trims[f"trim{code}_r3"] / trims[f"trim{CODE}_r3"] - 1 for code in range(32)]
    trim_step = sum((code - CODE) * ratio for code, ratio in enumerate(codes)) / sum((code - CODE) ** 2 for code in range(32))
    trim_residual = max(abs(ratio - trim_step * (code - CODE)) for code, ratio in enumerate(codes))

    # Fit the OTA
    offset_fit = fit_polynomial([t - NOMINAL for t in BLOCK_TEMPERATURES], offsets, 2)
    gain = (ota_found["otagain_vg"] - ota_found[f"ota{middle}_vg"]) / (ota_found["otagain_offset"] - offsets[middle])

    # Fit the pre-regulator's rejection and dropout
    line, prereg_zero, prereg_pole = fit_lead_lag(folder / "prereg_ac.txt", low=True)
    dropout = 2.0 - prereg["prereg_end20"]
    core_level, core_zero, core_pole = fit_lead_lag(folder / "core_ac.txt", low=True)
    # Leave out the share that the model's OTA term gives, V_REF's gain on the tap error over the OTA's gain
    core_line = core_level - core["tap"][middle] * (1 + r2_r1[middle]) * r3_r2[middle] / gain
    if core_line <= 0:
        raise SystemExit(f"Error: the OTA's gain term alone exceeds the core's line of {core_level:.3g} V/V")

    parameters = {
        "BANDGAP_V": bandgap, "VEB_NOMINAL_V": veb0, "VEB_CURVATURE": curvature,
        "LOG_RATIO": log_fit[0], "LOG_RATIO_TC": log_fit[1], "LOG_RATIO_TC2": log_fit[2],
        "R2_R1": r2_r1[middle], "R2_R1_TC": slope21 / r2_r1[middle],
        "R3_R2": r3_r2[middle], "R3_R2_TC": slope32 / r3_r2[middle],
        "TRIM_STEP": trim_step, "TAP_GAIN": core["tap"][middle],
        "OTA_OFFSET_V": offset_fit[0], "OTA_OFFSET_TC": offset_fit[1], "OTA_OFFSET_TC2": offset_fit[2], "OTA_GAIN": gain,
        "VRR_NOMINAL_V": vrr, "VRR_DROPOUT_V": dropout, "PREREG_LINE": line,
        "PREREG_ZERO_HZ": prereg_zero, "PREREG_POLE_HZ": prereg_pole,
        "CORE_LINE": core_line, "CORE_ZERO_HZ": core_zero, "CORE_POLE_HZ": core_pole,
        "VDD_START_V": START_V,
        "PREREG_DELAY_NS": 1e9 * (prereg["prereg_ok_time"] - 10e-6 * START_V / 2.4),
        "CORE_DELAY_NS": 1e9 * max(start_settle - 10e-6, 0.0),
        "LEG_AMPERE": core["leg"][middle],
    }
    lines = [f"// Pregap model parameters at {macro_deck.environment('CORNER')}, written by scripts/model_bench.py"]
    lines += [f"defparam dut.{name} = {value:.9g};" for name, value in parameters.items()]
    (folder / PARAMETERS).write_text("\n".join(lines) + "\n")
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}", flush=True)
    print(f"veb_fit_residual_mv = {veb_residual * 1e3:.4g}")
    print(f"trim_step_residual_pct = {trim_residual * 100:.4g}")

    # Run the model with the fitted parameters and with its shipped defaults, and compare each with the macro
    # The shipped model is judged at tt only, where its defaults were taken.
    names = ["fitted", "shipped"] if macro_deck.environment("CORNER") == "tt" else ["fitted"]
    models = {name: run_icarus(folder, name) for name in names}
    found = macro_deck.values(macro_run.result(), "macro_")
    pool.shutdown()
    errors = dict.fromkeys(names, 0.0)
    for index, temperature in enumerate(MACRO_TEMPERATURES):
        macro = macro_deck.settled(found, f"macro_{index}")
        for name, model in models.items():
            estimate = model.get(f"model_{index}")
            if estimate is None:
                raise SystemExit(f"Error: the {name} model printed no V_REF at {temperature} C")
            print(f"at {temperature} C: macro {macro:.6f} V, {name} model {estimate:.6f} V", flush=True)
            errors[name] = max(errors[name], abs(macro - estimate))
    for name, error in errors.items():
        print(f"vref_error_{name}_mv = {error * 1e3:.4g}")
    print(f"vref_error_mv = {max(errors.values()) * 1e3:.4g}")
    print(f"vref_model_27_v = {models['fitted'][f'model_{MACRO_TEMPERATURES.index(NOMINAL)}']:.6g}")


def fit_lead_lag(path, low=False):
    """Corners of A (1 + s/wz) / (1 + s/wp) from an AC response that rises from its level at 10 Hz to a
    peak: the zero where it has risen 3 dB, and the pole that bends it back at the peak's height. With low,
    the level A is returned first."""
    rows = measure.read_columns(path, 3)
    response = list(zip([row[0] for row in rows], measure.magnitudes(rows, 1)))
    level = response[0][1]
    zero_hz = next((f for f, g in response if g > math.sqrt(2) * level), None)
    peak = max(g for _, g in response)
    if zero_hz is None:
        raise SystemExit(f"Error: the response in {path} has no rising corner below 10 MHz")
    corners = (zero_hz, zero_hz * peak / level)
    return (level, *corners) if low else corners


if __name__ == "__main__":
    main()
