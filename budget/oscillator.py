import re

import numpy as np

from measure import waveform
from measure.spice import SimulationError

from .runs import control_run, device_totals, noise_spectra

STEP = 1e-12                    # 200 points a 5 GHz cycle
START = 6e-9                    # the tank is at full swing after about 2 ns
KICK_CHARGE = 20e-15
KICK_RISE = 5e-12               # rise, top and fall of each kick
KICKS_TANK = 24
KICKS_TOP = 12
SPACING = 5.618034              # cycles between kicks: the fraction spreads the instants for any period
PHASES = 16
FLICKER = [1e4, 1e5, 1e6, 1e7]
HARMONICS_TANK = 5
HARMONICS_TOP = 3
BUFFER_LOAD = 40e-15            # quad clock pair and wire, estimated


def _sources(band, vctrl, vdd):
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if int(band) >> bit & 1 else 0}" for bit in range(4))
    return f"""vsupply vdd 0 {vdd}
ibvco vdd ibvco 20u
rbvco vdd ibvco 10meg
ibbuf vdd ibbuf 20u
rbbuf vdd ibbuf 10meg
venable en 0 {vdd}
vvctrl vctrl 0 {vctrl:.6f}
{bits}"""


def schedule(period):
    """Kick instants, tank kicks first; the stop time."""
    kicks, t = [], START
    for count, node in ((KICKS_TANK, "outp"), (KICKS_TOP, "ct")):
        for _ in range(count):
            kicks.append((node, t))
            t += SPACING * period
    return kicks, t + period / 2


def kick_deck(band, vctrl, vdd, kicks):
    shapes = []
    for node in ("outp", "ct"):
        points = ["0 0"]
        for target, t in kicks:
            if target == node:
                points += [f"{t:.6e} 0", f"{t + KICK_RISE:.6e} 1", f"{t + 2 * KICK_RISE:.6e} 1", f"{t + 3 * KICK_RISE:.6e} 0"]
        shapes.append(f"vshape_{node} shape_{node} 0 pwl({' '.join(points)})")
        shapes.append(f"bkick_{node} 0 {node} i = {KICK_CHARGE / (2 * KICK_RISE):.6e}*v(shape_{node})*v(kickscale)")
    return f"""{_sources(band, vctrl, vdd)}
xvco outp outn ct vctrl band0 band1 band2 band3 en ibvco vdd 0 vco
xcoil outp outn ct 0 coil
xvcobuf outp outn clkp clkn ibbuf vdd 0 vcobuf
cclkp clkp 0 {BUFFER_LOAD:.3e}
cclkn clkn 0 {BUFFER_LOAD:.3e}
* start-up kick, then the test kicks scaled by kickscale (0 in the reference run)
istart 0 outp pulse(0 5m 0 20p 20p 100p 1)
vkickscale kickscale 0 0
{chr(10).join(shapes)}
"""


def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series of a periodic sample; returns (mean, cos terms, sin terms, worst residue)."""
    phase, values = np.asarray(phase, dtype=float), np.asarray(values, dtype=float)
    if len(phase) < 2 * harmonics + 3:
        raise SimulationError(f"{len(phase)} sensitivity samples are too few for {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phase), np.sin(2 * np.pi * n * phase)]
    matrix = np.array(columns).T
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residue = float(np.max(np.abs(matrix @ coefficients - values)))
    return coefficients[0], coefficients[1::2], coefficients[2::2], residue


def evaluate(fit, phase):
    mean, cosines, sines, _ = fit
    phase = np.asarray(phase, dtype=float)
    total = np.full_like(phase, mean)
    for n, (a, b) in enumerate(zip(cosines, sines), start=1):
        total += a * np.cos(2 * np.pi * n * phase) + b * np.sin(2 * np.pi * n * phase)
    return total


def sensitivity(reference, kicked, kicks):
    """Per-kick delay over charge and its instant in the cycle, from the two runs' tank crossings."""
    t = reference["time"]
    base = waveform.crossings(t, reference["v(outp)"] - reference["v(outn)"], 0.0, "rise")
    moved = waveform.crossings(kicked["time"], kicked["v(outp)"] - kicked["v(outn)"], 0.0, "rise")
    if len(base) < 20 or len(moved) != len(base):
        raise SimulationError(f"the kicked run has {len(moved)} tank crossings against {len(base)}: a kick was too large")
    period = float(np.median(np.diff(base[base > START])))
    shift = moved - base
    ends = [t_kick for _, t_kick in kicks[1:]] + [base[-1] + period / 2]

    def settled(end, back):
        # the two crossings before end, or the two a cycle earlier with back = 1
        keep = (base > end - (back + 2.2) * period) & (base < end - (back + 0.1) * period)
        if not np.any(keep):
            raise SimulationError("no tank crossing in a window between kicks")
        return float(np.mean(shift[keep]))

    before = settled(kicks[0][1], 0)
    rows, worst_drift = [], 0.0
    for (node, t_kick), end in zip(kicks, ends):
        after = settled(end, 0)
        drift = after - settled(end, 1)
        centre = t_kick + 1.5 * KICK_RISE
        last = base[base < centre]
        if len(last) == 0:
            raise SimulationError("a kick comes before the first tank crossing")
        rows.append((node, ((centre - last[-1]) / period) % 1.0, (after - before) / KICK_CHARGE))
        worst_drift = max(worst_drift, abs(drift))
        before = after
    return rows, period, worst_drift


