#!/usr/bin/env python3
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
VARIABLES = ("OPENROAD_EXE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES",
             "SLOW_RCX_RULES", "FAST_RCX_RULES")


def fail(message, log=None):
    if log is not None and log.is_file():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.stderr.write(f"flow: {message}\n")
    sys.exit(1)


def make(flow_home, work, environment, targets, log):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
               *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"make {' '.join(targets)} exited with {done.returncode}", log)


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not work:
        fail("no work folder given and SIGNOFF_DIR unset")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang where TERM is unset or TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")

    # SETTINGS
    log = work / "variables.log"
    make(flow_home, work, environment, [f"print-{name}" for name in VARIABLES], log)
    settings = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in VARIABLES:
            settings[name] = value.strip()
    missing = [name for name in VARIABLES if not settings.get(name)]
    if missing:
        fail(f"the flow does not set {', '.join(missing)}", log)

    # FLOW
    # The stock flow runs to its final report on the routed design. Its own `make lvs` fails as
    # installed, so the logic gets no LVS here.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    make(flow_home, work, environment, [f"{settings['LOG_DIR']}/6_report.log"], work / "flow.log")

    # CORNER TIMING
    # One corner a session, because a divided clock's latency mixes the corners when both are loaded.
    slack_reports = {}
    for corner in figures.CORNERS:
        upper = corner.upper()
        slack_reports[corner] = work / f"slack_{corner}.rpt"
        corner_environment = dict(
            environment,
            SLACK_LIBERTY=settings[f"{upper}_LIB_FILES"],
            SLACK_RCX_RULES=settings[f"{upper}_RCX_RULES"],
            SLACK_ODB=f"{settings['RESULTS_DIR']}/6_final.odb",
            SLACK_SDC=settings["SDC_FILE"],
            SLACK_SPEF=str(work / f"6_final_{corner}.spef"),
            SLACK_REPORT=str(slack_reports[corner]))
        log = work / f"slack_{corner}.log"
        with open(log, "w") as output:
            command = [settings["OPENROAD_EXE"], "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "slack.tcl")]
            done = subprocess.run(command, env=corner_environment, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            fail(f"timing at the {corner} corner exited with {done.returncode}", log)

    # FIGURES
    # Slack comes from the corner sessions above, violations from the router's final report and the
    # route log's last antenna check, and size from the flow's final metrics.
    try:
        result = figures.figures(settings["REPORTS_DIR"], settings["LOG_DIR"], slack_reports)
    except figures.ReportError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.0f}")


if __name__ == "__main__":
    main()
