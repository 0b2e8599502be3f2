import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_fingers_fold_with_totals_kept():
    lines = [
        ".subckt cell a b vss",
        f"X0 a b vss vss {NFET} ad=0.2 pd=1 as=0.4 ps=2 w=1 l=0.15",
        f"X1 a b vss vss {NFET} ad=0.6 pd=3 as=0.4 ps=2 w=1 l=0.15",
        f"X2 a b vss vss {NFET} ad=0.4 pd=2 as=0.4 ps=2 w=2 l=0.15",
        "C0 a vss 1.5f",
        ".ends",
    ]
    merged = merge_parallel.merge(lines)
    folded = devices(merged)
    assert len(folded) == 2
    pair = params(folded[0])
    assert (pair["m"], pair["mult"], pair["w"]) == ("2", "2", "1")
    assert float(pair["ad"]) * 2 == pytest.approx(0.8)
    assert float(pair["pd"]) * 2 == pytest.approx(4.0)
    assert "m" not in params(folded[1])
    assert "C0 a vss 1.5f" in merged


def test_swapped_drain_and_source_are_one_group_with_their_areas():
    lines = [
        ".subckt cell a b vss",
        f"X0 a b vss vss {NFET} ad=1 pd=4 as=3 ps=8 w=1 l=0.15",
        f"X1 vss b a vss {NFET} ad=3 pd=8 as=1 ps=4 w=1 l=0.15",
        ".ends",
    ]
    folded = devices(merge_parallel.merge(lines))
    assert len(folded) == 1
    nets = folded[0].split()[1:5]
    shape = params(folded[0])
    drain_area = float(shape["ad"]) if nets[0] == "a" else float(shape["as"])
    assert drain_area == pytest.approx(1.0)
    assert shape["m"] == "2"


def test_different_gates_or_lengths_stay_apart():
    lines = [
        ".subckt cell a b c vss",
        f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
        f"X1 a c vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
        f"X2 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.3",
        ".ends",
    ]
    assert len(devices(merge_parallel.merge(lines))) == 3


def test_scaled_values_are_read():
    lines = [
        ".subckt cell a b vss",
        f"X0 a b vss vss {NFET} ad=1 pd=4 as=233 ps=1.75k w=6 l=0.15",
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=233 ps=250 w=6 l=0.15",
        ".ends",
    ]
    shape = params(devices(merge_parallel.merge(lines))[0])
    assert float(shape["ps"]) == pytest.approx(1000.0)


@pytest.mark.parametrize("bad", [
    [".subckt cell a b vss", f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 w=1 l=0.15", ".ends"],
    [".subckt cell a b vss", f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps w=1 l=0.15", ".ends"],
    [".subckt cell a b vss", f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15"],
    [".subckt cell a b vss", "C0 a vss 1f", ".ends"],
    [".subckt cell a b vss", f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15 m=2", ".ends"],
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(bad)


def test_bad_number_fails_from_the_command(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(f".subckt cell a b vss\nX0 a b vss vss {NFET} ad=x pd=4 as=1 ps=4 w=1 l=0.15\n.ends\n")
    with pytest.raises(SystemExit):
        merge_parallel.main(["merge_parallel.py", str(source), str(tmp_path / "out.spice")])
