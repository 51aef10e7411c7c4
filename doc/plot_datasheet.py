"""Makes the datasheet's plots from the runs of make datasheet and make fullcal"""

import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vitra import measure, post_fullcal  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MODEL = os.path.join(ROOT, "build", "model", "model915.vvp")
SIZE = (6.4, 3.6)
DPI = 110


def figures(path):
    """Every 'name = number' line of a log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return found


def run_folder(base, bench, corner="tt"):
    folder = os.path.join(base, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"{folder} is missing; run make datasheet")
    return folder


def model_curve(folder):
    """Gain and S11 of the model against the RF offset, with the plusargs its bench used."""
    with open(os.path.join(folder, "model.log")) as handle:
        command = handle.readline().split()
    plusargs = [word for word in command if word.startswith("+")]
    result = subprocess.run(["vvp", "-n", MODEL] + plusargs + ["+curve"], capture_output=True, text=True, check=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("curve ")]
    data = np.array(rows, dtype=float)
    return plusargs, data[:, 0], data[:, 1], data[:, 2]


def lo_of(plusargs):
    return float(next(word for word in plusargs if word.startswith("+f_lo=")).split("=")[1])


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_gain_and_s11(base):
    curves = {}
    for bench in ("calibration", "model915"):
        plusargs, offset, gain, s11 = model_curve(run_folder(base, bench))
        curves[lo_of(plusargs)] = (offset, gain, s11)
    rx433 = figures(os.path.join(run_folder(base, "rx433"), "post.log"))
    rx960 = figures(os.path.join(run_folder(base, "rx960"), "post.log"))
    model915 = figures(os.path.join(run_folder(base, "model915"), "command.log"))

    figure, axis = plt.subplots(figsize=SIZE)
    for lo, (offset, gain, _) in sorted(curves.items()):
        axis.plot(offset, gain, label=f"model, fLO {lo / 1e6:.0f} MHz")
    axis.plot([4, 50], [rx433["gain_db"], rx433["gain_db"] - rx433["rejection_db"]], "o",
              label="transistors, fLO 433 MHz")
    axis.plot([4], [model915["transistor_gain_db"]], "s", label="transistors, fLO 915 MHz")
    axis.set_xlabel("RF offset from fLO (MHz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "plot_gain.png")

    figure, axis = plt.subplots(figsize=SIZE)
    for lo, (offset, _, s11) in sorted(curves.items()):
        axis.plot(lo / 1e6 + offset, s11, label=f"model, fLO {lo / 1e6:.0f} MHz")
    points = [(437, rx433["s11_db"]), (919, model915["transistor_s11_db"]), (964, rx960["s11_db"])]
    axis.plot([point[0] for point in points], [point[1] for point in points], "o",
              label="transistors at fLO+4 MHz (433, 915, 960)")
    axis.axhline(-6, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("RF frequency (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "plot_s11.png")


def plot_startup(base):
    folder = run_folder(base, "startup")
    names = ["on", "mute", "vbn", "vr", "cm_i", "cm_q"]
    signals = measure.read_wrdata(os.path.join(folder, "startup.txt"), names)
    time = signals["time"] * 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("vbn", "VBN"), ("vr", "DAC reference"), ("cm_i", "I common mode"), ("cm_q", "Q common mode")):
        axis.plot(time, signals[name], label=label)
    axis.plot(time, signals["mute"], color="grey", linewidth=0.8, label="MUTE")
    axis.set_xlabel("Time (ns), EN at 10 ns")
    axis.set_ylabel("Voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, "plot_startup.png")


def plot_calibration(fullcal):
    paths = sorted(glob.glob(os.path.join(fullcal, "spec", "fullcal", "tt_sample_*", "fullcal.txt")))
    if not paths:
        raise SystemExit(f"no fullcal.txt under {fullcal}; run make fullcal")
    signals = measure.read_wrdata(paths[0], post_fullcal.SIGNALS)
    supply = 1.2
    time = signals["time"] * 1e9
    codes = {channel: sum((signals[f"{channel}{bit}"] > supply / 2).astype(int) << bit for bit in range(6))
             for channel in "iq"}
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(time, signals["calclk"], label="CALCLK", linewidth=0.8)
    axes[0].plot(time, signals["cmpen"] + 1.4, label="CMPEN", linewidth=0.8)
    axes[0].plot(time, signals["ready"] + 2.8, label="READY", linewidth=0.8)
    axes[0].set_yticks([])
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].step(time, codes["i"], where="post", label="I code")
    axes[1].step(time, codes["q"], where="post", label="Q code")
    axes[1].set_ylabel("Code")
    axes[1].legend(fontsize=7)
    axes[2].plot(time, 1e3 * (signals["bbip"] - signals["bbin"]), label="I output")
    axes[2].plot(time, 1e3 * (signals["bbqp"] - signals["bbqn"]), label="Q output")
    axes[2].set_ylim(-80, 80)
    axes[2].set_ylabel("Differential (mV)")
    axes[2].set_xlabel("Time (ns)")
    axes[2].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    save(figure, "plot_calibration.png")


def plot_residual(offset_base):
    figure, axis = plt.subplots(figsize=SIZE)
    markers = {"tt": "o", "slow": "s", "fast": "^"}
    for corner, marker in markers.items():
        logs = sorted(glob.glob(os.path.join(offset_base, "spec", "offset", f"{corner}_sample_*", "command.log")),
                      key=lambda path: int(re.search(r"sample_(\d+)", path).group(1)))
        if not logs:
            raise SystemExit(f"no offset samples at {corner} under {offset_base}; run make datasheet")
        samples = [figures(path) for path in logs]
        index = np.arange(1, len(samples) + 1)
        axis.plot(index, [max(abs(s["before_i_mv"]), abs(s["before_q_mv"])) for s in samples], marker,
                  fillstyle="none", color="grey", label=f"before trim, {corner}")
        axis.plot(index, [s["residual_transistor_mv"] for s in samples], marker, label=f"after release, {corner}")
    axis.axhline(8, color="red", linestyle="--", linewidth=1)
    axis.set_yscale("log")
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("Larger channel offset (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "plot_residual.png")


def plot_calibration_time(base):
    found = figures(os.path.join(run_folder(base, "calibration"), "command.log"))
    band = sorted((int(name.split("_")[1]), value) for name, value in found.items()
                  if re.fullmatch(r"time_\d+_ns", name))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([mhz for mhz, _ in band], [value / 1e3 for _, value in band], "o-")
    axis.axhline(2, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("fLO (MHz)")
    axis.set_ylabel("EN to codes final, gain within 1 dB (us)")
    axis.grid(True, alpha=0.3)
    save(figure, "plot_calibration_time.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "datasheet"))
    parser.add_argument("--offset", default=os.path.join(ROOT, "build", "datasheet_offset"))
    parser.add_argument("--fullcal", default=os.path.join(ROOT, "build", "fullcal"))
    options = parser.parse_args()
    plot_gain_and_s11(options.runs)
    plot_startup(options.runs)
    plot_calibration_time(options.runs)
    plot_residual(options.offset)
    plot_calibration(options.fullcal)


if __name__ == "__main__":
    main()
