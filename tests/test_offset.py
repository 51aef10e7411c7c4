"""Tests of the offset bench's characterisation, search and figures"""

import os
import shutil

import pytest

from vitra import offset
from vitra.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 3.2


def path_figures(search, release, weights, vbn=0.5):
    """Operating-point figures of a path with a linear DAC, as the path deck echoes them."""
    figures = {"mid_open_vbn": vbn, "mid_muted_vbn": vbn}
    for channel in "iq":
        released = search[channel] + release[channel]
        figures[f"mid_muted_{channel}"] = search[channel]
        figures[f"mid_open_{channel}"] = released
        for bit in range(6):
            weight = weights[channel][bit]
            figures[f"bit{bit}_{channel}"] = released - weight if bit == 5 else released + weight
    return figures


def binary(step):
    return [step * 2 ** bit for bit in range(6)]


def test_characterise_recovers_weights_and_release():
    print("characterising a path with known bit weights")
    weights = {"i": [3.1, 6.5, 12.8, 25.0, 52.0, 101.0], "q": binary(2.9)}
    channels = offset.characterise(path_figures({"i": 12.0, "q": -7.0}, {"i": 1.6, "q": 1.4}, weights))
    assert channels["i"]["weights"] == pytest.approx(weights["i"])
    assert channels["q"]["weights"] == pytest.approx(weights["q"])
    assert channels["i"]["search"] == pytest.approx(12.0)
    assert channels["i"]["before"] == pytest.approx(13.6)
    assert channels["q"]["release"] == pytest.approx(1.4)
    assert channels["i"]["reach_down"] == pytest.approx(101.0)
    assert channels["i"]["reach_up"] == pytest.approx(3.1 + 6.5 + 12.8 + 25.0 + 52.0)
    assert channels["q"]["lsb"] == pytest.approx(2.9)


def test_characterise_keeps_the_dac_sign():
    print("a DAC wired the other way gives negative weights and a negative range")
    weights = {"i": binary(-LSB), "q": binary(LSB)}
    channels = offset.characterise(path_figures({"i": 0.0, "q": 0.0}, {"i": 0.0, "q": 0.0}, weights))
    assert channels["i"]["weights"][5] == pytest.approx(-32 * LSB)
    rows = dict(offset.summary(channels, {"i": 0.0, "q": 0.0}, {"i": 32, "q": 32},
                               {"i": 0.0, "q": 0.0}, {"i": 0.0, "q": 0.0}))
    assert rows["range_mv"] < 0


def test_characterise_fails_on_a_missing_figure():
    print("a path run that printed no bit 3 must fail")
    figures = path_figures({"i": 0.0, "q": 0.0}, {"i": 1.6, "q": 1.6}, {"i": binary(LSB), "q": binary(LSB)})
    del figures["bit3_q"]
    with pytest.raises(MeasureError, match="bit3_q"):
        offset.characterise(figures)


def test_characterise_fails_when_the_bias_did_not_start():
    print("an operating point with VBN near zero must fail")
    figures = path_figures({"i": 0.0, "q": 0.0}, {"i": 1.6, "q": 1.6}, {"i": binary(LSB), "q": binary(LSB)},
                           vbn=0.01)
    with pytest.raises(MeasureError, match="bias"):
        offset.characterise(figures)


def test_parse_figures_reads_echoes_and_fails_on_garble():
    print("reading echoed figures")
    text = "Circuit: deck\nmid_open_i = -1.234e+01\nNo. of Data Rows : 1\ncode_q = 31\n"
    assert offset.parse_figures(text, "deck") == {"mid_open_i": -12.34, "code_q": 31.0}
    with pytest.raises(MeasureError, match="not a number"):
        offset.parse_figures("mid_open_i = 1.2.3\n", "deck")


