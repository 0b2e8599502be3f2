#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.report import cpu_seconds  # noqa: E402
from measure.spice import FAILURE, Corner, SimulationError, count_devices  # noqa: E402
from measure.waveform import MeasureError, crossings, read_wrdata  # noqa: E402

FREQUENCY = 2.5e9
PERIOD = 1 / FREQUENCY
PHASES = ("i", "q", "ib", "qb")
MONITOR_CELLS = ("mon_tap", "mon_dly", "mon_ta", "mon_vro")
FULL_SCALE = 127
TRIM_TOP = 63
FINE_TOP = 63                # delay fine code; code6 is the coarse bit

# TIMING
PHASE_START = 0.1e-9         # first rising edge of I
PHASE_GAIN = 4.0             # tanh of four times a sine: source edges near 35 ps, 10 to 90 %
ARM_AT = 0.55e-9             # arm rises here, after a whole phase period and between two edges
RST_LEAD = 0.1e-9            # rst falls this long before arm
SETUP_STEP = 4e-12           # largest step of the setup run, 50 points a ring cycle of 200 ps
SETUP_SPAN = 5e-9            # arm to the end of the setup transient that reads the rings
WINDOW_MARGIN = 0.25e-9      # after the latest amplified edge that the window must hold
RING_POINTS = 50             # time points a ring cycle, as frequency readings take
# Near the null the arbiter resolves up to about 0.4 ns after the later edge at ss
SIGN_SETTLE = 1.0e-9         # later amplified edge to the end of a null transient
SIGN_HOLD = 0.3e-9           # sign held this long before a null transient ends
NULL_SPAN = 5e-9             # arm to the latest end of a null transient
# The counter's carry may still ripple after done, and the logic reads the count a ctl_clk cycle after done
# at the earliest, so a conversion runs on for a carry through all seven bits at ss.
DONE_SETTLE = 1.5e-9         # done or over to the end of a conversion
COUNT_HOLD = 0.3e-9          # the count and sign held this long before a conversion ends

# KNOWN ERRORS
# Each phase's rising edge moves by its skew and its high time by its duty error. The nulled readings
# are then near 8, -10, 11 and -9 counts (rise to rise) and 7, -8, 10 and -12 counts (rise to fall).
KNOWN_SKEW = {"i": 0.0, "q": 2.0e-12, "ib": -0.5e-12, "qb": 2.25e-12}
KNOWN_DUTY = {"i": 3.75e-12, "q": -4.5e-12, "ib": 5.25e-12, "qb": -5.25e-12}
EQUAL_DUTY = -6e-12          # every high time near 194 ps
OVER_SHIFT = 40e-12
GAIN_SPAN = 24e-12           # the gain's delay step, split either side of the centre code

# The digitizer's ring nodes, probed for the ring periods that set the step
RING_PROBES = ("v(xvro.slow0)", "v(xvro.fast0)")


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


def logic_level(level, vdd, name):
    """0 or 1 from a final level; a level between a fifth and four fifths of the supply is no logic level."""
    if not np.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"{name} ends at {level:.3f} V, not a logic level")
    return int(level > vdd / 2)


def decode(levels, vdd):
    """Magnitude from the final levels of count0..count6."""
    count = 0
    for bit in range(7):
        try:
            level = levels[f"count{bit}"]
        except KeyError:
            raise MeasureError(f"count{bit} is missing") from None
        count |= logic_level(level, vdd, f"count{bit}") << bit
    return count


def signed_count(sign, magnitude):
    """The arbiter's sign (1 when the start side came first) on the vernier's magnitude."""
    if sign not in (0, 1):
        raise MeasureError(f"sign is 0 or 1, not {sign}")
    if not 0 <= magnitude <= FULL_SCALE:
        raise MeasureError(f"magnitude {magnitude} is outside 0 to {FULL_SCALE}")
    return magnitude if sign else -magnitude


def chopped(signed0, signed1):
    """A reading in counts from the signed counts of the two chop states, (r0 - r1)/2."""
    return (signed0 - signed1) / 2


