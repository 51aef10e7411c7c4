"""Search and gain figures from a chip bench run"""

import argparse
import os
import sys

import numpy as np

from vitra import measure

CODE_BITS = [f"{channel}{bit}" for channel in "iq" for bit in range(5, -1, -1)]
SIGNALS = ["calclk", "cmpi", "cmpq", "ready"] + CODE_BITS + ["vs", "bbip", "bbin", "bbqp", "bbqn"]


def level(signals, name, when, supply):
    """Logic level of a signal at a time."""
    return bool(np.interp(when, signals["time"], signals[name]) > supply / 2)


def code(signals, channel, when, supply):
    return sum(level(signals, f"{channel}{bit}", when, supply) << bit for bit in range(6))


def check_search(signals, preset, supply, steps=2, settle=5e-9):
    """Check the last search steps against the comparator decisions; return the time READY rose."""
    time = signals["time"]
    stop = time[-1]
    rises = measure.crossings(time, signals["calclk"], supply / 2, time[0], stop, True)
    ready = measure.crossings(time, signals["ready"], supply / 2, time[0], stop, True)
    if level(signals, "ready", time[0], supply):
        raise measure.MeasureError("READY is high before the search")
    if ready.size != 1:
        raise measure.MeasureError(f"READY rose {ready.size} times")
    edges = rises[rises < ready[0] + 1e-9]
    if edges.size != steps:
        raise measure.MeasureError(f"{edges.size} CALCLK edges before READY, expected {steps}")

    # Replay the search from the preset codes and the comparator levels before each edge
    expected = dict(preset)
    for step, edge in enumerate(edges):
        trial = 1 << (steps - 1 - step)
        for channel in "iq":
            if level(signals, f"cmp{channel}", edge - 1e-9, supply):
                expected[channel] &= ~trial
            if trial > 1:
                expected[channel] |= trial >> 1
        for channel in "iq":
            found = code(signals, channel, edge + settle, supply)
            if found != expected[channel]:
                raise measure.MeasureError(f"code {channel.upper()} is {found:06b} after edge {step + 1}, "
                                           f"expected {expected[channel]:06b}")
    if ready[0] < edges[-1] or ready[0] > edges[-1] + settle:
        raise measure.MeasureError(f"READY rose {1e9 * (ready[0] - edges[-1]):.2f} ns after the last edge")
    return float(ready[0]), expected


def figures(folder, lo, tone, preset, supply, settle, window):
    signals = measure.read_wrdata(os.path.join(folder, "chip.txt"), SIGNALS)
    ready, codes = check_search(signals, preset, supply)
    start = ready + settle
    stop = start + window
    if stop > signals["time"][-1]:
        raise measure.MeasureError(f"READY at {1e9 * ready:.1f} ns leaves no {1e9 * window:.0f} ns window")
    emf = abs(measure.fit_tones(signals["time"], signals["vs"], [lo + tone], start, stop)[lo + tone])
    gain_i, gain_q, quadrature = measure.channel_gains(signals, tone, emf, start, stop)
    return {"gain_db": measure.weaker(gain_i, gain_q), "gain_i_db": gain_i, "gain_q_db": gain_q,
            "quadrature_deg": quadrature, "ready_ns": 1e9 * ready, "code_i": codes["i"], "code_q": codes["q"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lo", type=measure.finite_option, default=868e6, help="LO frequency in Hz")
    parser.add_argument("--tone", type=measure.finite_option, default=4e6, help="offset of the tone in Hz")
    parser.add_argument("--preset-i", type=lambda text: int(text, 2), default=0b100010)
    parser.add_argument("--preset-q", type=lambda text: int(text, 2), default=0b100010)
    parser.add_argument("--settle", type=measure.finite_option, default=80e-9, help="wait after READY in s")
    parser.add_argument("--window", type=measure.finite_option, default=200e-9, help="gain window in s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=measure.finite_option, default=os.environ.get("SIGNOFF_VDD", "1.2"))
    options = parser.parse_args(argv)

    print(f"post_chip: reading {options.folder}", file=sys.stderr)
    try:
        result = figures(options.folder, options.lo, options.tone, {"i": options.preset_i, "q": options.preset_q},
                         options.supply, options.settle, options.window)
    except measure.MeasureError as error:
        print(f"post_chip: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
