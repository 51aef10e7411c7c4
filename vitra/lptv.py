"""Block runs that parameterise the real-number model of the receive path"""

import math
import os
import subprocess
import sys

import numpy as np

from vitra import measure
from vitra.offset import need, parse_figures, run_ngspice

PATHS = 4
SOURCE_OHMS = 50.0

# The receive path at rest with the LO gates held by parameters, as the loops bench holds them.
# RFIN has the pad and the ESD pair but no source, so the model adds the 50 ohm itself.
# The B nodes get 1 Gohm to ground because with every switch off nothing else sets them.
FROZEN = """\
{title}
.include {header}
.include {netlist}
.include {core}
.param lo1=0 lo2=0 lo3=0 lo4=0 dac5=1

* supply and the filter stage's reference
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}

* pad capacitance and the ESD pair, the source is the model's
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* LO gates held by the driver's on-resistance
vlo1 lo1_src 0 {{lo1*vdd}}
vlo2 lo2_src 0 {{lo2*vdd}}
vlo3 lo3_src 0 {{lo3*vdd}}
vlo4 lo4_src 0 {{lo4*vdd}}
rlo1 lo1_src lo1 100
rlo2 lo2_src lo2 100
rlo3 lo3_src lo3 100
rlo4 lo4_src lo4 100

* enabled and settled after READY, codes at mid-scale
vhigh high 0 {{vdd}}
ron high on 1k
rpd 0 pd 1k
rfast 0 fast 1k
rmute 0 mute 1k
rpre 0 pre 1k
vdac5 dac5_src 0 {{dac5*vdd}}
rdac5 dac5_src dac5 1k
rdac 0 daclow 1k

xbias vdd 0 pd on vbn irefi irefq bias
xcore vdd 0 vp lo1 lo2 lo3 lo4 b1 b2 b3 b4 vbn on fast out rx_core_out
xbufi vdd 0 b1 b3 bbip bbin sumip sumin vbn mute fast on pre bb_buffer
xbufq vdd 0 b2 b4 bbqp bbqn sumqp sumqn vbn mute fast on pre bb_buffer
xdaci vdd 0 daclow daclow daclow daclow daclow dac5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 daclow daclow daclow daclow daclow dac5 irefq sumqp sumqn on mute offset_dac
xcmpi vdd 0 bbip bbin 0 cmpi strongarm
xcmpq vdd 0 bbqp bbqn 0 cmpq strongarm
rb1 b1 0 1g
rb2 b2 0 1g
rb3 b3 0 1g
rb4 b4 0 1g

* next filter stage on every output
rloadip bbip vref 20k
rloadin bbin vref 20k
rloadqp bbqp vref 20k
rloadqn bbqn vref 20k
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p
"""

# Harmonics of fLO that the four paths couple to the baseband, and the conductance's Fourier orders
HARMONICS = (1, -3, 5, -7, 9, -11)
FOURIER = 22


def harmonic_frequency(lo, offset, harmonic):
    """Physical frequency of harmonic n at n fLO + offset; a negative n is read at its conjugate."""
    return abs(harmonic * lo + offset)


