#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.report import cpu_seconds  # noqa: E402
from measure.spice import Corner, Session, SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings, read_wrdata  # noqa: E402

PERIOD = 400e-12
PHASES = ("i", "q", "ib", "qb")
TRIMS = ("skew", "duty")
MID = 32
CHOPS = (0, 1)
FULL_SCALE = 127
TRIM_TOP = 63

# SCHEDULE OF THE QUAD RUN
# One transient, paused for the calibration and resumed at the reached codes. The converters' AC-coupled
# inputs settle with about 3 ns, so every window opens after SETTLE, which runs at a coarse step.
SETTLE = 7e-9
COARSE_STEP = 20e-12
COMB_PITCH = 20e-12          # breakpoints from just before the first reading, about 2.5 ps a step
# A tap group holds one mon_tap selection, takes its chop-0 reading and carries a code window. A trim
# code reaches the edges 0.35 ns after it changes at tt and takes up to 1 ns to settle at ss with the
# extracted quad, so the group's mid-code edges are read LOAD_SETTLE after the last code window, a code
# window waits 1 ns, and the reached codes 1.4 ns.
LOAD_SETTLE = 0.8e-9
MID_WINDOW = 0.4e-9
CODE_SLOT = 1.4e-9           # one set of trim codes; edges are read in its last period
TABLE_CODES = (0, 16, 32, 48, 63)
# mon_tap retimes arm on the second falling edge of the start phase, so a reading's lines rise up to two
# periods and a half after arm plus the paths' own delays. Each arm waits for the selection decode first.
# A tap delay moves by up to 15 ps with the trims' codes, which change the lanes' edges, so every reading
# takes edges at code 32: the chop-0 reading ahead of its group's code window, and the chop-1 readings in
# groups of their own after the converters' inputs have settled, while the lanes still drift.
ARM_DELAY = 0.25e-9          # selection or chop change to arm
READING = 1.2e-9             # arm high; the lines rose 0.4 to 1.03 ns after arm at tt and up to 1.34 ns at ss
CHOP_LAG = 0.05e-9           # arm's fall to the next selection
CHOP1_START = 3e-9
# (sel, pol) of each group, in the order run; the first is also the state while settling
SELECTIONS = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1), (1, 1), (2, 1), (3, 1))
IDLE_SETTLE = 1.0e-9         # after mon_en falls, before the mid-code figures
FINAL_SETTLE = 1.4e-9        # after the reached codes are set
FIGURE_PERIODS = 2


def selection_index(sel, pol):
    """Tables are kept by pol * 4 + sel, whatever order the tap groups run in."""
    return pol * 4 + sel


def code_windows():
    """Each group's code windows as (trim, code): every table code but 32 of each trim, shared out among the
    groups in turn."""
    windows = [(trim, code) for trim in TRIMS for code in TABLE_CODES if code != MID]
    groups = [[] for _ in SELECTIONS]
    for index, window in enumerate(windows):
        groups[index % len(SELECTIONS)].append(window)
    return groups


# At the slow corner the readings, mon_ta's latency and the rings are slower, so their times are stretched.
STRETCH = {"ss": 1.5}         # by the corner's first two letters


class Timing:
    def __init__(self, stretch=1.0):
        self.stretch = stretch
        self.reading = READING * (1 + (stretch - 1) / 2)  # most of a reading waits for the phases
        self.slot = PART_SLOT * stretch
        self.release = PART_RELEASE * stretch
        self.disarm = PART_DISARM * stretch
        self.fine = (PART_FINE[0], PART_FINE[1] * stretch)
        self.delay_slot = DELAY_SLOT * stretch
        self.delay_release = DELAY_RELEASE * stretch
        self.ring_slot = RING_SLOT * stretch
        self.ring_release = RING_RELEASE * stretch
        self.ring_gap = RING_GAP * stretch


def corner_timing(corner_name):
    return Timing(STRETCH.get(str(corner_name)[:2], 1.0))


def reading_length(timing):
    return ARM_DELAY + timing.reading + CHOP_LAG


def chop1_starts(timing):
    """Start of every chop-1 reading group, in the order of SELECTIONS, then its end."""
    return [CHOP1_START + index * reading_length(timing) for index in range(len(SELECTIONS) + 1)]


def group_length(windows, timing):
    return max(LOAD_SETTLE + MID_WINDOW + CODE_SLOT * max(len(windows), 1), reading_length(timing))


def group_starts(timing):
    """Start of every tap group, then the start of the idle window."""
    starts, time = [], max(SETTLE, chop1_starts(timing)[-1])
    for windows in code_windows():
        starts.append(time)
        time += group_length(windows, timing)
    return starts + [time]


def arm_levels(start, timing):
    """Rise and fall of the arm of the reading that starts at start."""
    return start + ARM_DELAY, start + ARM_DELAY + timing.reading


def reading_windows(timing):
    """The span in which each reading's lines rise, from its arm's rise to the next arm's rise, by
    (selection, chop)."""
    windows = {}
    for chop, starts in ((1, chop1_starts(timing)), (0, group_starts(timing))):
        for index, (sel, pol) in enumerate(SELECTIONS):
            windows[(selection_index(sel, pol), chop)] = (starts[index] + ARM_DELAY, starts[index + 1] + ARM_DELAY)
    return windows


def idle_start(timing):
    return group_starts(timing)[-1]


def pause_time(timing):
    return idle_start(timing) + IDLE_SETTLE + FIGURE_PERIODS * PERIOD


def final_stop(timing):
    return pause_time(timing) + FINAL_SETTLE + FIGURE_PERIODS * PERIOD + 0.1e-9


# EDGES AND INTERVALS

