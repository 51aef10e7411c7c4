"""S11 of the core960 bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from vitra import measure  # noqa: E402

FLO = 960e6
OFFSET = 4e6
START, STOP = 100e-9, 300e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"post_core960: reading {folder}", file=sys.stderr)
    try:
        signals = measure.read_wrdata(os.path.join(folder, "core.txt"), ["vs", "vp"])
        tone = FLO + OFFSET
        s11 = measure.s11_db(signals, tone, START, STOP,
                             others=[FLO, FLO - OFFSET, 2 * FLO, 3 * FLO])
    except measure.MeasureError as error:
        print(f"post_core960: {error}", file=sys.stderr)
        return 1
    print(f"s11_db = {s11:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
