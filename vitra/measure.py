"""Baseband measurements on ngspice waveforms"""

import argparse
import math

import numpy as np


class MeasureError(Exception):
    pass


def finite_number(text, source):
    """The number that text spells, refused unless it is finite.

    float() takes nan, inf and -inf. A nan then fails every comparison, so no limit check catches
    it, and max() and min() skip it when it follows a number.
    """
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{source}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{source}: '{text}' is not a finite number")
    return value


def finite_option(text):
    """A number on the command line or from the environment, for argparse, refused unless it is finite."""
    try:
        return finite_number(text, "option")
    except MeasureError as error:
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number") from error


def largest(values, name):
    """The largest of values, refused if any is not finite, since max() skips a nan that follows a number."""
    return max(_finite_values(values, name))


def smallest(values, name):
    """The smallest of values, refused if any is not finite, since min() skips a nan that follows a number."""
    return min(_finite_values(values, name))


def _finite_values(values, name):
    values = list(values)
    if not values:
        raise MeasureError(f"{name} has no values to choose from")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{name} takes a value that is not finite: {value}")
    return values


def read_wrdata(path, names):
    """Read an ngspice wrdata file, one (time, value) pair a signal, into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Skip a header line of names
    # Only a line of exactly one name a column counts as a header, so a garbled first data line fails.
    width = 2 * len(names)
    if lines and not any(_is_number(field) for field in lines[0]):
        if len(lines[0]) != width:
            raise MeasureError(f"{path} line 1 is neither data nor a header of {width} names: {' '.join(lines[0])[:80]}")
        lines = lines[1:]
        first = 2
    else:
        first = 1
    if len(lines) < 2:
        raise MeasureError(f"{path} holds {len(lines)} data lines")

    rows = []
    for number, fields in enumerate(lines, first):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    data = np.array(rows)

    # Refuse nan and inf, which float() reads without complaint
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path} line {row + first}: '{lines[row][column]}' is not a finite number")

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
    _check_cover(time, start, stop)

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

    The fit also takes an offset, a linear drift and, where it explains the rest, one exponential
    settling tail, so a window need not hold whole periods of every tone, and a tail does not bias
    the amplitudes.
    """
    frequencies = list(frequencies)
    if len(set(frequencies)) != len(frequencies) or min(frequencies) <= 0:
        raise MeasureError(f"tones must be distinct and positive: {frequencies}")
    _check_cover(time, start, stop)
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

    # Add a settling tail where it explains most of the slow residual, averaged over an eighth of the window
    tail = _tail_fit(matrix, samples, relative, max(1, count // 8))
    if tail is not None:
        solution = tail
    return {frequency: complex(solution[2 + 2 * index], -solution[3 + 2 * index])
            for index, frequency in enumerate(frequencies)}


def _tail_fit(matrix, samples, relative, smoothing, shortest=0.05, longest=2.0, steps=41, refinements=30):
    """Solution with one decaying exponential beside the columns of matrix, or None.

    The time constant is searched between shortest and longest times the window, first on a
    logarithmic grid and then by golden section around the best point. The tail is kept only if
    it halves the RMS of the residual after two running means of smoothing samples. A ripple near
    the tones then leaves the plain fit alone, because a free tail over less than a period of the
    lowest tone trades with that tone. LO ripple far above the tones is smoothed away and cannot
    hide a tail.
    """
    basis, _ = np.linalg.qr(matrix)
    plain = samples - basis @ (basis.T @ samples)
    plain_power = float(plain @ plain)
    if plain_power == 0:
        return None

    # Residual power left with a tail of time constant tau, in units of the window
    def left(logarithm):
        column = np.exp(-relative / math.exp(logarithm))
        column = column - basis @ (basis.T @ column)
        norm = float(column @ column)
        if norm <= 1e-12 * len(column):
            return plain_power
        return plain_power - float(column @ plain) ** 2 / norm

    grid = np.linspace(math.log(shortest), math.log(longest), steps)
    powers = [left(point) for point in grid]
    best = int(np.argmin(powers))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, steps - 1)]

    # Narrow the time constant by golden section
    ratio = (math.sqrt(5) - 1) / 2
    first, second = high - ratio * (high - low), low + ratio * (high - low)
    first_power, second_power = left(first), left(second)
    for _ in range(refinements):
        if first_power < second_power:
            high, second, second_power = second, first, first_power
            first = high - ratio * (high - low)
            first_power = left(first)
        else:
            low, first, first_power = first, second, second_power
            second = low + ratio * (high - low)
            second_power = left(second)
    logarithm = first if first_power < second_power else second
    extended = np.column_stack([matrix, np.exp(-relative / math.exp(logarithm))])
    solution = np.linalg.lstsq(extended, samples, rcond=None)[0]

    # Compare what is left after two running means of smoothing samples
    def running_mean(values):
        sums = np.concatenate([[0.0], np.cumsum(values)])
        return (sums[smoothing:] - sums[:-smoothing]) / smoothing

    def slow_power(residual):
        slow = running_mean(running_mean(residual))
        return float(slow @ slow)

    if slow_power(samples - extended @ solution) > 0.25 * slow_power(plain):
        return None
    return solution


