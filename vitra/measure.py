"""Baseband measurements on ngspice waveforms"""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file, one (time, value) pair a signal, into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Skip a header line of names
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds {len(lines)} data lines")

    width = 2 * len(names)
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    # Check every signal shares one time axis
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path} column {column} has another time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} time does not increase")

    signals = {"time": time}
    for index, name in enumerate(names):
        signals[name] = data[:, 2 * index + 1]
    return signals


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def phasor(time, value, frequency, start, stop):
    """Complex amplitude of value at frequency over [start, stop]."""
    # Ask for whole periods of a baseband tone. An RF tone of 100 periods or more may end on a half
    # period, because its image at twice the frequency then leaks by less than 0.1%.
    cycles = (stop - start) * frequency
    if round(cycles) < 1 or (abs(cycles - round(cycles)) > 1e-6 and cycles < 100):
        raise MeasureError(f"window of {(stop - start) * 1e9:.3f} ns holds {cycles:.4f} periods of {frequency:.6g} Hz")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # Resample on a grid of at least 16 points a period
    # ngspice steps are uneven, and linear interpolation on a fine grid keeps the error far below 0.1 dB.
    count = int(max(16 * cycles, 4 * np.count_nonzero((time >= start) & (time <= stop)), 64))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    span = np.count_nonzero((time >= start) & (time <= stop))
    if span < 16 * cycles:
        raise MeasureError(f"{span} samples in the window are too few for {cycles:.0f} periods")
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def fit_tones(time, value, frequencies, start, stop, points_per_period=20):
    """Least-squares complex amplitudes of tones at known frequencies over [start, stop].

    The fit also takes an offset and a linear drift, so a window need not hold whole periods of
    every tone, and a slow settling tail does not bias the amplitudes.
    """
    frequencies = list(frequencies)
    if len(set(frequencies)) != len(frequencies) or min(frequencies) <= 0:
        raise MeasureError(f"tones must be distinct and positive: {frequencies}")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    span = stop - start
    lowest = min(frequencies)
    if span * lowest < 0.75:
        raise MeasureError(f"window of {span * 1e9:.1f} ns holds less than 0.75 periods of {lowest:.4g} Hz")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 16 * span * lowest:
        raise MeasureError(f"{inside} samples in the window are too few")

    # Resample evenly and solve for offset, drift and a cosine and sine a tone
    count = int(max(points_per_period * span * max(frequencies), 4 * inside, 256))
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, value)
    relative = (grid - start) / span
    columns = [np.ones(count), relative - 0.5]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * (grid - start)
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    if np.linalg.cond(matrix) > 100:
        raise MeasureError("tones are too close for the window to separate")
    solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    return {frequency: complex(solution[2 + 2 * index], -solution[3 + 2 * index])
            for index, frequency in enumerate(frequencies)}


def mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the averaging window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few samples to average")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"ratio {ratio} has no decibel value")
    return 20.0 * math.log10(ratio)


def channel_gains(signals, frequency, emf, start, stop, others=()):
    """Gain of the I and Q differential outputs over half the source EMF, in dB, and the Q phase against I.

    Tones at the frequencies in others are fitted together with the wanted one.
    """
    half_emf = emf / 2.0
    time = signals["time"]
    tones = [frequency] + [other for other in others if other != frequency]
    i_out = fit_tones(time, signals["bbip"] - signals["bbin"], tones, start, stop)[frequency]
    q_out = fit_tones(time, signals["bbqp"] - signals["bbqn"], tones, start, stop)[frequency]
    quadrature = math.degrees(np.angle(q_out / i_out)) if abs(i_out) > 0 and abs(q_out) > 0 else float("nan")
    return db(abs(i_out) / half_emf), db(abs(q_out) / half_emf), quadrature


def weaker(first, second):
    """The worse of two gains, the one that the receiver is judged by."""
    return min(first, second)


def s11_db(signals, frequency, start, stop, others=()):
    """Reflection at the port node vp behind 50 ohm from the source EMF node vs, in dB.

    Tones at the frequencies in others (the other RF tone, LO leakage) are fitted together with it.
    """
    time = signals["time"]
    tones = [frequency] + [other for other in others if other != frequency]
    source = fit_tones(time, signals["vs"], tones, start, stop)[frequency]
    port = fit_tones(time, signals["vp"], tones, start, stop)[frequency]
    if abs(source) == 0:
        raise MeasureError("the source carries no tone")
    reflection = 2.0 * port / source - 1.0
    return db(abs(reflection))


