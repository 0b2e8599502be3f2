import math
from pathlib import Path

import numpy as np
import pytest

from benches import pfdcp
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]

PERIOD = pfdcp.PERIOD


def uneven_time(start, stop, points=4000, seed=3):
    # a simulator's grid: uneven steps, both ends included
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    t = start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))
    t[-1] = stop
    return t


def ripple(t, amplitude, phase=0.3, start=0.0):
    # vctrl at 0.9 V with a drift, the fundamental and a larger second harmonic
    x = 2 * np.pi * (t - start) / PERIOD
    return 0.9 + 2e3 * (t - start) * 1e-3 + amplitude * np.sin(x + phase) + 3 * amplitude * np.cos(2 * x)


# FUNDAMENTAL

def test_fundamental_of_a_known_ripple():
    t = uneven_time(1e-9, 1e-9 + 3 * PERIOD)
    assert pfdcp.fundamental(t, ripple(t, 100e-6, start=1e-9), 1e-9, PERIOD, 2) == pytest.approx(100e-6, rel=0.01)


def test_fundamental_tells_a_factor_of_two():
    t = uneven_time(0.0, 2 * PERIOD)
    assert pfdcp.fundamental(t, ripple(t, 200e-6), 0.0, PERIOD, 2) == pytest.approx(200e-6, rel=0.01)


def test_fundamental_ignores_a_slow_drift():
    t = uneven_time(0.0, PERIOD)
    assert pfdcp.fundamental(t, 0.9 + 5e4 * t, 0.0, PERIOD) < 1e-9


def test_fundamental_outside_the_waveform_fails():
    t = uneven_time(0.0, PERIOD)
    with pytest.raises(MeasureError):
        pfdcp.fundamental(t, ripple(t, 1e-4), 0.0, PERIOD, 2)


def test_fundamental_of_a_nan_fails():
    t = uneven_time(0.0, 2 * PERIOD)
    v = ripple(t, 1e-4)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.fundamental(t, v, 0.0, PERIOD)


# SPUR

def test_spur_of_a_known_ripple():
    # 100 MHz/V and 1 mV at 156.25 MHz: a modulation index of 0.64 mrad, each sideband at half of it
    assert pfdcp.spur_dbc(100e6, 1e-3) == pytest.approx(20 * math.log10(3.2e-4), abs=0.01)
    assert pfdcp.spur_dbc(100e6, 1e-3) == pytest.approx(-69.90, abs=0.01)


def test_spur_from_a_ripple_waveform():
    t = uneven_time(0.0, 2 * PERIOD)
    amplitude = pfdcp.fundamental(t, ripple(t, 50e-6), 0.0, PERIOD, 2)
    assert pfdcp.spur_dbc(131.25e6, amplitude) == pytest.approx(20 * math.log10(131.25e6 * 50e-6 / (2 * 156.25e6)), abs=0.1)


def test_spur_needs_a_ripple():
    with pytest.raises(MeasureError):
        pfdcp.spur_dbc(100e6, 0.0)


def test_worst_spur_in_either_order():
    assert pfdcp.worst_spur([-90.0, -80.0, -85.0]) == -80.0
    assert pfdcp.worst_spur([-80.0, -90.0, -85.0]) == -80.0


def test_worst_spur_of_nothing_fails():
    with pytest.raises(MeasureError):
        pfdcp.worst_spur([])
    with pytest.raises(MeasureError):
        pfdcp.worst_spur([-80.0, float("nan")])


# CHARGE PER CYCLE

def test_charge_of_known_pulses():
    # 200 uA for 150 ps up and 100 uA for 100 ps dn in every cycle: +30 fC and -10 fC
    edges = 4e-9 + PERIOD * np.arange(3)
    t = np.sort(np.concatenate([np.linspace(0, 4e-9 + 3 * PERIOD, 20001), edges, edges + 150e-12, edges + 200e-12]))
    current = np.zeros_like(t)
    for edge in edges:
        current[(t > edge) & (t < edge + 150e-12)] += 200e-6
        current[(t > edge + 200e-12) & (t < edge + 300e-12)] -= 100e-6
    charges = pfdcp.cycle_charges(t, current, edges)
    assert charges == pytest.approx([20e-15] * 3, rel=0.02)


def test_charge_of_a_cycle_past_the_end_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pfdcp.cycle_charges(t, np.zeros_like(t), [8e-9])


def test_charge_with_no_edges_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pfdcp.cycle_charges(t, np.zeros_like(t), [])


# OFFSET

@pytest.mark.parametrize("zero", [7e-12, -7e-12])
def test_offset_of_known_charges(zero):
    skews = [-45e-12, -15e-12, 15e-12, 45e-12]
    charges = [0.3e-15 * (skew - zero) / 1e-12 for skew in skews]
    offset, slope = pfdcp.zero_offset(skews, charges)
    assert offset == pytest.approx(zero, abs=1e-15)
    assert slope == pytest.approx(0.3e-15 / 1e-12)


def test_offset_does_not_depend_on_order():
    skews, charges = [15e-12, -45e-12, 45e-12, -15e-12], [2e-15, -16e-15, 14e-15, -7e-15]
    assert pfdcp.zero_offset(skews, charges)[0] == pytest.approx(15e-12 - 2 * 30e-12 / 9, abs=1e-15)


def test_offset_with_falling_charge_fails():
    # charge that falls as fb comes later means up and dn are swapped
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([-15e-12, 15e-12], [4e-15, -4e-15])


def test_offset_outside_the_search_fails():
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([-15e-12, 15e-12], [1e-15, 5e-15])


def test_offset_with_missing_charge_fails():
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([-15e-12, 15e-12], [1e-15])
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([], [])
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([-15e-12, 15e-12], [float("nan"), 1e-15])


def test_secant_step():
    # 3 fC left at +10 ps with 0.3 fC/ps puts the zero at 0 ps
    assert pfdcp.secant(10e-12, 3e-15, 0.3e-15 / 1e-12) == pytest.approx(0.0, abs=1e-16)
    assert pfdcp.secant(10e-12, -3e-15, 0.3e-15 / 1e-12) == pytest.approx(20e-12)


def test_secant_with_a_falling_slope_fails():
    with pytest.raises(MeasureError):
        pfdcp.secant(10e-12, 3e-15, -0.3e-15 / 1e-12)