def _check_cover(time, start, stop):
    if not start < stop:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is empty")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


def mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the averaging window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few samples to average")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def db(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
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
    return smallest((first, second), "the weaker gain")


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
    _check_cover(time, start, stop)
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
    _check_cover(time, start, stop)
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


def final_value(time, value, start, window, tolerance=0.01, share=0.2, slowest=0.95):
    """Mean over the last of three windows that follow start, once the drift shows it is final.

    The change still to come after the last window is taken as that of an exponential through
    the three means, whose decay from one window to the next is the ratio of their steps, at most
    slowest (a time constant of 20 windows). It must stay within share of the band of tolerance
    times the final value. Two windows that merely agree would pass a slow tail, whose step
    between adjacent windows is tiny while it still has far to go.
    Returns the final value and the change still to come as a fraction of it.
    """
    _check_cover(time, start, start + 3 * window)
    means = [mean(time, value, start + index * window, start + (index + 1) * window) for index in range(3)]
    final = means[2]
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    first, second = means[1] - means[0], means[2] - means[1]
    decay = second / first if first != 0 else 0.0
    decay = min(max(decay, 0.0), slowest)
    remaining = second * decay / (1 - decay) / abs(final) if decay > 0 else second / abs(final)
    if abs(remaining) > share * tolerance:
        raise MeasureError(f"value still moves by {100 * remaining:+.3f}% after {(start + 3 * window) * 1e9:.1f} ns, "
                           f"more than {100 * share * tolerance:.3f}%, so it is not final")
    return final, remaining


def settle_time(time, value, start, final, stop, tolerance=0.01):
    """Time from start until value last leaves the band of tolerance times final around final, up to stop."""
    _check_cover(time, start, stop)
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    inside = (time >= start) & (time <= stop)
    outside = np.abs(value[inside] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(outside) - 1:
        raise MeasureError(f"value is outside its band at {stop * 1e9:.1f} ns")

    # Interpolate the crossing into the band
    times, values = time[inside], value[inside] - final
    edge = tolerance * abs(final) * np.sign(values[last])
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def damping_from_overshoot(overshoot):
    """Damping ratio of the second-order loop whose step response overshoots by this fraction."""
    if not np.isfinite(overshoot):
        raise MeasureError("overshoot is not finite")
    if overshoot >= 1:
        raise MeasureError(f"overshoot of {overshoot:.2f} means an unstable or undamped loop")
    if overshoot <= 0:
        raise MeasureError("a step with no overshoot has no second-order damping ratio")
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin_from_overshoot(overshoot):
    """Phase margin of the second-order loop whose step response overshoots by this fraction."""
    return phase_margin_from_damping(damping_from_overshoot(overshoot))


def half_cycle_peaks(time, value, start, stop, floor=0.01, final_span=20e-9):
    """Peak deviations from the final value between its zero crossings, as fractions of the step.

    The first entry is the step itself. Peaks smaller than floor times the step end the list.
    """
    _check_cover(time, start, stop)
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
    """Second-order damping ratio from the overshoot and the decay between half-cycle peaks.

    With later peaks the slowest decay between successive peaks after the overshoot is taken,
    because a feedforward path can swell the overshoot itself. A lone overshoot gives the damping
    of a second-order step with that overshoot. Its next peak fell below the floor, and a
    second-order loop whose overshoot exceeds the square root of the floor would have shown it, so
    such an overshoot is a feedforward hump and the ring's decay over it (floor over overshoot)
    is taken instead. A step whose overshoot stays below the floor has a damping ratio of at least
    that of an overshoot of the floor (0.83 for 1%), so that bound is returned.
    """
    if len(peaks) < 2:
        return damping_from_overshoot(floor)
    if len(peaks) == 2:
        ratio = min(peaks[1], floor / peaks[1])
    else:
        ratio = largest((later / earlier for earlier, later in zip(peaks[1:], peaks[2:])), "the slowest decay")
    if ratio >= 1:
        raise MeasureError("the ring does not decay")
    return damping_from_overshoot(ratio)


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
