"""Tests of the model's block-run measurements"""

import math
import os

import numpy as np
import pytest

from vitra import lptv, measure


def write_complex(path, frequency, value):
    path.write_text("".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequency, value)))


def test_read_complex_and_its_faults(tmp_path):
    path = tmp_path / "h.txt"
    write_complex(path, [1e6, 2e6, 3e6], [1 + 2j, 3 - 1j, 0.5j])
    frequency, value = lptv.read_complex(path)
    assert frequency.tolist() == [1e6, 2e6, 3e6]
    assert value[1] == pytest.approx(3 - 1j)
    path.write_text("1e6 1 2\n2e6 3\n")
    with pytest.raises(measure.MeasureError):
        lptv.read_complex(path)
    path.write_text("2e6 1 2\n1e6 3 4\n")
    with pytest.raises(measure.MeasureError):
        lptv.read_complex(path)
    path.write_text("1e6 1 2\n2e6 x 4\n")
    with pytest.raises(measure.MeasureError):
        lptv.read_complex(path)


def test_buffer_fit_recovers_its_poles():
    frequency = np.logspace(5.7, 8.5, 60)
    response = lptv.buffer_response(-4.0, 1.2e6, 15e6, 300e6, frequency)
    gain, corner, pole1, pole2 = lptv.fit_buffer(frequency, response, 0.5e6, 150e6)
    assert gain == pytest.approx(-4.0, rel=1e-3)
    assert corner == pytest.approx(1.2e6, rel=1e-3)
    assert pole1 == pytest.approx(15e6, rel=1e-3)
    assert pole2 == pytest.approx(300e6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        lptv.fit_buffer(frequency[:5], response[:5], 0.5e6, 150e6)


def test_rectangular_conductance_has_the_textbook_harmonics():
    period = 1e-9
    time = np.linspace(0, 20e-9, 200001)
    # Gate high for the first quarter of every period, centred on t = 0 modulo the period
    phase = ((time + period / 8) % period) / period
    gate = np.where(phase < 0.25, 1.2, 0.0)
    table_gate = np.array([-0.2, 0.6, 0.61, 1.4])
    table_conductance = np.array([0.0, 0.0, 0.04, 0.04])
    coefficients, peak = lptv.conductance_harmonics(time, gate, table_gate, table_conductance, period, 2e-9, 18e-9)
    assert peak == pytest.approx(0.04)
    assert coefficients[0].real == pytest.approx(0.01, rel=5e-3)
    assert abs(coefficients[1]) == pytest.approx(0.04 * math.sin(math.pi / 4) / math.pi, rel=5e-3)
    assert abs(coefficients[4]) == pytest.approx(0.0, abs=1e-4)

    # Half the width halves the mean, so a factor of two shows
    narrow = np.where(phase < 0.125, 1.2, 0.0)
    coefficients, _ = lptv.conductance_harmonics(time, narrow, table_gate, table_conductance, period, 2e-9, 18e-9)
    assert coefficients[0].real == pytest.approx(0.005, rel=1e-2)


def test_conductance_faults():
    period = 1e-9
    time = np.linspace(0, 5e-9, 5001)
    gate = np.full_like(time, 1.5)
    table_gate = np.array([-0.2, 1.4])
    table_conductance = np.array([0.0, 0.04])
    with pytest.raises(measure.MeasureError):
        lptv.conductance_harmonics(time, gate, table_gate, table_conductance, period, 1e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        lptv.conductance_harmonics(time, gate * 0.5, table_gate, table_conductance, period, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        lptv.conductance_harmonics(time, gate * 0.5, table_gate[::-1], table_conductance, period, 1e-9, 4e-9)


def test_two_port_inverts_and_conjugates():
    impedance = np.array([[100 - 50j, 10 + 5j], [-300 + 800j, 120 - 20j]])
    figures = {}
    for index in range(len(lptv.HARMONICS)):
        for (row, port), value in zip(((1, 1), (1, 2), (2, 1), (2, 2)), impedance.flatten()):
            figures[f"z{row}{port}_{index}_re"] = value.real
            figures[f"z{row}{port}_{index}_im"] = value.imag
    matrices = lptv.two_port(figures)
    assert matrices[0] == pytest.approx(np.linalg.inv(impedance))
    assert matrices[1] == pytest.approx(np.conj(np.linalg.inv(impedance)))
    del figures["z21_3_im"]
    with pytest.raises(measure.MeasureError):
        lptv.two_port(figures)


def test_core_gets_its_output_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other A B\nR1 A B 1k\n.ends\n"
                       ".subckt rx_core VDD VSS RFIN\n+ B1\nX1 out B1 cap_cmim w=1u l=1u\nX2 out RFIN VSS rppd\n.ends\n")
    path = lptv.core_with_output(str(netlist), str(tmp_path / "core.spice"))
    text = open(path).read()
    assert ".subckt rx_core_out VDD VSS RFIN B1 out" in text
    assert "X2 out RFIN VSS rppd" in text and "R1 A B" not in text
    netlist.write_text(".subckt rx_core VDD VSS RFIN\nX1 n1 RFIN VSS rppd\n.ends\n")
    with pytest.raises(measure.MeasureError):
        lptv.core_with_output(str(netlist), str(tmp_path / "core.spice"))


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_read_complex_refuses_a_value_that_is_not_finite(tmp_path, text):
    print(f"a complex sweep with {text} in it must fail")
    path = tmp_path / "buffer.txt"
    for line in (f"2e6 {text} 4\n", f"2e6 3 {text}\n", f"{text} 3 4\n"):
        path.write_text("1e6 1 2\n" + line + "3e6 5 6\n")
        with pytest.raises(measure.MeasureError, match=f"line 2: '{text}' is not a finite number"):
            lptv.read_complex(path)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_read_real_refuses_a_value_that_is_not_finite(tmp_path, text):
    print(f"a switch sweep with a conductance of {text} must fail")
    path = tmp_path / "switch.txt"
    path.write_text(f"-0.2 0\n0.5 {text}\n1.4 0.04\n")
    with pytest.raises(measure.MeasureError, match=f"line 2: '{text}' is not a finite number"):
        lptv.read_real(path)
    path.write_text("-0.2 0\n0.5 0.01\n1.4 0.04\n")
    gate, conductance = lptv.read_real(path)
    assert gate.tolist() == [-0.2, 0.5, 1.4]
    assert conductance.tolist() == [0.0, 0.01, 0.04]


@pytest.mark.parametrize("name, text", [("SIGNOFF_VDD", "nan"), ("SIGNOFF_VDD", "inf"), ("SIGNOFF_TEMP", "-inf"),
                                        ("SIGNOFF_TEMP", "nan")])
def test_bench_refuses_a_corner_that_is_not_finite(monkeypatch, name, text):
    print(f"{name} of {text} must stop a command bench")
    corner = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": ".",
              "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    for key, value in corner.items():
        monkeypatch.setenv(key, value)
    assert lptv.Bench("model915", ".").vdd == 1.2
    monkeypatch.setenv(name, text)
    with pytest.raises(measure.MeasureError, match=f"{name}: '{text}' is not a finite number"):
        lptv.Bench("model915", ".")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_model_run_refuses_a_figure_that_is_not_finite(tmp_path, monkeypatch, text):
    print(f"a model run that prints a gain of {text} must fail")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "vvp").write_text(f"#!/bin/sh\necho 'model_gain_db = {text}'\n")
    (tools / "vvp").chmod(0o755)
    program = tmp_path / "model915.vvp"
    program.write_text("")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(measure.MeasureError, match=f"model, model_gain_db: '{text}' is not a finite number"):
        lptv.run_model(str(program), str(tmp_path), "model", {"f_lo": 915e6})
