import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spice import SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402


# SLOTS
# Every conversion has a slot of its own: arm rises, the lines rise and fall again, and arm falls about
# when they reach mon_ta low, then stays low for the precharge. The next slot's controls change just after
# arm falls.

class Timing(NamedTuple):
    slot: float
    arm_rise: float
    line_edge: float             # start line rises
    line_fall: float
    arm_fall: float


# The lines reach mon_ta high about 0.3 ns longer than the slowest output of the corner needs (1.54, 1.08
# and 0.74 ns after the start line at ss, tt and ff), and arm stays low 0.75, 0.6 and 0.5 ns.
TIMING = {"ss": Timing(2.7e-9, 0.1e-9, 0.2e-9, 1.7e-9, 2.05e-9),
          "tt": Timing(2.15e-9, 0.1e-9, 0.2e-9, 1.3e-9, 1.65e-9),
          "ff": Timing(1.75e-9, 0.1e-9, 0.2e-9, 1.0e-9, 1.35e-9)}
SLOW = TIMING["ss"]
EDGE = 30e-12                # source edges ahead of the comparator model
STEP = 5e-12                 # largest time step; 10 ps moves the output differences by up to 2 ps

DELAY_GAP = 100e-12          # stop after start, so that the lines meet near mon_dly's centre code
GAIN_POINTS = (-25e-12, -15e-12, -5e-12, 5e-12, 15e-12, 25e-12)
BYPASS_POINTS = (-25e-12, 25e-12)
TRIM_MIDDLE = 32
TRIM_BITS = 6
TRIM_TOP = 2 ** TRIM_BITS - 1
NULL_SLOTS = 24              # slots the null transient is built for; a sample that needs more fails

# mon_dly's codes ride on conversions that need some code: 31 and 32 on the offset pair at code 32 (alike in
# both chop states), 64 and 127 on the trim's ends, 0 and 63 on the bypass points.
PAIR_CODES = (31, 32)
END_CODES = (64, 127)
BYPASS_CODES = (0, 63)
DELAY_CODES = PAIR_CODES + END_CODES + BYPASS_CODES

# A quarter interval, and the path offsets that the delay must cover either side of it: the front end's
# start-against-stop path difference at 3 sigma (comparators, multiplexers and crossing switches) and the
# amplifier's residue after the null.
QUARTER = 100e-12
PATH_OFFSET = 20e-12

IDLE_LINES = (0, 1)          # lines low, then high, with en and arm low

INPUTS = ("start", "stop")
PINS = ("late_start", "late_stop", "out1", "out2")


# SOURCES

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def arm_wave(slots, vdd, timing=SLOW):
    points = [(0.0, 0.0)]
    for slot in range(slots):
        start = slot * timing.slot
        points += [(start + timing.arm_rise, 0.0), (start + timing.arm_rise + EDGE, vdd),
                   (start + timing.arm_fall, vdd), (start + timing.arm_fall + EDGE, 0.0)]
    return points


def line_wave(offsets, vdd, timing=SLOW):
    """A line that rises offsets[k] after line_edge in slot k and falls at line_fall."""
    points = [(0.0, 0.0)]
    for slot, offset in enumerate(offsets):
        rise = slot * timing.slot + timing.line_edge + offset
        fall = slot * timing.slot + timing.line_fall
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def level_alters(vdd, chop=None, code=None, trim=None):
    """alter lines that set chop, the delay code and the trim code as DC levels."""
    found = [] if chop is None else [f"alter v_chop dc = {vdd * chop:.4g}"]
    if code is not None:
        found += [f"alter v_code{bit} dc = {vdd * (code >> bit & 1):.4g}" for bit in range(7)]
    if trim is not None:
        found += [f"alter v_trim{bit} dc = {vdd * (trim >> bit & 1):.4g}" for bit in range(TRIM_BITS)]
    return found


