import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import flow
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def sections(text):
    return ["corner" + part for part in text.split("corner")[1:]]


def test_worst_slack_of_each_corner_over_its_groups():
    slacks = flow.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks == {("slow", "max"): 8.44, ("slow", "min"): 0.37,
                      ("fast", "max"): 9.07, ("fast", "min"): 0.09}


def test_worst_corner_is_taken_whichever_comes_first():
    text = case("flow_corner_slack.rpt")
    reversed_text = "".join(reversed(sections(text)))
    for report in (text, reversed_text):
        assert flow.worst_slacks(flow.corner_slacks(report)) == (8.44, 0.09)


def test_worst_group_is_taken_whichever_comes_first():
    text = ("corner slow max\nclk -1.25\nasynchronous 3.5\ncorner slow min\nasynchronous 0.2\nclk 0.6\n"
            "corner fast max\nasynchronous -0.5\nclk 2.0\ncorner fast min\nclk 0.3\nasynchronous 0.05\n")
    assert flow.worst_slacks(flow.corner_slacks(text)) == (-1.25, 0.05)


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="fast"):
        flow.corner_slacks(case("flow_corner_missing.rpt"))


def test_corner_without_paths_fails():
    with pytest.raises(MeasureError, match="No paths"):
        flow.corner_slacks(case("flow_corner_garbled.rpt"))


def test_garbled_slack_fails():
    text = case("flow_corner_slack.rpt").replace("8.44", "8.4x")
    with pytest.raises(MeasureError):
        flow.corner_slacks(text)


def test_repeated_corner_fails():
    text = case("flow_corner_slack.rpt")
    with pytest.raises(MeasureError, match="twice"):
        flow.corner_slacks(text + sections(text)[0])


def test_router_and_antenna_counts_are_the_last_ones():
    assert flow.route_violations(case("flow_route.log")) == 2 + 1


def test_unfinished_routing_fails():
    with pytest.raises(MeasureError, match="detailed routing"):
        flow.route_violations(case("flow_route_unfinished.log"))


def test_missing_antenna_check_fails():
    text = "".join(line for line in case("flow_route.log").splitlines(keepends=True) if "ANT-0002" not in line)
    with pytest.raises(MeasureError, match="antenna"):
        flow.route_violations(text)


def test_drc_count():
    assert flow.drc_errors(case("flow_drc.log")) == 3


def test_garbled_or_missing_drc_count_fails():
    with pytest.raises(MeasureError):
        flow.drc_errors(case("flow_drc_garbled.log"))
    with pytest.raises(MeasureError):
        flow.drc_errors("DRC: batch mode\nRuntime in seconds: 3.3\n")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        flow.figures(str(tmp_path))


def test_flow_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() != 0
    assert "the flow stopped" in capsys.readouterr().err


def test_figures_of_a_run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.BLOCK
    logs = tmp_path / "logs" / flow.BLOCK
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(case("flow_corner_slack.rpt"))
    (reports / "6_drc.log").write_text(case("flow_drc.log"))
    (logs / "5_2_route.log").write_text(case("flow_route.log"))
    assert flow.figures(str(tmp_path)) == {"setup_slack_ns": 8.44, "hold_slack_ns": 0.09, "violations": 6}
