import pytest

from tools import cpu_report


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_command_and_deck_benches_add_over_corners(tmp_path):
    write(tmp_path / "proquad/spec/loop/tt/command.log", "phase_error_ps = 5\ncpu_s = 300\n")
    write(tmp_path / "proquad/spec/loop/ss/command.log", "cpu_s = 120.5\n")
    write(tmp_path / "proquad/spec/pfd/tt/run.log", "Total analysis time (seconds) = 6.2\n")
    write(tmp_path / "quad/spec/quadconv/ff/run.log", "Total analysis time (seconds) = 250\n")
    found, kinds, _ = cpu_report.bench_seconds(tmp_path)
    assert found[("proquad", "loop")] == pytest.approx(420.5)
    assert found[("proquad", "pfd")] == pytest.approx(6.2)
    assert found[("quad", "quadconv")] == pytest.approx(250)
    assert kinds[("proquad", "pfd")] == "ngspice analysis time"


def test_samples_count_as_their_bench(tmp_path):
    write(tmp_path / "proquad/spec/quad/tt_sample_1/command.log", "cpu_s = 70\n")
    write(tmp_path / "proquad/spec/quad/ss_sample_2/command.log", "cpu_s = 80\n")
    found, _, _ = cpu_report.bench_seconds(tmp_path)
    assert found[("proquad", "quad")] == pytest.approx(150)


def test_table_puts_the_largest_first(tmp_path):
    write(tmp_path / "proquad/spec/a/tt/command.log", "cpu_s = 10\n")
    write(tmp_path / "proquad/spec/b/tt/command.log", "cpu_s = 30\n")
    lines = cpu_report.table(*cpu_report.bench_seconds(tmp_path)[:2]).splitlines()
    assert "| b |" in lines[2] and "| a |" in lines[3]


def test_a_log_without_its_figure_is_named_and_not_counted(tmp_path):
    write(tmp_path / "proquad/spec/loop/tt/command.log", "loop bench failed: no fb edge\n")
    write(tmp_path / "proquad/spec/loop/ss/command.log", "cpu_s = 100\n")
    found, _, missing = cpu_report.bench_seconds(tmp_path)
    assert found[("proquad", "loop")] == pytest.approx(100)
    assert missing == ["proquad/spec/loop/tt/command.log (no cpu_s line)"]


def test_the_command_status_passes_through(tmp_path, capsys):
    assert cpu_report.main(["cpu_report.py", str(tmp_path), "--", "false"]) == 1
    assert cpu_report.main(["cpu_report.py", str(tmp_path), "--", "true"]) == 0
    assert "Total CPU" in capsys.readouterr().out
