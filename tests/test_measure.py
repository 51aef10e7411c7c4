"""Tests of the baseband measurements"""

import argparse
import math
import os

import numpy as np
import pytest

from vitra import measure, post_rx

CASES = os.path.join(os.path.dirname(__file__), "cases")
LO = 433e6
NEAR = 4e6
FAR = 50e6
EMF = 2e-3
START, STOP = 100e-9, 600e-9
RX_STOP = 350e-9


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        for index, value in enumerate(time):
            handle.write(" ".join(f"{value:.12e} {column[index]:.12e}" for column in columns) + "\n")


def baseband(time, amplitude_i, amplitude_q, far_i=0.0, far_q=0.0, q_phase=-90.0, offset=0.0):
    """Differential outputs around 0.6 V with tones at NEAR and FAR."""
    shift = math.radians(q_phase)
    i_diff = amplitude_i * np.cos(2 * math.pi * NEAR * time) + far_i * np.cos(2 * math.pi * FAR * time) + offset
    q_diff = amplitude_q * np.cos(2 * math.pi * NEAR * time + shift) + far_q * np.cos(2 * math.pi * FAR * time + shift)
    return {"bbip": 0.6 + i_diff / 2, "bbin": 0.6 - i_diff / 2, "bbqp": 0.6 + q_diff / 2, "bbqn": 0.6 - q_diff / 2}


def uneven_time(stop=620e-9, step=20e-12, seed=3):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(stop / step)))
    return np.concatenate([[0.0], np.cumsum(steps)])


def port_waves(time, impedance):
    source = EMF * np.cos(2 * math.pi * (LO + NEAR) * time)
    return {"vs": source, "vp": source * impedance / (impedance + 50.0)}


def test_gain_of_known_tones():
    time = uneven_time()
    signals = {"time": time, **baseband(time, 10e-3, 20e-3)}
    gain_i, gain_q, quadrature = measure.channel_gains(signals, NEAR, EMF, START, STOP)
    assert gain_i == pytest.approx(20.0, abs=0.02)
    assert gain_q == pytest.approx(20 * math.log10(20.0), abs=0.02)
    assert quadrature == pytest.approx(-90.0, abs=0.5)


def test_quadrature_sign_follows_the_sideband():
    time = uneven_time()
    signals = {"time": time, **baseband(time, 10e-3, 10e-3, q_phase=90.0)}
    assert measure.channel_gains(signals, NEAR, EMF, START, STOP)[2] == pytest.approx(90.0, abs=0.5)


def test_swapped_channels_give_the_same_weaker_gain():
    time = uneven_time()
    straight = {"time": time, **baseband(time, 8e-3, 12e-3)}
    swapped = dict(straight)
    swapped["bbip"], swapped["bbqp"] = straight["bbqp"], straight["bbip"]
    swapped["bbin"], swapped["bbqn"] = straight["bbqn"], straight["bbin"]
    first = measure.channel_gains(straight, NEAR, EMF, START, STOP)
    second = measure.channel_gains(swapped, NEAR, EMF, START, STOP)
    assert first[0] == pytest.approx(second[1], abs=1e-6)
    assert measure.weaker(first[0], first[1]) == pytest.approx(measure.weaker(second[0], second[1]), abs=1e-6)
    assert first[2] == pytest.approx(-second[2], abs=0.5)


@pytest.mark.parametrize("first, second", [(18.0, 23.0), (23.0, 18.0)])
def test_weaker_in_both_orders(first, second):
    assert measure.weaker(first, second) == 18.0


def test_tones_fitted_on_a_window_of_one_period():
    time = uneven_time(stop=400e-9)
    signals = {"time": time, **baseband(time, 10e-3, 12e-3, far_i=2e-3, far_q=1e-3, offset=30e-3)}
    drift = 5e-3 * time / 400e-9
    signals["bbip"] = signals["bbip"] + drift
    gain_i, gain_q, _ = measure.channel_gains(signals, NEAR, EMF, START, RX_STOP, others=[FAR])
    far_i, _, _ = measure.channel_gains(signals, FAR, EMF, START, RX_STOP, others=[NEAR])
    assert gain_i == pytest.approx(20.0, abs=0.02)
    assert gain_q == pytest.approx(20 * math.log10(12.0), abs=0.02)
    assert far_i == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_tones_closer_than_the_window_resolves_fail():
    time = uneven_time(stop=400e-9)
    signals = {"time": time, **baseband(time, 10e-3, 10e-3)}
    with pytest.raises(measure.MeasureError):
        measure.channel_gains(signals, NEAR, EMF, START, RX_STOP, others=[NEAR + 1e4])


