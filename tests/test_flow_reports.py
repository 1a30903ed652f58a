import json
import shutil
from pathlib import Path

import pytest

from measure.flow import DESIGN, FlowReportError, corner_slack, main, measure

CASES = Path(__file__).resolve().parent / "cases"


def make_run(tmp_path, route=None, report=None, slow=None, fast=None):
    """A flow folder holding the report excerpts in tests/cases, each one replaceable."""
    logs = tmp_path / "logs" / DESIGN
    reports = tmp_path / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    texts = {
        logs / "5_2_route.json": route,
        logs / "6_report.json": report,
        reports / "slack_slow.rpt": slow,
        reports / "slack_fast.rpt": fast,
    }
    sources = ["flow_route.json", "flow_report.json", "flow_slack_slow.rpt", "flow_slack_fast.rpt"]
    for (target, text), source in zip(texts.items(), sources):
        if text is None:
            shutil.copy(CASES / source, target)
        else:
            target.write_text(text)
    return tmp_path


def case(name):
    return (CASES / name).read_text()


def test_clean_run_gives_the_worse_of_setup_and_hold(tmp_path):
    figures, _ = measure(make_run(tmp_path))
    assert figures == {"violations": 0, "slack_slow_ns": 1.8357, "slack_fast_ns": 0.192}


def test_setup_below_hold_is_picked(tmp_path):
    slow = case("flow_slack_slow.rpt").replace("worst slack max 1498.0115", "worst slack max 0.5000")
    figures, _ = measure(make_run(tmp_path, slow=slow))
    assert figures["slack_slow_ns"] == 0.5
    assert figures["slack_fast_ns"] == 0.192


def test_negative_hold_slack_keeps_its_sign():
    text = case("flow_slack_fast.rpt").replace("worst slack min 0.1920", "worst slack min -0.0400")
    assert corner_slack(text, "fast") == (1498.589, -0.04)


def test_reports_swapped_between_corners_fail(tmp_path):
    with pytest.raises(FlowReportError, match="fast corner"):
        measure(make_run(tmp_path, fast=case("flow_slack_slow.rpt")))


def test_report_in_picoseconds_fails():
    with pytest.raises(FlowReportError, match="time unit"):
        corner_slack(case("flow_slack_slow.rpt").replace(" time 1ns", " time 1ps"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="worst slack min"):
        corner_slack(case("flow_slack_slow.rpt").replace("min 1.8357", "min 1.83x7"), "slow")


def test_missing_slack_line_fails():
    text = case("flow_slack_fast.rpt").replace("worst slack max 1498.5890\n", "")
    with pytest.raises(FlowReportError, match="worst slack max"):
        corner_slack(text, "fast")


def test_route_violations_are_counted(tmp_path):
    route = json.loads(case("flow_route.json"))
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 2
    report = case("flow_report.json").replace('"finish__timing__drv__max_cap": 0', '"finish__timing__drv__max_cap": 1')
    figures, _ = measure(make_run(tmp_path, route=json.dumps(route), report=report))
    assert figures["violations"] == 6


def test_missing_drc_count_fails(tmp_path):
    route = case("flow_route.json").replace('"detailedroute__route__drc_errors": 0,\n', "")
    with pytest.raises(FlowReportError, match="drc_errors"):
        measure(make_run(tmp_path, route=route))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(FlowReportError, match="not JSON"):
        measure(make_run(tmp_path, report=case("flow_report.json")[:60]))


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "reports" / DESIGN / "slack_fast.rpt").unlink()
    with pytest.raises(FlowReportError, match="missing report"):
        measure(run)
    assert main(["--work", str(run)]) == 1
