#!/usr/bin/env python3
"""Runs a command, then prints the CPU that each bench of the signoff runs reported and the command's own total."""
import os
import re
import resource
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)", re.M)


def bench_of(log, runs):
    """(configuration, bench, corner) of a bench log below runs/CONFIG/spec/BENCH/CORNER/, or None."""
    parts = log.relative_to(runs).parts
    if len(parts) != 5 or parts[1] != "spec":
        return None
    return parts[0], parts[2], parts[3]


def bench_seconds(runs):
    """CPU seconds by (configuration, bench), summed over corners and samples, how each was read (a command
    bench's own cpu_s, or ngspice's analysis time for a plain deck), and the logs that hold neither, because their
    run did not finish."""
    found = defaultdict(float)
    kinds = {}
    missing = []
    for log in sorted(Path(runs).glob("*/spec/*/*/*.log")):
        where = bench_of(log, Path(runs))
        if where is None or log.name not in ("command.log", "run.log"):
            continue
        text = log.read_text(errors="replace")
        pattern, kind = (FIGURE, "cpu_s") if log.name == "command.log" else (ANALYSIS, "ngspice analysis time")
        values = pattern.findall(text)
        if not values:
            missing.append(f"{log.relative_to(runs)} (no {kind} line)")
            continue
        found[where[:2]] += float(values[-1])
        kinds[where[:2]] = kind
    return found, kinds, missing


def table(found, kinds):
    lines = ["| configuration | bench | CPU s, all corners and samples | read from |", "|---|---|---|---|"]
    for (config, bench), seconds in sorted(found.items(), key=lambda item: -item[1]):
        lines.append(f"| {config} | {bench} | {seconds:.0f} | {kinds[(config, bench)]} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3 or argv[1] == "--":
        sys.stderr.write("usage: cpu_report.py RUNS -- COMMAND...\n")
        return 2
    runs, command = argv[1], argv[argv.index("--") + 1:] if "--" in argv else argv[2:]
    began = time.monotonic()
    status = subprocess.call(command)
    wall = time.monotonic() - began
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    print("\nCPU by bench (signoff's spec runs; faults and layout checks are in the total only):")
    # A run that did not finish is signoff's to judge; here it is named, and its CPU is in the total alone.
    try:
        found, kinds, missing = bench_seconds(runs)
        print(table(found, kinds))
        for log in missing:
            print(f"not counted by bench: {log}")
    except OSError as problem:
        print(f"cpu report: {problem}", file=sys.stderr)
        status = status or 1
    print(f"Total CPU of '{' '.join(command)}': {total / 60:.1f} min in {wall / 60:.1f} min of wall time on {os.cpu_count()} cores "
          f"(nproc {len(os.sched_getaffinity(0))})")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