def test_summary_takes_the_worse_channel_in_both_orders():
    print("the worse channel sets each figure, whichever it is")
    weights = {"i": binary(LSB), "q": binary(LSB)}
    channels = offset.characterise(path_figures({"i": 5.0, "q": -9.0}, {"i": 1.6, "q": 1.6}, weights))
    comparators = {"i": 0.5, "q": -0.5}
    codes = {"i": 30, "q": 35}
    for model, transistor, worst, worst_transistor in (
            ({"i": 2.0, "q": -3.0}, {"i": 2.5, "q": -1.0}, 3.0, 2.5),
            ({"i": -3.0, "q": 2.0}, {"i": -1.0, "q": 2.5}, 3.0, 2.5)):
        rows = dict(offset.summary(channels, comparators, codes, model, transistor))
        assert rows["residual_mv"] == pytest.approx(worst)
        assert rows["residual_transistor_mv"] == pytest.approx(worst_transistor)
        assert rows["model_error_mv"] == pytest.approx(2.0)
    assert rows["before_mv"] == pytest.approx(9.0 - 1.6)


@pytest.fixture
def search_program():
    program = os.path.join(ROOT, "build", "model", "offset_search.vvp")
    if shutil.which("vvp") is None or not os.path.isfile(program):
        pytest.fail("the model's search is not built (make model) or vvp is missing")
    return program


def expected_code(search, release, comparator, step):
    """Largest code whose muted output lies below the comparator's threshold."""
    below = [code for code in range(64) if search + (code - 32) * step <= comparator]
    return max(below) if below else 0


@pytest.mark.parametrize("search_i, search_q", [(17.3, -40.2), (-40.2, 17.3), (0.0, 95.0)])
def test_model_search_finds_the_largest_code_below_threshold(tmp_path, search_program, search_i, search_q):
    print(f"searching offsets {search_i} and {search_q} mV")
    weights = {"i": binary(LSB), "q": binary(LSB)}
    release = {"i": LSB / 2, "q": LSB / 2}
    channels = offset.characterise(path_figures({"i": search_i, "q": search_q}, release, weights))
    comparators = {"i": 1.1, "q": -0.7}
    codes, model = offset.model_search(ROOT, str(tmp_path), channels, comparators)
    for channel, search in (("i", search_i), ("q", search_q)):
        code = expected_code(search, release[channel], comparators[channel], LSB)
        assert codes[channel] == code
        assert model[channel] == pytest.approx(search + (code - 32) * LSB + release[channel], abs=1e-4)
        assert abs(model[channel] - comparators[channel]) <= LSB / 2 + 1e-6


def test_model_search_shows_an_offset_beyond_range(tmp_path, search_program):
    print("an offset beyond the DAC's range must leave a large residual, not a clipped one")
    weights = {"i": binary(LSB), "q": binary(LSB)}
    channels = offset.characterise(path_figures({"i": -150.0, "q": 0.0}, {"i": 1.6, "q": 1.6}, weights))
    codes, model = offset.model_search(ROOT, str(tmp_path), channels, {"i": 0.0, "q": 0.0})
    assert codes["i"] == 63
    assert model["i"] == pytest.approx(-150.0 + 31 * LSB + 1.6, abs=1e-4)
    assert abs(model["i"]) > 8


def test_model_search_fails_without_its_program(tmp_path):
    print("a missing search program must fail")
    channels = offset.characterise(path_figures({"i": 0.0, "q": 0.0}, {"i": 1.6, "q": 1.6},
                                                {"i": binary(LSB), "q": binary(LSB)}))
    with pytest.raises(MeasureError, match="missing"):
        offset.model_search(str(tmp_path), str(tmp_path), channels, {"i": 0.0, "q": 0.0})


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf"])
def test_parse_figures_refuses_a_value_that_is_not_finite(text):
    print(f"an echoed figure of {text} must fail, whichever line it is on")
    for lines in ([f"bit3_q = {text}", "bit4_q = 51.2"], ["bit4_q = 51.2", f"bit3_q = {text}"]):
        with pytest.raises(MeasureError, match=f"path, bit3_q: '{text}' is not a finite number"):
            offset.parse_figures("\n".join(lines) + "\n", "path")


