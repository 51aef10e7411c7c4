"""Codes, READY time and residual offset of a full calibration on transistors"""

import argparse
import os
import sys

from vitra import measure
from vitra.post_chip import code, level

CODE_BITS = [f"{channel}{bit}" for channel in "iq" for bit in range(5, -1, -1)]
SIGNALS = ["en_pin", "calclk", "cmpen", "cmpi", "cmpq", "mute", "ready"] + CODE_BITS + ["bbip", "bbin", "bbqp", "bbqn"]
MID_SCALE = 32
BITS = 6


def replay(signals, supply, settle=5e-9):
    """Follow the search edge by edge from mid-scale; return EN, the first strobe, READY and the codes."""
    time = signals["time"]
    start, stop = time[0], time[-1]
    enable = measure.crossings(time, signals["en_pin"], supply / 2, start, stop, True)
    ready = measure.crossings(time, signals["ready"], supply / 2, start, stop, True)
    strobes = measure.crossings(time, signals["cmpen"], supply / 2, start, stop, True)
    if enable.size != 1:
        raise measure.MeasureError(f"EN rose {enable.size} times")
    if ready.size != 1:
        raise measure.MeasureError(f"READY rose {ready.size} times")
    if strobes.size != BITS:
        raise measure.MeasureError(f"{strobes.size} comparator strobes, expected {BITS}")

    # Replay each decision: it clears the trial bit on a high comparator and sets the next
    expected = {channel: MID_SCALE for channel in "iq"}
    for channel in "iq":
        found = code(signals, channel, strobes[0] - settle, supply)
        if found != MID_SCALE:
            raise measure.MeasureError(f"code {channel.upper()} is {found:06b} at the first strobe")
    for step, strobe in enumerate(strobes):
        trial = 1 << (BITS - 1 - step)
        rises = measure.crossings(time, signals["calclk"], supply / 2, strobe, stop, True)
        if rises.size == 0:
            raise measure.MeasureError(f"no CALCLK edge after strobe {step + 1}")
        for channel in "iq":
            if level(signals, f"cmp{channel}", rises[0] - 1e-9, supply):
                expected[channel] &= ~trial
            if trial > 1:
                expected[channel] |= trial >> 1
            found = code(signals, channel, rises[0] + settle, supply)
            if found != expected[channel]:
                raise measure.MeasureError(f"code {channel.upper()} is {found:06b} after strobe {step + 1}, "
                                           f"expected {expected[channel]:06b}")
    if level(signals, "mute", ready[0] + settle, supply):
        raise measure.MeasureError("MUTE is still high after READY")
    return float(enable[0]), float(strobes[0]), float(ready[0]), expected


def figures(folder, supply, settle, window):
    signals = measure.read_wrdata(os.path.join(folder, "fullcal.txt"), SIGNALS)
    enable, strobe, ready, codes = replay(signals, supply)
    start = ready + settle
    stop = start + window
    if stop > signals["time"][-1]:
        raise measure.MeasureError(f"READY at {1e9 * ready:.1f} ns leaves no {1e9 * window:.0f} ns window")
    residual = {}
    for channel, positive, negative in (("i", "bbip", "bbin"), ("q", "bbqp", "bbqn")):
        difference = signals[positive] - signals[negative]
        residual[channel] = 1e3 * measure.mean(signals["time"], difference, start, stop)
    return {"code_i": codes["i"], "code_q": codes["q"],
            "first_strobe_ns": 1e9 * (strobe - enable), "ready_ns": 1e9 * (ready - enable),
            "residual_i_mv": residual["i"], "residual_q_mv": residual["q"],
            "residual_mv": measure.largest((abs(value) for value in residual.values()), "residual_mv")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=measure.finite_option, default=150e-9, help="wait after READY in s")
    parser.add_argument("--window", type=measure.finite_option, default=300e-9, help="averaging window in s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=measure.finite_option, default=os.environ.get("SIGNOFF_VDD", "1.2"))
    options = parser.parse_args(argv)

    print(f"post_fullcal: reading {options.folder}", file=sys.stderr)
    try:
        result = figures(options.folder, options.supply, options.settle, options.window)
    except measure.MeasureError as error:
        print(f"post_fullcal: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
