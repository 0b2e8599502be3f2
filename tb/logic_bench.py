"""Logic bench: builds proquad_ctl with the loop and monitor models in Verilator, runs every case
in tests/cases/logic, then runs the reset test in Icarus, and prints the figures."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
RTL = ["fb_count", "band_search", "lock_detect", "seq", "spacing_cal", "regs", "proquad_ctl"]

BENCH_KEYS = {
    "stop_us", "cold_start_max_us", "expect_lock", "expect_relock", "accept_bands", "pin_vctrl", "step_ps",
    "step_after_us", "loss_within_us", "reset_in_cal_us", "ref_loss_in_cal_us", "ref_loss_us",
    "expect_cal_done", "expect_cal_fail", "expect_sat", "timeouts_min", "spacing_max_ps", "duty_max_pct",
    "rise_error_i", "rise_error_q", "rise_error_ib", "rise_error_qb", "high_error_i", "high_error_q",
    "high_error_ib", "high_error_qb", "skew_lsb", "skew_range", "duty_lsb", "duty_range", "skew_fall",
    "duty_rise", "mon_lsb", "mon_gain", "mon_range", "mon_offset", "mon_noise", "mon_rise_offset",
    "mon_fall_offset", "delay_base", "delay_step", "delay_coarse", "mon_stall", "slow_period",
    "fast_period", "done_never", "seed", "end_after_lock_us", "end_after_cal_us",
    "relocks_min", "expect_early_over", "glitch_count", "glitch_ps", "glitch_spacing", "glitch_after_us",
    "expect_lock_held", "expect_loss",
}


class CaseError(Exception):
    pass


def read_case(path):
    """Returns the plant file, the model overrides and the bench plusargs of one case file."""
    plant, overrides, plusargs = None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "plant" and len(words) == 2:
            plant = CASES / f"plant_{words[1]}.txt"
        elif words[0] == "model" and len(words) == 3:
            overrides[words[1]] = words[2]
        elif words[0] == "bench" and len(words) == 3 and words[1] in BENCH_KEYS:
            plusargs[words[1]] = words[2]
        else:
            raise CaseError(f"{path.name} line {number} is not understood: {line}")
    if plant is None or not plant.is_file():
        raise CaseError(f"{path.name} names no plant file that exists")
    return plant, overrides, plusargs


def model_params(plant, overrides):
    """The plant file with the case's overrides, each of which must replace a key of the plant."""
    lines, left = [], dict(overrides)
    for line in plant.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in left:
            line = f"{words[0]} {left.pop(words[0])}"
        lines.append(line)
    if left:
        raise CaseError(f"overrides of keys that {plant.name} lacks: {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"


def parse_case_log(text):
    """Checks that passed and failed, the cold-start time, and whether the case ran to its end."""
    passed, failed, cold = [], [], None
    for line in text.splitlines():
        found = re.match(r"check (\w+) (pass|FAIL)\s*(.*)$", line)
        if found:
            (passed if found.group(2) == "pass" else failed).append((found.group(1), found.group(3)))
        found = re.match(r"cold start \S+: ([0-9.]+) us$", line)
        if found:
            cold = float(found.group(1))
    finished = any(line.strip() == "end of case" for line in text.splitlines())
    return passed, failed, cold, finished


def parse_reset_log(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise CaseError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def run(command, cwd, log):
    with open(log, "w") as out:
        return subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode


def build(work):
    sources = [str(ROOT / "tb" / "logic_tb.sv"), str(ROOT / "tb" / "mon_model.sv"),
               str(ROOT / "model" / "pll_model.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    # The loop model wakes every 5 ps, so the bench's speed rests on the C++ optimisation.
    command = ["verilator", "--binary", "--timing", f"-I{ROOT / 'tb'}", "-O3", "--x-assign", "fast",
               "--x-initial", "fast", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-MAKEFLAGS",
               "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O1", "--top-module", "logic_tb", "-Mdir", str(work / "obj"),
               "-o", "logic_tb"] + sources
    if run(command, work, work / "build.log") != 0:
        raise CaseError(f"the Verilator build failed, see {work / 'build.log'}")
    reset = ["iverilog", "-g2012", "-o", str(work / "reset_tb.vvp"), str(ROOT / "tb" / "reset_tb.sv")] + \
            [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    if run(reset, work, work / "reset_build.log") != 0:
        raise CaseError(f"the Icarus build failed, see {work / 'reset_build.log'}")


def run_case(work, path):
    plant, overrides, plusargs = read_case(path)
    folder = work / path.stem
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.txt").write_text(model_params(plant, overrides))
    command = [str(work / "obj" / "logic_tb"), f"+case={path.stem}", "+model_params=model_params.txt"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    code = run(command, folder, folder / "run.log")
    text = (folder / "run.log").read_text()
    return path.stem, code, parse_case_log(text)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    work.mkdir(parents=True, exist_ok=True)
    cases = sorted(CASES.glob("*.case"))
    if not cases:
        raise CaseError(f"no case files in {CASES}")
    build(work)

    broken = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda path: run_case(work, path), cases))
    failures = 0
    for name, code, (passed, failed, cold, finished) in results:
        if code != 0 or not finished:
            broken.append(name)
        failures += len(failed)
        state = "pass" if not failed and finished and code == 0 else "FAIL"
        cold_text = f", cold start {cold:.2f} us" if cold is not None else ""
        print(f"case {name}: {state}, {len(passed)} checks passed, {len(failed)} failed{cold_text}")
        for check, why in failed:
            print(f"  {check}: {why}")

    if run(["vvp", "-n", str(work / "reset_tb.vvp")], work, work / "reset.log") != 0:
        broken.append("reset test")
    unknowns = parse_reset_log((work / "reset.log").read_text())

    times = os.times()
    print(f"failures = {failures}")
    print(f"cases = {len(results) - len(broken)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")
    if broken:
        print(f"simulation did not finish: {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CaseError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
