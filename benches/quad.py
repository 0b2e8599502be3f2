#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.spice import FAILURE, Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings, read_wrdata  # noqa: E402

PERIOD = 400e-12
PHASES = ("i", "q", "ib", "qb")
TRIMS = ("skew", "duty")
MID = 32

# SCHEDULE OF THE QUAD RUN
# One transient, paused for the calibration and resumed at the reached codes. The converters' AC-coupled
# inputs settle with about 3 ns, so every window opens after SETTLE, which runs at a coarse step.
SETTLE = 7e-9
COARSE_STEP = 20e-12
COMB_PITCH = 20e-12          # breakpoints from just before the first window, about 2.5 ps a step
# A tap group holds one mon_tap selection, armed once. A newly selected phase's edges move by several ps
# over about 1 ns as the comparator input settles, so the group's mid-code edges are read after LOAD_SETTLE.
# A trim code reaches the edges 0.35 ns after it changes at tt and takes up to 1 ns to settle at ss with
# the extracted quad, so a code window waits 1 ns, and the reached codes 1.4 ns.
LOAD_SETTLE = 0.8e-9
ARM_DELAY = 0.3e-9
MID_WINDOW = 0.4e-9
CODE_SLOT = 1.4e-9           # one set of trim codes; edges are read in its last period
TABLE_CODES = (0, 16, 32, 48, 63)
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


def group_starts():
    """Start of every tap group, then the start of the idle window."""
    starts, time = [], SETTLE
    for windows in code_windows():
        starts.append(time)
        time += LOAD_SETTLE + MID_WINDOW + CODE_SLOT * max(len(windows), 1)
    return starts + [time]


def idle_start():
    return group_starts()[-1]


def pause_time():
    return idle_start() + IDLE_SETTLE + FIGURE_PERIODS * PERIOD


def final_stop():
    return pause_time() + FINAL_SETTLE + FIGURE_PERIODS * PERIOD + 0.1e-9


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
# the tap delays, the delay at its code, the amplifier's transfer and the vernier. The composed reading
# holds the monitor's own faults only as far as these measured tables carry them. Small positive inputs
# that end at once in over-range, negative inputs that wrap in the vernier's coincidence detector, and any
# falling-edge path offset beyond mon_tap's own are left out.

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


def amplifier_input(tables, sel, pol, skew, duty, code):
    """Time difference at the amplifier's input, stop line less start line after the delay."""
    selection = selection_index(sel, pol)
    lines = interval(tables, sel, pol, skew, duty) + tables["stop_tap"][selection] - tables["start_tap"][selection]
    return lines - delay(tables, code)


def amplifier(tables, difference, chop, bypass):
    return interpolate(tables["amp_in"][bypass][chop], tables["amp_out"][bypass][chop], difference)


def vernier(tables, difference):
    """Count and over-range for a time difference at the vernier's input. The fast ring starts the lead after
    the start edge and the slow ring on the stop edge, and every slow period takes one from 127 until the fast
    ring catches up. Where mismatch leaves the fast ring no faster, it never catches up and the count runs
    down to 0."""
    behind = tables["lead"] - difference
    step = tables["slow_period"] - tables["fast_period"]
    if behind < 0:
        return 127, 1
    if step <= 0:
        return 0, 1
    count = 127 - int(np.floor(behind / step))
    if count < 0:
        return 0, 1
    return count, 0


def count(tables, sel, pol, chop, bypass, skew, duty, code):
    """Noise-free count and over-range of one conversion."""
    return vernier(tables, amplifier(tables, amplifier_input(tables, sel, pol, skew, duty, code), chop, bypass))


def nulled_readings(tables, skew, duty):
    """Noise-free readings at the amplifier's input with the delay left out, each less the mean of the
    rise-to-rise set: (rise-to-rise, rise-to-fall), four each. A selection that gives no reading still has
    its value here, composed with no tap delays."""
    raw = {(sel, pol): amplifier_input(tables, sel, pol, skew, duty, 0) + delay(tables, 0)
           for pol in (0, 1) for sel in range(4)}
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


def comb(start, stop):
    corners = np.arange(start, stop, COMB_PITCH)
    return [f"v_comb comb 0 {pwl([(0.0, 0.0)] + [(time, 0.001 * (index % 2)) for index, time in enumerate(corners)])}",
            "r_comb comb 0 1meg"]


