#!/usr/bin/env python3
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop import BANDS, FTARGET, OSC_STEP, TABLE_HOLD, Loop  # noqa: E402
from measure import waveform  # noqa: E402
from measure.spice import Corner, SimulationError, alters  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from measure.report import cpu_seconds, print_figures, run_bench  # noqa: E402

COLD, ROOM, HOT = -40.0, 27.0, 125.0
SEARCH_RTL = ROOT / "rtl" / "band_search.sv"

Windows = namedtuple("Windows", "coarse fine settle")   # reference cycles


class ColdSearch(Loop):
    """The IP's oscillator chain with the logic's band search run at -40 C."""

    def search_control(self, level):
        control, slots = super().search_control(level)
        return [f"option temp={COLD:g}"] + control, slots

    def band_table(self, level=None):
        """Every band, cold, for a search that needs a band it did not run."""
        level = self.vdd / 2 if level is None else level
        return held_frequencies(self, "table", [(band, COLD, level) for band in range(BANDS)])


def held_frequencies(loop, name, runs, hold=TABLE_HOLD):
    """Frequency at each (band, temperature, vctrl), each its own transient in one ngspice run."""
    control, slots = [], []
    for number, (band, temperature, level) in enumerate(runs):
        case, slot = loop.chain_case([band], level, hold)
        stop = slot[-1][2] + 1.3e-12
        control += [f"option temp={temperature:g}", *alters(case),
                    f"tran {OSC_STEP:.6g} {stop:.6g} 0 {loop.largest:.6g}",
                    f"wrdata {name}_{number}.txt v(outp) v(outn)", "destroy all"]
        slots.append(slot)
        (loop.corner.folder / f"{name}_{number}.txt").unlink(missing_ok=True)
    loop.corner.script(name, loop.chain_deck(), control)
    found = []
    for number, (slot, (_, temperature, _)) in enumerate(zip(slots, runs)):
        try:
            waves = waveform.read_wrdata(loop.corner.folder / f"{name}_{number}.txt")
        except MeasureError as error:
            raise SimulationError(f"ngspice run {name} wrote no usable waveform: {error}") from None
        (reading,) = loop.read_slot(f"{name} at {temperature:g} C", slot, waves).values()
        found.append(reading)
    return found


def lock_level(levels, frequencies, target):
    """vctrl at which a band runs at target, on the parabola through its readings, nearest the middle reading."""
    levels, frequencies = np.asarray(levels, dtype=float), np.asarray(frequencies, dtype=float)
    if levels.shape != (3,) or frequencies.shape != (3,) or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a band's curve needs three finite readings")
    if not (np.all(np.diff(frequencies) > 0) or np.all(np.diff(frequencies) < 0)):
        raise MeasureError("the band's frequency is not monotonic in vctrl")
    middle = levels[1]
    a, b, c = np.polyfit(levels - middle, frequencies, 2)
    roots = np.roots([a, b, c - target]) if abs(a) > 0 else np.array([(target - c) / b])
    real = roots[np.abs(roots.imag) < 1e-9].real
    if len(real) == 0:
        raise MeasureError(f"the band does not reach {target / 1e9:.4f} GHz on its curve")
    return float(real[np.argmin(np.abs(real))] + middle)


