import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spice import SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402

FREQUENCY = 2.5e9
PERIOD = 1 / FREQUENCY
PHASES = ("i", "q", "ib", "qb")

# SCHEDULE
# Config n holds from FIRST + n * SEGMENT and starts on phase n mod 4, so its start edge always comes
# START_AFTER into its segment and its stop edge 100 ps later. The selection decode takes up to 250 ps and
# the paths settle within 500 ps more, so the timed edges come after both, and their lines have crossed
# before the next change. Config 0 also runs from time zero, which gives the settled delays that place
# every later output.
FIRST = 2.45e-9
SEGMENT = 1.3e-9
START_AFTER = 750e-12
LANE_LAG = (-50e-12, 300e-12)  # a lane's crossing after its sine's, with the converter stage at 200 fF
SETTLED = (1.5e-9, 2.4e-9)   # after start-up
EN_LOW_SETTLE = 1.2e-9       # after en falls, before the lanes are timed
EN_LOW_SPAN = 0.8e-9
CHOP_GAP = 2 * PERIOD         # before the chop changes, since the restoring inversion flips edges in flight
MAX_STEP = 4e-12

# The path from a phase to a comparator output takes 250 to 470 ps over the corners, so an output is
# paired with the edge 120 to 520 ps before it. Later outputs must land within PAIR_WINDOW of the settled
# delay, which keeps out the edges that a selection change makes on the lines.
DELAY_RANGE = (120e-12, 520e-12)
PAIR_WINDOW = 150e-12
LINE_LOAD = 10e-15           # wire to mon_dly and its input


def roles(sel, pol):
    """Start phase, stop phase and the stop edge's direction for a selection."""
    if sel not in range(4) or pol not in (0, 1):
        raise MeasureError(f"no selection sel={sel} pol={pol}")
    start = PHASES[(sel + pol) % 4]
    stop = PHASES[(sel + 1 - pol) % 4]
    return start, stop, "fall" if pol else "rise"


def begin(number):
    """Start of config number's segment."""
    return FIRST + number * SEGMENT + (CHOP_GAP if number >= 8 else 0.0)


def configs():
    """(sel, pol, chop) for every segment, in schedule order."""
    order = []
    for number in range(16):
        chop, pol, start = number // 8, (number // 4) % 2, number % 4
        order.append(((start - pol) % 4, pol, chop))
    return order


def settled_delay(edges, outputs, span):
    """Mean delay from the edges inside span to the first output of each that lies within DELAY_RANGE."""
    edges, outputs = np.asarray(edges, float), np.asarray(outputs, float)
    found = []
    for edge in edges[(edges >= span[0]) & (edges < span[1])]:
        taken = outputs[(outputs >= edge + DELAY_RANGE[0]) & (outputs < edge + DELAY_RANGE[1])]
        if len(taken) != 1:
            raise MeasureError(f"{len(taken)} outputs within the delay range of the edge at {edge * 1e9:.3f} ns")
        found.append(taken[0] - edge)
    if not found:
        raise MeasureError("no settled edge to time")
    return float(np.mean(found))


def paired_delay(edge, outputs, expected):
    """Delay from edge to the one output that lies within PAIR_WINDOW of the expected delay."""
    outputs = np.asarray(outputs, float)
    taken = outputs[np.abs(outputs - edge - expected) < PAIR_WINDOW]
    if len(taken) != 1:
        raise MeasureError(f"{len(taken)} outputs near {expected * 1e12:.0f} ps after the edge at {edge * 1e9:.3f} ns")
    return float(taken[0] - edge)


def edge_in(edges, first, last):
    edges = np.asarray(edges, float)
    inside = edges[(edges >= first) & (edges < last)]
    if len(inside) != 1:
        raise MeasureError(f"{len(inside)} edges between {first * 1e9:.3f} and {last * 1e9:.3f} ns, not one")
    return float(inside[0])


def worst_from_mean(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values - values.mean())))


