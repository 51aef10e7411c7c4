"""Tests of the run-time table"""

import os

import pytest

from vitra import run_times


def make_run(folder, bench, run, minutes):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.sp").write_text("deck\n")
    (path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (path / "run.log").write_text("done\n")
    os.utime(path / "run.log.cmd", (1000.0, 1000.0))
    os.utime(path / "run.log", (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_minutes_per_bench(tmp_path):
    make_run(tmp_path, "chip", "tt", 40)
    make_run(tmp_path, "chip", "slow", 30)
    make_run(tmp_path, "loops", "tt", 2)
    runs = run_times.run_minutes(tmp_path)
    assert sorted(value for _, value in runs["chip"]) == pytest.approx([30, 40])
    text = run_times.table(runs)
    assert "     - 70.0" in text and "     - 72.0" in text


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "chip", "tt", 40)
    os.remove(tmp_path / "chip" / "tt" / "run.log")
    with pytest.raises(RuntimeError):
        run_times.run_minutes(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_times.run_minutes(tmp_path)


def test_fault_runs_apart(tmp_path):
    make_run(tmp_path, "spec/loops", "tt", 2)
    make_run(tmp_path, "faults/open_cap/run/spec/loops", "tt", 3)
    runs = run_times.run_minutes(tmp_path)
    assert [value for _, value in runs["loops"]] == pytest.approx([2])
    assert [value for _, value in runs["loops, fault open_cap"]] == pytest.approx([3])


def test_command_runs_count(tmp_path):
    print("a command bench's run counts from its command to its log")
    path = tmp_path / "offset" / "tt_sample_1"
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("python3 -m vitra.offset\n")
    (path / "command.log").write_text("done\n")
    os.utime(path / "command.log.cmd", (1000.0, 1000.0))
    os.utime(path / "command.log", (1090.0, 1090.0))
    make_run(tmp_path, "loops", "tt", 2)
    runs = run_times.run_minutes(tmp_path)
    assert [value for _, value in runs["offset"]] == pytest.approx([1.5])
    assert [value for _, value in runs["loops"]] == pytest.approx([2])
