#!/usr/bin/env python3
import csv
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, frequency, read_wrdata  # noqa: E402

BANDS = 16
STEP = 2e-12  # 100 points a 5 GHz cycle
FIRST_HOLD = 14e-9  # start-up and varactor gate bias settling
HOLD = 6e-9
WINDOW = 2e-9  # measured tail of every level
EDGE = 50e-12
MIDDLE = 4  # index of the vdd/2 level
MIN_AMPLITUDE = 0.2


def levels(vdd):
    # four steps up to vdd/2 and four above it, so the gain is read at the preset point
    low, mid, high = 0.40, vdd / 2, vdd - 0.45
    return [low + (mid - low) * k / 4 for k in range(4)] + [mid + (high - mid) * k / 4 for k in range(5)]


def schedule(vctrl):
    starts, t = [], 0.0
    for index in range(len(vctrl)):
        starts.append(t)
        t += FIRST_HOLD if index == 0 else HOLD
    return starts, t


def deck(header, netlist, vdd, vctrl, folder):
    starts, stop = schedule(vctrl)
    points = [f"0 {vctrl[0]:.4f}"]
    for start, before, value in zip(starts[1:], vctrl, vctrl[1:]):
        points += [f"{start:.4e} {before:.4f}", f"{start + EDGE:.4e} {value:.4f}"]
    bits = "\n".join(f"vband{bit} band{bit}_source 0 dc 0\nrband{bit} band{bit}_source band{bit} 1k" for bit in range(4))
    runs = []
    for band in range(BANDS):
        lines = [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
        lines += [
            f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
            "let tank = v(tankp) - v(tankn)",
            "let ivco = i(vvco)",
            "let ibuffer = i(vbuffer)",
            f"wrdata {folder / f'band{band:02d}.dat'} tank v(clkp) v(clkn) v(vctrl) ivco ibuffer",
            "destroy all",
        ]
        runs.append("\n".join(lines))
    runs = "\n\n".join(runs)
    return f"""oscillator bands and tuning
.include {header}
.include {netlist}
.options method=trap

* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
vvco vdd vdd_vco 0
vbuffer vdd vdd_buffer 0
ibias_vco vdd ibias_vco dc 20u
rbias_vco vdd ibias_vco 10meg
ibias_buffer vdd ibias_buffer dc 20u
rbias_buffer vdd ibias_buffer 10meg

* CONTROLS
venable enable_source 0 {{vdd}}
renable enable_source en 1k
{bits}

* TUNING VOLTAGE
* The filter's C2 is placed on vctrl and the staircase is driven behind 100 ohm.
vtune tune_source 0 pwl({" ".join(points)})
rtune tune_source vctrl 100
ctune vctrl 0 1.6p

* OSCILLATOR
xcoil tankp tankn ct 0 coil
xvco tankp tankn ct vctrl band0 band1 band2 band3 en ibias_vco vdd_vco 0 vco
xbuffer tankp tankn clkp clkn ibias_buffer vdd_buffer 0 vcobuf

* The quad latch pair's clock inputs and their wire are estimated at 40 fF a side.
cloadp clkp 0 40f
cloadn clkn 0 40f

* A 50 ps current kick breaks the symmetry of the operating point.
ikick tankp 0 pulse(0 1m 10p 10p 10p 50p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{runs}
.endc
.end
"""


def measure(waves, vctrl, starts, stop):
    t = waves["time"]
    ends = starts[1:] + [stop]
    rows = []
    for value, end in zip(vctrl, ends):
        keep = (t >= end - WINDOW) & (t <= end)
        if np.ptp(waves["tank"][keep]) < 2 * MIN_AMPLITUDE:
            raise MeasureError(f"the tank does not oscillate at vctrl = {value:.3f} V")
        rows.append((value, frequency(t[keep], waves["tank"][keep], 0.0)))
    return rows


def overlap(first, second):
    low = max(min(first), min(second))
    high = min(max(first), max(second))
    narrower = min(max(first) - min(first), max(second) - min(second))
    if narrower <= 0:
        raise MeasureError("a band does not tune")
    return max(high - low, 0.0) / narrower


def slope(points, at):
    # derivative of the parabola through the three levels around the preset point
    (x0, y0), (x1, y1), (x2, y2) = points
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    return 2 * a * at + b


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = levels(vdd)
    starts, stop = schedule(vctrl)

    deck_path = folder / "vco.sp"
    deck_path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vctrl, folder))
    with open(folder / "ngspice.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / "ngspice.log").read_text(errors="replace").lower().splitlines()
    if run.returncode != 0 or any(line.lstrip().startswith("error") for line in lines):
        sys.stderr.write(f"ngspice failed, see {folder / 'ngspice.log'}\n")
        return 1

    table, currents, swings = [], [], []
    for band in range(BANDS):
        waves = read_wrdata(folder / f"band{band:02d}.dat")
        try:
            table.append(measure(waves, vctrl, starts, stop))
        except MeasureError as problem:
            raise MeasureError(f"band {band}: {problem}") from None
        keep = waves["time"] >= stop - WINDOW
        currents.append((waves["ivco"][keep].mean(), waves["ibuffer"][keep].mean()))
        swings += [np.ptp(waves[name][keep]) for name in ("v(clkp)", "v(clkn)")]
        (folder / f"band{band:02d}.dat").unlink()

    with open(folder / "bands.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "frequency_ghz"])
        for band, rows in enumerate(table):
            for value, freq in rows:
                writer.writerow([band, f"{value:.4f}", f"{freq / 1e9:.5f}"])

    freqs = [[freq for _, freq in rows] for rows in table]
    nearest = min(range(BANDS), key=lambda band: abs(freqs[band][MIDDLE] - 5.0e9))
    gain = slope(table[nearest][MIDDLE - 1:MIDDLE + 2], vdd / 2)

    figures = {
        "fmin_ghz": min(min(row) for row in freqs) / 1e9,
        "fmax_ghz": max(max(row) for row in freqs) / 1e9,
        "overlap_min": min(overlap(freqs[band], freqs[band + 1]) for band in range(BANDS - 1)),
        "kvco_mhz_per_v": gain / 1e6,
        "kvco_band": nearest,
        "step_ps": STEP * 1e12,
        "vco_current_ma": max(current for current, _ in currents) * 1e3,
        "buffer_current_ma": max(current for _, current in currents) * 1e3,
        "buffer_swing_min_v": min(swings),
        "buffer_swing_max_v": max(swings),
        "cpu_s": sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, ValueError) as problem:
        sys.stderr.write(f"vco bench: {problem}\n")
        sys.exit(1)
