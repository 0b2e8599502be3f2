import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import logic_bench  # noqa: E402


LOG = """10.56 us: lock on band 7, vctrl 0.902 V
check lock_reported pass
cold start cold_tt_mid: 10.51 us
check cold_start_time pass
check band_nearest FAIL band 6 is not in {7}
check preset_hold pass
end of case
"""


def test_case_log_counts_checks_and_cold_start():
    passed, failed, cold, finished = logic_bench.parse_case_log(LOG)
    assert [name for name, _ in passed] == ["lock_reported", "cold_start_time", "preset_hold"]
    assert failed == [("band_nearest", "band 6 is not in {7}")]
    assert cold == pytest.approx(10.51)
    assert finished


def test_case_log_cut_short_is_not_finished():
    passed, failed, cold, finished = logic_bench.parse_case_log(LOG.replace("end of case\n", ""))
    assert not finished
    assert len(failed) == 1


def test_reset_log_reads_one_figure():
    assert logic_bench.parse_reset_log("unknown output bit 3\nreset_unknowns = 1\n") == 1
    assert logic_bench.parse_reset_log("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 2\n"])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(logic_bench.CaseError):
        logic_bench.parse_reset_log(text)


def test_case_file_rejects_unknown_key(tmp_path):
    case = tmp_path / "bad.case"
    case.write_text("plant tt\nbench stop_after 5\n")
    with pytest.raises(logic_bench.CaseError):
        logic_bench.read_case(case)


def test_override_must_name_a_plant_key(tmp_path):
    plant = tmp_path / "plant_x.txt"
    plant.write_text("# header\nvdd 1.8\nr1 15e3\n")
    assert logic_bench.model_params(plant, {"r1": "17e3"}) == "# header\nvdd 1.8\nr1 17e3\n"
    with pytest.raises(logic_bench.CaseError):
        logic_bench.model_params(plant, {"r2": "1"})


def test_every_case_file_reads():
    cases = sorted(logic_bench.CASES.glob("*.case"))
    assert len(cases) >= 6
    for case in cases:
        plant, overrides, plusargs = logic_bench.read_case(case)
        logic_bench.model_params(plant, overrides)
