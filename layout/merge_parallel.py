"""Fold the parallel fingers of an extracted netlist into one instance each.

Magic writes every finger and every unit of an m-device as its own MOSFET, so the quad's extraction holds
about 1,100 of them where the schematic has about 170, and a transient runs ten times slower. Fingers with the
same four nets, model, width and length are one device electrically. Each group becomes one instance with
m = N, the mean junction areas and perimeters (so the totals are kept), and mult = N, which the kit's models
divide the mismatch sigma by, so that a group keeps the mismatch of N independent fingers. Capacitors,
resistors and every other line pass unchanged.

Usage: python3 layout/merge_parallel.py EXTRACTED MERGED
"""
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SHAPE = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    lower = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SCALE[suffix]
    return float(lower)


def mosfet(fields):
    """Nets, model and parameters of an X line that instantiates a kit MOSFET, else None."""
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    params = {}
    for item in fields[6:]:
        name, sep, value = item.partition("=")
        if not sep or not value:
            raise MergeError(f"unparsed parameter {item!r} in {' '.join(fields)}")
        params[name.lower()] = value
    for key in ("w", "l") + SHAPE:
        if key not in params:
            raise MergeError(f"{key} missing in {' '.join(fields)}")
    if "m" in params or "mult" in params:
        raise MergeError(f"already multiplied: {' '.join(fields)}")
    return fields[1:5], fields[5], params


def merge(lines):
    out, groups, inside, count = [], OrderedDict(), False, 0
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            if inside:
                raise MergeError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if fields[:1] == [".ends"]:
            if not inside:
                raise MergeError(".ends without .subckt")
            for (nets, model, width, length), fingers in groups.items():
                count += 1
                n = len(fingers)
                mean = {key: sum(f[key] for f in fingers) / n for key in SHAPE}
                text = (f"XM{count} {' '.join(nets)} {model} w={width} l={length} "
                        + " ".join(f"{key}={mean[key]:.6g}" for key in SHAPE))
                if n > 1:
                    text += f" m={n} mult={n}"
                out.append(text)
            groups.clear()
            inside = False
            out.append(line)
            continue
        if inside and fields and fields[0][:1] in "xX":
            device = mosfet(fields)
            if device:
                (drain, gate, source, bulk), model, params = device
                if source < drain:
                    drain, source = source, drain
                    params["ad"], params["as"] = params["as"], params["ad"]
                    params["pd"], params["ps"] = params["ps"], params["pd"]
                shape = {key: number(params[key]) for key in SHAPE}
                key = ((drain, gate, source, bulk), model, params["w"], params["l"])
                groups.setdefault(key, []).append(shape)
                continue
        out.append(line)
    if inside:
        raise MergeError("netlist ends inside a .subckt")
    if count == 0:
        raise MergeError("no MOSFET found")
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    try:
        merged = merge(lines)
    except (MergeError, ValueError) as error:
        raise SystemExit(f"merge_parallel: {source}: {error}")
    target.write_text("\n".join(merged) + "\n")
    devices = sum(1 for line in merged if line.startswith("XM"))
    print(f"merge_parallel: {source} to {target}, {devices} MOSFET instances")


if __name__ == "__main__":
    main(sys.argv)