def states(reference, period):
    """outp, outn and ct at PHASES instants of the reference run's last whole cycle."""
    t = reference["time"]
    base = waveform.crossings(t, reference["v(outp)"] - reference["v(outn)"], 0.0, "rise")
    if len(base) < 3:
        raise SimulationError("the reference run has too few tank crossings")
    start = base[-2]
    instants = start + np.arange(PHASES) / PHASES * period
    return [{node: float(np.interp(instant, t, reference[f"v({node})"])) for node in ("outp", "outn", "ct")} for instant in instants]


def forced_deck(band, vctrl, vdd):
    held = "\n".join(f"vforce_{node} force_{node} 0 0 ac 1\nvsense_{node} force_{node} {node} 0\nhsense_{node} sense_{node} 0 vsense_{node} 1"
                     for node in ("outp", "outn", "ct"))
    loads = "\n".join(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                      for name in ("ib_cp", "ib_quad", "ib_div", "ib_mon"))
    sources = _sources(band, vctrl, vdd).replace("ibvco vdd ibvco 20u\nrbvco vdd ibvco 10meg\nibbuf vdd ibbuf 20u\nrbbuf vdd ibbuf 10meg\n", "")
    return f"""{sources}
* the bias block feeds the oscillator and its buffer, so that its noise is counted too
iiref vdd iref 20u
riref vdd iref 10meg
xbias iref en ib_cp ibvco ibbuf ib_quad ib_div ib_mon vdd 0 bias
{loads}
xvco outp outn ct vctrl band0 band1 band2 band3 en ibvco vdd 0 vco
xcoil outp outn ct 0 coil
xvcobuf outp outn clkp clkn ibbuf vdd 0 vcobuf
cclkp clkp 0 {BUFFER_LOAD:.3e}
cclkn clkn 0 {BUFFER_LOAD:.3e}
* tank nodes held at one instant of the cycle; hsense reads each node's current as a voltage
{held}
"""


def _flicker_by_device(plot):
    """Each device's 1/f density (one row per frequency), keyed by its instance path."""
    devices = {}
    for name, values in plot.items():
        if not name.endswith("1overf"):
            continue
        path = name[len("onoise"):].lstrip("._")[:-len("1overf")].rstrip("._")
        devices[path] = devices.get(path, 0) + values
    for path, values in devices.items():
        if np.any(values < 0):
            raise SimulationError(f"{path} has a negative noise density, the kit's known fault on a fully-on switch")
    return devices


def node_noise(corner, band, vctrl, tank_states, frequency):
    body = forced_deck(band, vctrl, corner.vdd)
    analyses = []
    for index, state in enumerate(tank_states):
        alters = [(f"vforce_{node}", value) for node, value in state.items()]
        for node in ("outp", "outn", "ct"):
            white = frequency * (2 if node == "ct" else 1)
            analyses.append((f"w{index}{node}", f"v(sense_{node})", f"vforce_{node}", f"lin 1 {white:.6e} {white:.6e}", alters))
            analyses.append((f"f{index}{node}", f"v(sense_{node})", f"vforce_{node}", f"dec 1 {FLICKER[0]:g} {FLICKER[-1]:g}", []))
    for gate in ("g1p", "g2p", "g3p"):
        analyses.append((f"gate{gate}", f"v(xvco.{gate})", "vforce_outp", f"dec 1 {FLICKER[0]:g} {FLICKER[-1]:g}", []))
    return noise_spectra(corner, "budget_oscillator_noise", body, analyses)


