import numpy as np

from measure.spice import SimulationError


def read_ascii_raw(path):
    """Plots of an ngspice ASCII raw file, each a dict of real vectors by lower-case name."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path.name}: {error.strerror}") from None
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip().lower()] = value.strip()
            index += 1
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise SimulationError(f"{path.name}: a plot header lacks its variable or point count") from None
        if "complex" in header.get("flags", ""):
            raise SimulationError(f"{path.name}: complex plots are not read here")
        names = [lines[index + 1 + n].split()[1].lower() for n in range(count)]
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise SimulationError(f"{path.name}: no values after the variable list")
        index += 1
        values = []
        while len(values) < count * points and index < len(lines):
            text = lines[index].split()
            index += 1
            if not text:
                continue
            # the first field of each point's first line is its index
            if len(values) % count == 0:
                text = text[1:]
            try:
                values += [float(item) for item in text]
            except ValueError:
                raise SimulationError(f"{path.name}: a value is not a number") from None
        if len(values) != count * points:
            raise SimulationError(f"{path.name}: {len(values)} values where {count * points} were expected")
        table = np.array(values).reshape(points, count)
        if not np.all(np.isfinite(table)):
            raise SimulationError(f"{path.name}: a value is NaN or infinite")
        plots.append({name: table[:, column] for column, name in enumerate(names)})
    if not plots:
        raise SimulationError(f"{path.name}: no plot")
    return plots
