import numpy as np
import pytest

from measure import waveform
from measure.waveform import MeasureError


def sine(frequency, stop, points=200_000, phase=0.0):
    t = np.linspace(0, stop, points)
    return t, 0.9 + 0.8 * np.sin(2 * np.pi * frequency * t + phase)


def square(period, high, stop, edge=20e-12, delay=0.0):
    # trapezoid clock with a given high time, crossing 0.9 V mid-edge
    corners, levels = [0.0], [0.0]
    start = delay
    while start + period <= stop:
        corners += [start, start + edge, start + edge + high, start + 2 * edge + high]
        levels += [0.0, 1.8, 1.8, 0.0]
        start += period
    corners.append(stop)
    levels.append(0.0)
    t = np.linspace(0, stop, 400_001)
    return t, np.interp(t, corners, levels)


# FREQUENCY

def test_frequency_of_known_sine():
    t, v = sine(5.0e9, 10e-9)
    assert waveform.frequency(t, v, 0.9) == pytest.approx(5.0e9, rel=1e-5)


def test_frequency_tells_a_factor_of_two():
    t, v = sine(2.5e9, 10e-9)
    assert waveform.frequency(t, v, 0.9) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_at_100_points_a_cycle_of_an_lc_tank():
    # the oscillator bench's step: 2 ps on a 5.0 GHz sine reads within 0.01 %
    t = np.arange(0, 10e-9, 2e-12)
    v = 0.9 + 0.6 * np.sin(2 * np.pi * 4.987e9 * t + 0.3)
    assert waveform.frequency(t, v, 0.9) == pytest.approx(4.987e9, rel=1e-4)


def test_frequency_needs_three_edges():
    t, v = sine(1e9, 1.5e-9)
    with pytest.raises(MeasureError):
        waveform.frequency(t, v, 0.9)


def test_flat_waveform_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        waveform.frequency(t, np.zeros_like(t), 0.9)


# CROSSINGS

def test_rising_and_falling_edges_are_not_swapped():
    t, v = square(1e-9, 0.3e-9, 3e-9, delay=0.1e-9)
    rises = waveform.crossings(t, v, 0.9, "rise")
    falls = waveform.crossings(t, v, 0.9, "fall")
    assert rises[0] == pytest.approx(0.11e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.43e-9, abs=1e-13)


def test_unknown_edge_fails():
    t, v = square(1e-9, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError):
        waveform.crossings(t, v, 0.9, "both")


def test_nan_fails():
    t, v = sine(1e9, 5e-9)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        waveform.crossings(t, v, 0.9)


def test_time_running_backwards_fails():
    t, v = sine(1e9, 5e-9)
    t[10], t[11] = t[11], t[10]
    with pytest.raises(MeasureError):
        waveform.crossings(t, v, 0.9)


def test_unequal_lengths_fail():
    t, v = sine(1e9, 5e-9)
    with pytest.raises(MeasureError):
        waveform.crossings(t[:-1], v, 0.9)


# DUTY

def test_duty_of_known_clock():
    t, v = square(400e-12, 194e-12, 4e-9)
    assert waveform.duty(t, v, 0.9) == pytest.approx((194e-12 + 20e-12) / 400e-12, abs=1e-4)


@pytest.mark.parametrize("high, expected", [(160e-12, 0.45), (200e-12, 0.55)])
def test_duty_on_either_side_of_half(high, expected):
    # the high time at 0.9 V is the flat top plus one edge
    t, v = square(400e-12, high, 4e-9, delay=30e-12)
    assert waveform.duty(t, v, 0.9) == pytest.approx(expected, abs=2e-4)


def test_duty_of_a_clock_that_starts_high():
    t, v = square(400e-12, 160e-12, 4e-9)
    inside = t > 100e-12
    assert waveform.duty(t[inside], v[inside], 0.9) == pytest.approx(0.45, abs=2e-4)


def test_duty_tells_high_from_low():
    t, v = square(400e-12, 100e-12, 4e-9)
    assert waveform.duty(t, v, 0.9) < 0.4


# PHASE ERRORS AND WORST

def test_phase_error_sign_is_feedback_minus_reference():
    reference = np.arange(10) * 6.4e-9
    late = waveform.phase_errors(reference, reference + 30e-12)
    early = waveform.phase_errors(reference, reference - 30e-12)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_phase_error_ignores_feedback_half_a_period_away():
    reference = np.arange(2) * 6.4e-9
    with pytest.raises(MeasureError):
        waveform.phase_errors(reference, np.array([3.3e-9 + 6.4e-9 * 5]))


def test_phase_error_window_is_half_a_period():
    # edges 0.45 of a period from a reference edge count, those 0.55 away do not
    period = 6.4e-9
    reference = np.arange(4) * period
    feedback = np.array([0.45, 2.55]) * period
    errors = waveform.phase_errors(reference, feedback)
    assert errors == pytest.approx([0.45 * period, -0.45 * period], abs=1e-15)


def test_phase_error_window_follows_the_reference_period():
    period = 1.6e-9
    reference = np.arange(4) * period
    errors = waveform.phase_errors(reference, np.array([0.4, 2.6]) * period)
    assert errors == pytest.approx([0.4 * period, -0.4 * period], abs=1e-15)


def test_worst_picks_largest_magnitude_in_either_order():
    assert waveform.worst([1.0, -3.0, 2.0]) == -3.0
    assert waveform.worst([2.0, -3.0, 1.0]) == -3.0
    assert waveform.worst([-1.0, 3.0]) == 3.0
    assert waveform.worst([3.0, -1.0]) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        waveform.worst([])


# CYCLE COUNT

def test_cycles_between_counts_fractions():
    edges = np.arange(100) * 200e-12
    assert waveform.cycles_between(edges, 100e-12, 6.5e-9) == pytest.approx(32.0)


def test_cycles_between_outside_the_edges_fails():
    edges = np.arange(10) * 200e-12
    with pytest.raises(MeasureError):
        waveform.cycles_between(edges, 0.0, 5e-9)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-12 1.5 2.5\n")
    waves = waveform.read_wrdata(path)
    assert list(waves["v(b)"]) == [2.0, 2.5]
    assert waves["time"][1] == 1e-12


def test_read_wrdata_garbled_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12 x\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(path)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-12 1.5\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(path)
