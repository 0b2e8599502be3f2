import datetime
import shutil
from pathlib import Path

import pytest

from tools import datasheet

CASE = Path(__file__).resolve().parent / "cases/datasheet/run"

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    {"name": "ff", "process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
]
LOW = {"name": "coverage_low", "figure": "vco.fmin_ghz", "max": 4.95, "unit": "GHz", "about": "lowest frequency"}
HIGH = {"name": "coverage_high", "figure": "vco.fmax_ghz", "min": 5.05, "unit": "GHz", "about": "highest frequency"}
SPACING = {"name": "spacing", "figure": "quad.spacing_error_ps", "max": 2.0, "unit": "ps", "samples": 8}
JITTER = {"name": "jitter_stretch", "figure": "model.jitter_ps", "max": 1.2, "unit": "ps rms", "corners": ["tt"],
          "stretch": True}
ACCURACY = {"name": "monitor_accuracy", "figure": "monitor.read_error_ps", "max": 1.5, "unit": "ps", "stretch": True}
PUMP = {"name": "pump", "figure": "cp.icp_r1_v", "min": 2.7, "max": 3.3, "unit": "V"}
MID = {"name": "spacing_mid", "figure": "quadconv.spacing_mid_ps", "max": 2.0, "unit": "ps"}
CONFIGURATIONS = {"proquad": (CORNERS, [LOW, HIGH, SPACING, JITTER, ACCURACY], [PUMP]), "quad": (CORNERS, [MID], [])}


@pytest.fixture
def run(tmp_path):
    copy = Path(shutil.copytree(CASE, tmp_path / "run"))
    gds = tmp_path / "layout/quad.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"quad layout")  # the case's quad report holds this text's digest
    return copy


@pytest.fixture
def case(monkeypatch):
    monkeypatch.setattr(datasheet, "configuration", CONFIGURATIONS.__getitem__)


