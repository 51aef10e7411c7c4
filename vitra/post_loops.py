"""Phase margins from the step responses of a loops bench run"""

import argparse
import os
import sys

from vitra import measure

SIGNALS = ["rfin", "dm_i", "cm_q"]
# The Gm step moves the B nodes too, so the buffer's differential step waits 200 ns after it
STEPS = {"rfin": (20e-9, 220e-9), "dm_i": (220e-9, 420e-9), "cm_q": (420e-9, 520e-9)}


def margins(path):
    """Phase margin of each loop from the decay of its step response's ring, as a second-order equivalent."""
    signals = measure.read_wrdata(path, SIGNALS)
    time = signals["time"]
    result = {}
    for name in SIGNALS:
        peaks = measure.half_cycle_peaks(time, signals[name], *STEPS[name])
        result[name] = measure.phase_margin_from_damping(measure.damping_from_peaks(peaks))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)

    print(f"post_loops: reading {options.folder}", file=sys.stderr)
    try:
        off = margins(os.path.join(options.folder, "loops_off.txt"))
        on = margins(os.path.join(options.folder, "loops_on.txt"))
        precharge = margins(os.path.join(options.folder, "loops_pre.txt"))
        result = {
            "lna_off_pm_deg": off["rfin"],
            "lna_on_pm_deg": on["rfin"],
            "lna_pm_deg": measure.smallest((off["rfin"], on["rfin"]), "lna_pm_deg"),
            "buffer_dm_pre_pm_deg": precharge["dm_i"],
            "buffer_cm_pre_pm_deg": precharge["cm_q"],
            "buffer_dm_pm_deg": measure.smallest((off["dm_i"], on["dm_i"], precharge["dm_i"]), "buffer_dm_pm_deg"),
            "buffer_cm_pm_deg": measure.smallest((off["cm_q"], on["cm_q"], precharge["cm_q"]), "buffer_cm_pm_deg"),
        }
    except measure.MeasureError as error:
        print(f"post_loops: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
