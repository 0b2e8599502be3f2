import numpy as np

from measure import waveform
from model import params, sim
from model.fit import block_params as fit_blocks

TREF = sim.TREF


def by_cycle(ref, errors, origin):
    cycles = np.rint((np.asarray(ref) - origin) / TREF).astype(int)
    return dict(zip(cycles, errors))


def compare(ref_edges, fb_edges, values, folder, step=0.25e-9, binary=None):
    """Run the model from the settling run's preset state, first edges and band, and return the largest gap
    between the two phase-error trajectories as a share of the step (in %), with both trajectories as
    (reference edge time, fb minus ref) arrays."""
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 20 or len(fb_edges) < 20:
        raise sim.ModelError(f"the settling run gave {len(ref_edges)} reference and {len(fb_edges)} fb edges")
    fb_first = fb_edges[fb_edges > ref_edges[0] - TREF / 2][0]
    path = folder / "model_params.txt"
    try:
        params.write(path, values)
    except params.ParamsError as error:
        raise sim.ModelError(f"model parameters: {error}") from None
    binary = binary or sim.build(folder)
    log = sim.run(binary, folder, "compare", path.name, mode="step", ref_first=f"{ref_edges[0]:.15e}",
                  fb_first=f"{fb_first:.15e}", band=values["osc_band"], vstart=values["vdd"] / 2,
                  stop=f"{ref_edges[-1] + TREF / 2:.15e}")
    settled = sim.edge_errors(ref_edges, fb_edges)
    modelled = sim.edge_errors(log["ref"][:, 0], log["fb"][:, 0])
    settle_map = by_cycle(*settled, ref_edges[0])
    model_map = by_cycle(*modelled, ref_edges[0])
    shared = sorted(set(settle_map) & set(model_map))
    if len(shared) < 0.9 * len(ref_edges):
        raise sim.ModelError(f"only {len(shared)} of {len(ref_edges)} reference cycles have an fb edge in both runs")
    gap = max(abs(settle_map[k] - model_map[k]) for k in shared)
    times = ref_edges[0] + TREF * np.array(shared)
    return (100 * gap / step, np.column_stack([times, [settle_map[k] for k in shared]]),
            np.column_stack([times, [model_map[k] for k in shared]]))


def agreement(corner, band, fit, dividers, waves, step=0.25e-9):
    """loop.model_error_pct for the settling run: the model fitted at this corner against the run's own edges.
    Only the settling band is measured here, so the other bands' table entries are written as 0."""
    table = [0.0] * params.BANDS
    table[band] = fit["f0"]
    values = {**fit_blocks(corner), "band_freq": table, "osc_band": band, "osc_f0": fit["f0"], "osc_kv1": fit["kv1"],
              "osc_kv2": fit["kv2"], "osc_vmid": fit["vmid"], "div_delay": dividers["delay"]}
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], corner.vdd / 2, "rise")
    fb = waveform.crossings(t, waves["v(fb)"], corner.vdd / 2, "rise")
    percent, settled, modelled = compare(ref, fb, values, corner.folder, step)
    np.savetxt(corner.folder / "model_agreement.txt", np.column_stack([settled, modelled[:, 1]]),
               header="reference edge (s), settling run fb - ref (s), model fb - ref (s)")
    corner.note(f"model agreement: largest gap {percent:.2f} % of the {step * 1e12:.0f} ps step")
    return percent