def vector_alter(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + " ]"


def final_sources(vdd, offsets, bypass, timing=SLOW):
    """alter lines for the second transient: the stop line offsets[k] after the start line in slot k, and
    bypass high from the start of slot bypass on."""
    begin = control_time(bypass, timing)
    levels = [(0.0, 0.0), (begin, 0.0), (begin + EDGE, vdd)]
    return [vector_alter("v_stop", line_wave(offsets, vdd, timing)),
            vector_alter("v_start", line_wave([0.0] * len(offsets), vdd, timing)),
            vector_alter("v_arm", arm_wave(len(offsets), vdd, timing)), vector_alter("v_bypass", levels)]


def circuit(vdd):
    """mon_dly and mon_ta as joined in the IP, fed like mon_tap's comparators and loaded like mon_vro."""
    lines = [f"v_vdd vdd 0 {vdd}", "v_vss vss 0 0", "v_dut vdd_dut vdd 0", "r_en src_en en 1k"]

    # logic drivers
    controls = ["arm", "chop", "zero", "bypass"] + [f"code{bit}" for bit in range(7)]
    controls += [f"trim{bit}" for bit in range(TRIM_BITS)]
    lines += [f"r_{name} src_{name} {name} 1k" for name in controls]

    # comparator outputs: a restoring inverter of 2/4 um behind a 1/2 um one
    for name in INPUTS:
        lines += [f"r_{name} src_{name} drive_{name} 1k",
                  f"xd1n_{name} mid_{name} drive_{name} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"xd1p_{name} mid_{name} drive_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xd2n_{name} {name} mid_{name} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xd2p_{name} {name} mid_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
                  f"cw_{name} {name} vss 10f"]

    codes = " ".join(f"code{bit}" for bit in range(7))
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    lines += [f"xdly start stop {codes} late_start late_stop vdd_dut vss mon_dly",
              "cw_late_start late_start vss 10f", "cw_late_stop late_stop vss 10f",
              f"xta late_start late_stop en arm chop bypass zero {trims} out1 out2 vdd_dut vss mon_ta"]

    # Arbiter inputs: a 2/4 um gate and 5 fF of wire each. The whole mon_vro in their place took 97 CPU s a
    # sample instead of 14 at tt.
    for name in ("out1", "out2"):
        lines += [f"xload_{name}n arb_{name} {name} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xload_{name}p arb_{name} {name} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
                  f"cw_{name} {name} vss 5f", f"c_arb_{name} arb_{name} vss 2f"]
    return lines


# EDGES

def slot_edges(time, wave, level, slots, label, slot_length=SLOW.slot):
    """The one rising crossing of each slot, in slot order."""
    found = crossings(time, wave, level, "rise")
    edges = []
    for slot in range(slots):
        inside = found[(found >= slot * slot_length) & (found < (slot + 1) * slot_length)]
        if len(inside) != 1:
            raise MeasureError(f"{label}: {len(inside)} rising edges in slot {slot}, not one")
        edges.append(float(inside[0]))
    return np.array(edges)


def pin_edges(waves, slots, vdd, slot_length=SLOW.slot):
    edges = {}
    for name in INPUTS + PINS:
        vector = f"v({name})"
        if vector not in waves:
            raise MeasureError(f"the run wrote no {vector}")
        edges[name] = slot_edges(waves["time"], waves[vector], vdd / 2, slots, name, slot_length)
    return edges


# FIGURES

def delay_figures(codes, start_in, stop_in, start_out, stop_out, quarter=QUARTER, offset=PATH_OFFSET):
    """mon_dly's differential delay (start path less stop path) per code: its mean fine step, its whole
    range with the coarse bit, and whether that range covers a quarter interval plus the path offsets."""
    delay = {}
    for code, a, b, c, d in zip(codes, start_in, stop_in, start_out, stop_out):
        value = (c - a) - (d - b)
        if code in delay and abs(delay[code] - value) > 0.5e-12:
            raise MeasureError(f"mon_dly gave {delay[code] * 1e12:.2f} and {value * 1e12:.2f} ps at code {code}")
        delay[code] = value
    for needed in (0, 63, 127):
        if needed not in delay:
            raise MeasureError(f"mon_dly was not run at code {needed}")
    fine = [delay[code] for code in sorted(delay) if code < 64]
    coarse = [delay[code] - delay[0] for code in sorted(delay) if code >= 64]
    if np.any(np.diff(fine) <= 0) or min(coarse, default=0) <= 0:
        raise MeasureError("mon_dly's delay does not grow with its fine code and its coarse bit")
    if delay[64] > delay[63] + (delay[63] - delay[0]) / 63:
        raise MeasureError("the coarse bit leaves a gap beyond the fine code's range")
    step = (delay[63] - delay[0]) / 63
    whole = delay[127] - delay[0]
    covers = delay[0] <= quarter - offset and delay[127] >= quarter + offset
    return {"dly_zero_ps": delay[0] * 1e12, "dly_step_ps": step * 1e12, "dly_range_ps": whole * 1e12,
            "dly_covers": 1.0 if covers else 0.0}


def transfer(in1, in2, out1, out2, chop):
    """Input and output differences of slots: input in2 - in1 (chop 0) or in1 - in2 (chop 1), output
    out2 - out1."""
    sense = np.where(np.asarray(chop) == 1, -1.0, 1.0)
    return sense * (np.asarray(in2) - np.asarray(in1)), np.asarray(out2) - np.asarray(out1)


def chord(inputs, outputs):
    """Slope between the first and last of two or more points."""
    if len(inputs) < 2 or abs(inputs[-1] - inputs[0]) < 1e-12:
        raise MeasureError("a slope needs two distinct input differences")
    return float((outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0]))


