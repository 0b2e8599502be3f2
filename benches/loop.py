#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.spice import Corner, SimulationError, alters  # noqa: E402
from measure.report import cpu_seconds, print_figures  # noqa: E402
from model.blocks import choose_band  # noqa: E402

FREF = 156.25e6
RATIO = 32
FTARGET = RATIO * FREF
TREF = 1 / FREF
OSC_STEP = 2e-12          # 100 points a 5 GHz cycle
WINDOW_LOW = 0.40         # vctrl window, low end; the high end is vdd - 0.45
PHASES = ["i", "q", "ib", "qb"]
BANDS = 16
TRIM_MID = [0, 0, 0, 0, 0, 1]  # code 32, LSB first
TABLE_HOLD = 8e-9         # oscillator start-up before a reading, with the buffer's and varactors' bias still moving
BAND_HOLD = 2e-9          # the second band of a pair, after bit 0 turns on
READ = 1.5e-9             # frequency read at the end of every hold
LONG_HOLD = 30e-9         # held run that shows the readings have settled
MIN_SWING = 0.2


def sources(nodes, levels, vdd):
    # static codes through 1 kOhm, as the logic's outputs would drive them
    lines = []
    for node, level in zip(nodes, levels):
        lines.append(f"v_{node} {node}_drv 0 {vdd if level else 0}")
        lines.append(f"r_{node} {node}_drv {node} 1k")
    return "\n".join(lines)


def band_levels(band):
    return [(band >> n) & 1 for n in range(4)]


def trim_ports():
    skew = [f"skew_{p}{n}" for p in PHASES for n in range(6)]
    duty = [f"duty_{p}{n}" for p in PHASES for n in range(6)]
    return skew, duty


def chains(bands):
    """Bands grouped in pairs that differ in bit 0 alone, the lower first, so that a pair runs in one transient
    with bit 0 turning on between its bands.

    Bit 0's small plates settle at once when it turns on. The larger bits' plates are parked at vdd and must
    first be pulled down by small devices, and a bit that turns off leaves its plates to the weak pull-ups, both
    for nanoseconds, so every other change of band starts a new transient."""
    groups = {}
    for band in sorted(set(bands)):
        groups.setdefault(band >> 1, []).append(band)
    return list(groups.values())


def divider_delay(t, waves, vdd, period):
    """fb rise back to the oscillator edge that clocked it, through every stage's own clock edge.

    At each stage the edge that caused the later one is the only edge of its polarity in the window before it,
    as in the divider bench's walk, extended through the quad latch and the buffer to the tank."""
    fb = waveform.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > t[0] + 10 * period]
    if len(fb) == 0:
        raise SimulationError("no feedback edge to walk back from")
    stages = [
        ("xtspc8.c3", "rise", 16), ("xtspc8.c2", "rise", 8), ("div1250", "rise", 4), ("divider latch", "rise", 4),
        ("quad latch", "rise", 2), ("buffer", "fall", 1), ("tank", "fall", 1),
    ]
    signals = {
        "xtspc8.c3": (waves["v(xtspc8.c3)"], vdd / 2), "xtspc8.c2": (waves["v(xtspc8.c2)"], vdd / 2),
        "div1250": (waves["v(div1250)"], vdd / 2), "divider latch": (waves["v(xdiv2.sp)"] - waves["v(xdiv2.sn)"], 0.0),
        "quad latch": (waves["v(ical)"] - waves["v(icalb)"], 0.0), "buffer": (waves["v(clkp)"] - waves["v(clkn)"], 0.0),
        "tank": (waves["v(outp)"] - waves["v(outn)"], 0.0),
    }
    edge = fb[-1]
    for name, polarity, periods in stages:
        signal, level = signals[name]
        found = waveform.crossings(t, signal, level, polarity)
        found = found[(found > edge - periods * period) & (found < edge)]
        if len(found) != 1:
            raise SimulationError(f"{len(found)} {polarity} edges of {name} in the {periods} oscillator cycles "
                                  f"before the edge it clocks, not one")
        edge = found[0]
    return fb[-1] - edge


