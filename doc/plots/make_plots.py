import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402

OUT = ROOT / "doc/plots"
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/proquad"


def run_folder(bench):
    folder = RUN / f"spec/{bench}/tt"
    if not folder.is_dir():
        raise SystemExit(f"no tt run of bench {bench} in {RUN}: run make signoff first")
    return folder


def tuning_curves():
    folder = run_folder("vco")
    with open(folder / "bands.csv") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit("the oscillator bench wrote no band table")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl_v"]), float(row["frequency_ghz"])) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band))
    axes.axhspan(4.95, 5.05, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator bands at tt (transistors, oscillator bench)")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def lock_transient():
    folder = run_folder("loop")
    waves = waveform.read_wrdata(folder / "settle_0.txt")
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], 0.9, "rise")
    fb = waveform.crossings(t, waves["v(fb)"], 0.9, "rise")
    errors = [(edge, fb[np.argmin(np.abs(fb - edge))] - edge) for edge in ref]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(t * 1e6, waves["v(vctrl)"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title("Settling run at tt: transistor pfd, cp, lf and bias")
    bottom.plot([e[0] * 1e6 for e in errors], [e[1] * 1e12 for e in errors], marker=".", markersize=2, linewidth=0.6)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


if __name__ == "__main__":
    tuning_curves()
    lock_transient()
