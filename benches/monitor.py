#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spice import FAILURE, Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings, read_wrdata  # noqa: E402

FREQUENCY = 2.5e9
PERIOD = 1 / FREQUENCY
PHASES = ("i", "q", "ib", "qb")
MONITOR_CELLS = ("mon_tap", "mon_dly", "mon_ta", "mon_vro")

ARM_AT = 1.0e-9          # arm rises here in every transient, once the comparators follow the phases
WINDOW = 1.8e-9          # front end, arm to amplified edges
COMB_PITCH = 8e-12       # breakpoints in the window, about a 2 ps step with the trap's restart after each
MAX_STEP = 6e-12         # 50 points a ring cycle (about 310 ps at tt)

# Known errors: each phase's rising edge moved by the sine's phase, its high time by the sine's offset.
KNOWN_SHIFT = {"i": 0.0, "q": 1.5e-12, "ib": -1e-12, "qb": 2.5e-12}
KNOWN_OFFSET = {"i": 0.010, "q": -0.008, "ib": 0.0, "qb": 0.015}
EQUAL_DUTY_OFFSET = -0.045   # every high time near 194 ps
OVER_SHIFT = 40e-12
GAIN_STEP = 4                # codes either side of the centre


# READINGS AND SELECTIONS

def selection(kind, sel):
    """Start and stop phases and the stop edge's direction for a reading: rise-to-rise (kind 'rr') takes
    phase sel to phase sel+1, rise-to-fall ('rf') the rise of phase sel+1 to the fall of phase sel."""
    if kind not in ("rr", "rf") or sel not in range(4):
        raise MeasureError(f"no reading {kind} {sel}")
    following = PHASES[(sel + 1) % 4]
    if kind == "rr":
        return PHASES[sel], following, "rise"
    return following, PHASES[sel], "fall"


def paired_interval(start_edges, stop_edges, line_time, path_max=600e-12):
    """The start edge that a start line rising at line_time took (the last one before it, within path_max) and
    the first stop edge after it. Returns (start edge, stop edge)."""
    start_edges, stop_edges = np.asarray(start_edges, float), np.asarray(stop_edges, float)
    before = start_edges[(start_edges < line_time) & (start_edges > line_time - path_max)]
    if len(before) == 0:
        raise MeasureError(f"no start edge within {path_max * 1e12:.0f} ps before the start line")
    start = before[-1]
    after = stop_edges[stop_edges > start]
    if len(after) == 0:
        raise MeasureError("no stop edge after the start edge")
    return start, after[0]


def decode(levels, vdd):
    """Count from the final levels of count0..count6; a level between a fifth and four fifths of the supply
    is not a logic level."""
    count = 0
    for bit in range(7):
        try:
            level = levels[f"count{bit}"]
        except KeyError:
            raise MeasureError(f"count{bit} is missing") from None
        if 0.2 * vdd < level < 0.8 * vdd or not np.isfinite(level):
            raise MeasureError(f"count{bit} ends at {level:.3f} V, not a logic level")
        count |= int(level > vdd / 2) << bit
    return count


def chopped(count0, count1, lsb):
    """A reading in ps from the counts of the two chop states."""
    return (count0 - count1) / 2 * lsb


def nulled(readings, reference):
    """Each reading less the mean of the reference set (the rise-to-rise readings), which sum to one period."""
    if len(reference) == 0:
        raise MeasureError("no reference readings to null against")
    mean = float(np.mean(list(reference.values())))
    return {key: value - mean for key, value in readings.items()}


def duty_in_state(count_fall, count_rise, lsb, chop):
    """Duty reading of one chop state alone: rise-to-fall less rise-to-rise, with the state's sign."""
    if chop not in (0, 1):
        raise MeasureError(f"chop is 0 or 1, not {chop}")
    return (count_fall - count_rise) * lsb * (1 if chop == 0 else -1)


def saturated(run, count):
    """True for a conversion that ended at the given count with over raised."""
    return run["over"] == 1 and run["count"] == count


