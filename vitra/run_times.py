"""Minutes of each bench run in a signoff run folder, against the planned CPU minutes

Each ngspice run is single-threaded, so with no more runs than cores its wall time stands for its
CPU time. A run is a folder with a deck (run.sp) or a command bench's log (command.log.cmd). It
starts when signoff writes its command (run.log.cmd or command.log.cmd) and ends with the last write
of its log (run.log or command.log); the post step is not counted. A command bench runs its own
decks one after another, so its minutes are CPU minutes as well. Runs of a planted
fault are counted apart from the bench's own.
"""

import argparse
import collections
import os
import sys

# CPU minutes per bench over all its corners and samples in CI, about 400 in all
# The architecture's bench table gives most of them. chip and the start-up benches take at most
# 20 minutes a run alone, and release five samples of about 8 minutes each.
PLANNED = {
    "rx433": 48, "rx960": 23, "startup": 45, "startup_dc": 45, "comparator": 9, "loops": 4,
    "dacstep": 5, "chip": 60, "noise": 1, "iip3": 12, "model915": 30, "offset": 60,
    "calibration": 6, "logic": 2, "flow": 10, "release": 40,
}


def run_minutes(folder):
    """Minutes of every run below folder, keyed by bench, as (run, minutes) pairs."""
    runs = collections.defaultdict(list)
    for path, _, files in os.walk(folder):
        if "run.sp" in files:
            log = "run.log"
        elif "command.log.cmd" in files:
            log = "command.log"
        else:
            continue
        if f"{log}.cmd" not in files or log not in files:
            raise RuntimeError(f"{path}: a run without its command or log")
        start = os.path.getmtime(os.path.join(path, f"{log}.cmd"))
        end = os.path.getmtime(os.path.join(path, log))
        relative = os.path.relpath(path, folder).split(os.sep)
        if len(relative) < 2:
            raise RuntimeError(f"{path}: not a BENCH/RUN folder")
        bench = relative[-2]
        if relative[0] == "faults":
            bench = f"{bench}, fault {relative[1]}"
        runs[bench].append(("/".join(relative[-2:]), (end - start) / 60))
    if not runs:
        raise RuntimeError(f"{folder}: no runs")
    return runs


def table(runs):
    """RST list-table of each bench's runs, its total and the plan."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Runs", "     - Longest run, min", "     - Total, min",
             "     - Planned, min"]
    for bench in sorted(runs):
        minutes = [value for _, value in runs[bench]]
        planned = PLANNED.get(bench)
        lines += [f"   * - {bench}", f"     - {len(minutes)}", f"     - {max(minutes):.1f}",
                  f"     - {sum(minutes):.1f}", f"     - {planned if planned is not None else 'not planned'}"]
    total = sum(value for values in runs.values() for _, value in values)
    lines += ["   * - all", f"     - {sum(len(values) for values in runs.values())}", "     -",
              f"     - {total:.1f}", f"     - {sum(PLANNED[bench] for bench in runs if bench in PLANNED)}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder, such as build/signoff/vitra")
    options = parser.parse_args(argv)
    try:
        runs = run_minutes(options.folder)
    except RuntimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
