import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import figures  # noqa: E402


SLOW = "setup 0.4210 u_spacing_cal.moved$_DFFE_PN0P_/D\nhold 0.1530 async_meta[2]$_DFF_PN0_/D\n"
FAST = "setup 6.1000 prdata[3]\nhold -0.0370 u_fb_count.gray_meta[4]$_DFF_PN0_/D\n"

DRC = """  violation type: Short
    srcs: net512 net77
    bbox = ( 101.43, 55.08 ) - ( 101.57, 55.22 ) on Layer met1
  violation type: Metal Spacing
    srcs: net9 PIN/VPWR
    bbox = ( 12.1, 8.0 ) - ( 12.2, 8.3 ) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 14.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run_folder(tmp_path, slow=SLOW, fast=FAST, drc=DRC, route_log=ROUTE_LOG):
    write(tmp_path, "slack_slow.rpt", slow)
    write(tmp_path, "slack_fast.rpt", fast)
    write(tmp_path, "5_route_drc.rpt", drc)
    write(tmp_path, "5_2_route.log", route_log)
    write(tmp_path, "6_report.json", json.dumps({
        "finish__design__instance__count__stdcell": 4102, "finish__design__instance__count__class:tap_cell": 900,
        "finish__design__core__area": 88123.5}))
    return {corner: tmp_path / f"slack_{corner}.rpt" for corner in figures.CORNERS}


# SLACK
def test_slack_report_reads_both_checks(tmp_path):
    slack = figures.read_slack(write(tmp_path, "slow.rpt", SLOW))
    assert slack == {"setup": pytest.approx(0.421), "hold": pytest.approx(0.153)}


@pytest.mark.parametrize("setup, hold, worst", [(0.42, 0.15, 0.15), (0.15, 0.42, 0.15), (-0.2, 0.3, -0.2)])
def test_worst_slack_takes_the_smaller_check_either_way(setup, hold, worst):
    assert figures.worst_slack({"setup": setup, "hold": hold}) == worst


@pytest.mark.parametrize("text", [
    "",
    "setup 0.42 a/D\n",
    "setup 0.42 a/D\nhold nan b/D\n",
    "setup 0.42 a/D\nhold INF b/D\n",
    "setup 0.42 a/D\nhold 0.1x b/D\n",
    "setup 0.42 a/D\nhold 0.15 b/D\nhold 0.2 c/D\n",
    "setup 0.42 a/D\nhold 0.15\n",
    "setup 0.42 a/D\nrecovery 0.15 b/D\n",
])
def test_slack_report_garbled_fails(tmp_path, text):
    with pytest.raises(figures.ReportError):
        figures.read_slack(write(tmp_path, "slow.rpt", text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.read_slack(tmp_path / "absent.rpt")


# ROUTING
def test_route_report_counts_violations(tmp_path):
    assert figures.read_route_violations(write(tmp_path, "drc.rpt", DRC), 2) == 2
    assert figures.read_route_violations(write(tmp_path, "clean.rpt", ""), 0) == 0


def test_route_report_disagreeing_with_log_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.read_route_violations(write(tmp_path, "drc.rpt", DRC), 0)
    with pytest.raises(figures.ReportError):
        figures.read_route_violations(write(tmp_path, "drc.rpt", "Short at met1\n"), 1)


def test_route_log_takes_last_router_and_antenna_counts(tmp_path):
    log = write(tmp_path, "route.log", ROUTE_LOG)
    assert figures.read_router_count(log) == 2
    assert figures.read_antenna_violations(log) == 1


def test_route_log_without_checks_fails(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(figures.ReportError):
        figures.read_router_count(log)
    with pytest.raises(figures.ReportError):
        figures.read_antenna_violations(log)


# WHOLE RUN
def test_figures_of_a_run(tmp_path):
    result = figures.figures(tmp_path, tmp_path, run_folder(tmp_path))
    assert result["slack_slow_ns"] == pytest.approx(0.153)
    assert result["slack_fast_ns"] == pytest.approx(-0.037)
    assert result["setup_fast_ns"] == pytest.approx(6.1)
    assert result["violations"] == 3
    assert result["cells"] == 3202
    assert result["core_area_um2"] == pytest.approx(88123.5)


def test_figures_keep_corners_apart(tmp_path):
    result = figures.figures(tmp_path, tmp_path, run_folder(tmp_path, slow=FAST, fast=SLOW))
    assert result["slack_slow_ns"] == pytest.approx(-0.037)
    assert result["slack_fast_ns"] == pytest.approx(0.153)


@pytest.mark.parametrize("metrics", ["", "{", json.dumps({"finish__design__core__area": 1.0}), json.dumps({
    "finish__design__instance__count__stdcell": "4102", "finish__design__instance__count__class:tap_cell": 900,
    "finish__design__core__area": 1.0})])
def test_figures_with_garbled_metrics_fail(tmp_path, metrics):
    slack_reports = run_folder(tmp_path)
    write(tmp_path, "6_report.json", metrics)
    with pytest.raises(figures.ReportError):
        figures.figures(tmp_path, tmp_path, slack_reports)
