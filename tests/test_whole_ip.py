import numpy as np
import pytest

from benches import whole_ip
from benches.loop import FTARGET, IP, TREF
from measure.spice import SimulationError

VDD = 1.8
FIRST = 5e-9
BOUND = 30e-12


def clock(edges, t, width=TREF / 2, ramp=40e-12):
    # rising edges crossing vdd/2 at the given instants, each high for width
    corners, levels = [0.0], [0.0]
    for edge in edges:
        corners += [edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners, levels)


def waves(errors, ppm=0.0, vctrl=1.05, tank=True):
    # reference edges one period apart from FIRST, fb edges errors[n] after each, and a tank off by ppm
    ref = FIRST + TREF * np.arange(len(errors))
    stop = ref[-1] + TREF / 2
    t = np.arange(0.0, stop, 2e-12)
    found = {"time": t, "v(ref)": clock(ref, t), f"v({IP}fb)": clock(ref + np.asarray(errors), t),
             f"v({IP}vctrl)": np.full(len(t), vctrl)}
    if tank:
        found["tank"] = np.sin(2 * np.pi * FTARGET * (1 + ppm * 1e-6) * t + 0.3)
    return found


def decay(cycles, first=250e-12, tau=15):
    return first * np.exp(-np.arange(cycles) / tau)


# LOCK FIGURES

def test_settled_run_gives_its_known_figures():
    errors = decay(150)
    figures = whole_ip.lock_figures(waves(errors, ppm=12.0, vctrl=1.087), VDD, BOUND)
    assert figures["phase_error_ps"] == pytest.approx(errors[-20] * 1e12, abs=0.05)
    assert figures["phase_error_mean_ps"] == pytest.approx(np.mean(errors[-20:]) * 1e12, abs=0.05)
    assert figures["phase_start_ps"] == pytest.approx(250.0, abs=0.05)
    assert figures["freq_error_ppm"] == pytest.approx(12.0, abs=0.1)
    assert figures["vctrl_end_v"] == pytest.approx(1.087)


def test_settle_time_is_the_first_edge_that_stays_inside():
    errors = decay(150)
    inside = int(np.nonzero(errors < BOUND)[0][0])
    figures = whole_ip.lock_figures(waves(errors), VDD, BOUND)
    assert figures["settle_time_ns"] == pytest.approx(inside * TREF * 1e9, abs=1e-3)


def test_an_edge_outside_late_in_the_run_moves_the_settle_time():
    errors = decay(150)
    errors[100] = -40e-12
    figures = whole_ip.lock_figures(waves(errors), VDD, BOUND)
    assert figures["settle_time_ns"] == pytest.approx(101 * TREF * 1e9, abs=1e-3)


def test_fast_and_slow_tanks_read_the_same_size_of_error():
    errors = decay(60)
    fast = whole_ip.lock_figures(waves(errors, ppm=40.0), VDD, BOUND)["freq_error_ppm"]
    slow = whole_ip.lock_figures(waves(errors, ppm=-40.0), VDD, BOUND)["freq_error_ppm"]
    assert fast == pytest.approx(40.0, abs=0.1)
    assert slow == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(5e-12, -8e-12), (-5e-12, 8e-12), (8e-12, -5e-12), (-8e-12, 5e-12)])
def test_worst_phase_error_of_either_sign(low, high):
    errors = np.zeros(60)
    errors[-20:] = [low, high] * 10
    figures = whole_ip.lock_figures(waves(errors), VDD, BOUND)
    assert figures["phase_error_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["phase_error_mean_ps"] == pytest.approx((low + high) / 2 * 1e12, abs=0.05)


def test_feedback_ahead_of_the_reference_reads_negative():
    figures = whole_ip.lock_figures(waves(-decay(80)), VDD, BOUND)
    assert figures["phase_start_ps"] == pytest.approx(-250.0, abs=0.05)
    assert figures["phase_error_mean_ps"] < 0


def test_a_missing_feedback_edge_at_the_end_fails():
    found = waves(decay(60))
    t = found["time"]
    late = t > t[-1] - 3 * TREF
    found[f"v({IP}fb)"] = np.where(late, 0.0, found[f"v({IP}fb)"])
    with pytest.raises(SimulationError):
        whole_ip.lock_figures(found, VDD, BOUND)


def test_a_run_that_ends_outside_has_no_settle_time():
    errors = decay(60)
    errors[-1] = 31e-12
    figures = whole_ip.lock_figures(waves(errors), VDD, BOUND)
    assert np.isnan(figures["settle_time_ns"])
    assert figures["phase_error_ps"] == pytest.approx(31.0, abs=0.05)


def test_a_run_shorter_than_the_window_fails():
    with pytest.raises(SimulationError):
        whole_ip.lock_figures(waves(decay(15)), VDD, BOUND)


def test_a_missing_column_fails():
    with pytest.raises(SimulationError):
        whole_ip.lock_figures(waves(decay(60), tank=False), VDD, BOUND)


def test_a_flat_tank_fails():
    found = waves(decay(60))
    found["tank"] = np.zeros(len(found["time"]))
    with pytest.raises(SimulationError):
        whole_ip.lock_figures(found, VDD, BOUND)


# CONTROL LINES

def test_control_stops_on_the_phase_bound():
    lines = whole_ip.lock_control(VDD, 4.4e-9, 3e-6, 30e-12)
    test = next(line for line in lines if line.strip().startswith("if worst"))
    assert test.split() == ["if", "worst", "<", "3.0000e-11"]
    assert lines[-1].startswith("wrdata lock.txt")
