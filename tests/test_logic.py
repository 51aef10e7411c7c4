"""Tests of the logic bench's failure count and its failed runs"""

import os
import shutil
import subprocess
import sys

import pytest

from vitra import logic
from vitra.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINISH = "benches/logic/vitra_cal_bench.sv:431: $finish called at 302143809 (1ps)\n"


def test_count_reads_a_known_count():
    print("a run with progress lines, failure lines and a count of 3")
    text = ("power-up with PD high: DACI 32 DACQ 32\n"
            "FAIL sweep 4: DACI 1, expected 0 (at 16759.727 ns)\n"
            "97 calibrations checked\n"
            "failures = 3\n" + FINISH)
    assert logic.count_failures(text, "bench") == 3


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures: 2", "failures =",
                                  "failures = 2.0", "Failures = 2", "failures = 1 2", "failures = nan",
                                  "failures = inf", "failures = -inf"])
def test_count_fails_on_a_garbled_line(line):
    print(f"a garbled count '{line}' must fail")
    with pytest.raises(MeasureError, match="garbled"):
        logic.count_failures(f"97 calibrations checked\n{line}\n" + FINISH, "bench")


def test_count_fails_on_a_missing_line():
    print("a run that printed no count must fail")
    with pytest.raises(MeasureError, match="no failure count"):
        logic.count_failures("97 calibrations checked\n" + FINISH, "bench")


def test_count_fails_on_a_doubled_line():
    print("a run that printed its count twice must fail, even with equal counts")
    with pytest.raises(MeasureError, match="2 failure counts"):
        logic.count_failures("failures = 0\nfailures = 0\n" + FINISH, "bench")


def test_count_fails_without_finish():
    print("a run that stopped before $finish must fail")
    with pytest.raises(MeasureError, match="finish"):
        logic.count_failures("97 calibrations checked\nfailures = 0\n", "bench")


def test_bench_fails_without_icarus(tmp_path):
    print("with no iverilog or vvp on PATH the bench exits non-zero and prints no figure")
    result = subprocess.run([sys.executable, "-m", "vitra.logic", "--out", str(tmp_path)], cwd=ROOT,
                            env={"PATH": str(tmp_path), "PYTHONPATH": ROOT}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "not on PATH" in result.stderr


def test_bench_fails_when_a_source_is_missing(tmp_path):
    print("a tree without the sources makes iverilog fail, and the bench with it")
    result = subprocess.run([sys.executable, "-m", "vitra.logic", "--root", str(tmp_path), "--out",
                             str(tmp_path / "out")], cwd=ROOT, env={**os.environ, "PYTHONPATH": ROOT},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "iverilog exited" in result.stderr


def test_bench_fails_when_vvp_fails(tmp_path):
    print("a vvp that exits with an error voids the run")
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    (tools / "vvp").write_text("#!/bin/sh\necho 'failures = 0'\nexit 3\n")
    (tools / "vvp").chmod(0o755)
    result = subprocess.run([sys.executable, "-m", "vitra.logic", "--out", str(tmp_path / "out")], cwd=ROOT,
                            env={"PATH": f"{tools}:/usr/bin:/bin", "PYTHONPATH": ROOT},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "vvp exited with 3" in result.stderr
