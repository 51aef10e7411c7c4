"""Step at READY of one mismatch sample"""

import argparse
import os
import sys

import numpy as np

from vitra import measure
from vitra.offset import need, run_ngspice

BAND = 8e-3
RECORD_AFTER = 210e-9
SIGNALS = ["out_i", "out_q", "final_i", "final_q"]

# Codes near the ends of the DAC's range for the first two samples, where the search moves SUM most
FORCED = {1: (4, 59), 2: (59, 4)}

DECK = """\
Vitra step at READY of one mismatch sample, fLO 433 MHz
.include {header}
.include {netlist}
.include {root}/spice/rx_frontend.spice
.param flo=433e6
.csparam force_i={force_i}
.csparam force_q={force_q}
.include {root}/benches/release_body.sp
.end
"""


def settling(time, output, final, start, band=BAND, record=RECORD_AFTER):
    """Time from start until output stays within band of final, and the largest deviation after start."""
    if time[-1] < start + record:
        raise measure.MeasureError(f"the record ends {1e9 * (time[-1] - start):.1f} ns after READY, "
                                   f"short of {1e9 * record:.0f} ns")
    after = time >= start
    if not np.any(time < start):
        raise measure.MeasureError("the record starts after READY")
    deviation = np.abs(output[after] - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size and outside[-1] == deviation.size - 1:
        raise measure.MeasureError(f"the output is still {1e3 * deviation[-1]:.2f} mV from its final value "
                                   f"at the end of the record")
    settle = 0.0 if outside.size == 0 else time[after][outside[-1] + 1] - start
    return settle, float(deviation.max())


def figures(path, ready):
    """Settling time and peak step of the weaker channel from a release.txt record."""
    signals = measure.read_wrdata(path, SIGNALS)
    time = signals["time"]
    result = {}
    for channel in ("i", "q"):
        final = signals[f"final_{channel}"]
        if np.ptp(final) > 0:
            raise measure.MeasureError(f"the final {channel.upper()} level is not constant in the record")
        settle, peak = settling(time, signals[f"out_{channel}"], final[0], ready)
        result[f"settle_{channel}_ns"] = 1e9 * settle
        result[f"peak_{channel}_mv"] = 1e3 * peak
    result["settle_ns"] = measure.largest((result["settle_i_ns"], result["settle_q_ns"]), "settle_ns")
    result["peak_mv"] = measure.largest((result["peak_i_mv"], result["peak_q_mv"]), "peak_mv")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"release: {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "")
    force_i, force_q = FORCED.get(int(seed), (-1, -1)) if seed.isdigit() else (-1, -1)
    print(f"release: sample {seed or 'none'}, forced codes {force_i} and {force_q}", file=sys.stderr)

    try:
        deck = DECK.format(header=header, netlist=netlist, root=os.path.abspath(arguments.root),
                           force_i=force_i, force_q=force_q)
        printed = run_ngspice(deck, folder, "release")
        found_i, found_q, code_i, code_q, ready_ns = need(
            printed, ["found_i", "found_q", "code_i", "code_q", "ready_ns"], "release")
        result = figures(os.path.join(folder, "release.txt"), ready_ns * 1e-9)
    except measure.MeasureError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    print(f"found_i = {found_i:.0f}")
    print(f"found_q = {found_q:.0f}")
    print(f"code_i = {code_i:.0f}")
    print(f"code_q = {code_q:.0f}")
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
