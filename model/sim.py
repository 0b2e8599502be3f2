import subprocess
from pathlib import Path

import numpy as np

from measure.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TREF = 6.4e-9
LOGIC = ROOT / "rtl" / "proquad_ctl.sv"


class ModelError(SimulationError):
    pass


def has_logic():
    return LOGIC.exists()


def build(folder, logic=False):
    """Verilate the model and its top into folder; with logic, the logic's RTL drives en, preset and band."""
    folder = Path(folder).resolve()
    sources = [ROOT / "model" / "pll_model.sv", ROOT / "model" / "model_top.sv"]
    options = []
    if logic:
        if not has_logic():
            raise ModelError(f"{LOGIC.relative_to(ROOT)} does not exist")
        sources += sorted((ROOT / "rtl").glob("*.sv"))
        options = ["+define+WITH_LOGIC"]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "model_top", *options,
               "-Mdir", "model_obj", "-o", "model_sim", *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = folder / "model_obj" / "model_sim"
    if done.returncode or not binary.exists():
        raise ModelError("Verilator could not build the model; see verilator.log")
    return binary


def run(binary, folder, name, params, **plusargs):
    """One run of the model top; returns the parsed log."""
    folder = Path(folder).resolve()
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    arguments = [f"+model_params={params}", f"+log={log}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run([str(Path(binary).resolve()), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"model run {name} stopped with exit code {done.returncode}; see {name}.out")
    return read_log(log)


def read_log(path):
    records = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ModelError(f"the model wrote no log {path}") from None
    for line in lines:
        words = line.split()
        try:
            records.setdefault(words[0], []).append([float(word) for word in words[1:]])
        except (IndexError, ValueError):
            raise ModelError(f"{path}: unreadable line {line!r}") from None
    if "end" not in records:
        raise ModelError(f"{path}: the run did not reach its end")
    return {key: np.array(rows) for key, rows in records.items()}


def edge_errors(ref, fb):
    """fb minus ref for each reference edge with an fb edge within half a period, and those reference edges."""
    ref, fb = np.asarray(ref, dtype=float), np.asarray(fb, dtype=float)
    if len(ref) < 2 or len(fb) < 1:
        raise ModelError("too few edges to pair")
    index = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    nearer = np.where(np.abs(fb[index - 1] - ref) < np.abs(fb[index] - ref), index - 1, index)
    errors = fb[nearer] - ref
    keep = np.abs(errors) < TREF / 2
    return ref[keep], errors[keep]
