# ============================================================================
# test_flow_report.py     Known answers for the flow report parser
# ============================================================================

import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT.parent / "scripts"))

import flow_report  # noqa: E402

# fixtures/flow_calib holds the reports that one run of flow/run.sh left, and
# fixtures/flow_drc_iter1.rpt the router's report of the same layout after
# one iteration, written by detailed_route -droute_end_iter 1. The router's
# log is kept as 5_2_route_output.txt and takes its flow name in the copy.
FIXTURE = ROOT / "fixtures" / "flow_calib"
CASES = ROOT / "cases"
PART = pathlib.Path("sky130hd") / "calib" / "base"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "orfs"
    shutil.copytree(FIXTURE, copy)
    (copy / "logs" / PART / "5_2_route_output.txt").rename(copy / "logs" / PART / "5_2_route.log")
    return copy


def reports(work):
    return work / "reports" / PART


def logs(work):
    return work / "logs" / PART


def set_metrics(path, **values):
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


def use_corner_case(work, name, setup, hold):
    shutil.copy(CASES / name, reports(work) / "6_corner_slack.rpt")
    set_metrics(logs(work) / "6_report.json",
                finish__timing__setup__ws=setup, finish__timing__hold__ws=hold)


# ---------------------------------------------------------------------------
# Real run
# ---------------------------------------------------------------------------
def test_real_run(work):
    figures = flow_report.flow_figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(4996.8563, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1200, abs=1e-4)
    assert figures["slack"]["slow"] == pytest.approx((4996.8563, 0.5508), abs=1e-4)
    assert figures["drc"] == 0
    assert figures["antenna"] == 0
    assert figures["violations"] == 0
    assert figures["routed_area_um2"] == pytest.approx(6245.74, abs=0.01)


def test_printed_figures(work, capsys):
    assert flow_report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if "=" in line]
    assert figures == ["setup_slack_ns = 4996.8563", "hold_slack_ns = 0.1200",
                       "violations = 0", "routed_area_um2 = 6245.7"]
    assert all(line.startswith("# ") for line in lines if "=" not in line)


# ---------------------------------------------------------------------------
# Worst of the corners
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["flow_corner_slack_signs.rpt", "flow_corner_slack_reversed.rpt"])
def test_worst_corner_in_either_order(work, name):
    use_corner_case(work, name, setup=-0.3, hold=-0.05)
    figures = flow_report.flow_figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05, abs=1e-6)


def test_metrics_out_of_step(work):
    use_corner_case(work, "flow_corner_slack_signs.rpt", setup=-0.6, hold=-0.05)
    with pytest.raises(flow_report.FlowReportError, match="setup slack"):
        flow_report.flow_figures(work)


def test_hold_sign_swapped(work):
    use_corner_case(work, "flow_corner_slack_signs.rpt", setup=-0.3, hold=0.05)
    with pytest.raises(flow_report.FlowReportError, match="hold slack"):
        flow_report.flow_figures(work)


def test_large_slack_tolerance_is_relative(work):
    set_metrics(logs(work) / "6_report.json", finish__timing__setup__ws=4996.9)
    with pytest.raises(flow_report.FlowReportError, match="setup slack"):
        flow_report.flow_figures(work)


# ---------------------------------------------------------------------------
# Corner report that must fail
# ---------------------------------------------------------------------------
def test_garbled_corner_line(work):
    shutil.copy(CASES / "flow_corner_slack_garbled.rpt", reports(work) / "6_corner_slack.rpt")
    with pytest.raises(flow_report.FlowReportError, match="unparsed"):
        flow_report.flow_figures(work)


def test_missing_corner(work):
    path = reports(work) / "6_corner_slack.rpt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(flow_report.FlowReportError, match="no corner fast"):
        flow_report.flow_figures(work)


