"""Tests of the step-at-READY figures"""

import math
import os

import numpy as np
import pytest

from vitra import measure, release

READY = 300e-9


def record(path, tau_i, step_i, tau_q, step_q, final=(2e-3, -1e-3), stop=READY + 300e-9, points=3001):
    """A release.txt with exponential steps of known size and time constant after READY."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - READY, 0, None)
    columns = []
    for tau, step, level in ((tau_i, step_i, final[0]), (tau_q, step_q, final[1])):
        output = level + np.where(time >= READY, step * np.exp(-after / tau), 0.0)
        columns.append(output)
    columns += [np.full_like(time, final[0]), np.full_like(time, final[1])]
    with open(path, "w") as handle:
        for index, value in enumerate(time):
            handle.write(" ".join(f"{value:.12e} {column[index]:.12e}" for column in columns) + "\n")


def test_settling_of_a_known_exponential(tmp_path):
    print("a 20 mV step decaying with 50 ns reaches 8 mV after 50 ln 2.5 ns")
    record(tmp_path / "release.txt", 50e-9, 20e-3, 30e-9, 5e-3)
    result = release.figures(str(tmp_path / "release.txt"), READY)
    assert result["settle_i_ns"] == pytest.approx(50 * math.log(2.5), abs=0.3)
    assert result["settle_q_ns"] == 0.0
    assert result["peak_i_mv"] == pytest.approx(20.0, abs=0.05)
    assert result["settle_ns"] == result["settle_i_ns"]
    assert result["peak_mv"] == pytest.approx(20.0, abs=0.05)


def test_the_worse_channel_is_taken_in_both_orders(tmp_path):
    print("the weaker channel sets the figure whether it is I or Q")
    record(tmp_path / "first.txt", 40e-9, -30e-3, 20e-9, 10e-3)
    record(tmp_path / "second.txt", 20e-9, 10e-3, 40e-9, -30e-3)
    first = release.figures(str(tmp_path / "first.txt"), READY)
    second = release.figures(str(tmp_path / "second.txt"), READY)
    assert first["settle_ns"] == pytest.approx(40 * math.log(30 / 8), abs=0.3)
    assert second["settle_ns"] == pytest.approx(first["settle_ns"])
    assert first["peak_mv"] == second["peak_mv"] == pytest.approx(30.0, abs=0.05)


def test_a_step_of_the_wrong_sign_still_counts(tmp_path):
    record(tmp_path / "release.txt", 60e-9, -16e-3, 10e-9, 1e-3)
    assert release.figures(str(tmp_path / "release.txt"), READY)["settle_i_ns"] == pytest.approx(60 * math.log(2), abs=0.3)


def test_a_record_cut_after_ready_fails(tmp_path):
    print("a record that stops 100 ns after READY cannot show the 200 ns figure")
    record(tmp_path / "release.txt", 50e-9, 20e-3, 30e-9, 5e-3, stop=READY + 100e-9, points=2001)
    with pytest.raises(measure.MeasureError, match="record ends"):
        release.figures(str(tmp_path / "release.txt"), READY)


def test_an_output_outside_the_band_at_the_end_fails(tmp_path):
    record(tmp_path / "release.txt", 1e-6, 30e-3, 30e-9, 5e-3)
    with pytest.raises(measure.MeasureError, match="still"):
        release.figures(str(tmp_path / "release.txt"), READY)


def test_a_record_that_starts_after_ready_fails(tmp_path):
    record(tmp_path / "release.txt", 50e-9, 20e-3, 30e-9, 5e-3)
    with pytest.raises(measure.MeasureError, match="starts after READY"):
        release.figures(str(tmp_path / "release.txt"), -1e-9)


def test_garbled_and_missing_records_fail(tmp_path):
    record(tmp_path / "release.txt", 50e-9, 20e-3, 30e-9, 5e-3)
    lines = (tmp_path / "release.txt").read_text().splitlines()
    lines[1500] = lines[1500].replace(lines[1500].split()[3], "garbage", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        release.figures(str(tmp_path / "garbled.txt"), READY)
    lines[1500] = " ".join(lines[1500].split()[:3])
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        release.figures(str(tmp_path / "short.txt"), READY)
    with pytest.raises(measure.MeasureError):
        release.figures(str(tmp_path / "missing.txt"), READY)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_values_that_are_not_finite_fail(tmp_path, text):
    record(tmp_path / "release.txt", 50e-9, 20e-3, 30e-9, 5e-3)
    lines = (tmp_path / "release.txt").read_text().splitlines()
    fields = lines[2000].split()
    fields[3] = text
    lines[2000] = " ".join(fields)
    (tmp_path / "release.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        release.figures(str(tmp_path / "release.txt"), READY)


def test_a_final_level_that_moves_fails(tmp_path):
    record(tmp_path / "release.txt", 50e-9, 20e-3, 30e-9, 5e-3)
    lines = (tmp_path / "release.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[5] = "5.0e-03"
    lines[10] = " ".join(fields)
    (tmp_path / "release.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not constant"):
        release.figures(str(tmp_path / "release.txt"), READY)


def test_the_first_two_samples_take_codes_near_both_ends():
    assert release.FORCED[1] == (4, 59)
    assert release.FORCED[2] == (59, 4)


def test_the_command_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert release.main([]) == 2
