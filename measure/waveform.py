import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    # ngspice wrdata with wr_singlescale and wr_vecnames: one header line, one time column
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(header) < 2 or header[0].lower() != "time":
        raise MeasureError(f"{path}: no wrdata header with a time column")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    waves = {name.lower(): table[:, column] for column, name in enumerate(header)}
    waves["time"] = table[:, 0]
    _check(waves["time"], table[:, 1])
    return waves


def _check(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a NaN or an infinite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    t, v = _check(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # linear interpolation between the two points that straddle the level
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, edges=None):
    times = crossings(t, v, level, "rise")
    if edges is not None:
        times = times[-edges:]
    if len(times) < 3:
        raise MeasureError(f"{len(times)} rising crossings of {level:g}; a frequency needs at least three")
    return (len(times) - 1) / (times[-1] - times[0])


def duty(t, v, level):
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise MeasureError("a duty cycle needs two rising crossings")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if len(falls) != len(rises) - 1:
        raise MeasureError("rising and falling crossings do not alternate")
    high = np.sum(falls - rises[:-1])
    return high / (last - first)


def phase_errors(reference, feedback):
    # fb edge minus the nearest reference edge, for every reference edge that has one within half a period
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError("phase errors need two reference edges and a feedback edge")
    period = np.median(np.diff(reference))
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(errors)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return values[np.argmax(np.abs(values))]


def cycles_between(t_edges, start, stop):
    # fractional count of periodic edges between two instants, interpolated linearly between edges
    t_edges = np.asarray(t_edges, dtype=float)
    if len(t_edges) < 2 or start < t_edges[0] or stop > t_edges[-1] or stop <= start:
        raise MeasureError("the edges do not span the interval")
    index = np.arange(len(t_edges), dtype=float)
    return float(np.interp(stop, t_edges, index) - np.interp(start, t_edges, index))