def table_rows(start, stop_rise, stop_fall):
    """Figures from per-phase delays, each a dict phase -> (chop 0, chop 1) in seconds."""
    for series in (start, stop_rise, stop_fall):
        if set(series) != set(PHASES) or any(len(series[phase]) != 2 for phase in PHASES):
            raise MeasureError("a delay table needs both chop states of all four phases")
    averaged = [[np.mean(series[phase]) for phase in PHASES] for series in (start, stop_rise, stop_fall)]
    per_chop = [[series[phase][chop] for phase in PHASES] for series in (start, stop_rise, stop_fall) for chop in (0, 1)]
    difference = [np.mean(stop_rise[phase]) - np.mean(stop_fall[phase]) for phase in PHASES]
    return {
        "phase_specific_ps": max(worst_from_mean(row) for row in averaged) * 1e12,
        "phase_specific_chop_ps": max(worst_from_mean(row) for row in per_chop) * 1e12,
        "rise_fall_spread_ps": worst_from_mean(difference) * 1e12,
        "rise_fall_common_ps": abs(float(np.mean(difference))) * 1e12,
    }


def rise_time(t, lane, first, last, vdd):
    """Mean 20 to 80 % rise time of the lane's edges that start in [first, last)."""
    low, high = crossings(t, lane, 0.2 * vdd, "rise"), crossings(t, lane, 0.8 * vdd, "rise")
    times = []
    for start in low[(low >= first) & (low < last)]:
        later = high[high > start]
        if len(later):
            times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no rising edge of the lane between {first * 1e9:.2f} and {last * 1e9:.2f} ns")
    return float(np.mean(times))


def lane_delays(t, lane, phase_number, first, last, vdd):
    """Mean rising and falling delay of a lane from its sine's zero crossings, over edges in [first, last)."""
    result = []
    for edge, offset in (("rise", 0.0), ("fall", PERIOD / 2)):
        times = crossings(t, lane, vdd / 2, edge)
        times = times[(times >= first) & (times < last)]
        if len(times) == 0:
            raise MeasureError(f"no {edge} edge of the lane between {first * 1e9:.2f} and {last * 1e9:.2f} ns")
        source = phase_number * PERIOD / 4 + offset
        result.append(float(np.mean((times - source) % PERIOD)))
    return result


# DECK

def deck(vdd):
    lines = [".subckt front_lane in out vdd vss",
             "* the converter's last two stages (quad_conv xmn5 to xmp6)",
             "xn5 g in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "xp5 g in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16",
             "xn6 out g vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74",
             "xp6 out g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9",
             "cw_g g vss 2f",
             ".ends front_lane",
             f"v_vdd vdd 0 {vdd:.6g}",
             f"v_drv vdrv 0 {vdd:.6g}"]
    for number, phase in enumerate(PHASES):
        lines += [f"v_{phase} {phase}_sine 0 sin({vdd / 2:.6g} {vdd / 2:.6g} {FREQUENCY:g} 0 0 {-90 * number})",
                  f"r_{phase} {phase}_sine {phase}_in 50",
                  f"x_{phase} {phase}_in {phase} vdrv 0 front_lane",
                  f"c_lane_{phase} {phase} 0 200f"]

    en_fall = begin(16)
    lines += [f"v_en en_src 0 pwl(0 {vdd:.6g} {en_fall:.6e} {vdd:.6g} {en_fall + 20e-12:.6e} 0)",
              "r_en en_src en 1k",
              "v_arm arm_src 0 0", "r_arm arm_src arm 1k"]
    levels = {name: [] for name in ("sel0", "sel1", "pol", "chop")}
    for number, (sel, pol, chop) in enumerate(configs()):
        time = begin(number) if number else 0.0
        for name, bit in (("sel0", sel & 1), ("sel1", sel >> 1), ("pol", pol), ("chop", chop)):
            points = levels[name]
            value = vdd * bit
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points += [(time, points[-1][1]), (time + 20e-12, value)]
    for name, points in levels.items():
        text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines += [f"v_{name} {name}_src 0 pwl({text})", f"r_{name} {name}_src {name} 1k"]
    lines += ["xtap i q ib qb en arm sel0 sel1 pol chop start stop vdd 0 mon_tap",
              f"c_start start 0 {LINE_LOAD:g}",
              f"c_stop stop 0 {LINE_LOAD:g}"]
    return "\n".join(lines)


