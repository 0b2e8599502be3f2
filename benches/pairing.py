#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.spice import FAILURE, Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings, read_wrdata  # noqa: E402
from monitor import PERIOD, PHASES, control, phase_sources, selection  # noqa: E402

INSTANTS = 16            # arm instants a selection, stepped over one period
SLOT = 3 * PERIOD + PERIOD / INSTANTS
ARM_HIGH = 0.9e-9        # long enough for the retiming to wait a whole period and take both edges
SETTLE = 1.0e-9          # after a selection change, before the first arm
MAX_STEP = 4e-12         # 100 points a phase cycle, against a pairing tolerance of 60 ps
SELECTIONS = [(kind, sel) for kind in ("rr", "rf") for sel in range(4)]


def paired_right(start_edges, stop_edges, start_line, stop_line, path_max=600e-12, tolerance=60e-12):
    """True when the start line took a start edge and the stop line took the first stop edge after it, both
    through paths of about the same delay."""
    if start_line is None or stop_line is None:
        return False
    start_edges, stop_edges = np.asarray(start_edges, float), np.asarray(stop_edges, float)
    before = start_edges[(start_edges < start_line) & (start_edges > start_line - path_max)]
    if len(before) == 0:
        return False
    start = before[-1]
    after = stop_edges[stop_edges > start]
    if len(after) == 0:
        return False
    return abs((stop_line - after[0]) - (start_line - start)) < tolerance


def schedule():
    """Arm rise and fall instants and control levels for every selection and instant."""
    slots, levels, time = [], [], 0.0
    for group, (kind, sel) in enumerate(SELECTIONS):
        levels.append((time, sel & 1, (sel >> 1) & 1, int(kind == "rf")))
        time += SETTLE
        for instant in range(INSTANTS):
            slots.append((kind, sel, instant, time, time + ARM_HIGH))
            time += SLOT
    return slots, levels, time


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def deck(vdd, slots, levels):
    lines = [".param swing=1 " + " ".join(f"offset_{p}=0 shift_{p}=0" for p in PHASES)]
    lines += ["v_vdd vdd 0 {vdd}"] + phase_sources(vdd) + control("en", "vdd")
    arm = [(0.0, 0.0)]
    for *_rest, rise, fall in slots:
        arm += [(rise, 0.0), (rise + 20e-12, vdd), (fall, vdd), (fall + 20e-12, 0.0)]
    lines += [f"v_arm arm_src 0 {pwl(arm)}", "r_arm arm_src arm 1k"]
    for index, name in enumerate(("sel0", "sel1", "pol")):
        points = []
        for time, *bits in levels:
            value = vdd * bits[index]
            points += [(max(time, 0.0), points[-1][1] if points else value), (time + 20e-12, value)]
        lines += [f"v_{name} {name}_src 0 {pwl(points)}", f"r_{name} {name}_src {name} 1k"]
    lines += ["xtap i q ib qb en arm sel0 sel1 pol start stop vb vdd 0 mon_tap",
              "c_vb vb 0 20f ; mon_ta bias gates",
              "cw_start start 0 13f ; route and mon_dly input",
              "cw_stop stop 0 13f"]
    return "\n".join(lines)


def main():
    corner = Corner()
    vdd = corner.vdd
    slots, levels, stop = schedule()
    probes = ["v(i)", "v(q)", "v(ib)", "v(qb)", "v(start)", "v(stop)"]
    lines = [f'* pairing', f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             deck(vdd, slots, levels), ".options method=trap klu", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", f"tran 1e-12 {stop:.6g} 0 {MAX_STEP:g}",
             f"wrdata pairing.txt {' '.join(probes)}", ".endc", ".end"]
    folder = corner.folder
    (folder / "pairing.txt").unlink(missing_ok=True)
    (folder / "pairing.sp").write_text("\n".join(lines) + "\n")
    before = os.times()
    done = subprocess.run(["ngspice", "-b", "pairing.sp"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    (folder / "pairing.log").write_text(done.stdout + done.stderr)
    found = FAILURE.search(done.stdout + done.stderr)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run pairing failed ({reason}); see pairing.log")
    waves = read_wrdata(folder / "pairing.txt")
    t = waves["time"]
    if t[-1] < stop * 0.999:
        raise SimulationError(f"the transient ended at {t[-1] * 1e9:.1f} ns, not {stop * 1e9:.1f} ns")
    half = vdd / 2
    rises = {phase: crossings(t, waves[f"v({phase})"], half, "rise") for phase in PHASES}
    falls = {phase: crossings(t, waves[f"v({phase})"], half, "fall") for phase in PHASES}
    start_lines = crossings(t, waves["v(start)"], half, "rise")
    stop_lines = crossings(t, waves["v(stop)"], half, "rise")

    mispaired, errors = 0, {}
    for kind, sel, instant, rise, fall in slots:
        start_phase, stop_phase, stop_kind = selection(kind, sel)
        stop_edges = rises[stop_phase] if stop_kind == "rise" else falls[stop_phase]
        taken_start = start_lines[(start_lines > rise) & (start_lines < fall)]
        taken_stop = stop_lines[(stop_lines > rise) & (stop_lines < fall)]
        start_line = taken_start[0] if len(taken_start) == 1 else None
        stop_line = taken_stop[0] if len(taken_stop) == 1 else None
        right = paired_right(rises[start_phase], stop_edges, start_line, stop_line)
        if right:
            edge = rises[start_phase][rises[start_phase] < start_line][-1]
            interval = stop_edges[stop_edges > edge][0] - edge
            errors.setdefault((kind, sel), []).append((stop_line - start_line) - interval)
        else:
            mispaired += 1
            corner.note(f"{kind} sel {sel} instant {instant}: mispaired (start lines {len(taken_start)}, "
                        f"stop lines {len(taken_stop)})")
    spread = max((max(v) - min(v) for v in errors.values() if len(v) > 1), default=0.0)
    print(f"readings = {len(slots)}")
    print(f"mispaired = {mispaired}")
    print(f"line_spread_ps = {spread * 1e12:.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as problem:
        print(f"pairing bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
