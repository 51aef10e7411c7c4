"""Noise figure estimate from frozen-phase .noise runs, referred through the running gain"""

import argparse
import math
import os
import sys

import numpy as np

from vitra import lptv, measure
from vitra.offset import run_ngspice

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
LO = 915e6
OFFSET = 4e6
LO_START = 20e-9
LO_STOP = 40e-9

# The receive path with one path frozen on at a time, as the loops bench holds it
# .noise gives the output density of each phase at the baseband frequency.
FROZEN_NOISE = """\
Vitra output noise with the switches frozen per phase
.include {header}
.include {netlist}
.param lo1=0 lo2=0 lo3=0 lo4=0 pre=0 mute=0 dstep=0 tstep=1
.include {root}/benches/frozen_body.sp

.control
set num_threads=1
{phases}
.endc
.end
"""

PHASE = """\
* path {phase} frozen on, {channel} channel
alterparam lo{phase}=1
reset
noise v({positive},{negative}) vsource lin 1 {frequency} {frequency}
wrdata {folder}/noise_phase{phase}.txt onoise_spectrum
destroy $curplot
alterparam lo{phase}=0
"""


def noise_figure_db(densities, kelvin, source_ohms=50.0):
    """DSB noise figure from input-referred source-EMF densities of the four phases.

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
    """Output density at the one frequency of each phase's .noise run."""
    densities = []
    for phase in range(1, phases + 1):
        path = os.path.join(folder, f"noise_phase{phase}.txt")
        try:
            with open(path) as handle:
                rows = [line.split() for line in handle if line.strip()]
        except OSError as error:
            raise measure.MeasureError(f"cannot read {path}: {error}") from error
        if len(rows) != 1 or len(rows[0]) != 2:
            raise measure.MeasureError(f"{path} holds {len(rows)} lines, expected one line of frequency and density")
        found = measure.finite_number(rows[0][0], f"{path} frequency")
        density = measure.finite_number(rows[0][1], f"{path} density")
        if not abs(found - frequency) <= 1e-6 * frequency:
            raise measure.MeasureError(f"{path} is at {found:.6g} Hz, expected {frequency:.6g} Hz")
        densities.append(density)
    return densities


def referred(output_densities, gain_db):
    """Source-EMF densities of the output noise, through the running gain over both sidebands.

    The gain is the differential output over half the EMF, so the EMF sees half of it. Both
    sidebands of the LO fold onto one baseband frequency, each with that gain.
    """
    emf_gain = 10 ** (gain_db / 20) / 2
    return [density / (emf_gain * math.sqrt(2)) for density in output_densities]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args()

    try:
        bench = lptv.Bench("noise", arguments.root)
        header, netlist, folder, root = bench.header, bench.netlist, bench.folder, bench.root

        # Output noise of each frozen phase
        phases = "\n".join(PHASE.format(phase=phase, channel=channel, positive=positive, negative=negative,
                                        frequency=f"{OFFSET:.6g}", folder=folder)
                           for phase, channel, positive, negative in ((1, "I", "bbip", "bbin"), (3, "I", "bbip", "bbin"),
                                                                      (2, "Q", "bbqp", "bbqn"), (4, "Q", "bbqp", "bbqn")))
        run_ngspice(FROZEN_NOISE.format(header=header, netlist=netlist, root=root, phases=phases), folder, "noise")
        output = read_densities(folder, OFFSET)

        # Running conversion gain from the model, whose block runs are those of model915
        parameters = lptv.block_parameters(header, netlist, root, folder, LO, OFFSET, bench.vdd)
        lo = lptv.lo_waveform(bench, LO, LO_STOP + 2e-9)
        lptv.lo_harmonics(parameters, lo["time"], lo["lo1"], LO, LO_START, LO_STOP)
        program = os.path.join(root, "build", "model", "model915.vvp")
        figures = lptv.run_model(program, folder, "model", lptv.model_plusargs(parameters, LO, OFFSET))
        (gain_db,) = lptv.need(figures, ["model_gain_db"], "the model")
        value = noise_figure_db(referred(output, gain_db), bench.kelvin)
    except measure.MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"output_nv = {1e9 * math.sqrt(np.mean(np.square(output))):.4f}")
    print(f"running_gain_db = {gain_db:.4f}")
    print(f"nf_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
