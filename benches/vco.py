#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop import BANDS, FTARGET, LONG_HOLD, OSC_STEP, TABLE_HOLD, Loop  # noqa: E402
from measure.spice import Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from measure.report import cpu_seconds, print_figures, run_bench  # noqa: E402


def overlap(first, second):
    low = max(min(first), min(second))
    high = min(max(first), max(second))
    narrower = min(max(first) - min(first), max(second) - min(second))
    if narrower <= 0:
        raise MeasureError("a band does not tune")
    return max(high - low, 0.0) / narrower


def figures_of(table, low, high):
    """Band rows from the frequency of every band at the two ends of the vctrl window."""
    if sorted(table) != list(range(BANDS)) or any(sorted(ends) != [low, high] for ends in table.values()):
        raise MeasureError("the table does not hold every band at both ends of the window")
    spans = [(table[band][low], table[band][high]) for band in range(BANDS)]
    if any(a == b for a, b in spans):
        raise MeasureError("a band does not tune")
    # the band whose span holds 5.0 GHz nearest its middle gives the gain, as the chord over the window
    inside = [band for band, span in enumerate(spans) if min(span) <= FTARGET <= max(span)]
    if not inside:
        raise MeasureError("no band reaches 5.0 GHz")
    nearest = min(inside, key=lambda band: abs(sum(spans[band]) / 2 - FTARGET))
    return {
        "fmin_ghz": min(min(span) for span in spans) / 1e9,
        "fmax_ghz": max(max(span) for span in spans) / 1e9,
        "overlap_min": min(overlap(spans[band], spans[band + 1]) for band in range(BANDS - 1)),
        "kvco_mhz_per_v": (spans[nearest][1] - spans[nearest][0]) / (high - low) / 1e6,
        "kvco_band": nearest,
    }


def main():
    corner = Corner()
    oscillator = Loop(corner, largest=2 * OSC_STEP)  # 50 points a cycle
    low, high = oscillator.window
    points = [(band, level) for level in (low, high) for band in range(BANDS)]
    readings = oscillator.oscillator_frequencies("bands", points, hold=TABLE_HOLD)
    table = {}
    for (band, level), frequency in zip(points, readings):
        table.setdefault(band, {})[level] = frequency

    # SETTLING
    # The fastest band at the top of the window, held LONG_HOLD: its last reading against the table's
    (held,) = oscillator.oscillator_frequencies("held", [(0, high)], hold=LONG_HOLD)

    with open(corner.folder / "bands.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "frequency_ghz"])
        for band in range(BANDS):
            for level in (low, high):
                writer.writerow([band, f"{level:.4f}", f"{table[band][level] / 1e9:.5f}"])

    figures = figures_of(table, low, high)
    figures.update({
        "settle_error_mhz": (table[0][high] - held) / 1e6,
        "hold_ns": TABLE_HOLD * 1e9,
        "step_ps": oscillator.largest * 1e12,
        "cpu_s": cpu_seconds(),
    })
    print_figures(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "vco", (SimulationError, MeasureError, OSError))