def frozen_analyses(lo, offset, folder, low="0.5meg", high="300meg"):
    """Control section: operating point, the two-port at each harmonic, the baseband sweep, bit 5 off."""
    lines = ["* test currents: into RFIN, into OUT, and apart into B1 and B3",
             "irf 0 vp dc 0 ac 0", "iout 0 out dc 0 ac 0", "ib1 0 b1 dc 0 ac 0", "ib3 b3 0 dc 0 ac 0", "",
             ".control", "set num_threads=1", "op",
             "let vbn = v(vbn)", "let mid_i = v(bbip) - v(bbin)", "let mid_q = v(bbqp) - v(bbqn)",
             'echo "vbn = $&vbn"', 'echo "mid_i = $&mid_i"', 'echo "mid_q = $&mid_q"']
    for index, harmonic in enumerate(HARMONICS):
        frequency = harmonic_frequency(lo, offset, harmonic)
        for port, source in ((1, "irf"), (2, "iout")):
            other = "iout" if source == "irf" else "irf"
            lines += ["", f"* harmonic {harmonic}, port {port} driven",
                      f"alter {source} ac = 1", f"alter {other} ac = 0",
                      f"ac lin 1 {frequency:.6g} {frequency:.6g}"]
            for node, row in (("vp", 1), ("out", 2)):
                for part in ("real", "imag"):
                    name = f"z{row}{port}_{index}_{part[:2]}"
                    lines += [f"let {name} = {part}(v({node}))", f'echo "{name} = $&{name}"']
            lines.append("destroy $curplot")
    lines += ["", "* baseband load of a path and the buffer's transfer, both channels' nodes driven apart",
              "alter irf ac = 0", "alter iout ac = 0", "alter ib1 ac = 1", "alter ib3 ac = 1",
              f"ac dec 20 {low} {high}",
              "let bnode = 2/(v(b1) - v(b3))", "let buffer = (v(bbip) - v(bbin))/(v(b1) - v(b3))",
              f"wrdata {folder}/bnode.txt bnode", f"wrdata {folder}/buffer.txt buffer", "destroy $curplot",
              "", "* DAC bit 5 cleared, for the offset path's step",
              "alterparam dac5 = 0", "reset", "op",
              "let low_i = v(bbip) - v(bbin)", "let low_q = v(bbqp) - v(bbqn)",
              'echo "low_i = $&low_i"', 'echo "low_q = $&low_q"', ".endc", ".end", ""]
    return "\n".join(lines)


# One switch's conductance against its gate, with RFIN and B1 held by sources
SWITCH = """\
{title}
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
ron high on 1k
rpd 0 pd 1k
rfast 0 fast 1k
vlo1 lo1 0 0
xbias vdd 0 pd on vbn irefi irefq bias
xcore vdd 0 vp lo1 0 0 0 b1 b2 b3 b4 vbn on fast rx_core
vrf vp 0 0
vb1 b1 0 {probe}
rb2 b2 0 1g
rb3 b3 0 1g
rb4 b4 0 1g

.control
set num_threads=1
dc vlo1 {bottom} {top} {step}
let conductance = -i(vb1)/{probe}
wrdata {folder}/switch.txt conductance
.endc
.end
"""

# The whole receive path after READY with one tone at fLO+4 MHz, and the LO at the switch gates
RECEIVE = """\
{title}
.include {header}
.include {netlist}
.include {root}/spice/rx_frontend.spice
.param flo={flo} emf1={emf} offset1={offset} emf2=0 offset2=50e6 emf3=0 offset3=1e6
.include {root}/benches/rx_body.sp

.control
set num_threads=1
save vs vp bbip bbin bbqp bbqn xfront.lo1
tran 100p {stop}
wrdata {folder}/rx.txt v(vs) v(vp) v(bbip) v(bbin) v(bbqp) v(bbqn)
wrdata {folder}/lo1.txt v(xfront.lo1)
.endc
.end
"""


class Bench:
    """What signoff hands a command bench: the model header, the netlist, the run folder and the corner."""

    def __init__(self, name, root):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            vdd = os.environ["SIGNOFF_VDD"]
            temperature = os.environ["SIGNOFF_TEMP"]
        except KeyError as error:
            raise measure.MeasureError(f"{error} is not set; {name} runs under signoff") from error
        self.vdd = measure.finite_number(vdd, f"{name}: SIGNOFF_VDD")
        self.kelvin = measure.finite_number(temperature, f"{name}: SIGNOFF_TEMP") + 273.15
        self.root = os.path.abspath(root)


