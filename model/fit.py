import numpy as np

from model import blocks
from model.params import BANDS


def oscillator(corner, loop):
    """Band table at the preset, the band that the search keeps, the curve on it and the dividers' delay, all
    from the loop bench's own oscillator runs."""
    table = loop.band_table()
    if len(table) != BANDS:
        raise blocks.MeasureFailure(f"the band table holds {len(table)} bands")
    band = blocks.choose_band(table)
    corner.note(f"model: the band table at {corner.vdd / 2:.3f} V keeps band {band} at {table[band] / 1e9:.5f} GHz")
    fit = loop.fit_oscillator(band)
    dividers = loop.fit_dividers(band, loop.lock_vctrl(fit))
    return table, band, fit, dividers


def block_params(corner):
    """The pfd, pump, filter and vctrl pin at this corner. The pump's DC tables are scaled to the charge that
    the pfd's 250 ps pulses deliver at the preset level, which the DC sweep alone underestimates. Both sides take
    the mean of their two ratios, so that the DC mismatch, which sets the offset at lock through the reset
    overlap, is kept."""
    params = {"vdd": corner.vdd}
    params.update(blocks.pump(corner))
    params.update(blocks.pfd(corner))
    params.update(blocks.filter_parts(corner))
    level = corner.vdd / 2
    ratios = []
    for side in ("up", "dn"):
        pulse = params.pop(f"pulse_{side}")
        steady = float(np.interp(level, params["pump_vctrl"], params[f"pump_{side}"]))
        ratios.append(pulse / steady)
        corner.note(f"model: pump {side} {steady * 1e6:.1f} uA at DC and {pulse * 1e6:.1f} uA in 250 ps pulses at {level:.3f} V")
        if not 0.7 < pulse / steady < 1.5:
            raise blocks.MeasureFailure(f"the pump's {side} pulses give {pulse * 1e6:.1f} uA against {steady * 1e6:.1f} uA at DC")
    scale = float(np.mean(ratios))
    for side in ("up", "dn"):
        params[f"pump_{side}"] = [current * scale for current in params[f"pump_{side}"]]
    return params


def loop_params(corner, table, band, fit, dividers):
    """Every model parameter at this corner: the block runs here, and the oscillator from the loop's runs."""
    params = block_params(corner)
    params.update({
        "band_freq": list(table), "osc_band": band, "osc_f0": fit["f0"], "osc_kv1": fit["kv1"], "osc_kv2": fit["kv2"],
        "osc_vmid": fit["vmid"], "div_delay": dividers["delay"],
    })
    return params
