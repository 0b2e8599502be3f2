import numpy as np
import pytest

from benches import monitor_digitizer as digitizer
from measure.waveform import MeasureError

VDD = 1.8


def final_levels(sign, count, over, done, vdd=VDD):
    wave = {"time": np.array([0.0, 1e-9])}
    values = {"sign": sign, "over": over, "done": done}
    values |= {f"count{bit}": (count >> bit) & 1 for bit in range(7)}
    for name, bit in values.items():
        wave[f"v({name})"] = np.array([0.0, vdd * bit])
    return wave


def step(time, at, vdd=VDD, ramp=20e-12):
    return np.clip((time - at) / ramp, 0.0, 1.0) * vdd


# DECODING

def test_decode_reads_every_output():
    assert digitizer.decode(final_levels(1, 100, 0, 1), VDD) == {"sign": 1, "count": 100, "over": 0, "done": 1}
    assert digitizer.decode(final_levels(0, 5, 1, 0), VDD) == {"sign": 0, "count": 5, "over": 1, "done": 0}


def test_decode_fails_on_a_level_between_the_rails():
    wave = final_levels(1, 3, 0, 1)
    wave["v(count1)"][-1] = 0.7
    with pytest.raises(MeasureError):
        digitizer.decode(wave, VDD)


def test_decode_fails_on_a_missing_output():
    wave = final_levels(1, 3, 0, 1)
    del wave["v(sign)"]
    with pytest.raises(MeasureError):
        digitizer.decode(wave, VDD)


# TIMES AND PERIODS

def conversion(start_at, stop_at, done_at=None, over_at=None):
    time = np.linspace(0.0, 10e-9, 20001)
    wave = {"time": time, "v(in_start_b)": step(time, start_at), "v(in_stop_b)": step(time, stop_at)}
    wave["v(done)"] = step(time, done_at) if done_at else np.zeros_like(time)
    wave["v(over)"] = step(time, over_at) if over_at else np.zeros_like(time)
    return wave


def test_conversion_time_runs_from_the_later_edge_in_either_order():
    assert digitizer.conversion_time(conversion(1e-9, 1.2e-9, done_at=5e-9), VDD) == pytest.approx(3.8e-9, abs=2e-12)
    assert digitizer.conversion_time(conversion(1.3e-9, 1e-9, over_at=6e-9), VDD) == pytest.approx(4.7e-9, abs=2e-12)


def test_conversion_time_takes_the_first_flag():
    assert digitizer.conversion_time(conversion(1e-9, 1e-9, done_at=7e-9, over_at=4e-9), VDD) == pytest.approx(3e-9, abs=2e-12)


def test_conversion_without_a_flag_fails():
    with pytest.raises(MeasureError):
        digitizer.conversion_time(conversion(1e-9, 1.1e-9), VDD)


def test_ring_period_of_a_known_square_wave():
    time = np.linspace(0.0, 6e-9, 60001)
    wave = VDD * (np.sin(2 * np.pi * time / 437e-12) > 0)
    assert digitizer.ring_period(time, wave, VDD) == pytest.approx(437e-12, rel=1e-3)


def test_ring_period_needs_enough_edges():
    time = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        digitizer.ring_period(time, VDD * (np.sin(2 * np.pi * time / 437e-12) > 0), VDD)


# FIGURES

def results(pairs):
    return {size: {"sign": sign, "count": count, "over": 0, "done": 1} for size, sign, count in pairs}


def test_sign_errors_count_wrong_signs_beyond_one_lsb():
    found = results([(2.0, 1, 8), (-3.0, 1, 12), (0.1, 0, 0), (-0.2, 1, 1)])
    assert digitizer.sign_errors(found, 0.25) == 1


def test_sign_errors_see_both_directions():
    assert digitizer.sign_errors(results([(5.0, 0, 20), (-5.0, 1, 20)]), 0.25) == 2


def test_nonmonotonic_counts_falls_within_each_sign():
    assert digitizer.nonmonotonic(results([(1.0, 1, 4), (6.0, 1, 25), (-2.0, 0, 8), (-9.0, 0, 36)])) == 0
    assert digitizer.nonmonotonic(results([(1.0, 1, 30), (6.0, 1, 25), (-2.0, 0, 8), (-9.0, 0, 36)])) == 1
    assert digitizer.nonmonotonic(results([(6.0, 1, 25), (1.0, 1, 30), (-9.0, 0, 7), (-2.0, 0, 8)])) == 2


def test_saturated_needs_full_count_over_and_sign():
    assert digitizer.saturated({"sign": 1, "count": 127, "over": 1, "done": 0}, True) == 1
    assert digitizer.saturated({"sign": 0, "count": 127, "over": 1, "done": 0}, True) == 0
    assert digitizer.saturated({"sign": 0, "count": 0, "over": 0, "done": 1}, False) == 0
    assert digitizer.saturated({"sign": 0, "count": 127, "over": 0, "done": 1}, False) == 0


def test_positive_input_puts_start_first():
    start, stop = digitizer.conversion_edges(4.0)
    assert stop - start == pytest.approx(20e-12)
    start, stop = digitizer.conversion_edges(-4.0)
    assert start - stop == pytest.approx(20e-12)


# DECK

def test_deck_joins_the_ports_in_order():
    line = next(line for line in digitizer.deck(VDD).splitlines() if line.startswith("xvro"))
    assert line.split()[1:5] == ["in_start_b", "in_stop_b", "rst", "sign"]
    assert line.split()[-3:] == ["vdd", "0", "mon_vro"]
