"""Offset before and after calibration of one mismatch sample"""

import argparse
import os
import re
import subprocess
import sys

from vitra.measure import MeasureError, finite_number, largest, smallest

CHANNELS = ("i", "q")
BITS = range(6)
MID_SCALE = 32
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice words that void a run even when it exits with 0
FAILURES = ("error", "failed", "too small", "singular", "no convergence", "aborted")

# The receive path with the LO held, as vitra_rx builds it less cal_div, at rest.
# Every state of a sample runs in one netlist, so every state sees the same mismatch draw.
PATH = """\
.include {header}
.include {netlist}
.include {root}/spice/rx_frontend.spice
.param mute=1 {code_params}

* supply and the filter stage's reference
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}

* 50 ohm source at rest, pad capacitance and the ESD pair
vsource vs 0 0
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* 2fLO clock at rest through 100 ohm
vck2p ck2p_src 0 0
vck2n ck2n_src 0 {{vdd}}
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* enabled, FAST open, LO held by HOLD, MUTE and the codes set by parameters
vhigh high 0 {{vdd}}
ron high on 1k
rpd 0 pd 1k
rfast 0 fast 1k
rloen 0 loen 1k
rcmpen 0 cmpen 1k
vmute mute_src 0 {{mute*vdd}}
rmute mute_src mute 1k
{code_sources}

xfront vdd 0 vp ck2p ck2n on pd fast mute loen bbip bbin bbqp bbqn
+ sumip sumin sumqp sumqn irefi irefq loi cmpen rx_frontend
xdaci vdd 0 i0 i1 i2 i3 i4 i5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 q0 q1 q2 q3 q4 q5 irefq sumqp sumqn on mute offset_dac
xcmpi vdd 0 bbip bbin cmpen cmpi strongarm
xcmpq vdd 0 bbqp bbqn cmpen cmpq strongarm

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

# Both comparators of the sample, fed as comparator.sp feeds one, at the path's output common mode
COMPARATORS = """\
Vitra comparator offsets of one mismatch sample
.include {header}
.include {netlist}
.param vosi=0 vosq=0 vcmi={vcmi} vcmq={vcmq}

vdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 2n 100p 100p 20n 40n)
vpi psi 0 {{vcmi + vosi*0.5e-3}}
vni nsi 0 {{vcmi - vosi*0.5e-3}}
vpq psq 0 {{vcmq + vosq*0.5e-3}}
vnq nsq 0 {{vcmq - vosq*0.5e-3}}
rpi psi inpi 1k
rni nsi inni 1k
rpq psq inpq 1k
rnq nsq innq 1k
cpi inpi 0 0.5p
cni inni 0 0.5p
cpq inpq 0 0.5p
cnq innq 0 0.5p
xcmpi vdd 0 inpi inni clk outi strongarm
xcmpq vdd 0 inpq innq clk outq strongarm
cli outi 0 10f
clq outq 0 10f
.options method=gear reltol=1e-4

.control
set num_threads=1

* binary search of both offsets over +-{span} mV, OUT high means the trial is above the offset
let lowi = -{span}
let highi = {span}
let lowq = -{span}
let highq = {span}
let step = 0
while step < {steps}
  let triali = (lowi + highi)/2
  let trialq = (lowq + highq)/2
  let vpi_level = {vcmi} + triali*0.5e-3
  let vni_level = {vcmi} - triali*0.5e-3
  let vpq_level = {vcmq} + trialq*0.5e-3
  let vnq_level = {vcmq} - trialq*0.5e-3
  alter vpi dc = $&vpi_level
  alter vni dc = $&vni_level
  alter vpq dc = $&vpq_level
  alter vnq dc = $&vnq_level
  tran 20p 14n
  let last = length(v(outi)) - 1
  let supply = v(vdd)[0]
  if v(outi)[last] > supply/2
    let highi = triali
  else
    let lowi = triali
  end
  if v(outq)[last] > supply/2
    let highq = trialq
  else
    let lowq = trialq
  end
  destroy $curplot
  let step = step + 1
