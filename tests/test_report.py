import pytest

from measure.report import cpu_seconds, print_figures, run_bench


def test_figures_print_one_a_line(capsys):
    print_figures({"fmin_ghz": 4.8501234567, "band": 7})
    assert capsys.readouterr().out == "fmin_ghz = 4.85012\nband = 7\n"


def test_cpu_counts_up():
    first = cpu_seconds()
    sum(range(200000))
    assert cpu_seconds() >= first >= 0


def test_bench_status_passes_through():
    with pytest.raises(SystemExit) as done:
        run_bench(lambda: 0, "vco", (ValueError,))
    assert done.value.code == 0


def test_expected_failure_names_the_bench(capsys):
    def broken():
        raise ValueError("no band reaches 5.0 GHz")

    with pytest.raises(SystemExit) as done:
        run_bench(broken, "vco", (ValueError,))
    assert done.value.code == 1
    assert capsys.readouterr().err == "vco bench: no band reaches 5.0 GHz\n"


def test_unexpected_failure_is_not_swallowed():
    def broken():
        raise KeyError("table")

    with pytest.raises(KeyError):
        run_bench(broken, "vco", (ValueError,))