def edge_in_all(edges, start, stop):
    """The one edge of a list inside [start, stop)."""
    found = edges[(edges >= start) & (edges < stop)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, not one")
    return float(found[0])


def fold(time, anchor, expected, period=PERIOD):
    """The time moved by whole periods to lie within half a period of anchor + expected."""
    return anchor + expected + ((time - anchor - expected + period / 2) % period) - period / 2


def unwrap_phases(rises, falls, anchor=None, period=PERIOD):
    """Rise and fall times of the four phases folded into one period around anchor (I's rise unless given)
    in the order I, Q, Ib, Qb, each rise within an eighth of a period of a quarter period after the one before,
    and each fall the first after its rise."""
    if len(rises) != 4 or len(falls) != 4:
        raise MeasureError("four rising and four falling edges are needed")
    anchor = rises[0] if anchor is None else anchor
    rise = [fold(r, anchor, index * period / 4, period) for index, r in enumerate(rises)]
    fall = [r + (f - r) % period for r, f in zip(rise, falls)]
    for index in range(4):
        if abs(rise[index] - anchor - index * period / 4) > period / 8:
            raise MeasureError(f"phase {PHASES[index]} rises {(rise[index] - anchor) * 1e12:.1f} ps after I, "
                               f"not near {index * period / 4 * 1e12:.0f} ps")
    return rise, fall


def spacing_errors(rise, period=PERIOD):
    """Each rise-to-rise quarter interval (I-Q, Q-Ib, Ib-Qb, Qb-I) less a quarter of the period."""
    return [((rise[(k + 1) % 4] - rise[k]) % period) - period / 4 for k in range(4)]


def duty_errors(rise, fall, period=PERIOD):
    """Each phase's duty cycle less 50 %, in percent."""
    return [((f - r) % period) / period * 100 - 50 for r, f in zip(rise, fall)]


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def interpolate(codes, values, code):
    """Piecewise-linear table lookup, with the end segments extended."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if codes.size < 2 or codes.shape != values.shape or np.any(np.diff(codes) <= 0):
        raise MeasureError("a table needs two or more points in rising order")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a table holds a value that is not finite")
    index = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    slope = (values[index + 1] - values[index]) / (codes[index + 1] - codes[index])
    return float(values[index] + slope * (code - codes[index]))


# MONITOR COMPOSITION
# The same equations as the Verilator model: the edges at the trim codes under the selection's tap load,
# the tap delays of the chop state, the delay at its code, the amplifier's transfer in that chop state at
# the nulled offset trim, the arbiter's sign and the vernier's magnitude. The composed reading holds the
# monitor's own faults only as far as these measured tables carry them. The lanes' edges of a selection
# are those of its chop-0 reading, and the arbiter decides at zero with no offset of its own.

def trim_edge(tables, selection, phase, fall, skew, duty):
    edge = tables["fall_mid" if fall else "rise_mid"][selection][phase]
    kind = "fall" if fall else "rise"
    edge += interpolate(TABLE_CODES, tables[f"skew_{kind}"][phase], skew)
    edge += interpolate(TABLE_CODES, tables[f"duty_{kind}"][phase], duty)
    return edge


def interval(tables, sel, pol, skew, duty):
    """Rise-to-rise from phase sel to sel+1 (pol 0), or rise of sel+1 to fall of sel (pol 1), at the codes."""
    selection = selection_index(sel, pol)
    following = (sel + 1) % 4
    wrap = tables["period"] if sel == 3 else 0.0
    start = trim_edge(tables, selection, following if pol else sel, False, skew[following if pol else sel],
                      duty[following if pol else sel]) + (wrap if pol else 0.0)
    if pol:
        stop = trim_edge(tables, selection, sel, True, skew[sel], duty[sel])
    else:
        stop = trim_edge(tables, selection, following, False, skew[following], duty[following]) + wrap
    return stop - start


def delay(tables, code):
    if not 0 <= code <= 127:
        raise MeasureError(f"delay code {code} is outside 0 to 127")
    fine = interpolate(FINE_CODES, tables["delay_fine"], code & 63)
    if code & 64:
        return tables["delay_zero"] + tables["delay_coarse"] + tables["delay_scale"] * fine
    return tables["delay_zero"] + fine


def path_offset(tables, sel, pol, chop):
    """Stop line's tap delay less the start line's, in one chop state."""
    selection = selection_index(sel, pol)
    return tables["stop_tap"][selection][chop] - tables["start_tap"][selection][chop]


def amplifier_input(tables, sel, pol, chop, skew, duty, code):
    """Time difference at the amplifier's input, stop line less start line after the delay."""
    return interval(tables, sel, pol, skew, duty) + path_offset(tables, sel, pol, chop) - delay(tables, code)


def amplifier(tables, difference, chop, bypass):
    """Output difference, out2 less out1: positive when the start side leaves first."""
    return interpolate(tables["amp_in"][bypass][chop], tables["amp_out"][bypass][chop], difference)


def digitizer(tables, difference):
    """Sign, magnitude and over for an output difference. The arbiter's sign is 1 when the start side came
    first. The slow ring starts on the earlier edge and the fast ring on the later one, behind it by the
    difference and the lead of that sign, and every slow period until the fast ring catches up counts one.
    A fast ring that mismatch leaves no faster never catches up, so the magnitude saturates."""
    sign = int(difference > 0)
    behind = abs(difference) + tables["lead"][sign]
    step = tables["slow_period"] - tables["fast_period"]
    if behind <= 0:
        return sign, 0, 0
    if step <= 0:
        return sign, FULL_SCALE, 1
    magnitude = int(np.ceil(behind / step))
    if magnitude > FULL_SCALE:
        return sign, FULL_SCALE, 1
    return sign, magnitude, 0


def signed_count(sign, magnitude):
    return magnitude if sign else -magnitude


def offset_count(sign, magnitude, over):
    """The reading in the form spacing_cal takes: one count, 64 at a zero difference and rising with it, and
    over where the signed count leaves 0 to 127 or the magnitude saturated. Mirrors tb/mon_sample.sv."""
    value = 64 + signed_count(sign, magnitude)
    if over or not 0 <= value <= FULL_SCALE:
        return (FULL_SCALE if sign else 0), 1
    return value, 0


def count(tables, sel, pol, chop, bypass, skew, duty, code):
    """Noise-free count and over-range of one conversion, as spacing_cal sees them. A conversion on a phase
    that the codes stop, or that gave no reading, never ends, and spacing_cal reads its time-out as a full
    count with over."""
    silent = not tables["answers"][selection_index(sel, pol)][chop]
    if silent or {sel, (sel + 1) % 4} & stopped_phases(tables, skew, duty):
        return FULL_SCALE, 1
    difference = amplifier(tables, amplifier_input(tables, sel, pol, chop, skew, duty, code), chop, bypass)
    return offset_count(*digitizer(tables, difference))


def nulled_readings(tables, skew, duty):
    """Noise-free readings at the amplifier's input with the delay left out, each the mean of its two chop
    states less the mean of the rise-to-rise set: (rise-to-rise, rise-to-fall), four each. A selection that
    gives no reading still has its value here, composed with no tap delays."""
    raw = {(sel, pol): np.mean([amplifier_input(tables, sel, pol, chop, skew, duty, 0) for chop in CHOPS])
           + delay(tables, 0) for pol in (0, 1) for sel in range(4)}
    mean = float(np.mean([raw[(sel, 0)] for sel in range(4)]))
    return [raw[(sel, 0)] - mean for sel in range(4)], [raw[(sel, 1)] - mean for sel in range(4)]


# QUAD DECK

def bit_name(trim, phase, bit):
    return f"{trim}_{PHASES[phase]}{bit}"


def bit_sources(segments, vdd):
    """A source through 1 kOhm for every trim bit, from segments [(time, {(trim, phase): code})] that hold
    from their time to the next. Edges take 20 ps. Each source has a DC source in series, at 0 V until the
    resumed run sets the reached codes through it."""
    lines = []
    for trim in TRIMS:
        for phase in range(4):
            for bit in range(6):
                name = bit_name(trim, phase, bit)
                levels = [(time, codes[(trim, phase)] >> bit & 1) for time, codes in segments]
                lines += [f"v_{name} src_{name} final_{name} {pwl(steps(levels, vdd))}",
                          f"v_{name}_final final_{name} 0 dc 0", f"r_{name} src_{name} {name} 1k"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def steps(levels, vdd):
    """PWL points for a control that takes the given levels (0 or 1) from the given times on."""
    points, level = [], None
    for time, value in levels:
        if level is None:
            points.append((0.0, vdd * value))
        elif value != level:
            points += [(time, vdd * level), (time + 20e-12, vdd * value)]
        level = value
    return points


def comb(spans, pitch=None):
    """A source whose corners every pitch through each (start, stop) hold the time step short there."""
    pitch = COMB_PITCH if pitch is None else pitch
    corners = np.concatenate([np.arange(start, stop, pitch) for start, stop in spans])
    return [f"v_comb comb 0 {pwl([(0.0, 0.0)] + [(time, 0.001 * (index % 2)) for index, time in enumerate(corners)])}",
            "r_comb comb 0 1meg"]


QUAD_CONTROLS = ("en", "sel0", "sel1", "pol", "chop", "arm")


def quad_deck(vdd, segments, controls, stop):
    """The quad at its lane loads with div2 and tspc8 on ical and icalb and mon_tap on its four outputs.
    controls maps every name of QUAD_CONTROLS to its levels [(time, 0 or 1)]; the run ends at stop."""
    bits = " ".join(bit_name(trim, phase, bit) for trim in TRIMS for phase in range(4) for bit in range(6))
    lines = ["v_vdd vdd 0 {vdd}", "v_vss vss 0 0",
             "i_bias vdd ibias 22.5u", "r_bias vdd ibias 10meg",
             "i_bias_div vdd ibias_div 20u", "r_bias_div vdd ibias_div 10meg",
             "* clock at CML levels behind 50 Ohm",
             "v_clkp srcp 0 pulse({vdd-0.45} {vdd} 0 40p 40p 60p 200p)",
             "v_clkn srcn 0 pulse({vdd} {vdd-0.45} 0 40p 40p 60p 200p)",
             "r_clkp srcp clkp 50", "r_clkn srcn clkn 50"]
    lines += bit_sources(segments, vdd)
    lines += [f"xquad clkp clkn i q ib qb ical icalb {bits} ibias vdd vss quad",
              "* lane loads",
              "xload_i i vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "xload_q q vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "xload_ib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "xload_qb qb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "* feedback divider",
              "xdiv ical icalb div_out ibias_div vdd vss div2",
              "xtspc div_out fb vdd vss tspc8",
              "cw_div ical vss 5f", "cw_divb icalb vss 5f", "cw_fb fb vss 10f",
              "* monitor taps, with mon_dly's inputs and their wires",
              "xtap i q ib qb en arm sel0 sel1 pol chop start stop vdd vss mon_tap",
              "cw_start start vss 13f", "cw_stop stop vss 13f"]
    for name in QUAD_CONTROLS:
        lines += [f"v_{name} src_{name} 0 {pwl(steps(controls[name], vdd))}", f"r_{name} src_{name} {name} 1k"]
    lines += comb([(CHOP1_START - 0.4e-9, stop)])
    # A noiseless latch pair can rest at its balanced point, so ical and icalb start apart.
    lines += [".ic v(ical)={vdd} v(icalb)={vdd-0.45}",
              ".ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.45} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.45}"]
    return "\n".join(lines)


def quad_schedule(timing):
    """Trim segments and monitor controls: mid codes while settling, the chop-1 reading of every selection,
    each tap group's selection with its chop-0 reading and code windows, then the monitor idle at mid codes
    as the logic leaves it (disabled, selection 0, chop 0)."""
    mid = {(trim, phase): MID for trim in TRIMS for phase in range(4)}
    segments = [(0.0, mid)]
    levels = {"en": [(0.0, 1)], "sel0": [], "sel1": [], "pol": [], "chop": [], "arm": [(0.0, 0)]}
    starts = group_starts(timing)
    readings = [(start, sel, pol, 1) for start, (sel, pol) in zip(chop1_starts(timing), SELECTIONS)]
    readings += [(start, sel, pol, 0) for start, (sel, pol) in zip(starts, SELECTIONS)]
    for index, (start, sel, pol, chop) in enumerate(readings):
        for name, value in (("sel0", sel & 1), ("sel1", sel >> 1), ("pol", pol), ("chop", chop)):
            levels[name].append((0.0 if index == 0 else start, value))
        rise, fall = arm_levels(start, timing)
        levels["arm"] += [(rise, 1), (fall, 0)]
    for group, windows in enumerate(code_windows()):
        start = starts[group]
        segments.append((start, mid))
        for index, (trim, code) in enumerate(windows):
            segments.append((start + LOAD_SETTLE + MID_WINDOW + index * CODE_SLOT,
                             mid | {(trim, phase): code for phase in range(4)}))
    segments.append((starts[-1], mid))
    for name in ("en", "sel0", "sel1", "pol", "chop"):
        levels[name].append((starts[-1], 0))
    return segments, levels


# TABLES FOR THE LOGIC'S MONITOR MODEL
# tb/mon_sample.sv reads these numbers in this order, in ps, between two copies of FORMAT.
FORMAT = 7783


def table_numbers(tables, noise, seed):
    ps = 1e12
    numbers = [FORMAT, tables["period"] * ps]
    for selection in range(8):
        for phase in range(4):
            numbers += [tables["rise_mid"][selection][phase] * ps, tables["fall_mid"][selection][phase] * ps]
    for selection in range(8):
        for chop in CHOPS:
            numbers += [tables["answers"][selection][chop], tables["start_tap"][selection][chop] * ps,
                        tables["stop_tap"][selection][chop] * ps]
    numbers += [len(TABLE_CODES)] + list(TABLE_CODES)
    for trim in TRIMS:
        numbers += list(tables["dead"][trim])
    for kind in ("skew_rise", "skew_fall", "duty_rise", "duty_fall"):
        for phase in range(4):
            if len(tables[kind][phase]) != len(TABLE_CODES):
                raise MeasureError(f"the {kind} table of phase {PHASES[phase]} has the wrong length")
            numbers += [value * ps for value in tables[kind][phase]]
    numbers += [len(FINE_CODES)] + list(FINE_CODES) + [value * ps for value in tables["delay_fine"]]
    numbers += [tables["delay_zero"] * ps, tables["delay_coarse"] * ps, tables["delay_scale"]]
    for bypass in (0, 1):
        for chop in CHOPS:
            points_in, points_out = tables["amp_in"][bypass][chop], tables["amp_out"][bypass][chop]
            if len(points_in) != len(points_out) or len(points_in) < 2:
                raise MeasureError("an amplifier table needs matching inputs and outputs")
            numbers += [len(points_in)] + [value * ps for value in points_in] + [value * ps for value in points_out]
    numbers += [tables["slow_period"] * ps, tables["fast_period"] * ps, tables["lead"][0] * ps,
                tables["lead"][1] * ps, noise * ps, seed, FORMAT]
    if not all(np.isfinite(numbers)):
        raise MeasureError("a table holds a value that is not finite")
    return numbers


def write_tables(path, tables, noise, seed):
    Path(path).write_text("\n".join(f"{value:.6f}" if isinstance(value, float) else str(value)
                                    for value in table_numbers(tables, noise, seed)) + "\n")


# MONITOR PARTS
# mon_dly and mon_ta in one transient, each in slots of its own. mon_ta's offset trim is nulled first, in
# the slots of NULL_PAIRS, and its transfer is then taken at the reached code in the slots of
# amplifier_slots(). The inputs fall before arm. mon_ta's output difference still moves with the time
# that arm was low before: 2.4 ps after 0.4 ns, 0.17 ps after 0.7 ns and 0.03 ps after 2.2 ns (tt), where
# the logic leaves 25 ns between conversions, so arm stays low 0.7 ns. Every time of a slot but the first
# edge and arm's rise is stretched at the slow corner, where mon_ta's latency grows.
PART_SLOT = 2.0e-9
PART_ARM = 0.1e-9            # arm rises
PART_EDGE = 0.2e-9           # the first input edge
PART_RELEASE = 1.3e-9        # inputs fall
PART_DISARM = 1.4e-9         # arm falls, after the inputs have fallen at mon_ta
PART_STEP = 20e-12
PART_FINE = (0.15e-9, 1.35e-9)  # the span of each slot in which edges are timed
PART_PITCH = 20e-12
AMPLIFIED_POINTS = (-20e-12, -6e-12, -1.5e-12, 1.5e-12, 6e-12, 20e-12)
BYPASS_POINTS = (-12e-12, 12e-12)
FINE_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DELAY_CODES = FINE_CODES + (64, 127)
DELAY_GAP = 100e-12          # stop after start at the delay's inputs
# The delay keeps slots of its own, three of mon_ta's, with its lines low for 5.2 ns before each rising
# edge, because an earlier build's bank took 1.2 to 3.2 ns to recover.
DELAY_SLOT = 6.0e-9
DELAY_RELEASE = 0.8e-9
# The offset null (U1): zero high, so both amplifier inputs come from in1, and one conversion in each
# chop state a trial code. The ends of the trim come first, then a bisection between them.
NULL_PAIRS = 8
NULL_STOP_GAP = 20e-12       # in2 still carries its own edge, this much after in1, as the stop line would


def null_slots():
    """(chop, zero, bypass) of each null slot, as pairs in chop 0 and 1."""
    return [(chop, 1, 0) for _ in range(NULL_PAIRS) for chop in CHOPS]


def amplifier_slots():
    """(input difference, chop, bypass) of each transfer slot."""
    slots = [(difference, chop, 0) for chop in CHOPS for difference in AMPLIFIED_POINTS]
    return slots + [(difference, chop, 1) for chop in CHOPS for difference in BYPASS_POINTS]


def part_slots():
    """(input difference at mon_ta, chop, zero, bypass) of every parts slot in the order run."""
    return ([(NULL_STOP_GAP, chop, zero, bypass) for chop, zero, bypass in null_slots()]
            + [(difference, chop, 0, bypass) for difference, chop, bypass in amplifier_slots()])


def driver(name, source_points):
    """A PWL edge through 1 kOhm and two inverters, as the stage before drives this input."""
    return [f"v_{name} src_{name} 0 {pwl(source_points)}", f"r_{name} src_{name} in_{name} 1k",
            f"xn_{name}a mid_{name} in_{name} vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
            f"xp_{name}a mid_{name} in_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xn_{name}b {name} mid_{name} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xp_{name}b {name} mid_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"cw_{name} {name} vss 10f"]


def pulses(edges, vdd, slot_length, release):
    """PWL points of a signal that rises at each slot's given time and falls at the slot's release."""
    points = [(0.0, 0.0)]
    for slot, offset in enumerate(edges):
        start = slot * slot_length
        if offset is not None:
            points += [(start + offset, 0.0), (start + offset + 30e-12, vdd),
                       (start + release, vdd), (start + release + 30e-12, 0.0)]
    return points


def slot_levels(values, vdd, timing):
    return steps([(slot * timing.slot, value) for slot, value in enumerate(values)], vdd)


def parts_deck(vdd, timing):
    """mon_dly stepping through DELAY_CODES, and mon_ta through part_slots() with its trim bits on DC sources
    that the bench sets between the null's pairs. Returns the deck and the run's stop time."""
    cases = part_slots()
    slots = max(len(cases), int(np.ceil(len(DELAY_CODES) * timing.delay_slot / timing.slot - 1e-6)))
    centre = PART_EDGE + 40e-12
    lines = ["v_vdd vdd 0 {vdd}", "v_vss vss 0 0"]
    # delay: start and stop lines DELAY_GAP apart, code per delay slot
    lines += driver("line_start", pulses([PART_EDGE] * len(DELAY_CODES), vdd, timing.delay_slot, timing.delay_release))
    lines += driver("line_stop", pulses([PART_EDGE + DELAY_GAP] * len(DELAY_CODES), vdd, timing.delay_slot,
                                        timing.delay_release))
    for bit in range(7):
        levels = [(slot * timing.delay_slot, code >> bit & 1) for slot, code in enumerate(DELAY_CODES)]
        lines += [f"v_code{bit} src_code{bit} 0 {pwl(steps(levels, vdd))}", f"r_code{bit} src_code{bit} code{bit} 1k"]
    codes = " ".join(f"code{bit}" for bit in range(7))
    lines += [f"xdly line_start line_stop {codes} late_start late_stop vdd vss mon_dly",
              "* mon_ta's input gates",
              "cw_late_start late_start vss 10f", "cw_late_stop late_stop vss 10f"]
    for name in ("late_start", "late_stop"):
        lines += [f"xn_load_{name} vss {name} vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.87 ps=7.74",
                  f"xp_load_{name} vdd {name} vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.87 ps=7.74"]
    # amplifier: input difference, chop, zero and bypass per slot, trim bits from the bench
    padded = cases + [(0.0, 0, 0, 0)] * (slots - len(cases))
    lines += driver("amp_in1", pulses([centre - difference / 2 for difference, *_ in padded], vdd, timing.slot,
                                      timing.release))
    lines += driver("amp_in2", pulses([centre + difference / 2 for difference, *_ in padded], vdd, timing.slot,
                                      timing.release))
    for index, name in enumerate(("chop", "zero", "bypass"), start=1):
        lines += [f"v_{name} src_{name} 0 {pwl(slot_levels([case[index] for case in padded], vdd, timing))}",
                  f"r_{name} src_{name} {name} 1k"]
    for bit in range(6):
        lines += [f"v_trim{bit} src_trim{bit} 0 dc {vdd * (MID >> bit & 1):.4g}", f"r_trim{bit} src_trim{bit} trim{bit} 1k"]
    arm = [(0.0, 0.0)]
    for slot in range(slots):
        start = slot * timing.slot
        arm += [(start + PART_ARM, 0.0), (start + PART_ARM + 20e-12, vdd), (start + timing.disarm, vdd),
                (start + timing.disarm + 20e-12, 0.0)]
    trims = " ".join(f"trim{bit}" for bit in range(6))
    lines += comb([(slot * timing.slot + timing.fine[0], slot * timing.slot + timing.fine[1]) for slot in range(slots)],
                  PART_PITCH)
    lines += [f"v_arm src_arm 0 {pwl(arm)}", "r_arm src_arm arm 1k", "v_en src_en 0 {vdd}", "r_en src_en en 1k",
              f"xta amp_in1 amp_in2 en arm chop bypass zero {trims} amp_out1 amp_out2 vdd vss mon_ta",
              "* mon_vro's arbiter and ring inputs"]
    for name in ("amp_out1", "amp_out2"):
        lines += [f"xn_load_{name} load_{name} {name} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xp_load_{name} load_{name} {name} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"cw_{name} {name} vss 5f"]
    return "\n".join(lines), slots * timing.slot


PART_PROBES = ("v(line_start)", "v(line_stop)", "v(late_start)", "v(late_stop)", "v(amp_in1)", "v(amp_in2)",
               "v(amp_out1)", "v(amp_out2)")


def trim_vote(differences):
    """Votes of the arbiter's signs over one trial code's conversions: +1 where the start side left first
    (out2 after out1), -1 otherwise."""
    if len(differences) == 0 or not np.all(np.isfinite(differences)):
        raise MeasureError("no output differences to vote on")
    return int(sum(1 if difference > 0 else -1 for difference in differences))


def bisect_trim(vote, low, high, vote_low, vote_high):
    """The trim code at the null: the first code whose vote ties, or else the lower of two adjacent codes whose
    votes differ in sign. vote(code) runs one trial code. Returns (code, reached), with reached false where the
    ends vote alike, so that no code of the trim reaches the null and the nearer end is kept."""
    if vote_low == 0:
        return low, True
    if vote_high == 0:
        return high, True
    if np.sign(vote_low) == np.sign(vote_high):
        return None, False
    while high - low > 1:
        middle = (low + high) // 2
        result = vote(middle)
        if result == 0:
            return middle, True
        if np.sign(result) == np.sign(vote_low):
            low, vote_low = middle, result
        else:
            high, vote_high = middle, result
    return low, True


def slot_differences(waves, vdd, slots, timing):
    """out2 less out1 in each of the given slots."""
    out1, out2 = part_edges(waves, "v(amp_out1)", vdd), part_edges(waves, "v(amp_out2)", vdd)
    return [slot_edge(out2, slot, "mon_ta out2", timing.slot) - slot_edge(out1, slot, "mon_ta out1", timing.slot)
            for slot in slots]


def trim_alters(vdd, code):
    return tuple(f"alter v_trim{bit} dc = {vdd * (code >> bit & 1):.4g}" for bit in range(6))


def run_parts(corner, timing):
    """The parts transient with the offset null between its pairs. Returns the waveforms and the null as
    (code, reached, {code: output differences in chop 0 and 1})."""
    vdd, folder = corner.vdd, corner.folder
    body, stop = parts_deck(vdd, timing)
    lines = ["* parts", f'.include "{corner.header}"', f'.include "{corner.netlist}"', body,
             ".options method=trap", ".end"]
    before = children_cpu()
    spice = Session(folder, "parts", lines)
    trials, pair = {}, [0]

    def run_pair(code):
        """One trial code over the next pair of null slots."""
        first = 2 * pair[0]
        if pair[0] >= NULL_PAIRS:
            raise MeasureError(f"the offset null needs more than {NULL_PAIRS} pairs")
        commands = ("delete all",) + trim_alters(vdd, code) + (f"stop when time > {(first + 2) * timing.slot:.6g}",)
        spice.send(*commands, "resume" if pair[0] else f"tran 1e-12 {stop:.6g} 0 {PART_STEP:.6g}")
        pair[0] += 1
        trials[code] = slot_differences(spice.waves("parts_null.txt", ("v(amp_out1)", "v(amp_out2)")), vdd,
                                        (first, first + 1), timing)
        return trim_vote(trials[code])

    try:
        spice.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        low, high = run_pair(0), run_pair(TRIM_TOP)
        code, reached = bisect_trim(run_pair, 0, TRIM_TOP, low, high)
        if code is None:
            code = min((0, TRIM_TOP), key=lambda end: abs(np.mean(trials[end])))
        # the slots that the bisection left over repeat the reached code
        spice.send("delete all", *trim_alters(vdd, code), "resume")
        waves = spice.waves("parts_0.txt", PART_PROBES)
    finally:
        returned = spice.close()
        corner.note(f"ngspice run parts: {children_cpu() - before:.1f} s CPU")
    if returned:
        raise SimulationError(f"ngspice exited with {returned} in the parts run; see parts.log")
    if waves["time"][-1] < stop * 0.999:
        raise SimulationError(f"the parts run ended at {waves['time'][-1] * 1e9:.2f} ns, not {stop * 1e9:.2f} ns")
    return waves, (code, reached, trials)


def null_figures(tables, null, figures):
    """The reached trim code, and the residue at it: the mean of its two chop states' output differences
    with zero high, referred to the input by the amplified gain."""
    code, reached, trials = null
    gain = (amplifier_gain(tables, 0) - amplifier_gain(tables, 1)) / 2
    if gain <= 0:
        raise MeasureError(f"the amplifier's gain is {gain:.3f}, not positive")
    figures["amp_trim"] = code
    figures["amp_residue_ps"] = float(np.mean(trials[code])) / gain * 1e12
    if not reached:
        print(f"quad bench: the offset trim does not reach the null; code {code} is the nearer end",
              file=sys.stderr)


def amplifier_gain(tables, chop):
    inputs, outputs = tables["amp_in"][0][chop], tables["amp_out"][0][chop]
    return (interpolate(inputs, outputs, 5e-12) - interpolate(inputs, outputs, -5e-12)) / 10e-12


def part_edges(waves, vector, vdd, kind="rise"):
    return crossings(waves["time"], waves[vector], vdd / 2, kind)


def slot_edge(edges, slot, label, slot_length):
    start = slot * slot_length
    found = edges[(edges >= start) & (edges < start + slot_length)]
    if len(found) != 1:
        raise MeasureError(f"{label}: {len(found)} edges in slot {slot}, not one")
    return float(found[0])


def delay_table(waves, vdd, timing):
    """Differential delay of mon_dly (start path less stop path): at code 0, against the fine code through
    FINE_CODES, and with the coarse bit, which adds its own step and scales the fine part."""
    edges = {name: part_edges(waves, f"v({name})", vdd) for name in ("line_start", "line_stop", "late_start", "late_stop")}
    measured = {}
    for slot, code in enumerate(DELAY_CODES):
        times = {name: slot_edge(found, slot, f"mon_dly {name} at code {code}", timing.delay_slot)
                 for name, found in edges.items()}
        measured[code] = (times["late_start"] - times["line_start"]) - (times["late_stop"] - times["line_stop"])
    fine = [measured[code] - measured[0] for code in FINE_CODES]
    if np.any(np.diff(fine) <= 0):
        raise MeasureError("the delay does not grow with its fine code")
    return {"delay_zero": measured[0], "delay_fine": fine, "delay_coarse": measured[64] - measured[0],
            "delay_scale": (measured[127] - measured[64]) / (measured[63] - measured[0])}


def amplifier_table(waves, vdd, timing):
    """Output difference against input difference, each sorted by input, for bypass 0 and 1 and chop 0 and 1,
    from the transfer slots that follow the null."""
    edges = {name: part_edges(waves, f"v({name})", vdd) for name in ("amp_in1", "amp_in2", "amp_out1", "amp_out2")}
    points = {(bypass, chop): [] for bypass in (0, 1) for chop in CHOPS}
    first = len(null_slots())
    for index, (_, chop, bypass) in enumerate(amplifier_slots()):
        times = {name: slot_edge(found, first + index, f"mon_ta {name}", timing.slot) for name, found in edges.items()}
        points[(bypass, chop)].append((times["amp_in2"] - times["amp_in1"], times["amp_out2"] - times["amp_out1"]))
    tables = {"amp_in": [[None, None], [None, None]], "amp_out": [[None, None], [None, None]]}
    for (bypass, chop), pairs in points.items():
        pairs.sort()
        inputs = [x for x, _ in pairs]
        if np.any(np.diff(inputs) <= 0):
            raise MeasureError(f"mon_ta at bypass {bypass} chop {chop}: two slots gave the same input difference")
        tables["amp_in"][bypass][chop] = inputs
        tables["amp_out"][bypass][chop] = [y for _, y in pairs]
    return tables


# DIGITIZER RUN
# Two conversions of mon_vro, the start side first and then the stop side first, each by the gap, from
# reset. They give the ring periods, each sign's lead, and a count that the composed digitizer must
# reproduce. The count is read just before reset, as the logic reads it two flops after done, because it
# can still change 130 ps after done. Over the tt samples the counts ran from 2 to 9, so a conversion has
# room for about 15. The rings run on for about 0.8 ns after rst rises, so reset lasts 1.45 ns.
RING_SLOT = 7.65e-9
RING_RESET = 0.15e-9         # rst falls, in each slot
RING_START = 0.3e-9          # the earlier input rises, in each slot
RING_RELEASE = 6.2e-9        # inputs fall and rst rises
RING_READ = 0.05e-9          # the outputs are read this long before rst rises
RING_HOLD = 0.25e-9          # the least time from done to the read
RING_GAP = 6e-12             # stretched at ss
RING_PROBES = ("v(xvro.slow0)", "v(xvro.fast0)")
# A ring's first three periods after it starts are up to 23 ps long, so they are left out, and a period
# is the mean over the rest up to the read, which keeps it to a few fs at a 10 ps time step.
RING_SKIP = 3
RING_EDGES = 8               # edges of each ring that a period needs
RING_EDGE = "fall"
RING_STEP = 10e-12


def ring_deck(vdd, timing):
    """mon_vro converting a positive and then a negative difference at its inputs."""
    counts = " ".join(f"count{bit}" for bit in range(7))
    first = [RING_START, RING_START + timing.ring_gap]
    starts, stops = [first[0], first[1]], [first[1], first[0]]
    rst = [(0.0, vdd)]
    for slot in range(2):
        begin = slot * timing.ring_slot
        rst += [(begin + RING_RESET, vdd), (begin + RING_RESET + 20e-12, 0.0), (begin + timing.ring_release, 0.0),
                (begin + timing.ring_release + 20e-12, vdd)]
    lines = ["v_vdd vdd 0 {vdd}", "v_vss vss 0 0", f"v_rst src_rst 0 {pwl(rst)}", "r_rst src_rst rst 1k"]
    lines += driver("ring_start", pulses(starts, vdd, timing.ring_slot, timing.ring_release))
    lines += driver("ring_stop", pulses(stops, vdd, timing.ring_slot, timing.ring_release))
    lines += [f"xvro ring_start ring_stop rst sign {counts} over done slow_div fast_div vdd vss mon_vro"]
    lines += [f"c_logic_{net} {net} vss 2f" for net in ["sign"] + counts.split() + ["over", "done", "slow_div", "fast_div"]]
    return "\n".join(lines)


RING_OUTPUTS = ("v(sign)", "v(over)", "v(done)") + tuple(f"v(count{bit})" for bit in range(7))


def logic_level(level, vdd, name):
    """0 or 1 from a level; a level between a fifth and four fifths of the supply is no logic level."""
    if not np.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"{name} is at {level:.3f} V, not a logic level")
    return int(level > vdd / 2)


def ring_table(waves, vdd, timing):
    """Slow and fast ring periods, each sign's lead (the fast ring's first edge after the later input less
    the slow ring's first edge after the earlier input), held to the counts that the two conversions gave.
    The rings run on after done until reset, at the same periods, so every edge up to the read is used."""
    t = waves["time"]
    start, stop = part_edges(waves, "v(ring_start)", vdd), part_edges(waves, "v(ring_stop)", vdd)
    rings = {name: part_edges(waves, f"v(xvro.{name}0)", vdd, RING_EDGE) for name in ("slow", "fast")}
    done = part_edges(waves, "v(done)", vdd)
    periods, conversions = {"slow": [], "fast": []}, []
    for slot, sign in ((0, 1), (1, 0)):
        begin = slot * timing.ring_slot
        times = (slot_edge(start, slot, "mon_vro start", timing.ring_slot),
                 slot_edge(stop, slot, "mon_vro stop", timing.ring_slot))
        earlier, later = sorted(times)
        finish = done[(done > later) & (done < begin + timing.ring_release)]
        if len(finish) != 1:
            raise MeasureError(f"mon_vro gave {len(finish)} done edges for the {'start' if sign else 'stop'} side first")
        read = begin + timing.ring_release - RING_READ
        if finish[0] > read - RING_HOLD:
            raise MeasureError(f"mon_vro's done came {(read - finish[0]) * 1e12:.0f} ps before its outputs are read")
        sample = int(np.searchsorted(t, read))
        level = {name: logic_level(float(waves[name][sample]), vdd, name) for name in RING_OUTPUTS}
        if level["v(sign)"] != sign or level["v(over)"]:
            raise MeasureError(f"mon_vro gave sign {level['v(sign)']} over {level['v(over)']} for the "
                               f"{'start' if sign else 'stop'} side first by {(later - earlier) * 1e12:.1f} ps")
        magnitude = sum(level[f"v(count{bit})"] << bit for bit in range(7))
        firsts = {}
        for name, origin in (("slow", earlier), ("fast", later)):
            edges = rings[name][(rings[name] > origin) & (rings[name] < read)]
            if len(edges) < RING_EDGES:
                raise MeasureError(f"the {name} ring gave {len(edges)} edges, a period needs {RING_EDGES}")
            periods[name].append(float((edges[-1] - edges[RING_SKIP]) / (len(edges) - 1 - RING_SKIP)))
            firsts[name] = edges[0] - origin
        conversions.append((sign, later - earlier, magnitude, firsts["fast"] - firsts["slow"]))
    slow_period, fast_period = float(np.mean(periods["slow"])), float(np.mean(periods["fast"]))
    step = slow_period - fast_period
    if step <= 0:
        raise MeasureError(f"the fast ring is {-step * 1e12:.2f} ps slower than the slow ring")
    lead = [0.0, 0.0]
    for sign, difference, magnitude, edge_lead in conversions:
        lead[sign] = fitted_lead(edge_lead, difference, magnitude, step)
    return {"slow_period": slow_period, "fast_period": fast_period, "lead": lead}


def fitted_lead(edge_lead, difference, magnitude, step):
    """The rings' own lead where it gives the measured magnitude for the difference, and otherwise the middle
    of the leads that give it (half a step inside the bound for a magnitude of 0): the coincidence flops' own
    offset moves the count by what the edges alone do not show."""
    if not 0 <= magnitude < FULL_SCALE:
        raise MeasureError(f"mon_vro counted {magnitude} for a difference of {difference * 1e12:.1f} ps")
    low, high = (magnitude - 1) * step - difference, magnitude * step - difference
    if magnitude == 0:
        return float(edge_lead if edge_lead <= high else high - step / 2)
    return float(edge_lead if low < edge_lead <= high else (low + high) / 2)


# QUAD RUN MEASUREMENTS
QUAD_PROBES = ("v(i)", "v(q)", "v(ib)", "v(qb)", "v(start)", "v(stop)")
TAP_SHORTEST = 250e-12       # phase edge to line; with the longest a period later, the pairing is unique
TAP_SPREAD = 60e-12          # the most that a paired reading's stop path may differ from its start path


class QuadEdges:
    def __init__(self, waves, vdd):
        t, half = waves["time"], vdd / 2
        self.edges = {(phase, kind): crossings(t, waves[f"v({name})"], half, kind)
                      for phase, name in enumerate(PHASES) for kind in ("rise", "fall")}
        self.lines = {name: crossings(t, waves[f"v({name})"], half, "rise") for name in ("start", "stop")}
        self.end = float(t[-1])

    def window(self, start, anchor=None):
        """Each phase's rise and fall in [start, start + PERIOD), folded around anchor."""
        if start + PERIOD > self.end:
            raise MeasureError(f"the run ended at {self.end * 1e9:.2f} ns, before the window at {start * 1e9:.2f} ns")
        try:
            rises = [edge_in_all(self.edges[(phase, "rise")], start, start + PERIOD) for phase in range(4)]
            falls = [edge_in_all(self.edges[(phase, "fall")], start, start + PERIOD) for phase in range(4)]
        except MeasureError as problem:
            raise MeasureError(f"a phase does not toggle once a period from {start * 1e9:.2f} ns: {problem}") from None
        return unwrap_phases(rises, falls, anchor)

    def stopped(self, start):
        """True where some phase has no rising or no falling edge in [start, start + PERIOD)."""
        return any(len(edges[(edges >= start) & (edges < start + PERIOD)]) == 0 for edges in self.edges.values())

    def period(self, start, periods):
        rises = self.edges[(0, "rise")]
        rises = rises[(rises >= start) & (rises < start + periods * PERIOD)]
        if len(rises) != periods:
            raise MeasureError(f"I rises {len(rises)} times in {periods} periods")
        return (rises[-1] - rises[0]) / (periods - 1)

    def figures(self, start, periods=FIGURE_PERIODS):
        """Worst quarter-interval error (s) and worst duty error (%) over the periods from start."""
        period = self.period(start, periods)
        spacing, duty = [], []
        for index in range(periods):
            rise, fall = self.window(start + index * period)
            spacing += spacing_errors(rise, period)
            duty += duty_errors(rise, fall, period)
        return worst(spacing), worst(duty), period

    def tap(self, sel, pol, start, stop):
        """Delays from the selected start and stop edges to the start and stop lines, for the one reading
        armed between start and stop, and whether the stop line took the stop edge that follows the start
        edge through a path like the start line's. None where a line never rose, so that the monitor gives no
        reading at this selection."""
        following = (sel + 1) % 4
        if any(len(self.lines[name][(self.lines[name] >= start) & (self.lines[name] < stop)]) == 0
               for name in ("start", "stop")):
            return None
        start_edges = self.edges[(following if pol else sel, "rise")]
        stop_edges = self.edges[(sel, "fall") if pol else (following, "rise")]
        delays = []
        for name, edges in (("start", start_edges), ("stop", stop_edges)):
            line = edge_in_all(self.lines[name], start, stop)
            taken = edges[(edges <= line - TAP_SHORTEST) & (edges > line - TAP_SHORTEST - PERIOD)]
            if len(taken) != 1:
                raise MeasureError(f"the {name} line at sel {sel} pol {pol} has no phase edge behind it")
            delays.append((line - taken[0], taken[0]))
        (start_delay, start_edge), (stop_delay, stop_edge) = delays
        following_edges = stop_edges[stop_edges > start_edge]
        paired = (len(following_edges) > 0 and following_edges[0] == stop_edge
                  and abs(stop_delay - start_delay) < TAP_SPREAD)
        return start_delay, stop_delay, paired


def quad_tables(edges, timing):
    """Mid-code edges and, in each chop state, tap delays of every selection, and each phase's edge shifts
    against its skew and duty codes, from the table part of the quad run. A table code at which the quad
    stops toggling is recorded in "dead" as the nearest such code on its side of code 32, and its shifts
    are extended from the live codes."""
    starts = group_starts(timing)
    windows_of = reading_windows(timing)
    anchor = None
    tables = {"period": PERIOD, "rise_mid": [None] * 8, "fall_mid": [None] * 8,
              "start_tap": [[None, None] for _ in range(8)], "stop_tap": [[None, None] for _ in range(8)],
              "answers": [[None, None] for _ in range(8)], "mispaired": 0,
              "dead": {trim: [-1, TRIM_TOP + 1] for trim in TRIMS}}
    shifts = {(trim, kind): [[None] * len(TABLE_CODES) for _ in range(4)] for trim in TRIMS for kind in ("rise", "fall")}
    for group, ((sel, pol), windows) in enumerate(zip(SELECTIONS, code_windows())):
        start = starts[group]
        mid_rise, mid_fall = edges.window(start + LOAD_SETTLE, anchor)
        anchor = mid_rise[0] if anchor is None else anchor
        selection = selection_index(sel, pol)
        tables["rise_mid"][selection], tables["fall_mid"][selection] = mid_rise, mid_fall
        for chop in CHOPS:
            tap = edges.tap(sel, pol, *windows_of[(selection, chop)])
            tables["answers"][selection][chop] = int(tap is not None)
            start_delay, stop_delay, paired = tap or (0.0, 0.0, True)
            tables["start_tap"][selection][chop], tables["stop_tap"][selection][chop] = start_delay, stop_delay
            tables["mispaired"] += int(not paired)
        for index, (trim, code) in enumerate(windows):
            window = start + LOAD_SETTLE + MID_WINDOW + (index + 1) * CODE_SLOT - PERIOD
            column = TABLE_CODES.index(code)
            if edges.stopped(window):
                dead = tables["dead"][trim]
                dead[:] = [max(dead[0], code), dead[1]] if code < MID else [dead[0], min(dead[1], code)]
                print(f"quad bench: the quad stops toggling with every {trim} code at {code}", file=sys.stderr)
                continue
            try:
                rise, fall = edges.window(window, anchor)
            except MeasureError as problem:
                raise MeasureError(f"with every {trim} code at {code}, {problem}") from None
            for phase in range(4):
                shifts[(trim, "rise")][phase][column] = rise[phase] - mid_rise[phase]
                shifts[(trim, "fall")][phase][column] = fall[phase] - mid_fall[phase]
    for (trim, kind), table in shifts.items():
        for row in table:
            row[TABLE_CODES.index(MID)] = 0.0
            try:
                row[:] = extend_live(row, *tables["dead"][trim])
            except MeasureError as problem:
                raise MeasureError(f"the {trim} table of the {kind} edges: {problem}") from None
        tables[f"{trim}_{kind}"] = table
    tables["dead_codes"] = sum(int(code <= low or code >= high) for low, high in tables["dead"].values()
                               for code in TABLE_CODES)
    return tables


def extend_live(row, low, high):
    """A shift row over TABLE_CODES with the codes outside (low, high), at which the quad stopped, extended
    from the live codes."""
    live = [(code, value) for code, value in zip(TABLE_CODES, row) if low < code < high]
    if any(value is None for _, value in live):
        raise MeasureError("a live code has no value")
    if len(live) < 2:
        raise MeasureError("the quad toggles at fewer than two codes")
    return [value if low < code < high else interpolate(*zip(*live), code) for code, value in zip(TABLE_CODES, row)]


def stopped_phases(tables, skew, duty):
    """Phases whose skew or duty code lies at or beyond a table code at which the quad stopped."""
    codes = {"skew": skew, "duty": duty}
    return {phase for phase in range(4) for trim in TRIMS
            if not tables["dead"][trim][0] < codes[trim][phase] < tables["dead"][trim][1]}


# SIMULATIONS

def quad_run_deck(corner, timing):
    segments, levels = quad_schedule(timing)
    lines = ["* quad", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             quad_deck(corner.vdd, segments, levels, final_stop(timing)), ".options method=trap klu", ".end"]
    return lines


def final_offsets(vdd, skew, duty):
    """The series sources' voltages that move every bit from code 32 to the reached codes."""
    offsets = {}
    for trim, codes in (("skew", skew), ("duty", duty)):
        for phase in range(4):
            for bit in range(6):
                offsets[f"v_{bit_name(trim, phase, bit)}_final"] = vdd * ((codes[phase] >> bit & 1) - (MID >> bit & 1))
    return offsets


# CALIBRATION IN VERILATOR
RTL_FILES = ("tb/quad_cal_tb.sv", "tb/mon_sample.sv", "rtl/spacing_cal.sv")
# Monitor noise from the spacing budget: 0.15 ps at three sigma after a reading's 32 conversions, at the
# amplifier's input, so one conversion carries sqrt(32) times a third of that.
NOISE_RMS = 0.15e-12 / 3 * np.sqrt(32)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def calibrate(folder, tables, seed):
    work = folder / "verilator"
    work.mkdir(exist_ok=True)
    write_tables(work / "tables.txt", tables, NOISE_RMS, seed)
    # The model is small, so the C++ is compiled without optimisation and in one file, which takes a third
    # less CPU than the split build with its precompiled headers.
    build = ["verilator", "--binary", "--timing", f"-I{ROOT / 'tb'}", "-Wno-fatal", "-Wno-lint", "-Wno-style",
             "--output-split", "0", "--output-split-cfuncs", "0",
             "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0 VM_PARALLEL_BUILDS=0", "--top-module",
             "quad_cal_tb", "-Mdir", str(work / "obj"), "-o", "quad_cal_tb"] + [str(ROOT / name) for name in RTL_FILES]
    with open(work / "build.log", "w") as log:
        if subprocess.run(build, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise SimulationError(f"the Verilator build failed; see {work / 'build.log'}")
    done = subprocess.run([str(work / "obj" / "quad_cal_tb"), "+tables=tables.txt"], cwd=work,
                          capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationError(f"the calibration run failed; see {work / 'run.log'}")
    return parse_calibration(done.stdout)


def parse_calibration(text):
    """Reached codes, flags and registers, and the model's noise-free amplifier inputs at those codes."""
    result, inputs = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("skew", "duty", "saturated") and len(words) in (5, 9):
            result[words[0]] = [int(word) for word in words[1:]]
        elif words[0] == "input" and len(words) == 5:
            inputs[(int(words[1]), int(words[2]), int(words[3]))] = float(words[4]) * 1e-12
        elif words[0] in ("cycles", "cal_done", "cal_fail", "delay_code", "gain_bypass", "gain_amplified",
                          "ring_slow", "ring_fast", "ring_cycles", "timeouts") and len(words) == 2:
            result[words[0]] = int(words[1])
    wanted = ("skew", "duty", "saturated", "cal_done", "cal_fail", "delay_code", "gain_bypass", "gain_amplified",
              "ring_slow", "ring_fast", "ring_cycles", "timeouts")
    missing = [name for name in wanted if name not in result]
    if missing or len(inputs) != 16 or "end of calibration" not in text:
        raise MeasureError(f"the calibration printed no {', '.join(missing) or 'inputs or end line'}")
    if len(result["skew"]) != 4 or len(result["duty"]) != 4 or len(result["saturated"]) != 8:
        raise MeasureError("the calibration printed the wrong number of codes or flags")
    if not all(0 <= code <= 63 for code in result["skew"] + result["duty"]):
        raise MeasureError("a reached code is outside 0 to 63")
    result["inputs"] = inputs
    readings = [line.split() for line in text.splitlines() if line.startswith("reading ")]
    result["readings"] = len(readings)
    result["readings_over"] = sum(int(words[-1]) for words in readings if len(words) == 12)
    return result


# BENCH

def measure(corner, figures):
    vdd = corner.vdd
    folder = corner.folder
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # monitor parts, with the amplifier's offset nulled first
    timing = corner_timing(corner.name)
    waves, null = run_parts(corner, timing)
    tables = delay_table(waves, vdd, timing) | amplifier_table(waves, vdd, timing)
    null_figures(tables, null, figures)
    waves = corner.run("rings", ring_deck(vdd, timing), ("v(ring_start)", "v(ring_stop)") + RING_PROBES + RING_OUTPUTS,
                       (1e-12, 2 * timing.ring_slot, RING_STEP))
    tables |= ring_table(waves, vdd, timing)

    # quad and taps at mid codes and through the table codes
    spent = children_cpu()
    spice = Session(folder, "quad", quad_run_deck(corner, timing))
    try:
        spice.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   f"stop when time > {pause_time(timing):.6g}",
                   f"tran 1e-12 {final_stop(timing):.6g} 0 {COARSE_STEP:.6g}")
        edges = QuadEdges(spice.waves("quad_table.txt", QUAD_PROBES), vdd)
        tables |= quad_tables(edges, timing)
        spacing, duty, _ = edges.figures(idle_start(timing) + IDLE_SETTLE)
        figures["spacing_before_ps"] = spacing * 1e12
        figures["duty_before_pct"] = duty
        figures["tap_mispaired"] = tables["mispaired"]
        figures["dead_codes"] = tables["dead_codes"]

        # calibration
        before = children_cpu()
        result = calibrate(folder, tables, seed)
        spent += children_cpu() - before
        corner.note(f"verilator build and run: {children_cpu() - before:.1f} s CPU")
        for trim in TRIMS:
            for phase, name in enumerate(PHASES):
                figures[f"{trim}_{name}"] = result[trim][phase]
        for index, (trim, name) in enumerate((trim, name) for trim in TRIMS for name in PHASES):
            figures[f"saturated_{trim}_{name}"] = result["saturated"][index]
        for name in ("cal_done", "cal_fail", "delay_code", "timeouts"):
            figures[name] = result[name]
        if result["gain_bypass"]:
            figures["gain"] = result["gain_amplified"] / result["gain_bypass"]
        worst_difference = max(abs(value - amplifier_input(tables, k, fall, chop, result["skew"], result["duty"],
                                                           result["delay_code"]))
                                for (k, fall, chop), value in result["inputs"].items())
        if worst_difference > 0.01e-12:
            raise MeasureError(f"the Verilator model and the bench's composition differ by "
                               f"{worst_difference * 1e12:.3f} ps at the reached codes")
        answers = [tables["answers"][pol * 4 + sel][chop] for pol in (0, 1) for sel in range(4) for chop in CHOPS]
        figures["taps_silent"] = answers.count(0)
        monitor_figures(tables, figures)
        figures["readings"] = result["readings"]
        figures["readings_over"] = result["readings_over"]
        figures["conversions_over_at_codes"] = sum(
            count(tables, sel, pol, chop, 0, result["skew"], result["duty"], result["delay_code"])[1]
            for sel in range(4) for pol in (0, 1) for chop in CHOPS)

        # quad at the reached codes
        offsets = final_offsets(vdd, result["skew"], result["duty"])
        spice.send("delete all", *(f"alter {name} dc = {value:.6g}" for name, value in offsets.items()), "resume")
        edges = QuadEdges(spice.waves("quad_final.txt", QUAD_PROBES), vdd)
    finally:
        code = spice.close()
        corner.note(f"ngspice run quad: {children_cpu() - spent:.1f} s CPU")
    if code:
        raise SimulationError(f"ngspice exited with {code} in the quad run; see quad.log")
    start = pause_time(timing) + FINAL_SETTLE
    if any(edges.stopped(start + index * PERIOD) for index in range(FIGURE_PERIODS)):
        raise MeasureError("the quad stops toggling at the reached codes")
    spacing, duty, period = edges.figures(start)
    figures["spacing_error_ps"] = spacing * 1e12
    figures["duty_error_pct"] = duty

    # the model's readings against the final run's own errors
    rise, fall = edges.window(start)
    true_rr = spacing_errors(rise, period)
    true_rf = [(fall[k] - rise[(k + 1) % 4] - (period if k == 3 else 0.0)) - period / 4 for k in range(4)]
    read_rr, read_rf = nulled_readings(tables, result["skew"], result["duty"])
    if all(answers):
        figures["read_error_ps"] = worst(np.subtract(read_rr + read_rf, true_rr + true_rf)) * 1e12
    else:
        print("quad bench: no read_error_ps, since the monitor gave no reading at some selections", file=sys.stderr)


def monitor_figures(tables, figures):
    """The sample's monitor as the tables give it: amplifier gain and output offset at zero input at the
    reached trim, the spread of the taps' path offsets (stop line less start line, the mean of the two chop
    states) over each kind of reading, and the vernier's step and lead (the mean of the two signs')."""
    for chop in CHOPS:
        inputs, outputs = tables["amp_in"][0][chop], tables["amp_out"][0][chop]
        figures[f"amp_offset_chop{chop}_ps"] = interpolate(inputs, outputs, 0.0) * 1e12
        figures[f"amp_gain_chop{chop}"] = amplifier_gain(tables, chop)
    for pol, kind in ((0, "rr"), (1, "rf")):
        offsets = [np.mean([path_offset(tables, sel, pol, chop) for chop in CHOPS]) for sel in range(4)]
        figures[f"tap_spread_{kind}_ps"] = (max(offsets) - min(offsets)) * 1e12
    figures["vernier_step_ps"] = (tables["slow_period"] - tables["fast_period"]) * 1e12
    figures["vernier_lead_ps"] = float(np.mean(tables["lead"])) * 1e12
    figures["noise_rms_ps"] = NOISE_RMS * 1e12


def main():
    figures = {}
    corner = Corner()
    try:
        measure(corner, figures)
    finally:
        figures["cpu_s"] = cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as problem:
        print(f"quad bench: {problem}", file=sys.stderr)
        sys.exit(1)
