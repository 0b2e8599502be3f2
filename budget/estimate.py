import csv

import numpy as np

from measure.report import cpu_seconds
from measure.spice import SimulationError

from . import loop as loopmodel
from . import oscillator, pump, stages
from .spectrum import integrate, phase_to_time, reference_phase_noise, time_to_phase

BAND = (10e3, 40e6)
GRID = np.logspace(3, 9, 601)
OUTPUT_RATE = 2.5e9             # each phase's rising edges
PHASES = stages.PHASES


def _on_grid(f, density):
    return np.exp(np.interp(np.log(GRID), np.log(f), np.log(np.maximum(density, 1e-300))))


def _edge_variance(sigmas):
    return float(sum(sigma ** 2 for sigma in sigmas))


def estimate(corner, loop):
    """Random jitter of each phase, integrated from 10 kHz to 40 MHz at this corner, as an estimate from
    .noise and the oscillator's impulse sensitivity (ngspice has no periodic noise analysis and its devices
    are silent in transient). Returns figures in ps, fs, dBc/Hz and MHz, and writes budget_phase_noise.csv in the
    corner's folder. Raises SimulationError when a run fails and LoopError on bad loop parameters."""
    params = loopmodel.checked(loop)
    if not 0.1 < params["vctrl_v"] < corner.vdd - 0.1:
        raise loopmodel.LoopError(f"vctrl_v = {params['vctrl_v']} V is outside the supply")
    measured = measure(corner, params)
    figures, table = combine(measured, params)
    with open(corner.folder / "budget_phase_noise.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc" for name in table])
        for k, f in enumerate(GRID):
            writer.writerow([f"{f:.6e}"] + [f"{time_to_phase(table[name][k], OUTPUT_RATE):.3f}" for name in table])
    return figures


def measure(corner, params):
    """Every simulated quantity that the budget needs, on GRID where it is a density."""
    vdd = corner.vdd

    # OSCILLATOR
    osc_figures, osc_density, gate_density, osc_run = oscillator.phase_noise(corner, params["band"], params["vctrl_v"], params["kvco_hz_per_v"])
    f_osc = osc_figures["osc_frequency_ghz"] * 1e9
    corner.note(f"budget: oscillator runs done at {cpu_seconds():.1f} s of CPU")
    t = osc_run["time"]
    late = t > t[-1] - 2e-9
    buffer_slew = stages.slew(t, osc_run["v(clkp)"] - osc_run["v(clkn)"], 0.0)
    buffer_cm = float(np.mean((osc_run["v(outp)"] + osc_run["v(outn)"])[late]) / 2)

    # DIVIDERS, CONVERTERS AND PFD
    waves = corner.run("budget_chain", stages.chain_deck(vdd, f_osc), stages.chain_probes(), (stages.CHAIN_STEP, stages.CHAIN_STOP, stages.CHAIN_STEP))
    chain = stages.chain_figures(waves, vdd)
    noise, _ = stages.crossing_noise(corner, vdd, chain["latch_cm"], chain["div2_cm"], buffer_cm)
    corner.note(f"budget: divider, converter and pfd runs done at {cpu_seconds():.1f} s of CPU")
    slews = dict(chain["slews"], vcobuf=buffer_slew)
    sigma = {}
    sigma["vcobuf"] = noise["vcobuf"][0] / slews["vcobuf"]
    sigma["latch_slave"] = noise["latch"][0] / slews["latch_slave"]
    sigma["latch_master"] = noise["latch"][0] / slews["latch_master"]
    for phase in PHASES:
        sigma[f"converter_{phase}"] = np.sqrt(_edge_variance(noise[stage][0] / slews[f"{stage}_{phase}"] for stage in stages.CONVERTER_STAGES))
    divider = [noise["div2_latch"][0] / slews["div2_latch"]]
    divider += [noise[stage][0] / slews[stage] for stage in ("div2_conv_in", "div2_conv_b1", "div2_conv_b2", "tspc_buf")]
    divider += [noise[kind][0] / slews[f"{kind}_{k}"] for kind in ("tspc_clk", "tspc_q", "tspc_inv") for k in (1, 2, 3)]
    sigma["dividers"] = np.sqrt(_edge_variance(divider))
    sigma["pfd"] = np.sqrt(_edge_variance(noise["pfd"][0] / slews[f"pfd_{path}_{k}"] for path in ("ref", "fb") for k in (1, 2, 3)))

    # PUMP, BIAS AND FILTER
    f_pump, currents = pump.vctrl_noise(corner, params["vctrl_v"])
    corner.note(f"budget: pump run done at {cpu_seconds():.1f} s of CPU")
    return {
        "oscillator": osc_density(GRID),
        "varactor_bias": gate_density(GRID),
        "currents": {name: _on_grid(f_pump, values) for name, values in currents.items()},
        "pump_on_s": chain["pump_on_s"],
        "sigma": sigma,
        "figures": osc_figures,
    }