def quad_deck(vdd, segments, controls):
    """The quad at its lane loads with div2 and tspc8 on ical and icalb and mon_tap on its four outputs.
    controls maps en, sel0, sel1, pol and arm to their levels [(time, 0 or 1)]."""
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
              "* monitor taps, with mon_ta's bias gates and mon_dly's inputs",
              "xtap i q ib qb en arm sel0 sel1 pol start stop vb vdd vss mon_tap",
              "cw_vb vb vss 20f", "cw_start start vss 13f", "cw_stop stop vss 13f"]
    for name in ("en", "sel0", "sel1", "pol", "arm"):
        lines += [f"v_{name} src_{name} 0 {pwl(steps(controls[name], vdd))}", f"r_{name} src_{name} {name} 1k"]
    lines += comb(SETTLE - 0.4e-9, final_stop())
    # A noiseless latch pair can rest at its balanced point, so ical and icalb start apart.
    lines += [".ic v(ical)={vdd} v(icalb)={vdd-0.45}",
              ".ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.45} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.45}"]
    return "\n".join(lines)


def quad_schedule():
    """Trim segments and monitor controls: mid codes while settling, each tap group's selection with its
    code windows, then the monitor idle at mid codes as the logic leaves it (disabled, selection 0)."""
    mid = {(trim, phase): MID for trim in TRIMS for phase in range(4)}
    segments = [(0.0, mid)]
    levels = {"en": [(0.0, 1)], "sel0": [], "sel1": [], "pol": [], "arm": [(0.0, 0)]}
    starts = group_starts()
    for group, ((sel, pol), windows) in enumerate(zip(SELECTIONS, code_windows())):
        start = starts[group]
        for name, value in (("sel0", sel & 1), ("sel1", sel >> 1), ("pol", pol)):
            levels[name].append((0.0 if group == 0 else start, value))
        levels["arm"] += [(start + ARM_DELAY, 1), (starts[group + 1] - 0.05e-9, 0)]
        segments.append((start, mid))
        for index, (trim, code) in enumerate(windows):
            segments.append((start + LOAD_SETTLE + MID_WINDOW + index * CODE_SLOT,
                             mid | {(trim, phase): code for phase in range(4)}))
    segments.append((idle_start(), mid))
    for name in ("en", "sel0", "sel1", "pol"):
        levels[name].append((idle_start(), 0))
    return segments, levels


# TABLES FOR THE LOGIC'S MONITOR MODEL
# tb/mon_sample.sv reads these numbers in this order, in ps, between two copies of FORMAT.
FORMAT = 7781


def table_numbers(tables, noise, seed):
    ps = 1e12
    numbers = [FORMAT, tables["period"] * ps]
    for selection in range(8):
        for phase in range(4):
            numbers += [tables["rise_mid"][selection][phase] * ps, tables["fall_mid"][selection][phase] * ps]
    for selection in range(8):
        numbers += [tables["answers"][selection], tables["start_tap"][selection] * ps,
                    tables["stop_tap"][selection] * ps]
    numbers += [len(TABLE_CODES)] + list(TABLE_CODES)
    for kind in ("skew_rise", "skew_fall", "duty_rise", "duty_fall"):
        for phase in range(4):
            if len(tables[kind][phase]) != len(TABLE_CODES):
                raise MeasureError(f"the {kind} table of phase {PHASES[phase]} has the wrong length")
            numbers += [value * ps for value in tables[kind][phase]]
    numbers += [len(FINE_CODES)] + list(FINE_CODES) + [value * ps for value in tables["delay_fine"]]
    numbers += [tables["delay_zero"] * ps, tables["delay_coarse"] * ps, tables["delay_scale"]]
    for bypass in (0, 1):
        for chop in (0, 1):
            points_in, points_out = tables["amp_in"][bypass][chop], tables["amp_out"][bypass][chop]
            if len(points_in) != len(points_out) or len(points_in) < 2:
                raise MeasureError("an amplifier table needs matching inputs and outputs")
            numbers += [len(points_in)] + [value * ps for value in points_in] + [value * ps for value in points_out]
    numbers += [tables["slow_period"] * ps, tables["fast_period"] * ps, tables["lead"] * ps, noise * ps, seed, FORMAT]
    if not all(np.isfinite(numbers)):
        raise MeasureError("a table holds a value that is not finite")
    return numbers


