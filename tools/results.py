import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/proquad"
START, END = "<!-- results: written by tools/results.py -->", "<!-- end of results -->"
CORNERS = ["tt", "ss", "ff"]
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class ResultsError(Exception):
    pass


def rows():
    found = []
    for name in ("signoff/proquad.limits.toml", "signoff/proquad.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return "no limit"


def margin(row, value):
    # distance inside the nearer bound, negative outside
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    return min(bounds) if bounds else -abs(value)


def worst(row, numbers):
    return min(numbers, key=lambda value: margin(row, value))


def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        states = {item["name"]: "pending" if item.get("pending") else item["status"] for item in items}
        return report["verdict"], states
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} is not a signoff report with a spec check ({error!r})") from None


def read_values(run):
    path = run / "spec/values.csv"
    values = {}
    try:
        with open(path, newline="") as stream:
            records = csv.DictReader(stream)
            if not records.fieldnames or not {"row", "where", "value"} <= set(records.fieldnames):
                raise ResultsError(f"{path} has no row, where and value columns")
            for line, record in enumerate(records, start=2):
                try:
                    number = float(record["value"])
                    corner = record["where"].split()[0].rstrip(",")
                except (TypeError, ValueError, AttributeError, IndexError):
                    raise ResultsError(f"{path}, line {line}: cannot read {record}") from None
                if not math.isfinite(number):
                    raise ResultsError(f"{path}, line {line}: {record['value']} is not a finite number")
                values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    return values


def printed(run, figure, corner):
    # signoff keeps none of a row's values when one corner's run gives none, so read what each run printed
    bench, _, name = figure.rpartition(".")
    if not bench or not name:
        return []
    numbers = []
    for log in sorted((run / "spec" / bench / corner).glob("*.log")):
        for text in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(text)
            if match and match[1].lower() == name.lower():
                numbers.append(float(match[2]))
    return [number for number in numbers if math.isfinite(number)]


def table(run, spec_rows=None):
    spec_rows = rows() if spec_rows is None else spec_rows
    verdict, status = read_report(run)
    values = read_values(run)
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    lines = [f"Figures from `signoff run signoff/proquad.toml` of {stamp:%Y-%m-%d %H:%M} UTC, verdict "
             f"{verdict}, on the quad's extracted netlist (parallel fingers folded) and on schematic netlists "
             "with estimated wire loads for every other block. "
             "Each cell is the worst figure at that corner for the row's limit. A blank cell is a corner that the "
             "row does not run or a run that gave no figure. A figure marked * was printed by the bench at that "
             "corner, while the row has no value because the run at another corner gave none. "
             "A pending row is listed, with its reason, in `signoff/pending`.", "",
             "| row | limit | tt | ss | ff | status |", "|---|---|---|---|---|---|"]
    for row in spec_rows:
        seen = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            if seen or corner not in row.get("corners", CORNERS):
                numbers, mark = seen.get(corner, []), ""
            else:
                numbers, mark = printed(run, row.get("figure", ""), corner), " *"
            cells.append(f"{worst(row, numbers):.4g}{mark}" if numbers else "")
        state = status.get(row["name"], "not run")
        if row.get("stretch"):
            state += " (stretch)"
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {state} |")
    return "\n".join(lines)


def main():
    # the run's folder: build/signoff/proquad, or that of a clean clone's CI run
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit("README.md has no results markers")
    try:
        results = table(run)
    except ResultsError as error:
        sys.exit(f"results: {error}")
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: f"{START}\n{results}\n{END}", text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    main()