def lo_waveform(bench, lo, stop):
    """Run the whole receive path at rest for stop seconds and return LO1 at the switch gate."""
    deck = RECEIVE.format(title=f"Vitra LO at the switch gates, fLO {lo / 1e6:.0f} MHz", header=bench.header,
                          netlist=bench.netlist, root=bench.root, flo=f"{lo:.6g}", emf="0", offset="4e6",
                          stop=f"{stop:.6g}", folder=bench.folder)
    run_ngspice(deck, bench.folder, "lo")
    return measure.read_wrdata(os.path.join(bench.folder, "lo1.txt"), ["lo1"])


def core_with_output(netlist, path):
    """Copy rx_core from the netlist with its internal node OUT as one more port."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {netlist}: {error}") from error
    lines = text.replace("\n+", " ").splitlines()
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt rx_core ")]
    if len(start) != 1:
        raise measure.MeasureError(f"{netlist} holds {len(start)} subcircuits rx_core")
    stop = next((index for index in range(start[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if stop is None:
        raise measure.MeasureError(f"rx_core in {netlist} has no .ends")
    body = lines[start[0] + 1:stop]
    if not any(" out " in f" {line.lower()} " for line in body):
        raise measure.MeasureError(f"rx_core in {netlist} has no node OUT")
    ports = lines[start[0]].split()[2:]
    with open(path, "w") as handle:
        handle.write("* rx_core with OUT brought out, copied from the run's netlist\n")
        handle.write(".subckt rx_core_out " + " ".join(ports) + " out\n")
        handle.write("\n".join(body) + "\n.ends rx_core_out\n")
    return path


def read_complex(path):
    """Read a wrdata file of one complex vector: frequency, real and imaginary parts a line."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise measure.MeasureError(f"{path} holds {len(rows)} lines")
    frequency, value = [], []
    for number, fields in enumerate(rows, 1):
        if len(fields) != 3:
            raise measure.MeasureError(f"{path} line {number} has {len(fields)} fields, expected 3")
        numbers = [measure.finite_number(field, f"{path} line {number}") for field in fields]
        frequency.append(numbers[0])
        value.append(complex(numbers[1], numbers[2]))
    frequency = np.array(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path} is not in rising frequency")
    return frequency, np.array(value)


def read_real(path, columns=2):
    """Read a wrdata file of one real vector against its scale."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise measure.MeasureError(f"{path} holds {len(rows)} lines")
    data = []
    for number, fields in enumerate(rows, 1):
        if len(fields) != columns:
            raise measure.MeasureError(f"{path} line {number} has {len(fields)} fields, expected {columns}")
        data.append([measure.finite_number(field, f"{path} line {number}") for field in fields])
    data = np.array(data)
    return data[:, 0], data[:, 1]


def at_frequency(frequency, value, wanted):
    """Interpolate a complex response at one frequency on a log axis."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise measure.MeasureError(f"{wanted:.4g} Hz lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    axis = np.log(frequency)
    return complex(np.interp(math.log(wanted), axis, value.real), np.interp(math.log(wanted), axis, value.imag))


def two_port(figures):
    """Admittance matrices of the Gm stage with every path off, one a harmonic, from its impedances."""
    matrices = []
    for index, harmonic in enumerate(HARMONICS):
        names = [f"z{row}{port}_{index}_{part}" for row, port in ((1, 1), (1, 2), (2, 1), (2, 2))
                 for part in ("re", "im")]
        values = need(figures, names, "frozen")
        z11, z12, z21, z22 = (complex(values[entry], values[entry + 1]) for entry in range(0, 8, 2))
        impedance = np.array([[z11, z12], [z21, z22]])
        if abs(np.linalg.det(impedance)) == 0:
            raise measure.MeasureError(f"the two-port's impedance matrix at harmonic {harmonic} is singular")
        admittance = np.linalg.inv(impedance)
        matrices.append(admittance if harmonic > 0 else np.conj(admittance))
    return matrices