class Loop:
    """The IP's own oscillator chain at a corner: vco, coil and vcobuf loaded by the quad and the dividers, with
    the lane loads, bias from the bias cell."""

    def __init__(self, corner, largest=OSC_STEP):
        self.corner = corner
        self.vdd = corner.vdd
        self.window = (WINDOW_LOW, self.vdd - 0.45)
        self.largest = largest
        self.delays = {}
        self.first_fb = {}
        self.states = {}

    # OSCILLATOR

    def oscillator_deck(self):
        vdd = self.vdd
        skew, duty = trim_ports()
        loads = "\n".join(f"xd{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                          for node in ("ib_cp", "ib_mon"))
        lanes = "\n".join(f"xlane_{p} {p} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for p in PHASES)
        return f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd 0 bias
* bias inputs of the pump and the monitor
{loads}
vvctrl vctrl_drv 0 {vdd / 2}
rvctrl vctrl_drv vctrl 100
cvctrl vctrl 0 1.6p
{sources(['band0', 'band1', 'band2', 'band3', 'en'], [0, 0, 0, 0, 1], vdd)}
{sources(skew + duty, TRIM_MID * 8, vdd)}
xvco outp outn ct vctrl band0 band1 band2 band3 en ib_vco vdd 0 vco
xcoil outp outn ct 0 coil
xvcobuf outp outn clkp clkn ib_buf vdd 0 vcobuf
xquad clkp clkn i q ib qb ical icalb {' '.join(skew)} {' '.join(duty)} ib_quad vdd 0 quad
xdiv2 ical icalb div1250 ib_div vdd 0 div2
xtspc8 div1250 fb vdd 0 tspc8
* lane loads, 200 fF each
{lanes}
* wires as in pll_top; fb also carries the pfd's input
cw_clk1 clkp 0 10f
cw_clk2 clkn 0 10f
cw_fb fb 0 20f
* START-UP NUDGES
* A noiseless simulation can rest at the balanced point of the tank and of the quad's latch pair.
ikick 0 outp pulse(0 5m 0 20p 20p 100p 1)
ikickq 0 icalb pulse(0 200u 0 20p 20p 100p 1)
"""

    def chain_deck(self):
        deck = self.oscillator_deck()
        for bit in range(4):
            deck = deck.replace(f"v_band{bit} band{bit}_drv 0 0", f"v_band{bit} band{bit}_drv 0 pwl(0 0 1 0)")
        return deck

    def chain_case(self, group, level, hold):
        """Source values for one transient through a group of bands at one vctrl: hold for the first band, then
        BAND_HOLD for each further one. Returns the case and its slots (band, vctrl, end of hold)."""
        case = {"vvctrl": level}
        ends = [hold + k * BAND_HOLD for k in range(len(group))]
        for bit in range(4):
            values = [self.vdd * (band >> bit & 1) for band in group]
            pwl = [0.0, values[0]]
            for end, before, after in zip(ends, values, values[1:]):
                pwl += [end, before, end + 50e-12, after]
            case[f"@v_band{bit}[pwl]"] = pwl
        return case, [(band, level, end) for band, end in zip(group, ends)]

    def read_slot(self, name, slot, waves):
        """Frequency of each band of a transient over the last READ of its hold."""
        t, tank = waves["time"], waves["v(outp)"] - waves["v(outn)"]
        found = {}
        for band, level, end in slot:
            keep = (t >= end - READ) & (t <= end)
            swing = np.ptp(tank[keep])
            if swing < MIN_SWING:
                raise SimulationError(f"the oscillator on band {band} at vctrl {level:.3f} V swings {swing:.3f} V: it did not start")
            frequency = waveform.frequency(t[keep], tank[keep], 0.0)
            self.corner.note(f"{name}: band {band:2d} vctrl {level:.3f} V held {end * 1e9:.1f} ns: "
                             f"{frequency / 1e9:.5f} GHz, swing {swing:.3f} V")
            found[(band, level)] = frequency
        return found

    def oscillator_frequencies(self, name, points, probes=(), hold=TABLE_HOLD):
        """Frequency at each (band, vctrl) point. The points at one vctrl run as pairs of bands, each pair one
        transient: hold for the first band, then BAND_HOLD for the second, read over the last READ of each."""
        cases, slots = [], []
        for level in dict.fromkeys(vctrl for _, vctrl in points):
            for group in chains([band for band, vctrl in points if vctrl == level]):
                case, slot = self.chain_case(group, level, hold)
                cases.append(case)
                slots.append(slot)
        # A stop on a multiple of the step can stall one rounding unit short of it, so it is moved off the grid.
        stop = max(slot[-1][2] for slot in slots) + 1.3e-12
        names = list(dict.fromkeys(["v(outp)", "v(outn)", *probes]))
        runs = self.corner.sweep(name, self.chain_deck(), names, (OSC_STEP, stop, self.largest), cases)
        found = {}
        for slot, waves in zip(slots, runs):
            found.update(self.read_slot(name, slot, waves))
        self.runs = list(zip(slots, runs))
        return [found[(band, vctrl)] for band, vctrl in points]

    def band_table(self, level=None):
        """Every band at one level (the preset by default), at 50 points a cycle and after TABLE_HOLD: that reads
        about 0.1 % slow and 0.04 % fast on every band alike, which moves neither the search's choice nor the
        ratios between bands."""
        level = self.vdd / 2 if level is None else level
        largest, self.largest = self.largest, 2 * OSC_STEP
        try:
            return self.oscillator_frequencies("bands", [(band, level) for band in range(BANDS)], hold=TABLE_HOLD)
        finally:
            self.largest = largest

    # BAND SEARCH
    # The logic's search needs at most six bands of the table, so one ngspice run takes its path alone: ngspice
    # reads each trial band and picks the next. Every band is read as in band_table (a lone band at the first
    # hold, an odd band after its even partner), and choose_band then decides on those readings only.

    def search_trial(self, group, level):
        """Control lines for one transient through a group of bands, leaving fast1 (and fast0 for a pair) true
        where the last (first) band runs above 5.0 GHz."""
        # a lone band keeps a pair's breakpoints, so that its steps are those of the first band of a pair
        case, slot = self.chain_case(group * (3 - len(group)), level, TABLE_HOLD)
        slot = slot[:len(group)]
        stop = slot[-1][2] + 1.3e-12
        lines = alters(case)
        lines += [f"tran {OSC_STEP:.6g} {stop:.6g} 0 {2 * OSC_STEP:.6g}",
                  f"wrdata search_{'_'.join(str(band) for band in group)}.txt v(outp) v(outn)",
                  "let tank = v(outp) - v(outn)"]
        # five periods from the first rise of each read window, well inside it at every band's frequency
        for (_, _, end), flag in zip(slot, ["fast0", "fast1"][2 - len(group):]):
            lines += [f"meas tran {flag}_a when tank=0 rise=1 td={end - READ:.6g}",
                      f"meas tran {flag}_b when tank=0 rise=6 td={end - READ:.6g}",
                      f"let {flag} = 5 / ({flag}_b - {flag}_a) gt {FTARGET:.6g}"]
        return lines, slot

    def search_control(self, level):
        """The search as nested branches: bits 3 to 1 one band at a time, bit 0 as the pair of the band found
        so far and its odd partner, then the neighbour across 5.0 GHz that the final choice compares."""
        slots = {}

        def trial(group):
            lines, slot = self.search_trial(group, level)
            slots[tuple(group)] = slot
            return lines

        # ngspice crashes on an empty branch, so a branch with nothing to run is left out
        def branch(condition, taken, other):
            if not taken:
                return [f"if {condition} eq 0", *other, "end"] if other else []
            return [f"if {condition}", *taken, *(["else", *other] if other else []), "end"]

        def step(band, bit):
            if bit > 0:
                faster = band | (1 << bit)
                return trial([faster]) + branch("fast1", step(faster, bit - 1), step(band, bit - 1))
            # band + 1 above 5.0 GHz keeps it, whose neighbour is band + 2; else band's own neighbour below
            above = trial([band + 2]) if band + 2 < BANDS else []
            below = trial([band - 2, band - 1]) if band >= 2 else []
            return trial([band, band + 1]) + branch("fast1", above, branch("fast0", [], below))

        return step(0, 3), slots

    def band_search(self):
        level = self.vdd / 2
        control, slots = self.search_control(level)
        for slot in slots:
            (self.corner.folder / f"search_{'_'.join(str(band) for band in slot)}.txt").unlink(missing_ok=True)
        self.corner.script("search", self.chain_deck(), control)
        table = {}
        for group, slot in slots.items():
            path = self.corner.folder / f"search_{'_'.join(str(band) for band in group)}.txt"
            if path.exists():
                try:
                    waves = waveform.read_wrdata(path)
                except waveform.MeasureError as error:
                    raise SimulationError(f"ngspice run search wrote no usable waveform: {error}") from None
                readings = self.read_slot("search", slot, waves)
                table.update({band: frequency for (band, _), frequency in readings.items()})
        # ngspice decides on five periods of each reading and choose_band on the whole window, so a band within
        # about 0.01 % of 5.0 GHz can send the search to a band that was not run. The whole table settles it.
        try:
            band = choose_band(table)
        except KeyError as missing:
            self.corner.note(f"band search needs band {missing.args[0]}, which ngspice's search did not run: "
                             f"reading every band")
            table = dict(enumerate(self.band_table()))
            band = choose_band(table)
        self.table = table
        self.corner.note(f"band search ends on band {band} at {table[band] / 1e9:.5f} GHz")
        return band

    def fit_oscillator(self, band, levels=None, hold=TABLE_HOLD, state=()):
        """f = f0 + kv1 (v - vmid) + kv2 (v - vmid)^2 through three held levels on the band (by default near both
        ends of the window and at the preset), or a line (kv2 = 0) through two; the dividers' delay, the first
        fb edge and the settled state of the nodes in state are read in the same runs.

        At the default hold the readings at tt and ff ran 0.4 to 1.8 MHz above those after 12 ns, with the gain
        within 0.3 % of theirs, and the dividers' delay, walked back from the first fb edge, 2 to 3 ps short of the
        second edge's."""
        low, high = self.window
        mid = self.vdd / 2
        levels = [low + 0.05, mid, high - 0.05] if levels is None else list(levels)
        probes = ["v(fb)", "v(xtspc8.c3)", "v(xtspc8.c2)", "v(div1250)", "v(xdiv2.sp)", "v(xdiv2.sn)",
                  "v(ical)", "v(icalb)", "v(clkp)", "v(clkn)"]
        probes += [f"v({node})" for node in state]
        freqs = self.oscillator_frequencies("tuning", [(band, level) for level in levels], probes, hold)
        for slot, waves in self.runs:
            (_, level, _), = slot
            self.first_fb[(band, level)] = waveform.crossings(waves["time"], waves["v(fb)"], self.vdd / 2, "rise")[0]
            if state:
                self.states[(band, level)] = settled_state(waves, "", state)
            frequency = freqs[levels.index(level)]
            self.delays[(band, level)] = divider_delay(waves["time"], waves, self.vdd, 1 / frequency)
            self.corner.note(f"dividers at vctrl {level:.3f} V: fb {self.delays[(band, level)] * 1e12:.1f} ps after "
                             f"the tank edge that clocks it")
        freqs = np.array(freqs)
        *curve, kv1, f0 = np.polyfit(np.array(levels) - mid, freqs, min(len(levels) - 1, 2))
        kv2 = curve[0] if curve else 0.0
        self.corner.note(f"fit: f0 {f0 / 1e9:.5f} GHz, kv1 {kv1 / 1e6:.2f} MHz/V, kv2 {kv2 / 1e6:.2f} MHz/V2")
        if not (freqs.min() <= FTARGET <= freqs.max()) and levels[0] <= low + 0.05 and levels[-1] >= high - 0.05:
            raise SimulationError(f"band {band} spans {freqs.min() / 1e9:.4f} to {freqs.max() / 1e9:.4f} GHz in the window: 5.0 GHz is outside it")
        return {"f0": f0, "kv1": kv1, "kv2": kv2, "vmid": mid}

    def lock_vctrl(self, fit):
        # the root of the fitted curve inside the window
        roots = np.roots([fit["kv2"], fit["kv1"], fit["f0"] - FTARGET]) + fit["vmid"]
        low, high = self.window
        inside = [r.real for r in roots if abs(r.imag) < 1e-12 and low - 0.05 <= r.real <= high + 0.05]
        if not inside:
            raise SimulationError("the fitted oscillator curve does not reach 5.0 GHz inside the window")
        return min(inside, key=lambda r: abs(r - fit["vmid"]))

    # DIVIDERS

    def fit_dividers(self, band, vctrl):
        """The dividers' delay at vctrl, interpolated between the fit's levels on the band (the fit runs first)."""
        known = sorted((level, delay) for (b, level), delay in self.delays.items() if b == band)
        if len(known) < 2:
            raise SimulationError(f"the dividers' delay on band {band} is read by fit_oscillator, which has not run")
        levels, delays = zip(*known)
        delay = float(np.interp(vctrl, levels, delays))
        self.corner.note(f"dividers: fb {delay * 1e12:.1f} ps after the oscillator edge at vctrl {vctrl:.3f} V")
        return {"delay": delay}


def settle(corner):
    # The curve is read at 50 points a cycle, about 0.1 % slow. That moves the lock point some 60 mV and leaves
    # the gain there, which sets the loop's dynamics, within 0.3 %.
    loop = Loop(corner, largest=2 * OSC_STEP)
    vdd = corner.vdd
    band = loop.band_search()
    fit = loop.fit_oscillator(band)
    dividers = loop.fit_dividers(band, loop.lock_vctrl(fit))

    # ref crosses vdd/2 about 25 ps into its edge; fb starts one step late
    # The oscillator's start phase is free, so it alone places the first fb edge. The dividers' fitted delay
    # would only move that edge again, so the behavioural model leaves it out (see osc_div.sp).
    step, first = 0.25e-9, 2e-9
    fb_first = first + 25e-12 + step
    phase0 = (-FTARGET * fb_first) % RATIO
    body = f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
{sources(['en', 'preset'], [1, 0], vdd)}
vref ref_drv 0 pulse(0 {vdd} {first} 50p 50p {TREF / 2 - 50e-12} {TREF})
rref ref_drv ref 100
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd 0 bias
* the other blocks' bias inputs
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdquad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd ref fb up upb dn dnb phase_slip vdd 0 pfd
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd 0 cp
xlf vctrl 0 lf
xosc vctrl fb 0 osc_div fcentre={FTARGET} f0={fit['f0']} kv1={fit['kv1']} kv2={fit['kv2']} vmid={fit['vmid']} phase0={phase0} vhigh={vdd} ratio={RATIO}
* varactor bias input and wire; fb wire
cvctrl vctrl 0 20f
cfb fb 0 15f
cslip phase_slip 0 5f
* the pfd starts idle, with neither pump switch on
.ic v(vctrl)={vdd / 2} v(xlf.nz)={vdd / 2} v(xosc.dev)=0 v(xpfd.up_bar)={vdd} v(xpfd.dn_bar)={vdd}
"""
    # 200 points a reference cycle, for the phase error's sub-ps timing. At 100 the run at tt ended 23.2 ps from
    # the reference against 4.9 ps, so the step must not grow.
    stop = 3e-6
    waves = corner.run("settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(xosc.dev)"], (1e-12, stop, TREF / 200),
                       includes=[ROOT / "benches/behavioural/osc_div.sp"])
    figures = settle_figures(waves, vdd, stop)

    # the loop model fitted at this corner, from the same preset state and step
    from model.compare import agreement
    figures["model_error_pct"] = agreement(corner, band, fit, dividers, waves, step)
    return figures


def settle_figures(waves, vdd, stop):
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    start = stop - 20 * TREF - TREF / 4
    ref_last = ref[ref > start]
    if len(ref_last) < 20:
        raise SimulationError(f"{len(ref_last)} reference edges in the last 20 cycles")
    errors = waveform.phase_errors(ref_last, fb[fb > start - TREF / 2])
    if len(errors) < 20:
        raise SimulationError(f"only {len(errors)} of the last 20 reference edges have a feedback edge beside them")
    # the oscillator's mean frequency from its integrated phase over the same 20 cycles
    deviation = waves["v(xosc.dev)"]
    span = 20 * TREF
    end = t[-1]
    cycles = np.interp(end, t, deviation) - np.interp(end - span, t, deviation)
    frequency = FTARGET + cycles / span
    return {
        "phase_error_ps": abs(waveform.worst(errors)) * 1e12,
        "phase_error_mean_ps": float(np.mean(errors)) * 1e12,
        "freq_error_ppm": abs(frequency / FTARGET - 1) * 1e6,
        "vctrl_end_v": float(np.mean(waves["v(vctrl)"][t > start])),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=["settle", "ten"])
    which = parser.parse_args().run
    try:
        corner = Corner()
        figures = settle(corner) if which == "settle" else ten(corner)
    except (SimulationError, waveform.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


# TEN-CYCLE RUN

SETTLE_CYCLES = 3        # reference cycles of the whole IP in place before the step, the last two read
TOP_SETTLE_CYCLES = 1    # the same for pll_top, which is read once over the last 32 cycles
FIT_HOLD = 22e-9         # the fit's hold, about the in-place settling with the first fb edge
FIT_REACH = 0.1          # the fit's levels either side of the estimated lock point
BAND_OVERLAP = 0.4       # the bands' designed overlap, which relates a band step to the gain over the window
IN_PLACE_PPM = 20        # in lock: the oscillator within this of 5.0 GHz in place
DECIDE_PPM = 19.5        # the run's own test before it moves the reference, kept inside IN_PLACE_PPM
LEAD = 60e-12            # the reference placed this far ahead of the settled feedback edges
TEN_MARGIN = 0.1         # of a reference period after the tenth edge, for its fb edge and the last count gate
READ_SPAN = (RATIO + 1.5) / FTARGET  # the in-place reading starts this long before the stop
TOP_PPM = 15             # pll_top's reading that needs no step, since the whole IP reads a few ppm apart
TOP_ATTEMPTS = 5         # pll_top runs, for Newton steps and first fb edges away from the placed reference
IP_ATTEMPTS = 3
PLACE_TOLERANCE = 100e-12   # first fb edge from the placed reference; a divider cycle is 800 ps
IP = "xip.xpll."
TOP = "xpll."

# START STATE
# The AC-coupled varactor gates, the bank's off plates and vcobuf's input bias settle over about 6 ns once the
# tank swings, so a run started from the operating point drifts by 1000 ppm and more over its first reference
# cycles. Every in-place run starts them, with the tank and its centre tap, from the state of a settled run.
# Names are inside pll_top.
STATE_NODES = (["outp", "outn", "ct"] + [f"xvco.g{tap}{side}" for tap in (1, 2, 3) for side in "pn"]
               + [f"xvco.b{bit}{side}" for bit in range(4) for side in "pn"]
               + [f"xvcobuf.{node}" for node in ("vbias", "gatep", "gaten", "tail")])


def settled_state(waves, prefix, nodes=STATE_NODES):
    """Each node at the tank's zero crossings over the last 32 cycles, the rising and falling ones averaged.

    A coupled node keeps its charge through a cycle, so its value where the tank is at rest carries that charge
    into a run that starts from .ic with the tank at rest. Means over the cycle do not: started from them, the
    varactor gates fell 8 mV as the tank started, and the oscillator chain at a held vctrl read 216, 73 and 26 ppm
    off its settled frequency over its first three reference cycles at tt, against 41, 15 and 7 ppm from the
    values at the crossings."""
    t = waves["time"]
    tank = waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"]
    rises = waveform.crossings(t, tank, 0.0, "rise")
    if len(rises) < RATIO + 1:
        raise SimulationError(f"{len(rises)} tank cycles, too few to read the settled state over 32")
    rises = rises[-RATIO:]
    falls = waveform.crossings(t, tank, 0.0, "fall")
    falls = falls[falls > rises[0]][:RATIO]
    if len(falls) < RATIO - 1:
        raise SimulationError("the tank's falling crossings do not follow its rising ones")
    instants = np.concatenate([rises, falls])
    return {node: float(np.mean(np.interp(instants, t, waves[f"v({prefix}{node})"]))) for node in nodes}


def cycle_mean(t, values, rises, start, cycles=5):
    """values averaged over whole tank cycles from the first rising crossing after start. vctrl carries about
    16 mV of ripple at twice the tank's frequency from the varactors' wells, so a sample says little."""
    after = rises[rises >= start]
    if len(after) <= cycles:
        raise SimulationError(f"fewer than {cycles} tank cycles after {start * 1e9:.3f} ns")
    begin, end = after[0], after[cycles]
    keep = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[keep], [end]])
    return float(np.trapezoid(np.interp(times, t, values), times) / (end - begin))


def start_dip(waves, vdd, prefix, vctrl):
    """How far vctrl fell from its initial condition as the tank started, over the nanosecond before the first
    reference edge."""
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    rises = waveform.crossings(t, waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"], 0.0, "rise")
    if len(ref) == 0:
        raise SimulationError("the in-place run has no reference edge to read vctrl's start before")
    return vctrl - cycle_mean(t, waves[f"v({prefix}vctrl)"], rises, ref[0] - 1.3e-9)


def pump_offset(waves, vdd, prefix, icp, c2):
    """The phase error (fb - ref) at which the pfd and pump give no net charge, from the step of vctrl on C2 at
    each reference edge of an in-place run after the first, less its drift between edges.

    Placed level with fb, the reference leaves the pump this offset's charge each cycle, 2 to 3 mV on C2 at tt,
    so the oscillator in place climbs by tens of ppm a cycle."""
    t = waves["time"]
    vctrl = waves[f"v({prefix}vctrl)"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(t, waves[f"v({prefix}fb)"], vdd / 2, "rise")
    rises = waveform.crossings(t, waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"], 0.0, "rise")
    offsets = []
    for edge in ref[1:]:
        if edge + 1.6e-9 > t[-1]:
            break
        near = fb[np.abs(fb - edge) < TREF / 2]
        if len(near) != 1:
            raise SimulationError(f"{len(near)} feedback edges beside the reference edge at {edge * 1e9:.3f} ns")
        earlier, before, after = (cycle_mean(t, vctrl, rises, start) for start in (edge - 2.6e-9, edge - 1.3e-9, edge + 0.4e-9))
        step = (after - before) - (before - earlier) * 1.7 / 1.3
        offsets.append(near[0] - edge - c2 * step / icp)
    if not offsets:
        raise SimulationError("the in-place run has no reference edge after its first to read the pump's offset at")
    return float(np.mean(offsets))


def state_between(states, vctrl):
    """The settled state at vctrl, interpolated between the states read at two or more levels."""
    levels = sorted(states)
    return {node: float(np.interp(vctrl, levels, [states[level][node] for level in levels]))
            for node in states[levels[0]]}


def nominal_gain(table, band, window):
    """The oscillator gain that the measured band step implies: the step between the band and its neighbour
    across 5.0 GHz, over the share of a band that the next one does not overlap, across the vctrl window."""
    neighbour = band + 1 if table[band] > FTARGET else band - 1
    if neighbour not in table:
        neighbour = band - 1 if neighbour == band + 1 else band + 1
    if neighbour not in table:
        raise SimulationError(f"the band search read neither neighbour of band {band}")
    step = abs(table[neighbour] - table[band])
    return step / (1 - BAND_OVERLAP) / (window[1] - window[0])


def probes(prefix, state=False):
    names = ["fb", "outp", "outn", "vctrl"] + (STATE_NODES if state else [])
    return ["v(ref)"] + [f"v({prefix}{node})" for node in dict.fromkeys(names)]


def reference(vdd, ref_first):
    return f"""* REFERENCE
* A squared sine with 50 ps edges and no breakpoints, rising through vdd/2 at vrefdelay and every period
* after it. It is held low until a quarter period before its first edge, where the sine is at its lowest,
* so it opens without a step or a runt.
vrefdelay refdelay 0 {ref_first:.6e}
bref ref_drv 0 v = {vdd / 2}*(1 + tanh(45*sin({2 * np.pi * FREF:.10e}*(time - v(refdelay)))))*(time > v(refdelay) - {TREF / 4:.6e})
rref ref_drv ref 100"""


def start_state(prefix, vctrl, vdd, state, dip):
    settled = " ".join(f"v({prefix}{node})={value:.5f}" for node, value in state.items())
    return f"""* KLU solves these decks about an eighth faster than the default solver.
.options klu

* START-UP NUDGES
* A noiseless simulation can rest at the balanced point of the tank and of the quad's latch pair.
ikick 0 {prefix}outp pulse(0 5m 0 20p 20p 100p 1)
ikickq 0 {prefix}icalb pulse(0 200u 0 20p 20p 100p 1)

* vctrl and the filter preset; the pfd starts idle, with neither pump switch on
* vctrl starts the tank's start-up dip above the filter's inner node, so the two meet as the tank swings.
.ic v({prefix}vctrl)={vctrl + dip:.6f} v({prefix}xlf.nz)={vctrl:.6f} v({prefix}xpfd.up_bar)={vdd} v({prefix}xpfd.dn_bar)={vdd}
* the tank and its coupled and bias nodes from a settled run
.ic {settled}
"""


def top_deck(loop, band, vctrl, ref_first, state, dip=0.0):
    """pll_top alone, set up as in ip_deck, with the spacing monitor's taps on the converters' outputs as the
    whole IP has them (idle, their outputs on the same wires) and the lanes' loads."""
    vdd = loop.vdd
    skew, duty = trim_ports()
    lanes = "\n".join(f"xlane_{p} clk_{p} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for p in PHASES)
    loads = "\n".join(f"c_{node} {node} 0 5f" for node in ("phase_slip", "vc_low", "vc_high", "fb"))
    ports = ["ref", "iref", "en", "preset", "band0", "band1", "band2", "band3", *skew, *duty,
             "clk_i", "clk_q", "clk_ib", "clk_qb", "phase_slip", "vc_low", "vc_high", "fb", "vdd", "0"]
    tap = ["mon_en", "mon_arm", "mon_sel0", "mon_sel1", "mon_pol", "mon_chop"]
    return f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg

{reference(vdd, ref_first)}

{sources(['en', 'preset', 'band0', 'band1', 'band2', 'band3'], [1, 0] + band_levels(band), vdd)}
{sources(skew + duty, TRIM_MID * 8, vdd)}
{sources(tap, [0] * len(tap), vdd)}
xpll {' '.join(ports)} pll_top

* MONITOR TAPS
xtap clk_i clk_q clk_ib clk_qb {' '.join(tap)} mon_start mon_stop vdd 0 mon_tap
cw_start mon_start 0 10f
cw_stop mon_stop 0 10f
* the delay line's and amplifier's inputs, estimated
c_start mon_start 0 5f
c_stop mon_stop 0 5f
* lane loads, 200 fF each
{lanes}
* logic inputs, estimated
{loads}

{start_state(TOP, vctrl, vdd, state, dip)}"""


def ip_deck(loop, band, vctrl, ref_first, state, dip=0.0):
    """The whole IP with vctrl and the filter preset by initial condition, the monitor idle, and a reference
    whose first rising edge is at the value of the source vrefdelay (movable while the run is stopped)."""
    vdd = loop.vdd
    skew, duty = trim_ports()
    monitor_in = ["mon_en", "mon_arm", "mon_sel0", "mon_sel1", "mon_pol", "mon_chop"] + [f"mon_code{n}" for n in range(7)] + ["mon_bypass", "mon_zero"] + [f"mon_trim{n}" for n in range(6)] + ["mon_rst"]
    monitor_out = [f"mon_count{n}" for n in range(7)] + ["mon_over", "mon_sign", "mon_done", "mon_slow_div", "mon_fast_div"]
    loads = "\n".join(f"c_{node} {node} 0 5f" for node in monitor_out + ["phase_slip", "vc_low", "vc_high", "fb"])
    lanes = "\n".join(f"xlane_{p} clk_{p} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for p in PHASES)
    ports = ["ref", "iref", "en", "preset", "band0", "band1", "band2", "band3", *skew, *duty, "clk_i", "clk_q", "clk_ib", "clk_qb",
             "phase_slip", "vc_low", "vc_high", "fb", *monitor_in, *monitor_out, "vdd", "0"]
    # monitor idle: disarmed, digitizer held in reset
    idle = [0] * (len(monitor_in) - 1) + [1]
    return f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg

{reference(vdd, ref_first)}

{sources(['en', 'preset', 'band0', 'band1', 'band2', 'band3'], [1, 0] + band_levels(band), vdd)}
{sources(skew + duty, TRIM_MID * 8, vdd)}
{sources(monitor_in, idle, vdd)}
xip {' '.join(ports)} proquad
* lane loads, 200 fF each
{lanes}
* logic inputs, estimated
{loads}

{start_state(IP, vctrl, vdd, state, dip)}"""


def in_place_control(vdd, ref_first, output, prefix=IP, go_on=True, cycles=SETTLE_CYCLES):
    """ngspice control lines for one attempt: settle in place for cycles reference cycles and read the oscillator
    over its last 32 cycles. With go_on, the oscillator is also read over 32 cycles from each of the last two
    reference edges, and only when both readings are within DECIDE_PPM of 5.0 GHz is the reference moved LEAD
    ahead of the next feedback edge and the run resumed for ten reference cycles. Without go_on the run also
    writes the state nodes, for the next run's start.

    With the reference held, the first fb edge would leave dn on and the pump would pull vctrl down, so the
    reference runs through the settling too, level with the feedback from ref_first, the first fb edge that the
    fit's runs or an earlier attempt saw. A first fb edge more than PLACE_TOLERANCE away from it ends the run at
    that edge, because the pump then runs hard and the reading would say nothing of vctrl."""
    fb = f"v({prefix}fb)"
    half = f"{vdd / 2:.4f}"
    lines = [f"let early = {ref_first - PLACE_TOLERANCE:.6e}", f"let late = {ref_first + PLACE_TOLERANCE:.6e}",
             f"let settled = {ref_first + (cycles + 0.75) * TREF:.6e}",
             f"stop when {fb} > {half}", "stop when time > $&late",
             f"tran {OSC_STEP:.3e} {200 * TREF:.4e} 0 {2 * OSC_STEP:.3e}",
             "delete all", "let now = time[length(time) - 1]", "let placed = 0",
             "if now < late", "  if now > early", "    let placed = 1", "  end",
             "else", f"  stop when {fb} > {half}", "  stop when time > $&settled", "  resume", "  delete all", "end"]
    lines += [
        "if placed > 0",
        "  stop when time > $&settled",
        "  resume",
        "  delete all",
        f"  let tank = v({prefix}outp) - v({prefix}outn)",
        "  let now = time[length(time) - 1]",
        f"  meas tran fb_last when {fb}={half} rise=last",
        f"  let from = now - {READ_SPAN:.6e}",
        "  meas tran osc_a when tank=0 rise=1 td=$&from",
        f"  meas tran osc_b when tank=0 rise={RATIO + 1} td=$&from",
        f"  let fosc = {RATIO} / (osc_b - osc_a)",
        f"  let ppm = (fosc / {FTARGET:.6e} - 1) * 1e6",
        "  print ppm",
    ]
    if go_on:
        for name, edge in (("ppm_2", cycles - 2), ("ppm_1", cycles - 1)):
            lines += [f"  meas tran {name}_a when tank=0 rise=1 td={ref_first + edge * TREF:.6e}",
                      f"  meas tran {name}_b when tank=0 rise={RATIO + 1} td={ref_first + edge * TREF:.6e}",
                      f"  let {name} = ({RATIO} / ({name}_b - {name}_a) / {FTARGET:.6e} - 1) * 1e6",
                      f"  print {name}"]
        lines += [
            f"  if abs(ppm_1) < {DECIDE_PPM} & abs(ppm_2) < {DECIDE_PPM}",
            f"    let next = fb_last + {RATIO} / fosc",
            f"    if next - {LEAD:.4e} < now + 0.5n",
            f"      let next = next + {RATIO} / fosc",
            "    end",
            f"    let moved = next - {LEAD:.4e}",
            "    alter vrefdelay dc = $&moved",
            f"    let last = moved + {(10 + TEN_MARGIN) * TREF:.6e}",
            "    stop when time > $&last",
            "    resume",
            "  end",
        ]
    lines += ["end", f"wrdata {output} {' '.join(probes(prefix, state=not go_on))}"]
    return lines


def reading_vctrl(waves, vdd, prefix=IP, cycles=SETTLE_CYCLES):
    """vctrl's mean over the 32 oscillator cycles that in_place_reading reads."""
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    rises = waveform.crossings(t, waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"], 0.0, "rise")
    if len(ref) <= cycles:
        raise SimulationError(f"the in-place run gave {len(ref)} reference edges")
    return cycle_mean(t, waves[f"v({prefix}vctrl)"], rises, ref[cycles] + 0.75 * TREF - READ_SPAN, RATIO)


def last_periods(waves, vdd, prefix=IP, cycles=SETTLE_CYCLES):
    """The oscillator's error in ppm over the last two whole reference periods of an in-place run that stopped
    without moving the reference, the earlier first."""
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    osc = waveform.crossings(t, waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"], 0.0, "rise")
    if len(ref) <= cycles or cycles < 2:
        raise SimulationError(f"the in-place run gave {len(ref)} reference edges")
    try:
        return cycle_ppm(osc, ref[cycles - 2:cycles + 1])
    except waveform.MeasureError as error:
        raise SimulationError(f"the oscillator in the last two reference periods cannot be read: {error}") from None


def first_feedback(waves, vdd, prefix=IP):
    """The first fb rise of an in-place run, which must be within PLACE_TOLERANCE of the placed reference for
    the run to have read anything."""
    fb = waveform.crossings(waves["time"], waves[f"v({prefix}fb)"], vdd / 2, "rise")
    if len(fb) == 0:
        raise SimulationError("the in-place run stopped before its first feedback edge")
    return fb[0]


def in_place_reading(waves, vdd, prefix=IP, cycles=SETTLE_CYCLES):
    """The oscillator's frequency error in ppm over the last 32 cycles before the run stops to move the reference
    (a whole feedback period, so the dividers' pull on the tank averages out), the first feedback edge, and
    whether the run went on."""
    t = waves["time"]
    fb = waveform.crossings(t, waves[f"v({prefix}fb)"], vdd / 2, "rise")
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    tank = waveform.crossings(t, waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"], 0.0, "rise")
    if len(fb) < 2 or len(ref) <= cycles:
        raise SimulationError(f"the in-place run gave {len(fb)} feedback and {len(ref)} reference edges")
    settled = ref[cycles] + 0.75 * TREF
    read = tank[tank > settled - READ_SPAN]
    if len(read) < RATIO + 1:
        raise SimulationError("the oscillator has fewer than 32 edges before the in-place reading's end")
    frequency = RATIO / (read[RATIO] - read[0])
    return (frequency / FTARGET - 1) * 1e6, fb[0], t[-1] > settled + TREF


def ten(corner):
    loop = Loop(corner, largest=2 * OSC_STEP)
    vdd = corner.vdd
    band = loop.band_search()

    # The fit's two levels sit either side of the table's estimate of the lock point, so that their chord has the
    # curve's slope there, and their runs give the state that the first in-place run starts from. The Newton steps
    # below take up the bow and what the in-place deck adds.
    low, high = loop.window
    estimate = nominal_gain(loop.table, band, loop.window)
    corner.note(f"nominal gain from the band step: {estimate / 1e6:.1f} MHz/V")
    guess = np.clip(vdd / 2 + (FTARGET - loop.table[band]) / estimate, low + FIT_REACH, high - FIT_REACH)
    levels = [guess - FIT_REACH, guess + FIT_REACH]
    fit = loop.fit_oscillator(band, levels, FIT_HOLD, STATE_NODES)
    vctrl = loop.lock_vctrl(fit)
    gain = fit["kv1"] + 2 * fit["kv2"] * (vctrl - fit["vmid"])
    fb_first = float(np.interp(vctrl, levels, [loop.first_fb[(band, level)] for level in levels]))
    state = state_between({level: loop.states[(band, level)] for level in levels}, vctrl)
    includes = [ROOT / "spice/pll_top.sp", ROOT / "spice/proquad.sp"]

    # IN PLACE, PLL_TOP ALONE
    # pll_top with the monitor's taps, at about 0.6 of the whole IP's cost, reads the oscillator in place, the
    # start-up dip of vctrl and the pump's offset, and takes the Newton steps. It runs until a run started with
    # the dip and offset of an earlier run reads within TOP_PPM, and its own settled state starts the next run.
    pump = pump_and_filter(corner, vctrl)
    dip, offset, known = 0.0, 0.0, False
    last = None
    for attempt in range(TOP_ATTEMPTS):
        output = f"top_{attempt}.txt"
        placed = fb_first - offset
        waves, _ = corner.script(f"top_{attempt}", top_deck(loop, band, vctrl, placed, state, dip),
                                 in_place_control(vdd, placed, output, TOP, False, TOP_SETTLE_CYCLES), output,
                                 [includes[0]])
        expected, fb_first = fb_first, first_feedback(waves, vdd, TOP)
        if abs(fb_first - expected) > PLACE_TOLERANCE:
            # the same vctrl again, with the reference on the first edge that this run saw
            corner.note(f"pll_top in place, attempt {attempt}: first fb edge {fb_first * 1e9:.4f} ns, "
                        f"{(fb_first - expected) * 1e12:+.0f} ps from the placed reference")
            continue
        error_ppm, _, _ = in_place_reading(waves, vdd, TOP, TOP_SETTLE_CYCLES)
        mean = reading_vctrl(waves, vdd, TOP, TOP_SETTLE_CYCLES)
        compensated = known
        state = settled_state(waves, TOP)
        dip = start_dip(waves, vdd, TOP, vctrl + dip)
        offset = pump_offset(waves, vdd, TOP, pump["icp"], pump["c2"])
        known = True
        corner.note(f"pll_top in place, attempt {attempt}: vctrl {vctrl:.5f} V, first fb edge {fb_first * 1e9:.4f} ns, "
                    f"reads {error_ppm:+.1f} ppm at a mean vctrl of {mean:.5f} V; start-up dip {dip * 1e3:.2f} mV, "
                    f"pump offset {offset * 1e12:+.2f} ps")
        if compensated and abs(error_ppm) < TOP_PPM:
            break
        # a run without the dip and offset reads the pump's climb as well, so no secant reaches back to it
        vctrl, last = newton_step(vctrl, error_ppm, gain, last), (vctrl, error_ppm) if compensated else None
    else:
        if not known:
            raise SimulationError(f"pll_top's first fb edge missed the placed reference in {TOP_ATTEMPTS} runs")
        # the whole IP takes the last step and reads for itself
        corner.note(f"pll_top did not read within {TOP_PPM} ppm in {TOP_ATTEMPTS} runs; the whole IP starts at {vctrl:.5f} V")
    top_attempts = attempt + 1

    # IN PLACE, WHOLE IP
    # The whole IP starts from pll_top's settled state, dip and offset, and must read within DECIDE_PPM itself
    # over both reference cycles before the move, and that run goes on into the ten cycles with the reference
    # moved. A miss takes the next Newton step here, and costs a third of a run that goes on.
    for attempt in range(IP_ATTEMPTS):
        output = f"ten_{attempt}.txt"
        placed = fb_first - offset
        waves, _ = corner.script(f"ten_{attempt}", ip_deck(loop, band, vctrl, placed, state, dip),
                                 in_place_control(vdd, placed, output), output, includes)
        expected, fb_first = fb_first, first_feedback(waves, vdd)
        if abs(fb_first - expected) > PLACE_TOLERANCE:
            corner.note(f"in place, attempt {attempt}: first fb edge {fb_first * 1e9:.4f} ns, "
                        f"{(fb_first - expected) * 1e12:+.0f} ps from the placed reference")
            continue
        error_ppm, _, moved = in_place_reading(waves, vdd)
        mean = reading_vctrl(waves, vdd)
        corner.note(f"in place, attempt {attempt}: vctrl {vctrl:.5f} V, first fb edge {fb_first * 1e9:.4f} ns, "
                    f"reads {error_ppm:+.1f} ppm at a mean vctrl of {mean:.5f} V")
        if moved:
            break
        # Where the oscillator still climbs in place (about 27 ppm a cycle at ff), the step centres the two
        # reference periods that the run tests.
        periods = last_periods(waves, vdd)
        corner.note(f"in place, attempt {attempt}: {periods[0]:+.1f} and {periods[1]:+.1f} ppm over the last two reference periods")
        centre = float(np.mean(periods))
        vctrl, last = newton_step(vctrl, centre, gain, last), (vctrl, centre)
    else:
        raise SimulationError(f"the whole IP did not read within {DECIDE_PPM} ppm of 5.0 GHz in place in {IP_ATTEMPTS} attempts")
    before = ppm_before_step(waves, vdd)
    if max(abs(reading) for reading in before) > IN_PLACE_PPM:
        raise SimulationError(f"the run moved the reference at {before[1]:+.1f} and {before[0]:+.1f} ppm in place")
    corner.note(f"oscillator in the two reference cycles before the step: {before[1]:+.1f} and {before[0]:+.1f} ppm")

    # the prediction takes the oscillator's own gain, from the fit at the start point
    gain = fit["kv1"] + 2 * fit["kv2"] * (vctrl - fit["vmid"])
    pump = pump_and_filter(corner, vctrl)
    figures = ten_figures(waves, vdd, {**pump, "kvco": gain})
    figures.update({"ppm_before_1": before[0], "ppm_before_2": before[1],
                    "in_place_error_ppm": error_ppm, "vctrl_start_v": vctrl, "top_attempts": top_attempts,
                    "in_place_attempts": attempt + 1,
                    "band": band, "icp_ua": pump["icp"] * 1e6, "r1_kohm": pump["r1"] * 1e-3,
                    "c1_pf": pump["c1"] * 1e12, "c2_pf": pump["c2"] * 1e12})
    return figures


def newton_step(vctrl, error_ppm, gain, last=None):
    """vctrl moved against an in-place reading in ppm, on the fit's gain in Hz/V.

    Where the previous reading, (vctrl, ppm), shows a steeper slope than that, the step takes the measured one,
    because at ff with the drawn quad the fit's gain was a third of the in-place slope and the steps diverged."""
    slope = gain
    if last is not None and vctrl != last[0]:
        slope = max(slope, (error_ppm - last[1]) * 1e-6 * FTARGET / (vctrl - last[0]))
    return vctrl - error_ppm * 1e-6 * FTARGET / slope


def pump_and_filter(corner, vctrl):
    """The pump's up current into vctrl held at the lock point, and R1, C1 and C2 from the filter's admittance at
    1 kHz (C1 + C2) and 100 MHz (1/R1 and C2), at this corner."""
    vdd = corner.vdd
    loads = "\n".join(f"xd{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                      for node in ("ib_vco", "ib_buf", "ib_quad", "ib_div", "ib_mon"))
    body = f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd 0 bias
* the other blocks' bias inputs
{loads}
{sources(['en', 'preset', 'up', 'upb', 'dn', 'dnb'], [1, 0, 1, 0, 0, 1], vdd)}
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd 0 cp
vvctrl vctrl 0 {vctrl:.6f}
cvl vc_low 0 5f
cvh vc_high 0 5f
vlf lf_in 0 dc {vctrl:.6f} ac 1
xlf lf_in 0 lf
"""
    control = ["op", "let icp = abs(i(vvctrl))", "echo icp $&icp",
               "ac lin 1 1k 1k", "let c_total = imag(-i(vlf)) / (2 * pi * 1e3)", "echo ctotal $&c_total",
               "ac lin 1 100meg 100meg", "let r1 = 1 / real(-i(vlf))", "let c2 = imag(-i(vlf)) / (2 * pi * 1e8)",
               "echo r1 $&r1", "echo c2 $&c2"]
    _, text = corner.script("pump", body, control)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("icp", "ctotal", "r1", "c2"):
            values[words[0]] = float(words[1])
    if len(values) != 4:
        raise SimulationError(f"the pump and filter run printed {sorted(values)}, not icp, ctotal, r1 and c2")
    parts = {"icp": values["icp"], "r1": values["r1"], "c1": values["ctotal"] - values["c2"], "c2": values["c2"]}
    if min(parts.values()) <= 0:
        raise SimulationError(f"the pump and filter run gave {parts}")
    corner.note("pump and filter: " + ", ".join(f"{name} {value:.4g}" for name, value in parts.items()))
    return parts


def predicted_errors(first, cycles, icp, r1, c1, c2, kvco):
    """The linear loop's fb - ref at each of cycles + 1 reference edges from a first error.

    Each edge's pump charge icp * error steps vctrl by q / C2 at once, which R1 spreads into C1 with
    tau = R1 C1 C2 / (C1 + C2) down to q / (C1 + C2); the oscillator's gain turns vctrl into frequency, and a
    faster oscillator brings fb earlier by the integral of its fractional frequency."""
    tau = r1 * c1 * c2 / (c1 + c2)
    errors, charges = [first], []
    for k in range(cycles):
        charges.append(icp * errors[-1])
        area = 0.0
        for j, charge in enumerate(charges):
            begin, end = (k - j) * TREF, (k - j + 1) * TREF
            area += charge / (c1 + c2) * TREF
            area += charge * (1 / c2 - 1 / (c1 + c2)) * tau * (np.exp(-begin / tau) - np.exp(-end / tau))
        errors.append(errors[-1] - kvco / FTARGET * area)
    return np.array(errors)


def edge_counts(ref, osc):
    """Oscillator rising edges counted in each reference period. The count gates are the reference edges moved
    to halfway between two oscillator edges at the start, so that the loop's phase correction (some 20 ps
    against a 200 ps cycle) cannot carry an edge across a gate."""
    before = osc[osc <= ref[0]]
    after = osc[osc > ref[0]]
    if len(before) == 0 or len(after) == 0:
        raise SimulationError("the oscillator has no edge on both sides of the first reference edge")
    offset = (before[-1] + after[0]) / 2 - ref[0]
    gates = ref + offset
    if osc[-1] < gates[-1]:
        raise SimulationError("the oscillator's edges end before the last reference edge")
    return [int(np.count_nonzero((osc >= a) & (osc < b))) for a, b in zip(gates[:-1], gates[1:])]


def ten_figures(waves, vdd, params, cycles=10):
    """The ten cycles after the reference moved: edge counts, the phase error at each reference edge, and the
    correction against the linear loop's prediction from the pump current, filter and oscillator gain."""
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(t, waves["v(xip.xpll.fb)"], vdd / 2, "rise")
    osc = waveform.crossings(t, waves["v(xip.xpll.outp)"] - waves["v(xip.xpll.outn)"], 0.0, "rise")
    if len(ref) < 2:
        raise SimulationError(f"{len(ref)} reference edges")
    # the moved reference: the last cycles + 1 edges, which are one period apart up to the move
    ref = ref[-(cycles + 1):]
    if len(ref) < cycles + 1 or np.max(np.abs(np.diff(ref) - TREF)) > 1e-12:
        raise SimulationError(f"no run of {cycles + 1} reference edges one period apart at the end")
    errors = []
    for edge in ref:
        near = fb[np.abs(fb - edge) < TREF / 2]
        if len(near) != 1:
            raise SimulationError(f"{len(near)} feedback edges within half a period of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    errors = np.array(errors)
    counts = edge_counts(ref, osc)

    predicted = predicted_errors(errors[0], cycles, params["icp"], params["r1"], params["c1"], params["c2"], params["kvco"])
    shrink, expected = errors[0] - errors[-1], errors[0] - predicted[-1]
    correction = shrink / expected if expected != 0 else 0.0
    return {
        "count_error": max(abs(n - RATIO) for n in counts),
        "count_min": min(counts),
        "count_max": max(counts),
        "correction_ok": int(correction >= 0.5 and abs(errors[-1]) < abs(errors[0])),
        "correction_share": correction,
        "phase_start_ps": errors[0] * 1e12,
        "phase_end_ps": errors[-1] * 1e12,
        "phase_predicted_end_ps": predicted[-1] * 1e12,
        "kvco_mhz_per_v": params["kvco"] / 1e6,
    }


def cycle_ppm(osc, edges):
    """The oscillator's error in ppm against 32 cycles a reference period over each interval between two
    consecutive edges, from its rising edges counted with the fractions at both ends."""
    readings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        cycles = waveform.cycles_between(osc, begin, end)
        readings.append((cycles / ((end - begin) * FTARGET) - 1) * 1e6)
    return readings


def ppm_before_step(waves, vdd, cycles=10, prefix=IP):
    """The oscillator's error in ppm over the last two whole reference periods before the reference moved, the
    later one first. These show whether the run started in lock."""
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    osc = waveform.crossings(t, waves[f"v({prefix}outp)"] - waves[f"v({prefix}outn)"], 0.0, "rise")
    if len(ref) < cycles + 4:
        raise SimulationError(f"{len(ref)} reference edges, so the two cycles before the step cannot be read")
    before, step = ref[-(cycles + 4):-(cycles + 1)], ref[-(cycles + 1)]
    if np.max(np.abs(np.diff(before) - TREF)) > 1e-12 or not 0.5 * TREF < step - before[-1] < 1.5 * TREF:
        raise SimulationError(f"the reference edges before the step at {step * 1e9:.3f} ns are not one period apart")
    try:
        earlier, nearer = cycle_ppm(osc, before)
    except waveform.MeasureError as error:
        raise SimulationError(f"the oscillator in the two cycles before the step cannot be read: {error}") from None
    return nearer, earlier


if __name__ == "__main__":
    sys.exit(main())
