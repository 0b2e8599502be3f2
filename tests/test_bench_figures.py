import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = load("vco")
loop = load("loop")


# BAND OVERLAP

def test_overlap_of_known_bands():
    # 4.90-5.00 and 4.96-5.10: 40 MHz shared over the narrower 100 MHz band
    assert vco.overlap([4.90, 4.95, 5.00], [4.96, 5.03, 5.10]) == pytest.approx(0.4)


def test_overlap_does_not_depend_on_order():
    first, second = [4.90, 5.00], [4.96, 5.10]
    assert vco.overlap(first, second) == pytest.approx(vco.overlap(second, first))


def test_overlap_of_apart_bands_is_zero():
    assert vco.overlap([4.8, 4.9], [5.0, 5.1]) == 0.0


def test_overlap_of_a_band_that_does_not_tune_fails():
    with pytest.raises(MeasureError):
        vco.overlap([5.0, 5.0], [4.9, 5.1])


# OSCILLATOR GAIN

def test_slope_of_a_known_parabola():
    curve = [(x, 5e9 + 90e6 * (x - 0.9) - 20e6 * (x - 0.9) ** 2) for x in (0.8, 0.9, 1.05)]
    assert vco.slope(curve, 0.9) == pytest.approx(90e6)
    assert vco.slope(curve, 1.0) == pytest.approx(90e6 - 4e6)


def test_slope_keeps_its_sign():
    curve = [(x, 5e9 - 90e6 * x) for x in (0.8, 0.9, 1.0)]
    assert vco.slope(curve, 0.9) == pytest.approx(-90e6)


# LOOP FIGURES

def clock(t, first, period, vdd=1.8, ramp=20e-12):
    # 50 % clock whose rising crossings of vdd/2 fall exactly at first + k * period, none before first
    phase = np.mod(t - first + ramp / 2, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - period / 2) / ramp, 0, 1)
    v = vdd * (rise - fall)
    v[t < first - ramp / 2] = 0.0
    return v


def settled_waves(fb_offset, frequency_error):
    tref = loop.TREF
    t = np.arange(0, 24 * tref, 1e-12)
    deviation = frequency_error * loop.FTARGET * t
    return {"time": t, "v(ref)": clock(t, tref, tref), "v(fb)": clock(t, tref + fb_offset, tref),
            "v(vctrl)": np.full_like(t, 0.9), "v(xosc.dev)": deviation}


def test_settle_figures_read_phase_and_frequency():
    figures = loop.settle_figures(settled_waves(12e-12, 5e-6), 1.8, 24 * loop.TREF)
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.1)
    assert figures["freq_error_ppm"] == pytest.approx(5, rel=1e-3)


def test_settle_figures_see_an_early_feedback_as_large():
    figures = loop.settle_figures(settled_waves(-25e-12, 0.0), 1.8, 24 * loop.TREF)
    assert figures["phase_error_ps"] == pytest.approx(25, abs=0.1)
    assert figures["phase_error_mean_ps"] == pytest.approx(-25, abs=0.1)


def test_settle_figures_without_feedback_fail():
    waves = settled_waves(0.0, 0.0)
    waves["v(fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        loop.settle_figures(waves, 1.8, 24 * loop.TREF)


def ten_waves(cycles_per_reference, lag, integral_shift):
    # oscillator as a sine, fb and ref 6.4 ns clocks from 0.5 ns, the integrator ramping
    tref = loop.TREF
    stop = 12 * tref
    t = np.arange(0, stop, 2e-12)
    outp = 0.9 + 0.5 * np.sin(2 * np.pi * cycles_per_reference / tref * (t - 0.3e-9))
    return {"time": t, "v(ref)": clock(t, 0.5e-9, tref), "v(xip.xpll.fb)": clock(t, 0.5e-9 + lag, tref),
            "v(xip.xpll.outp)": outp, "v(xip.xpll.outn)": 1.8 - outp,
            "v(xip.xpll.vctrl)": np.full_like(t, 0.9), "v(xip.xpll.xlf.nz)": 0.9 + integral_shift * t / stop}


def test_ten_figures_count_32_cycles_and_a_right_correction():
    figures = loop.ten_figures(ten_waves(32.0, 60e-12, 2e-3), 1.8, 88e6)
    assert figures["count_error"] == 0
    assert figures["correction_ok"] == 1
    assert figures["phase_start_ps"] == pytest.approx(60, abs=1)


def test_ten_figures_catch_an_oscillator_at_half_speed():
    figures = loop.ten_figures(ten_waves(16.0, 60e-12, 2e-3), 1.8, 88e6)
    assert figures["count_error"] == 16


def test_ten_figures_catch_a_correction_of_the_wrong_sign():
    assert loop.ten_figures(ten_waves(32.0, 60e-12, -2e-3), 1.8, 88e6)["correction_ok"] == 0
    # the same move is right when the oscillator's gain is negative
    assert loop.ten_figures(ten_waves(32.0, 60e-12, -2e-3), 1.8, -88e6)["correction_ok"] == 1


def test_ten_figures_with_early_feedback_want_the_integrator_down():
    assert loop.ten_figures(ten_waves(32.0, -60e-12, -2e-3), 1.8, 88e6)["correction_ok"] == 1
    assert loop.ten_figures(ten_waves(32.0, -60e-12, 2e-3), 1.8, 88e6)["correction_ok"] == 0


def test_ten_figures_without_enough_reference_edges_fail():
    waves = ten_waves(32.0, 60e-12, 2e-3)
    waves["v(ref)"][waves["time"] > 5 * loop.TREF] = 0.0
    with pytest.raises(loop.SimulationError):
        loop.ten_figures(waves, 1.8, 88e6)


def test_ten_figures_count_a_slightly_slow_oscillator_as_32():
    # 0.2 % slow: 31.94 cycles a reference cycle, which edge counting in each window reads as 31 at times
    assert loop.ten_figures(ten_waves(31.94, 60e-12, 2e-3), 1.8, 88e6)["count_error"] == 0


def test_ten_figures_catch_one_cycle_too_many():
    assert loop.ten_figures(ten_waves(33.0, 60e-12, 2e-3), 1.8, 88e6)["count_error"] == 1
