import math

import numpy as np

KEYS = ("icp_a", "r1_ohm", "c1_f", "c2_f", "cpin_f", "kvco_hz_per_v", "band", "vctrl_v", "n", "fref_hz")

# plausible ranges, wide enough for every corner and loose enough to catch a unit slip
RANGES = {
    "icp_a": (20e-6, 2e-3),
    "r1_ohm": (1e3, 100e3),
    "c1_f": (1e-12, 500e-12),
    "c2_f": (0.05e-12, 50e-12),
    "cpin_f": (0.0, 20e-12),
    "kvco_hz_per_v": (5e6, 2e9),
    "band": (0, 15),
    "vctrl_v": (0.0, 2.0),
    "n": (2, 1024),
    "fref_hz": (1e6, 1e9),
}


class LoopError(ValueError):
    pass


def checked(loop):
    """The loop parameters as floats, or LoopError for a missing, unknown, garbled or implausible one."""
    if not isinstance(loop, dict):
        raise LoopError("the loop parameters must be a dict")
    missing = [key for key in KEYS if key not in loop]
    unknown = [key for key in loop if key not in KEYS]
    if missing or unknown:
        raise LoopError(f"loop parameters: missing {missing or 'none'}, unknown {unknown or 'none'}")
    values = {}
    for key in KEYS:
        raw = loop[key]
        if isinstance(raw, bool):
            raise LoopError(f"{key} is a boolean, not a number")
        try:
            value = float(raw)
        except (TypeError, ValueError):
            raise LoopError(f"{key} = {raw!r} is not a number") from None
        low, high = RANGES[key]
        if not math.isfinite(value) or not low <= value <= high:
            raise LoopError(f"{key} = {raw!r} is outside {low:g} to {high:g}")
        values[key] = value
    for key in ("band", "n"):
        if values[key] != round(values[key]):
            raise LoopError(f"{key} = {loop[key]!r} is not a whole number")
        values[key] = int(round(values[key]))
    return values


def impedance(loop, f):
    """Filter impedance at vctrl: R1 in series with C1, parallel to C2 and the oscillator's pin."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    shunt = loop["c2_f"] + loop["cpin_f"]
    series = loop["r1_ohm"] + 1 / (s * loop["c1_f"])
    return series / (1 + s * shunt * series)


def open_loop(loop, f):
    """Loop gain G = (Icp / 2 pi) Z (2 pi Kvco / s) / N, with s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop["icp_a"] * impedance(loop, f) * loop["kvco_hz_per_v"] / (loop["n"] * s)


def closed_loop(loop, f):
    """H = G / (1 + G): from the reference, the pfd and the feedback divider to the output's timing."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f):
    """1 - H: from the oscillator and what shares its edges with the feedback."""
    return 1 / (1 + open_loop(loop, f))


def bandwidth(loop):
    """-3 dB frequency of H, found on a fine logarithmic grid."""
    f = np.logspace(3, 9, 6001)
    magnitude = np.abs(closed_loop(loop, f))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise LoopError("the closed loop never falls 3 dB below 1 GHz")
    return float(f[below[0]])
