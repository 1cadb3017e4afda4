#!/usr/bin/env python3
# Pregap controller flow

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ctrl_config.mk"
SDC = ROOT / "flow" / "pregap_ctrl.sdc"
SLACK_SCRIPT = ROOT / "flow" / "ctrl_slack.tcl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def fail(message):
    print(f"ctrl_flow: error: {message}", flush=True)
    sys.exit(1)


def say(message):
    print(f"ctrl_flow: {message}", flush=True)


def tail(path, count=20):
    lines = path.read_text(errors="replace").splitlines()
    for line in lines[-count:]:
        print(f"  | {line}", flush=True)


def make_command(flow_home, work, *targets):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "NUM_CORES=2", *targets]


def flow_variables(flow_home, work, environment, names):
    command = make_command(flow_home, work, "-s", *[f"print-{name}" for name in names])
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"make could not print the flow variables:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key in names:
            values[key] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow gives no value for {', '.join(missing)}")
    return values


def route_violations(reports, results_log):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"no route DRC report at {report}")
    count = sum(1 for line in report.read_text().splitlines() if "violation type:" in line)

    # Cross-check the router's own last count
    if results_log.is_file():
        counts = re.findall(r"Number of violations = (\d+)", results_log.read_text())
        if counts and int(counts[-1]) != count:
            fail(f"the route DRC report lists {count} violations, the router log {counts[-1]}")
    return count


def corner_slack(corner, liberty, results, work, environment):
    log = work / f"slack_{corner}.log"
    corner_environment = dict(environment, CTRL_LIBERTY=liberty, CTRL_RESULTS=str(results),
                              CTRL_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", str(SLACK_SCRIPT)]
    with open(log, "w") as handle:
        result = subprocess.run(command, env=corner_environment, stdout=handle,
                                stderr=subprocess.STDOUT, cwd=work)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(\[ERROR|error:)", text, re.M):
        tail(log)
        fail(f"slack report at the {corner} corner failed, see {log}")

    groups = re.findall(r"^slack (max|min) \{(.+)\} (\S+)$", text, re.M)
    worst = dict(re.findall(r"^worst (max|min) (\S+)$", text, re.M))
    if "max" not in worst or "min" not in worst:
        tail(log)
        fail(f"no worst slack in {log}")
    for delay, group, slack in groups:
        say(f"  {corner} {'setup' if delay == 'max' else 'hold'} {group}: {float(slack):.3f} ns")
    return float(worst["max"]), float(worst["min"])


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # Choose the work folder
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = (base / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    say(f"working in {work}")

    # Give abc its scratch folder in /tmp
    environment = dict(os.environ, TMPDIR="/tmp")

    # Run the stock flow stage by stage
    for stage in STAGES:
        say(f"running {stage}")
        stage_start = time.monotonic()
        log = work / f"make_{stage}.log"
        with open(log, "w") as handle:
            result = subprocess.run(make_command(flow_home, str(work), stage), env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail(log)
            fail(f"flow stage {stage} failed, see {log}")
        say(f"{stage} done in {time.monotonic() - stage_start:.0f} s")

    # Find the routed design
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *CORNERS.values()]
    variables = flow_variables(flow_home, str(work), environment, names)
    results = Path(variables["RESULTS_DIR"])
    for name in ["6_final.odb", "6_final.spef"]:
        if not (results / name).is_file():
            fail(f"the flow wrote no {results / name}")

    # Count detailed-route violations
    violations = route_violations(Path(variables["REPORTS_DIR"]),
                                  Path(variables["LOG_DIR"]) / "5_2_route.log")
    say(f"route DRC report lists {violations} violations")

    # Time each corner in its own OpenROAD run, with only its library loaded
    setup = []
    hold = []
    for corner, key in CORNERS.items():
        liberty = variables[key]
        say(f"timing the routed design at {corner} ({Path(liberty).name})")
        worst_setup, worst_hold = corner_slack(corner, liberty, results, work, environment)
        setup.append(worst_setup)
        hold.append(worst_hold)

    say(f"finished in {time.monotonic() - started:.0f} s")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