def gain_figures(inputs, outputs):
    """Gain as the chord over the swept inputs, and the worst deviation of any segment's slope from it."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if len(inputs) < 3 or np.any(np.diff(inputs) < 1e-12):
        raise MeasureError("the gain needs three or more distinct input differences")
    gain = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    if not gain > 0:
        raise MeasureError(f"the amplifier's gain is {gain:.3g}, not positive")
    slopes = np.diff(outputs) / np.diff(inputs)
    return gain, float(np.max(np.abs(slopes / gain - 1)))


def latency(in1, in2, out1, out2):
    """Later input edge to later output edge, worst over the slots."""
    return float(np.max(np.maximum(out1, out2) - np.maximum(in1, in2)))


def offset_figures(middle, low, high, gain):
    """Input-referred offset at the middle code and the trim's reach to the side that nulls it. Each
    argument is the output difference (chop states averaged) at codes 32, 0 and 63."""
    down, up = (middle - low) / gain, (high - middle) / gain
    if not (down > 0 and up > 0):
        raise MeasureError(f"the trim moves the output by {down * 1e12:.2f} ps down and {up * 1e12:.2f} ps up "
                           "at its input, not both positive")
    offset = middle / gain
    reach = down if offset > 0 else up
    return offset, down, up, offset / reach


def idle_current(text):
    """The supply current of mon_dly and mon_ta printed by each operating point, in A (drawn current positive)."""
    found = re.findall(r"^i\(v_dut\)\s*=\s*(\S+)", text, re.M | re.I)
    if len(found) != len(IDLE_LINES):
        raise MeasureError(f"{len(found)} idle currents printed, not {len(IDLE_LINES)}")
    try:
        currents = [-float(value) for value in found]
    except ValueError:
        raise MeasureError("an idle current is not a number") from None
    if not np.all(np.isfinite(currents)):
        raise MeasureError("an idle current is not finite")
    return currents


# RUNS
# One ngspice process a sample. The null transient stops at each slot's start, so that the trim, the delay
# code and chop are set between conversions, and the null follows the output signs as they come. A second
# transient runs the gain sweep and bypass with the lines re-timed, and two operating points the leakage.

def control_time(slot, timing):
    """When the controls of a slot are set: just after arm has fallen in the slot before, so that the trim
    capacitors switched in are precharged with the ramps, as between readings."""
    return (slot - 1) * timing.slot + timing.arm_fall + EDGE + 20e-12


def session_deck(vdd, timing=SLOW):
    """The circuit with its sources for the null transient: zero high, the controls as DC levels set
    between slots, the lines DELAY_GAP apart in every slot."""
    lines = circuit(vdd) + [f"v_en src_en 0 {vdd}", f"v_arm src_arm 0 {pwl(arm_wave(NULL_SLOTS, vdd, timing))}",
                            f"v_start src_start 0 {pwl(line_wave([0.0] * NULL_SLOTS, vdd, timing))}",
                            f"v_stop src_stop 0 {pwl(line_wave([DELAY_GAP] * NULL_SLOTS, vdd, timing))}",
                            "v_chop src_chop 0 0", f"v_zero src_zero 0 {vdd}", "v_bypass src_bypass 0 pwl(0 0)"]
    lines += [f"v_code{bit} src_code{bit} 0 0" for bit in range(7)]
    lines += [f"v_trim{bit} src_trim{bit} 0 0" for bit in range(TRIM_BITS)]
    return "\n".join(lines)


class NullRun:
    """The null transient: each slot's controls set at its start, its pins read once it has ended."""

    def __init__(self, spice, vdd, timing=SLOW):
        self.spice, self.vdd, self.timing, self.slots, self.settings = spice, vdd, timing, 0, []

    def convert(self, chop, code, trim):
        """Queues one conversion with zero high; returns its slot number."""
        self.settings.append((chop, code, trim))
        return len(self.settings) - 1

    def run(self):
        """Runs the queued slots; returns the pin edges of every slot so far."""
        if len(self.settings) > NULL_SLOTS:
            raise MeasureError(f"the offset null needs more than {NULL_SLOTS} slots")
        for number in range(self.slots, len(self.settings)):
            commands = ["delete all"] + level_alters(self.vdd, *self.settings[number])
            commands.append(f"stop when time > {control_time(number + 1, self.timing):.6g}")
            if number == 0:
                commands.append(f"tran {STEP / 2:.6g} {NULL_SLOTS * self.timing.slot:.6g} 0 {STEP:.6g}")
            else:
                commands.append("resume")
            self.spice.send(*commands)
        self.slots = len(self.settings)
        waves = self.spice.waves("amp_null.txt", [f"v({net})" for net in INPUTS + PINS])
        return pin_edges(waves, self.slots, self.vdd, self.timing.slot)