def search_windows(path=SEARCH_RTL):
    """The band search's coarse and fine windows and its settle time after a band change, in reference cycles,
    read from its RTL."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the band search's RTL: {error}") from None
    found = {}
    for key, name, kind in (("coarse", "COARSE_WINDOW", "localparam"), ("fine", "FINE_WINDOW", "localparam"),
                            ("settle", "SETTLE", "parameter")):
        values = re.findall(rf"^\s*{kind}\s+int\s+{name}\s*=\s*(\d+)\s*(?:[;,)]|//|$)", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{path.name} has no single '{kind} int {name} = <integer>'")
        found[key] = int(values[0])
    if min(found.values()) <= 0:
        raise MeasureError(f"{path.name} gives a window or settle time that is not positive")
    # SETTLE is in logic cycles, two reference cycles each
    return Windows(found["coarse"], found["fine"], 2 * found["settle"])


def count_error(spacing, windows):
    """How far beyond half a band spacing from 5.0 GHz the kept band can lie, for the search's windows.

    The last trial and its neighbour are counted back to back, two fine windows of N and the settle of S between,
    and the search keeps the slower band when that joint count is above target. It can keep the farther band, d
    from 5.0 GHz, only where the two distances differ by less than (FTARGET + S d) / N: one count, plus the settle,
    during which the count may follow either band. With d = spacing / 2 + error that gives
    error = (FTARGET + S spacing / 2) / (2 N - S). A trial misjudged earlier by one count of its own window ends
    the search on that band itself, FTARGET / window from 5.0 GHz at most, which can lie further out."""
    if spacing <= 0:
        raise MeasureError("band spacings must be positive")
    coarse, fine, settle = windows
    final = (FTARGET + settle * spacing / 2) / (2 * fine - settle)
    early = FTARGET / min(coarse, fine) - spacing / 2
    return max(final, early)


def margin_of(curves, preset, window, spacing_up, spacing_down, extra=0.0):
    """Worst distance to the vctrl window over the lock points that the search can leave and the held temperatures.

    The search keeps the band whose count at the preset is nearest 5.0 GHz, so on the kept band 5.0 GHz can lie up
    to half the spacing to the faster neighbour above the band's cold preset frequency, or half the spacing to the
    slower one below it, whatever the corner puts it at (extra widens both, e.g. by the search's count error). Both ends
    are locked cold and then held at every temperature. Returns the margin in volts and the lock levels."""
    if COLD not in curves:
        raise MeasureError("the curves hold no cold reading")
    if spacing_up <= 0 or spacing_down <= 0:
        raise MeasureError("band spacings must be positive")
    low, high = window
    cold_levels, cold_frequencies = curves[COLD]
    at_preset = float(np.polyval(np.polyfit(np.asarray(cold_levels) - cold_levels[1], cold_frequencies, 2),
                                 preset - cold_levels[1]))
    targets = [at_preset + spacing_up / 2 + extra, at_preset - spacing_down / 2 - extra]
    locks = {temperature: [lock_level(levels, frequencies, target) for target in targets]
             for temperature, (levels, frequencies) in curves.items()}
    margin = min(min(level - low, high - level) for levels in locks.values() for level in levels)
    return margin, locks


def main():
    corner = Corner()
    loop = ColdSearch(corner, largest=2 * OSC_STEP)  # 50 points a cycle
    preset = corner.vdd / 2
    low, high = loop.window

    # BAND AT -40 C
    band = loop.band_search()
    table = dict(loop.table)
    missing = [neighbour for neighbour in (band - 1, band + 1) if 0 <= neighbour < BANDS and neighbour not in table]
    for neighbour in missing:
        (table[neighbour],) = held_frequencies(loop, f"neighbour_{neighbour}", [(neighbour, COLD, preset)])
    # The fastest or slowest band has one neighbour, whose spacing stands for the missing side.
    up = table[band - 1] - table[band] if band > 0 else table[band] - table[band + 1]
    down = table[band] - table[band + 1] if band < BANDS - 1 else up

    # HELD BAND AT -40, 27 AND 125 C
    levels = [low + 0.05, preset, high - 0.05]
    runs = [(band, temperature, level) for temperature in (COLD, ROOM, HOT) for level in levels]
    readings = held_frequencies(loop, "held", runs)
    curves = {temperature: (levels, readings[3 * k:3 * k + 3]) for k, temperature in enumerate((COLD, ROOM, HOT))}

    # The worst lock point takes half a band spacing either side of the cold preset frequency. The search decides
    # on counts that can each be one off, which a second figure adds.
    count = max(count_error(spacing, search_windows()) for spacing in (up, down))
    margin, locks = margin_of(curves, preset, loop.window, up, down)
    counted, _ = margin_of(curves, preset, loop.window, up, down, count)
    cold_lock = lock_level(levels, curves[COLD][1], FTARGET)
    hot_lock = lock_level(levels, curves[HOT][1], FTARGET)
    drift = np.polyval(np.polyfit(levels, curves[HOT][1], 2), cold_lock) - FTARGET
    for temperature, (first, second) in locks.items():
        corner.note(f"band {band} at {temperature:g} C: lock at {first:.3f} V (upper end), {second:.3f} V (lower end)")

    figures = {
        "margin_mv": margin * 1e3,
        "margin_counted_mv": counted * 1e3,
        "band": band,
        "spacing_mhz": max(up, down) / 1e6,
        "count_error_mhz": count / 1e6,
        "lock_cold_v": cold_lock,
        "lock_hot_v": hot_lock,
        "drift_mhz": drift / 1e6,
        "cpu_s": cpu_seconds(),
    }
    print_figures(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "warm", (SimulationError, MeasureError, OSError))