def stop_time():
    return begin(16) + EN_LOW_SETTLE + EN_LOW_SPAN


def extract(waves, vdd):
    """Delay tables and lane figures from the transient."""
    t = waves["time"]
    if t[-1] < stop_time() * 0.999:
        raise SimulationError(f"the transient ended at {t[-1] * 1e9:.2f} ns, not {stop_time() * 1e9:.2f} ns")
    half = vdd / 2
    rises = {phase: crossings(t, waves[f"v({phase})"], half, "rise") for phase in PHASES}
    falls = {phase: crossings(t, waves[f"v({phase})"], half, "fall") for phase in PHASES}
    outputs = {line: crossings(t, waves[f"v(xtap.{line}_edge)"], half, "rise") for line in ("start", "stop")}

    sel, pol, _ = configs()[0]
    start, stop, direction = roles(sel, pol)
    settled = {"start": settled_delay(rises[start], outputs["start"], SETTLED),
               "stop": settled_delay(rises[stop] if direction == "rise" else falls[stop], outputs["stop"], SETTLED)}

    tables = {name: {phase: [None, None] for phase in PHASES} for name in ("start", "stop_rise", "stop_fall")}
    lanes_high = {phase: [] for phase in PHASES}
    for number, (sel, pol, chop) in enumerate(configs()):
        start_time = begin(number)
        start, stop, direction = roles(sel, pol)
        edge = edge_in(rises[start], start_time + START_AFTER + LANE_LAG[0], start_time + START_AFTER + LANE_LAG[1])
        delay = paired_delay(edge, outputs["start"], settled["start"])
        if tables["start"][start][chop] is None:
            tables["start"][start][chop] = delay
        else:
            tables["start"][start][chop] = (tables["start"][start][chop] + delay) / 2
        stop_edges = rises[stop] if direction == "rise" else falls[stop]
        edge = edge_in(stop_edges, start_time + START_AFTER + 100e-12 + LANE_LAG[0],
                       start_time + START_AFTER + 100e-12 + LANE_LAG[1])
        tables["stop_rise" if direction == "rise" else "stop_fall"][stop][chop] = \
            paired_delay(edge, outputs["stop"], settled["stop"])
        for number_phase, phase in enumerate(PHASES):
            lanes_high[phase].append(lane_delays(t, waves[f"v({phase})"], number_phase, start_time + 50e-12,
                                                 start_time + 50e-12 + PERIOD, vdd))
    for name, table in tables.items():
        for phase, pair in table.items():
            if None in pair:
                raise MeasureError(f"{name} delay of {phase} missing in a chop state")

    figures = table_rows(tables["start"], tables["stop_rise"], tables["stop_fall"])

    low_begin = begin(16) + EN_LOW_SETTLE
    change, select = [], []
    for number, phase in enumerate(PHASES):
        high = np.array(lanes_high[phase])
        low = np.array(lane_delays(t, waves[f"v({phase})"], number, low_begin, low_begin + EN_LOW_SPAN, vdd))
        change.append(high.mean(axis=0) - low)
        select.append(float(np.max(high.max(axis=0) - high.min(axis=0))))
    change = np.array(change)
    figures["load_change_ps"] = max(worst_from_mean(change[:, edge]) for edge in (0, 1)) * 1e12
    figures["lane_select_ps"] = max(select) * 1e12
    figures["lane_change_mean_ps"] = float(change.mean()) * 1e12
    figures["lane_rise_ps"] = rise_time(t, waves["v(i)"], low_begin, low_begin + EN_LOW_SPAN, vdd) * 1e12
    for name, table in tables.items():
        figures[f"{name}_delay_ps"] = float(np.mean([table[phase] for phase in PHASES])) * 1e12
    return figures


def measure(corner):
    vdd = corner.vdd
    probes = [f"v({phase})" for phase in PHASES] + ["v(xtap.start_edge)", "v(xtap.stop_edge)"]
    control = [f"tran 1e-12 {stop_time():.6g} 0 {MAX_STEP:g}", f"wrdata front.txt {' '.join(probes)}"]
    waves, _ = corner.script("front", deck(vdd), control, output="front.txt")
    return extract(waves, vdd)
