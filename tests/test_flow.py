"""Tests of the flow's figures"""

import json

import pytest

from vitra import flow
from vitra.flow import FlowError

CORNERS = """\
setup_slack_ns slow 1.2536
hold_slack_ns slow 0.3721
setup_slack_ns fast 1.6992
hold_slack_ns fast 0.0945
max_slew_violations 0
max_capacitance_violations 2
max_fanout_violations 1
"""

DRC = """\
violation type: Metal Spacing
\tsrcs: net:sync\\[1\\]
\tbbox = (44.5350, 28.2400) - (44.7400, 28.4150) on Layer Metal2
violation type: Short
\tsrcs: net:_051_ net:_052_
\tbbox = (48.3800, 34.7600) - (48.5800, 34.9600) on Layer Metal2
"""


def route_metrics(drc, antenna):
    return json.dumps({"detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna})


def write_run(folder, corners=CORNERS, drc=DRC, metrics=None):
    reports = folder / "reports" / "ihp-sg13g2" / "vitra_cal" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "vitra_cal" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(route_metrics(2, 1) if metrics is None else metrics)


def test_known_answer(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 1.2536", "hold_slack_ns = 0.0945", "violations = 6"]


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(first, second):
    text = (f"setup_slack_ns {first} -0.2500\nhold_slack_ns {first} 0.3000\n"
            f"setup_slack_ns {second} 4.0000\nhold_slack_ns {second} -0.0100\n"
            "max_slew_violations 0\nmax_capacitance_violations 0\nmax_fanout_violations 0\n")
    assert flow.corner_figures(text) == (-0.25, -0.01, 0)


def test_clean_route():
    assert flow.drc_violations("", route_metrics(0, 0)) == 0


@pytest.mark.parametrize("text", [
    "",
    CORNERS.replace("hold_slack_ns fast 0.0945\n", ""),
    CORNERS.replace("max_fanout_violations 1\n", ""),
    CORNERS.replace("0.0945", "nan"),
    CORNERS.replace("0.0945", "inf"),
    CORNERS.replace("0.0945", "-inf"),
    CORNERS.replace("1.2536", "-nan"),
    CORNERS.replace("0.0945", "abc"),
    CORNERS.replace("1.6992", "1000000000000000019884624838656.0000"),
    CORNERS.replace("fast", "typ"),
    CORNERS + "hold_slack_ns fast 0.2000\n",
    CORNERS + "worst slack max 1.25\n",
])
def test_bad_corner_report_fails(text):
    with pytest.raises(FlowError):
        flow.corner_figures(text)


@pytest.mark.parametrize("report, metrics", [
    (DRC, route_metrics(3, 0)),
    ("", route_metrics(2, 0)),
    (DRC + "Total wire length = 3386 um.\n", route_metrics(2, 0)),
    (DRC, "{\"detailedroute__route__drc_errors\": "),
    (DRC, json.dumps({"detailedroute__route__vias": 861})),
    (DRC, json.dumps({"detailedroute__route__drc_errors": "2"})),
    (DRC, "{\"detailedroute__route__drc_errors\": NaN}"),
    (DRC, "{\"detailedroute__route__drc_errors\": Infinity}"),
    (DRC, "{\"detailedroute__route__drc_errors\": -Infinity}"),
])
def test_bad_drc_report_fails(report, metrics):
    with pytest.raises(FlowError):
        flow.drc_violations(report, metrics)


def test_missing_report_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "reports" / "ihp-sg13g2" / "vitra_cal" / "base" / "5_route_drc.rpt").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_antenna_count_fails(tmp_path, capsys):
    write_run(tmp_path, metrics=json.dumps({"detailedroute__route__drc_errors": 2}))
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_run_with_a_slack_that_is_not_finite_prints_nothing(tmp_path, capsys, text):
    print(f"a hold slack of {text} must fail the run and print no figure")
    write_run(tmp_path, corners=CORNERS.replace("0.0945", text))
    capsys.readouterr()
    assert flow.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no timed path" in captured.err


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_antenna_count_that_is_not_finite_fails(text):
    with pytest.raises(FlowError, match="not a count"):
        flow.metric(f'{{"detailedroute__antenna__violating__nets": {text}}}',
                    "detailedroute__antenna__violating__nets")