def phase_noise(corner, band, vctrl, kvco):
    """Free-running oscillator: figures and functions giving its excess-time densities (s^2/Hz).

    Impulse sensitivity: one transient carries small charge kicks (20 fC, 15 ps wide) into outp and then
    into ct, one kick every 5.62 cycles so that the kicks fall at spread instants of the cycle. The same
    transient is run again with the kicks scaled to zero, which keeps the time grid. The shift of the kicked
    run's zero crossings against the unkicked run's, read just before the next kick, is each kick's delay,
    and delay over charge (s/C) against the instant in the cycle is the sensitivity h(t). outn's
    sensitivity is outp's half a cycle later, by symmetry.

    Device noise: the tank nodes (outp, outn, ct) are held by sources at their values at 16 instants of the
    cycle, and .noise gives the short-circuit noise current into each node at each instant. White noise is
    read at f0 for outp and outn and at 2 f0 for ct, where the tank and the top source act, and flicker from
    the devices' 1/f parts at 10 kHz to 10 MHz. The bias block feeds the core here, so its noise is in. The
    excess-time density is then

        S_x(f) = [ sum over nodes of mean(h^2 S_white) + sum over devices of (sum over nodes |mean(h sqrt(S_1/f))|)^2 ] / (2 pi f)^2

    The node currents are taken as uncorrelated. The flicker sum adds each device's nodes in magnitude, which
    makes that part an upper estimate. Noise on the varactor gates (ladder and gate resistors) is bounded by
    the whole oscillator gain acting on the noisiest gate. vctrl is held by a source here: what reaches it is
    counted in the loop.
    """
    kicks, stop = schedule(1 / 5.0e9)
    probes = ["v(outp)", "v(outn)", "v(ct)", "v(clkp)", "v(clkn)"]
    reference, kicked = corner.sweep("budget_kicks", kick_deck(band, vctrl, corner.vdd, kicks), probes, (STEP, stop, STEP),
                                     [{"vkickscale": 0}, {"vkickscale": 1}])
    rows, period, drift = sensitivity(reference, kicked, kicks)
    frequency = 1 / period
    tank = fourier_fit([r[1] for r in rows if r[0] == "outp"], [r[2] for r in rows if r[0] == "outp"], HARMONICS_TANK)
    top = fourier_fit([r[1] for r in rows if r[0] == "ct"], [r[2] for r in rows if r[0] == "ct"], HARMONICS_TOP)
    size = max(np.max(np.abs([r[2] for r in rows])), 1e-30)
    if drift > 0.1 * size * KICK_CHARGE:
        raise SimulationError(f"a kick's delay still moved {drift * 1e15:.2f} fs a cycle before the next kick")

    tank_states = states(reference, period)
    spectra = node_noise(corner, band, vctrl, tank_states, frequency)
    instants = np.arange(PHASES) / PHASES
    weights = {"outp": evaluate(tank, instants), "outn": evaluate(tank, (instants + 0.5) % 1.0), "ct": evaluate(top, instants)}

    white = 0.0
    for plot in spectra.values():
        device_totals(plot)
    for node, h in weights.items():
        current = np.array([spectra[f"w{k}{node}"]["onoise_spectrum"][0] for k in range(PHASES)])
        white += float(np.mean(h ** 2 * current))

    amplitude = {}
    for node, h in weights.items():
        per_phase = [_flicker_by_device(spectra[f"f{k}{node}"]) for k in range(PHASES)]
        for path in per_phase[0]:
            root = np.sqrt(np.array([phase.get(path, np.zeros(len(FLICKER))) for phase in per_phase]))
            amplitude[path] = amplitude.get(path, 0) + np.abs(np.mean(h[:, None] * root, axis=0))
    flicker = sum(value ** 2 for value in amplitude.values()) if amplitude else np.zeros(len(FLICKER))
    gates = np.max([spectra[f"gate{gate}"]["onoise_spectrum"] for gate in ("g1p", "g2p", "g3p")], axis=0)
    measured_at = spectra["f0outp"]["frequency"]

    def density(f):
        f = np.asarray(f, dtype=float)
        flicker_here = np.exp(np.interp(np.log(f), np.log(measured_at), np.log(np.maximum(flicker, 1e-300)),
                                        left=np.nan, right=np.nan))
        # beyond the measured points the 1/f law is extended
        low, high = f < measured_at[0], f > measured_at[-1]
        flicker_here[low] = flicker[0] * measured_at[0] / f[low]
        flicker_here[high] = flicker[-1] * measured_at[-1] / f[high]
        tank_part = (white + flicker_here) / (2 * np.pi * f) ** 2
        return tank_part

    def gate_density(f):
        f = np.asarray(f, dtype=float)
        voltage = np.exp(np.interp(np.log(f), np.log(measured_at), np.log(np.maximum(gates, 1e-300))))
        return kvco ** 2 * voltage / (frequency ** 2 * (2 * np.pi * f) ** 2)

    strongest = sorted(amplitude.items(), key=lambda item: -item[1][0])[:3]
    for path, values in strongest:
        corner.note(f"oscillator flicker, strongest: {path} {values[0]:.3e} at {FLICKER[0]:g} Hz")
    figures = {
        "osc_frequency_ghz": frequency / 1e9,
        "isf_tank_rms_s_per_c": float(np.sqrt(np.mean(evaluate(tank, instants) ** 2))),
        "isf_tank_mean_s_per_c": float(tank[0]),
        "isf_top_rms_s_per_c": float(np.sqrt(np.mean(evaluate(top, instants) ** 2))),
        "isf_fit_residue": max(tank[3], top[3]) / size,
        "isf_drift_fs": drift * 1e15,
        "osc_white_a2_per_hz_eff": white,
        "osc_phase_noise_1mhz_dbc": float(10 * np.log10(density([1e6])[0] * (2 * np.pi * frequency) ** 2 / 2)),
    }
    return figures, density, gate_density, reference