def crossings(time, value, level, start, stop, rising):
    """Interpolated times where value crosses level in one direction within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = value[inside] - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def pulse_width(time, value, level, start, stop):
    """Mean width of the pulses above level that start and end inside [start, stop]."""
    rises = crossings(time, value, level, start, stop, True)
    falls = crossings(time, value, level, start, stop, False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise MeasureError(f"{len(widths)} whole pulses in the window")
    return float(np.mean(widths))


def overlap(time, first, second, level, start, stop):
    """Longest time within [start, stop] that both signals spend above level."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("too few samples to judge overlap")

    # Resample finely so a short overlap is not missed between steps
    count = max(16 * np.count_nonzero(inside), 4096)
    grid = np.linspace(start, stop, count)
    both = (np.interp(grid, time, first) > level) & (np.interp(grid, time, second) > level)
    longest = run = 0
    for flag in both:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return float(longest * (grid[1] - grid[0]))


def settle_time(time, value, start, stop, tolerance=0.01, final_span=20e-9):
    """Time from start until value last leaves a band of tolerance times its final value."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the settling window")
    final = mean(time, value, stop - final_span, stop)
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    inside = (time >= start) & (time <= stop)
    outside = np.abs(value[inside] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    settled = time[inside][min(last + 1, len(outside) - 1)]
    if settled > stop - final_span:
        raise MeasureError("value leaves its band within the final span of the window")
    return float(settled - start)


def phase_margin_from_overshoot(overshoot):
    """Phase margin of the second-order loop whose step response overshoots by this fraction."""
    if not np.isfinite(overshoot):
        raise MeasureError("overshoot is not finite")
    if overshoot >= 1:
        raise MeasureError(f"overshoot of {overshoot:.2f} means an unstable or undamped loop")
    if overshoot <= 0:
        return phase_margin_from_damping(1.0)
    logarithm = math.log(overshoot)
    return phase_margin_from_damping(-logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2))


def half_cycle_peaks(time, value, start, stop, floor=0.01, final_span=20e-9):
    """Peak deviations from the final value between its zero crossings, as fractions of the step.

    The first entry is the step itself. Peaks smaller than floor times the step end the list.
    """
    initial = float(np.interp(start, time, value))
    final = mean(time, value, stop - final_span, stop)
    step = final - initial
    if abs(step) < 1e-9:
        raise MeasureError("the step response does not move")
    inside = (time > start) & (time <= stop - final_span)
    deviation = (value[inside] - final) / abs(step)
    crossings = np.nonzero(np.sign(deviation[:-1]) != np.sign(deviation[1:]))[0] + 1
    segments = np.split(deviation, crossings)
    peaks = []
    for segment in segments[:-1] if len(segments) > 1 else segments:
        peak = float(np.max(np.abs(segment)))
        if peak < floor:
            break
        peaks.append(peak)
    return peaks


def damping_from_peaks(peaks, floor=0.01):
    """Lower bound of the damping ratio from the decay between successive half-cycle peaks.

    The slowest decay is taken because a feedforward path can swell the first overshoot, and this
    way it can only lower the result. After a lone overshoot no later peak reached the floor, so
    the ring decays by at least the floor over that overshoot. A step with no overshoot is taken as
    critically damped.
    """
    if len(peaks) < 2:
        return 1.0
    if len(peaks) == 2:
        ratio = floor / peaks[1]
    else:
        ratio = max(later / earlier for earlier, later in zip(peaks[1:], peaks[2:]))
    if ratio >= 1:
        raise MeasureError("the ring does not decay")
    logarithm = math.log(ratio)
    return min(1.0, -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2))


def phase_margin_from_damping(damping):
    """Phase margin of the second-order loop with this closed-loop damping ratio."""
    if not 0 < damping <= 1:
        raise MeasureError(f"damping ratio {damping} is out of range")
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def overshoot(time, value, start, stop, final_span=20e-9):
    """Overshoot of a step response that starts at start, as a fraction of the step."""
    initial = float(np.interp(start, time, value))
    final = mean(time, value, stop - final_span, stop)
    step = final - initial
    if abs(step) < 1e-9:
        raise MeasureError("the step response does not move")
    inside = (time >= start) & (time <= stop)
    return float(np.max((value[inside] - final) / step))
