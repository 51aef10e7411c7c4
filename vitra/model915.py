"""Receive-path model against the transistors at fLO 915 MHz"""

import argparse
import os
import sys

from vitra import lptv, measure
from vitra.offset import run_ngspice

LO = 915e6
OFFSET = 4e6
EMF = 2e-3
START = 60e-9
STOP = 250e-9


def transistor_run(header, netlist, root, folder):
    """Run the whole receive path with one tone; return its weaker gain and the LO waveform."""
    deck = lptv.RECEIVE.format(title="Vitra receive path, -50 dBm tone at +4 MHz, fLO 915 MHz",
                               header=header, netlist=netlist, root=root, flo=f"{LO:.6g}",
                               emf=f"{EMF:.6g}", offset=f"{OFFSET:.6g}", stop=f"{STOP + 10e-9:.6g}",
                               folder=folder)
    run_ngspice(deck, folder, "receive")
    signals = measure.read_wrdata(os.path.join(folder, "rx.txt"), ["vs", "vp", "bbip", "bbin", "bbqp", "bbqn"])
    gain_i, gain_q, _ = measure.channel_gains(signals, OFFSET, EMF, START, STOP)
    s11 = measure.s11_db(signals, LO + OFFSET, START, STOP, others=[LO, LO - OFFSET, 2 * LO, 3 * LO])
    lo = measure.read_wrdata(os.path.join(folder, "lo1.txt"), ["lo1"])
    return measure.weaker(gain_i, gain_q), s11, lo


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args()

    try:
        bench = lptv.Bench("model915", arguments.root)
        header, netlist, folder, root = bench.header, bench.netlist, bench.folder, bench.root

        # Block runs: the path with every switch off, the switch's conductance, the whole path
        parameters = lptv.block_parameters(header, netlist, root, folder, LO, OFFSET, bench.vdd)
        transistor_db, transistor_s11, lo = transistor_run(header, netlist, root, folder)
        lptv.lo_harmonics(parameters, lo["time"], lo["lo1"], LO, START, STOP)

        # The model at the same corner
        program = os.path.join(root, "build", "model", "model915.vvp")
        figures = lptv.run_model(program, folder, "model", lptv.model_plusargs(parameters, LO, OFFSET))
        (model_db,) = lptv.need(figures, ["model_gain_db"], "the model")
    except measure.MeasureError as error:
        print(f"model915: {error}", file=sys.stderr)
        return 1

    admittance = parameters["admittance"]
    rows = [("gm_ms", 1e3 * admittance[0][1, 0].real),
            ("switch_g0_ms", 1e3 * parameters["g0"]),
            ("switch_g1_ms", 1e3 * parameters["g1"]),
            ("width_ps", parameters["width_ps"]),
            ("buffer_gain_db", measure.db(abs(parameters["buffer_gain"]))),
            ("buffer_corner_mhz", parameters["buffer_corner"] / 1e6),
            ("buffer_pole1_mhz", parameters["buffer_pole1"] / 1e6),
            ("buffer_pole2_mhz", parameters["buffer_pole2"] / 1e6)]
    rows += [(name, figures[name]) for name in ("r_series_ohm", "r_parallel_ohm", "c_parallel_pf", "l_parallel_nh",
                                                 "tau_tank_ns", "input_ratio") if name in figures]
    rows += [("transistor_s11_db", transistor_s11),
             ("model_gain_db", model_db), ("transistor_gain_db", transistor_db),
             ("error_db", abs(model_db - transistor_db))]
    for name, value in rows:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