end
let cmp_i_mv = (lowi + highi)/2
let cmp_q_mv = (lowq + highq)/2
echo "cmp_i_mv = $&cmp_i_mv"
echo "cmp_q_mv = $&cmp_q_mv"
.endc
.end
"""

COMPARATOR_SPAN_MV = 16.0
COMPARATOR_STEPS = 11

# CALCLK at fLO/64, 433 MHz
CALCLK_PERIOD_NS = 64 / 433e6 * 1e9


def code_bits(code):
    return [(code >> bit) & 1 for bit in BITS]


def code_params(codes):
    return " ".join(f"{channel}{bit}={value}" for channel in CHANNELS
                    for bit, value in zip(BITS, code_bits(codes[channel])))


def code_sources():
    lines = []
    for channel in CHANNELS:
        for bit in BITS:
            name = f"{channel}{bit}"
            lines.append(f"v{name} {name}_src 0 {{{name}*vdd}}")
            lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def path_deck(title, header, netlist, root, states, supply):
    """The path deck with one operating point a state; a state is (name, mute, codes).

    Each state sets the mute and code sources with alter, so the netlist is parsed once and keeps
    its mismatch draw.
    """
    body = PATH.format(header=header, netlist=netlist, root=root,
                       code_params=code_params({"i": MID_SCALE, "q": MID_SCALE}),
                       code_sources=code_sources())
    control = [".control", "set num_threads=1"]
    for name, mute, codes in states:
        control.append("")
        control.append(f"* {name.replace('_', ' ')}")
        control.append(f"alter vmute dc = {mute * supply:.6g}")
        for channel in CHANNELS:
            for bit, value in zip(BITS, code_bits(codes[channel])):
                control.append(f"alter v{channel}{bit} dc = {value * supply:.6g}")
        control.append("op")
        for channel, positive, negative in (("i", "bbip", "bbin"), ("q", "bbqp", "bbqn")):
            control.append(f"let {name}_{channel} = 1e3*(v({positive}) - v({negative}))")
            control.append(f"let {name}_{channel}_cm = (v({positive}) + v({negative}))/2")
            control.append(f'echo "{name}_{channel} = $&{name}_{channel}"')
            control.append(f'echo "{name}_{channel}_cm = $&{name}_{channel}_cm"')
        control.append(f"let {name}_vbn = v(xfront.vbn)")
        control.append(f'echo "{name}_vbn = $&{name}_vbn"')
    control += [".endc", ".end", ""]
    return f"{title}\n{body}\n" + "\n".join(control)


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode and return the figures that it echoed."""
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    print(f"running {name}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True,
                                text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{name}: ngspice did not run: {error}") from error
    output = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) and "=" not in line:
            raise MeasureError(f"{name}: ngspice said '{line.strip()}', see {log_path}")
    return parse_figures(output, name)


def parse_figures(text, name):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = finite_number(match.group(2), f"{name}, {match.group(1)}")
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def characterise(figures):
    """Offset, bit weights and half unit of each channel, from the operating points, in mV."""
    channels = {}
    for channel in CHANNELS:
        searching, released = need(figures, [f"mid_muted_{channel}", f"mid_open_{channel}"], "path")
        weights = []
        for bit in BITS:
            (toggled,) = need(figures, [f"bit{bit}_{channel}"], "path")
            # Bit 5 is set at mid-scale, so its weight is what clearing it takes away
            weights.append(released - toggled if bit == 5 else toggled - released)
        channels[channel] = {
            "search": searching,
            "before": released,
            "release": released - searching,
            "weights": weights,
            "lsb": sum(weights) / 63,
            "reach_down": weights[5],
            "reach_up": sum(weights[:5]),
        }
    (vbn,) = need(figures, ["mid_open_vbn"], "path")
    if vbn < 0.2:
        raise MeasureError(f"VBN is {vbn:.3f} V: the bias did not start in the operating point")
    return channels


