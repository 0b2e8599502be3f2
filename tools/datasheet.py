import csv
import datetime
import hashlib
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from budget.spectrum import phase_to_time, rms_jitter  # noqa: E402
from tools import results  # noqa: E402

RUN = ROOT / "build/signoff"
OUTPUT = ROOT / "doc/datasheet.md"
PLOTS = ROOT / "doc/plots"
CARRIER_HZ = 2.5e9
JITTER_BAND_HZ = (10e3, 40e6)

# SOURCE OF EACH BENCH
# Every bench that a row names, by configuration. The IP's benches that carry the quad simulate its extraction.
SOURCES = {
    "proquad": {
        "vco": "schematic with the extracted quad",
        "warm": "schematic with the extracted quad",
        "pfd": "schematic",
        "cp": "schematic",
        "divider": "schematic",
        "quadconv": "schematic with the extracted quad",
        "monitor": "schematic",
        "pairing": "schematic",
        "pfdcp": "schematic",
        "power": "schematic with the extracted quad",
        "behavioural": "model",
        "model": "model",
        "loop": "schematic around a fitted oscillator model",
        "loop10": "schematic with the extracted quad",
        "quad": "schematic with the extracted quad",
        "logic": "RTL around the model",
        "flow": "routed logic layout",
    },
    "quad": {
        "quadconv": "extracted layout",
    },
}

# PORT DESCRIPTIONS
PORTS = {
    "ref": "156.25 MHz reference",
    "iref": "20 uA bias current",
    "en": "bias and oscillator enable",
    "preset": "vctrl preset to vdd/2, pump off",
    "band": "oscillator band, band 0 the fastest",
    "skew_i": "skew trim code of I",
    "skew_q": "skew trim code of Q",
    "skew_ib": "skew trim code of Ib",
    "skew_qb": "skew trim code of Qb",
    "duty_i": "duty trim code of I",
    "duty_q": "duty trim code of Q",
    "duty_ib": "duty trim code of Ib",
    "duty_qb": "duty trim code of Qb",
    "skew": "skew trim codes, 6 bits a phase from I in the low bits to Qb",
    "duty": "duty trim codes, in the same order as skew",
    "clk_i": "2.5 GHz phase I into 200 fF of lane load",
    "clk_q": "2.5 GHz phase Q into 200 fF of lane load",
    "clk_ib": "2.5 GHz phase Ib into 200 fF of lane load",
    "clk_qb": "2.5 GHz phase Qb into 200 fF of lane load",
    "phase_slip": "pfd lock sampler, an up or dn pulse still high about 1 ns after the reference edge",
    "vc_low": "vctrl below its window",
    "vc_high": "vctrl above its window",
    "fb": "oscillator divided by 32, for the band search and lock detection",
    "mon_en": "monitor powered up",
    "mon_arm": "start a conversion",
    "mon_sel": "interval selection",
    "mon_pol": "1 for rise-to-fall intervals, 0 for rise-to-rise",
    "mon_chop": "sign of the time difference at the amplifier's input exchanged",
    "mon_code": "monitor delay code, bit 6 the coarse bit",
    "mon_bypass": "time amplifier bypassed",
    "mon_zero": "both amplifier inputs fed from the start line, for the offset null",
    "mon_trim": "time amplifier offset trim, code 32 the middle",
    "mon_rst": "digitizer held in reset",
    "mon_count": "magnitude of the time difference in vernier steps",
    "mon_over": "magnitude saturated at 127",
    "mon_sign": "1 when the start edge came first after the amplifier",
    "mon_done": "conversion ended inside the range",
    "mon_slow_div": "slow ring divided by 16",
    "mon_fast_div": "fast ring divided by 16",
    "vdda": "1.8 V supply",
    "vssa": "ground",
    "psel": "register port select",
    "penable": "register port enable",
    "pwrite": "register port write",
    "paddr": "register number",
    "pwdata": "register write data",
    "prdata": "register read data",
    "pready": "register port ready, always high",
    "lock": "locked",
    "cal_done": "calibration finished",
    "cal_fail": "a reading still over range after the last calibration pass, or no done from the monitor",
}
# spacing_cal still reads one count that rises with the interval, 64 at no difference, as the second digitizer
# gave it, so the logic top keeps that description of these two ports until the calibration logic reads mon_sign.
LOGIC_PORTS = {
    "mon_count": "conversion count, 64 for no time difference left",
    "mon_over": "count saturated at 0 or 127",
}
ANALOG_OUTPUTS = {"clk_i", "clk_q", "clk_ib", "clk_qb", "phase_slip", "vc_low", "vc_high", "fb", "mon_count",
                  "mon_over", "mon_sign", "mon_done", "mon_slow_div", "mon_fast_div"}