def conductance_harmonics(time, gate, table_gate, table_conductance, period, start, stop, orders=FOURIER):
    """Fourier coefficients of one switch's conductance over whole LO periods, and its peak."""
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise measure.MeasureError("the LO window holds no whole period")
    stop = start + periods * period
    if time[0] > start or time[-1] < stop:
        raise measure.MeasureError("the LO waveform does not cover its window")
    if np.any(np.diff(table_gate) <= 0):
        raise measure.MeasureError("the switch sweep is not in rising gate voltage")
    samples = np.linspace(start, stop, periods * 400, endpoint=False)
    gate = np.interp(samples, time, gate)
    if gate.max() > table_gate[-1] or gate.min() < table_gate[0]:
        raise measure.MeasureError(f"the LO swings from {gate.min():.3f} to {gate.max():.3f} V, "
                                   f"beyond the sweep of {table_gate[0]:.3f} to {table_gate[-1]:.3f} V")
    conductance = np.interp(gate, table_gate, table_conductance)
    phase = 2j * math.pi * samples / period
    coefficients = [complex(np.mean(conductance * np.exp(-order * phase))) for order in range(orders + 1)]
    return coefficients, float(conductance.max())


def fit_buffer(frequency, response, low, high):
    """Gain, coupling corner and two real poles of the buffer, fitted between low and high.

    H(s) = a s / ((s + wh)(1 + s/w1)(1 + s/w2)), so s/H is a cubic in s with real coefficients.
    """
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError("too few points to fit the buffer's response")
    frequency = frequency[inside]
    response = response[inside]

    # Fit s/H = b0 + b1 s + b2 s^2 + b3 s^3 by least squares, each point weighted alike
    # s is scaled to 10 MHz to keep the matrix well conditioned.
    scale = 2 * math.pi * 10e6
    s = 2j * math.pi * frequency / scale
    target = s / response
    matrix = np.vstack([np.ones_like(s), s, s * s, s * s * s]).T
    weights = 1 / np.abs(target)
    matrix = matrix * weights[:, None]
    target = target * weights
    stacked = np.vstack([matrix.real, matrix.imag])
    (b0, b1, b2, b3), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    roots = np.roots([b3, b2, b1, b0])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise measure.MeasureError(f"the buffer's response gave no three real poles: roots {roots}")
    corner, pole1, pole2 = sorted(-roots.real)
    gain = corner / b0
    corner, pole1, pole2 = corner * scale, pole1 * scale, pole2 * scale
    return gain, corner / (2 * math.pi), pole1 / (2 * math.pi), pole2 / (2 * math.pi)


def buffer_response(gain, corner, pole1, pole2, frequency):
    """The fitted buffer at one frequency."""
    ratio = 1j * frequency / corner
    return gain * ratio / (1 + ratio) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def run_model(program, folder, name, plusargs):
    """Run the compiled real-number model and return the figures it printed."""
    if not os.path.isfile(program):
        raise measure.MeasureError(f"{program} is missing; run make model")
    arguments = ["vvp", "-n", program] + [f"+{key}={value:.9g}" for key, value in plusargs.items()]
    print(f"running the model ({name})", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise measure.MeasureError(f"the model did not run: {error}") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + output)
    if result.returncode != 0 or "FATAL" in output or "error" in output.lower():
        raise measure.MeasureError(f"the model failed: {output.strip()[-400:]}")
    return parse_figures(result.stdout, name)


