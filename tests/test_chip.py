"""Tests of the search check and gain of the chip bench"""

import math

import numpy as np
import pytest

from vitra import measure, post_chip

SUPPLY = 1.2
LO = 868e6
PERIOD = 1 / (LO / 128)


def square(time, period, delay):
    return SUPPLY * (np.mod(time - delay, period) < period / 2)


def search_waves(decisions, preset=0b100010, wrong_bit=None, ready_late=0.0):
    """Waveforms of a two-step search: the comparator levels before each rising CALCLK edge."""
    time = np.arange(0, 700e-9, 0.04e-9)
    calclk = square(time, PERIOD, 0.0)
    edges = [PERIOD, 2 * PERIOD]
    waves = {"time": time, "calclk": calclk}
    codes = {}
    for channel in "iq":
        value = preset
        history = np.full(time.shape, value)
        for step, edge in enumerate(edges):
            trial = 1 << (1 - step)
            if decisions[channel][step]:
                value &= ~trial
            if trial > 1:
                value |= trial >> 1
            history = np.where(time > edge + 1e-9, value, history)
        codes[channel] = history
        high = np.zeros(time.shape)
        for step, edge in enumerate(edges):
            if decisions[channel][step]:
                high = np.where((time > edge - 0.6 * PERIOD) & (time < edge + 0.4 * PERIOD), SUPPLY, high)
        waves[f"cmp{channel}"] = high
    for channel in "iq":
        for bit in range(6):
            level = ((codes[channel] >> bit) & 1) * SUPPLY
            if wrong_bit == (channel, bit):
                level = np.where(time > edges[1] + 1e-9, SUPPLY - level, level)
            waves[f"{channel}{bit}"] = level
    waves["ready"] = SUPPLY * (time > edges[1] + 1.5e-9 + ready_late)

    # Outputs carry 10 mV I and 8 mV Q at 4 MHz after READY, source EMF 20 mV
    tone = 2 * math.pi * 4e6 * time
    waves["vs"] = 20e-3 * np.cos(2 * math.pi * (LO + 4e6) * time)
    waves["bbip"] = 0.6 + 5e-3 * np.cos(tone)
    waves["bbin"] = 0.6 - 5e-3 * np.cos(tone)
    waves["bbqp"] = 0.6 + 4e-3 * np.sin(tone)
    waves["bbqn"] = 0.6 - 4e-3 * np.sin(tone)
    return waves


@pytest.mark.parametrize("decisions, expected", [
    ({"i": (False, False), "q": (True, True)}, {"i": 0b100011, "q": 0b100000}),
    ({"i": (True, False), "q": (False, True)}, {"i": 0b100001, "q": 0b100010}),
])
def test_consistent_search_passes(decisions, expected):
    waves = search_waves(decisions)
    ready, codes = post_chip.check_search(waves, {"i": 0b100010, "q": 0b100010}, SUPPLY)
    assert codes == expected
    assert ready == pytest.approx(2 * PERIOD + 1.5e-9, abs=0.2e-9)


def test_wrong_code_bit_fails():
    waves = search_waves({"i": (False, True), "q": (True, False)}, wrong_bit=("q", 0))
    with pytest.raises(measure.MeasureError):
        post_chip.check_search(waves, {"i": 0b100010, "q": 0b100010}, SUPPLY)


def test_wrong_preset_fails():
    waves = search_waves({"i": (False, False), "q": (False, False)})
    with pytest.raises(measure.MeasureError):
        post_chip.check_search(waves, {"i": 0b110010, "q": 0b100010}, SUPPLY)


def test_late_ready_fails():
    waves = search_waves({"i": (False, False), "q": (False, False)}, ready_late=20e-9)
    with pytest.raises(measure.MeasureError):
        post_chip.check_search(waves, {"i": 0b100010, "q": 0b100010}, SUPPLY)


def test_missing_ready_fails():
    waves = search_waves({"i": (False, False), "q": (False, False)})
    waves["ready"] = np.zeros(waves["time"].shape)
    with pytest.raises(measure.MeasureError):
        post_chip.check_search(waves, {"i": 0b100010, "q": 0b100010}, SUPPLY)


def test_chip_gain_of_the_weaker_channel(tmp_path, capsys):
    waves = search_waves({"i": (True, True), "q": (False, False)})
    with open(tmp_path / "chip.txt", "w") as handle:
        for index, when in enumerate(waves["time"]):
            handle.write(" ".join(f"{when:.12e} {waves[name][index]:.12e}" for name in post_chip.SIGNALS) + "\n")
    assert post_chip.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(8e-3 / 10e-3), abs=0.05)
    assert float(printed["gain_i_db"]) == pytest.approx(0.0, abs=0.05)
    assert printed["code_i"] == str(0b100000)


def test_chip_fails_on_a_truncated_file(tmp_path):
    waves = search_waves({"i": (True, True), "q": (False, False)})
    with open(tmp_path / "chip.txt", "w") as handle:
        for index, when in enumerate(waves["time"][:3000]):
            handle.write(" ".join(f"{when:.12e} {waves[name][index]:.12e}" for name in post_chip.SIGNALS) + "\n")
    assert post_chip.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 1


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_chip_fails_on_a_value_that_is_not_finite(tmp_path, capsys, text):
    print(f"a chip run with {text} on the Q output must fail")
    waves = search_waves({"i": (True, True), "q": (False, False)})
    waves["bbqp"][12000] = float(text)
    with open(tmp_path / "chip.txt", "w") as handle:
        for index, when in enumerate(waves["time"]):
            handle.write(" ".join(f"{when:.12e} {waves[name][index]:.12e}" for name in post_chip.SIGNALS) + "\n")
    capsys.readouterr()
    assert post_chip.main(["--folder", str(tmp_path), "--supply", str(SUPPLY)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"line 12001: '{text}' is not a finite number" in captured.err
