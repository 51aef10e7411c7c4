"""Fitted slopes and intercept of the out-of-band IIP3 sweep"""

import argparse
import glob
import os
import re
import sys

import numpy as np

from vitra import measure

FIGURES = ("blocker_dbm", "gain_db", "product_dbm", "iip3_dbm")
LINE = re.compile(r"^\s*(blocker_dbm|gain_db|product_dbm|iip3_dbm)\s*=\s*(\S+)\s*$")


def read_level(path):
    """The four figures that post_iip3 printed in one run's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        if match.group(1) in found:
            raise measure.MeasureError(f"{path} prints {match.group(1)} twice")
        found[match.group(1)] = measure.finite_number(match.group(2), f"{path}, {match.group(1)}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"{path} prints no {', '.join(missing)}")
    return found


def fit(levels):
    """Slope of the input-referred product against the blocker level, and the intercepts."""
    if len(levels) < 3:
        raise measure.MeasureError(f"{len(levels)} levels, at least 3 are needed for a slope")
    blocker = np.array([level["blocker_dbm"] for level in levels])
    product = np.array([level["product_dbm"] for level in levels])
    if len(set(blocker.tolist())) != len(blocker):
        raise measure.MeasureError("two runs share a blocker level")
    slope, offset = np.polyfit(blocker, product, 1)
    if slope <= 1:
        raise measure.MeasureError(f"the product rises by {slope:.2f} dB/dB, so it meets no intercept")

    # The product line meets the blocker line where offset + slope * P = P
    fitted = offset / (1 - slope)
    fixed = float(np.mean((3 * blocker - product) / 2))
    return {"slope": float(slope), "iip3_fitted_dbm": float(fitted), "iip3_slope3_dbm": fixed}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the sweep")
    options = parser.parse_args(argv)

    logs = sorted(glob.glob(os.path.join(options.folder, "spec", "iip3_sweep", "*", "post.log")))
    print(f"iip3_sweep: reading {len(logs)} runs in {options.folder}", file=sys.stderr)
    try:
        if not logs:
            raise measure.MeasureError("no run logs")
        levels = sorted((read_level(path) for path in logs), key=lambda level: level["blocker_dbm"])
        result = fit(levels)
    except measure.MeasureError as error:
        print(f"iip3_sweep: {error}", file=sys.stderr)
        return 1
    print("| Blocker (dBm) | In-band gain (dB) | Product, input-referred (dBm) | IIP3 (dBm) |")
    print("|---|---|---|---|")
    for level in levels:
        print(f"| {level['blocker_dbm']:.1f} | {level['gain_db']:.2f} | {level['product_dbm']:.2f} | {level['iip3_dbm']:.2f} |")
    print()
    print(f"slope_db_per_db = {result['slope']:.3f}")
    print(f"iip3_fitted_dbm = {result['iip3_fitted_dbm']:.2f}")
    print(f"iip3_slope3_dbm = {result['iip3_slope3_dbm']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
