#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop import IP, OSC_STEP, TREF, FTARGET, Loop, ip_deck  # noqa: E402
from measure import waveform  # noqa: E402
from measure.spice import Corner, SimulationError  # noqa: E402
from measure.report import cpu_seconds  # noqa: E402

LIMITS = ROOT / "signoff/proquad.limits.toml"
FOLDER = ROOT / "build/whole_ip"
CELLS = ["bias", "pfd", "cp", "lf", "coil", "vco", "vcobuf", "div2", "tspc8", "mon_tap", "mon_dly", "mon_ta", "mon_vro"]
EXTRACTED = ROOT / "build/extracted/quad.merged.spice"
CORNER = "tt"
STEP = 0.25e-9            # first reference edge this far ahead of the first fb edge, as in the settling run
STOP = 3e-6               # the settling run's length
START_SPAN = 8e-9         # the first fb edge comes about 5 ns in
WINDOW = 20               # reference cycles that the end figures take
CHECK = 5                 # reference cycles between the run's own readings
LARGEST = OSC_STEP        # 100 points a 5 GHz cycle
# The settling run goes on to 3 us, which on transistors takes about 6.5 CPU hours (7.7 s a nanosecond), so this
# run ends at the first reading inside the phase bound and says so.
NOTE = (f"note: the run ends once the last {WINDOW} reference cycles are inside the phase bound "
        f"(read every {CHECK} cycles), or at the settling run's 3 us")


# CORNER

def bounds():
    """The settling run's phase and frequency bounds at typical, from the specification's rows."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows["lock_typical_phase"]["max"] * 1e-12, rows["lock_typical_frequency"]["max"] * 1e-6


def corner_files(folder):
    """Header, cells and start-up file for the typical corner, written as signoff writes them for a command bench
    (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR), and the Corner that reads them.

    This run is no bench of the configuration, so signoff never sets that environment up for it. The header
    loads the kit's own tt section with the corner's temperature, supply and parameters from the specification's
    corner table, and the extracted quad comes ahead of every other cell's schematic."""
    corner = next(row for row in tomllib.loads(LIMITS.read_text())["corner"] if row["name"] == CORNER)
    if "res" in corner or "cap" in corner:
        raise SimulationError(f"corner {CORNER} swaps the kit's passive corners, which only signoff's own header does")
    if not EXTRACTED.exists():
        raise SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing: make build/extracted/quad.merged.spice first")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = [f"* {CORNER}", f".lib {kit} {corner['process']}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [EXTRACTED.read_text()] + [(ROOT / f"spice/{cell}.sp").read_text() for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": CORNER,
                   "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"])})


# RUNS

def includes():
    return [ROOT / "spice/pll_top.sp", ROOT / "spice/proquad.sp"]


def deck(loop, band, ref_first):
    # KLU takes 0.6 of Sparse's CPU time on the whole IP, with the same fb edges to 0.01 fs over four cycles
    return ip_deck(loop, band, loop.vdd / 2, ref_first) + "\n.options klu\n"


def first_edge(corner, loop, band):
    """The first fb edge of the IP started at the preset, with the reference held low."""
    vdd = corner.vdd
    control = [f"tran {OSC_STEP:.3e} {START_SPAN:.3e} 0 {LARGEST:.3e}", f"wrdata start.txt v({IP}fb)"]
    waves, _ = corner.script("start", deck(loop, band, 1.0), control, "start.txt", includes())
    edges = waveform.crossings(waves["time"], waves[f"v({IP}fb)"], vdd / 2, "rise")
    if len(edges) == 0:
        raise SimulationError(f"no fb edge in the first {START_SPAN * 1e9:.0f} ns at the preset")
    return edges[0]


def lock_control(vdd, ref_first, stop, phase_bound):
    """ngspice control lines for the run from the step: every CHECK reference cycles it stops half a period
    after a reference edge, reads the last WINDOW edge pairs into progress.txt, and ends once their worst phase
    error is inside phase_bound, or at stop."""
    ref, fb = "v(ref)", f"v({IP}fb)"
    return [
        f"save {ref} {fb} v({IP}outp) v({IP}outn) v({IP}vctrl)",
        f"let check = {ref_first + (WINDOW - 0.5) * TREF:.6e}",
        "stop when time > $&check",
        f"tran {OSC_STEP:.3e} {stop:.4e} 0 {LARGEST:.3e}",
        f"while check < {stop:.4e}",
        "  delete all",
        "  let k = 0",
        "  let worst = 0",
        f"  while k < {WINDOW}",
        f"    let from = check - ({WINDOW} - k) * {TREF:.6e}",
        f"    meas tran ref_edge when {ref}={vdd / 2:.4f} rise=1 td=$&from",
        f"    let from = ref_edge - {TREF / 2:.6e}",
        f"    meas tran fb_edge when {fb}={vdd / 2:.4f} rise=1 td=$&from",
        "    if abs(fb_edge - ref_edge) > worst",
        "      let worst = abs(fb_edge - ref_edge)",
        "    end",
        "    let k = k + 1",
        "  end",
        "  echo check $&check worst $&worst >> progress.txt",
        f"  if worst < {phase_bound:.4e}",
        "    break",
        "  end",
        f"  let check = check + {CHECK * TREF:.6e}",
        "  stop when time > $&check",
        "  resume",
        "end",
        f"let tank = v({IP}outp) - v({IP}outn)",
        f"wrdata lock.txt {ref} {fb} tank v({IP}vctrl)",
    ]


