"""Calibration time from enable on the model, fLO 433 MHz"""

import argparse
import math
import os
import sys

from vitra import lptv, measure
from vitra.offset import run_ngspice

LO = 433e6
OFFSET = 4e6
DIVIDE = 64
LO_START = 20e-9
LO_STOP = 60e-9
TIME_ON = 10e-9

# LO frequencies of the calibration time over the band, in MHz
BAND_MHZ = (433, 450, 475, 500, 501, 525, 544, 575, 600, 650, 700, 750, 800, 868, 915, 960)

# cal_div from reset with a rail-to-rail LO phase, DIVEN raised at 10 ns
DIVIDER = """\
Vitra calibration clock divider from reset, fLO {lo_mhz:.0f} MHz
.include {header}
.include {netlist}
.include {root}/spice/cal_div.spice

vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 0 40p 40p {half} {period})
rclk clk_src clk 100
vdiven diven_src 0 pwl(0 0 {on} 0 {on_edge} {{vdd}})
rdiven diven_src diven 1k
rdivsel 0 divsel 1k
xdiv vdd 0 clk diven divsel calclk cal_div
cload calclk 0 10f

.control
set num_threads=1
tran 50p {stop}
wrdata {folder}/calclk.txt v(calclk)
.endc
.end
"""

# Bias and baseband common mode from EN with FAST for 1.5 CALCLK periods, source behind 100 pF
# The LO is held throughout, so only the bias nodes move.
STARTUP = """\
Vitra bias start-up from enable with the LO held, fLO {lo_mhz:.0f} MHz
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}

* 50 ohm source behind 100 pF, pad capacitance and the ESD pair
vsource vs 0 0
rsource vs vx 50
csource vx vp 100p
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* EN, FAST and MUTE as vitra_cal drives them, the LO held
ven en_src 0 pwl(0 0 {on} 0 {on_edge} {{vdd}})
vfast fast_src 0 pwl(0 0 {on} 0 {on_edge} {{vdd}} {fast_off} {{vdd}} {fast_edge} 0)
ron en_src on 1k
rfast fast_src fast 1k
rmute en_src mute 1k
rpre 0 pre 1k
rpd 0 pd 1k
vhigh high 0 {{vdd}}
rdac5 high dac5 1k
rdac 0 daclow 1k

xbias vdd 0 pd on vbn irefi irefq bias
xcore vdd 0 vp 0 0 0 0 b1 b2 b3 b4 vbn on fast rx_core
xbufi vdd 0 b1 b3 bbip bbin sumip sumin vbn mute fast on pre bb_buffer
xbufq vdd 0 b2 b4 bbqp bbqn sumqp sumqn vbn mute fast on pre bb_buffer
xdaci vdd 0 daclow daclow daclow daclow daclow dac5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 daclow daclow daclow daclow daclow dac5 irefq sumqp sumqn on mute offset_dac
xcmpi vdd 0 bbip bbin 0 cmpi strongarm
xcmpq vdd 0 bbqp bbqn 0 cmpq strongarm

* next filter stage on every output
rloadip bbip vref 20k
rloadin bbin vref 20k
rloadqp bbqp vref 20k
rloadqn bbqn vref 20k
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p

.control
set num_threads=1
save vbn xbias.vr bbip bbin bbqp bbqn
tran 1n {stop}
wrdata {folder}/startup.txt v(vbn) v(xbias.vr) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2
.endc
.end
"""
STARTUP_SIGNALS = ["vbn", "vr", "cm_i", "cm_q"]
STARTUP_STOP = 1.5e-6
FINAL_WINDOW = 100e-9


def divider_timing(header, netlist, root, folder, vdd):
    """First CALCLK rising edge after DIVEN and the CALCLK period, from cal_div on transistors."""
    # Long enough for two rising edges at fLO/128 too, so a divider that picks the wrong tap is timed
    period = 1 / LO
    stop = TIME_ON + 1.75 * 128 * period
    deck = DIVIDER.format(lo_mhz=LO / 1e6, header=header, netlist=netlist, root=root,
                          half=f"{period / 2 - 40e-12:.6g}", period=f"{period:.6g}",
                          on=f"{TIME_ON:.6g}", on_edge=f"{TIME_ON + 100e-12:.6g}", stop=f"{stop:.6g}",
                          folder=folder)
    run_ngspice(deck, folder, "divider")
    signals = measure.read_wrdata(os.path.join(folder, "calclk.txt"), ["calclk"])
    rises = measure.crossings(signals["time"], signals["calclk"], vdd / 2, TIME_ON, signals["time"][-1], True)
    if rises.size < 2:
        raise measure.MeasureError(f"CALCLK rose {rises.size} times in {1e9 * stop:.0f} ns")
    return rises[0] - TIME_ON, rises[1] - rises[0]


