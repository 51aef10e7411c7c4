"""Calibration logic bench and reset test in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading

from vitra.measure import MeasureError

RTL = "rtl/vitra_cal.sv"
RUNS = {
    "vitra_cal_bench": [RTL, "model/baseband_offset.sv", "benches/logic/vitra_cal_bench.sv"],
    "reset_test": [RTL, "benches/logic/reset_test.sv"],
}
COUNT = re.compile(r"^failures = (\d+)$")
FINISH = re.compile(r"\$finish called at ")
COMPILE_SECONDS = 120
RUN_SECONDS = 600


def count_failures(text, name):
    """The failure count of one run's output, which must hold it exactly once and end in $finish."""
    counts = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.lower().startswith("failures"):
            continue
        match = COUNT.match(stripped)
        if not match:
            raise MeasureError(f"{name}: garbled count '{stripped}'")
        counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError(f"{name} printed no failure count")
    if len(counts) > 1:
        raise MeasureError(f"{name} printed {len(counts)} failure counts")
    if not any(FINISH.search(line) for line in text.splitlines()):
        raise MeasureError(f"{name} ended without $finish")
    return counts[0]


def need_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")


def compile_run(root, folder, name, sources):
    """Compile one top from source and return the path of its program."""
    program = os.path.join(folder, f"{name}.vvp")
    arguments = ["iverilog", "-g2012", "-s", name, "-o", program] + [os.path.join(root, path) for path in sources]
    print(f"compiling {name}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{name}: iverilog did not run: {error}") from error
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(program):
        raise MeasureError(f"{name}: iverilog exited with {result.returncode}: {result.stderr.strip()[:400]}")
    return program


def simulate(folder, name, program):
    """Run one program in vvp, echo its lines to stderr as they come, and return its output."""
    print(f"running {name}", file=sys.stderr, flush=True)
    try:
        process = subprocess.Popen(["vvp", "-n", program], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MeasureError(f"{name}: vvp did not run: {error}") from error

    # Kill a run that hangs, since a bench waiting on a broken design may never finish
    timer = threading.Timer(RUN_SECONDS, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            print(f"{name}: {line.rstrip()}", file=sys.stderr, flush=True)
        process.wait()
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
    output = "".join(lines)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if timed_out:
        raise MeasureError(f"{name}: vvp ran longer than {RUN_SECONDS} s")
    if process.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {process.returncode}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--out", help="folder for the programs and logs (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give --out or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    root = os.path.abspath(arguments.root)

    try:
        need_tools()
        os.makedirs(folder, exist_ok=True)
        total = 0
        for name, sources in RUNS.items():
            program = compile_run(root, folder, name, sources)
            failures = count_failures(simulate(folder, name, program), name)
            print(f"{name}: {failures} failures", file=sys.stderr, flush=True)
            total += failures
    except (MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
