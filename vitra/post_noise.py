"""Noise figure estimate from frozen-phase .noise runs"""

import argparse
import math
import os
import sys

import numpy as np

from vitra import measure

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_figure_db(densities, kelvin, source_ohms=50.0):
    """DSB noise figure from the input-referred densities of the frozen phases.

    The densities include the source resistor's own noise at the circuit temperature, which is
    taken out before the added noise is referred to the source at 290 K.
    """
    densities = np.asarray(densities, dtype=float)
    if densities.size != 4 or not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise measure.MeasureError(f"expected four positive densities, got {densities.tolist()}")
    source = 4 * BOLTZMANN * kelvin * source_ohms
    added = np.mean(densities ** 2) - source
    if added < 0:
        raise measure.MeasureError("the input-referred noise is below the source's own")
    return 10 * math.log10(1 + added / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms))


def read_densities(folder, frequency, phases=4):
    """Input-referred density at the one frequency of each phase's .noise run."""
    densities = []
    for phase in range(1, phases + 1):
        path = os.path.join(folder, f"noise_phase{phase}.txt")
        try:
            with open(path) as handle:
                rows = [line.split() for line in handle if line.strip()]
            if len(rows) != 1 or len(rows[0]) != 2:
                raise measure.MeasureError(f"{path} holds {len(rows)} lines, expected one line of frequency and density")
            found, density = float(rows[0][0]), float(rows[0][1])
        except (OSError, ValueError) as error:
            raise measure.MeasureError(f"cannot read {path}: {error}") from error
        if not abs(found - frequency) <= 1e-6 * frequency:
            raise measure.MeasureError(f"{path} is at {found:.6g} Hz, expected {frequency:.6g} Hz")
        densities.append(density)
    return densities


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=float, default=4e6, help="baseband frequency of the .noise runs in Hz")
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    options = parser.parse_args(argv)

    print(f"post_noise: reading {options.folder}", file=sys.stderr)
    try:
        value = noise_figure_db(read_densities(options.folder, options.frequency), options.temp + 273.15)
    except measure.MeasureError as error:
        print(f"post_noise: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