def start_up(header, netlist, folder, calclk_period):
    """Slowest time constant of bias and baseband common mode from EN, from its 1% settling time."""
    deck = STARTUP.format(lo_mhz=LO / 1e6, header=header, netlist=netlist, on=f"{TIME_ON:.6g}",
                          on_edge=f"{TIME_ON + 100e-12:.6g}", fast_off=f"{TIME_ON + 1.5 * calclk_period:.6g}",
                          fast_edge=f"{TIME_ON + 1.5 * calclk_period + 100e-12:.6g}",
                          stop=f"{STARTUP_STOP:.6g}", folder=folder)
    run_ngspice(deck, folder, "startup")
    signals = measure.read_wrdata(os.path.join(folder, "startup.txt"), STARTUP_SIGNALS)
    time = signals["time"]
    constants = {}
    for name in STARTUP_SIGNALS:
        final, _ = measure.final_value(time, signals[name], STARTUP_STOP - 3 * FINAL_WINDOW, FINAL_WINDOW)
        settle = measure.settle_time(time, signals[name], TIME_ON, final, STARTUP_STOP - 3 * FINAL_WINDOW)
        constants[name] = settle / math.log(100)
    return constants


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args()

    try:
        bench = lptv.Bench("calibration", arguments.root)
        header, netlist, folder, root, vdd = bench.header, bench.netlist, bench.folder, bench.root, bench.vdd

        # Block runs: the divider, the bias start-up, the path frozen, the switch and the LO
        first_edge, period = divider_timing(header, netlist, root, folder, vdd)
        constants = start_up(header, netlist, folder, period)
        parameters = lptv.block_parameters(header, netlist, root, folder, LO, OFFSET, vdd)
        lo = lptv.lo_waveform(bench, LO, LO_STOP + 2e-9)
        lptv.lo_harmonics(parameters, lo["time"], lo["lo1"], LO, LO_START, LO_STOP)

        # Offset path at mid-scale and the step of bit 5, spread over binary weights
        offsets = parameters["offsets"]
        plusargs = lptv.model_plusargs(parameters, LO, OFFSET)
        plusargs.update({"tau_start_ns": 1e9 * measure.largest(constants.values(), "tau_start_ns"), "divsel": 0,
                         "i_search": offsets["mid_i"], "q_search": offsets["mid_q"]})
        for channel in ("i", "q"):
            lsb = (offsets[f"mid_{channel}"] - offsets[f"low_{channel}"]) / 32
            if abs(lsb) < 1e-4:
                raise measure.MeasureError(f"the {channel.upper()} DAC step is {1e3 * lsb:.3f} mV")
            for bit in range(6):
                plusargs[f"{channel}_weight{bit}"] = lsb * 2 ** bit

        # The model at 433 MHz, then over the band with the divider's delay kept
        program = os.path.join(root, "build", "model", "calibration.vvp")
        delay = first_edge - period / 2
        plusargs.update({"period_ns": 1e9 * period, "first_edge_ns": 1e9 * first_edge})
        figures = lptv.run_model(program, folder, "model", plusargs)
        need = ["time_ns", "ready_ns", "first_strobe_ns", "tau_tank_ns", "tau_buffer_ns", "code_i", "code_q"]
        values = dict(zip(need, lptv.need(figures, need, "the model")))
        band = []
        for mhz in BAND_MHZ:
            divide = DIVIDE if mhz <= 500 else 2 * DIVIDE
            band_period = divide / (mhz * 1e6)
            plusargs.update({"period_ns": 1e9 * band_period, "first_edge_ns": 1e9 * (band_period / 2 + delay),
                             "divsel": int(divide > DIVIDE)})
            found = lptv.run_model(program, folder, f"model_{mhz}", plusargs)
            band.append((mhz, lptv.need(found, ["time_ns"], "the model")[0]))
    except measure.MeasureError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    rows = [("calclk_period_ns", 1e9 * period), ("first_edge_ns", 1e9 * first_edge)]
    rows += [(f"tau_{name}_ns", 1e9 * value) for name, value in constants.items()]
    rows += [(name, values[name]) for name in need if name != "time_ns"]
    rows += [(f"time_{mhz}_ns", value) for mhz, value in band]
    rows += [("time_ns", values["time_ns"])]
    for name, value in rows:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
