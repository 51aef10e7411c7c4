"""Settling figures from a start-up bench run"""

import argparse
import os
import sys

from vitra import measure

# vdac is the gate of the DAC reference mirror in the bias cell, whose Vgs branch starts on its own
SIGNALS = ["on", "mute", "vbn", "vdac", "cm_i", "cm_q"]
SETTLED = ["vbn", "vdac", "cm_i", "cm_q"]


def control_edges(signals, supply):
    """Time of the one enable edge and of READY, where MUTE falls."""
    time = signals["time"]
    edges = {}
    for name, rising in (("on", True), ("on", False), ("mute", True), ("mute", False)):
        edges[name, rising] = measure.crossings(time, signals[name], supply / 2, time[0], time[-1], rising)
    if edges["on", True].size != 1 or edges["on", False].size != 0:
        raise measure.MeasureError(f"{edges['on', True].size} rising and {edges['on', False].size} falling "
                                   f"enable edges, expected one rising edge")
    if edges["mute", True].size != 1 or edges["mute", False].size != 1:
        raise measure.MeasureError(f"MUTE rose {edges['mute', True].size} and fell {edges['mute', False].size} "
                                   f"times, expected once each")
    enable, ready = float(edges["on", True][0]), float(edges["mute", False][0])
    if not enable < float(edges["mute", True][0]) + 1e-9 < ready:
        raise measure.MeasureError("MUTE does not rise with the enable and fall after it")
    return enable, ready


def settling(path, supply, settle, window, tolerance=0.01):
    """Settling time of each signal from the enable edge, its step at READY and the drift of its final value.

    The final value is that of normal operation: the mean of the last of three windows that start
    settle after READY. A signal that is inside its band before READY is settled there, and the
    step that READY causes when it releases MUTE and starts the LO is printed on its own. One that
    is still outside its band at READY settles only after it.
    """
    signals = measure.read_wrdata(path, SIGNALS)
    time = signals["time"]
    enable, ready = control_edges(signals, supply)
    start = ready + settle
    stop = start + 3 * window
    if time[-1] < stop:
        raise measure.MeasureError(f"run ends at {time[-1] * 1e9:.1f} ns, before the windows after READY "
                                   f"({ready * 1e9:.1f} ns) end at {stop * 1e9:.1f} ns")
    result = {"ready_ns": 1e9 * (ready - enable)}
    for name in SETTLED:
        value = signals[name]
        try:
            final, remaining = measure.final_value(time, value, start, window, tolerance)
            before = (time >= enable) & (time < ready)
            if abs(value[before][-1] - final) <= tolerance * abs(final):
                settled = measure.settle_time(time, value, enable, final, float(time[before][-1]), tolerance)
            else:
                settled = measure.settle_time(time, value, enable, final, stop, tolerance)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from error
        after = (time >= ready) & (time <= stop)
        result[f"{name}_ns"] = 1e9 * settled
        result[f"{name}_release_pct"] = 100 * float(max(value[after] - final, key=abs)) / abs(final)
        result[f"{name}_remaining_pct"] = 100 * remaining
    result["settle_ns"] = measure.largest((result[f"{name}_ns"] for name in SETTLED), "settle_ns")
    result["release_pct"] = measure.largest((abs(result[f"{name}_release_pct"]) for name in SETTLED), "release_pct")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=measure.finite_option, default=100e-9,
                        help="wait after READY before the windows in s")
    parser.add_argument("--window", type=measure.finite_option, default=50e-9, help="length of each final window in s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=measure.finite_option, default=os.environ.get("SIGNOFF_VDD", "1.2"))
    options = parser.parse_args(argv)

    path = os.path.join(options.folder, "startup.txt")
    print(f"post_startup: reading {path}", file=sys.stderr)
    try:
        result = settling(path, options.supply, options.settle, options.window)
    except measure.MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name.endswith("_pct") else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