def test_corner_twice(work):
    path = reports(work) / "6_corner_slack.rpt"
    first = path.read_text().splitlines()[0]
    path.write_text(f"{first}\n{first}\n")
    with pytest.raises(flow_report.FlowReportError, match="twice"):
        flow_report.flow_figures(work)


def test_slack_not_a_number(work):
    path = reports(work) / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("0.1200", "nan"))
    with pytest.raises(flow_report.FlowReportError, match="not finite"):
        flow_report.flow_figures(work)


def test_empty_corner_report(work):
    (reports(work) / "6_corner_slack.rpt").write_text("")
    with pytest.raises(flow_report.FlowReportError, match="no corner"):
        flow_report.flow_figures(work)


@pytest.mark.parametrize("relative", [
    "reports/sky130hd/calib/base/6_corner_slack.rpt",
    "reports/sky130hd/calib/base/5_route_drc.rpt",
    "logs/sky130hd/calib/base/6_report.json",
    "logs/sky130hd/calib/base/5_2_route.json",
    "logs/sky130hd/calib/base/5_2_route.log",
])
def test_missing_report(work, relative, capsys):
    (work / relative).unlink()
    assert flow_report.main([str(work)]) == 1
    assert pathlib.Path(relative).name in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Metrics
# ---------------------------------------------------------------------------
def test_metric_missing(work):
    path = logs(work) / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__design__die__area"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow_report.FlowReportError, match="die__area"):
        flow_report.flow_figures(work)


def test_metric_not_a_number(work):
    set_metrics(logs(work) / "5_2_route.json", detailedroute__route__drc_errors="0")
    with pytest.raises(flow_report.FlowReportError, match="not a number"):
        flow_report.flow_figures(work)


def test_metrics_truncated(work):
    path = logs(work) / "6_report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(flow_report.FlowReportError, match="not JSON"):
        flow_report.flow_figures(work)


# ---------------------------------------------------------------------------
# Routing and antenna violations
# ---------------------------------------------------------------------------
def test_drc_entries_of_a_real_report():
    assert flow_report.count_drc_entries(ROOT / "fixtures" / "flow_drc_iter1.rpt") == 34


def test_drc_violations_counted(work):
    shutil.copy(ROOT / "fixtures" / "flow_drc_iter1.rpt", reports(work) / "5_route_drc.rpt")
    set_metrics(logs(work) / "5_2_route.json", detailedroute__route__drc_errors=34)
    figures = flow_report.flow_figures(work)
    assert figures["drc"] == 34
    assert figures["violations"] == 34


def test_drc_report_against_metrics(work):
    shutil.copy(ROOT / "fixtures" / "flow_drc_iter1.rpt", reports(work) / "5_route_drc.rpt")
    with pytest.raises(flow_report.FlowReportError, match="routing violations"):
        flow_report.flow_figures(work)


def test_garbled_drc_report(work):
    (reports(work) / "5_route_drc.rpt").write_text("Number of violations = 0\n")
    with pytest.raises(flow_report.FlowReportError, match="unparsed"):
        flow_report.flow_figures(work)


def test_last_antenna_check_counts():
    assert flow_report.last_antenna_count(CASES / "flow_route_antenna_output.txt") == 2


def test_antenna_violations_added(work):
    shutil.copy(CASES / "flow_route_antenna_output.txt", logs(work) / "5_2_route.log")
    set_metrics(logs(work) / "5_2_route.json", detailedroute__antenna__violating__nets=2)
    figures = flow_report.flow_figures(work)
    assert figures["antenna"] == 2
    assert figures["violations"] == 2


def test_antenna_log_against_metrics(work):
    shutil.copy(CASES / "flow_route_antenna_output.txt", logs(work) / "5_2_route.log")
    with pytest.raises(flow_report.FlowReportError, match="antenna violations"):
        flow_report.flow_figures(work)


def test_no_antenna_check(work):
    (logs(work) / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_report.FlowReportError, match="no antenna check"):
        flow_report.flow_figures(work)