def mean_current(waves, after):
    """Mean current drawn from the supply after the given time."""
    times = waves["time"]
    tail = times > after
    if np.count_nonzero(tail) < 2:
        raise MeasureError("no supply current after the settling time")
    current, times = waves["i(v_vdd)"][tail], times[tail]
    return float(-np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)) / (times[-1] - times[0]))


def worst_error(errors):
    values = np.asarray(list(errors), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite reading errors")
    return float(np.max(np.abs(values)))


# NETLIST

def count_devices(text, cells):
    """Devices (MOSFETs, resistors, capacitors) inside the named subcircuits, through the subcircuits that
    they instantiate."""
    bodies, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and not line.startswith("+"):
            bodies[current].append(words)

    def devices(cell, depth=0):
        if cell not in bodies:
            raise MeasureError(f"subcircuit {cell} is not in the netlist")
        if depth > 10:
            raise MeasureError(f"subcircuit {cell} nests too deep")
        total = 0
        for words in bodies[cell]:
            kind = words[0][0].lower()
            if kind == "x":
                model = next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
                total += devices(model, depth + 1) if model in bodies else 1
            elif kind in "mrc":
                total += 1
        return total

    return sum(devices(cell.lower()) for cell in cells)


# SIMULATION

class Session:
    """Several transients in one ngspice run, each with its own parameters, stop conditions and probes."""

    def __init__(self, corner, name):
        self.corner, self.name, self.cases = corner, name, []

    def add(self, label, params, stop_time, stops=(), probes=()):
        self.cases.append((label, params, stop_time, stops, probes))

    def run(self, body):
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for number, (label, params, stop_time, stops, probes) in enumerate(self.cases):
            control += [f"alterparam {key}={value:.6g}" for key, value in params.items()]
            control += ["reset", "delete all"] + [f"stop when {condition}" for condition in stops]
            control += [f"tran 1e-12 {stop_time:.6g} 0 {MAX_STEP:.6g}",
                        f"wrdata {self.name}_{number}.txt {' '.join(probes)}", "destroy all"]
        control += [".endc", ".end"]
        folder = self.corner.folder
        lines = [f"* {self.name}", f'.include "{self.corner.header}"', f'.include "{self.corner.netlist}"', body,
                 ".options method=trap klu"] + control
        for number in range(len(self.cases)):
            (folder / f"{self.name}_{number}.txt").unlink(missing_ok=True)
        deck = folder / f"{self.name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        before = os.times()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        after = os.times()
        cpu = after.children_user - before.children_user + after.children_system - before.children_system
        (folder / f"{self.name}.log").write_text(done.stdout + done.stderr)
        found = FAILURE.search(done.stdout + done.stderr)
        if done.returncode or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice run {self.name} failed ({reason}); see {self.name}.log")
        results = {}
        for number, (label, *_rest) in enumerate(self.cases):
            try:
                results[label] = read_wrdata(folder / f"{self.name}_{number}.txt")
            except MeasureError as error:
                raise SimulationError(f"{self.name}: transient {label} wrote no usable waveform: {error}") from None
        return results, cpu


def phase_sources(vdd):
    """Sines through 50 Ohm into a converter-like driver (the quad's last two stages) with the lane load.
    The sines have no breakpoints, so the step is set by the circuit alone."""
    lines = [".subckt lane_driver in out vdd vss",
             "xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16",
             "xn2 out a vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74",
             "xp2 out a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9",
             "cw_a a vss 2f",
             ".ends lane_driver",
             "v_drv vdrv 0 {vdd}"]
    for number, phase in enumerate(PHASES):
        # a rising zero crossing at 100 ps times the phase's number, moved later by shift_PHASE
        lines += [f"v_{phase} {phase}_sine 0 sin({{vdd/2+offset_{phase}}} {{swing*vdd/2}} {FREQUENCY:g} 0 0 "
                  f"{{-90*{number}-360*{FREQUENCY:g}*shift_{phase}}})",
                  f"r_{phase} {phase}_sine {phase}_in 50",
                  f"x_{phase} {phase}_in {phase} vdrv 0 lane_driver",
                  f"c_lane_{phase} {phase} 0 200f"]
    return lines


def control(name, value):
    return [f"v_{name} {name}_src 0 {{{value}}}", f"r_{name} {name}_src {name} 1k"]


def comb(start, stop):
    corners = np.arange(start, stop, COMB_PITCH)
    points = " ".join(f"{time:.5e} {0.001 * (index % 2):g}" for index, time in enumerate(corners))
    return [f"v_comb comb 0 pwl(0 0 {points})", "r_comb comb 0 1meg"]


def monitor_deck(vdd):
    """The monitor wired as in the top level, with every control a parameter."""
    names = ["en", "sel0", "sel1", "pol", "chop", "bypass"] + [f"code{bit}" for bit in range(7)]
    params = {"offset_" + p: 0.0 for p in PHASES} | {"shift_" + p: 0.0 for p in PHASES}
    params |= {name: 0.0 for name in names} | {"rst_fall": ARM_AT - 0.1e-9, "arm_rise": ARM_AT, "arm_level": 1.0}
    params["swing"] = 1.0
    lines = [".param " + " ".join(f"{key}={value:g}" for key, value in params.items())]
    lines += ["v_vdd vdd 0 {vdd}"] + phase_sources(vdd)
    for name in names:
        lines += control(name, f"{name}*vdd")
    lines += ["v_arm arm_src 0 pwl(0 0 {arm_rise} 0 {arm_rise+20p} {arm_level*vdd})", "r_arm arm_src arm 1k",
              "v_rst rst_src 0 pwl(0 {vdd} {rst_fall} {vdd} {rst_fall+20p} 0)", "r_rst rst_src rst 1k"]
    lines += comb(ARM_AT, ARM_AT + WINDOW)
    counts = " ".join(f"count{bit}" for bit in range(7))
    codes = " ".join(f"code{bit}" for bit in range(7))
    lines += [
        "* top-level monitor section",
        "xtap i q ib qb en arm sel0 sel1 pol start stop vb vdd 0 mon_tap",
        f"xdly start stop {codes} start_late stop_late vdd 0 mon_dly",
        "xta start_late stop_late arm chop bypass vb amp_start amp_stop vdd 0 mon_ta",
        f"xvro amp_start amp_stop rst chop {counts} over done slow_div fast_div vdd 0 mon_vro",
        "cw_start start 0 10f",
        "cw_stop stop 0 10f",
        "cw_late_start start_late 0 10f",
        "cw_late_stop stop_late 0 10f",
        "* the logic's inputs",
    ]
    lines += [f"c_logic_{net} {net} 0 2f" for net in counts.split() + ["over", "done", "slow_div", "fast_div"]]
    # done and over stop the transient through 2 ns of RC, so a carry through all seven bits has settled
    lines += ["r_done_late done done_late 200k", "c_done_late done_late 0 10f",
              "r_over_late over over_late 200k", "c_over_late over_late 0 10f"]
    return "\n".join(lines)


CONVERSION_PROBES = (["v(i)", "v(q)", "v(ib)", "v(qb)", "v(start)", "v(stop)", "v(start_late)", "v(stop_late)",
                      "v(amp_start)", "v(amp_stop)"] + [f"v(count{bit})" for bit in range(7)]
                     + ["v(over)", "v(done)", "v(xvro.slow0)", "v(xvro.fast0)", "i(v_vdd)"])


class Bench:
    def __init__(self):
        self.corner = Corner()
        self.vdd = self.corner.vdd
        self.body = monitor_deck(self.vdd)
        self.cpu = 0.0
        self.longest = 100e-9

    def params(self, kind, sel, chop, code, bypass=0, shifts=None, offsets=None, coarse=0):
        start, stop, _ = selection(kind, sel)
        values = {"en": 1, "sel0": sel & 1, "sel1": (sel >> 1) & 1, "pol": int(kind == "rf"), "chop": chop,
                  "bypass": bypass, "arm_level": 1, "rst_fall": ARM_AT - 0.1e-9, "swing": 1}
        if not 0 <= code <= 63:
            raise MeasureError(f"delay code {code} is outside 0 to 63")
        values |= {f"code{bit}": (code >> bit) & 1 for bit in range(6)} | {"code6": coarse}
        for phase in PHASES:
            values[f"shift_{phase}"] = (shifts or {}).get(phase, 0.0)
            values[f"offset_{phase}"] = (offsets or {}).get(phase, 0.0)
        return values

    def session(self, name, cases, body=None):
        session = Session(self.corner, name)
        for label, params, stop_time, stops, probes in cases:
            session.add(label, params, stop_time, stops, probes)
        results, cpu = session.run(body or self.body)
        self.cpu += cpu
        return results

    def conversion_case(self, label, params):
        half = self.vdd / 2
        return (label, params, self.longest, [f"v(done_late) > {half:.4g}", f"v(over_late) > {half:.4g}"],
                CONVERSION_PROBES)

    # ONE CONVERSION

    def edges(self, waves, vector, kind="rise"):
        return crossings(waves["time"], waves[vector], self.vdd / 2, kind)

    def single(self, waves, vector, label):
        found = self.edges(waves, vector)
        if len(found) != 1:
            raise MeasureError(f"{label}: {vector} rises {len(found)} times, not once")
        return float(found[0])

    def conversion(self, label, waves, kind, sel):
        t = waves["time"]
        levels = {f"count{bit}": waves[f"v(count{bit})"][-1] for bit in range(7)}
        count = decode(levels, self.vdd)
        over = int(waves["v(over)"][-1] > self.vdd / 2)
        done = int(waves["v(done)"][-1] > self.vdd / 2)
        if not (over or done):
            raise MeasureError(f"{label}: neither done nor over by {t[-1] * 1e9:.1f} ns")
        start_line = self.single(waves, "v(start)", label)
        stop_line = self.single(waves, "v(stop)", label)
        start_phase, stop_phase, stop_kind = selection(kind, sel)
        start_edge, stop_edge = paired_interval(self.edges(waves, f"v({start_phase})"),
                                                self.edges(waves, f"v({stop_phase})", stop_kind), start_line)
        interval = stop_edge - start_edge
        line_interval = stop_line - start_line
        if abs(line_interval - interval) > 60e-12:
            raise MeasureError(f"{label}: the lines are {line_interval * 1e12:.1f} ps apart for an interval of "
                               f"{interval * 1e12:.1f} ps, so the wrong edges were paired")
        amp_in = self.single(waves, "v(stop_late)", label) - self.single(waves, "v(start_late)", label)
        amp_start, amp_stop = self.single(waves, "v(amp_start)", label), self.single(waves, "v(amp_stop)", label)
        ends = [x for x in (self.edges(waves, "v(done)"), self.edges(waves, "v(over)")) if len(x)]
        end = min(x[0] for x in ends) if ends else t[-1]
        result = {"count": count, "over": over, "done": done, "interval": interval, "amp_in": amp_in,
                  "amp_out": amp_stop - amp_start, "conversion": end - min(amp_start, amp_stop),
                  "latency": max(amp_start, amp_stop) - max(self.single(waves, "v(start_late)", label),
                                                            self.single(waves, "v(stop_late)", label)),
                  "delay": (self.single(waves, "v(start_late)", label) - start_line)
                  - (self.single(waves, "v(stop_late)", label) - stop_line)}
        slow = self.edges(waves, "v(xvro.slow0)")
        fast = self.edges(waves, "v(xvro.fast0)")
        if len(slow) > 3 and len(fast) > 3:
            result["slow_period"] = float(np.median(np.diff(slow)))
            result["fast_period"] = float(np.median(np.diff(fast)))
        self.corner.note(f"{label}: count {count} over {over} done {done} interval {interval * 1e12:.2f} ps "
                         f"amp in {amp_in * 1e12:.2f} ps out {result['amp_out'] * 1e12:.2f} ps "
                         f"conversion {result['conversion'] * 1e9:.2f} ns")
        return result


def centre_code(probes):
    """Delay code (0 to 63) and coarse bit that bring the amplifier's input difference nearest zero, from
    probes {(coarse, code): input difference}, each pair of codes on one coarse setting fitted by a line."""
    best = None
    for coarse in (0, 1):
        points = sorted((code, value) for (bit, code), value in probes.items() if bit == coarse)
        if len(points) < 2:
            raise MeasureError(f"coarse {coarse} needs two probes")
        (code_a, value_a), (code_b, value_b) = points[0], points[-1]
        step = (value_a - value_b) / (code_b - code_a)
        if step <= 0:
            raise MeasureError("the delay does not grow with its code")
        code = int(round(code_a + value_a / step))
        margin = min(code, 63 - code)
        if best is None or margin > best[2]:
            best = (coarse, int(np.clip(code, 0, 63)), margin, step)
    return best[0], best[1], best[3]


def measure(figures):
    bench = Bench()
    figures["devices"] = count_devices(Path(bench.corner.netlist).read_text(), MONITOR_CELLS)
    try:
        conversions(bench, figures)
    finally:
        figures["cpu_s"] = bench.cpu


def conversions(bench, figures):
    known = {"shifts": KNOWN_SHIFT, "offsets": KNOWN_OFFSET}

    # IDLE AND DELAY PROBES
    idle_params = bench.params("rr", 0, 0, 0) | {"en": 0, "arm_level": 0, "rst_fall": 1.0}
    idle_probes = (["i(v_vdd)", "v(start)", "v(stop)", "v(amp_start)", "v(amp_stop)"]
                   + [f"v(count{bit})" for bit in range(7)] + ["v(over)", "v(done)", "v(slow_div)", "v(fast_div)"])
    # Running phases couple their lanes' charge into the monitor's supply, about -2 uA on average
    # at ss, which hides the leakage, so the current is read with the phases held at a logic level.
    held = {"swing": 0} | {f"offset_{phase}": bench.vdd / 2 for phase in PHASES}
    probe_cases = [("idle", idle_params, 2.1e-9, [], idle_probes),
                   ("idle_held", idle_params | held, 2.1e-9, [], ["i(v_vdd)"])]
    probe_codes = [(coarse, code) for coarse in (0, 1) for code in (8, 56)]
    delayed = f"v(start_late) > {0.9 * bench.vdd:.4g} when v(stop_late) > {0.9 * bench.vdd:.4g}"
    for kind in ("rr", "rf"):
        for coarse, code in probe_codes:
            probe_cases.append((f"probe_{kind}_{coarse}_{code}", bench.params(kind, 0, 0, code, 1, coarse=coarse, **known),
                                ARM_AT + WINDOW, [delayed], ["v(start)", "v(stop)", "v(start_late)", "v(stop_late)"]))
    results = bench.session("probes", probe_cases)

    idle = results["idle"]
    t = idle["time"]
    tail = t > 0.5e-9
    figures["idle_ua"] = mean_current(results["idle_held"], 0.5e-9) * 1e6
    # four whole phase periods, so the phases' charge into the gates' capacitance averages out
    figures["idle_running_ua"] = mean_current(idle, 0.5e-9) * 1e6
    outputs = [vector for vector in idle if vector.startswith("v(")]
    figures["idle_undefined"] = sum(int(np.any((idle[v][tail] > 0.1 * bench.vdd) & (idle[v][tail] < 0.9 * bench.vdd)))
                                    for v in outputs)
    figures["idle_high_outputs"] = sum(int(idle[v][-1] > bench.vdd / 2) for v in outputs)
    # The rise-to-fall path gets its own delay code, because its offset may exceed the digitizer's
    # range; each reading then adds back the delay measured at its own code.
    centres = {}
    for kind in ("rr", "rf"):
        probe_values, delays = {}, {}
        for coarse, code in probe_codes:
            waves = results[f"probe_{kind}_{coarse}_{code}"]
            late = {name: bench.single(waves, f"v({name})", f"probe {kind} {coarse} {code}")
                    for name in ("start", "stop", "start_late", "stop_late")}
            probe_values[(coarse, code)] = late["stop_late"] - late["start_late"]
            delays[(coarse, code)] = (late["start_late"] - late["start"]) - (late["stop_late"] - late["stop"])
        coarse, centre, step = centre_code(probe_values)
        centres[kind] = (coarse, centre)
        figures[f"delay_code_{kind}"] = centre + 64 * coarse
        if kind == "rr":
            figures["delay_step_ps"] = step * 1e12
            figures["delay_coarse_ps"] = (delays[(1, 8)] - delays[(0, 8)]) * 1e12
            figures["delay_min_ps"] = (delays[(0, 8)] - 8 * step) * 1e12
            figures["delay_max_ps"] = (delays[(1, 56)] + 7 * step) * 1e12
    coarse, centre = centres["rr"]

    # READINGS, GAIN, OVER RANGE, EQUAL DUTY
    cases = []
    for kind in ("rr", "rf"):
        for sel in range(4):
            for chop in (0, 1):
                kind_coarse, kind_centre = centres[kind]
                cases.append(bench.conversion_case(f"{kind}{sel}_c{chop}", bench.params(
                    kind, sel, chop, kind_centre, coarse=kind_coarse, **known)))
    low = int(np.clip(centre - GAIN_STEP, 0, 63 - 2 * GAIN_STEP))
    for code in (low, low + 2 * GAIN_STEP):
        for bypass in (0, 1):
            cases.append(bench.conversion_case(f"gain_{code}_b{bypass}",
                                               bench.params("rr", 0, 0, code, bypass, coarse=coarse, **known)))
    for label, shift in (("over_pos", OVER_SHIFT), ("over_neg", -OVER_SHIFT)):
        for chop in (0, 1):
            cases.append(bench.conversion_case(f"{label}_c{chop}", bench.params("rr", 0, chop, centre, coarse=coarse,
                                                                              shifts={"q": shift})))
    equal = {phase: EQUAL_DUTY_OFFSET for phase in PHASES}
    for kind in ("rr", "rf"):
        for chop in (0, 1):
            kind_coarse, kind_centre = centres[kind]
            cases.append(bench.conversion_case(f"duty_{kind}_c{chop}", bench.params(
                kind, 0, chop, kind_centre, coarse=kind_coarse, offsets=equal)))
    results = bench.session("conversions", cases)

    # A conversion that ends without a defined count, or without done or over, is a miss. It is
    # counted, and every figure that needs it is left out, so the rows on those figures fail.
    runs, missed = {}, {}
    for label, waves in results.items():
        kind = label[:2] if label[:2] in ("rr", "rf") else ("rf" if label.startswith("duty_rf") else "rr")
        sel = int(label[2]) if label[:2] in ("rr", "rf") else 0
        try:
            runs[label] = bench.conversion(label, waves, kind, sel)
        except MeasureError as problem:
            missed[label] = str(problem)
            bench.corner.note(f"{label}: missed ({problem})")
            print(f"monitor bench: conversion {label} missed: {problem}", file=sys.stderr)
    figures["missed"] = len(missed)

    def run(label):
        if label not in runs:
            raise MeasureError(f"conversion {label} missed ({missed.get(label, 'not run')})")
        return runs[label]

    def group(name, compute):
        try:
            compute()
        except MeasureError as problem:
            print(f"monitor bench: no {name} figures: {problem}", file=sys.stderr)

    # gain and LSB from one delay step, through the amplifier and bypassed
    scale = {}
    low_label, high_label = f"gain_{low}", f"gain_{low + 2 * GAIN_STEP}"

    def gain():
        amplified = run(f"{low_label}_b0")["count"] - run(f"{high_label}_b0")["count"]
        bypassed = run(f"{low_label}_b1")["count"] - run(f"{high_label}_b1")["count"]
        step_in = run(f"{low_label}_b0")["amp_in"] - run(f"{high_label}_b0")["amp_in"]
        if amplified <= 0 or bypassed <= 0 or step_in <= 0:
            raise MeasureError(f"the delay step moved the count by {amplified} amplified and {bypassed} bypassed")
        scale["lsb"] = step_in / amplified
        figures["gain"] = amplified / bypassed
        figures["gain_edges"] = ((run(f"{low_label}_b0")["amp_out"] - run(f"{high_label}_b0")["amp_out"])
                                 / (run(f"{low_label}_b0")["amp_in"] - run(f"{high_label}_b0")["amp_in"]))
        figures["lsb_ps"] = scale["lsb"] * 1e12

    def lsb():
        if "lsb" not in scale:
            raise MeasureError("no LSB, since the gain conversions missed")
        return scale["lsb"]

    group("gain", gain)

    def rings():
        nominal = run("rr0_c0")
        if "slow_period" in nominal:
            figures["slow_period_ps"] = nominal["slow_period"] * 1e12
            figures["fast_period_ps"] = nominal["fast_period"] * 1e12
            figures["vernier_step_ps"] = (nominal["slow_period"] - nominal["fast_period"]) * 1e12

    group("ring", rings)

    # readings, with the delay measured at each reading's code added back, nulled against the
    # mean of the rise-to-rise set
    errors = {}

    def spacing():
        readings, truth = {}, {}
        for kind in ("rr", "rf"):
            for sel in range(4):
                zero, one = run(f"{kind}{sel}_c0"), run(f"{kind}{sel}_c1")
                readings[(kind, sel)] = (chopped(zero["count"], one["count"], lsb())
                                         + (zero["delay"] + one["delay"]) / 2)
                truth[(kind, sel)] = (zero["interval"] + one["interval"]) / 2
                figures[f"count_{kind}{sel}_c0"] = zero["count"]
                figures[f"count_{kind}{sel}_c1"] = one["count"]
        read = nulled(readings, {key: value for key, value in readings.items() if key[0] == "rr"})
        true = nulled(truth, {key: value for key, value in truth.items() if key[0] == "rr"})
        for key in readings:
            name = f"{key[0]}{key[1]}"
            figures[f"read_{name}_ps"] = read[key] * 1e12
            figures[f"true_{name}_ps"] = true[key] * 1e12
            errors[key] = read[key] - true[key]
            figures[f"error_{name}_ps"] = errors[key] * 1e12
        figures["fall_rise_offset_ps"] = float(np.mean([errors[("rf", sel)] for sel in range(4)])) * 1e12

    group("reading", spacing)

    # over range, in both chop states: at chop 1 the sign at the amplifier is reversed. A missed
    # conversion is not a saturated one.
    for label in ("over_pos", "over_neg"):
        for chop in (0, 1):
            if f"{label}_c{chop}" in runs:
                figures[f"count_{label}_c{chop}"] = runs[f"{label}_c{chop}"]["count"]
                figures[f"flag_{label}_c{chop}"] = runs[f"{label}_c{chop}"]["over"]
    idle_run = {"over": 0, "count": -1}
    figures["over_pos"] = int(saturated(runs.get("over_pos_c0", idle_run), 127)
                              and saturated(runs.get("over_pos_c1", idle_run), 0))
    figures["over_neg"] = int(saturated(runs.get("over_neg_c0", idle_run), 0)
                              and saturated(runs.get("over_neg_c1", idle_run), 127))

    # equal duty, each chop state alone
    duty_errors = []

    def duty(chop):
        fall, rise_run = run(f"duty_rf_c{chop}"), run(f"duty_rr_c{chop}")
        value = duty_in_state(fall["count"], rise_run["count"], lsb(), chop) + fall["delay"] - rise_run["delay"]
        true_value = fall["interval"] - rise_run["interval"]
        figures[f"duty_chop{chop}_ps"] = value * 1e12
        figures[f"duty_true_chop{chop}_ps"] = true_value * 1e12
        figures[f"duty_error_chop{chop}_ps"] = abs(value - true_value) * 1e12
        figures[f"equal_duty_high_chop{chop}_ps"] = (fall["interval"] + rise_run["interval"]) * 1e12
        duty_errors.append(value - true_value)

    for chop in (0, 1):
        group(f"chop {chop} duty", lambda: duty(chop))

    if errors and len(duty_errors) == 2 and not missed:
        figures["read_error_ps"] = worst_error(list(errors.values()) + duty_errors) * 1e12
    if not missed:
        figures["conv_ns"] = max(item["conversion"] for item in runs.values()) * 1e9
        figures["latency_ns"] = max(item["latency"] for item in runs.values()) * 1e9
    else:
        print("monitor bench: no conversion time or latency, since a conversion missed", file=sys.stderr)


def main():
    figures = {}
    try:
        measure(figures)
    finally:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as problem:
        print(f"monitor bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
