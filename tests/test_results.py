import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "tools/results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LOW = {"name": "coverage_low", "figure": "vco.fmin_ghz", "max": 4.95, "unit": "GHz"}
HIGH = {"name": "coverage_high", "figure": "vco.fmax_ghz", "min": 5.05, "unit": "GHz"}
PUMP = {"name": "pump", "figure": "cp.icp_r1", "min": 2.7, "max": 3.3, "unit": "V"}
SPUR = {"name": "spur", "figure": "loop.spur_dbc", "max": -40, "unit": "dBc"}
OVER = {"name": "over_high", "figure": "monitor.over_pos", "min": 1}


def make_run(folder, values, states=None, logs=None):
    # values: (row, where, value) records; logs: {(bench, corner): text}
    (folder / "spec").mkdir(parents=True)
    items = [{"name": name, "status": state, "text": ""} for name, state in (states or {}).items()]
    report = {"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in values]
    (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")
    for (bench, corner), text in (logs or {}).items():
        place = folder / "spec" / bench / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text(text)
    return folder


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][2:]


# WORST FOR THE ROW'S LIMIT

@pytest.mark.parametrize("order", [(4.62, 4.90), (4.90, 4.62)])
def test_max_row_shows_the_largest(tmp_path, order):
    run = make_run(tmp_path, [("coverage_low", "tt", value) for value in order])
    assert cells(results.table(run, [LOW]), "coverage_low")[0] == "4.9"


@pytest.mark.parametrize("order", [(5.40, 5.10), (5.10, 5.40)])
def test_min_row_shows_the_smallest(tmp_path, order):
    run = make_run(tmp_path, [("coverage_high", "ss", value) for value in order])
    assert cells(results.table(run, [HIGH]), "coverage_high") == ["", "5.1", "", "not run"]


@pytest.mark.parametrize("order", [(-52.0, -41.0), (-41.0, -52.0)])
def test_max_row_of_negative_figures_shows_the_one_nearest_the_bound(tmp_path, order):
    run = make_run(tmp_path, [("spur", "ff", value) for value in order])
    assert cells(results.table(run, [SPUR]), "spur")[2] == "-41"


@pytest.mark.parametrize("order", [(2.80, 3.25), (3.25, 2.80)])
def test_two_sided_row_shows_the_one_nearest_a_bound(tmp_path, order):
    run = make_run(tmp_path, [("pump", "tt", value) for value in order])
    assert cells(results.table(run, [PUMP]), "pump")[0] == "3.25"


@pytest.mark.parametrize("order", [(2.60, 3.25), (3.25, 2.60)])
def test_two_sided_row_shows_the_one_furthest_outside(tmp_path, order):
    run = make_run(tmp_path, [("pump", "tt", value) for value in order])
    assert cells(results.table(run, [PUMP]), "pump")[0] == "2.6"


def test_corners_and_status_land_in_their_columns(tmp_path):
    values = [("pump", "ff", 3.1), ("pump", "tt temp=-40", 2.9), ("pump", "ss", 2.85)]
    run = make_run(tmp_path, values, {"pump": "pass", "spur": "fail"})
    text = results.table(run, [PUMP, SPUR])
    assert cells(text, "pump") == ["2.9", "2.85", "3.1", "pass"]
    assert cells(text, "spur") == ["", "", "", "fail"]


# FIGURES OF A ROW WITHOUT VALUES

def test_row_without_values_shows_what_its_bench_printed(tmp_path):
    logs = {("monitor", "tt"): "gain = 4.1\nover_pos = 1\n", ("monitor", "ff"): "over_pos = 0\nover_pos = 1\n"}
    run = make_run(tmp_path, [], {"over_high": "fail"}, logs)
    assert cells(results.table(run, [OVER]), "over_high") == ["1 *", "", "0 *", "fail"]


def test_printed_figures_stay_out_of_corners_that_the_row_does_not_run(tmp_path):
    logs = {("monitor", "tt"): "over_pos = 1\n", ("monitor", "ss"): "over_pos = 0\n"}
    run = make_run(tmp_path, [], logs=logs)
    assert cells(results.table(run, [OVER | {"corners": ["tt"]}]), "over_high")[:3] == ["1 *", "", ""]


def test_printed_figures_stay_out_of_a_row_with_values(tmp_path):
    logs = {("monitor", "ss"): "over_pos = 0\n"}
    run = make_run(tmp_path, [("over_high", "tt", 1)], logs=logs)
    assert cells(results.table(run, [OVER]), "over_high")[:3] == ["1", "", ""]


# BROKEN RUNS

def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path, [("pump", "tt", 3.0)])
    (run / "report.json").unlink()
    with pytest.raises(results.ResultsError):
        results.table(run, [PUMP])


def test_garbled_report_fails(tmp_path):
    run = make_run(tmp_path, [("pump", "tt", 3.0)])
    (run / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(results.ResultsError):
        results.table(run, [PUMP])


def test_report_without_a_spec_check_fails(tmp_path):
    run = make_run(tmp_path, [("pump", "tt", 3.0)])
    (run / "report.json").write_text('{"verdict": "OPEN", "checks": {}}')
    with pytest.raises(results.ResultsError):
        results.table(run, [PUMP])


def test_missing_values_fail(tmp_path):
    run = make_run(tmp_path, [("pump", "tt", 3.0)])
    (run / "spec/values.csv").unlink()
    with pytest.raises(results.ResultsError):
        results.table(run, [PUMP])


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\npump,tt,3.o,V,schematic\n",
                                  "row,where,value,unit,netlist\npump,tt\n",
                                  "row,where,value,unit,netlist\npump,tt,nan,V,schematic\n",
                                  "row;where;value\npump;tt;3.0\n",
                                  ""])
def test_garbled_values_fail(tmp_path, text):
    run = make_run(tmp_path, [])
    (run / "spec/values.csv").write_text(text)
    with pytest.raises(results.ResultsError):
        results.table(run, [PUMP])
