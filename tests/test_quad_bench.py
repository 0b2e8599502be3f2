import numpy as np
import pytest

from benches import quad
from measure.waveform import MeasureError, crossings

PS = 1e-12
P = quad.PERIOD


def square(times, rise, fall, period=P, edge=20 * PS, vdd=1.8):
    """A trapezoid clock rising (starting to) at rise and falling at fall, repeated every period."""
    phase = (times - rise) % period
    high = (fall - rise) % period
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return vdd * value


def step(times, at, edge=20 * PS, vdd=1.8):
    return vdd * np.clip((times - at) / edge, 0, 1)


# EDGES AND INTERVALS

def test_edge_in_window_finds_the_one_crossing_of_its_kind():
    t = np.arange(0, 2 * P, 1 * PS)
    v = square(t, 100 * PS, 300 * PS)
    # the 50 % point of a 20 ps ramp starting at 100 ps
    assert quad.edge_in_all(crossings(t, v, 0.9, "rise"), 0, P) == pytest.approx(110 * PS, abs=0.01 * PS)
    assert quad.edge_in_all(crossings(t, v, 0.9, "fall"), 0, P) == pytest.approx(310 * PS, abs=0.01 * PS)


def test_edge_in_fails_without_exactly_one_crossing():
    t = np.arange(0, 2 * P, 1 * PS)
    v = square(t, 100 * PS, 300 * PS)
    with pytest.raises(MeasureError):
        quad.edge_in_all(crossings(t, v, 0.9, "rise"), 0, 2 * P)
    with pytest.raises(MeasureError):
        quad.edge_in_all(crossings(t, v, 0.9, "rise"), 150 * PS, 250 * PS)


def test_unwrap_folds_each_phase_into_its_quarter():
    rises = [1000 * PS, 1100 * PS + 2 * PS, 1200 * PS + 400 * PS, 1300 * PS - 800 * PS]
    falls = [1200 * PS - 400 * PS, 1300 * PS, 1400 * PS + 3 * PS, 1500 * PS]
    rise, fall = quad.unwrap_phases(rises, falls)
    assert np.subtract(rise, 1000 * PS) == pytest.approx([0, 102 * PS, 200 * PS, 300 * PS])
    assert np.subtract(fall, rise) == pytest.approx([200 * PS, 198 * PS, 203 * PS, 200 * PS])


def test_unwrap_takes_the_first_fall_after_each_rise():
    # Ib high for 310 ps, so its fall lands 90 ps before its next rise
    rise, fall = quad.unwrap_phases([0, 100 * PS, 200 * PS, 300 * PS], [200 * PS, 300 * PS, 110 * PS, 500 * PS])
    assert np.subtract(fall, rise) / PS == pytest.approx([200, 200, 310, 200])


def test_unwrap_fails_on_swapped_phases_and_on_a_missing_edge():
    with pytest.raises(MeasureError):
        quad.unwrap_phases([0, 200 * PS, 100 * PS, 300 * PS], [200 * PS, 400 * PS, 300 * PS, 500 * PS])
    with pytest.raises(MeasureError):
        quad.unwrap_phases([0, 100 * PS, 200 * PS], [200 * PS, 300 * PS, 400 * PS])


def test_spacing_errors_take_each_quarter_against_the_period():
    # Q 2 ps late: I-Q 2 ps long, Q-Ib 2 ps short
    rise = [0, 102 * PS, 200 * PS, 300 * PS]
    assert np.array(quad.spacing_errors(rise)) / PS == pytest.approx([2, -2, 0, 0])
    # the same edges read against a 404 ps period: every quarter 1 ps short, the wrap included
    assert np.array(quad.spacing_errors(rise, 404 * PS)) / PS == pytest.approx([1, -3, -1, 3])


def test_duty_errors_are_percent_of_the_period():
    rise = [0, 100 * PS, 200 * PS, 300 * PS]
    fall = [200 * PS, 304 * PS, 398 * PS, 500 * PS]
    assert quad.duty_errors(rise, fall) == pytest.approx([0, 1, -0.5, 0])


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert quad.worst([1.0, -3.0, 2.0]) == 3.0
    assert quad.worst([2.0, 1.0, -3.0]) == 3.0
    assert quad.worst([-1.0, 0.5]) == 1.0
    assert quad.worst([0.5, -1.0]) == 1.0
    with pytest.raises(MeasureError):
        quad.worst([])
    with pytest.raises(MeasureError):
        quad.worst([1.0, float("nan")])