def test_tone_far_from_the_window_does_not_leak():
    time = uneven_time()
    signals = {"time": time, **baseband(time, 10e-3, 10e-3, far_i=30e-3, far_q=30e-3, offset=50e-3)}
    gain_i, _, _ = measure.channel_gains(signals, NEAR, EMF, START, STOP)
    assert gain_i == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("impedance, expected", [(100.0, 20 * math.log10(1 / 3)), (25.0, 20 * math.log10(1 / 3)),
                                                 (75.0, 20 * math.log10(0.2))])
def test_s11_of_known_loads(impedance, expected):
    time = uneven_time(step=5e-12)
    signals = {"time": time, **port_waves(time, impedance)}
    assert measure.s11_db(signals, LO + NEAR, START, STOP) == pytest.approx(expected, abs=0.05)
    leaky = dict(signals)
    leaky["vp"] = signals["vp"] + 5e-3 * np.cos(2 * math.pi * LO * time) + 1e-3 * np.cos(2 * math.pi * 2 * LO * time)
    assert measure.s11_db(leaky, LO + NEAR, START, RX_STOP, others=[LO, 2 * LO]) == pytest.approx(expected, abs=0.05)


def test_projection_window_must_hold_whole_periods():
    time = uneven_time()
    signals = baseband(time, 10e-3, 10e-3)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, signals["bbip"], NEAR, START, START + 300e-9)


def test_truncated_waveform_fails():
    time = uneven_time(stop=400e-9)
    signals = {"time": time, **baseband(time, 10e-3, 10e-3)}
    with pytest.raises(measure.MeasureError):
        measure.channel_gains(signals, NEAR, EMF, START, STOP)


@pytest.mark.parametrize("name, message", [("garbled.txt", "line 3"), ("short_line.txt", "line 2"),
                                           ("backwards.txt", "does not increase"), ("empty.txt", "0 data lines"),
                                           ("missing.txt", "cannot read"), ("garbled_first.txt", "line 1"),
                                           ("short_header.txt", "neither data nor a header")])
def test_bad_files_fail(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(os.path.join(CASES, name), ["a", "b"])


@pytest.mark.parametrize("name, message", [("nan_value.txt", "line 3: 'nan' is not a finite number"),
                                           ("inf_value.txt", "line 3: 'inf' is not a finite number"),
                                           ("minus_inf_value.txt", "line 4: '-inf' is not a finite number"),
                                           ("nan_time.txt", "line 3: 'nan' is not a finite number")])
def test_files_with_a_value_that_is_not_finite_fail(name, message):
    print(f"{name} must fail with its line")
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(os.path.join(CASES, name), ["a", "b"])


@pytest.mark.parametrize("text", ["nan", "-nan", "NaN", "inf", "-inf", "Infinity", "-Infinity", "1e999"])
def test_finite_number_refuses_nan_and_inf(text):
    print(f"'{text}' must be refused")
    with pytest.raises(measure.MeasureError, match=f"deck, gain_db: '{text}' is not a finite number"):
        measure.finite_number(text, "deck, gain_db")


def test_finite_number_reads_numbers_and_refuses_garble():
    assert measure.finite_number(" -1.25e-3 ", "deck") == -1.25e-3
    assert measure.finite_number("31", "deck") == 31.0
    with pytest.raises(measure.MeasureError, match="'1.2.3' is not a number"):
        measure.finite_number("1.2.3", "deck")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_finite_option_refuses_nan_and_inf(text):
    with pytest.raises(argparse.ArgumentTypeError, match="not a finite number"):
        measure.finite_option(text)
    assert measure.finite_option("1.08") == 1.08


@pytest.mark.parametrize("values", [[1.65, math.nan], [math.nan, 1.65], [1.65, math.inf], [-math.inf, 1.65]])
def test_worst_of_figures_refuses_a_value_that_is_not_finite(values):
    print(f"the worst of {values} must fail, where max() and min() may skip the nan")
    with pytest.raises(measure.MeasureError, match="residual_mv takes a value that is not finite"):
        measure.largest(values, "residual_mv")
    with pytest.raises(measure.MeasureError, match="residual_mv takes a value that is not finite"):
        measure.smallest(values, "residual_mv")


def test_worst_of_figures_in_both_orders():
    assert measure.largest([1.65, -3.0, 2.0], "residual_mv") == 2.0
    assert measure.smallest((value for value in [1.65, -3.0, 2.0]), "range_mv") == -3.0
    with pytest.raises(measure.MeasureError, match="no values"):
        measure.largest([], "residual_mv")


@pytest.mark.parametrize("first, second", [(18.0, math.nan), (math.nan, 18.0), (18.0, math.inf), (-math.inf, 18.0)])
def test_weaker_refuses_a_gain_that_is_not_finite(first, second):
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.weaker(first, second)


@pytest.mark.parametrize("ratio", [math.nan, math.inf, -math.inf, 0.0])
def test_decibels_of_a_ratio_that_is_not_finite_fail(ratio):
    with pytest.raises(measure.MeasureError, match="no decibel value"):
        measure.db(ratio)


def test_post_rx_refuses_a_supply_that_is_not_finite(tmp_path, monkeypatch, capsys):
    print("a supply of nan from the environment must stop post_rx before it reads a file")
    monkeypatch.setenv("SIGNOFF_VDD", "nan")
    with pytest.raises(SystemExit) as stopped:
        post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)])
    assert stopped.value.code == 2
    assert "'nan' is not a finite number" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        post_rx.main(["--lo", "inf", "--folder", str(tmp_path), "--supply", "1.2"])