SUPPLIES = {"vdda", "vssa"}
DIRECTIONS = {"input": "in", "output": "out"}

# MODEL AND BUDGET FIGURES
LOOP_FIGURES = [
    ("icp_ua", "pump current", "uA"),
    ("kvco_mhz_per_v", "oscillator gain at the lock point", "MHz/V"),
    ("r1_kohm", "R1", "kOhm"),
    ("c1_pf", "C1", "pF"),
    ("c2_pf", "C2", "pF"),
    ("cpin_pf", "vctrl pin capacitance", "pF"),
    ("reset_width_ps", "pfd reset pulse", "ps"),
    ("band", "band at 5.0 GHz", ""),
    ("vlock_v", "vctrl at lock", "V"),
]
NOISE_SOURCES = {
    "reference": "reference (assumed -130 dBc/Hz at 10 kHz, -150 dBc/Hz floor)",
    "pump": "pump",
    "bias": "bias",
    "filter": "filter R1",
    "oscillator": "oscillator",
    "varactor_bias": "varactor bias",
    "pfd": "pfd buffers",
    "dividers": "div2 and tspc8",
    "vcobuf": "vcobuf",
    "quad_latch_i": "quad latch, phase I",
    "converter_i": "converter, phase I",
    "total_i": "total, phase I",
}


class DatasheetError(Exception):
    pass


@dataclass
class Line:
    row: dict
    source: str
    figures: dict = field(default_factory=dict)  # corner: numbers
    printed: bool = False
    status: str = ""
    reason: str = ""


