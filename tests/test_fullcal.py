"""Tests of the full calibration's replay and residual"""

import numpy as np
import pytest

from vitra import measure, post_fullcal

SUPPLY = 1.2
PERIOD = 147.8e-9
ENABLE = 20e-9


def search_waveforms(decisions, residual_mv=(1.5, -2.0), wrong_step=None):
    """Waveforms of a search from mid-scale; decisions holds the comparator levels of I and Q per strobe."""
    time = np.arange(0, 1.9e-6, 0.25e-9)
    edges = ENABLE + PERIOD / 2 + PERIOD * np.arange(12)
    signals = {name: np.zeros_like(time) for name in post_fullcal.SIGNALS}
    signals["time"] = time
    signals["en_pin"][time >= ENABLE] = SUPPLY
    for edge in edges:
        signals["calclk"][(time >= edge) & (time < edge + PERIOD / 2)] = SUPPLY

    # Codes change on the rising edge, strobes sit in the low phase
    codes = {"i": 32, "q": 32}
    history = []
    for step in range(6):
        strobe = edges[3 + step] + PERIOD / 2
        signals["cmpen"][(time >= strobe) & (time < strobe + PERIOD / 2 - 1e-9)] = SUPPLY
        trial = 1 << (5 - step)
        for index, channel in enumerate("iq"):
            level = decisions[step][index]
            signals[f"cmp{channel}"][time >= strobe + 1e-9] = SUPPLY * level
            if level:
                codes[channel] &= ~trial
            if trial > 1:
                codes[channel] |= trial >> 1
        if step == wrong_step:
            codes["i"] ^= 1
        history.append((edges[4 + step], dict(codes)))
    for channel in "iq":
        value = np.full_like(time, 32)
        for edge, step_codes in history:
            value[time >= edge] = step_codes[channel]
        for bit in range(6):
            signals[f"{channel}{bit}"] = SUPPLY * ((value.astype(int) >> bit) & 1)
    ready = edges[9]
    signals["ready"][time >= ready] = SUPPLY
    signals["mute"][(time >= ENABLE) & (time < ready)] = SUPPLY
    signals["bbip"][:] = 0.6 + 0.5e-3 * residual_mv[0]
    signals["bbin"][:] = 0.6 - 0.5e-3 * residual_mv[0]
    signals["bbqp"][:] = 0.6 + 0.5e-3 * residual_mv[1]
    signals["bbqn"][:] = 0.6 - 0.5e-3 * residual_mv[1]
    return signals, codes, ready


def write(folder, signals):
    names = post_fullcal.SIGNALS
    rows = np.column_stack([column for name in names for column in (signals["time"], signals[name])])
    np.savetxt(folder / "fullcal.txt", rows, fmt="%.9e")


def figures(tmp_path, capsys):
    assert post_fullcal.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_search_is_replayed(tmp_path, capsys):
    decisions = [(1, 0), (0, 0), (1, 1), (0, 1), (1, 0), (0, 1)]
    signals, codes, ready = search_waveforms(decisions)
    write(tmp_path, signals)
    printed = figures(tmp_path, capsys)
    assert int(printed["code_i"]) == codes["i"]
    assert int(printed["code_q"]) == codes["q"]
    assert float(printed["ready_ns"]) == pytest.approx(1e9 * (ready - ENABLE), abs=0.5)
    assert float(printed["first_strobe_ns"]) == pytest.approx(1e9 * 4 * PERIOD, abs=0.5)
    assert float(printed["residual_i_mv"]) == pytest.approx(1.5, abs=1e-3)
    assert float(printed["residual_q_mv"]) == pytest.approx(-2.0, abs=1e-3)
    assert float(printed["residual_mv"]) == pytest.approx(2.0, abs=1e-3)


def test_worst_channel_in_both_orders(tmp_path, capsys):
    signals, _, _ = search_waveforms([(0, 0)] * 6, residual_mv=(-3.0, 2.5))
    write(tmp_path, signals)
    assert float(figures(tmp_path, capsys)["residual_mv"]) == pytest.approx(3.0, abs=1e-3)


def test_a_wrong_code_step_fails(tmp_path):
    signals, _, _ = search_waveforms([(1, 0)] * 6, wrong_step=2)
    write(tmp_path, signals)
    assert post_fullcal.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 1


def test_truncated_run_fails(tmp_path):
    signals, _, ready = search_waveforms([(1, 1)] * 6)
    keep = signals["time"] < ready + 100e-9
    write(tmp_path, {name: value[keep] for name, value in signals.items()})
    assert post_fullcal.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "fullcal.txt").write_text("0 1 0\n")
    assert post_fullcal.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 1


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_residual_that_is_not_finite_fails(tmp_path, capsys, text):
    print(f"a Q output of {text} after READY must fail, not leave the I residual as the worst")
    signals, _, ready = search_waveforms([(1, 0)] * 6, residual_mv=(1.65, 0.2))
    index = int(np.searchsorted(signals["time"], ready + 300e-9))
    signals["bbqp"][index] = float(text)
    write(tmp_path, signals)
    assert post_fullcal.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 1
    captured = capsys.readouterr()
    assert "residual_mv" not in captured.out
    assert f"line {index + 1}: '{text}' is not a finite number" in captured.err


def test_worst_residual_refuses_a_channel_that_is_not_finite(monkeypatch, tmp_path):
    print("a Q residual of nan from the averaging must fail the worst residual")
    signals, _, _ = search_waveforms([(1, 0)] * 6, residual_mv=(1.65, 0.2))
    write(tmp_path, signals)
    means = iter([1.65e-3, float("nan")])
    monkeypatch.setattr(measure, "mean", lambda *arguments: next(means))
    with pytest.raises(measure.MeasureError, match="residual_mv"):
        post_fullcal.figures(str(tmp_path), SUPPLY, 150e-9, 300e-9)
