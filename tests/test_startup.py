"""Tests of the start-up figure"""

import math

import numpy as np
import pytest

from vitra import measure, post_startup

SUPPLY = 1.2
ENABLE = 10e-9
READY = ENABLE + 9.5 * 64 / 433e6
STOP = READY + 260e-9
FINALS = {"vbn": 0.5, "vdac": 0.7, "cm_i": 0.6, "cm_q": 0.62}
# A signal that a test leaves out settles with this time constant
DEFAULT_TAU = 10e-9


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        for index, value in enumerate(time):
            handle.write(" ".join(f"{value:.12e} {column[index]:.12e}" for column in columns) + "\n")


def exponential(time, final, tau, start=ENABLE):
    """Rise from zero at start towards final with time constant tau."""
    return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def startup_file(path, waves=None, taus=None, stop=STOP, enable=((ENABLE, None),), ready=READY):
    """A start-up run: EN edges, MUTE from the first enable to READY, and the settling signals."""
    time = np.arange(0, stop, 0.1e-9)
    on = np.zeros(time.shape)
    for rise, fall in enable:
        on[(time >= rise) & (time < (fall if fall is not None else math.inf))] = SUPPLY
    mute = np.where((time >= enable[0][0]) & (time < ready), SUPPLY, 0.0)
    if waves is None:
        named = [name for name in post_startup.SETTLED if name != "vdac"]
        waves = {name: (lambda time, final=FINALS[name], tau=tau: exponential(time, final, tau))
                 for name, tau in zip(named, taus)}
    default = {name: (lambda time, final=FINALS[name]: exponential(time, final, DEFAULT_TAU))
               for name in post_startup.SETTLED}
    waves = {name: waves.get(name, default[name])(time) for name in post_startup.SETTLED}
    write_wrdata(path, time, [on, mute] + [waves[name] for name in post_startup.SETTLED])


def run_post(folder, capsys):
    code = post_startup.main(["--folder", str(folder), "--supply", str(SUPPLY)])
    captured = capsys.readouterr()
    return code, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


@pytest.mark.parametrize("taus, slowest", [((20e-9, 30e-9, 60e-9), "cm_q"), ((60e-9, 30e-9, 20e-9), "vbn")])
def test_slowest_signal_sets_the_figure(tmp_path, capsys, taus, slowest):
    startup_file(tmp_path / "startup.txt", taus=taus)
    code, printed, _ = run_post(tmp_path, capsys)
    assert code == 0
    # An exponential reaches 1% of its final value after tau ln 100
    assert float(printed["settle_ns"]) == pytest.approx(60 * math.log(100), abs=0.3)
    assert float(printed[f"{slowest}_ns"]) == pytest.approx(60 * math.log(100), abs=0.3)
    assert float(printed["cm_i_ns"]) == pytest.approx(30 * math.log(100), abs=0.3)
    assert float(printed["ready_ns"]) == pytest.approx(1e9 * (READY - ENABLE), abs=0.2)


def test_falling_signal_settles_from_above(tmp_path, capsys):
    waves = {"vbn": lambda time: exponential(time, 0.5, 20e-9),
             "cm_i": lambda time: 0.6 + 0.3 * np.exp(-np.clip(time - ENABLE, 0, None) / 50e-9),
             "cm_q": lambda time: exponential(time, 0.62, 20e-9)}
    startup_file(tmp_path / "startup.txt", waves=waves)
    code, printed, _ = run_post(tmp_path, capsys)
    assert code == 0
    # 0.3 V falls to 6 mV above 0.6 V after 50 ns ln 50
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(50), abs=0.3)


def test_final_value_is_that_of_normal_operation(tmp_path, capsys):
    # The common mode settles during HOLD, then steps by 3% at READY
    def stepped(time):
        return exponential(time, 0.6, 20e-9) + 0.018 * (1 - np.exp(-np.clip(time - READY, 0, None) / 10e-9))

    waves = {"vbn": lambda time: exponential(time, 0.5, 20e-9), "cm_i": stepped,
             "cm_q": lambda time: exponential(time, 0.62, 20e-9)}
    startup_file(tmp_path / "startup.txt", waves=waves)
    code, printed, _ = run_post(tmp_path, capsys)
    assert code == 0
    # Referred to 0.618 V the band is 6.18 mV wide, so it is entered 10 ns ln(18 / 6.18) after READY
    expected = 1e9 * (READY - ENABLE) + 10 * math.log(0.018 / 0.00618)
    assert float(printed["cm_i_ns"]) == pytest.approx(expected, abs=0.3)
    assert float(printed["settle_ns"]) > 1400


def test_slow_tail_past_the_window_fails(tmp_path, capsys):
    # A 3% tail of 1 us settles after 1 us ln 3 (1099 ns), while the last 20 ns before READY
    # would have read about 210 ns
    def tail(time):
        return 0.6 * (1 - 0.03 * np.exp(-np.clip(time - ENABLE, 0, None) / 1e-6)) * (time >= ENABLE)

    waves = {"vbn": lambda time: exponential(time, 0.5, 20e-9), "cm_i": tail,
             "cm_q": lambda time: exponential(time, 0.62, 20e-9)}
    startup_file(tmp_path / "startup.txt", waves=waves)
    code, _, message = run_post(tmp_path, capsys)
    assert code == 1
    assert "cm_i" in message and "not final" in message


def test_tail_that_ends_before_the_windows_passes(tmp_path, capsys):
    # The same 3% tail with 100 ns settles after 100 ns ln 3 and is gone by READY
    def tail(time):
        return 0.6 * (1 - 0.03 * np.exp(-np.clip(time - ENABLE, 0, None) / 100e-9)) * (time >= ENABLE)

    waves = {"vbn": lambda time: exponential(time, 0.5, 20e-9), "cm_i": tail,
             "cm_q": lambda time: exponential(time, 0.62, 20e-9)}
    startup_file(tmp_path / "startup.txt", waves=waves)
    code, printed, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert float(printed["cm_i_ns"]) == pytest.approx(100 * math.log(3), abs=0.3)


