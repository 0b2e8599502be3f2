#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.spice import Corner, SimulationError  # noqa: E402

FREF = 156.25e6
RATIO = 32
FTARGET = RATIO * FREF
TREF = 1 / FREF
OSC_STEP = 2e-12          # 100 points a 5 GHz cycle
WINDOW_LOW = 0.40         # vctrl window, low end; the high end is vdd - 0.45
PHASES = ["i", "q", "ib", "qb"]
TRIM_MID = [0, 0, 0, 0, 0, 1]  # code 32, LSB first


def bits(prefix, values):
    return " ".join(f"{prefix}{n}" for n in range(len(values)))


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


class Loop:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.window = (WINDOW_LOW, self.vdd - 0.45)

    # OSCILLATOR

    def oscillator_deck(self, band, vctrl):
        vdd = self.vdd
        return f"""vsupply vdd 0 {vdd}
ibvco vdd ibvco 20u
rbvco vdd ibvco 10meg
ibbuf vdd ibbuf 20u
rbbuf vdd ibbuf 10meg
vvctrl vctrl_drv 0 {vctrl}
rvctrl vctrl_drv vctrl 1k
{sources(['band0', 'band1', 'band2', 'band3', 'en'], band_levels(band) + [1], vdd)}
xvco outp outn ct vctrl band0 band1 band2 band3 en ibvco vdd 0 vco
xcoil outp outn ct 0 coil
xvcobuf outp outn clkp clkn ibbuf vdd 0 vcobuf
* quad clock pairs and wire, estimated
cclkp clkp 0 40f
cclkn clkn 0 40f
* start-up kick into one side of the tank
ikick 0 outp pulse(0 5m 0 20p 20p 100p 1)
"""

    def oscillator_frequencies(self, name, points):
        """Frequency at each (band, vctrl) point, every point a transient of one ngspice run."""
        vdd = self.vdd
        cases = [{**{f"v_band{n}": vdd * level for n, level in enumerate(band_levels(band))}, "vvctrl": vctrl} for band, vctrl in points]
        runs = self.corner.sweep(name, self.oscillator_deck(*points[0]), ["v(outp)", "v(outn)"], (OSC_STEP, 8e-9, OSC_STEP), cases)
        found = []
        for (band, vctrl), waves in zip(points, runs):
            t, v = waves["time"], waves["v(outp)"] - waves["v(outn)"]
            late = t > 4e-9
            swing = np.ptp(v[late])
            if swing < 0.2:
                raise SimulationError(f"the oscillator on band {band} at vctrl {vctrl:.3f} V swings {swing:.3f} V: it did not start")
            frequency = waveform.frequency(t[late], v[late], 0.0)
            self.corner.note(f"band {band:2d} vctrl {vctrl:.3f} V: {frequency / 1e9:.5f} GHz, swing {swing:.3f} V")
            found.append(frequency)
        return found

    def band_search(self):
        # the logic's search on the table of every band at the preset: successive approximation, band code 0
        # being the fastest, then the nearer of the final band and its neighbour across the target
        preset = self.vdd / 2
        table = self.oscillator_frequencies("bands", [(band, preset) for band in range(16)])
        band = 0
        for bit in (3, 2, 1, 0):
            if table[band | (1 << bit)] > FTARGET:
                band |= 1 << bit
        neighbour = band + 1 if table[band] > FTARGET else band - 1
        if 0 <= neighbour <= 15 and abs(table[neighbour] - FTARGET) < abs(table[band] - FTARGET):
            band = neighbour
        self.corner.note(f"band search ends on band {band} at {table[band] / 1e9:.5f} GHz")
        return band

    def fit_oscillator(self, band):
        low, high = self.window
        levels = np.linspace(low + 0.05, high - 0.05, 5)
        freqs = np.array(self.oscillator_frequencies("tuning", [(band, v) for v in levels]))
        mid = self.vdd / 2
        kv2, kv1, f0 = np.polyfit(levels - mid, freqs, 2)
        residue = np.max(np.abs(np.polyval([kv2, kv1, f0], levels - mid) - freqs))
        self.corner.note(f"fit: f0 {f0 / 1e9:.5f} GHz, kv1 {kv1 / 1e6:.2f} MHz/V, kv2 {kv2 / 1e6:.2f} MHz/V2, residue {residue / 1e6:.3f} MHz")
        if not (freqs.min() <= FTARGET <= freqs.max()):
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

    def chain_deck(self, band, vctrl):
        vdd = self.vdd
        skew, duty = trim_ports()
        codes = TRIM_MID * 8
        return f"""vsupply vdd 0 {vdd}
ibvco vdd ibvco 20u
rbvco vdd ibvco 10meg
ibbuf vdd ibbuf 20u
rbbuf vdd ibbuf 10meg
ibquad vdd ibquad 20u
rbquad vdd ibquad 10meg
ibdiv vdd ibdiv 20u
rbdiv vdd ibdiv 10meg
vvctrl vctrl_drv 0 {vctrl}
rvctrl vctrl_drv vctrl 1k
{sources(['band0', 'band1', 'band2', 'band3', 'en'], band_levels(band) + [1], vdd)}
{sources(skew + duty, codes, vdd)}
xvco outp outn ct vctrl band0 band1 band2 band3 en ibvco vdd 0 vco
xcoil outp outn ct 0 coil
xvcobuf outp outn clkp clkn ibbuf vdd 0 vcobuf
xquad clkp clkn i q ib qb ical icalb {' '.join(skew)} {' '.join(duty)} ibquad vdd 0 quad
xdiv2 ical icalb div1250 ibdiv vdd 0 div2
xtspc8 div1250 fb vdd 0 tspc8
* lane loads
xli i 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlq q 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlib ib 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* pfd input and wire, estimated
cfb fb 0 20f
ikick 0 outp pulse(0 5m 0 20p 20p 100p 1)
"""

    def fit_dividers(self, band, vctrl):
        stop = 24e-9
        waves = self.corner.run("dividers", self.chain_deck(band, vctrl), ["v(outp)", "v(outn)", "v(fb)"], (OSC_STEP, stop, OSC_STEP))
        t = waves["time"]
        osc = waveform.crossings(t, waves["v(outp)"] - waves["v(outn)"], 0.0, "rise")
        fb = waveform.crossings(t, waves["v(fb)"], self.vdd / 2, "rise")
        fb = fb[(fb > 6e-9) & (fb < osc[-1])]
        if len(fb) < 2:
            raise SimulationError(f"the dividers gave {len(fb)} feedback edges after 6 ns: they do not divide")
        counts = [waveform.cycles_between(osc, a, b) for a, b in zip(fb[:-1], fb[1:])]
        ratio = float(np.round(np.mean(counts)))
        if ratio != RATIO:
            raise SimulationError(f"the dividers divide by {np.mean(counts):.3f}, not {RATIO}")
        frequency = waveform.frequency(t[t > 6e-9], (waves["v(outp)"] - waves["v(outn)"])[t > 6e-9], 0.0)
        # the oscillator's phase at each feedback edge, in cycles, modulo the ratio: the divider's lag
        index = np.arange(len(osc), dtype=float)
        lag = float(np.mean(np.interp(fb, osc, index) % RATIO))
        delay = lag / frequency
        self.corner.note(f"dividers: ratio {np.mean(counts):.4f}, oscillator {frequency / 1e9:.5f} GHz, lag {lag:.3f} cycles ({delay * 1e12:.1f} ps)")
        return {"lag": lag, "delay": delay, "frequency": frequency}


