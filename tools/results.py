"""Writes the README's table of results from the last whole signoff run."""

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


def table():
    report = json.loads((RUN / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(RUN / "spec/values.csv") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], {}).setdefault(record["where"].split("/")[0], []).append(float(record["value"]))
    corners = ["tt", "ss", "ff"]
    stamp = datetime.datetime.fromtimestamp((RUN / "report.json").stat().st_mtime, datetime.timezone.utc)
    lines = [f"Figures from `signoff run signoff/proquad.toml` of {stamp:%Y-%m-%d %H:%M} UTC, verdict "
             f"{report['verdict']}, on schematic netlists with estimated wire loads (no block is drawn yet). "
             "A blank cell is a corner that the row does not run or a run that gave no figure.", "",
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
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit("README.md has no results markers")
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: f"{START}\n{table()}\n{END}", text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    main()