def estimated_delay(delays, code):
    """mon_dly's delay at any code, straight from the codes measured so far (31, 32, 64 and 127)."""
    step = (delays[127] - delays[64]) / 63
    if code < 64:
        return delays[31] + (code - 31) * step
    return delays[64] + (code - 64) * step


def centre_code(delays, gap=DELAY_GAP):
    """The delay code whose estimated delay is nearest gap."""
    return min(range(128), key=lambda code: abs(estimated_delay(delays, code) - gap))


def trim_guess(middle, low, high):
    """The code where the output difference, straight between code 32 and the end on its side, is last at or
    below zero. middle, low and high are the differences at codes 32, 0 and 63."""
    slope = (middle - low) / TRIM_MIDDLE if middle > 0 else (high - middle) / (TRIM_TOP - TRIM_MIDDLE)
    if not slope > 0:
        raise MeasureError("the trim does not move the output difference up with its code")
    return int(min(max(np.floor(TRIM_MIDDLE - middle / slope), 0), TRIM_TOP))


def bracket_search(difference, guess, top=TRIM_TOP, limit=8):
    """The code that successive approximation on the sign reaches on a monotonic trim: the highest code
    whose difference is at or below zero (0 when none is, top when all are), found by single steps from
    guess. Returns the code and every difference by code."""
    values = {}

    def value(code):
        if code not in values:
            if len(values) >= limit:
                raise MeasureError(f"the offset null did not settle in {limit} trials")
            values[code] = difference(code)
        return values[code]

    code = guess
    if value(code) <= 0:
        while code < top and value(code + 1) <= 0:
            code += 1
    else:
        while code > 0:
            code -= 1
            if value(code) <= 0:
                break
    return code, values


def idle(spice, vdd):
    """mon_dly and mon_ta with en low and arm low, the lines held low and then high: leakage only. Each
    PWL source sits at its level at time 0 (low) unless given a DC level here."""
    commands = ["delete all", "alter v_en dc = 0", "alter v_zero dc = 0"] + level_alters(vdd, 0, 0, TRIM_MIDDLE)
    for level in IDLE_LINES:
        commands += [f"alter v_start dc = {level * vdd}", f"alter v_stop dc = {level * vdd}", "op", "print i(v_dut)"]
    return max(idle_current(spice.send(*commands)))


def pair_differences(edges, first):
    """out2 - out1 in slots first (chop 0) and first + 1 (chop 1)."""
    return edges["out2"][first:first + 2] - edges["out1"][first:first + 2]


def slot_delays(edges, slots):
    return (edges["late_start"][slots] - edges["start"][slots]) - (edges["late_stop"][slots] - edges["stop"][slots])