def block_parameters(header, netlist, root, folder, lo, offset, vdd):
    """Run the frozen path and the switch sweep; return the model's parameters but the LO's."""
    title = f"Vitra receive path with every path off, fLO {lo / 1e6:.0f} MHz"
    core = core_with_output(netlist, os.path.join(folder, "rx_core_out.spice"))
    deck = FROZEN.format(title=title, header=header, netlist=netlist, core=core) + \
        frozen_analyses(lo, offset, folder)
    figures = run_ngspice(deck, folder, "frozen")
    admittance = two_port(figures)
    (vbn,) = need(figures, ["vbn"], "frozen")
    if vbn < 0.2:
        raise measure.MeasureError(f"VBN is {vbn:.3f} V: the bias did not start in the operating point")

    frequency, bnode = read_complex(os.path.join(folder, "bnode.txt"))
    frequency_buffer, buffer = read_complex(os.path.join(folder, "buffer.txt"))
    if frequency.shape != frequency_buffer.shape or np.any(frequency != frequency_buffer):
        raise measure.MeasureError("bnode.txt and buffer.txt are not one sweep")
    node = at_frequency(frequency, bnode, offset)
    gain, corner, pole1, pole2 = fit_buffer(frequency, buffer, 0.5e6, 150e6)
    fitted = buffer_response(gain, corner, pole1, pole2, offset)
    measured = at_frequency(frequency, buffer, offset)
    if abs(measure.db(abs(fitted) / abs(measured))) > 0.2:
        raise measure.MeasureError(f"the two-pole fit misses the buffer's gain at {offset / 1e6:.0f} MHz by "
                                   f"{measure.db(abs(fitted) / abs(measured)):.2f} dB")

    deck = SWITCH.format(title="Vitra switch conductance against its gate", header=header, netlist=netlist,
                         probe="1e-4", step="0.005", bottom="-0.2", top=f"{vdd + 0.2:.4f}",
                         folder=folder)
    run_ngspice(deck, folder, "switch")
    table_gate, table_conductance = read_real(os.path.join(folder, "switch.txt"))
    if table_gate[0] > -0.19 or table_gate[-1] < vdd + 0.19 or np.any(table_conductance < -1e-9):
        raise measure.MeasureError("the switch sweep is short or gives a negative conductance")

    offsets = dict(zip(("mid_i", "mid_q", "low_i", "low_q"),
                       need(figures, ["mid_i", "mid_q", "low_i", "low_q"], "frozen")))
    return {
        "offsets": offsets,
        "admittance": admittance,
        "bnode": node,
        "buffer_gain": gain,
        "buffer_corner": corner,
        "buffer_pole1": pole1,
        "buffer_pole2": pole2,
        "table": (table_gate, np.maximum(table_conductance, 0.0)),
    }


def lo_harmonics(parameters, time, gate, lo, start, stop):
    """Add the switch conductance's Fourier coefficients from the running LO to the parameters."""
    table_gate, table_conductance = parameters["table"]
    coefficients, peak = conductance_harmonics(time, gate, table_gate, table_conductance, 1 / lo, start, stop)
    parameters["fourier"] = coefficients
    parameters["g0"] = coefficients[0].real
    parameters["g1"] = abs(coefficients[1])
    parameters["width_ps"] = 1e12 * coefficients[0].real / (peak * lo)
    return parameters


def model_plusargs(parameters, lo, offset):
    """Plusargs of the receive-path model."""
    plusargs = {"f_lo": lo, "f_offset": offset, "r_source": SOURCE_OHMS,
                "yb_re": parameters["bnode"].real, "yb_im": parameters["bnode"].imag,
                "buffer_gain": parameters["buffer_gain"], "buffer_corner": parameters["buffer_corner"],
                "buffer_pole1": parameters["buffer_pole1"], "buffer_pole2": parameters["buffer_pole2"]}
    for order, value in enumerate(parameters["fourier"]):
        plusargs[f"g{order}_re"] = value.real
        plusargs[f"g{order}_im"] = value.imag
    for index, admittance in enumerate(parameters["admittance"]):
        for row in range(2):
            for column in range(2):
                plusargs[f"y{row + 1}{column + 1}_{index}_re"] = admittance[row, column].real
                plusargs[f"y{row + 1}{column + 1}_{index}_im"] = admittance[row, column].imag
    return plusargs