# CONFIGURATION
def configuration(name):
    """The corners, locked rows and own rows of signoff/NAME.toml and the file that it includes."""
    own_path = ROOT / f"signoff/{name}.toml"
    try:
        own = tomllib.loads(own_path.read_text())
        locked_path = ROOT / own["include"]
        locked = tomllib.loads(locked_path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {error.filename}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{own_path} or its include cannot be read ({error!r})") from None
    return locked.get("corner", []), locked.get("spec", []), own.get("spec", [])


# REPORT
def load_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    for section in ("verdict", "version", "inputs", "checks"):
        if section not in report:
            raise DatasheetError(f"{path} has no section {section}")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no section checks.spec.items")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise DatasheetError(f"{path}: spec item {item!r} lacks a name, status or text")
        items[item["name"]] = item
    report["items"] = items
    report["notes"] = spec.get("notes", [])
    report["path"] = path
    report["time"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report


def printed_figures(folder, figure, corner, samples):
    # signoff keeps no values for a row when one run gives none, so such a row shows what its bench printed
    if not samples:
        return results.printed(folder, figure, corner)
    numbers = []
    for place in sorted((folder / "spec" / figure.partition(".")[0]).glob(f"{corner}_sample_*")):
        numbers += results.printed(folder, figure, place.name)
    return numbers


def expected_corners(row, corners):
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [next(corner["name"] for corner in corners if corner["process"] == "tt")]
    return [corner["name"] for corner in corners]


def stretch_note(report, row):
    for note in report["notes"]:
        if isinstance(note, str) and note.startswith(f"stretch row {row['name']},"):
            return note.partition(": ")[2]
    return ""


def line_of(name, folder, report, values, row, corners):
    bench = row["figure"].partition(".")[0]
    if bench not in SOURCES[name]:
        raise DatasheetError(f"tools/datasheet.py names no source for bench {bench} of row {row['name']}")
    line = Line(row, SOURCES[name][bench])
    wanted = expected_corners(row, corners)
    line.figures = {corner: numbers for corner, numbers in values.get(row["name"], {}).items() if corner in wanted}
    if not line.figures:
        for corner in wanted:
            if numbers := printed_figures(folder, row["figure"], corner, "samples" in row):
                line.figures[corner] = numbers
                line.printed = True
    within = bool(line.figures) and all(results.margin(row, value) >= 0 for numbers in line.figures.values()
                                        for value in numbers)
    if row.get("stretch"):
        line.status = ("met" if within else "unmet") + " (stretch)"
        if any(corner not in line.figures for corner in wanted):
            line.reason = stretch_note(report, row)
            if not line.reason:
                raise DatasheetError(f"{report['path']}: stretch row {row['name']} lacks a figure and a note")
        if not line.figures:
            line.status = "not measured (stretch)"
        return line
    item = report["items"].get(row["name"])
    if item is None:
        raise DatasheetError(f"{report['path']} has no spec item for row {row['name']}")
    if item.get("pending"):
        line.status = "met, still pending" if item["status"] == "pass" else "unmet, pending"
        line.reason = item["pending"]
        return line
    missing = [corner for corner in wanted if corner not in line.figures]
    if missing:
        raise DatasheetError(f"{report['path']}: row {row['name']} has no figure at {', '.join(missing)} "
                             f"({item['text']})")
    line.status = "met" if item["status"] == "pass" else "unmet"
    if line.status == "unmet":
        line.reason = item["text"]
    return line


def lines_of(name, folder, rows, corners):
    report = load_report(folder)
    try:
        values = results.read_values(folder)
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from None
    return report, [line_of(name, folder, report, values, row, corners) for row in rows]


# TABLES
def number(value):
    return f"{value:.4g}"


def with_unit(text, row):
    return f"{text} {row['unit']}" if row.get("unit") else text


def cell(line, corner, wanted):
    numbers = line.figures.get(corner)
    if not numbers:
        return "none" if corner in wanted else ""
    text = number(results.worst(line.row, numbers)) + " *" * line.printed
    if "samples" in line.row:
        text += f" (worst of {len(numbers)})"
    return text


def margin_cell(line):
    numbers = [value for values in line.figures.values() for value in values]
    if not numbers or not ("min" in line.row or "max" in line.row):
        return ""
    return with_unit(f"{min(results.margin(line.row, value) for value in numbers):+.3g}", line.row)


def row_table(lines, corners):
    names = [corner["name"] for corner in corners]
    table = ["| row | quantity | limit | " + " | ".join(names) + " | margin | source | status |",
             "|---" * (len(names) + 6) + "|"]
    for line in lines:
        wanted = expected_corners(line.row, corners)
        quantity = line.row.get("about", "").replace("|", "/")
        cells = [line.row["name"], quantity, results.limit(line.row), *(cell(line, name, wanted) for name in names),
                 margin_cell(line), line.source, line.status]
        table.append("| " + " | ".join(cells) + " |")
    return table


def reasons(lines):
    return [f"- {line.row['name']}: {line.reason}" for line in lines if line.reason]


def corner_table(corners):
    table = ["| corner | process | supply | temperature | resistors and capacitors | coil inductance |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        scale = corner.get("params", {}).get("lcoil_scale")
        coil = f"x {scale:g}" if scale is not None else "nominal"
        table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{passives} | {coil} |")
    return table


def loop_table(folder, corners):
    names = [corner["name"] for corner in corners]
    table = ["| quantity | " + " | ".join(names) + " | unit |", "|---" * (len(names) + 2) + "|"]
    for figure, label, unit in LOOP_FIGURES:
        cells = []
        for corner in names:
            numbers = results.printed(folder, f"model.{figure}", corner)
            if len(numbers) != 1:
                raise DatasheetError(f"{folder / 'spec/model' / corner}: the model bench printed {figure} "
                                     f"{len(numbers)} times, not once")
            cells.append(number(numbers[0]))
        table.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return table


def jitter_table(folder):
    path = folder / "spec/model/tt/budget_phase_noise.csv"
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(records) < 2 or "frequency_hz" not in records[0]:
        raise DatasheetError(f"{path} has no frequency_hz column with two or more rows")
    columns = [column for column in records[0] if column != "frequency_hz"]
    unknown = [column for column in columns if not column.endswith("_dbc") or column[:-4] not in NOISE_SOURCES]
    if unknown:
        raise DatasheetError(f"{path}: column {', '.join(unknown)} is no known noise source")
    try:
        frequency = [float(record["frequency_hz"]) for record in records]
        density = {column[:-4]: phase_to_time([float(record[column]) for record in records], CARRIER_HZ)
                   for column in columns}
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    table = ["| source | jitter (fs rms) |", "|---|---|"]
    for name, label in NOISE_SOURCES.items():
        if name not in density:
            raise DatasheetError(f"{path} has no column {name}_dbc")
        try:
            jitter = rms_jitter(frequency, density[name], *JITTER_BAND_HZ) * 1e15
        except ValueError as error:
            raise DatasheetError(f"{path}, column {name}_dbc: {error}") from None
        table.append(f"| {label} | {jitter:.0f} |" if jitter >= 100 else f"| {label} | {jitter:.3g} |")
    return table


# PORTS AND REGISTERS
def describe(name, comment="", own=None):
    if own and name in own:
        return own[name]
    if name in PORTS:
        return PORTS[name]
    if comment:
        return comment
    raise DatasheetError(f"tools/datasheet.py has no description for port {name}")


def analog_ports(path):
    text = path.read_text()
    match = re.search(r"^\.subckt\s+proquad\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{path} has no .subckt proquad")
    groups = {}
    for port in match[1].replace("\n+", " ").split():
        base, index = re.fullmatch(r"(.*?)(\d*)", port).groups()
        groups.setdefault(base, []).append(int(index) if index else None)
    table = ["| port | direction | description |", "|---|---|---|"]
    for base, indices in groups.items():
        shown = base if indices == [None] else f"{base}[{max(indices)}:{min(indices)}]"
        direction = "supply" if base in SUPPLIES else "out" if base in ANALOG_OUTPUTS else "in"
        table.append(f"| {shown} | {direction} | {describe(base)} |")
    return table, set(groups)


def logic_ports(path):
    text = path.read_text()
    match = re.search(r"^module\s+proquad_ctl\s*\((.*?)\n\);", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{path} has no module proquad_ctl header")
    table = ["| port | direction | description |", "|---|---|---|"]
    names = set()
    for declaration in match[1].splitlines():
        found = re.fullmatch(r"\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*([\w\s,]+?),?\s*(?://\s*(.*))?",
                             declaration)
        if not found:
            if declaration.strip():
                raise DatasheetError(f"{path}: cannot read the port line {declaration.strip()!r}")
            continue
        direction, width, ports, comment = found.groups()
        ports = [port.strip() for port in ports.split(",")]
        for port in ports:
            names.add(port)
            table.append(f"| {port}{width or ''} | {DIRECTIONS[direction]} | "
                         f"{describe(port, comment if len(ports) == 1 else '', LOGIC_PORTS)} |")
    return table, names


def registers(path):
    text = path.read_text()
    start = text.find(".. list-table::")
    if start < 0:
        raise DatasheetError(f"{path} has no list-table")
    records = []
    for text_line in text[start:].splitlines()[1:]:
        if text_line.startswith("   * - "):
            records.append([text_line[7:].strip()])
        elif text_line.startswith("     - "):
            records[-1].append(text_line[7:].strip())
        elif text_line.startswith("       ") and records:
            records[-1][-1] += " " + text_line.strip()
        elif text_line.strip() and not text_line.startswith("   :") and records:
            break
    if len(records) < 2 or any(len(record) != len(records[0]) for record in records):
        raise DatasheetError(f"{path}: the register list-table has rows of unequal length")
    table = ["| " + " | ".join(records[0]) + " |", "|---" * len(records[0]) + "|"]
    table += ["| " + " | ".join(cell.replace("``", "`") for cell in record) + " |" for record in records[1:]]
    return table


# DOCUMENT
def run_words(report, configuration_name):
    return (f"`signoff run signoff/{configuration_name}.toml` of {report['time']:%Y-%m-%d %H:%M} UTC "
            f"(verdict {report['verdict']})")


def run_name(report):
    return f"the signoff run of {report['time']:%Y-%m-%d %H:%M} UTC"


def checked_layout(run, quad_report):
    # The layout plot is drawn from the GDS beside the run, so it must be the one that the quad's run read.
    path = run.parent / "layout/quad.gds"
    digest = quad_report["inputs"].get("build/layout/quad.gds")
    if digest is None:
        raise DatasheetError(f"{quad_report['path']} holds no digest of build/layout/quad.gds")
    try:
        found = hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if found != digest:
        raise DatasheetError(f"{path} is not the GDS that {quad_report['path']} checked")


def plots(run, quad_run):
    shown = [
        ("tuning_tt.png", f"Oscillator bands at tt, from the oscillator bench of {run}"),
        ("lock_tt.png", f"Settling run at tt, from the loop bench of {run}"),
        ("phase_noise_tt.png", f"Phase noise by source at tt, estimate from the model bench of {run}"),
        ("layout.png", f"The drawn quad, plotted from the GDS that {quad_run} checked"),
    ]
    for name, _ in shown:
        if not (PLOTS / name).is_file():
            raise DatasheetError(f"{PLOTS / name} is missing: make datasheet draws it")
    return [f"![{caption}](plots/{name})\n\n*{caption}.*\n" for name, caption in shown]


def document(run):
    corners, locked_rows, own_rows = configuration("proquad")
    quad_corners, quad_rows, quad_own = configuration("quad")
    proquad_folder, quad_folder = run / "proquad", run / "quad"
    report, lines = lines_of("proquad", proquad_folder, locked_rows + own_rows, corners)
    locked_lines, own_lines = lines[:len(locked_rows)], lines[len(locked_rows):]
    quad_report, quad_lines = lines_of("quad", quad_folder, quad_rows + quad_own, quad_corners)
    analog_table, analog_names = analog_ports(ROOT / "spice/proquad.sp")
    logic_table, logic_names = logic_ports(ROOT / "rtl/proquad_ctl.sv")
    stale = sorted((set(PORTS) - analog_names - logic_names) | (set(LOGIC_PORTS) - logic_names))
    if stale:
        raise DatasheetError(f"tools/datasheet.py describes ports that neither top has: {', '.join(stale)}")
    checked_layout(run, quad_report)
    proquad_run, quad_run = run_words(report, "proquad"), run_words(quad_report, "quad")
    checks = quad_report["checks"]
    layout_items = [f"- {check.upper()}: {item['status']}, {item['text']}" for check in ("drc", "lvs", "pex")
                    for item in checks.get(check, {}).get("items", [])]
    if not layout_items:
        raise DatasheetError(f"{quad_report['path']} has no drc, lvs or pex items")
    area = quad_report["figures"].get("quad.area_um2") if isinstance(quad_report.get("figures"), dict) else None
    if area is None:
        raise DatasheetError(f"{quad_report['path']} has no figure quad.area_um2")

    text = [
        f"<!-- Generated by make datasheet (tools/datasheet.py) from {proquad_run} and {quad_run}. "
        "Do not edit: rerun make datasheet. -->",
        "",
        "# proquad datasheet",
        "",
        "proquad is a 5.0 GHz integer-N charge-pump PLL on SKY130. It supplies four 2.5 GHz phases (I, Q, Ib and Qb)"
        " to a four-lane, 5 Gb/s half-rate receiver, and it carries its own monitor of the spacing between them.",
        "",
        "## Design",
        "",
        "A 156.25 MHz reference sets an NMOS cross-coupled LC oscillator to 5.0 GHz through a NAND-based pfd, a"
        " current-steering pump with a replica amplifier and a passive second-order filter. The oscillator is"
        " tuned coarsely by a 4-bit MIM bank (16 bands) and finely by pfet_01v8 varactors, and its pi-model coil"
        " sits outside the drawn blocks. A CML divide-by-two latch pair makes the four phases, and a second CML"
        " divide-by-two with a TSPC divide-by-8 closes N = 32. Each phase leaves through a CML-to-CMOS converter"
        " with 6-bit skew and duty trims.",
        "",
        "The monitor reads each quarter interval against a register-set delay. A two-stage time amplifier with a"
        " gain near 5 magnifies what is left of the interval, and a vernier ring-oscillator digitizer turns it into"
        " a 7-bit count. Exchanging the paths (chopping) cancels the monitor's own offset, and because the four"
        " intervals sum to one period, each reading is nulled against their mean. Neither the delay nor the gain"
        " needs to be exact.",
        "",
        "The control logic runs on the reference divided by two. After reset it enables the bias and oscillator,"
        " searches the band with vctrl preset to vdd/2, releases the preset and waits for lock. Lock is declared"
        " after 256 reference cycles without a phase-slip flag from the pfd, and is lost after 4 flags in 64"
        " cycles. The calibration then centres the monitor's readings with the delay code, trims the skew and"
        " duty of every phase, and powers the monitor down. A trim that ends at its limit sets a saturation flag,"
        " and a loss of lock or a vctrl window flag held for 64 cycles starts a relock.",
        "",
        "## Ports",
        "",
        "The analog top is the SPICE subcircuit proquad. The logic top is the SystemVerilog module proquad_ctl,"
        " which drives the analog top's enable, preset, band, trim and monitor inputs and reads its flags and"
        " counts.",
        "",
        "Analog top (proquad):",
        "",
        *analog_table,
        "",
        "Logic top (proquad_ctl):",
        "",
        *logic_table,
        "",
        "## Registers",
        "",
        "Each address of the register port holds one 16-bit register, on ctl_clk. How the gain, ring and"
        " saturation registers are read is given in Registers, section Reading the results.",
        "",
        *registers(ROOT / "doc/registers.rst"),
        "",
        "## Conditions",
        "",
        "Every row holds at each of these corners unless it names fewer.",
        "",
        *corner_table(corners),
        "",
        "With ff devices at 1.71 V and 125 C, a crossing of these ranges that the table does not hold, the quad"
        " does not divide at 5.0 GHz and the IP gives no phases, a miss listed as open.",
        "",
        "## Performance",
        "",
        f"The figures come from {proquad_run} and {quad_run}."
        " Neither report names the commit that it ran on."
        f" Each holds signoff's version ({report['version']}) and the SHA-256 of every input file that it read"
        f" ({len(report['inputs'])} and {len(quad_report['inputs'])} files), and the time above is that of the"
        " report file.",
        "",
        "Each cell is the worst figure at that corner for the row's limit, and the margin is the worst distance"
        " inside the limit over every corner, negative outside. A figure marked * was printed by the bench while"
        " signoff kept no value for the row, because a run at another corner or sample gave none. A cell that"
        " reads none is a corner of the row that gave no figure, which only a pending or stretch row may have."
        " The source says whether a figure comes from the model, the schematic or an extracted layout. A"
        " pending row is one that the project lists as open, and it is shown unmet with the reason given there,"
        " below its table.",
        "",
        "### Specification",
        "",
        *row_table(locked_lines, corners),
        "",
        *reasons(locked_lines),
        "",
        "### Design rows",
        "",
        "These rows hold the cases of the design review on the block benches.",
        "",
        *row_table(own_lines, corners),
        "",
        *reasons(own_lines),
        "",
        "### Drawn quad",
        "",
        f"The quad is the one drawn block, {area:,.0f} um2. Its own configuration checks the layout and holds the"
        " extracted quad alone to its row.",
        "",
        *layout_items,
        "",
        *row_table(quad_lines, quad_corners),
        "",
        *reasons(quad_lines),
        "",
        "## Loop",
        "",
        "The loop model takes every parameter from block runs at the corner. These are the values that the model"
        f" bench of {run_name(report)} measured and used.",
        "",
        *loop_table(proquad_folder, corners),
        "",
        "Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent"
        " in transient. The budget takes each source's noise from .noise at the lock point and the oscillator's"
        " impulse sensitivity from charge kicks, shapes each by the loop, and integrates from 10 kHz to 40 MHz."
        " The table gives the jitter of each source at tt for phase I, from the same model bench.",
        "",
        *jitter_table(proquad_folder),
        "",
        "## Plots",
        "",
        *plots(run_name(report), run_name(quad_report)),
    ]
    return re.sub(r"\n{3,}", "\n\n", "\n".join(text)).rstrip() + "\n"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    try:
        OUTPUT.write_text(document(run))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
