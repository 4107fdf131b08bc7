"""Slack and routing figures of the trim SAR flow"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_setup_slack_from_the_slow_log():
    assert flow_report.worst_slack(case("slack_slow.log"), "max") == pytest.approx(49.3186, abs=1e-4)


def test_hold_slack_from_the_fast_log():
    assert flow_report.worst_slack(case("slack_fast.log"), "min") == pytest.approx(0.1516, abs=1e-4)


def test_setup_and_hold_lines_are_not_swapped():
    text = case("slack_slow.log")
    assert flow_report.worst_slack(text, "min") == pytest.approx(0.3657, abs=1e-4)
    assert flow_report.worst_slack(text, "max") != flow_report.worst_slack(text, "min")


def test_negative_slack_keeps_its_sign():
    assert flow_report.worst_slack("worst slack max -0.0420\n", "max") == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["slack_untimed.log", "slack_twice.log"])
def test_unusable_slack_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(case(name), "max")


def test_slack_line_missing_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(case("route_clean.log"), "min")


def test_three_violations_counted():
    assert flow_report.route_violations(case("drc_three.rpt"), case("route_three.log")) == 3


def test_clean_route_after_earlier_violations():
    assert flow_report.route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("drc_clean.rpt", "route_three.log"),
    ("drc_three.rpt", "route_clean.log"),
])
def test_router_count_must_match_the_report(report, log):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case(report), case(log))


@pytest.mark.parametrize("report", ["drc_garbled.rpt", "drc_cut.rpt"])
def test_garbled_report_fails(report):
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_entries(case(report))


def test_unfinished_router_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case("drc_clean.rpt"), case("route_cut.log"))


def test_figures_printed(capsys):
    status = flow_report.main([
        "--setup", str(CASES / "slack_slow.log"), "--hold", str(CASES / "slack_fast.log"),
        "--drc", str(CASES / "drc_clean.rpt"), "--route-log", str(CASES / "route_clean.log"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 49.3186",
        "hold_slack_ns = 0.1516",
        "route_violations = 0",
    ]


def test_missing_report_fails(tmp_path, capsys):
    status = flow_report.main([
        "--setup", str(CASES / "slack_slow.log"), "--hold", str(CASES / "slack_fast.log"),
        "--drc", str(tmp_path / "5_route_drc.rpt"), "--route-log", str(CASES / "route_clean.log"),
    ])
    assert status == 1
    assert "route_violations" not in capsys.readouterr().out