def measure(corner):
    vdd, timing = corner.vdd, TIMING.get(corner.name, SLOW)
    with corner.session("amp", session_deck(vdd, timing)) as spice:
        null = NullRun(spice, vdd, timing)

        # code 32 in both chop states and the trim's ends
        null.convert(0, PAIR_CODES[0], TRIM_MIDDLE)
        null.convert(1, PAIR_CODES[1], TRIM_MIDDLE)
        null.convert(0, END_CODES[0], 0)
        null.convert(0, END_CODES[1], TRIM_TOP)
        null_edges = null.run()
        middle = pair_differences(null_edges, 0)
        low, high = null_edges["out2"][2:4] - null_edges["out1"][2:4]
        ends = (np.mean(middle) - (middle[0] - low), np.mean(middle) + (high - middle[0]))
        delays = dict(zip(PAIR_CODES + END_CODES, slot_delays(null_edges, slice(0, 4))))
        centre = centre_code(delays)

        # The null runs with mon_dly at the code that brings the lines together, as in a reading, because
        # the unselected line's edge moves the zero-input difference by up to 0.5 ps with its timing.
        pairs, skew = {}, []

        def difference(trim):
            first = len(null.settings)
            for chop in (0, 1):
                null.convert(chop, centre, trim)
            found = null.run()
            pairs[trim] = pair_differences(found, first)
            skew.extend(found["late_stop"][first:first + 2] - found["late_start"][first:first + 2])
            return float(np.mean(pairs[trim]))

        code, _ = bracket_search(difference, trim_guess(np.mean(middle), *ends))
        neighbour = code + 1 if code + 1 in pairs else code - 1
        if neighbour not in pairs:
            neighbour = code + 1 if code < TRIM_TOP else code - 1
            difference(neighbour)
        corner.note("amp null trials: " + ", ".join(f"{trial} {np.mean(pairs[trial]) * 1e12:+.2f} ps" for trial in pairs))

        # Gain sweep and bypass start from zero low at their own operating point. The lines are re-timed by
        # their skew at mon_ta in the null, which centres the sweep, and the bypass points by the
        # estimated delay of their own codes.
        base = DELAY_GAP - float(np.mean(skew))
        offsets = [base + point for point in GAIN_POINTS]
        offsets += [base + point + estimated_delay(delays, bypass_code) - estimated_delay(delays, centre)
                    for point, bypass_code in zip(BYPASS_POINTS, BYPASS_CODES)]
        sweep = slice(0, len(GAIN_POINTS))
        bypass = slice(sweep.stop, sweep.stop + len(BYPASS_POINTS))
        commands = ["delete all", "alter v_zero dc = 0"] + level_alters(vdd, 0, centre, code)
        commands += final_sources(vdd, offsets, bypass.start, timing)
        # The bypass codes change between their slots. ngspice warns that the first stop lies before the
        # time where the null transient was left, and keeps it for the new transient all the same.
        commands += [f"stop when time > {control_time(bypass.start, timing):.6g}",
                     f"tran {STEP / 2:.6g} {len(offsets) * timing.slot:.6g} 0 {STEP:.6g}"]
        spice.send(*commands)
        for number, bypass_code in enumerate(BYPASS_CODES):
            following = [f"stop when time > {control_time(bypass.start + number + 1, timing):.6g}"] if number + 1 < len(BYPASS_CODES) else []
            spice.send("delete all", *level_alters(vdd, code=bypass_code), *following, "resume")
        waves = spice.waves("amp_final.txt", [f"v({net})" for net in INPUTS + PINS])
        leakage = idle(spice, vdd)
    if waves["time"][-1] < len(offsets) * timing.slot * 0.999:
        raise SimulationError(f"the amp run ended at {waves['time'][-1] * 1e9:.2f} ns")
    edges = pin_edges(waves, len(offsets), vdd, timing.slot)

    # mon_dly's codes from both transients
    first = {name: null_edges[name][:4] for name in INPUTS + PINS}
    figures = delay_figures(DELAY_CODES, *(np.concatenate([first[name], edges[name][bypass]])
                                           for name in ("start", "stop", "late_start", "late_stop")))

    inputs, outputs = transfer(edges["late_start"], edges["late_stop"], edges["out1"], edges["out2"], [0] * len(offsets))
    gain, linearity = gain_figures(inputs[sweep], outputs[sweep])
    bypass_gain = chord(inputs[bypass], outputs[bypass])
    worst = latency(*(edges[name][sweep] for name in PINS))

    offset, down, up, ratio = offset_figures(np.mean(middle), *ends, gain)
    reached = pairs[code]
    figures.update({"offset_ps": offset * 1e12, "residue_ps": abs(np.mean(reached)) / gain * 1e12,
                    "chop_split_ps": abs(reached[0] - reached[1]) / 2 / gain * 1e12, "trim_code": float(code),
                    "trim_step_ps": abs(np.mean(pairs[neighbour]) - np.mean(reached)) / gain * 1e12,
                    "trim_down_ps": down * 1e12, "trim_up_ps": up * 1e12, "offset_over_reach": ratio,
                    "gain": gain, "gain_linearity": linearity, "latency_ns": worst * 1e9,
                    "bypass_gain": bypass_gain, "centre_code": float(centre),
                    "sweep_centre_ps": float(np.mean(inputs[sweep])) * 1e12, "idle_na": leakage * 1e9})
    return figures