def table_line(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def lines(run, rows, name="proquad"):
    report, found = datasheet.lines_of(name, run / name, rows, CORNERS)
    return report, {line.row["name"]: line for line in found}


# ROWS WITH KNOWN ANSWERS

def test_max_row_shows_its_worst_corners_and_a_positive_margin(run):
    _, found = lines(run, [LOW])
    cells = table_line("\n".join(datasheet.row_table([found["coverage_low"]], CORNERS)), "coverage_low")
    assert cells[2:] == ["<= 4.95 GHz", "4.62", "4.33", "4.9", "+0.05 GHz", "schematic with the extracted quad",
                         "met"]


def test_min_row_outside_its_limit_has_a_negative_margin_and_its_reason(run):
    _, found = lines(run, [HIGH])
    line = found["coverage_high"]
    assert datasheet.margin_cell(line) == "-0.03 GHz"
    assert line.status == "unmet"
    assert line.reason.startswith("5.02 GHz (at least 5.05)")


def test_two_sided_row_takes_the_nearer_bound(run):
    _, found = lines(run, [PUMP])
    assert datasheet.margin_cell(found["pump"]) == "+0.15 V"


@pytest.mark.parametrize("order", [(4.62, 4.90), (4.90, 4.62)])
def test_worst_value_wins_in_either_order(run, order):
    values = ["row,where,value,unit,netlist"] + [f"coverage_low,{corner},{value},GHz,schematic"
                                                 for value in order for corner in ("tt", "ss", "ff")]
    (run / "proquad/spec/values.csv").write_text("\n".join(values) + "\n")
    _, found = lines(run, [LOW])
    line = found["coverage_low"]
    assert [datasheet.cell(line, corner, ["tt", "ss", "ff"]) for corner in ("tt", "ss", "ff")] == ["4.9"] * 3
    assert datasheet.margin_cell(line) == "+0.05 GHz"


def test_pending_row_is_unmet_with_its_printed_figure_and_reason(run):
    _, found = lines(run, [SPACING])
    line = found["spacing"]
    assert line.status == "unmet, pending"
    assert line.reason == "unmet after three attempts: readings over range"
    assert datasheet.cell(line, "tt", ["tt"]) == "14.1 * (worst of 2)"
    assert datasheet.margin_cell(line) == "-12.1 ps"


def test_stretch_rows_show_their_figure_or_why_there_is_none(run):
    _, found = lines(run, [JITTER, ACCURACY])
    assert found["jitter_stretch"].status == "met (stretch)"
    assert found["monitor_accuracy"].status == "not measured (stretch)"
    assert "read_error_ps" in found["monitor_accuracy"].reason


# SOURCES

def test_each_configuration_names_its_own_source_for_the_quad(run):
    _, found = lines(run, [MID], "quad")
    assert found["spacing_mid"].source == "extracted layout"
    assert datasheet.SOURCES["proquad"]["quadconv"] == "schematic with the extracted quad"


def test_bench_without_a_source_fails(run):
    with pytest.raises(datasheet.DatasheetError, match="no source for bench nowhere of row odd"):
        lines(run, [LOW | {"name": "odd", "figure": "nowhere.value"}])


# MODEL AND BUDGET

def test_loop_table_reads_each_corner(run):
    cells = table_line("\n".join(datasheet.loop_table(run / "proquad", CORNERS)), "pump current")
    assert cells == ["pump current", "209", "171", "250", "uA"]


def test_jitter_of_a_flat_spectrum(run):
    # -100 dBc/Hz from 10 kHz to 40 MHz at 2.5 GHz is sqrt(2e-10 x 39.99e6) / (2 pi 2.5e9) = 5.69 ps
    table = "\n".join(datasheet.jitter_table(run / "proquad"))
    assert table_line(table, "pump")[1] == "5693"
    assert table_line(table, "oscillator")[1] == "569"


def test_unknown_noise_column_fails(run):
    path = run / "proquad/spec/model/tt/budget_phase_noise.csv"
    path.write_text(path.read_text().replace("vcobuf_dbc", "mystery_dbc"))
    with pytest.raises(datasheet.DatasheetError, match="mystery_dbc"):
        datasheet.jitter_table(run / "proquad")


# PORTS AND REGISTERS

def test_ports_come_from_both_tops():
    analog, _ = datasheet.analog_ports(datasheet.ROOT / "spice/proquad.sp")
    logic, _ = datasheet.logic_ports(datasheet.ROOT / "rtl/proquad_ctl.sv")
    assert table_line("\n".join(analog), "mon_code[6:0]")[1] == "in"
    assert table_line("\n".join(analog), "mon_count[6:0]")[1] == "out"
    assert table_line("\n".join(logic), "skew[23:0]")[1] == "out"
    assert table_line("\n".join(logic), "mon_count[6:0]")[1] == "in"


def test_each_top_describes_the_count_as_it_is_read():
    analog, names = datasheet.analog_ports(datasheet.ROOT / "spice/proquad.sp")
    logic, _ = datasheet.logic_ports(datasheet.ROOT / "rtl/proquad_ctl.sv")
    assert {"mon_zero", "mon_trim", "mon_sign"} <= names
    assert "magnitude" in table_line("\n".join(analog), "mon_count[6:0]")[2]
    assert "64 for no time difference" in table_line("\n".join(logic), "mon_count[6:0]")[2]


def test_registers_keep_every_address():
    table = "\n".join(datasheet.registers(datasheet.ROOT / "doc/registers.rst"))
    assert table_line(table, "0x00")[1:3] == ["control", "rw"]
    assert table_line(table, "0x13")[1] == "relocks"


# WHOLE DOCUMENT

def test_document_names_its_run_first(run, case):
    text = datasheet.document(run)
    stamp = datetime.datetime.fromtimestamp((run / "proquad/report.json").stat().st_mtime, datetime.timezone.utc)
    first = text.splitlines()[0]
    assert "make datasheet" in first and "Do not edit" in first
    assert f"of {stamp:%Y-%m-%d %H:%M} UTC (verdict OPEN)" in first
    assert "- spacing: unmet after three attempts" in text
    assert table_line(text, "spacing_mid")[-2:] == ["extracted layout", "met"]


# BROKEN RUNS

def test_missing_report_fails(run, case):
    (run / "quad/report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="quad/report.json"):
        datasheet.document(run)


def test_garbled_report_fails(run, case):
    (run / "proquad/report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(datasheet.DatasheetError, match="proquad/report.json is not JSON"):
        datasheet.document(run)


def test_report_without_a_spec_section_fails(run, case):
    (run / "proquad/report.json").write_text('{"verdict": "OPEN", "version": "1.6c", "inputs": {}, "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="no section checks.spec.items"):
        datasheet.document(run)


def test_binding_row_without_a_figure_fails(run, case):
    path = run / "proquad/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("pump,ss")))
    with pytest.raises(datasheet.DatasheetError, match="row pump has no figure at ss"):
        datasheet.document(run)


def test_unparsed_value_fails(run, case):
    path = run / "proquad/spec/values.csv"
    path.write_text(path.read_text().replace("pump,tt,3.00", "pump,tt,three"))
    with pytest.raises(datasheet.DatasheetError, match="values.csv, line 8"):
        datasheet.document(run)


def test_layout_other_than_the_checked_one_fails(run, case):
    (run.parent / "layout/quad.gds").write_bytes(b"quad layout, edited")
    with pytest.raises(datasheet.DatasheetError, match="not the GDS that"):
        datasheet.document(run)


def test_row_missing_from_the_report_fails(run, monkeypatch):
    extra = PUMP | {"name": "window", "figure": "cp.window"}
    monkeypatch.setattr(datasheet, "configuration", lambda name: CONFIGURATIONS[name][:2] + ([PUMP, extra],)
                        if name == "proquad" else CONFIGURATIONS[name])
    with pytest.raises(datasheet.DatasheetError, match="no spec item for row window"):
        datasheet.document(run)
