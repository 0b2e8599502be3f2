
import numpy as np

from measure.spice import SimulationError, run_ngspice

from .rawfile import read_ascii_raw


def control_run(corner, name, body, control, includes=()):
    """One ngspice run of body with its own control lines; returns the run's folder."""
    lines = [f"* {name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in includes]
    lines += [body, ".options method=trap", ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    lines += list(control) + [".endc", ".end"]
    run_ngspice(corner.folder, name, lines)
    return corner.folder


def noise_spectra(corner, name, body, analyses, before=(), includes=(), devices=True):
    """Runs each (label, output, source, sweep, alters) noise analysis in one ngspice run and returns
    {label: noise1 plot}, with each device's part where devices is set. KLU is never selected here,
    because it breaks .noise."""
    control = list(before)
    files = {}
    for label, output, source, sweep, alters in analyses:
        control += [f"alter {element} dc = {value:.6g}" for element, value in alters]
        files[label] = f"{name}_{label}.raw"
        (corner.folder / files[label]).unlink(missing_ok=True)
        summary = " 1" if devices else ""
        control += [f"noise {output} {source} {sweep}{summary}", "setplot noise1", f"write {files[label]}", "destroy all"]
    control_run(corner, name, body, control, includes)
    return {label: read_ascii_raw(corner.folder / path)[0] for label, path in files.items()}


def device_totals(plot):
    """Each noise generator's total density, keyed by its instance path (lower case, kit model suffix kept).
    A vector is a total when no shorter vector name is its prefix at a '.' or '_' boundary."""
    names = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char in "._" and index > len("onoise")]
        if any(name[:cut] in present for cut in cuts):
            continue
        values = plot[name]
        if np.any(values < 0):
            raise SimulationError(f"{name} is a negative noise density, the kit's known fault on a fully-on switch")
        totals[name[len("onoise"):].lstrip("._")] = values
    return totals
