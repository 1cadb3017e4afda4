#!/usr/bin/env python3
"""Pregap controller logic benches"""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path.cwd()
SOURCES = [ROOT / "model" / "pregap_model.sv", ROOT / "rtl" / "pregap_ctrl.sv"]
BENCHES = {
    "pregap_tb": ROOT / "tests" / "logic" / "pregap_tb.sv",
    "pregap_reset_tb": ROOT / "tests" / "logic" / "pregap_reset_tb.sv",
}
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)\s*$")


def run_bench(top, folder, echo):
    """Compile and run one bench. Return its figures and whether both steps ended cleanly."""
    program = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(program), str(BENCHES[top]), *map(str, SOURCES)]
    echo(f"logic: compiling {top}")
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    for line in (compiled.stdout + compiled.stderr).splitlines():
        echo(f"  {line}")
    if compiled.returncode != 0:
        echo(f"Error: iverilog failed on {top} with status {compiled.returncode}")
        return {}, False

    echo(f"logic: running {top}")
    figures = {}
    with subprocess.Popen(["vvp", "-n", str(program)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = int(match[2])
            else:
                echo(line)
    if process.returncode != 0:
        echo(f"Error: vvp failed on {top} with status {process.returncode}")
        return figures, False
    return figures, True


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: working in {folder}", flush=True)

    # Run the reset test beside the main bench, and print its lines when it ends
    reset_lines = []
    reset_result = {}

    def reset_thread():
        reset_result["figures"], reset_result["clean"] = run_bench("pregap_reset_tb", folder, reset_lines.append)

    worker = threading.Thread(target=reset_thread)
    worker.start()
    main_figures, main_clean = run_bench("pregap_tb", folder, lambda line: print(line, flush=True))
    worker.join()
    for line in reset_lines:
        print(line, flush=True)
    reset_figures, reset_clean = reset_result["figures"], reset_result["clean"]

    # Count a bench without its summary as a failure, never as zero
    failures = 0
    status = 0
    for top, figures, clean in (("pregap_tb", main_figures, main_clean), ("pregap_reset_tb", reset_figures, reset_clean)):
        if "failures" not in figures or not clean:
            print(f"Error: {top} ended without its summary", flush=True)
            failures += 1
            status = 1
        failures += figures.get("failures", 0)

    print(f"logic: done in {time.monotonic() - start:.1f} s", flush=True)
    print(f"failures = {failures}")
    if "unknown_outputs" in reset_figures and reset_clean:
        print(f"unknown_outputs = {reset_figures['unknown_outputs']}")
    else:
        print("Error: the reset test printed no unknown_outputs figure")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