def combine(measured, params):
    """Shapes every source by the loop and integrates it over BAND. Returns the figures and, for the
    plot, the excess-time densities (s^2/Hz) of the common sources and of phase I."""
    fref = params["fref_hz"]
    sigma = measured["sigma"]
    h2 = np.abs(loopmodel.closed_loop(params, GRID)) ** 2
    e2 = np.abs(loopmodel.error_transfer(params, GRID)) ** 2
    to_time = 1 / (params["icp_a"] * fref) ** 2
    duty = measured["pump_on_s"] * fref
    if not 0 < duty < 0.5:
        raise SimulationError(f"the pump is on for {measured['pump_on_s'] * 1e12:.1f} ps a cycle in lock")

    def behind_loop(edge_sigma):
        # white edge jitter in the feedback path, sampled once a reference cycle
        return np.full_like(GRID, edge_sigma ** 2 / (fref / 2)) * h2

    def at_output(edge_sigma):
        # white edge jitter after the loop, sampled once an output cycle
        return np.full_like(GRID, edge_sigma ** 2 / (OUTPUT_RATE / 2))

    common = {
        "reference": phase_to_time(reference_phase_noise(GRID), fref) * h2,
        "pump": duty * measured["currents"]["pump"] * to_time * h2,
        "bias": duty * measured["currents"]["bias"] * to_time * h2,
        "filter": measured["currents"]["filter"] * to_time * h2,
        "oscillator": measured["oscillator"] * e2,
        "varactor_bias": measured["varactor_bias"] * e2,
        "pfd": behind_loop(sigma["pfd"]),
        "dividers": behind_loop(sigma["dividers"]),
        "vcobuf": at_output(sigma["vcobuf"]),
    }
    own = {}
    for phase in PHASES:
        # I and Ib come from the slave latch, which also clocks div2; Q and Qb from the master
        if phase in ("i", "ib"):
            latch = at_output(sigma["latch_slave"])
        else:
            latch = at_output(sigma["latch_master"]) + behind_loop(sigma["latch_slave"])
        own[phase] = {"quad_latch": latch, "converter": at_output(sigma[f"converter_{phase}"])}

    # INTEGRATION
    figures = {}
    squared = {name: integrate(GRID, density, *BAND) for name, density in common.items()}
    for name, value in squared.items():
        figures[f"jitter_{name}_fs"] = np.sqrt(value) * 1e15
    totals = {}
    for phase in PHASES:
        parts = {name: integrate(GRID, density, *BAND) for name, density in own[phase].items()}
        for name, value in parts.items():
            figures[f"jitter_{name}_{phase}_fs"] = np.sqrt(value) * 1e15
        totals[phase] = np.sqrt(sum(squared.values()) + sum(parts.values()))
        figures[f"jitter_{phase}_ps"] = totals[phase] * 1e12
    figures["jitter_ps"] = max(totals.values()) * 1e12
    figures["jitter_common_ps"] = np.sqrt(sum(squared.values())) * 1e12

    # SUPPORTING FIGURES
    osc = measured["figures"]
    figures["osc_frequency_ghz"] = osc["osc_frequency_ghz"]
    figures["osc_phase_noise_1mhz_dbc"] = osc["osc_phase_noise_1mhz_dbc"]
    figures["isf_tank_rms_fs_per_fc"] = osc["isf_tank_rms_s_per_c"]
    figures["isf_tank_mean_fs_per_fc"] = osc["isf_tank_mean_s_per_c"]
    figures["isf_top_rms_fs_per_fc"] = osc["isf_top_rms_s_per_c"]
    figures["isf_fit_residue"] = osc["isf_fit_residue"]
    figures["isf_drift_fs"] = osc["isf_drift_fs"]
    figures["pump_on_ps"] = measured["pump_on_s"] * 1e12
    figures["bandwidth_mhz"] = loopmodel.bandwidth(params) / 1e6
    for name, value in sigma.items():
        figures[f"edge_{name}_fs"] = value * 1e15
    for key, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"figure {key} is not finite")
        figures[key] = float(value)

    table = dict(common)
    table["quad_latch_i"] = own["i"]["quad_latch"]
    table["converter_i"] = own["i"]["converter"]
    table["total_i"] = sum(common.values()) + sum(own["i"].values())
    return figures, table
