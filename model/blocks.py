
import numpy as np

from measure import waveform
from measure.spice import SimulationError, run_ngspice
from model.params import PUMP_POINTS, RATIO, REF_FREQUENCY

FTARGET = RATIO * REF_FREQUENCY
WIRE_VCTRL = 20e-15       # the loop's estimated vctrl route, as in pll_top
BIAS_LOADS = ["ib_vco", "ib_buf", "ib_quad", "ib_div", "ib_mon"]


class MeasureFailure(SimulationError):
    pass


def read_table(path):
    """A wrdata file with one header line: a dict of columns by lower-case name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureFailure(f"cannot read {path}: {error.strerror}") from None
    if len(header) < 2 or not rows or any(len(row) != len(header) for row in rows):
        raise MeasureFailure(f"{path}: no header or a ragged table")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureFailure(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureFailure(f"{path}: a value is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(header)}


def run_control(corner, name, body, control, outputs):
    """One ngspice run of the corner's cells with its own control lines; returns the wrdata tables."""
    lines = [f"* {name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', body, ".options method=trap",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    run_ngspice(corner.folder, name, lines)
    return [read_table(corner.folder / output) for output in outputs]


def drivers(levels, vdd):
    # static logic levels through 1 kOhm, as the logic's outputs would drive them
    lines = []
    for node, level in levels.items():
        lines += [f"v_{node} {node}_drv 0 {vdd if level else 0}", f"r_{node} {node}_drv {node} 1k"]
    return "\n".join(lines)


def bias_block(vdd):
    loads = "\n".join(f"xd{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                      for node in BIAS_LOADS)
    return f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
xbias iref en ib_cp {' '.join(BIAS_LOADS)} vdd 0 bias
* the other blocks' bias inputs
{loads}"""


def crossing(x, y, level):
    """x where y first passes level, interpolated; an error if it never does."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    side = y > level
    change = np.nonzero(side[:-1] != side[1:])[0]
    if len(change) == 0:
        raise MeasureFailure(f"the signal never passes {level:.3f}")
    i = change[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# PUMP

PUMP_STATES = {
    "up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1},
    "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0},
    "off": {"up": 0, "upb": 1, "dn": 0, "dnb": 1},
}


def pump(corner):
    """Up and dn currents over vctrl, the idle current, the window comparators and the preset source."""
    vdd = corner.vdd
    body = f"""{bias_block(vdd)}
{drivers({'en': 1, 'preset': 0, **PUMP_STATES['off']}, vdd)}
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd 0 cp
vvc vctrl 0 {vdd / 2}
cvl vc_low 0 5f
cvh vc_high 0 5f
"""
    grid = np.linspace(0, vdd, PUMP_POINTS)
    control = []
    for state in ("up", "dn"):
        control += [f"alter v_{node} dc = {vdd * level}" for node, level in PUMP_STATES[state].items()]
        control += [f"dc vvc 0 {vdd:.6g} {grid[1]:.6g}", f"wrdata pump_{state}.txt i(vvc)"]
    control += [f"alter v_{node} dc = {vdd * level}" for node, level in PUMP_STATES["off"].items()]
    control += [f"dc vvc 0 {vdd:.6g} 0.002", "wrdata pump_off.txt i(vvc) v(vc_low) v(vc_high)"]
    control += [f"alter v_preset dc = {vdd}", f"dc vvc {vdd / 2 - 0.1:.6g} {vdd / 2 + 0.1:.6g} 0.05", "wrdata pump_preset.txt i(vvc)"]
    up, dn, off, preset = run_control(corner, "pump", body, control, ["pump_up.txt", "pump_dn.txt", "pump_off.txt", "pump_preset.txt"])
    return pump_figures(vdd, grid, up, dn, off, preset)


def pump_figures(vdd, grid, up, dn, off, preset):
    # The source's branch current runs from vctrl through it, so current into vctrl reads positive.
    for table in (up, dn):
        if len(table["i(vvc)"]) != len(grid):
            raise MeasureFailure(f"the pump sweep gave {len(table['i(vvc)'])} points, not {len(grid)}")
    i_up, i_dn = up["i(vvc)"], -dn["i(vvc)"]
    middle = len(grid) // 2
    if not (i_up[middle] > 0 and i_dn[middle] > 0):
        raise MeasureFailure(f"the pump gives {i_up[middle] * 1e6:.1f} uA up and {i_dn[middle] * 1e6:.1f} uA dn at vdd/2")
    level = vdd / 2
    sweep = off[next(name for name in off if name not in ("i(vvc)", "v(vc_low)", "v(vc_high)"))]
    idle = float(np.interp(level, sweep, off["i(vvc)"]))
    window_low = crossing(sweep, off["v(vc_low)"], level)
    window_high = crossing(sweep, off["v(vc_high)"], level)
    if not (off["v(vc_low)"][0] > level and off["v(vc_low)"][-1] < level):
        raise MeasureFailure("vc_low is not raised at the bottom of vctrl and clear at the top")
    if not (off["v(vc_high)"][0] < level and off["v(vc_high)"][-1] > level):
        raise MeasureFailure("vc_high is not clear at the bottom of vctrl and raised at the top")
    points = preset[next(name for name in preset if name != "i(vvc)")]
    current = preset["i(vvc)"]
    slope, offset = np.polyfit(points, current, 1)
    if slope >= 0:
        raise MeasureFailure("the preset does not pull vctrl towards its level")
    return {
        "pump_vctrl": list(grid), "pump_up": list(i_up), "pump_dn": list(i_dn), "pump_idle": idle,
        "window_low": window_low, "window_high": window_high,
        "preset_resistance": -1 / slope, "preset_level": -offset / slope,
    }


# PHASE DETECTOR

PULSE_ERROR = 250e-12     # the settling run's step
SLIP_ERROR = 2.5e-9
TREF = 1 / REF_FREQUENCY


def clock(edges, vdd, high=TREF / 2, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def pfd(corner):
    """The pfd driving the pump and filter, one reference cycle each: aligned edges, fb 250 ps late, fb 250 ps
    early, aligned again, then fb 2.5 ns late, which the lock sampler must flag. The charge into the filter in
    each cycle gives the pump's current as the pfd's pulses switch it."""
    vdd = corner.vdd
    ref = [0.5e-9 + k * TREF for k in range(5)]
    fb = [ref[0], ref[1] + PULSE_ERROR, ref[2] - PULSE_ERROR, ref[3], ref[4] + SLIP_ERROR]
    stop = ref[4] + SLIP_ERROR + 1.5e-9
    body = f"""{bias_block(vdd)}
{drivers({'en': 1, 'preset': 0}, vdd)}
vref ref_drv 0 {clock(ref, vdd)}
rref ref_drv ref 100
vfb fb_drv 0 {clock(fb, vdd)}
rfb fb_drv fb 100
xpfd ref fb up upb dn dnb phase_slip vdd 0 pfd
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd 0 cp
vsense vctrl filter 0
xlf filter 0 lf
cw_vctrl vctrl 0 {WIRE_VCTRL}
cslip phase_slip 0 5f
.ic v(vctrl)={vdd / 2} v(filter)={vdd / 2} v(xlf.nz)={vdd / 2} v(xpfd.up_bar)={vdd} v(xpfd.dn_bar)={vdd}
"""
    probes = ["v(ref)", "v(up)", "v(dn)", "v(xpfd.ref_late)", "v(phase_slip)", "i(vsense)"]
    control = [f"tran 1p {stop:.6g} 0 5p", f"wrdata pfd.txt {' '.join(probes)}"]
    (waves,) = run_control(corner, "pfd", body, control, ["pfd.txt"])
    waves["time"] = waves.pop(next(iter(waves)))
    return pfd_figures(waves, vdd, ref)


def integral(t, y, start, stop):
    keep = (t >= start) & (t <= stop)
    t, y = t[keep], y[keep]
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2))


def pfd_figures(waves, vdd, ref_edges):
    t, level = waves["time"], vdd / 2
    cycle = [(a - 0.5e-9, a + TREF - 0.5e-9) for a in ref_edges]
    try:
        ref = waveform.crossings(t, waves["v(ref)"], level, "rise")
        widths = []
        for name in ("v(up)", "v(dn)"):
            rise = waveform.crossings(t, waves[name], level, "rise")
            fall = waveform.crossings(t, waves[name], level, "fall")
            if len(rise) < 1 or len(fall) < 1 or fall[0] < rise[0] or fall[0] > cycle[0][1]:
                raise MeasureFailure(f"{name} gave no pulse for aligned edges")
            widths.append(fall[0] - rise[0])
        up_rise = waveform.crossings(t, waves["v(up)"], level, "rise")[0]
        sample = waveform.crossings(t, waves["v(xpfd.ref_late)"], level, "rise")[0]
        flags = waveform.crossings(t, waves["v(phase_slip)"], level, "rise")
        flags = flags[flags > ref_edges[4]]
    except waveform.MeasureError as error:
        raise MeasureFailure(f"pfd run: {error}") from None
    if len(ref) != len(ref_edges):
        raise MeasureFailure(f"the pfd run has {len(ref)} reference edges, not {len(ref_edges)}")

    # the register wakes up high, so it is read just before the flagged cycle, after two 250 ps errors
    if np.interp(ref_edges[4], t, waves["v(phase_slip)"]) > level:
        raise MeasureFailure("phase_slip is high after 250 ps errors")
    if len(flags) < 1:
        raise MeasureFailure("phase_slip stayed low with fb 2.5 ns late")

    # charge into the filter in each cycle, less the aligned cycles' own
    charge = [integral(t, waves["i(vsense)"], a, b) for a, b in cycle[:4]]
    aligned = (charge[0] + charge[3]) / 2
    return {
        "pfd_reset_width": float(np.mean(widths)),
        "pfd_sample_delay": float(sample - up_rise),
        "pfd_flag_delay": float(flags[0] - ref[4]),
        "pulse_up": float((charge[1] - aligned) / PULSE_ERROR),
        "pulse_dn": float((aligned - charge[2]) / PULSE_ERROR),
    }


# FILTER AND VCTRL PIN

def filter_parts(corner):
    """R1, C1 and C2 fitted to the filter's admittance, and the capacitance that the rest of the loop hangs on vctrl."""
    vdd = corner.vdd
    body = f"""vlf lf_in 0 dc {vdd / 2} ac 1
xlf lf_in 0 lf
{bias_block(vdd)}
{drivers({'en': 1, 'preset': 0, **PUMP_STATES['off'], 'band0': 1, 'band1': 1, 'band2': 1, 'band3': 0}, vdd)}
vpin vctrl 0 dc {vdd / 2} ac 1
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd 0 cp
xvco outp outn ct vctrl band0 band1 band2 band3 en ib_vco vdd 0 vco
xcoil outp outn ct 0 coil
cw_vctrl vctrl 0 {WIRE_VCTRL}
"""
    control = ["ac dec 10 1k 1g", "let ylf = -i(vlf)", "let ypin = -i(vpin)",
               "wrdata filter.txt real(ylf) imag(ylf) real(ypin) imag(ypin)"]
    (table,) = run_control(corner, "filter", body, control, ["filter.txt"])
    columns = list(table.values())
    frequency = columns[0]
    admittance = columns[1] + 1j * columns[2]
    pin = columns[3] + 1j * columns[4]
    parts = fit_filter(frequency, admittance)
    # read in the loop's band, below the corner of the varactor gates' bias resistors
    band = (frequency >= 100e3) & (frequency <= 10e6)
    parts["c_pin"] = float(np.median(pin.imag[band] / (2 * np.pi * frequency[band])))
    if not parts["c_pin"] > 0:
        raise MeasureFailure("the vctrl pin's capacitance is not positive")
    return parts


def fit_filter(frequency, admittance):
    """R1 in series with C1, C2 across: Y = jwC2 + jwC1 / (1 + jwR1C1). C2 is found as the value that makes
    the series branch's resistance flat over frequency."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if len(w) < 10 or not np.all(np.isfinite(y)):
        raise MeasureFailure("the filter sweep is too short or not finite")

    def branch(c2):
        with np.errstate(divide="ignore", invalid="ignore"):
            z = 1 / (y - 1j * w * c2)
            r1 = np.median(z.real)
            c1 = np.median(-1 / (w * z.imag))
            model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
            residue = float(np.max(np.abs(model - y) / np.abs(y)))
        return r1, c1, residue if np.isfinite(residue) else np.inf

    total = float(y.imag[0] / w[0])
    grid = np.linspace(0.001, 0.5, 500) * total
    residues = [branch(c2)[2] for c2 in grid]
    best = int(np.argmin(residues))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if branch(a)[2] < branch(b)[2]:
            high = b
        else:
            low = a
    c2 = (low + high) / 2
    r1, c1, residue = branch(c2)
    if not (residue <= 0.02 and min(r1, c1, c2) > 0):
        raise MeasureFailure(f"the filter does not fit R1 with C1 and C2 across (residue {residue:.3f})")
    return {"r1": float(r1), "c1": float(c1), "c2": float(c2)}


# OSCILLATOR AND DIVIDERS

def choose_band(table):
    """The logic's search on a table of every band at the preset: successive approximation on band 0 being the
    fastest, then the nearer of the final band and its neighbour across the target."""
    band = 0
    for bit in (3, 2, 1, 0):
        if table[band | (1 << bit)] > FTARGET:
            band |= 1 << bit
    neighbour = band + 1 if table[band] > FTARGET else band - 1
    if 0 <= neighbour <= 15 and abs(table[neighbour] - FTARGET) < abs(table[band] - FTARGET):
        band = neighbour
    return band
