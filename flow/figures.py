import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text()


# SLACK
def read_slack(path):
    """Worst setup and hold slack from one corner's slack report, in ns."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(maxsplit=2)
        if len(words) != 3 or words[0] not in CHECKS:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: unparsed slack {words[1]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack {words[1]!r} is not a number")
        if words[0] in slack:
            raise ReportError(f"{path}:{number}: {words[0]} given twice")
        slack[words[0]] = value
    missing = [check for check in CHECKS if check not in slack]
    if missing:
        raise ReportError(f"{path}: no {' or '.join(missing)} slack")
    return slack


def worst_slack(slack):
    return min(slack[check] for check in CHECKS)


# ROUTING
def last_count(path, pattern, what):
    found = re.findall(pattern, read_text(path), re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no {what}")
    return int(found[-1])


def read_router_count(path):
    """Violations that the detailed router counted at its last iteration."""
    return last_count(path, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "router violation count")


def read_antenna_violations(path):
    """Nets that break the antenna rule at the route log's last check."""
    return last_count(path, r"^\[INFO ANT-0002\] Found (\d+) net violations", "antenna check")


def read_route_violations(path, router_count):
    """Violations listed in the router's final report, which must match its own count."""
    listed = len(re.findall(r"^\s*violation type:", read_text(path), re.MULTILINE))
    if listed != router_count:
        raise ReportError(f"{path}: lists {listed} violations where the router counted {router_count}")
    return listed


# DESIGN SIZE
METRICS = {"instances": "finish__design__instance__count__stdcell",
           "taps": "finish__design__instance__count__class:tap_cell",
           "core_area_um2": "finish__design__core__area"}


def read_metrics(path):
    """Cell count without well taps and fill, and core area, from the flow's final metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: unreadable metrics ({error})") from None
    values = {}
    for name, key in METRICS.items():
        if not isinstance(metrics.get(key), (int, float)):
            raise ReportError(f"{path}: no {key}")
        values[name] = metrics[key]
    return {"cells": values["instances"] - values["taps"], "core_area_um2": values["core_area_um2"]}


def figures(reports, logs, slack_reports):
    """Every figure of the flow bench, from the reports of one run."""
    result = {}
    for corner in CORNERS:
        slack = read_slack(slack_reports[corner])
        for check in CHECKS:
            result[f"{check}_{corner}_ns"] = slack[check]
        result[f"slack_{corner}_ns"] = worst_slack(slack)
    route_log = Path(logs) / "5_2_route.log"
    route = read_route_violations(Path(reports) / "5_route_drc.rpt", read_router_count(route_log))
    antenna = read_antenna_violations(route_log)
    result["route_drc"] = route
    result["antenna_nets"] = antenna
    result["violations"] = route + antenna
    result.update(read_metrics(Path(logs) / "6_report.json"))
    return result
