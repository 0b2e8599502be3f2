import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from budget.spectrum import phase_to_time, rms_jitter  # noqa: E402

RUNS = [ROOT / "build/signoff/proquad.sim.budget/spec/budget/tt", ROOT / "build/signoff/proquad/spec/model/tt"]
SHOWN = {
    "total_i": ("total, phase I", "k", 2.0),
    "pump": ("pump", None, 1.0),
    "oscillator": ("oscillator", None, 1.0),
    "reference": ("reference (assumed)", None, 1.0),
    "dividers": ("div2 and tspc8", None, 1.0),
    "pfd": ("pfd buffers", None, 1.0),
    "filter": ("filter R1", None, 1.0),
    "varactor_bias": ("varactor bias", None, 1.0),
    "converter_i": ("converter I", None, 1.0),
}


def newest_table():
    found = [folder / "budget_phase_noise.csv" for folder in RUNS if (folder / "budget_phase_noise.csv").is_file()]
    if not found:
        raise SystemExit("no budget_phase_noise.csv from a tt run: run make budget first")
    return max(found, key=lambda path: path.stat().st_mtime)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else newest_table()
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    frequency = [float(row["frequency_hz"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    for name, (label, colour, width) in SHOWN.items():
        column = f"{name}_dbc"
        if column not in rows[0]:
            raise SystemExit(f"{path} has no column {column}")
        axes.semilogx(frequency, [float(row[column]) for row in rows], label=label, color=colour, linewidth=width)
    axes.axvspan(10e3, 40e6, color="0.92", zorder=0)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 2.5 GHz (dBc/Hz)")
    source = "plan loop values, make budget" if "proquad.sim.budget" in str(path) else "measured loop values, model bench"
    axes.set_title(f"Phase noise estimate of phase I at tt\n.noise and impulse sensitivity, {source}", fontsize=9)
    total = phase_to_time([float(row["total_i_dbc"]) for row in rows], 2.5e9)
    jitter = rms_jitter(frequency, total, 10e3, 40e6)
    axes.text(0.02, 0.04, f"{jitter * 1e12:.2f} ps rms from 10 kHz to 40 MHz", transform=axes.transAxes, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, f"made by doc/plots/phase_noise.py from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name}",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc/plots/phase_noise_tt.png")


if __name__ == "__main__":
    main()
