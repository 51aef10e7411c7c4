"""Figures of the routed calibration logic"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
PLATFORM = "ihp-sg13g2"
DESIGN = "vitra_cal"

# Beyond this a slack is OpenSTA's infinity, so nothing was timed
UNTIMED_NS = 1e6

SLACK_LINE = re.compile(r"^(\w+) (\w+) (\S+)$")
COUNT_LINE = re.compile(r"^(\w+) (\d+)$")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox =|comment:)")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def corner_figures(text):
    """Worst setup and hold slack over the corners and the sum of the electrical violations."""
    slacks = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK_LINE.match(line)
        count = COUNT_LINE.match(line)
        if slack and slack.group(1) in SLACKS:
            key = (slack.group(1), slack.group(2))
            if slack.group(2) not in CORNERS:
                raise FlowError(f"line {number} names an unknown corner: {line}")
            try:
                value = float(slack.group(3))
            except ValueError as error:
                raise FlowError(f"line {number} has no number: {line}") from error
            if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
                raise FlowError(f"line {number} holds no timed path: {line}")
            target = slacks
        elif count and count.group(1) in ELECTRICAL:
            key = count.group(1)
            value = int(count.group(2))
            target = counts
        else:
            raise FlowError(f"line {number} is not a figure: {line[:80]}")
        if key in target:
            raise FlowError(f"line {number} repeats {' '.join(key) if isinstance(key, tuple) else key}")
        target[key] = value

    missing = [f"{name} {corner}" for name in SLACKS for corner in CORNERS if (name, corner) not in slacks]
    missing += [name for name in ELECTRICAL if name not in counts]
    if missing:
        raise FlowError("missing " + ", ".join(missing))
    worst = {name: min(slacks[(name, corner)] for corner in CORNERS) for name in SLACKS}
    return worst["setup_slack_ns"], worst["hold_slack_ns"], sum(counts.values())


def metric(text, name):
    """One count from the flow's metrics of a step."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"the metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or name not in metrics:
        raise FlowError(f"the metrics hold no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name} is not a count: {value!r}")
    return value


def drc_violations(report, metrics):
    """Violations in the router's DRC report, which must agree with its metrics."""
    found = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            found += 1
        elif not DRC_DETAIL.match(line):
            raise FlowError(f"DRC report line {number} is not part of a violation: {line[:80]}")
    counted = metric(metrics, "detailedroute__route__drc_errors")
    if found != counted:
        raise FlowError(f"the DRC report lists {found} violations and the router counted {counted}")
    return found


def figures(work):
    """Read the figures from a finished run of the flow in the folder work."""
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    setup, hold, electrical = corner_figures(read_text(os.path.join(reports, "6_corners.rpt")))
    route_metrics = read_text(os.path.join(logs, "5_2_route.json"))
    drc = drc_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), route_metrics)

    # Take the antenna nets of the router's last check
    # The route metrics name the count twice, and JSON keeps the last, which is the final check.
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")

    # Count routing DRC, antenna nets, and max slew, capacitance and fanout at both corners
    print(f"flow: {drc} DRC, {antenna} antenna, {electrical} slew, capacitance and fanout violations",
          file=sys.stderr)
    return [("setup_slack_ns", f"{setup:.4f}"), ("hold_slack_ns", f"{hold:.4f}"),
            ("violations", str(drc + antenna + electrical))]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m vitra.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
