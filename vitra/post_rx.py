"""Receive-path figures from an rx bench run"""

import argparse
import os
import sys

from vitra import measure

SIGNALS = ["vs", "vp", "bbip", "bbin", "bbqp", "bbqn"]
LO_SIGNALS = ["lo1", "lo2", "lo3", "lo4"]


def figures(folder, lo, near, far, emf, start, stop, supply):
    """Gain, rejection and S11 from rx.txt, pulse width and overlap from lo.txt."""
    signals = measure.read_wrdata(os.path.join(folder, "rx.txt"), SIGNALS)

    # Gain of each channel at both tones, fitted together
    near_i, near_q, quadrature = measure.channel_gains(signals, near, emf, start, stop, others=[far])
    far_i, far_q, _ = measure.channel_gains(signals, far, emf, start, stop, others=[near])
    result = {
        "gain_db": measure.weaker(near_i, near_q),
        "gain_i_db": near_i,
        "gain_q_db": near_q,
        "quadrature_deg": quadrature,
        "gain_imbalance_db": abs(near_i - near_q),
        "phase_imbalance_deg": abs(abs(quadrature) - 90.0),
        "rejection_db": measure.weaker(near_i - far_i, near_q - far_q),
        "s11_db": measure.s11_db(signals, lo + near, start, stop,
                                 others=[lo + far, lo, lo - near, lo - far, 2 * lo, 3 * lo]),
    }

    # LO pulses at the switch gates
    # Both files come from one transient, so a cut or shifted lo.txt shows as another time axis.
    pulses = measure.read_wrdata(os.path.join(folder, "lo.txt"), LO_SIGNALS)
    time = pulses["time"]
    if time.shape != signals["time"].shape or not (time == signals["time"]).all():
        raise measure.MeasureError(f"lo.txt holds {time.size} points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns "
                                   f"and rx.txt {signals['time'].size} from {signals['time'][0] * 1e9:.3f} to "
                                   f"{signals['time'][-1] * 1e9:.3f} ns, so they are not one run")
    result["width_ps"] = 1e12 * measure.smallest(
        (measure.pulse_width(time, pulses[name], supply / 2, start, stop) for name in LO_SIGNALS), "width_ps")
    result["overlap_ps"] = 1e12 * measure.largest(
        (measure.overlap(time, pulses[LO_SIGNALS[index]], pulses[LO_SIGNALS[(index + 1) % 4]], 0.25, start, stop)
         for index in range(4)), "overlap_ps")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lo", type=measure.finite_option, required=True, help="LO frequency in Hz")
    parser.add_argument("--near", type=measure.finite_option, default=4e6, help="offset of the wanted tone in Hz")
    parser.add_argument("--far", type=measure.finite_option, default=50e6, help="offset of the out-of-band tone in Hz")
    parser.add_argument("--emf", type=measure.finite_option, default=2e-3, help="peak source EMF of each tone in V")
    parser.add_argument("--start", type=measure.finite_option, default=60e-9, help="start of the window in s")
    parser.add_argument("--stop", type=measure.finite_option, default=250e-9, help="end of the window in s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=measure.finite_option, default=os.environ.get("SIGNOFF_VDD", "1.2"))
    options = parser.parse_args(argv)

    print(f"post_rx: reading {options.folder}", file=sys.stderr)
    try:
        result = figures(options.folder, options.lo, options.near, options.far, options.emf,
                         options.start, options.stop, options.supply)
    except measure.MeasureError as error:
        print(f"post_rx: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
