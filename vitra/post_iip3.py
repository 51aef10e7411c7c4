"""Out-of-band IIP3 from one level of two blockers"""

import argparse
import math
import os
import sys

from vitra import measure

SIGNALS = ["bbip", "bbin", "bbqp", "bbqn"]


def iip3_dbm(signals, blocker_dbm, blocker_emf, reference_emf, near, far, reference, start, stop):
    """Input-referred third-order intercept of the weaker channel, from the in-band gain at reference."""
    return weaker_channel(signals, blocker_dbm, blocker_emf, reference_emf, near, far, reference, start, stop)[0]


def weaker_channel(signals, blocker_dbm, blocker_emf, reference_emf, near, far, reference, start, stop):
    """Intercept, in-band gain in dB and input-referred product in dB of the channel with the lower intercept."""
    time = signals["time"]
    intermod = 2 * near - far
    if intermod <= 0:
        raise measure.MeasureError("the blockers put their product at a negative offset")
    channels = []
    tones = [intermod, reference, near, far]
    for positive, negative in (("bbip", "bbin"), ("bbqp", "bbqn")):
        fitted = measure.fit_tones(time, signals[positive] - signals[negative], tones, start, stop)
        gain = abs(fitted[reference]) / (reference_emf / 2)
        product = abs(fitted[intermod]) / gain
        ratio_db = measure.db(product / (blocker_emf / 2))
        channels.append((blocker_dbm - ratio_db / 2, measure.db(gain), ratio_db + blocker_dbm))
    lowest = measure.smallest((channel[0] for channel in channels), "iip3_dbm")
    return next(channel for channel in channels if channel[0] == lowest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocker-dbm", type=measure.finite_option,
                        default=os.environ.get("SIGNOFF_BLOCKER_DBM", "-30"))
    parser.add_argument("--near", type=measure.finite_option, default=12e6)
    parser.add_argument("--far", type=measure.finite_option, default=22e6)
    parser.add_argument("--reference", type=measure.finite_option, default=4e6)
    parser.add_argument("--reference-dbm", type=measure.finite_option, default=-60.0)
    parser.add_argument("--start", type=measure.finite_option, default=100e-9)
    parser.add_argument("--stop", type=measure.finite_option, default=600e-9)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)

    # Peak EMF of a tone of given available power from 50 ohm
    def emf(dbm):
        return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))

    print(f"post_iip3: reading {options.folder}", file=sys.stderr)
    try:
        signals = measure.read_wrdata(os.path.join(options.folder, "iip3.txt"), SIGNALS)
        value, gain_db, product_dbm = weaker_channel(
            signals, options.blocker_dbm, emf(options.blocker_dbm), emf(options.reference_dbm),
            options.near, options.far, options.reference, options.start, options.stop)
    except measure.MeasureError as error:
        print(f"post_iip3: {error}", file=sys.stderr)
        return 1
    print(f"blocker_dbm = {options.blocker_dbm:.2f}")
    print(f"gain_db = {gain_db:.2f}")
    print(f"product_dbm = {product_dbm:.2f}")
    print(f"iip3_dbm = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
