import math
import re
from pathlib import Path

REF_FREQUENCY = 156.25e6
RATIO = 32
BANDS = 16
PUMP_POINTS = 13

SCALARS = ["ref_frequency", "ratio", "bands", "vdd", "pfd_reset_width", "pfd_sample_delay", "pfd_flag_delay",
           "pump_idle", "preset_level", "preset_resistance", "r1", "c1", "c2", "c_pin", "window_low", "window_high",
           "osc_band", "osc_f0", "osc_kv1", "osc_kv2", "osc_vmid", "div_delay"]
TABLES = {"pump_vctrl": PUMP_POINTS, "pump_up": PUMP_POINTS, "pump_dn": PUMP_POINTS, "band_freq": BANDS}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ParamsError(ValueError):
    pass


def keys():
    names = list(SCALARS)
    for table, size in TABLES.items():
        names += [f"{table}{n}" for n in range(size)]
    return names


def flatten(params):
    """A parameter set with its tables as lists, as name and value pairs in file order."""
    flat = {}
    for name in SCALARS:
        flat[name] = params[name]
    for table, size in TABLES.items():
        values = list(params[table])
        if len(values) != size:
            raise ParamsError(f"{table} holds {len(values)} values, not {size}")
        flat.update({f"{table}{n}": value for n, value in enumerate(values)})
    return flat


def write(path, params):
    flat = flatten({"ref_frequency": REF_FREQUENCY, "ratio": RATIO, "bands": BANDS, **params})
    lines = []
    for name, value in flat.items():
        value = float(value)
        if not math.isfinite(value):
            raise ParamsError(f"{name} is {value}")
        lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The parameter file as a dict with tables as lists; every key once, every value a number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error.strerror}") from None
    known = set(keys())
    flat = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ParamsError(f"{path} line {number} is not 'name value': {line!r}")
        name, value = words
        if name not in known:
            raise ParamsError(f"{path} line {number}: unknown key {name}")
        if name in flat:
            raise ParamsError(f"{path} line {number}: {name} given twice")
        if not NUMBER.match(value):
            raise ParamsError(f"{path} line {number}: {value} is not a number")
        flat[name] = float(value)
    missing = [name for name in keys() if name not in flat]
    if missing:
        raise ParamsError(f"{path} has no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    if flat["ref_frequency"] != REF_FREQUENCY or flat["ratio"] != RATIO or flat["bands"] != BANDS:
        raise ParamsError(f"{path} was written for another frequency plan")
    params = {name: flat[name] for name in SCALARS}
    for table, size in TABLES.items():
        params[table] = [flat[f"{table}{n}"] for n in range(size)]
    params["osc_band"] = int(params["osc_band"])
    return params


def oscillator(params, vctrl, band=None):
    band = params["osc_band"] if band is None else band
    dv = vctrl - params["osc_vmid"]
    fit = params["osc_f0"] + params["osc_kv1"] * dv + params["osc_kv2"] * dv * dv
    return fit * params["band_freq"][band] / params["band_freq"][params["osc_band"]]


def lock_point(params):
    """vctrl where the fitted curve reaches 32 x the reference, nearest the preset, and the gain there."""
    target = RATIO * REF_FREQUENCY
    kv1, kv2, f0, vmid = params["osc_kv1"], params["osc_kv2"], params["osc_f0"], params["osc_vmid"]
    if kv2 == 0:
        roots = [(target - f0) / kv1]
    else:
        disc = kv1 * kv1 - 4 * kv2 * (f0 - target)
        if disc < 0:
            raise ParamsError("the fitted oscillator curve never reaches 5.0 GHz")
        roots = [(-kv1 + sign * math.sqrt(disc)) / (2 * kv2) for sign in (1, -1)]
    inside = [vmid + r for r in roots if 0 <= vmid + r <= params["vdd"]]
    if not inside:
        raise ParamsError("the fitted oscillator curve reaches 5.0 GHz only outside the supply")
    vlock = min(inside, key=lambda v: abs(v - params["preset_level"]))
    return vlock, kv1 + 2 * kv2 * (vlock - vmid)


def pump_current(params, vctrl):
    """Mean of the up and dn currents at vctrl, interpolated in the table."""
    import numpy as np
    up = np.interp(vctrl, params["pump_vctrl"], params["pump_up"])
    dn = np.interp(vctrl, params["pump_vctrl"], params["pump_dn"])
    return float(up + dn) / 2