def write_tables(path, tables, noise, seed):
    Path(path).write_text("\n".join(f"{value:.6f}" if isinstance(value, float) else str(value)
                                    for value in table_numbers(tables, noise, seed)) + "\n")


# MONITOR PARTS
# mon_dly and mon_ta in one transient, each in slots of its own, and mon_vro's rings in a second. The
# inputs fall before arm, and arm stays low 0.4 ns, so mon_ta's second stage precharges fully.
PART_SLOT = 2.0e-9
PART_ARM = 0.1e-9            # arm rises
PART_EDGE = 0.25e-9          # the first input edge
PART_RELEASE = 1.5e-9        # inputs fall
PART_DISARM = 1.7e-9         # arm falls, after the inputs have fallen at mon_ta
PART_STEP = 5e-12
AMPLIFIED_POINTS = (-40e-12, -15e-12, -5e-12, -1.5e-12, 1.5e-12, 5e-12, 15e-12, 40e-12)
BYPASS_POINTS = (-12e-12, 12e-12)
FINE_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DELAY_CODES = FINE_CODES + (64, 127)
DELAY_GAP = 100e-12          # stop after start at the delay's inputs
RING_START = 0.3e-9
RING_STOP = 3.0e-9
RING_EDGES = 5               # falling edges of each ring that a period needs


def amplifier_slots():
    """(input difference, chop, bypass) of each mon_ta slot."""
    slots = [(difference, chop, 0) for chop in (0, 1) for difference in AMPLIFIED_POINTS]
    return slots + [(difference, chop, 1) for chop in (0, 1) for difference in BYPASS_POINTS]


