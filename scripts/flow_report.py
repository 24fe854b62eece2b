#!/usr/bin/env python3
# ============================================================================
# flow_report.py      Slack, violations and area from an ORFS run
# ============================================================================
"""Reads the reports that the stock flow leaves under its work folder and
prints the figures of the flow bench.  Each figure is taken from one report
and checked against a second one that the flow writes of the same result, so
a report that is missing, garbled or out of step with the others fails."""

import argparse
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

# The per-corner report prints four decimals, and the metrics keep six
# significant digits
SLACK_TOLERANCE_NS = 1e-3
SLACK_TOLERANCE_RELATIVE = 2e-6

CORNER_LINE = re.compile(
    r"^corner\s+(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)\s*$")
DRC_ENTRY = re.compile(r"^violation type:")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox\s|comment:)")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None


def read_metrics(path, keys):
    """The named values of one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowReportError(f"{path}: {key} is not a number")
        values[key] = number(str(value), f"{path}: {key}")
    return values


def read_corner_slack(path, corners=CORNERS):
    """{corner: (setup_ns, hold_ns)} for exactly the given corners."""
    slack = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: unparsed line '{line.strip()}'")
        corner, setup, hold = match.groups()
        if corner in slack:
            raise FlowReportError(f"{where}: corner {corner} twice")
        slack[corner] = (number(setup, where), number(hold, where))
    missing = [corner for corner in corners if corner not in slack]
    if missing:
        raise FlowReportError(f"{path}: no corner {', '.join(missing)}")
    extra = sorted(set(slack) - set(corners))
    if extra:
        raise FlowReportError(f"{path}: unexpected corner {', '.join(extra)}")
    return slack


def count_drc_entries(path):
    """Violations listed in the detailed router's report."""
    count = 0
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not DRC_DETAIL.match(line):
            raise FlowReportError(f"{path}:{line_number}: unparsed line '{line.strip()}'")
    return count


def last_antenna_count(path):
    """Net violations of the router's last antenna check, from its log."""
    counts = [int(match.group(1)) for match in ANTENNA_LINE.finditer(read_text(path))]
    if not counts:
        raise FlowReportError(f"{path}: no antenna check")
    return counts[-1]


def agree(name, first, second, tolerance, relative=0.0):
    if abs(first - second) > max(tolerance, relative * abs(second)):
        raise FlowReportError(f"{name}: {first} against {second} in the flow's metrics")


def flow_figures(work, platform="sky130hd", design="calib", variant="base", corners=CORNERS):
    work = pathlib.Path(work)
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant

    # Slack
    slack = read_corner_slack(reports / "6_corner_slack.rpt", corners)
    setup = min(slack[corner][0] for corner in corners)
    hold = min(slack[corner][1] for corner in corners)
    final = read_metrics(logs / "6_report.json",
                         ("finish__timing__setup__ws", "finish__timing__hold__ws",
                          "finish__design__die__area"))
    agree("setup slack", setup, final["finish__timing__setup__ws"],
          SLACK_TOLERANCE_NS, SLACK_TOLERANCE_RELATIVE)
    agree("hold slack", hold, final["finish__timing__hold__ws"],
          SLACK_TOLERANCE_NS, SLACK_TOLERANCE_RELATIVE)

    # Violations
    route = read_metrics(logs / "5_2_route.json",
                         ("detailedroute__route__drc_errors",
                          "detailedroute__antenna__violating__nets"))
    drc = count_drc_entries(reports / "5_route_drc.rpt")
    agree("routing violations", drc, route["detailedroute__route__drc_errors"], 0)
    antenna = last_antenna_count(logs / "5_2_route.log")
    agree("antenna violations", antenna, route["detailedroute__antenna__violating__nets"], 0)

    area = final["finish__design__die__area"]
    if area <= 0:
        raise FlowReportError(f"die area {area} um2")

    return {"slack": slack, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "drc": drc, "antenna": antenna, "violations": drc + antenna,
            "routed_area_um2": area}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="calib")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)

    try:
        figures = flow_figures(args.work, args.platform, args.design, args.variant)
    except FlowReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, hold = figures["slack"][corner]
        print(f"# {corner:<4}  setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"# {figures['drc']} routing violations, {figures['antenna']} antenna violations")
    print("# routed_area_um2 is the die area")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"routed_area_um2 = {figures['routed_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