def model_search(root, folder, channels, comparators):
    """Run vitra_cal against the offset model and return the codes and the model's residuals."""
    program = os.path.join(root, "build", "model", "offset_search.vvp")
    if not os.path.isfile(program):
        raise MeasureError(f"{program} is missing; run make model")
    arguments = ["vvp", "-n", program, f"+period_ns={CALCLK_PERIOD_NS:.4f}"]
    for channel in CHANNELS:
        values = channels[channel]
        arguments += [f"+{channel}_search={1e-3 * values['search']:.9g}",
                      f"+{channel}_half={1e-3 * values['release']:.9g}",
                      f"+{channel}_cmp={1e-3 * comparators[channel]:.9g}"]
        arguments += [f"+{channel}_weight{bit}={1e-3 * weight:.9g}"
                      for bit, weight in enumerate(values["weights"])]
    print("running the model's search", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the model's search did not run: {error}") from error
    with open(os.path.join(folder, "search.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model's search failed: {result.stdout.strip()} {result.stderr.strip()}")
    figures = parse_figures(result.stdout, "search")
    code_i, code_q, model_i, model_q, mute = need(
        figures, ["code_i", "code_q", "model_i_mv", "model_q_mv", "mute"], "the model's search")
    if mute != 0:
        raise MeasureError("MUTE is still high after READY")
    codes = {"i": int(code_i), "q": int(code_q)}
    if any(code != value or not 0 <= code <= 63 for code, value in ((codes["i"], code_i), (codes["q"], code_q))):
        raise MeasureError(f"the search gave codes {code_i} and {code_q}")
    return codes, {"i": model_i, "q": model_q}


def summary(channels, comparators, codes, model, transistor):
    """Figures of one sample in mV, each worst taken over both channels."""
    rows = []
    for channel in CHANNELS:
        values = channels[channel]
        rows += [(f"before_{channel}_mv", values["before"]),
                 (f"release_{channel}_mv", values["release"]),
                 (f"lsb_{channel}_mv", values["lsb"]),
                 (f"comparator_{channel}_mv", comparators[channel]),
                 (f"code_{channel}", codes[channel]),
                 (f"model_{channel}_mv", model[channel]),
                 (f"transistor_{channel}_mv", transistor[channel])]
    reaches = [values[reach] for values in channels.values() for reach in ("reach_down", "reach_up")]
    rows += [("range_mv", smallest(reaches, "range_mv")),
             ("before_mv", largest((abs(values["before"]) for values in channels.values()), "before_mv")),
             ("residual_mv", largest((abs(value) for value in model.values()), "residual_mv")),
             ("residual_transistor_mv", largest((abs(value) for value in transistor.values()),
                                                "residual_transistor_mv")),
             ("model_error_mv", largest((abs(model[channel] - transistor[channel]) for channel in CHANNELS),
                                        "model_error_mv"))]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"offset: {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    root = os.path.abspath(arguments.root)
    mid = {"i": MID_SCALE, "q": MID_SCALE}
    try:
        supply = finite_number(os.environ.get("SIGNOFF_VDD", ""), "offset: SIGNOFF_VDD")
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2

    try:
        # Characterise the path: mid-scale muted and open, then each bit toggled with the mute open
        states = [("mid_muted", 1, mid), ("mid_open", 0, mid)]
        for bit in BITS:
            toggled = {channel: MID_SCALE ^ (1 << bit) for channel in CHANNELS}
            states.append((f"bit{bit}", 0, toggled))
        title = "Vitra offset path of one mismatch sample, LO held"
        figures = run_ngspice(path_deck(title, header, netlist, root, states, supply), folder, "path")
        channels = characterise(figures)

        # Comparator offsets at the path's output common mode during the search
        common = {channel: need(figures, [f"mid_muted_{channel}_cm"], "path")[0] for channel in CHANNELS}
        deck = COMPARATORS.format(header=header, netlist=netlist, vcmi=f"{common['i']:.6f}",
                                  vcmq=f"{common['q']:.6f}", span=COMPARATOR_SPAN_MV,
                                  steps=COMPARATOR_STEPS)
        found = run_ngspice(deck, folder, "comparators")
        comparators = dict(zip(CHANNELS, need(found, ["cmp_i_mv", "cmp_q_mv"], "comparators")))
        for channel, offset in comparators.items():
            if abs(offset) > COMPARATOR_SPAN_MV - 0.1:
                raise MeasureError(f"comparator {channel.upper()} offset lies beyond +-{COMPARATOR_SPAN_MV} mV")

        # The search on the model, then its codes on the transistors with the mute switch open
        codes, model = model_search(root, folder, channels, comparators)
        states = [("mid_open", 0, mid), ("trimmed", 0, codes)]
        after = run_ngspice(path_deck(title, header, netlist, root, states, supply), folder, "trimmed")
        transistor = {}
        for channel in CHANNELS:
            again, trimmed = need(after, [f"mid_open_{channel}", f"trimmed_{channel}"], "trimmed")
            if abs(again - channels[channel]["before"]) > 1e-3:
                raise MeasureError(f"the second path run drew another sample: {channel.upper()} offset "
                                   f"{again:.4f} mV against {channels[channel]['before']:.4f} mV")
            transistor[channel] = trimmed
        rows = summary(channels, comparators, codes, model, transistor)
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