def fake_tool(folder, name, output):
    """A program on PATH that prints output and exits with 0."""
    tools = folder / "tools"
    tools.mkdir(exist_ok=True)
    program = tools / name
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\n")
    program.chmod(0o755)
    return tools


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_ngspice_run_refuses_a_figure_that_is_not_finite(tmp_path, monkeypatch, text):
    print(f"an ngspice run that echoes a bit weight of {text} must fail")
    tools = fake_tool(tmp_path, "ngspice", f"mid_open_q = 1.25\nbit3_q = {text}\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(MeasureError, match=f"bit3_q: '{text}' is not a finite number"):
        offset.run_ngspice("* deck\n.end\n", str(tmp_path), "path")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_model_search_refuses_a_residual_that_is_not_finite(tmp_path, monkeypatch, text):
    print(f"a search that prints a Q residual of {text} must fail")
    program = tmp_path / "build" / "model" / "offset_search.vvp"
    program.parent.mkdir(parents=True)
    program.write_text("")
    output = f"code_i = 31\ncode_q = 33\nmodel_i_mv = 0.8\nmodel_q_mv = {text}\nmute = 0\n"
    tools = fake_tool(tmp_path, "vvp", output)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    channels = offset.characterise(path_figures({"i": 0.0, "q": 0.0}, {"i": 1.6, "q": 1.6},
                                                {"i": binary(LSB), "q": binary(LSB)}))
    with pytest.raises(MeasureError, match=f"model_q_mv: '{text}' is not a finite number"):
        offset.model_search(str(tmp_path), str(tmp_path), channels, {"i": 0.0, "q": 0.0})


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_summary_fails_on_a_channel_that_is_not_finite(value):
    print(f"a Q bit weight or residual of {value} must fail the summary, not drop out of the worst")
    weights = {"i": binary(LSB), "q": binary(LSB)}
    weights["q"][2] = value
    channels = offset.characterise(path_figures({"i": 5.0, "q": -9.0}, {"i": 1.6, "q": 1.6}, weights))
    finite = offset.characterise(path_figures({"i": 5.0, "q": -9.0}, {"i": 1.6, "q": 1.6},
                                              {"i": binary(LSB), "q": binary(LSB)}))
    comparators = {"i": 0.5, "q": -0.5}
    codes = {"i": 30, "q": 35}
    with pytest.raises(MeasureError, match="range_mv"):
        offset.summary(channels, comparators, codes, {"i": 1.65, "q": 0.2}, {"i": 1.0, "q": 0.5})
    with pytest.raises(MeasureError, match="residual_mv"):
        offset.summary(finite, comparators, codes, {"i": 1.65, "q": value}, {"i": 1.0, "q": 0.5})


@pytest.mark.parametrize("text", ["nan", "inf", "", "1.2V"])
def test_offset_refuses_a_supply_that_is_not_a_finite_number(monkeypatch, capsys, text):
    print(f"SIGNOFF_VDD of '{text}' must stop the bench before any deck is written")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_VDD", text)
    monkeypatch.setattr("sys.argv", ["offset"])
    assert offset.main() == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_path_deck_sets_every_state_by_alter_at_the_supply():
    print("each state alters the mute and code sources to its levels at 1.08 V, with no reset")
    states = [("mid_muted", 1, {"i": 32, "q": 32}), ("bit0", 0, {"i": 33, "q": 32})]
    deck = offset.path_deck("title", "header.spice", "cells.spice", ROOT, states, 1.08)
    control = deck[deck.index(".control"):]
    assert "reset" not in control and "alterparam" not in control
    assert control.count("\nop\n") == 2
    bit0 = control[control.index("* bit0"):]
    assert "alter vmute dc = 0\n" in bit0
    assert "alter vi0 dc = 1.08\n" in bit0 and "alter vq0 dc = 0\n" in bit0
    assert "alter vi5 dc = 1.08\n" in bit0 and "alter vq5 dc = 1.08\n" in bit0
    muted = control[control.index("* mid muted"):control.index("* bit0")]
    assert "alter vmute dc = 1.08\n" in muted