def running_frequency(corner, band, vctrl):
    """The oscillator's frequency at one band and vctrl, from 6 ns at 100 points a cycle."""
    body = f"""{_sources(band, vctrl, corner.vdd)}
xvco outp outn ct vctrl band0 band1 band2 band3 en ibvco vdd 0 vco
xcoil outp outn ct 0 coil
xvcobuf outp outn clkp clkn ibbuf vdd 0 vcobuf
cclkp clkp 0 {BUFFER_LOAD:.3e}
cclkn clkn 0 {BUFFER_LOAD:.3e}
istart 0 outp pulse(0 5m 0 20p 20p 100p 1)
"""
    waves = corner.run(f"budget_band{band}", body, ["v(outp)", "v(outn)"], (2e-12, 6e-9, 2e-12))
    t, tank = waves["time"], waves["v(outp)"] - waves["v(outn)"]
    late = t > 3e-9
    if np.ptp(tank[late]) < 0.4:
        raise SimulationError(f"the oscillator on band {band} swings {np.ptp(tank[late]):.3f} V: it did not start")
    return waveform.frequency(t[late], tank[late], 0.0)


def pin_capacitance(corner, band, vctrl):
    """Small-signal capacitance of the oscillator's vctrl pin at the DC operating point."""
    body = f"""{_sources(band, vctrl, corner.vdd).replace(f"vvctrl vctrl 0 {vctrl:.6f}", f"vvctrl vctrl 0 {vctrl:.6f} ac 1")}
xvco outp outn ct vctrl band0 band1 band2 band3 en ibvco vdd 0 vco
xcoil outp outn ct 0 coil
"""
    folder = control_run(corner, "budget_pin", body, ["ac lin 1 1e6 1e6", "let cpin = abs(imag(i(vvctrl)))/(2*pi*1e6)", "print cpin"])
    found = re.search(r"^cpin\s*=\s*([-+0-9.eE]+)", (folder / "budget_pin.log").read_text(), re.M)
    if not found:
        raise SimulationError("the vctrl pin's capacitance was not printed; see budget_pin.log")
    return float(found.group(1))
