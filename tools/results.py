import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/proquad"
START, END = "<!-- results: written by tools/results.py -->", "<!-- end of results -->"


def rows():
    found = []
    for name in ("signoff/proquad.limits.toml", "signoff/proquad.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}") + unit


def table(run):
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: "pending" if item.get("pending") else item["status"] for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(run / "spec/values.csv") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], {}).setdefault(record["where"].split("/")[0], []).append(float(record["value"]))
    corners = ["tt", "ss", "ff"]
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    lines = [f"Figures from `signoff run signoff/proquad.toml` of {stamp:%Y-%m-%d %H:%M} UTC, verdict "
             f"{report['verdict']}, on schematic netlists with estimated wire loads (no block is drawn yet). "
             "A blank cell is a corner that the row does not run or a run that gave no figure. "
             "A pending row is listed, with its reason, in `signoff/pending`.", "",
             "| row | limit | tt | ss | ff | status |", "|---|---|---|---|---|---|"]
    for row in rows():
        seen = values.get(row["name"], {})
        cells = []
        for corner in corners:
            numbers = seen.get(corner, [])
            cells.append(f"{max(numbers, key=abs):.4g}" if numbers else "")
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
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: f"{START}\n{table(run)}\n{END}", text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    main()