def settle(corner):
    loop = Loop(corner)
    vdd = corner.vdd
    band = loop.band_search()
    fit = loop.fit_oscillator(band)
    dividers = loop.fit_dividers(band, loop.lock_vctrl(fit))

    # ref crosses vdd/2 about 25 ps into its edge; fb starts one step late
    # The oscillator's start phase is free, so it alone places the first fb edge; the dividers' lag
    # only shifts it and is kept for the record.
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
    stop = 3e-6
    waves = corner.run("settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(xosc.dev)"], (1e-12, stop, 25e-12),
                       includes=[ROOT / "benches/behavioural/osc_div.sp"])
    return settle_figures(waves, vdd, stop)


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
    figures["cpu_s"] = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def ip_deck(loop, band, vctrl, ref_delay, clamp=False):
    vdd = loop.vdd
    skew, duty = trim_ports()
    monitor_in = ["mon_en", "mon_arm", "mon_sel0", "mon_sel1", "mon_pol", "mon_chop"] + [f"mon_code{n}" for n in range(7)] + ["mon_bypass", "mon_rst"]
    monitor_out = [f"mon_count{n}" for n in range(7)] + ["mon_over", "mon_done", "mon_slow_div", "mon_fast_div"]
    if ref_delay is None:
        reference = "vref ref_drv 0 0"
    else:
        # A pulse source stalled this run at one of its corners (time step too small), so the
        # reference is a squared sine with no breakpoints: 50 ps edges, rising through vdd/2 at
        # ref_delay and every period after it, low before.
        reference = (f"bref ref_drv 0 v = {vdd / 2}*(1 + tanh(45*sin({2 * np.pi * FREF:.10e}*(time - {ref_delay:.6e}))))"
                     f"*(time > {ref_delay - TREF / 2:.6e})")
    loads = "\n".join(f"c_{node} {node} 0 5f" for node in monitor_out + ["phase_slip", "vc_low", "vc_high"])
    lanes = "\n".join(f"xlane_{p} clk_{p} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for p in PHASES)
    ports = ["ref", "iref", "en", "preset", "band0", "band1", "band2", "band3", *skew, *duty, "clk_i", "clk_q", "clk_ib", "clk_qb",
             "phase_slip", "vc_low", "vc_high", *monitor_in, *monitor_out, "vdd", "0"]
    # monitor idle: disarmed, digitizer held in reset
    idle = [0] * 14 + [1]
    return f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
{reference}
rref ref_drv ref 100
{sources(['en', 'preset', 'band0', 'band1', 'band2', 'band3'], [1, 0] + band_levels(band), vdd)}
{sources(skew + duty, TRIM_MID * 8, vdd)}
{sources(monitor_in, idle, vdd)}
xip {' '.join(ports)} proquad
* lane loads, 200 fF each
{lanes}
* logic inputs, estimated
{loads}
ikick 0 xip.xpll.outp pulse(0 5m 0 20p 20p 100p 1)
* the pfd starts idle, with neither pump switch on
.ic v(xip.xpll.vctrl)={vctrl} v(xip.xpll.xlf.nz)={vctrl} v(xip.xpll.xpfd.up_bar)={vdd} v(xip.xpll.xpfd.dn_bar)={vdd}
""" + (f"* vctrl held against the pump\nvclamp vctrl_hold 0 {vctrl}\nrclamp vctrl_hold xip.xpll.vctrl 1\n" if clamp else "")


def ten(corner):
    loop = Loop(corner)
    vdd = corner.vdd
    band = loop.band_search()
    fit = loop.fit_oscillator(band)
    first_guess = loop.lock_vctrl(fit)
    slope = fit["kv1"] + 2 * fit["kv2"] * (first_guess - fit["vmid"])
    includes = [ROOT / "spice/pll_top.sp", ROOT / "spice/proquad.sp"]
    probes = ["v(ref)", "v(xip.xpll.fb)", "v(xip.xpll.outp)", "v(xip.xpll.outn)", "v(xip.xpll.vctrl)", "v(xip.xpll.xlf.nz)"]

    # The whole IP's oscillator runs a few MHz off the oscillator bench's, so it is read in place,
    # with vctrl held, and vctrl is moved to the lock point before the run.
    waves = corner.run("ten_clamped", ip_deck(loop, band, first_guess, None, clamp=True), probes, (OSC_STEP, 14e-9, 2 * OSC_STEP), includes)
    t, tank = waves["time"], waves["v(xip.xpll.outp)"] - waves["v(xip.xpll.outn)"]
    frequency = waveform.frequency(t[t > 6e-9], tank[t > 6e-9], 0.0)
    vctrl = first_guess + (FTARGET - frequency) / slope
    corner.note(f"whole IP at vctrl {first_guess:.4f} V runs at {frequency / 1e9:.5f} GHz")
    corner.note(f"ten-cycle run starts at vctrl {vctrl:.4f} V on band {band}, oscillator gain {slope / 1e6:.1f} MHz/V")

    # where the first feedback edge falls with the reference held low
    waves = corner.run("ten_start", ip_deck(loop, band, vctrl, None), probes, (OSC_STEP, 9e-9, 2 * OSC_STEP), includes)
    fb = waveform.crossings(waves["time"], waves["v(xip.xpll.fb)"], vdd / 2, "rise")
    fb = fb[fb > 1e-9]
    if len(fb) == 0:
        raise SimulationError("no feedback edge in the first 9 ns of the whole IP: it does not start")

    # the reference leads the feedback by a small error, so the loop must speed up
    lead = 60e-12
    ref_delay = fb[0] - lead
    stop = ref_delay + 10.4 * TREF
    waves = corner.run("ten", ip_deck(loop, band, vctrl, ref_delay), probes, (OSC_STEP, stop, 2 * OSC_STEP), includes)
    figures = ten_figures(waves, vdd, slope)
    figures["vctrl_start_v"] = vctrl
    return figures


def ten_figures(waves, vdd, slope):
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")[:11]
    fb = waveform.crossings(t, waves["v(xip.xpll.fb)"], vdd / 2, "rise")
    osc = waveform.crossings(t, waves["v(xip.xpll.outp)"] - waves["v(xip.xpll.outn)"], 0.0, "rise")
    if len(ref) < 11:
        raise SimulationError(f"{len(ref)} reference edges, eleven needed for ten cycles")
    fb = fb[(fb > ref[0] - TREF / 2) & (fb < ref[-1] + TREF / 2)]
    if len(fb) != 11:
        raise SimulationError(f"{len(fb)} feedback edges beside eleven reference edges")

    # Oscillator cycles in each reference cycle and in each feedback cycle, from the interpolated
    # phase, to the nearest whole cycle. Counting edges inside each window instead reads 31 whenever a
    # slightly slow oscillator's edge falls just outside it.
    counts = [round(waveform.cycles_between(osc, a, b)) for edges in (ref, fb) for a, b in zip(edges[:-1], edges[1:])]
    errors = fb - ref

    # the integrating capacitor's voltage moves the oscillator towards the reference
    integral = waves["v(xip.xpll.xlf.nz)"]
    before = np.interp(ref[0], t, integral)
    after = float(np.mean(integral[(t > ref[-2]) & (t < ref[-1])]))
    speed_up = errors[0] > 0
    moved = (after - before) * np.sign(slope)
    right = moved > 50e-6 if speed_up else moved < -50e-6
    return {
        "count_error": max(abs(n - RATIO) for n in counts),
        "correction_ok": int(bool(right)),
        "phase_start_ps": errors[0] * 1e12,
        "phase_end_ps": errors[-1] * 1e12,
        "integral_shift_mv": (after - before) * 1e3,
        "kvco_mhz_per_v": slope / 1e6,
    }


if __name__ == "__main__":
    sys.exit(main())