def driver(name, source_points):
    """A PWL edge through 1 kOhm and two inverters, as the stage before drives this input."""
    return [f"v_{name} src_{name} 0 {pwl(source_points)}", f"r_{name} src_{name} in_{name} 1k",
            f"xn_{name}a mid_{name} in_{name} vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
            f"xp_{name}a mid_{name} in_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xn_{name}b {name} mid_{name} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xp_{name}b {name} mid_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"cw_{name} {name} vss 10f"]


def pulses(edges, vdd):
    """PWL points of a signal that rises at each slot's given time and falls at the slot's release."""
    points = [(0.0, 0.0)]
    for slot, offset in enumerate(edges):
        start = slot * PART_SLOT
        if offset is not None:
            points += [(start + offset, 0.0), (start + offset + 30e-12, vdd),
                       (start + PART_RELEASE, vdd), (start + PART_RELEASE + 30e-12, 0.0)]
    return points


def slot_levels(values, vdd):
    return steps([(slot * PART_SLOT, value) for slot, value in enumerate(values)], vdd)


def parts_deck(vdd):
    """mon_dly stepping through DELAY_CODES and mon_ta through amplifier_slots(), with mon_tap's bias."""
    amplifier_cases = amplifier_slots()
    slots = max(len(amplifier_cases), len(DELAY_CODES))
    centre = PART_EDGE + 40e-12
    lines = ["v_vdd vdd 0 {vdd}", "v_vss vss 0 0",
             "* mon_tap's bias, enabled, with its comparator tails' gates",
             "xbias_on bias_hi vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xr_bias bias_hi vb vss sky130_fd_pr__res_high_po_0p35 l=5",
             "xbias_diode vb vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xtail_x vss vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=4.64 as=9.28 pd=34.32 ps=68.64",
             "xtail_y vss vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=4.64 as=9.28 pd=34.32 ps=68.64"]
    # delay: start and stop lines DELAY_GAP apart, code per slot
    lines += driver("line_start", pulses([PART_EDGE if slot < len(DELAY_CODES) else None for slot in range(slots)], vdd))
    lines += driver("line_stop", pulses([PART_EDGE + DELAY_GAP if slot < len(DELAY_CODES) else None
                                         for slot in range(slots)], vdd))
    for bit in range(7):
        codes = [DELAY_CODES[slot] >> bit & 1 if slot < len(DELAY_CODES) else 0 for slot in range(slots)]
        lines += [f"v_code{bit} src_code{bit} 0 {pwl(slot_levels(codes, vdd))}", f"r_code{bit} src_code{bit} code{bit} 1k"]
    codes = " ".join(f"code{bit}" for bit in range(7))
    lines += [f"xdly line_start line_stop {codes} late_start late_stop vdd vss mon_dly",
              "* mon_ta's input switches and gates",
              "cw_late_start late_start vss 10f", "cw_late_stop late_stop vss 10f"]
    for name in ("late_start", "late_stop"):
        lines += [f"xn_load_{name} vss {name} vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"xp_load_{name} vdd {name} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"]
    # amplifier: input difference, chop and bypass per slot
    padded = amplifier_cases + [(0.0, 0, 0)] * (slots - len(amplifier_cases))
    lines += driver("amp_in1", pulses([centre - difference / 2 for difference, *_ in padded], vdd))
    lines += driver("amp_in2", pulses([centre + difference / 2 for difference, *_ in padded], vdd))
    lines += [f"v_chop src_chop 0 {pwl(slot_levels([chop for _, chop, _ in padded], vdd))}", "r_chop src_chop chop 1k",
              f"v_bypass src_bypass 0 {pwl(slot_levels([bypass for *_, bypass in padded], vdd))}",
              "r_bypass src_bypass bypass 1k"]
    arm = [(0.0, 0.0)]
    for slot in range(slots):
        start = slot * PART_SLOT
        arm += [(start + PART_ARM, 0.0), (start + PART_ARM + 20e-12, vdd), (start + PART_DISARM, vdd),
                (start + PART_DISARM + 20e-12, 0.0)]
    lines += [f"v_arm src_arm 0 {pwl(arm)}", "r_arm src_arm arm 1k",
              "xta amp_in1 amp_in2 arm chop bypass vb amp_out1 amp_out2 vdd vss mon_ta",
              "* mon_vro's first inverters"]
    for name in ("amp_out1", "amp_out2"):
        lines += [f"xn_load_{name} load_{name} {name} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xp_load_{name} load_{name} {name} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    return "\n".join(lines), slots * PART_SLOT


def ring_deck(vdd):
    """mon_vro with both inputs rising together and held, so both rings run."""
    edge = [(0.0, 0.0), (RING_START, 0.0), (RING_START + 30e-12, vdd)]
    counts = " ".join(f"count{bit}" for bit in range(7))
    # reset sets every flop at the operating point and ends before the inputs rise
    lines = ["v_vdd vdd 0 {vdd}", "v_vss vss 0 0", "v_chop chop 0 0",
             f"v_rst src_rst 0 {pwl([(0.0, vdd), (RING_START / 2, vdd), (RING_START / 2 + 20e-12, 0.0)])}",
             "r_rst src_rst rst 1k"]
    lines += driver("ring_start", edge) + driver("ring_stop", edge)
    lines += [f"xvro ring_start ring_stop rst chop {counts} over done slow_div fast_div vdd vss mon_vro"]
    lines += [f"c_logic_{net} {net} vss 2f" for net in counts.split() + ["over", "done", "slow_div", "fast_div"]]
    return "\n".join(lines)


def part_edges(waves, vector, vdd, kind="rise"):
    return crossings(waves["time"], waves[vector], vdd / 2, kind)


def slot_edge(edges, slot, label):
    start = slot * PART_SLOT
    found = edges[(edges >= start) & (edges < start + PART_SLOT)]
    if len(found) != 1:
        raise MeasureError(f"{label}: {len(found)} edges in slot {slot}, not one")
    return float(found[0])


def delay_table(waves, vdd):
    """Differential delay of mon_dly (start path less stop path): at code 0, against the fine code through
    FINE_CODES, and with the coarse bit, which adds its own step and scales the fine part."""
    edges = {name: part_edges(waves, f"v({name})", vdd) for name in ("line_start", "line_stop", "late_start", "late_stop")}
    measured = {}
    for slot, code in enumerate(DELAY_CODES):
        times = {name: slot_edge(found, slot, f"mon_dly {name} at code {code}") for name, found in edges.items()}
        measured[code] = (times["late_start"] - times["line_start"]) - (times["late_stop"] - times["line_stop"])
    fine = [measured[code] - measured[0] for code in FINE_CODES]
    if np.any(np.diff(fine) <= 0):
        raise MeasureError("the delay does not grow with its fine code")
    return {"delay_zero": measured[0], "delay_fine": fine, "delay_coarse": measured[64] - measured[0],
            "delay_scale": (measured[127] - measured[64]) / (measured[63] - measured[0])}


def amplifier_table(waves, vdd):
    """Output difference against input difference, each sorted by input, for bypass 0 and 1 and chop 0 and 1."""
    edges = {name: part_edges(waves, f"v({name})", vdd) for name in ("amp_in1", "amp_in2", "amp_out1", "amp_out2")}
    points = {(bypass, chop): [] for bypass in (0, 1) for chop in (0, 1)}
    for slot, (_, chop, bypass) in enumerate(amplifier_slots()):
        times = {name: slot_edge(found, slot, f"mon_ta {name}") for name, found in edges.items()}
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


def ring_table(waves, vdd):
    """Slow and fast ring periods from their falling edges after the inputs rise, and the lead: the fast
    ring's first edge after the start input less the slow ring's first edge after the stop input."""
    start = float(part_edges(waves, "v(ring_start)", vdd)[0])
    stop = float(part_edges(waves, "v(ring_stop)", vdd)[0])
    slow = part_edges(waves, "v(xvro.slow0)", vdd, "fall")
    fast = part_edges(waves, "v(xvro.fast0)", vdd, "fall")
    slow, fast = slow[slow > stop], fast[fast > start]
    if len(slow) < RING_EDGES or len(fast) < RING_EDGES:
        raise MeasureError(f"the rings gave {len(slow)} slow and {len(fast)} fast edges, not {RING_EDGES} each")
    slow_period = (slow[-1] - slow[0]) / (len(slow) - 1)
    fast_period = (fast[-1] - fast[0]) / (len(fast) - 1)
    return {"slow_period": slow_period, "fast_period": fast_period,
            "lead": (fast[0] - start) - (slow[0] - stop)}


# QUAD RUN MEASUREMENTS
QUAD_PROBES = ("v(i)", "v(q)", "v(ib)", "v(qb)", "v(start)", "v(stop)")
TAP_SHORTEST = 150e-12       # phase edge to line; with the longest a period later, the pairing is unique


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
        edge. None where a line never rose, so that the monitor gives no reading at this selection."""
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
        paired = len(following_edges) > 0 and following_edges[0] == stop_edge
        return start_delay, stop_delay, paired


def quad_tables(edges):
    """Mid-code edges and tap delays of every selection, and each phase's edge shifts against its skew and
    duty codes, from the table part of the quad run."""
    starts = group_starts()
    anchor = None
    tables = {"period": PERIOD, "rise_mid": [None] * 8, "fall_mid": [None] * 8, "start_tap": [None] * 8,
              "stop_tap": [None] * 8, "answers": [None] * 8, "mispaired": 0}
    shifts = {(trim, kind): [[None] * len(TABLE_CODES) for _ in range(4)] for trim in TRIMS for kind in ("rise", "fall")}
    for group, ((sel, pol), windows) in enumerate(zip(SELECTIONS, code_windows())):
        start = starts[group]
        mid_rise, mid_fall = edges.window(start + LOAD_SETTLE, anchor)
        anchor = mid_rise[0] if anchor is None else anchor
        selection = selection_index(sel, pol)
        tables["rise_mid"][selection], tables["fall_mid"][selection] = mid_rise, mid_fall
        tap = edges.tap(sel, pol, start + ARM_DELAY, starts[group + 1])
        tables["answers"][selection] = int(tap is not None)
        start_delay, stop_delay, paired = tap or (0.0, 0.0, True)
        tables["start_tap"][selection], tables["stop_tap"][selection] = start_delay, stop_delay
        tables["mispaired"] += int(not paired)
        for index, (trim, code) in enumerate(windows):
            window = start + LOAD_SETTLE + MID_WINDOW + (index + 1) * CODE_SLOT - PERIOD
            try:
                rise, fall = edges.window(window, anchor)
            except MeasureError as problem:
                raise MeasureError(f"with every {trim} code at {code}, {problem}") from None
            column = TABLE_CODES.index(code)
            for phase in range(4):
                shifts[(trim, "rise")][phase][column] = rise[phase] - mid_rise[phase]
                shifts[(trim, "fall")][phase][column] = fall[phase] - mid_fall[phase]
    for (trim, kind), table in shifts.items():
        for row in table:
            row[TABLE_CODES.index(MID)] = 0.0
            if any(value is None for value in row):
                raise MeasureError(f"the {trim} table of the {kind} edges misses a code")
        tables[f"{trim}_{kind}"] = table
    return tables


# SIMULATIONS

class Interactive:
    """ngspice reading commands from a pipe, so that one transient can pause for the calibration and resume."""

    def __init__(self, folder, deck):
        self.folder, self.marks = folder, 0
        self.log = open(folder / "quad.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def send(self, *commands):
        self.marks += 1
        mark = f"quad_bench_mark_{self.marks}"
        self.process.stdin.write("\n".join(commands + (f"echo {mark}",)) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip().endswith(mark) and not line.lstrip().startswith("ngspice"):
                break
            text.append(line)
        else:
            raise SimulationError("ngspice ended in the quad run; see quad.log")
        self.log.flush()
        found = FAILURE.search("".join(text))
        if found:
            raise SimulationError(f"the quad run failed ({found.group(0).strip()}); see quad.log")
        return "".join(text)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()
        return self.process.returncode


def quad_run_deck(corner):
    segments, levels = quad_schedule()
    lines = ["* quad", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             quad_deck(corner.vdd, segments, levels), ".options method=trap klu", ".end"]
    (corner.folder / "quad.sp").write_text("\n".join(lines) + "\n")
    return "quad.sp"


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


def calibrate(folder, tables, seed):
    work = folder / "verilator"
    work.mkdir(exist_ok=True)
    write_tables(work / "tables.txt", tables, NOISE_RMS, seed)
    # The model is small, so the C++ is compiled without optimisation to keep the build short.
    build = ["verilator", "--binary", "--timing", f"-I{ROOT / 'tb'}", "-Wno-fatal", "-Wno-lint", "-Wno-style",
             "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", "--top-module", "quad_cal_tb", "-Mdir",
             str(work / "obj"), "-o", "quad_cal_tb"] + [str(ROOT / name) for name in RTL_FILES]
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
        elif words[0] == "input" and len(words) == 4:
            inputs[(int(words[1]), int(words[2]))] = float(words[3]) * 1e-12
        elif words[0] in ("cycles", "cal_done", "cal_fail", "delay_code", "gain_bypass", "gain_amplified",
                          "ring_slow", "ring_fast", "ring_cycles", "timeouts") and len(words) == 2:
            result[words[0]] = int(words[1])
    wanted = ("skew", "duty", "saturated", "cal_done", "cal_fail", "delay_code", "gain_bypass", "gain_amplified",
              "ring_slow", "ring_fast", "ring_cycles", "timeouts")
    missing = [name for name in wanted if name not in result]
    if missing or len(inputs) != 8 or "end of calibration" not in text:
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

    # monitor parts
    body, stop = parts_deck(vdd)
    waves = corner.run("parts", body, ["v(line_start)", "v(line_stop)", "v(late_start)", "v(late_stop)",
                                        "v(amp_in1)", "v(amp_in2)", "v(amp_out1)", "v(amp_out2)"],
                       (1e-12, stop, PART_STEP))
    tables = delay_table(waves, vdd) | amplifier_table(waves, vdd)
    waves = corner.run("rings", ring_deck(vdd), ["v(ring_start)", "v(ring_stop)", "v(xvro.slow0)", "v(xvro.fast0)"],
                       (1e-12, RING_STOP, PART_STEP))
    tables |= ring_table(waves, vdd)

    # quad and taps at mid codes and through the table codes
    spice = Interactive(folder, quad_run_deck(corner))
    try:
        spice.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   f"stop when time > {pause_time():.6g}", f"tran 1e-12 {final_stop():.6g} 0 {COARSE_STEP:.6g}")
        (folder / "quad_table.txt").unlink(missing_ok=True)
        spice.send(f"wrdata quad_table.txt {' '.join(QUAD_PROBES)}")
        edges = QuadEdges(read_wrdata(folder / "quad_table.txt"), vdd)
        tables |= quad_tables(edges)
        spacing, duty, _ = edges.figures(idle_start() + IDLE_SETTLE)
        figures["spacing_before_ps"] = spacing * 1e12
        figures["duty_before_pct"] = duty
        figures["tap_mispaired"] = tables["mispaired"]

        # calibration
        result = calibrate(folder, tables, seed)
        for trim in TRIMS:
            for phase, name in enumerate(PHASES):
                figures[f"{trim}_{name}"] = result[trim][phase]
        for index, (trim, name) in enumerate((trim, name) for trim in TRIMS for name in PHASES):
            figures[f"saturated_{trim}_{name}"] = result["saturated"][index]
        for name in ("cal_done", "cal_fail", "delay_code", "timeouts"):
            figures[name] = result[name]
        if result["gain_bypass"]:
            figures["gain"] = result["gain_amplified"] / result["gain_bypass"]
        worst_difference = max(abs(value - amplifier_input(tables, k, fall, result["skew"], result["duty"],
                                                           result["delay_code"]))
                                for (k, fall), value in result["inputs"].items())
        if worst_difference > 0.01e-12:
            raise MeasureError(f"the Verilator model and the bench's composition differ by "
                               f"{worst_difference * 1e12:.3f} ps at the reached codes")

        # quad at the reached codes
        offsets = final_offsets(vdd, result["skew"], result["duty"])
        spice.send("delete all", *(f"alter {name} dc = {value:.6g}" for name, value in offsets.items()), "resume")
        (folder / "quad_final.txt").unlink(missing_ok=True)
        spice.send(f"wrdata quad_final.txt {' '.join(QUAD_PROBES)}")
        edges = QuadEdges(read_wrdata(folder / "quad_final.txt"), vdd)
    finally:
        code = spice.close()
    if code:
        raise SimulationError(f"ngspice exited with {code} in the quad run; see quad.log")
    start = pause_time() + FINAL_SETTLE
    spacing, duty, period = edges.figures(start)
    figures["spacing_error_ps"] = spacing * 1e12
    figures["duty_error_pct"] = duty

    # the model's readings against the final run's own errors
    rise, fall = edges.window(start)
    true_rr = spacing_errors(rise, period)
    true_rf = [(fall[k] - rise[(k + 1) % 4] - (period if k == 3 else 0.0)) - period / 4 for k in range(4)]
    read_rr, read_rf = nulled_readings(tables, result["skew"], result["duty"])
    answers = [tables["answers"][pol * 4 + sel] for pol in (0, 1) for sel in range(4)]
    figures["taps_silent"] = answers.count(0)
    if all(answers):
        figures["read_error_ps"] = worst(np.subtract(read_rr + read_rf, true_rr + true_rf)) * 1e12
    else:
        print("quad bench: no read_error_ps, since the monitor gave no reading at some selections", file=sys.stderr)
    monitor_figures(tables, figures)
    figures["readings"] = result["readings"]
    figures["readings_over"] = result["readings_over"]
    figures["conversions_over_at_codes"] = sum(
        count(tables, sel, pol, chop, 0, result["skew"], result["duty"], result["delay_code"])[1]
        for sel in range(4) for pol in (0, 1) for chop in (0, 1))


def monitor_figures(tables, figures):
    """The sample's monitor as the tables give it: amplifier gain and output offset at zero input, the
    spread of the taps' path offsets (stop line less start line) over each kind of reading, and the
    vernier's step and lead."""
    for chop in (0, 1):
        inputs, outputs = tables["amp_in"][0][chop], tables["amp_out"][0][chop]
        figures[f"amp_offset_chop{chop}_ps"] = interpolate(inputs, outputs, 0.0) * 1e12
        figures[f"amp_gain_chop{chop}"] = (interpolate(inputs, outputs, 5e-12) - interpolate(inputs, outputs, -5e-12)) / 10e-12
    for pol, kind in ((0, "rr"), (1, "rf")):
        offsets = [tables["stop_tap"][pol * 4 + sel] - tables["start_tap"][pol * 4 + sel] for sel in range(4)]
        figures[f"tap_spread_{kind}_ps"] = (max(offsets) - min(offsets)) * 1e12
    figures["vernier_step_ps"] = (tables["slow_period"] - tables["fast_period"]) * 1e12
    figures["vernier_lead_ps"] = tables["lead"] * 1e12
    figures["noise_rms_ps"] = NOISE_RMS * 1e12


def main():
    figures = {}
    corner = Corner()
    try:
        measure(corner, figures)
    finally:
        times = os.times()
        figures["cpu_s"] = times.children_user + times.children_system
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as problem:
        print(f"quad bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
