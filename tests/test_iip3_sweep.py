"""Tests of the IIP3 sweep's fit"""

import pytest

from vitra import iip3_sweep, measure


def write_run(folder, name, blocker, product, gain=30.0):
    run = folder / "spec" / "iip3_sweep" / name
    run.mkdir(parents=True)
    intercept = blocker + (blocker - product) / 2
    (run / "post.log").write_text(f"post_iip3: reading\nblocker_dbm = {blocker}\ngain_db = {gain}\n"
                                 f"product_dbm = {product}\niip3_dbm = {intercept}\n")


def test_known_intercept(tmp_path, capsys):
    # A product of slope 3 through an intercept of -12 dBm: product = 3 P + 24
    for index, blocker in enumerate((-40, -30, -20)):
        write_run(tmp_path, f"tt_{index}", blocker, 3 * blocker + 24)
    assert iip3_sweep.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["slope_db_per_db"]) == pytest.approx(3.0, abs=1e-3)
    assert float(printed["iip3_fitted_dbm"]) == pytest.approx(-12.0, abs=0.01)
    assert float(printed["iip3_slope3_dbm"]) == pytest.approx(-12.0, abs=0.01)


def test_slope_two_is_not_three(tmp_path):
    levels = [{"blocker_dbm": blocker, "product_dbm": 2 * blocker + 10} for blocker in (-40, -30, -20)]
    result = iip3_sweep.fit(levels)
    assert result["slope"] == pytest.approx(2.0)
    assert result["iip3_fitted_dbm"] == pytest.approx(-10.0)


def test_too_few_levels_fail(tmp_path):
    write_run(tmp_path, "a", -40, -96)
    write_run(tmp_path, "b", -30, -66)
    assert iip3_sweep.main([str(tmp_path)]) == 1


def test_garbled_and_doubled_logs_fail(tmp_path):
    run = tmp_path / "run.log"
    run.write_text("blocker_dbm = -40\ngain_db = x30\nproduct_dbm = -96\niip3_dbm = -12\n")
    with pytest.raises(measure.MeasureError):
        iip3_sweep.read_level(run)
    run.write_text("blocker_dbm = -40\nblocker_dbm = -30\ngain_db = 30\nproduct_dbm = -96\niip3_dbm = -12\n")
    with pytest.raises(measure.MeasureError):
        iip3_sweep.read_level(run)
    run.write_text("blocker_dbm = -40\ngain_db = 30\n")
    with pytest.raises(measure.MeasureError):
        iip3_sweep.read_level(run)


def test_no_runs_fail(tmp_path):
    assert iip3_sweep.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["blocker_dbm", "gain_db", "product_dbm", "iip3_dbm"])
@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_fails(tmp_path, name, text):
    print(f"a run log with {name} = {text} must fail")
    run = tmp_path / "post.log"
    figures = {"blocker_dbm": "-40", "gain_db": "30", "product_dbm": "-96", "iip3_dbm": "-12"}
    figures[name] = text
    run.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    with pytest.raises(measure.MeasureError, match=f"{name}: '{text}' is not a finite number"):
        iip3_sweep.read_level(run)


def test_sweep_with_a_level_that_is_not_finite_fails(tmp_path, capsys):
    for index, blocker in enumerate((-40, -30, -20)):
        write_run(tmp_path, f"tt_{index}", blocker, 3 * blocker + 24)
    run = tmp_path / "spec" / "iip3_sweep" / "tt_3"
    run.mkdir(parents=True)
    (run / "post.log").write_text("blocker_dbm = -10\ngain_db = 30\nproduct_dbm = nan\niip3_dbm = nan\n")
    assert iip3_sweep.main([str(tmp_path)]) == 1
    assert "not a finite number" in capsys.readouterr().err
