#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.monitor_front import PERIOD, PHASES, deck, roles  # noqa: E402
from measure.report import cpu_seconds  # noqa: E402
from measure.spice import Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402

SELECTIONS = [(sel, pol) for pol in (0, 1) for sel in range(4)]
INSTANTS = 8             # arm instants a selection, 50 ps apart over one period
SLOT = 3 * PERIOD        # one reading: the retiming waits up to a period, then both edges follow
ARM_HIGH = 0.95e-9
SETTLE = 1.0e-9          # after a selection change, before the first arm; the paths settle in 750 ps
STEPS = (8e-12, 4e-12)   # the count must not move between them

# The path from a phase edge to the start or stop port is about 370 ps at tt and stays inside this
# window at every corner, so each port edge names exactly one phase edge.
PATH = (140e-12, 540e-12)


def paired_right(start_edges, stop_edges, start_line, stop_line, path=PATH, tolerance=60e-12):
    """True when the start line took a start edge and the stop line took the first stop edge after it, both
    through paths of about the same delay."""
    if start_line is None or stop_line is None:
        return False
    start_edges, stop_edges = np.asarray(start_edges, float), np.asarray(stop_edges, float)
    before = start_edges[(start_edges < start_line - path[0]) & (start_edges > start_line - path[1])]
    if len(before) != 1:
        return False
    start = before[0]
    after = stop_edges[stop_edges > start]
    if len(after) == 0:
        return False
    return abs((stop_line - after[0]) - (start_line - start)) < tolerance


def schedule():
    """Arm slots (sel, pol, chop, instant, rise, fall) and control levels (time, sel, pol, chop). Each
    selection is read at the even instants in chop 0 and the odd ones in chop 1."""
    slots, levels, time = [], [], 0.0
    for sel, pol in SELECTIONS:
        for chop in (0, 1):
            levels.append((time, sel, pol, chop))
            time = np.ceil((time + SETTLE) / PERIOD) * PERIOD
            for instant in range(chop, INSTANTS, 2):
                rise = time + instant * PERIOD / INSTANTS
                slots.append((sel, pol, chop, instant, rise, rise + ARM_HIGH))
                time += SLOT
            time += PERIOD
    return slots, levels, time


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def body(vdd, slots, levels):
    """The front end's own bench deck with held controls replaced by the schedule's and arm pulsed."""
    kept = [line for line in deck(vdd).split("\n")
            if not line.startswith(("v_en ", "v_arm ", "v_sel0 ", "v_sel1 ", "v_pol ", "v_chop "))]
    kept.append(f"v_en en_src 0 {vdd:.6g}")
    arm = [(0.0, 0.0)]
    for *_rest, rise, fall in slots:
        arm += [(rise, 0.0), (rise + 20e-12, vdd), (fall, vdd), (fall + 20e-12, 0.0)]
    kept.append(f"v_arm arm_src 0 {pwl(arm)}")
    for name, pick in (("sel0", lambda sel, pol, chop: sel & 1), ("sel1", lambda sel, pol, chop: sel >> 1),
                       ("pol", lambda sel, pol, chop: pol), ("chop", lambda sel, pol, chop: chop)):
        points = []
        for time, *bits in levels:
            value = vdd * pick(*bits)
            points += [(max(time, 0.0), points[-1][1] if points else value), (time + 20e-12, value)]
        kept.append(f"v_{name} {name}_src 0 {pwl(points)}")
    return "\n".join(kept)


def count(corner, slots, levels, stop, step, name):
    """Mispaired readings and the spread of the port interval over the arm instants, at one time step."""
    vdd = corner.vdd
    probes = [f"v({phase})" for phase in PHASES] + ["v(start)", "v(stop)"]
    control = [f"tran 1e-12 {stop:.6g} 0 {step:g}", f"wrdata {name}.txt {' '.join(probes)}"]
    waves, _ = corner.script(name, body(vdd, slots, levels), control, output=f"{name}.txt")
    t = waves["time"]
    if t[-1] < stop * 0.999:
        raise SimulationError(f"the transient ended at {t[-1] * 1e9:.1f} ns, not {stop * 1e9:.1f} ns")
    half = vdd / 2
    rises = {phase: crossings(t, waves[f"v({phase})"], half, "rise") for phase in PHASES}
    falls = {phase: crossings(t, waves[f"v({phase})"], half, "fall") for phase in PHASES}
    start_lines = crossings(t, waves["v(start)"], half, "rise")
    stop_lines = crossings(t, waves["v(stop)"], half, "rise")

    mispaired, errors = 0, {}
    for sel, pol, chop, instant, rise, fall in slots:
        start_phase, stop_phase, stop_kind = roles(sel, pol)
        stop_edges = rises[stop_phase] if stop_kind == "rise" else falls[stop_phase]
        taken_start = start_lines[(start_lines > rise) & (start_lines < fall)]
        taken_stop = stop_lines[(stop_lines > rise) & (stop_lines < fall)]
        start_line = taken_start[0] if len(taken_start) == 1 else None
        stop_line = taken_stop[0] if len(taken_stop) == 1 else None
        if paired_right(rises[start_phase], stop_edges, start_line, stop_line):
            edges = rises[start_phase]
            edge = edges[(edges < start_line - PATH[0]) & (edges > start_line - PATH[1])][0]
            interval = stop_edges[stop_edges > edge][0] - edge
            errors.setdefault((sel, pol, chop), []).append((stop_line - start_line) - interval)
        else:
            mispaired += 1
            corner.note(f"step {step * 1e12:g} ps: sel {sel} pol {pol} chop {chop} instant {instant}: mispaired "
                        f"(start lines {len(taken_start)}, stop lines {len(taken_stop)})")
    spread = max((max(v) - min(v) for v in errors.values() if len(v) > 1), default=0.0)
    return mispaired, spread


def main():
    corner = Corner()
    slots, levels, stop = schedule()
    results = [count(corner, slots, levels, stop, step, f"pairing_{number}") for number, step in enumerate(STEPS)]
    print(f"readings = {len(slots)}")
    print(f"mispaired = {results[-1][0]}")
    print(f"mispaired_coarse = {results[0][0]}")
    print(f"step_moved = {abs(results[-1][0] - results[0][0])}")
    print(f"line_spread_ps = {results[-1][1] * 1e12:.4g}")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as problem:
        print(f"pairing bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