# INTERPOLATION

def test_interpolation_is_linear_between_points_and_extends_the_ends():
    codes, values = (0, 10, 30), (0.0, 5.0, 9.0)
    assert quad.interpolate(codes, values, 10) == 5.0
    assert quad.interpolate(codes, values, 5) == pytest.approx(2.5)
    assert quad.interpolate(codes, values, 20) == pytest.approx(7.0)
    assert quad.interpolate(codes, values, 40) == pytest.approx(11.0)
    assert quad.interpolate(codes, values, -2) == pytest.approx(-1.0)


def test_interpolation_fails_on_a_bad_table():
    with pytest.raises(MeasureError):
        quad.interpolate((0, 20, 10), (0.0, 1.0, 2.0), 5)
    with pytest.raises(MeasureError):
        quad.interpolate((0, 10), (0.0,), 5)
    with pytest.raises(MeasureError):
        quad.interpolate((0, 10), (0.0, float("nan")), 5)


# COMPOSITION

def tables(**changes):
    """A sample with known edges: Q rises 3 ps late under every selection, Ib's high time is 4 ps short,
    the start taps are 300 ps and the stop taps 310 ps, a skew code moves a rise by 0.2 ps and a duty code a
    fall by 0.25 ps, the delay is 40 ps plus 0.5 ps a fine code, the amplifier's gain is 5 (inverted at
    chop 1) and the vernier's step is 1 ps with a 63 ps lead."""
    codes = np.array(quad.TABLE_CODES, dtype=float)
    result = {
        "period": P,
        "rise_mid": [[0.0, 103 * PS, 200 * PS, 300 * PS] for _ in range(8)],
        "fall_mid": [[200 * PS, 300 * PS, 396 * PS, 500 * PS] for _ in range(8)],
        "answers": [1] * 8,
        "start_tap": [300 * PS] * 8,
        "stop_tap": [310 * PS] * 8,
        "skew_rise": [list((codes - 32) * 0.2 * PS) for _ in range(4)],
        "skew_fall": [[0.0] * len(codes) for _ in range(4)],
        "duty_rise": [[0.0] * len(codes) for _ in range(4)],
        "duty_fall": [list((codes - 32) * 0.25 * PS) for _ in range(4)],
        "delay_zero": 40 * PS,
        "delay_fine": [0.5 * PS * code for code in quad.FINE_CODES],
        "delay_coarse": 30 * PS,
        "delay_scale": 1.0,
        "amp_in": [[[-40 * PS, 40 * PS], [-40 * PS, 40 * PS]], [[-40 * PS, 40 * PS], [-40 * PS, 40 * PS]]],
        "amp_out": [[[-200 * PS, 200 * PS], [200 * PS, -200 * PS]], [[-40 * PS, 40 * PS], [40 * PS, -40 * PS]]],
        "slow_period": 300 * PS,
        "fast_period": 299 * PS,
        "lead": 63 * PS,
    }
    result.update(changes)
    return result


MID = [32] * 4


def test_rise_to_rise_reading_adds_the_taps_and_takes_off_the_delay():
    # I-Q: 103 ps interval, 10 ps more tap on the stop line, 40 + 10 ps of delay at code 20
    assert quad.amplifier_input(tables(), 0, 0, MID, MID, 20) / PS == pytest.approx(103 + 10 - 50)
    # Qb-I wraps into the next period: 100 ps
    assert quad.amplifier_input(tables(), 3, 0, MID, MID, 0) / PS == pytest.approx(100 + 10 - 40)


def test_rise_to_fall_reading_starts_on_the_next_phase():
    # Q rise to I fall: 200 - 103 = 97 ps; Qb rise to Ib's short fall: 396 - 300 = 96 ps
    assert quad.interval(tables(), 0, 1, MID, MID) / PS == pytest.approx(97)
    assert quad.interval(tables(), 1, 1, MID, MID) / PS == pytest.approx(100)
    assert quad.interval(tables(), 2, 1, MID, MID) / PS == pytest.approx(96)
    # I rise of the next period to Qb fall
    assert quad.interval(tables(), 3, 1, MID, MID) / PS == pytest.approx(100)