# FIGURES

def edge_errors(ref, fb):
    """fb minus reference at every reference edge, NaN where no fb edge lies within half a period."""
    errors = np.full(len(ref), np.nan)
    if len(fb) == 0:
        return errors
    for n, edge in enumerate(ref):
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) < TREF / 2:
            errors[n] = nearest - edge
    return errors


def lock_figures(waves, vdd, phase_bound):
    """Phase error over the last WINDOW reference cycles (worst and mean, as the settling run takes them), the
    time from the step until every later edge stays inside phase_bound, the oscillator's mean frequency error
    over the same cycles from its tank edges, and vctrl at the end."""
    missing = [name for name in ("time", "v(ref)", f"v({IP}fb)", "tank", f"v({IP}vctrl)") if name not in waves]
    if missing:
        raise SimulationError(f"the run wrote no {', '.join(missing)}")
    t = waves["time"]
    ref = waveform.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(t, waves[f"v({IP}fb)"], vdd / 2, "rise")
    tank = waveform.crossings(t, waves["tank"], 0.0, "rise")
    start = t[-1] - WINDOW * TREF - TREF / 4
    if np.count_nonzero(ref > start) < WINDOW:
        raise SimulationError(f"{np.count_nonzero(ref > start)} reference edges in the last {WINDOW} cycles")
    errors = edge_errors(ref, fb)
    last = errors[ref > start]
    if np.any(np.isnan(last)):
        raise SimulationError(f"a reference edge in the last {WINDOW} cycles has no fb edge within half a period")
    outside = np.nonzero(~(np.abs(errors) < phase_bound))[0]
    if len(outside) == 0:
        settled = ref[0]
    elif outside[-1] + 1 < len(ref):
        settled = ref[outside[-1] + 1]
    else:
        # a run that ends outside the bound has no settling time
        settled = np.nan
    span = WINDOW * TREF
    if len(tank) < 2 or tank[-1] - tank[0] < span:
        raise SimulationError(f"the tank's edges span less than the last {WINDOW} reference cycles")
    frequency = waveform.cycles_between(tank, tank[-1] - span, tank[-1]) / span
    return {
        "phase_error_ps": abs(waveform.worst(last)) * 1e12,
        "phase_error_mean_ps": float(np.mean(last)) * 1e12,
        "phase_start_ps": errors[0] * 1e12,
        "settle_time_ns": (settled - ref[0]) * 1e9,
        "freq_error_ppm": abs(frequency / FTARGET - 1) * 1e6,
        "vctrl_end_v": float(np.mean(waves[f"v({IP}vctrl)"][t > start])),
        "run_us": t[-1] * 1e6,
    }


def whole_ip(corner, stop=STOP):
    phase_bound, frequency_bound = bounds()
    loop = Loop(corner, largest=LARGEST)
    band = loop.band_search()
    vdd = corner.vdd
    fb_first = first_edge(corner, loop, band)
    ref_first = fb_first - STEP
    corner.note(f"first fb edge at the preset {fb_first * 1e9:.4f} ns, reference from {ref_first * 1e9:.4f} ns")
    (corner.folder / "progress.txt").unlink(missing_ok=True)
    waves, _ = corner.script("lock", deck(loop, band, ref_first), lock_control(vdd, ref_first, stop, phase_bound),
                             "lock.txt", includes())
    figures = lock_figures(waves, vdd, phase_bound)
    figures.update({"band": band, "points_per_cycle": 1 / (FTARGET * LARGEST),
                    "locked": int(figures["phase_error_ps"] < phase_bound * 1e12
                                  and figures["freq_error_ppm"] < frequency_bound * 1e6)})
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=STOP, help="longest run in seconds")
    stop = parser.parse_args().stop
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "figures.txt").unlink(missing_ok=True)
    try:
        figures = whole_ip(corner_files(FOLDER), stop)
    except (SimulationError, waveform.MeasureError) as error:
        (FOLDER / "figures.txt").write_text(f"failed: {error}\n")
        print(f"whole-IP run failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    text = NOTE + "\n" + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (FOLDER / "figures.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