def test_post_rx_fails_on_a_nan_in_its_lo_file(tmp_path, capsys):
    time, lo = rx_run(tmp_path)
    lo[2][len(time) // 2] = math.nan
    write_wrdata(tmp_path / "lo.txt", time, lo)
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)]) == 1
    assert "lo.txt line" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["two_signals.txt", "no_header.txt"])
def test_good_file_reads(name):
    signals = measure.read_wrdata(os.path.join(CASES, name), ["a", "b"])
    assert signals["b"][2] == pytest.approx(0.3)
    assert signals["a"][0] == pytest.approx(0.1)
    assert signals["time"][-1] == pytest.approx(4e-9)


def trapezoid_pulse(time, period, delay, width, edge):
    """Pulses of the given width at half height, starting at delay in each period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return 1.2 * (rise - fall)


def test_pulse_width_and_overlap():
    period = 1 / 960e6
    time = np.arange(0, 620e-9, 2e-12)
    first = trapezoid_pulse(time, period, 0.0, 240e-12, 30e-12)
    second = trapezoid_pulse(time, period, 230e-12, 240e-12, 30e-12)
    assert measure.pulse_width(time, first, 0.6, START, STOP) == pytest.approx(240e-12, abs=2e-12)

    # Check the overlap above 0.25 V
    # first falls below 0.25 V at 240 ps + 0.792 * 30 ps, second rises above it at 230 ps + 0.208 * 30 ps
    assert measure.overlap(time, first, second, 0.25, START, STOP) == pytest.approx(27.5e-12, abs=1e-12)
    later = trapezoid_pulse(time, period, 300e-12, 240e-12, 30e-12)
    assert measure.overlap(time, first, later, 0.25, START, STOP) == 0.0


def test_post_rx_prints_figures(tmp_path, capsys):
    time = uneven_time(stop=360e-9, step=5e-12)
    waves = {**port_waves(time, 100.0), **baseband(time, 10e-3, 12e-3, far_i=1e-3, far_q=0.5e-3)}
    write_wrdata(tmp_path / "rx.txt", time, [waves[name] for name in post_rx.SIGNALS])
    period = 1 / LO
    lo = [trapezoid_pulse(time, period, k * period / 4, 0.23 * period, 30e-12) for k in range(4)]
    write_wrdata(tmp_path / "lo.txt", time, lo)
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path), "--supply", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(printed["rejection_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(printed["s11_db"]) == pytest.approx(20 * math.log10(1 / 3), abs=0.05)
    assert float(printed["overlap_ps"]) == 0.0
    assert float(printed["width_ps"]) == pytest.approx(0.23 * period * 1e12, abs=2.0)


@pytest.mark.parametrize("amplitude_i, amplitude_q, q_phase", [(10e-3, 12e-3, -84.0), (12e-3, 10e-3, -96.0)])
def test_post_rx_prints_the_imbalance(tmp_path, capsys, amplitude_i, amplitude_q, q_phase):
    print(f"I {amplitude_i * 1e3:.0f} mV, Q {amplitude_q * 1e3:.0f} mV at {q_phase} degrees")
    time = uneven_time(stop=360e-9, step=5e-12)
    waves = {**port_waves(time, 100.0), **baseband(time, amplitude_i, amplitude_q, q_phase=q_phase)}
    write_wrdata(tmp_path / "rx.txt", time, [waves[name] for name in post_rx.SIGNALS])
    period = 1 / LO
    lo = [trapezoid_pulse(time, period, k * period / 4, 0.23 * period, 30e-12) for k in range(4)]
    write_wrdata(tmp_path / "lo.txt", time, lo)
    capsys.readouterr()
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path), "--supply", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_imbalance_db"]) == pytest.approx(20 * math.log10(12 / 10), abs=0.02)
    assert float(printed["phase_imbalance_deg"]) == pytest.approx(6.0, abs=0.1)


def rx_run(folder, stop=360e-9, overlap=0.0):
    """rx.txt and lo.txt of one run, with pulses that overlap their neighbour by a share of the period."""
    time = uneven_time(stop=stop, step=5e-12)
    waves = {**port_waves(time, 100.0), **baseband(time, 10e-3, 12e-3, far_i=1e-3, far_q=0.5e-3)}
    write_wrdata(folder / "rx.txt", time, [waves[name] for name in post_rx.SIGNALS])
    period = 1 / LO
    lo = [trapezoid_pulse(time, period, k * period / 4, (0.23 + overlap) * period, 30e-12) for k in range(4)]
    return time, lo


def test_post_rx_reads_a_known_overlap(tmp_path, capsys):
    time, lo = rx_run(tmp_path, overlap=0.05)
    write_wrdata(tmp_path / "lo.txt", time, lo)
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # Pulses of 0.28 periods overlap by 0.03 periods at half height, and by 0.5 ns more above 0.25 V
    expected = 1e12 * 0.03 / LO + 2 * (0.5 - 0.25 / 1.2) * 30
    assert float(printed["overlap_ps"]) == pytest.approx(expected, abs=2.0)


@pytest.mark.parametrize("wide, narrow", [(1, 3), (3, 0)])
def test_post_rx_takes_the_widest_overlap_and_the_narrowest_pulse(tmp_path, capsys, wide, narrow):
    time, _ = rx_run(tmp_path)
    period = 1 / LO
    shares = [0.23] * 4
    shares[wide], shares[narrow] = 0.26, 0.20
    lo = [trapezoid_pulse(time, period, k * period / 4, share * period, 30e-12) for k, share in enumerate(shares)]
    write_wrdata(tmp_path / "lo.txt", time, lo)
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overlap_ps"]) == pytest.approx(1e12 * 0.01 * period + 17.5, abs=2.0)
    assert float(printed["width_ps"]) == pytest.approx(1e12 * 0.20 * period, abs=2.0)


def test_post_rx_fails_on_a_cut_lo_file(tmp_path, capsys):
    # Cut inside an overlap, which once read as an overlap to the end of the window
    time, lo = rx_run(tmp_path, overlap=0.05)
    period = 1 / LO
    cut = np.searchsorted(time, 200e-9 + period * (0.25 - 0.01))
    write_wrdata(tmp_path / "lo.txt", time[:cut], [pulse[:cut] for pulse in lo])
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)]) == 1
    assert "not one run" in capsys.readouterr().err


def test_post_rx_fails_on_a_shifted_lo_file(tmp_path, capsys):
    time, lo = rx_run(tmp_path)
    write_wrdata(tmp_path / "lo.txt", time + 0.1e-9, lo)
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)]) == 1
    assert "not one run" in capsys.readouterr().err


def test_overlap_and_width_fail_on_a_short_waveform():
    period = 1 / 960e6
    time = np.arange(0, 250e-9, 2e-12)
    first = trapezoid_pulse(time, period, 0.0, 300e-12, 30e-12)
    second = trapezoid_pulse(time, period, 230e-12, 300e-12, 30e-12)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.overlap(time, first, second, 0.25, START, STOP)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.pulse_width(time, first, 0.6, START, STOP)


@pytest.mark.parametrize("phase", [0.0, 90.0, 135.0, 270.0])
def test_settling_tail_does_not_bias_the_gain(phase):
    # A 10 mV differential tail of 100 ns under a 10 mV tone, fitted over 0.8 periods of 4 MHz
    time = uneven_time(stop=320e-9)
    signals = {"time": time, **baseband(time, 10e-3, 10e-3, far_i=1e-3, far_q=1e-3)}
    tail = 10e-3 * np.exp(-(time - START) / 100e-9)
    shift = 10e-3 * np.cos(2 * math.pi * NEAR * time + math.radians(phase)) - 10e-3 * np.cos(2 * math.pi * NEAR * time)
    signals["bbip"] = signals["bbip"] + (shift + tail) / 2
    signals["bbin"] = signals["bbin"] - (shift + tail) / 2
    gain_i, gain_q, _ = measure.channel_gains(signals, NEAR, EMF, START, 300e-9, others=[FAR])
    assert gain_i == pytest.approx(20.0, abs=0.01)
    assert gain_q == pytest.approx(20.0, abs=0.01)


def test_tail_under_lo_ripple_is_still_fitted():
    # LO ripple of ten times the tail's residual power must not hide the tail
    time = uneven_time(stop=320e-9, step=5e-12)
    signals = {"time": time, **baseband(time, 10e-3, 10e-3, far_i=1e-3, far_q=1e-3, q_phase=45.0)}
    slow = 10e-3 * np.exp(-(time - START) / 100e-9)
    ripple = 0.5e-3 * np.cos(2 * math.pi * LO * time) + 0.3e-3 * np.cos(2 * math.pi * 2 * LO * time)
    for name, sign in (("bbip", 1), ("bbin", -1), ("bbqp", 1), ("bbqn", -1)):
        signals[name] = signals[name] + sign * (slow + ripple) / 2
    gain_i, gain_q, _ = measure.channel_gains(signals, NEAR, EMF, START, 300e-9, others=[FAR])
    assert gain_i == pytest.approx(20.0, abs=0.02)
    assert gain_q == pytest.approx(20.0, abs=0.02)


def test_ripple_alone_leaves_the_plain_fit():
    # A tone at 17 MHz that the fit does not know must not be taken for a tail
    time = uneven_time(stop=320e-9)
    signals = {"time": time, **baseband(time, 10e-3, 10e-3)}
    ripple = 0.2e-3 * np.cos(2 * math.pi * 17e6 * time + 1.0)
    signals["bbip"] = signals["bbip"] + ripple / 2
    signals["bbin"] = signals["bbin"] - ripple / 2
    gain_i, _, _ = measure.channel_gains(signals, NEAR, EMF, START, 300e-9)
    assert gain_i == pytest.approx(20.0, abs=0.02)


def test_post_rx_fails_on_a_truncated_run(tmp_path):
    time = uneven_time(stop=250e-9, step=5e-12)
    waves = {**port_waves(time, 100.0), **baseband(time, 10e-3, 12e-3)}
    write_wrdata(tmp_path / "rx.txt", time, [waves[name] for name in post_rx.SIGNALS])
    write_wrdata(tmp_path / "lo.txt", time, [waves["vs"]] * 4)
    assert post_rx.main(["--lo", str(LO), "--folder", str(tmp_path)]) == 1


def second_order_step(time, damping, natural):
    """Unit step response of a second-order system, starting at 50 ns."""
    shifted = np.clip(time - 50e-9, 0, None)
    if damping < 1:
        damped = natural * math.sqrt(1 - damping ** 2)
        phase = math.acos(damping)
        response = 1 - np.exp(-damping * natural * shifted) * np.sin(damped * shifted + phase) / math.sqrt(1 - damping ** 2)
    else:
        response = 1 - (1 + natural * shifted) * np.exp(-natural * shifted)
    return 0.5 + 0.1 * response


@pytest.mark.parametrize("damping, margin", [(0.5, 51.8), (0.3, 33.3), (0.7, 65.2)])
def test_phase_margin_of_known_loops(damping, margin):
    time = np.linspace(0, 600e-9, 60001)
    value = second_order_step(time, damping, 2 * math.pi * 30e6)
    found = measure.phase_margin_from_overshoot(measure.overshoot(time, value, 50e-9, 600e-9))
    assert found == pytest.approx(margin, abs=0.5)


def test_falling_step_gives_the_same_margin():
    time = np.linspace(0, 600e-9, 60001)
    value = 1.0 - second_order_step(time, 0.5, 2 * math.pi * 30e6)
    assert measure.phase_margin_from_overshoot(measure.overshoot(time, value, 50e-9, 600e-9)) == pytest.approx(51.8, abs=0.5)


def test_undamped_loop_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_from_overshoot(1.0)