def test_final_value_rejects_a_drift_in_either_direction():
    # A drift of 1% a microsecond is taken to go on for 19 more windows
    time = np.linspace(0, 400e-9, 4001)
    for sign in (1, -1):
        value = 0.6 + sign * 0.006 * time / 1e-6
        with pytest.raises(measure.MeasureError, match="not final"):
            measure.final_value(time, value, 200e-9, 50e-9)
    final, remaining = measure.final_value(time, 0.6 + 0.0006 * time / 1e-6, 200e-9, 50e-9)
    assert final == pytest.approx(0.6 + 0.0006 * 0.325, rel=1e-6)
    assert remaining == pytest.approx(19 * 0.0006 * 0.05 / final, rel=1e-3)


def test_final_value_follows_a_fast_recovery():
    # A 1.2% step recovering with 60 ns still lies 0.03% low over the last window, 200 to 250 ns
    time = np.linspace(0, 400e-9, 4001)
    value = 0.6 * (1 - 0.012 * np.exp(-time / 60e-9))
    final, remaining = measure.final_value(time, value, 100e-9, 50e-9)
    low = 0.012 * 60 / 50 * (math.exp(-200 / 60) - math.exp(-250 / 60))
    assert final == pytest.approx(0.6 * (1 - low), rel=1e-5)
    assert remaining == pytest.approx(low / (1 - low), rel=0.01)


@pytest.mark.parametrize("dipped_name, steady_name", [("cm_i", "cm_q"), ("cm_q", "cm_i")])
def test_step_at_ready_is_printed_apart(tmp_path, capsys, dipped_name, steady_name):
    # The common mode settles before READY, dips by 1.2% at READY and recovers in 60 ns

    def dipped(time):
        return exponential(time, 0.6, 30e-9) * (1 - 0.012 * np.exp(-np.clip(time - READY, 0, None) / 60e-9)
                                                * (time >= READY))

    waves = {"vbn": lambda time: exponential(time, 0.5, 20e-9), dipped_name: dipped,
             steady_name: lambda time: exponential(time, 0.62, 20e-9)}
    startup_file(tmp_path / "startup.txt", waves=waves)
    code, printed, _ = run_post(tmp_path, capsys)
    assert code == 0
    # The last window still lies 0.03% low, which widens the band by as much
    low = 0.012 * 60 / 50 * (math.exp(-200 / 60) - math.exp(-250 / 60))
    assert float(printed[f"{dipped_name}_ns"]) == pytest.approx(-30 * math.log(0.01 + 0.99 * low), abs=0.3)
    assert float(printed[f"{dipped_name}_release_pct"]) == pytest.approx(-100 * (0.012 - low) / (1 - low),
                                                                         abs=0.002)
    assert float(printed[f"{steady_name}_release_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["release_pct"]) == pytest.approx(100 * (0.012 - low) / (1 - low), abs=0.002)


def test_run_that_ends_before_the_windows_fails(tmp_path, capsys):
    startup_file(tmp_path / "startup.txt", taus=(20e-9, 30e-9, 40e-9), stop=READY + 150e-9)
    code, _, message = run_post(tmp_path, capsys)
    assert code == 1
    assert "before the windows" in message


def test_second_enable_edge_fails(tmp_path, capsys):
    startup_file(tmp_path / "startup.txt", taus=(20e-9, 30e-9, 40e-9),
                 enable=((ENABLE, 500e-9), (600e-9, None)))
    assert run_post(tmp_path, capsys)[0] == 1


def test_run_without_ready_fails(tmp_path, capsys):
    startup_file(tmp_path / "startup.txt", taus=(20e-9, 30e-9, 40e-9), ready=2 * STOP)
    code, _, message = run_post(tmp_path, capsys)
    assert code == 1
    assert "MUTE" in message


def test_signal_outside_its_band_at_the_end_fails():
    time = np.linspace(0, 400e-9, 4001)
    value = np.where(time < 390e-9, 0.6, 0.7)
    with pytest.raises(measure.MeasureError, match="outside its band"):
        measure.settle_time(time, value, 0.0, 0.6, 400e-9)


def test_missing_run_fails(tmp_path, capsys):
    code, _, message = run_post(tmp_path, capsys)
    assert code == 1
    assert "cannot read" in message


def test_garbled_run_fails(tmp_path, capsys):
    startup_file(tmp_path / "startup.txt", taus=(20e-9, 30e-9, 40e-9))
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    code, _, message = run_post(tmp_path, capsys)
    assert code == 1
    assert "line 5001" in message


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_run_with_a_value_that_is_not_finite_fails(tmp_path, capsys, text):
    print(f"a start-up run with {text} in the common mode must fail")
    startup_file(tmp_path / "startup.txt", taus=(20e-9, 30e-9, 40e-9))
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    fields = lines[5000].split()
    fields[9] = text
    lines[5000] = " ".join(fields)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    capsys.readouterr()
    code, printed, message = run_post(tmp_path, capsys)
    assert code == 1
    assert printed == {}
    assert f"line 5001: '{text}' is not a finite number" in message


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_supply_that_is_not_finite_fails(tmp_path, capsys, text):
    startup_file(tmp_path / "startup.txt", taus=(20e-9, 30e-9, 40e-9))
    with pytest.raises(SystemExit) as stopped:
        post_startup.main(["--folder", str(tmp_path), "--supply", text])
    assert stopped.value.code == 2
    assert f"'{text}' is not a finite number" in capsys.readouterr().err
