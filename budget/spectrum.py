import numpy as np


class SpectrumError(ValueError):
    pass


def integrate(f, density, low, high):
    """Integral of a one-sided density from low to high, exact for a power law between grid points."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise SpectrumError("frequency and density must be one-dimensional, of equal length, two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise SpectrumError("the spectrum holds a NaN or an infinite value")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise SpectrumError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise SpectrumError("a noise density is negative")
    if not (f[0] <= low < high <= f[-1]):
        raise SpectrumError(f"the band {low:g} to {high:g} Hz is not inside the grid {f[0]:g} to {f[-1]:g} Hz")

    # clip the grid to the band, interpolating in log-log at its ends
    inside = (f > low) & (f < high)
    ends = np.interp(np.log([low, high]), np.log(f), np.log(np.maximum(density, 1e-300)))
    grid = np.concatenate(([low], f[inside], [high]))
    values = np.concatenate(([np.exp(ends[0])], density[inside], [np.exp(ends[1])]))

    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def rms_jitter(f, density, low, high):
    """rms time jitter in seconds from an excess-time density in s^2/Hz."""
    return float(np.sqrt(integrate(f, density, low, high)))


def reference_phase_noise(f, at_10k_dbc=-130.0, floor_dbc=-150.0):
    """Assumed reference: L(f) falling 10 dB a decade from at_10k_dbc at 10 kHz onto a white floor, in dBc/Hz."""
    f = np.asarray(f, dtype=float)
    slope = 10 ** (at_10k_dbc / 10) * 1e4 / f
    return 10 * np.log10(slope + 10 ** (floor_dbc / 10))


def phase_to_time(ssb_dbc, carrier_hz):
    """Excess-time density (s^2/Hz) from single-sideband phase noise L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(ssb_dbc, dtype=float) / 10) / (2 * np.pi * carrier_hz) ** 2


def time_to_phase(density, carrier_hz):
    """L(f) in dBc/Hz at a carrier from an excess-time density in s^2/Hz."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10(np.maximum(density, 1e-300) * (2 * np.pi * carrier_hz) ** 2 / 2)


def sampled_white(sigma_s, edge_rate_hz, f):
    """One-sided excess-time density of white edge jitter sigma sampled once per edge."""
    return np.full(np.shape(f), sigma_s ** 2 / (edge_rate_hz / 2))