def nulled(readings, reference):
    """Each reading less the mean of the reference set (the rise-to-rise readings), which sum to one period."""
    if len(reference) == 0:
        raise MeasureError("no reference readings to null against")
    values = np.asarray(list(reference.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a reference reading is not a number")
    mean = float(np.mean(values))
    return {key: value - mean for key, value in readings.items()}


def duty_in_state(signed_fall, rise_mean, lsb, chop):
    """Duty reading of one chop state alone: a rise-to-fall count less that state's rise-to-rise mean, in
    seconds at the amplifier's input. Chop state 1 exchanges the amplifier's inputs, so its sign is turned."""
    if chop not in (0, 1):
        raise MeasureError(f"chop is 0 or 1, not {chop}")
    return (signed_fall - rise_mean) * lsb * (1 if chop == 0 else -1)


def expected_sign(interval_sign, chop):
    """The arbiter's sign for an interval of that sign: chop state 1 turns it."""
    return int((interval_sign > 0) != (chop == 1))


def saturated(run, sign):
    """True for a conversion that saturated with over raised and the given sign."""
    return run["over"] == 1 and run["magnitude"] == FULL_SCALE and run["sign"] == sign


def trim_vote(signs):
    """Votes of the arbiter's signs over the conversions of one trim code: +1 for each 1, -1 for each 0."""
    if len(signs) == 0:
        raise MeasureError("no signs to vote on")
    if any(sign not in (0, 1) for sign in signs):
        raise MeasureError(f"signs are 0 or 1, not {list(signs)}")
    return sum(1 if sign else -1 for sign in signs)


def search_trim(vote, low, high, vote_low, vote_high, guess=None):
    """The trim code at the null: the first code whose vote ties, or else the lower of two adjacent codes
    whose votes differ in sign. vote(code) runs the conversions of one code. From a guess the search steps
    away by 1, 2, 4 codes until the vote turns, then halves the bracket. Returns (code, reached), with
    reached false where the ends vote alike, so that no code of the trim reaches the null."""
    if vote_low == 0:
        return low, True
    if vote_high == 0:
        return high, True
    if np.sign(vote_low) == np.sign(vote_high):
        return (low + high) // 2, False
    code, stride, side = guess, 1, None
    while high - low > 1:
        if code is None or not low < code < high:
            code = (low + high) // 2
        result = vote(code)
        if result == 0:
            return code, True
        below = bool(np.sign(result) == np.sign(vote_low))
        if below:
            low, vote_low = code, result
        else:
            high, vote_high = code, result
        side = below if side is None else side
        if guess is not None and below == side:
            code, stride = code + stride if below else code - stride, stride * 2
        else:
            code, guess = None, None
    return low, True


def trim_guess(differences):
    """The trim code where the amplified difference of the zero input crosses zero, from {code: difference}
    at two codes, by a line."""
    (code_a, value_a), (code_b, value_b) = sorted(differences.items())
    if value_a == value_b:
        raise MeasureError("the trim does not move the amplified difference")
    return code_a + value_a / (value_a - value_b) * (code_b - code_a)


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
        margin = min(code, FINE_TOP - code)
        if best is None or margin > best[2]:
            best = (coarse, int(np.clip(code, 0, FINE_TOP)), margin, step)
    return best[0], best[1], best[3]


def gain_codes(centre, step, span=GAIN_SPAN):
    """Two fine codes about span apart in delay, either side of the centre and inside the fine range."""
    if step <= 0:
        raise MeasureError("the delay step must be positive")
    half = max(1, int(round(span / 2 / step)))
    if 2 * half > FINE_TOP:
        raise MeasureError(f"a {span * 1e12:.0f} ps step needs {2 * half} codes of {step * 1e12:.2f} ps")
    low = int(np.clip(centre - half, 0, FINE_TOP - 2 * half))
    return low, low + 2 * half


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


def ring_period(times, values, level, least=4):
    """Median period of a ring node from its rising crossings."""
    edges = crossings(times, values, level, "rise")
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} ring edges, a period needs {least}")
    return float(np.median(np.diff(edges)))


def settled(times, values, level, since):
    """True where a node does not cross the level after the given time."""
    tail = times >= since
    if np.count_nonzero(tail) < 2:
        return False
    return len(crossings(times[tail], values[tail], level, "rise")) + len(
        crossings(times[tail], values[tail], level, "fall")) == 0


# SOURCES

def phase_sources(vdd):
    """Sines through 50 Ohm into a converter-like driver (the quad's last two stages) with the lane load,
    for the pairing bench. The sines have no breakpoints, so the step is set by the circuit alone."""
    lines = lane_driver() + ["v_drv vdrv 0 {vdd}"]
    for number, phase in enumerate(PHASES):
        # a rising zero crossing at 100 ps times the phase's number, moved later by shift_PHASE
        lines += [f"v_{phase} {phase}_sine 0 sin({{vdd/2+offset_{phase}}} {{swing*vdd/2}} {FREQUENCY:g} 0 0 "
                  f"{{-90*{number}-360*{FREQUENCY:g}*shift_{phase}}})",
                  f"r_{phase} {phase}_sine {phase}_in 50",
                  f"x_{phase} {phase}_in {phase} vdrv 0 lane_driver",
                  f"c_lane_{phase} {phase} 0 200f"]
    return lines


def lane_driver():
    """The quad converter's last two stages, so the lanes see its output impedance and edges at 200 fF."""
    return [".subckt lane_driver in out vdd vss",
            "xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16",
            "xn2 out a vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74",
            "xp2 out a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9",
            "cw_a a vss 2f",
            ".ends lane_driver"]


def control(name, value):
    return [f"v_{name} {name}_src 0 {{{value}}}", f"r_{name} {name}_src {name} 1k"]


def phase_source(number, phase, vdd):
    """A rounded square wave without breakpoints, so that the step is set by the circuit alone: rising at
    PHASE_START plus the phase's quarter periods and its skew, high for half a period plus its duty error,
    and held low from its hold time on. Skew and duty (ps) and the hold time (ns) are DC sources, so each
    transient sets them by alter."""
    omega = 2 * np.pi * FREQUENCY
    rise = PHASE_START + number * PERIOD / 4
    angle = f"{omega:.10g}*(time-{rise:.6e}-1e-12*v(skew_{phase})-0.5e-12*v(duty_{phase}))"
    lift = f"sin({np.pi / PERIOD:.10g}*1e-12*v(duty_{phase}))"
    return [f"b_{phase} {phase}_src 0 v = {vdd / 2:.6g}*(1+tanh({PHASE_GAIN:g}*(sin({angle})+{lift})))"
            f"*u(1e-9*v(hold_{phase})-time)",
            f"v_skew_{phase} skew_{phase} 0 0", f"v_duty_{phase} duty_{phase} 0 0", f"v_hold_{phase} hold_{phase} 0 1e3"]


def hold_time(number, skew, duty, after):
    """The first instant after the given time at which the phase sits in the middle of its low half."""
    first = PHASE_START + number * PERIOD / 4 + skew + 3 * PERIOD / 4 + duty / 2
    return first + max(0, int(np.ceil((after - first) / PERIOD))) * PERIOD


def pwl_vector(points):
    return "[ " + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + " ]"


def pwl_source(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


CONTROLS = (["en", "sel0", "sel1", "pol", "chop", "bypass", "zero"] + [f"code{bit}" for bit in range(7)]
            + [f"trim{bit}" for bit in range(6)])


def monitor_deck(vdd):
    """The monitor joined as in the IP, its controls as DC sources behind 1 kOhm, arm and rst as edges, and
    the phases through the lane drivers."""
    lines = ["v_vdd vdd 0 {vdd}", "v_drv vdrv 0 {vdd}"] + lane_driver()
    for number, phase in enumerate(PHASES):
        lines += phase_source(number, phase, vdd)
        lines += [f"r_{phase} {phase}_src {phase}_in 50",
                  f"x_{phase} {phase}_in {phase} vdrv 0 lane_driver",
                  f"c_lane_{phase} {phase} 0 200f"]
    for name in CONTROLS:
        lines += [f"v_{name} {name}_src 0 0", f"r_{name} {name}_src {name} 1k"]
    lines += [f"v_arm arm_src 0 {pwl_source(arm_points(vdd, True))}", "r_arm arm_src arm 1k",
              f"v_rst rst_src 0 {pwl_source(rst_points(vdd, True))}", "r_rst rst_src rst 1k"]
    counts = " ".join(f"count{bit}" for bit in range(7))
    codes = " ".join(f"code{bit}" for bit in range(7))
    trims = " ".join(f"trim{bit}" for bit in range(6))
    lines += [
        "* MONITOR",
        "xtap i q ib qb en arm sel0 sel1 pol chop start stop vdd 0 mon_tap",
        f"xdly start stop {codes} start_late stop_late vdd 0 mon_dly",
        f"xta start_late stop_late en arm chop bypass zero {trims} amp_start amp_stop vdd 0 mon_ta",
        f"xvro amp_start amp_stop rst sign {counts} over done slow_div fast_div vdd 0 mon_vro",
        "cw_start start 0 10f",
        "cw_stop stop 0 10f",
        "cw_late_start start_late 0 10f",
        "cw_late_stop stop_late 0 10f",
        "* the logic's inputs",
    ]
    lines += [f"c_logic_{net} {net} 0 2f" for net in ["sign"] + counts.split() + ["over", "done", "slow_div", "fast_div"]]
    # done and over stop the transient through RC, once the count has settled
    resistance = DONE_SETTLE / (np.log(2) * 10e-15)
    lines += [f"r_done_late done done_late {resistance:.4g}", "c_done_late done_late 0 10f",
              f"r_over_late over over_late {resistance:.4g}", "c_over_late over_late 0 10f"]
    # the later amplified edge, which stops a null transient once the sign has settled
    resistance = 1.2 * SIGN_SETTLE / (np.log(2) * 10e-15)
    lines += ["b_both both 0 v = min(v(amp_start), v(amp_stop))", f"r_both both both_late {resistance:.4g}",
              "c_both both_late 0 10f"]
    return "\n".join(lines)


def arm_points(vdd, armed):
    return [(0.0, 0.0), (ARM_AT, 0.0), (ARM_AT + 20e-12, vdd if armed else 0.0)]


def rst_points(vdd, released):
    return [(0.0, vdd), (ARM_AT - RST_LEAD, vdd), (ARM_AT - RST_LEAD + 20e-12, 0.0 if released else vdd)]


# CASES

class Case:
    """One transient: the controls, the phases' errors, the stop time and the probes."""

    def __init__(self, label, kind="rr", sel=0, chop=0, code=0, coarse=0, trim=32, bypass=0, zero=0,
                 skew=None, duty=None, en=1, armed=True, held=False):
        self.label, self.kind, self.sel, self.chop = label, kind, sel, chop
        if not 0 <= code <= FINE_TOP or coarse not in (0, 1):
            raise MeasureError(f"delay code {code} coarse {coarse} is outside the delay's range")
        if not 0 <= trim <= TRIM_TOP:
            raise MeasureError(f"trim code {trim} is outside 0 to {TRIM_TOP}")
        self.levels = {"en": en, "sel0": sel & 1, "sel1": (sel >> 1) & 1, "pol": int(kind == "rf"), "chop": chop,
                       "bypass": bypass, "zero": zero}
        self.levels |= {f"code{bit}": (code >> bit) & 1 for bit in range(6)} | {"code6": coarse}
        self.levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
        self.skew = {phase: (skew or {}).get(phase, 0.0) for phase in PHASES}
        self.duty = {phase: (duty or {}).get(phase, 0.0) for phase in PHASES}
        self.armed, self.held = armed, held
        self.stop_time, self.stops, self.probes, self.largest = None, [], [], None

    def alters(self, vdd, hold_after, lane_duty=0.0):
        """Control lines that set the case's sources. The phases run until hold_after and are then held low,
        or are held low throughout. lane_duty is the lane drivers' own duty error, taken off each source."""
        lines = [f"alter v_{name} dc = {vdd * level:.6g}" for name, level in self.levels.items()]
        for number, phase in enumerate(PHASES):
            skew, duty = self.skew[phase], self.duty[phase] - lane_duty
            hold = -1e-9 if self.held else hold_time(number, skew, duty, hold_after)
            lines += [f"alter v_skew_{phase} dc = {skew * 1e12:.6g}", f"alter v_duty_{phase} dc = {duty * 1e12:.6g}",
                      f"alter v_hold_{phase} dc = {hold * 1e9:.6g}"]
        lines.append(f"alter @v_arm[pwl] = {pwl_vector(arm_points(vdd, self.armed))}")
        lines.append(f"alter @v_rst[pwl] = {pwl_vector(rst_points(vdd, self.armed))}")
        return lines


class Run:
    """Several transients in one ngspice run, so that the kit's models load once."""

    def __init__(self, corner, name, largest, hold_after, lane_duty=0.0):
        self.corner, self.name, self.largest, self.hold_after = corner, name, largest, hold_after
        self.lane_duty = lane_duty
        self.cases = []

    def add(self, case):
        if case.stop_time is None:
            raise MeasureError(f"{case.label} has no stop time")
        self.cases.append(case)

    def run(self):
        vdd = self.corner.vdd
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for number, case in enumerate(self.cases):
            control += case.alters(vdd, self.hold_after, self.lane_duty)
            control += ["delete all"] + [f"stop when {condition}" for condition in case.stops]
            control += [f"tran 1e-12 {case.stop_time:.6g} 0 {case.largest or self.largest:.6g}",
                        f"wrdata {self.name}_{number}.txt {' '.join(case.probes)}", "destroy all"]
        control += [".endc", ".end"]
        folder = self.corner.folder
        lines = [f"* {self.name}", f'.include "{self.corner.header}"', f'.include "{self.corner.netlist}"',
                 monitor_deck(vdd), ".options method=trap klu"] + control
        for number in range(len(self.cases)):
            (folder / f"{self.name}_{number}.txt").unlink(missing_ok=True)
        (folder / f"{self.name}.sp").write_text("\n".join(lines) + "\n")
        before = os.times()
        done = subprocess.run(["ngspice", "-b", f"{self.name}.sp"], cwd=folder, capture_output=True, text=True)
        after = os.times()
        text = done.stdout + done.stderr
        (folder / f"{self.name}.log").write_text(text)
        self.corner.note(f"ngspice run {self.name}: {after.children_user - before.children_user:.1f} s CPU")
        found = FAILURE.search(text)
        if done.returncode or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice run {self.name} failed ({reason}); see {self.name}.log")
        results = {}
        for number, case in enumerate(self.cases):
            try:
                results[case.label] = read_wrdata(folder / f"{self.name}_{number}.txt")
            except MeasureError as error:
                raise SimulationError(f"{self.name}: transient {case.label} wrote no usable waveform: {error}") from None
        return results


LINE_PROBES = ["v(i)", "v(q)", "v(ib)", "v(qb)", "v(start)", "v(stop)", "v(start_late)", "v(stop_late)",
               "v(amp_start)", "v(amp_stop)", "v(sign)"]
CONVERSION_PROBES = LINE_PROBES + [f"v(count{bit})" for bit in range(7)] + ["v(over)", "v(done)"] + list(RING_PROBES)
IDLE_PROBES = (["i(v_vdd)", "v(start)", "v(stop)", "v(start_late)", "v(stop_late)", "v(amp_start)", "v(amp_stop)",
                "v(sign)"] + [f"v(count{bit})" for bit in range(7)] + ["v(over)", "v(done)", "v(slow_div)", "v(fast_div)"])


# MEASUREMENT

class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.half = corner.vdd / 2

    def edges(self, waves, vector, kind="rise"):
        return crossings(waves["time"], waves[vector], self.half, kind)

    def single(self, waves, vector, label):
        found = self.edges(waves, vector)
        if len(found) != 1:
            raise MeasureError(f"{label}: {vector} rises {len(found)} times, not once")
        return float(found[0])

    def level(self, waves, vector, label):
        return logic_level(float(waves[vector][-1]), self.vdd, f"{label}: {vector}")

    def interval(self, waves, case, start_line):
        """The lanes' own interval that the start line took, from the waveforms."""
        start_phase, stop_phase, stop_kind = selection(case.kind, case.sel)
        start_edge, stop_edge = paired_interval(self.edges(waves, f"v({start_phase})"),
                                                self.edges(waves, f"v({stop_phase})", stop_kind), start_line)
        return stop_edge - start_edge

    def high_time(self, waves, phase):
        """Median high time of a lane over its whole cycles."""
        rises, falls = self.edges(waves, f"v({phase})"), self.edges(waves, f"v({phase})", "fall")
        highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
        if len(highs) < 2:
            raise MeasureError(f"{len(highs)} whole high times of {phase}, not two or more")
        return float(np.median(highs))

    def period(self, waves, phase):
        rises = self.edges(waves, f"v({phase})")
        if len(rises) < 3:
            raise MeasureError(f"{len(rises)} rising edges of {phase}, a period needs three")
        return float(np.median(np.diff(rises)))

    def lines(self, waves, label):
        """Start, stop, the delayed lines and the amplified edges, each rising once."""
        return {name: self.single(waves, f"v({name})", label)
                for name in ("start", "stop", "start_late", "stop_late", "amp_start", "amp_stop")}

    def rings(self, waves):
        missing = [probe for probe in RING_PROBES if probe not in waves]
        if missing:
            raise MeasureError(f"no ring waveform {', '.join(missing)}")
        return [ring_period(waves["time"], waves[probe], self.half) for probe in RING_PROBES]

    def sign_after(self, waves, label):
        """The arbiter's decision once both amplified edges are in and it has held for SIGN_HOLD."""
        times = self.lines(waves, label)
        later = max(times["amp_start"], times["amp_stop"])
        end = waves["time"][-1]
        if end - later < SIGN_SETTLE:
            raise MeasureError(f"{label}: the transient ends {(end - later) * 1e12:.0f} ps after the later "
                               f"amplified edge, under {SIGN_SETTLE * 1e12:.0f} ps")
        if not settled(waves["time"], waves["v(sign)"], self.half, end - SIGN_HOLD):
            raise MeasureError(f"{label}: sign still moves in the last {SIGN_HOLD * 1e12:.0f} ps")
        return self.level(waves, "v(sign)", label), times

    def conversion(self, waves, case):
        """Sign, magnitude, flags, the lanes' interval and the edge times of one conversion."""
        label = case.label
        t = waves["time"]
        sign = self.level(waves, "v(sign)", label)
        over = self.level(waves, "v(over)", label)
        done = self.level(waves, "v(done)", label)
        if not (over or done):
            raise MeasureError(f"{label}: neither done nor over by {t[-1] * 1e9:.1f} ns")
        magnitude = decode({f"count{bit}": waves[f"v(count{bit})"][-1] for bit in range(7)}, self.vdd)
        flag = self.edges(waves, "v(done)" if done else "v(over)")
        if len(flag) == 0:
            raise MeasureError(f"{label}: {'done' if done else 'over'} was high from the start")
        for vector in [f"v(count{bit})" for bit in range(7)] + ["v(sign)"]:
            if not settled(t, waves[vector], self.half, t[-1] - COUNT_HOLD):
                raise MeasureError(f"{label}: {vector} still moves {(t[-1] - COUNT_HOLD - flag[0]) * 1e12:.0f} ps "
                                   f"after {'done' if done else 'over'}")
        times = self.lines(waves, label)
        interval = self.interval(waves, case, times["start"])
        line_interval = times["stop"] - times["start"]
        if abs(line_interval - interval) > 60e-12:
            raise MeasureError(f"{label}: the lines are {line_interval * 1e12:.1f} ps apart for an interval of "
                               f"{interval * 1e12:.1f} ps, so the wrong edges were paired")
        later_in = max(times["start_late"], times["stop_late"])
        first_out, later_out = sorted((times["amp_start"], times["amp_stop"]))
        result = {"sign": sign, "magnitude": magnitude, "signed": signed_count(sign, magnitude), "over": over,
                  "done": done, "interval": interval, "amp_in": times["stop_late"] - times["start_late"],
                  "amp_out": times["amp_stop"] - times["amp_start"], "later_out": later_out,
                  "conversion": flag[0] - first_out, "latency": later_out - later_in,
                  "period": self.period(waves, PHASES[0])}
        try:
            result["rings"] = self.rings(waves)
        except MeasureError:
            pass
        self.corner.note(f"{label}: sign {sign} count {magnitude} over {over} done {done} interval "
                         f"{interval * 1e12:.2f} ps amp in {result['amp_in'] * 1e12:.2f} ps out "
                         f"{result['amp_out'] * 1e12:.2f} ps conversion {result['conversion'] * 1e9:.2f} ns")
        return result


KNOWN = {"skew": KNOWN_SKEW, "duty": KNOWN_DUTY}


def setup(bench, figures):
    """Idle current and outputs, the delay probes, the ring periods, the lane drivers' duty error and both ends
    of the offset trim, in one run. Returns the results, the probes' codes and the lane duty error."""
    vdd = bench.vdd
    run = Run(bench.corner, "setup", SETUP_STEP, ARM_AT + SETUP_SPAN)

    # Running phases couple their lanes' charge into the monitor's supply, which hides the leakage, so
    # the current is read with the phases held at a logic level.
    idle = Case("idle", en=0, armed=False)
    idle.stop_time, idle.probes, idle.largest = ARM_AT + 1.2e-9, IDLE_PROBES, 10e-12
    held = Case("idle_held", en=0, armed=False, held=True)
    held.stop_time, held.probes, held.largest = ARM_AT + 1.2e-9, ["i(v_vdd)"], 50e-12
    run.add(idle)
    run.add(held)

    # The trim's ends in both chop states with zero; the delay lines carry probes of two codes on each
    # coarse setting, each pair in one chop state. The first runs on for the ring periods, the others stop
    # once the sign has settled.
    probes = {(0, 0): (0, 8), (63, 0): (0, 56), (0, 1): (1, 8), (63, 1): (1, 56)}
    for number, ((trim, chop), (coarse, code)) in enumerate(probes.items()):
        case = Case(f"null_{trim}_c{chop}", "rr", 0, chop, code, coarse, trim, zero=1, **KNOWN)
        case.stop_time = ARM_AT + SETUP_SPAN
        case.probes = LINE_PROBES + list(RING_PROBES)
        if number:
            case.stops = [f"v(both_late) > {vdd / 2:.4g}"]
        run.add(case)
    results = run.run()

    # IDLE
    waves = results["idle"]
    tail = waves["time"] > 0.5e-9
    figures["idle_ua"] = mean_current(results["idle_held"], 0.5e-9) * 1e6
    figures["idle_running_ua"] = mean_current(waves, 0.5e-9) * 1e6
    outputs = [vector for vector in waves if vector.startswith("v(")]
    figures["idle_undefined"] = sum(int(np.any((waves[v][tail] > 0.1 * vdd) & (waves[v][tail] < 0.9 * vdd)))
                                    for v in outputs)

    # LANE DUTY
    # The lane drivers lengthen or shorten every high time alike; the readings' sources take that off.
    waves = results["null_0_c0"]
    errors = [bench.high_time(waves, phase) - PERIOD / 2 - KNOWN_DUTY[phase] for phase in PHASES]
    figures["lane_duty_ps"] = float(np.mean(errors)) * 1e12
    return results, probes, float(np.mean(errors))


def delay_centre(bench, results, probes, figures):
    """The delay code that sets the mean rise-to-rise input at the digitizer's zero: the first reading's
    input difference, less its own interval's error against a quarter period."""
    values, delays = {}, {}
    for (trim, chop), (coarse, code) in probes.items():
        label = f"null_{trim}_c{chop}"
        waves = results[label]
        times = bench.lines(waves, label)
        error = bench.interval(waves, Case(label), times["start"]) - bench.period(waves, PHASES[0]) / 4
        values[(coarse, code)] = times["stop_late"] - times["start_late"] - error
        delays[(coarse, code)] = (times["start_late"] - times["start"]) - (times["stop_late"] - times["stop"])
    coarse, centre, step = centre_code(values)
    figures["delay_code"] = centre + 64 * coarse
    figures["delay_step_ps"] = step * 1e12
    figures["delay_coarse_ps"] = (delays[(1, 8)] - delays[(0, 8)]) * 1e12
    figures["delay_min_ps"] = (delays[(0, 8)] - 8 * step) * 1e12
    figures["delay_max_ps"] = (delays[(1, 56)] + 7 * step) * 1e12
    return coarse, centre, step


def null_offset(bench, results, figures, ring, window_end):
    """U1: zero high, the trim searched on the arbiter's sign in both chop states. The search starts where the
    amplified difference at the trim's two ends crosses zero."""
    signs, differences = {}, {}
    for trim in (0, TRIM_TOP):
        signs[trim] = []
        for chop in (0, 1):
            sign, times = bench.sign_after(results[f"null_{trim}_c{chop}"], f"null {trim} chop {chop}")
            signs[trim].append(sign)
            differences.setdefault(chop, {})[trim] = times["amp_stop"] - times["amp_start"]
    guess = float(np.mean([trim_guess(differences[chop]) for chop in (0, 1)]))
    figures["trim_guess"] = guess

    def vote(trim):
        run = Run(bench.corner, f"null_{trim}", ring / RING_POINTS, window_end)
        for chop in (0, 1):
            case = Case(f"null_{trim}_c{chop}", "rr", 0, chop, trim=trim, zero=1)
            case.stop_time = ARM_AT + NULL_SPAN
            case.stops = [f"v(both_late) > {bench.half:.4g}"]
            case.probes = LINE_PROBES
            run.add(case)
        waves = run.run()
        found = [bench.sign_after(waves[f"null_{trim}_c{chop}"], f"null {trim} chop {chop}")[0] for chop in (0, 1)]
        signs[trim] = found
        return trim_vote(found)

    code, reached = search_trim(vote, 0, TRIM_TOP, trim_vote(signs[0]), trim_vote(signs[TRIM_TOP]),
                                int(round(np.clip(guess, 1, TRIM_TOP - 1))))
    for trim in sorted(signs):
        bench.corner.note(f"trim {trim}: signs {signs[trim]} at chop 0 and 1")
    figures["trim_code"] = code
    figures["trim_reached"] = int(reached)
    figures["trim_steps"] = len(signs)
    return code


def readings(bench, figures, trim, coarse, centre, step, rings, window_end, lane_duty):
    """Every conversion of the bench in one run: the eight readings in both chop states, the gain, over
    range in one chop state each and equal duty. A conversion that has not ended within 1.3 times a whole
    range of the slow ring, or within 100 ns where that is shorter, is a miss."""
    gain_low, gain_high = gain_codes(centre, step)
    stop = window_end + min(1.3 * (FULL_SCALE + 8) * max(rings), 100e-9) + DONE_SETTLE
    run = Run(bench.corner, "readings", min(rings) / RING_POINTS, window_end, lane_duty)
    cases = []
    for kind in ("rr", "rf"):
        for sel in range(4):
            for chop in (0, 1):
                cases.append(Case(f"{kind}{sel}_c{chop}", kind, sel, chop, centre, coarse, trim, **KNOWN))
    for code in (gain_low, gain_high):
        for bypass in (0, 1):
            cases.append(Case(f"gain_{code}_b{bypass}", "rr", 0, 0, code, coarse, trim, bypass=bypass, **KNOWN))
    cases.append(Case("over_pos", "rr", 0, 0, centre, coarse, trim, skew={"q": OVER_SHIFT}))
    cases.append(Case("over_neg", "rr", 0, 1, centre, coarse, trim, skew={"q": -OVER_SHIFT}))
    equal = {phase: EQUAL_DUTY for phase in PHASES}
    for chop in (0, 1):
        cases.append(Case(f"duty_c{chop}", "rf", 0, chop, centre, coarse, trim, duty=equal))
    half = bench.half
    for case in cases:
        case.stop_time = stop
        case.stops = [f"v(done_late) > {half:.4g}", f"v(over_late) > {half:.4g}"]
        case.probes = CONVERSION_PROBES
        run.add(case)
    results = run.run()
    figures["gain_code_low"], figures["gain_code_high"] = gain_low, gain_high
    return {case.label: case for case in cases}, results, (gain_low, gain_high)


def figures_from(bench, figures, cases, results, gain_pair, window_end, largest):
    # A conversion that ends without a defined count, or without done or over, is a miss. It is
    # counted, and every figure that needs it is left out, so the rows on those figures fail.
    runs, missed = {}, {}
    for label, waves in results.items():
        try:
            runs[label] = bench.conversion(waves, cases[label])
        except MeasureError as problem:
            missed[label] = str(problem)
            bench.corner.note(f"{label}: missed ({problem})")
            print(f"monitor bench: conversion {label} missed: {problem}", file=sys.stderr)
    figures["missed"] = len(missed)

    def run(label):
        if label not in runs:
            raise MeasureError(f"conversion {label} missed ({missed.get(label, 'not run')})")
        found = runs[label]
        if not found["over"] and found["later_out"] > window_end:
            raise MeasureError(f"{label}: the later amplified edge came at {found['later_out'] * 1e9:.3f} ns, "
                               f"after the window's end at {window_end * 1e9:.3f} ns")
        return found

    def in_range(label):
        found = run(label)
        if found["over"]:
            raise MeasureError(f"conversion {label} is over range")
        return found

    def group(name, compute):
        try:
            compute()
        except MeasureError as problem:
            print(f"monitor bench: no {name} figures: {problem}", file=sys.stderr)

    # ring periods of the run itself against its largest step
    periods = [period for item in runs.values() for period in item.get("rings", [])]
    if periods:
        figures["ring_period_min_ps"] = min(periods) * 1e12
        figures["ring_points"] = min(periods) / largest
    ring_ok = bool(periods) and min(periods) / largest >= RING_POINTS * 0.98
    later_edges = [item["later_out"] for item in runs.values() if not item["over"]]
    if later_edges:
        figures["window_margin_ps"] = (window_end - max(later_edges)) * 1e12

    def lsb_checked():
        if not ring_ok:
            raise MeasureError(f"the rings ran at {figures.get('ring_points', 0):.1f} points a cycle, "
                               f"under {RING_POINTS}")
        if "lsb" not in scale:
            raise MeasureError("no LSB, since the gain conversions missed")
        return scale["lsb"]

    # gain and LSB from one delay step, through the amplifier and bypassed
    scale = {}
    low, high = gain_pair

    def gain():
        amplified = [in_range(f"gain_{code}_b0") for code in (low, high)]
        bypassed = [in_range(f"gain_{code}_b1") for code in (low, high)]
        counts = amplified[0]["signed"] - amplified[1]["signed"]
        counts_bypassed = bypassed[0]["signed"] - bypassed[1]["signed"]
        step_in = amplified[0]["amp_in"] - amplified[1]["amp_in"]
        if counts <= 0 or counts_bypassed <= 0 or step_in <= 0:
            raise MeasureError(f"the delay step of {step_in * 1e12:.2f} ps moved the count by {counts} amplified "
                               f"and {counts_bypassed} bypassed")
        scale["lsb"] = step_in / counts
        figures["gain"] = counts / counts_bypassed
        figures["gain_edges"] = ((amplified[0]["amp_out"] - amplified[1]["amp_out"]) / step_in)
        figures["lsb_ps"] = scale["lsb"] * 1e12
        figures["gain_counts"] = counts
        figures["gain_counts_bypassed"] = counts_bypassed

    group("gain", gain)

    # readings nulled against the rise-to-rise mean, against the lanes' own intervals nulled alike
    errors = {}

    def spacing():
        lsb = lsb_checked()
        read, true = {}, {}
        for kind in ("rr", "rf"):
            for sel in range(4):
                zero, one = in_range(f"{kind}{sel}_c0"), in_range(f"{kind}{sel}_c1")
                read[(kind, sel)] = chopped(zero["signed"], one["signed"]) * lsb
                true[(kind, sel)] = (zero["interval"] + one["interval"]) / 2
                figures[f"count_{kind}{sel}_c0"] = zero["signed"]
                figures[f"count_{kind}{sel}_c1"] = one["signed"]
        read = nulled(read, {key: value for key, value in read.items() if key[0] == "rr"})
        true = nulled(true, {key: value for key, value in true.items() if key[0] == "rr"})
        for key in read:
            name = f"{key[0]}{key[1]}"
            errors[key] = read[key] - true[key]
            figures[f"read_{name}_ps"] = read[key] * 1e12
            figures[f"true_{name}_ps"] = true[key] * 1e12
            figures[f"error_{name}_ps"] = errors[key] * 1e12
        figures["fall_rise_offset_ps"] = float(np.mean([errors[("rf", sel)] for sel in range(4)])) * 1e12
        figures["read_error_ps"] = worst_error(errors.values()) * 1e12

    group("reading", spacing)

    # over range in one chop state each: at chop 1 the amplifier's inputs are exchanged
    for label, sign in (("over_pos", expected_sign(1, 0)), ("over_neg", expected_sign(-1, 1))):
        if label in runs:
            figures[f"count_{label}"] = runs[label]["signed"]
            figures[f"flag_{label}"] = runs[label]["over"]
            figures[label] = int(saturated(runs[label], sign))
        else:
            print(f"monitor bench: no {label} figure, since its conversion missed", file=sys.stderr)

    # equal duty, each chop state alone against its own rise-to-rise mean
    def duty(chop):
        lsb = lsb_checked()
        fall = in_range(f"duty_c{chop}")
        rises = [in_range(f"rr{sel}_c{chop}")["signed"] for sel in range(4)]
        value = duty_in_state(fall["signed"], float(np.mean(rises)), lsb, chop)
        true_value = fall["interval"] - fall["period"] / 4
        figures[f"duty_chop{chop}_ps"] = value * 1e12
        figures[f"duty_true_chop{chop}_ps"] = true_value * 1e12
        figures[f"duty_error_chop{chop}_ps"] = abs(value - true_value) * 1e12
        figures[f"equal_high_chop{chop}_ps"] = (fall["interval"] + PERIOD / 4) * 1e12

    for chop in (0, 1):
        group(f"chop {chop} duty", lambda: duty(chop))

    if not missed:
        figures["conv_ns"] = max(item["conversion"] for item in runs.values()) * 1e9
        figures["latency_ns"] = max(item["latency"] for item in runs.values()) * 1e9
    else:
        print("monitor bench: no conversion time or latency, since a conversion missed", file=sys.stderr)


def measure(figures):
    corner = Corner()
    bench = Bench(corner)
    figures["devices"] = count_devices(Path(corner.netlist).read_text(), MONITOR_CELLS)
    results, probes, lane_duty = setup(bench, figures)

    # steps and windows from this corner's own rings and edges
    rings = []
    latest = 0.0
    for label, waves in results.items():
        if not label.startswith("null_"):
            continue
        if label == "null_0_c0":
            rings += bench.rings(waves)
        times = bench.lines(waves, label)
        latest = max(latest, times["amp_start"], times["amp_stop"])
    ring = min(rings)
    if ring / SETUP_STEP < RING_POINTS:
        raise MeasureError(f"the setup run took {ring / SETUP_STEP:.1f} points a ring cycle, under {RING_POINTS}")
    figures["setup_ring_ps"] = ring * 1e12
    # a reading's later edge comes up to its amplified interval after the null's
    window_end = latest + WINDOW_MARGIN
    figures["window_end_ns"] = window_end * 1e9

    coarse, centre, step = delay_centre(bench, results, probes, figures)
    trim = null_offset(bench, results, figures, ring, window_end)
    print(f"monitor bench: trim code {trim}, delay code {centre + 64 * coarse}", file=sys.stderr)
    cases, results, gain_pair = readings(bench, figures, trim, coarse, centre, step, rings, window_end, lane_duty)
    figures_from(bench, figures, cases, results, gain_pair, window_end, ring / RING_POINTS)


def main():
    figures = {}
    try:
        measure(figures)
    finally:
        figures["cpu_s"] = cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as problem:
        print(f"monitor bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