def test_trim_codes_move_their_own_edges_with_the_right_sign():
    skew = [32, 22, 32, 32]
    duty = [32, 32, 40, 32]
    # Q's rise 2 ps earlier: I-Q shorter, Q-Ib longer
    assert quad.interval(tables(), 0, 0, skew, MID) / PS == pytest.approx(101)
    assert quad.interval(tables(), 1, 0, skew, MID) / PS == pytest.approx(99)
    # Ib's fall 2 ps later
    assert quad.interval(tables(), 2, 1, MID, duty) / PS == pytest.approx(98)


def test_delay_takes_the_coarse_bit_and_its_scale():
    sample = tables(delay_scale=0.5)
    assert quad.delay(sample, 10) / PS == pytest.approx(45)
    assert quad.delay(sample, 64 + 10) / PS == pytest.approx(40 + 30 + 2.5)
    with pytest.raises(MeasureError):
        quad.delay(sample, 128)


def test_vernier_counts_from_127_and_saturates_at_both_ends():
    sample = tables()
    assert quad.vernier(sample, 0.0) == (127 - 63, 0)
    assert quad.vernier(sample, 10.5 * PS) == (127 - 52, 0)
    assert quad.vernier(sample, 64 * PS) == (127, 1)
    assert quad.vernier(sample, -80 * PS) == (0, 1)


def test_chop_changes_the_sign_of_the_count_about_64():
    sample = tables(delay_zero=100 * PS)
    # 2 ps at the amplifier's input: 10 ps after it, so 10 counts either side of 64
    code = 22
    difference = quad.amplifier_input(sample, 0, 0, MID, MID, code)
    assert difference / PS == pytest.approx(2)
    assert quad.count(sample, 0, 0, 0, 0, MID, MID, code) == (74, 0)
    assert quad.count(sample, 0, 0, 1, 0, MID, MID, code) == (54, 0)


def test_nulled_readings_against_the_rise_to_rise_mean():
    rr, rf = quad.nulled_readings(tables(), MID, MID)
    assert np.array(rr) / PS == pytest.approx([3, -3, 0, 0])
    assert np.array(rf) / PS == pytest.approx([-3, 0, -4, 0])


# MONITOR PARTS

def test_ring_table_gives_periods_and_lead():
    t = np.arange(0, 4e-9, 1 * PS)
    start, stop = 300 * PS, 310 * PS
    waves = {"time": t, "v(ring_start)": step(t, start - 10 * PS), "v(ring_stop)": step(t, stop - 10 * PS)}
    # each ring's node falls first 100 ps after its input, then every period
    slow_first, fast_first = stop + 100 * PS, start + 160 * PS
    waves["v(xvro.slow0)"] = 1.8 - square(t, slow_first - 10 * PS, slow_first + 140 * PS, 300 * PS) * (t > slow_first - 20 * PS)
    waves["v(xvro.fast0)"] = 1.8 - square(t, fast_first - 10 * PS, fast_first + 130 * PS, 290 * PS) * (t > fast_first - 20 * PS)
    result = quad.ring_table(waves, 1.8)
    assert result["slow_period"] / PS == pytest.approx(300, abs=0.05)
    assert result["fast_period"] / PS == pytest.approx(290, abs=0.05)
    assert result["lead"] / PS == pytest.approx(60, abs=0.05)


def test_ring_table_fails_without_enough_edges():
    t = np.arange(0, 1e-9, 1 * PS)
    waves = {"time": t, "v(ring_start)": step(t, 300 * PS), "v(ring_stop)": step(t, 300 * PS)}
    waves["v(xvro.slow0)"] = 1.8 - square(t, 400 * PS, 550 * PS, 290 * PS) * (t > 380 * PS)
    waves["v(xvro.fast0)"] = 1.8 + 0 * t
    with pytest.raises(MeasureError):
        quad.ring_table(waves, 1.8)


def test_vernier_whose_fast_ring_is_no_faster_runs_down_to_zero():
    sample = tables(fast_period=301 * PS)
    assert quad.vernier(sample, 0.0) == (0, 1)
    assert quad.vernier(sample, 70 * PS) == (127, 1)


# QUAD RUN

