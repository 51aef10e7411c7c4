"""Tests of the loop and intercept figures"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from vitra import measure, post_iip3, post_loops

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        for index, value in enumerate(time):
            handle.write(" ".join(f"{value:.12e} {column[index]:.12e}" for column in columns) + "\n")


def step(time, start, damping, size=1e-3, natural=2 * math.pi * 40e6):
    shifted = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * shifted) * np.sin(damped * shifted + math.acos(damping))
    return size * (1 - decay / math.sqrt(1 - damping ** 2))


def loops_file(path, dampings):
    time = np.linspace(0, 700e-9, 70001)
    columns = [0.02 + step(time, start, damping) for (start, _), damping in zip(post_loops.STEPS.values(), dampings)]
    write_wrdata(path, time, columns)


def test_loops_take_the_worst_of_the_three_states(tmp_path, capsys):
    loops_file(tmp_path / "loops_off.txt", (0.5, 0.4, 0.3))
    loops_file(tmp_path / "loops_on.txt", (0.3, 0.5, 0.45))
    loops_file(tmp_path / "loops_pre.txt", (0.5, 0.6, 0.6))
    assert post_loops.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lna_pm_deg"]) == pytest.approx(33.3, abs=0.5)
    assert float(printed["buffer_dm_pm_deg"]) == pytest.approx(43.1, abs=0.5)
    assert float(printed["buffer_cm_pm_deg"]) == pytest.approx(33.3, abs=0.5)


def test_loops_take_the_precharge_state_when_it_is_worst(tmp_path, capsys):
    loops_file(tmp_path / "loops_off.txt", (0.5, 0.6, 0.6))
    loops_file(tmp_path / "loops_on.txt", (0.5, 0.6, 0.6))
    loops_file(tmp_path / "loops_pre.txt", (0.5, 0.3, 0.35))
    assert post_loops.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["buffer_dm_pm_deg"]) == pytest.approx(33.3, abs=0.5)
    assert float(printed["buffer_cm_pre_pm_deg"]) == pytest.approx(38.3, abs=0.5)
    assert float(printed["buffer_cm_pm_deg"]) == float(printed["buffer_cm_pre_pm_deg"])


def test_loops_fail_on_a_missing_state(tmp_path):
    loops_file(tmp_path / "loops_off.txt", (0.5, 0.4, 0.3))
    assert post_loops.main(["--folder", str(tmp_path)]) == 1
    loops_file(tmp_path / "loops_on.txt", (0.3, 0.5, 0.45))
    assert post_loops.main(["--folder", str(tmp_path)]) == 1


def intercept_outputs(time, intercept_i, intercept_q, gain=10.0, blocker_dbm=-30.0):
    """Differential outputs with a 4 MHz reference and a 2 MHz product set by a known intercept."""
    reference_emf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-60 / 10))
    blocker_emf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (blocker_dbm / 10))
    columns = []
    for intercept in (intercept_i, intercept_q):
        product = gain * blocker_emf / 2 * 10 ** (2 * (blocker_dbm - intercept) / 20)
        output = gain * reference_emf / 2 * np.cos(2 * math.pi * 4e6 * time) + product * np.cos(2 * math.pi * 2e6 * time)
        output = output + 0.05 * np.cos(2 * math.pi * 12e6 * time) + 0.02 * np.cos(2 * math.pi * 22e6 * time)
        columns += [0.6 + output / 2, 0.6 - output / 2]
    return columns


@pytest.mark.parametrize("intercepts", [(-10.0, -5.0), (-5.0, -10.0)])
def test_intercept_of_the_weaker_channel(tmp_path, capsys, intercepts):
    time = np.linspace(0, 600e-9, 60001)
    write_wrdata(tmp_path / "iip3.txt", time, intercept_outputs(time, *intercepts))
    assert post_iip3.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(-10.0, abs=0.1)


def test_intercept_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "iip3.txt").write_text("0 0.6 0 0.6 0 0.6 0 nan\n1e-9 0.6 1e-9 0.6 1e-9 0.6 1e-9 0.6\n")
    assert post_iip3.main(["--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_intercept_fails_on_a_value_that_is_not_finite(tmp_path, capsys, text):
    print(f"an iip3.txt with {text} on one output must fail")
    time = np.linspace(0, 600e-9, 60001)
    columns = intercept_outputs(time, -10.0, -5.0)
    columns[2][30000] = float(text)
    write_wrdata(tmp_path / "iip3.txt", time, columns)
    assert post_iip3.main(["--folder", str(tmp_path)]) == 1
    assert f"line 30001: '{text}' is not a finite number" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_intercept_refuses_a_blocker_level_that_is_not_finite(tmp_path, monkeypatch, capsys, text):
    print(f"a blocker level of {text} from the environment must fail")
    monkeypatch.setenv("SIGNOFF_BLOCKER_DBM", text)
    with pytest.raises(SystemExit) as stopped:
        post_iip3.main(["--folder", str(tmp_path)])
    assert stopped.value.code == 2
    assert f"'{text}' is not a finite number" in capsys.readouterr().err


def test_loops_fail_on_a_nan_in_one_state(tmp_path, capsys):
    print("a nan in one step response must fail, not leave the other state's margin")
    loops_file(tmp_path / "loops_off.txt", (0.5, 0.4, 0.3))
    loops_file(tmp_path / "loops_on.txt", (0.3, 0.5, 0.45))
    loops_file(tmp_path / "loops_pre.txt", (0.5, 0.6, 0.6))
    lines = (tmp_path / "loops_on.txt").read_text().splitlines()
    fields = lines[40000].split()
    fields[3] = "nan"
    lines[40000] = " ".join(fields)
    (tmp_path / "loops_on.txt").write_text("\n".join(lines) + "\n")
    assert post_loops.main(["--folder", str(tmp_path)]) == 1
    assert "loops_on.txt line 40001: 'nan' is not a finite number" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_core960_fails_on_a_value_that_is_not_finite(tmp_path, text):
    print(f"a core.txt with {text} at the port must fail")
    time = np.linspace(0, 320e-9, 64001)
    source = 2e-3 * np.cos(2 * math.pi * 964e6 * time)
    port = source / 3
    port[100] = float(text)
    write_wrdata(tmp_path / "core.txt", time, [source, port])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_core960.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "s11_db" not in result.stdout
    assert f"line 101: '{text}' is not a finite number" in result.stderr


def test_core960_reads_a_known_port(tmp_path):
    print("a port of 25 ohm reads -9.54 dB")
    time = np.linspace(0, 320e-9, 64001)
    source = 2e-3 * np.cos(2 * math.pi * 964e6 * time)
    write_wrdata(tmp_path / "core.txt", time, [source, source / 3])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_core960.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(20 * math.log10(1 / 3), abs=0.05)


def test_noise_figure_of_a_known_density():
    from vitra import noise
    kelvin = 300.0
    source = 4 * noise.BOLTZMANN * kelvin * 50
    reference = 4 * noise.BOLTZMANN * noise.REFERENCE_KELVIN * 50
    # Added noise of three times the reference gives 6.02 dB
    density = math.sqrt(source + 3 * reference)
    assert noise.noise_figure_db([density] * 4, kelvin) == pytest.approx(10 * math.log10(4), abs=0.01)


def test_noise_figure_averages_power_not_density():
    from vitra import noise
    kelvin = 290.0
    source = 4 * noise.BOLTZMANN * kelvin * 50
    densities = [math.sqrt(source * 2), math.sqrt(source * 6), math.sqrt(source * 2), math.sqrt(source * 6)]
    assert noise.noise_figure_db(densities, kelvin) == pytest.approx(10 * math.log10(4), abs=0.01)


def test_noise_figure_reads_four_phases(tmp_path):
    from vitra import noise
    for phase in range(1, 5):
        (tmp_path / f"noise_phase{phase}.txt").write_text(f" 4.0e+06  {phase * 1e-9:.6e}\n")
    assert noise.read_densities(str(tmp_path), 4e6) == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9])


@pytest.mark.parametrize("line", [" 1.0e+06  1.0e-09\n", " 4.0e+07  1.0e-09\n", " 1.0e-09\n", " 4.0e+06  1.0e-09\n 5.0e+06  1.0e-09\n"])
def test_noise_figure_fails_at_another_frequency(tmp_path, line):
    from vitra import noise
    for phase in range(1, 5):
        (tmp_path / f"noise_phase{phase}.txt").write_text(" 4.0e+06  1.0e-09\n" if phase < 4 else line)
    with pytest.raises(measure.MeasureError, match="noise_phase4.txt"):
        noise.read_densities(str(tmp_path), 4e6)


@pytest.mark.parametrize("line, part", [(" 4.0e+06  nan\n", "density"), (" 4.0e+06  inf\n", "density"),
                                        (" 4.0e+06  -inf\n", "density"), (" nan  1.0e-09\n", "frequency"),
                                        (" inf  1.0e-09\n", "frequency")])
def test_noise_figure_fails_on_a_value_that_is_not_finite(tmp_path, line, part):
    from vitra import noise
    print(f"a phase whose {part} reads '{line.strip()}' must fail")
    for phase in range(1, 5):
        (tmp_path / f"noise_phase{phase}.txt").write_text(" 4.0e+06  1.0e-09\n" if phase != 2 else line)
    with pytest.raises(measure.MeasureError, match=f"noise_phase2.txt {part}: .* is not a finite number"):
        noise.read_densities(str(tmp_path), 4e6)


def test_noise_figure_fails_on_three_phases(tmp_path):
    from vitra import noise
    for phase in range(1, 4):
        (tmp_path / f"noise_phase{phase}.txt").write_text(" 4.0e+06  1.0e-09\n")
    with pytest.raises(measure.MeasureError):
        noise.read_densities(str(tmp_path), 4e6)


def test_output_noise_is_referred_through_the_running_gain():
    from vitra import noise
    # 26.02 dB is a gain of 20 over half the EMF, 10 over the EMF, and both sidebands fold
    referred = noise.referred([10e-9, 20e-9], 20 * math.log10(20))
    assert referred == pytest.approx([1e-9 / math.sqrt(2), 2e-9 / math.sqrt(2)])
    # Output noise of twice the source's own through both sidebands reads 3.01 dB
    source = math.sqrt(4 * noise.BOLTZMANN * 290 * 50)
    output = [source * 10 * math.sqrt(2) * math.sqrt(2)] * 4
    assert noise.noise_figure_db(noise.referred(output, 20 * math.log10(20)), 290) == pytest.approx(3.01, abs=0.01)


def test_ring_decay_gives_the_damping():
    time = np.linspace(0, 300e-9, 30001)
    peaks = measure.half_cycle_peaks(time, 0.5 + step(time, 50e-9, 0.3), 50e-9, 300e-9)
    damping = measure.damping_from_peaks(peaks)
    assert damping == pytest.approx(0.3, abs=0.01)
    assert measure.phase_margin_from_damping(damping) == pytest.approx(33.3, abs=1)


def test_feedforward_peak_never_flatters_the_margin():
    time = np.linspace(0, 300e-9, 30001)
    bump = 1e-3 * np.clip(time - 50e-9, 0, None) / 5e-9 * np.exp(-np.clip(time - 50e-9, 0, None) / 5e-9)
    peaks = measure.half_cycle_peaks(time, 0.5 + step(time, 50e-9, 0.3) + bump, 50e-9, 300e-9)
    assert measure.damping_from_peaks(peaks) <= 0.31


def second_order_step(time, damping, start=50e-9, natural=2 * math.pi * 40e6):
    """Unit step of a second-order loop of any damping ratio, on a 0.5 V level."""
    shifted = np.clip(time - start, 0, None)
    scaled = natural * shifted
    if damping < 1:
        damped = math.sqrt(1 - damping ** 2)
        response = 1 - np.exp(-damping * scaled) * np.sin(damped * scaled + math.acos(damping)) / damped
    elif damping == 1:
        response = 1 - (1 + scaled) * np.exp(-scaled)
    else:
        root = math.sqrt(damping ** 2 - 1)
        fast, slow = damping + root, damping - root
        response = 1 + (slow * np.exp(-fast * scaled) - fast * np.exp(-slow * scaled)) / (fast - slow)
    return 0.5 + 1e-3 * response


def true_margin(damping):
    """Phase margin of the loop gain wn^2 / s(s + 2 zeta wn), whose closed loop has this damping.

    The crossover is found by bisection on the loop gain's magnitude.
    """
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(1 / (1j * middle * (1j * middle + 2 * damping))) > 1:
            low = middle
        else:
            high = middle
    return 90 - math.degrees(math.atan(low / (2 * damping)))


@pytest.mark.parametrize("damping, margin", [(0.3, 33.27), (0.5, 51.83), (0.7, 65.16), (0.8, 69.86)])
def test_margin_of_a_second_order_loop_is_exact(damping, margin):
    time = np.linspace(0, 600e-9, 60001)
    for value in (second_order_step(time, damping), 1.0 - second_order_step(time, damping)):
        peaks = measure.half_cycle_peaks(time, value, 50e-9, 600e-9)
        found = measure.phase_margin_from_damping(measure.damping_from_peaks(peaks))
        assert found == pytest.approx(margin, abs=0.3)
        assert true_margin(damping) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("damping", [0.83, 0.9, 1.0, 1.5, 3.0])
def test_margin_below_the_floor_is_a_true_lower_bound(damping):
    # An overshoot below 1% (damping above 0.826) reads as the margin of a 1% overshoot, 70.9 deg
    time = np.linspace(0, 600e-9, 60001)
    peaks = measure.half_cycle_peaks(time, second_order_step(time, damping), 50e-9, 600e-9)
    found = measure.phase_margin_from_damping(measure.damping_from_peaks(peaks))
    assert found == pytest.approx(70.90, abs=0.05)
    assert found <= true_margin(damping)


def test_lone_overshoot_gives_the_damping():
    # A 1.5% overshoot is a damping ratio of 0.8, which once read as 0.13 (15 deg)
    assert measure.damping_from_peaks([1.0, 0.01516]) == pytest.approx(0.8, abs=0.002)
    # A lone 16.3% overshoot cannot be a ring of 0.5, whose next peak (2.7%) would pass the floor,
    # so the ring decays by at least 1% / 16.3% over it
    assert measure.damping_from_peaks([1.0, 0.163]) == pytest.approx(0.664, abs=0.002)


def test_feedforward_hump_is_not_read_as_a_ring():
    # A 21.8% hump that settles with an undershoot below 1%, as the buffer's common-mode loop does
    time = np.linspace(0, 600e-9, 60001)
    shifted = np.clip(time - 50e-9, 0, None)
    value = 0.5 + 1e-3 * (1 + 0.45 * np.exp(-shifted / 10e-9) - 1.45 * np.exp(-shifted / 1.5e-9)
                          - 0.01 * (np.exp(-shifted / 80e-9) - np.exp(-shifted / 8e-9)))
    peaks = measure.half_cycle_peaks(time, value, 50e-9, 600e-9)
    assert peaks[1] == pytest.approx(0.218, abs=0.002)
    # 1% / 21.8% is a damping ratio of 0.70, against 0.44 for a ring with that overshoot
    margin = measure.phase_margin_from_damping(measure.damping_from_peaks(peaks))
    assert margin == pytest.approx(65.2, abs=0.2)


@pytest.mark.parametrize("peaks, damping", [([1.0, 0.3, 0.2], 0.128), ([1.0, 0.3, 0.05], 0.495),
                                            ([1.0, 0.3, 0.15, 0.1], 0.128)])
def test_slowest_half_cycle_sets_the_damping(peaks, damping):
    # Once later peaks show the ring, the overshoot itself is left out
    assert measure.damping_from_peaks(peaks) == pytest.approx(damping, abs=0.002)


def test_growing_ring_fails():
    with pytest.raises(measure.MeasureError, match="does not decay"):
        measure.damping_from_peaks([1.0, 0.3, 0.35])


def test_step_over_a_slower_correction_is_not_a_ring():
    time = np.linspace(0, 300e-9, 30001)
    shifted = np.clip(time - 50e-9, 0, None)
    value = 1e-3 * (1 - np.exp(-shifted / 3e-9)) * (1 + 0.4 * np.exp(-shifted / 20e-9))
    damping = measure.damping_from_peaks(measure.half_cycle_peaks(time, value, 50e-9, 300e-9))
    assert measure.phase_margin_from_damping(damping) > 60
