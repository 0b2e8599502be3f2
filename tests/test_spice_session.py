import math

import numpy as np
import pytest

from measure.spice import Session, SimulationError

RC = ["* rc", "v_in in 0 0", "r_1 in out 1k", "c_1 out 0 1p", ".options method=trap", ".end"]


def test_transient_resumes_after_a_source_is_altered(tmp_path):
    with Session(tmp_path, "rc", RC) as spice:
        spice.send("stop when time > 2n", "tran 10p 6n 0 10p")
        first = spice.waves("rc_0.txt", ["v(out)"])
        spice.send("delete all", "alter v_in dc = 1", "resume")
        whole = spice.waves("rc_1.txt", ["v(out)"])
    assert 2e-9 <= first["time"][-1] < 2.1e-9
    assert np.max(np.abs(first["v(out)"])) < 1e-6
    assert whole["time"][-1] == pytest.approx(6e-9)
    # one time constant after the step the output is at 1 - 1/e
    settled = np.interp(3e-9, whole["time"], whole["v(out)"])
    assert settled == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert "ngspice run rc:" in (tmp_path / "runs.log").read_text()


def test_missing_include_fails(tmp_path):
    lines = ["* rc", '.include "nowhere.spice"'] + RC[1:]
    with pytest.raises(SimulationError):
        with Session(tmp_path, "rc", lines) as spice:
            spice.send("tran 10p 1n")


def test_ended_ngspice_fails(tmp_path):
    spice = Session(tmp_path, "rc", RC)
    try:
        with pytest.raises(SimulationError, match="ended"):
            spice.send("quit")
    finally:
        spice.close()


def test_missing_waveform_fails(tmp_path):
    with Session(tmp_path, "rc", RC) as spice:
        spice.send("tran 10p 1n")
        with pytest.raises(SimulationError):
            spice.waves("rc_0.txt", ["v(nowhere)"])
