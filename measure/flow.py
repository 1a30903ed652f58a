"""Routed sequencer figures from the reports of its OpenROAD flow run (flow/run.sh).

Violations add up the detailed router's DRC count, its antenna check and the final slew,
capacitance and fanout violators. The slack at each library corner is the worse of setup and
hold from that corner's own timing report, which flow/corner_slack.tcl writes with one corner
loaded and the 5% derate of the SDC.
"""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")

DRV_METRICS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"missing report {path}: {error}") from error


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from error
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def corner_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    if not re.search(rf"^corner {corner}$", text, re.MULTILINE):
        raise FlowReportError(f"report is not for the {corner} corner")
    units = re.search(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if not units or units.group(1) != "1ns":
        raise FlowReportError("report does not state its time unit as 1ns")
    slack = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0]):
            raise FlowReportError(f"no single readable 'worst slack {kind}' line")
        slack[kind] = float(lines[0])
    return slack["max"], slack["min"]


def measure(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN

    route_drc = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    drv = sum(read_metric(logs / "6_report.json", key) for key in DRV_METRICS)

    figures = {"violations": route_drc + antenna + drv}
    details = [f"route DRC {route_drc}, antenna nets {antenna}, slew/cap/fanout {drv}"]
    for corner in CORNERS:
        setup, hold = corner_slack(read_text(reports / f"slack_{corner}.rpt"), corner)
        figures[f"slack_{corner}_ns"] = min(setup, hold)
        details.append(f"{corner} corner: setup {setup:.3f} ns, hold {hold:.3f} ns")
    return figures, details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    args = parser.parse_args(argv)

    try:
        figures, details = measure(args.work)
    except FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(line)
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
