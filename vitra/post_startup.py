"""Settling figures from a start-up bench run"""

import argparse
import os
import sys

from vitra import measure

SIGNALS = ["on", "vbn", "cm_i", "cm_q"]
SETTLED = ["vbn", "cm_i", "cm_q"]


def worst_settle(path, supply, pulses=2):
    """Longest settling time over the enable pulses and the settled signals of one run."""
    signals = measure.read_wrdata(path, SIGNALS)
    time = signals["time"]
    rises = measure.crossings(time, signals["on"], supply / 2, time[0], time[-1], True)
    falls = measure.crossings(time, signals["on"], supply / 2, time[0], time[-1], False)
    if rises.size != pulses or falls.size != pulses:
        raise measure.MeasureError(f"{path}: {rises.size} rising and {falls.size} falling enable edges, "
                                   f"expected {pulses} of each")
    worst = {}
    for rise, fall in zip(rises, falls):
        for name in SETTLED:
            settle = measure.settle_time(time, signals[name], rise, fall)
            worst[name] = max(worst.get(name, 0.0), settle)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    options = parser.parse_args(argv)

    print(f"post_startup: reading {options.folder}", file=sys.stderr)
    result = {}
    try:
        for case in ("dc", "ac"):
            for name, settle in worst_settle(os.path.join(options.folder, f"startup_{case}.txt"),
                                             options.supply).items():
                result[f"{name}_{case}_ns"] = 1e9 * settle
    except measure.MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    result["settle_ns"] = max(result.values())
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
