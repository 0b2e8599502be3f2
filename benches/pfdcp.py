#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import Corner, SimulationError, run_ngspice  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402
from measure.report import cpu_seconds, print_figures, run_bench  # noqa: E402

FREF = 156.25e6
PERIOD = 1 / FREF
START = 4e-9              # first reference edge
EDGE = 50e-12
BEFORE = 1e-9             # a cycle's charge is counted from 1 ns before its reference edge
STEP = 1e-12
LARGEST_STEP = 25e-12     # over 250 points a reference cycle
WINDOW_LOW = 0.40         # vctrl window, low end; the high end is vdd - 0.45

# The oscillator gain at the lock point is not measured here, since finding the lock band takes a search over
# every band. It is the design's 105 MHz/V at the top of its 25 % spread, so the spur is an upper bound.
KVCO = 105e6 * 1.25

# Skews of fb behind ref in the search run, each held for two cycles after one cycle at zero skew. Only the
# second cycle of each pair is counted, because the pump's nodes carry part of a cycle's charge into the next.
SKEWS = [-45e-12, -15e-12, 15e-12, 45e-12]
HOLD = 2
SEARCH = [0.0] + [skew for skew in SKEWS for _ in range(HOLD)]
COUNTED = [1 + HOLD * k + HOLD - 1 for k in range(len(SKEWS))]
SPUR_CYCLES = 3           # one to settle, then the two measured


# MEASUREMENTS

def integral(values, t):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(t)) / 2)


def cycle_charges(t, current, edges, before=BEFORE, period=PERIOD):
    """Charge delivered in each reference period, from `before` ahead of each edge to one period later."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise MeasureError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("the current holds a NaN or an infinite value")
    if len(edges) == 0:
        raise MeasureError("no reference edges to count charge from")
    charges = []
    for edge in edges:
        start, stop = edge - before, edge - before + period
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"the waveform does not cover the cycle at {edge * 1e9:.2f} ns")
        grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        charges.append(integral(np.interp(grid, t, current), grid))
    return np.array(charges)


def zero_offset(offsets, charges):
    """Skew at which the net charge per cycle is zero, interpolated linearly between the two neighbouring
    skews whose charges differ in sign, and the charge's slope there."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise MeasureError("the offset search needs two or more skews, each with one charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or charge is not a number")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasureError("two charges were measured at the same skew")
    for k in range(len(offsets) - 1):
        q0, q1 = charges[k], charges[k + 1]
        if q0 <= 0 < q1 or q0 < 0 <= q1:
            slope = (q1 - q0) / (offsets[k + 1] - offsets[k])
            return float(offsets[k] - q0 / slope), float(slope)
        if q0 > 0 >= q1:
            raise MeasureError("the net charge falls as fb comes later: up and dn are swapped")
    raise MeasureError(f"the net charge keeps one sign from {offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")


def secant(offset, residue, slope):
    """One secant step from a run whose net charge per cycle was `residue`."""
    if not (math.isfinite(offset) and math.isfinite(residue) and math.isfinite(slope)):
        raise MeasureError("the secant step needs finite numbers")
    if slope <= 0:
        raise MeasureError("the net charge must rise as fb comes later")
    return offset - residue / slope


def fundamental(t, v, start, period, cycles=1):
    """Amplitude of the component at 1/period over whole cycles from start, after the line through the
    window's end points is taken off, so that a slow drift adds nothing."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and voltage must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the voltage holds a NaN or an infinite value")
    if period <= 0 or cycles < 1:
        raise MeasureError("the period and the number of cycles must be positive")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the waveform does not cover the window")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * (grid - start) / (stop - start))
    angle = 2 * np.pi * (grid - start) / period
    cosine = integral(values * np.cos(angle), grid)
    sine = integral(values * np.sin(angle), grid)
    return 2 * math.hypot(cosine, sine) / (stop - start)


def spur_dbc(kvco, ripple, fref=FREF):
    """Narrow-band FM: a ripple of amplitude `ripple` at fref puts each sideband at Kvco x ripple / (2 fref)."""
    if not (kvco > 0 and ripple > 0 and fref > 0):
        raise MeasureError("the spur needs a positive gain, ripple and reference frequency")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def worst_spur(spurs):
    values = np.asarray(list(spurs), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite spur to take the worst of")
    return float(values.max())


# DECKS

def body(vdd, fb_source):
    return f"""
.param vlock={vdd / 2}
.param skew=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg
venable enable_source 0 {vdd}
renable enable_source en 1k
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd 0 bias
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CLOCKS
vref ref_source 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rref_in ref_source ref 100
{fb_source}
rfb_in fb_source fb 100

* PFD, PUMP AND FILTER
xpfd ref fb up upb dn dnb phase_slip vdd 0 pfd
cslip phase_slip 0 5f
vpreset preset_source 0 0
rpreset preset_source preset 1k
xcp up upb dn dnb pump preset vc_low vc_high ib_cp vdd 0 cp
cflag_low vc_low 0 5f
cflag_high vc_high 0 5f
vmeter pump vctrl 0
xlf vctrl 0 lf

* OSCILLATOR
* The oscillator is held off so that its tank does not set the time step. Its varactor gates keep their
* ladder bias, so vctrl sees the same pin.
venable_vco enable_vco_source 0 0
renable_vco enable_vco_source enable_vco 1k
vband band_source 0 0
rband0 band_source band0 1k
rband1 band_source band1 1k
rband2 band_source band2 1k
rband3 band_source band3 1k
xvco tankp tankn ct vctrl band0 band1 band2 band3 enable_vco ib_vco vdd 0 vco
xcoil tankp tankn ct 0 coil