def test_tap_delays_take_the_edge_behind_each_line():
    t = np.arange(0, 3e-9, 1 * PS)
    waves = {"time": t}
    for phase, name in enumerate(quad.PHASES):
        waves[f"v({name})"] = square(t, phase * 100 * PS, phase * 100 * PS + 200 * PS)
    # rise-to-fall at sel 0: Q rise at 1.3 ns (its 50 % point 1.31 ns) starts, I fall at 1.41 ns stops
    waves["v(start)"] = step(t, 1.31e-9 + 330 * PS - 10 * PS)
    waves["v(stop)"] = step(t, 1.41e-9 + 350 * PS - 10 * PS)
    edges = quad.QuadEdges(waves, 1.8)
    start_delay, stop_delay, paired = edges.tap(0, 1, 1.0e-9, 2.5e-9)
    assert start_delay / PS == pytest.approx(330, abs=0.05)
    assert stop_delay / PS == pytest.approx(350, abs=0.05)
    assert paired
    # the stop line a period late took the next I fall, so the reading is mispaired
    waves["v(stop)"] = step(t, 1.81e-9 + 350 * PS - 10 * PS)
    assert not quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9)[2]
    # no line at all: the monitor gives no reading at this selection
    waves["v(stop)"] = 0 * t
    assert quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9) is None
    # a line with no phase edge behind it, from a stopped phase
    waves["v(stop)"] = step(t, 1.81e-9)
    waves["v(i)"] = 0 * t
    with pytest.raises(MeasureError):
        quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9)


def test_figures_of_a_known_quad():
    t = np.arange(0, 2.4e-9, 0.5 * PS)
    waves = {"time": t, "v(start)": 0 * t, "v(stop)": 0 * t}
    # Ib 1.5 ps late and Qb high 202 ps
    rises = [0, 100 * PS, 201.5 * PS, 300 * PS]
    highs = [200 * PS, 200 * PS, 200 * PS, 202 * PS]
    for name, rise, high in zip(quad.PHASES, rises, highs):
        waves[f"v({name})"] = square(t, rise, rise + high)
    spacing, duty, period = quad.QuadEdges(waves, 1.8).figures(0.8e-9, 3)
    assert period / PS == pytest.approx(400, abs=0.01)
    assert spacing / PS == pytest.approx(1.5, abs=0.01)
    assert duty == pytest.approx(0.5, abs=0.01)


# CALIBRATION OUTPUT

CALIBRATION = """reading 1 step 2 target 0 pass 0 value 12 over 0
cycles 20169
skew 32 16 31 32
duty 45 41 44 45
saturated 0 0 0 0 0 0 0 1
cal_done 0
cal_fail 0
delay_code 106
gain_bypass 85
gain_amplified 464
ring_slow 32
ring_fast 20
ring_cycles 256
timeouts 0
input 0 0 0.600000
input 1 0 0.450000
input 2 0 0.750000
input 3 0 0.600000
input 0 1 0.500000
input 1 1 0.450000
input 2 1 0.300000
input 3 1 -0.500000
end of calibration
"""


def test_calibration_output_is_read_in_full():
    result = quad.parse_calibration(CALIBRATION)
    assert result["skew"] == [32, 16, 31, 32]
    assert result["duty"] == [45, 41, 44, 45]
    assert result["saturated"][7] == 1
    assert result["delay_code"] == 106
    assert result["inputs"][(3, 1)] / PS == pytest.approx(-0.5)
    assert (result["readings"], result["readings_over"]) == (1, 0)


def test_calibration_output_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("cal_fail 0\n", ""))
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("end of calibration\n", ""))
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("skew 32 16 31 32", "skew 32 16 31 64"))
    with pytest.raises(ValueError):
        quad.parse_calibration(CALIBRATION.replace("delay_code 106", "delay_code x"))


def test_tables_file_holds_every_number_between_the_format_marks():
    numbers = quad.table_numbers(tables(), 0.3 * PS, 5)
    assert numbers[0] == quad.FORMAT and numbers[-1] == quad.FORMAT
    assert numbers[1] == pytest.approx(400)
    with pytest.raises(KeyError):
        quad.table_numbers({key: value for key, value in tables().items() if key != "lead"}, 0.3 * PS, 5)
    with pytest.raises(MeasureError):
        quad.table_numbers(tables(lead=float("nan")), 0.3 * PS, 5)