* the pfd starts idle, with the filter at the lock point
.ic v(vctrl)={{vlock}} v(xlf.nz)={{vlock}} v(xpfd.up_bar)={vdd} v(xpfd.dn_bar)={vdd}
"""


def search_source(vdd):
    points = ["0 0"]
    for cycle, skew in enumerate(SEARCH):
        rise = START + cycle * PERIOD + skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return f"vfb fb_source 0 pwl({' '.join(points)})"


def spur_source(vdd):
    return f"vfb fb_source 0 pulse(0 {vdd} {{{START}+skew}} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"


def simulate(corner, name, text, cases, probes, stop):
    """One ngspice run: a transient for each case, a case being parameter values, so the kit loads once."""
    control = []
    for number, case in enumerate(cases):
        control += [f"alterparam {key}={value:.6e}" for key, value in case.items()]
        control += ["reset", f"tran {STEP:.3e} {stop:.6e} 0 {LARGEST_STEP:.3e}",
                    f"wrdata {name}_{number}.txt {' '.join(probes)}", "destroy all"]
    # trtol 1 in place of 7: the default step control leaves about 1 fC of error in a cycle's charge
    lines = [f"* {name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', text,
             ".options method=trap trtol=1", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control + [".endc", ".end"]
    for number in range(len(cases)):
        (corner.folder / f"{name}_{number}.txt").unlink(missing_ok=True)
    run_ngspice(corner.folder, name, lines)
    try:
        return [read_wrdata(corner.folder / f"{name}_{number}.txt") for number in range(len(cases))]
    except MeasureError as error:
        raise SimulationError(f"ngspice run {name} wrote no usable waveform: {error}") from None


# BENCH

def main():
    corner = Corner()
    vdd = corner.vdd
    levels = {"low": WINDOW_LOW, "mid": vdd / 2, "high": vdd - 0.45}
    probes = ["v(vctrl)", "i(vmeter)"]

    # offset search at each lock point
    stop = START + len(SEARCH) * PERIOD - BEFORE + 0.1e-9
    runs = simulate(corner, "search", body(vdd, search_source(vdd)), [{"vlock": v} for v in levels.values()], probes, stop)
    edges = START + PERIOD * np.array(COUNTED)
    offsets, slopes, currents = {}, {}, {}
    for (name, level), waves in zip(levels.items(), runs):
        charges = cycle_charges(waves["time"], waves["i(vmeter)"], edges)
        for skew, charge in zip(SKEWS, charges):
            corner.note(f"vctrl {level:.3f} V, fb {skew * 1e12:+.0f} ps late: {charge * 1e15:+.3f} fC a cycle")
        offsets[name], slopes[name] = zero_offset(SKEWS, charges)
        currents[name] = np.interp(0.0, SKEWS, charges) / PERIOD

    # a steady run at the skew found, then one at a secant step from it
    stop = START + SPUR_CYCLES * PERIOD - BEFORE + 0.1e-9
    first = START + (SPUR_CYCLES - 2) * PERIOD - BEFORE
    measured = [first + BEFORE, first + BEFORE + PERIOD]
    skews = {name: [offsets[name]] for name in levels}
    residues = {name: [] for name in levels}
    for step in ("steady", "spur"):
        cases = [{"vlock": level, "skew": skews[name][-1]} for name, level in levels.items()]
        runs = simulate(corner, step, body(vdd, spur_source(vdd)), cases, probes, stop)
        for (name, level), waves in zip(levels.items(), runs):
            residue = cycle_charges(waves["time"], waves["i(vmeter)"], measured).mean()
            corner.note(f"{step} run, vctrl {level:.3f} V, fb {skews[name][-1] * 1e12:+.2f} ps late: "
                        f"{residue * 1e15:+.3f} fC a cycle")
            residues[name].append(residue)
            if step == "steady":
                skews[name].append(secant(skews[name][-1], residue, slopes[name]))

    # the offset from a last secant step, and the ripple of the second run, which is the nearer to zero charge
    figures = {}
    for (name, level), waves in zip(levels.items(), runs):
        skew, residue = skews[name][-1], residues[name][-1]
        offset = secant(skew, residue, slopes[name])
        ripple = fundamental(waves["time"], waves["v(vctrl)"], first, PERIOD, 2)
        corner.note(f"vctrl {level:.3f} V: offset {offset * 1e12:+.2f} ps, ripple {ripple * 1e6:.2f} uV at fref "
                    f"with fb {skew * 1e12:+.2f} ps late")
        figures[f"spur_{name}_dbc"] = spur_dbc(KVCO, ripple)
        figures[f"ripple_{name}_uv"] = ripple * 1e6
        figures[f"offset_{name}_ps"] = offset * 1e12
        figures[f"net_{name}_ua"] = currents[name] * 1e6
        figures[f"residue_{name}_ps"] = (skew - offset) * 1e12

    figures["spur_dbc"] = worst_spur(figures[f"spur_{name}_dbc"] for name in levels)
    figures["offset_ps"] = figures["offset_mid_ps"]
    figures["kvco_assumed_mhz_per_v"] = KVCO / 1e6
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "pfdcp", (MeasureError, SimulationError, OSError, KeyError, ValueError))
