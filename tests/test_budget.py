import math

import numpy as np
import pytest

from budget import estimate, loop, oscillator, stages
from budget.estimate import GRID, PHASES, combine
from budget.rawfile import read_ascii_raw
from budget.runs import device_totals
from budget.spectrum import (SpectrumError, integrate, phase_to_time, reference_phase_noise, rms_jitter,
                             sampled_white, time_to_phase)
from measure.spice import SimulationError

PLAN = {"icp_a": 200e-6, "r1_ohm": 15e3, "c1_f": 39e-12, "c2_f": 1.6e-12, "cpin_f": 0.0, "kvco_hz_per_v": 90e6,
        "band": 7, "vctrl_v": 0.9, "n": 32, "fref_hz": 156.25e6}


# INTEGRATION

def test_flat_spectrum_integrates_to_height_times_width():
    f = np.logspace(3, 9, 61)
    assert integrate(f, np.full_like(f, 2e-30), 10e3, 40e6) == pytest.approx(2e-30 * (40e6 - 10e3), rel=1e-9)


def test_inverse_square_spectrum_matches_hand_answer():
    # A / f^2 from f1 to f2 is A (1/f1 - 1/f2); a coarse grid must still be exact
    f = np.logspace(3, 9, 7)
    a = 1e-20
    assert integrate(f, a / f ** 2, 10e3, 40e6) == pytest.approx(a * (1 / 10e3 - 1 / 40e6), rel=1e-9)


def test_inverse_frequency_spectrum_matches_hand_answer():
    f = np.logspace(3, 9, 13)
    assert integrate(f, 1e-25 / f, 10e3, 40e6) == pytest.approx(1e-25 * math.log(4000), rel=1e-9)


def test_rms_jitter_of_white_edges_in_band():
    # 1 ps white edge jitter at 2.5 GHz: the band 10 kHz to 40 MHz holds (40 MHz - 10 kHz) / 1.25 GHz of it
    f = np.logspace(3, 9, 61)
    density = sampled_white(1e-12, 2.5e9, f)
    expected = 1e-12 * math.sqrt((40e6 - 10e3) / 1.25e9)
    assert rms_jitter(f, density, 10e3, 40e6) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "negative", "unsorted", "outside", "short"])
def test_bad_spectra_fail(change):
    f = np.logspace(3, 9, 61)
    density = np.full_like(f, 1e-30)
    low, high = 10e3, 40e6
    if change == "nan":
        density[5] = np.nan
    elif change == "negative":
        density[5] = -1e-30
    elif change == "unsorted":
        f[[3, 4]] = f[[4, 3]]
    elif change == "outside":
        high = 2e9
    else:
        f, density = f[:1], density[:1]
    with pytest.raises(SpectrumError):
        integrate(f, density, low, high)


# PHASE NOISE UNITS

def test_phase_noise_to_excess_time_keeps_the_factor_two_of_one_sideband():
    # L = -100 dBc/Hz at 1 GHz is S_phi = 2e-10 rad^2/Hz, so S_x = 2e-10 / (2 pi 1e9)^2
    assert phase_to_time(-100.0, 1e9) == pytest.approx(2e-10 / (2 * math.pi * 1e9) ** 2, rel=1e-12)
    assert time_to_phase(phase_to_time(-100.0, 1e9), 1e9) == pytest.approx(-100.0, abs=1e-9)


def test_reference_assumption():
    levels = reference_phase_noise(np.array([10e3, 1e6, 1e9]))
    assert levels[0] == pytest.approx(10 * math.log10(1e-13 + 1e-15), abs=1e-9)
    assert levels[1] == pytest.approx(10 * math.log10(2e-15), abs=1e-9)
    assert levels[2] == pytest.approx(-150.0, abs=0.01)


# CLOSED LOOP

def test_plan_loop_has_the_reviewed_bandwidth_and_margin():
    # the design review's linear loop: 1.86 MHz closed-loop bandwidth, 1.3 MHz crossover, 67 deg margin
    params = loop.checked(PLAN)
    assert loop.bandwidth(params) == pytest.approx(1.86e6, rel=0.02)
    f = np.logspace(5, 8, 30001)
    gain = loop.open_loop(params, f)
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    assert f[crossing] == pytest.approx(1.30e6, rel=0.02)
    assert 180 + math.degrees(np.angle(gain[crossing])) == pytest.approx(67.5, abs=1.0)


def test_closed_loop_limits():
    params = loop.checked(PLAN)
    low, high = np.array([1e3]), np.array([1e9])
    assert abs(loop.closed_loop(params, low)[0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(loop.error_transfer(params, low)[0]) < 1e-4
    assert abs(loop.error_transfer(params, high)[0]) == pytest.approx(1.0, abs=1e-4)
    # far above the loop, H falls as the open loop does, 40 dB a decade
    ratio = abs(loop.closed_loop(params, np.array([1e9]))[0]) / abs(loop.closed_loop(params, np.array([1e8]))[0])
    assert ratio == pytest.approx(0.01, rel=0.02)


def test_doubled_pump_current_moves_the_bandwidth():
    params = loop.checked(dict(PLAN, icp_a=400e-6))
    assert loop.bandwidth(params) > 1.5 * 1.86e6


# LOOP PARAMETERS

@pytest.mark.parametrize("change", [
    {"icp_a": None}, {"extra": 1.0}, {"r1_ohm": "15k"}, {"c1_f": float("nan")}, {"kvco_hz_per_v": -90e6},
    {"icp_a": 200.0}, {"band": 7.5}, {"n": True}, {"c2_f": "garbled"},
])
def test_bad_loop_parameters_fail(change):
    params = dict(PLAN)
    for key, value in change.items():
        if value is None:
            del params[key]
        else:
            params[key] = value
    with pytest.raises(loop.LoopError):
        loop.checked(params)


class NoSimulator:
    vdd = 1.8

    def __getattr__(self, name):
        raise AssertionError("no simulation may start on bad loop parameters")


def test_estimate_stops_before_simulating_on_bad_input():
    with pytest.raises(loop.LoopError):
        estimate(NoSimulator(), dict(PLAN, kvco_hz_per_v="fast"))
    with pytest.raises(loop.LoopError):
        estimate(NoSimulator(), dict(PLAN, vctrl_v=1.75))


# COMBINATION

def quiet(**sigmas):
    zero = np.zeros_like(GRID)
    sigma = {name: 0.0 for name in ("vcobuf", "latch_slave", "latch_master", "dividers", "pfd")}
    sigma.update({f"converter_{phase}": 0.0 for phase in PHASES})
    sigma.update(sigmas)
    return {
        "oscillator": zero, "varactor_bias": zero, "currents": {"pump": zero, "bias": zero, "filter": zero},
        "pump_on_s": 150e-12, "sigma": sigma,
        "figures": {"osc_frequency_ghz": 5.0, "osc_phase_noise_1mhz_dbc": -110.0, "isf_tank_rms_s_per_c": 1.0,
                    "isf_tank_mean_s_per_c": 0.1, "isf_top_rms_s_per_c": 1.0, "isf_fit_residue": 0.01, "isf_drift_fs": 0.1},
    }


def test_converter_jitter_reaches_its_phase_alone():
    # the assumed reference is always there, so it is taken out of the totals here
    figures, _ = combine(quiet(converter_i=1e-12), loop.checked(PLAN))
    expected = 1.0 * math.sqrt((40e6 - 10e3) / 1.25e9)
    reference = figures["jitter_reference_fs"] / 1e3
    assert figures["jitter_converter_i_fs"] == pytest.approx(1e3 * expected, rel=1e-6)
    assert figures["jitter_i_ps"] ** 2 - reference ** 2 == pytest.approx(expected ** 2, rel=1e-6)
    assert figures["jitter_q_ps"] == pytest.approx(reference, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_worst_phase_is_picked_in_either_order(first, second):
    figures, _ = combine(quiet(converter_i=first, converter_qb=second), loop.checked(PLAN))
    assert figures["jitter_ps"] == pytest.approx(max(figures["jitter_i_ps"], figures["jitter_qb_ps"]), rel=1e-12)
    reference = figures["jitter_reference_fs"] / 1e3
    assert figures["jitter_ps"] ** 2 - reference ** 2 == pytest.approx(4.0 * (40e6 - 10e3) / 1.25e9, rel=1e-6)


def test_pump_noise_is_referred_through_icp_and_the_reference():
    # a white pump current well inside the loop reaches the output as duty S_i / (Icp fref)^2
    measured = quiet()
    measured["currents"]["pump"] = np.full_like(GRID, 1e-21)
    params = loop.checked(PLAN)
    figures, table = combine(measured, params)
    duty = 150e-12 * 156.25e6
    at_10k = np.argmin(np.abs(GRID - 10e3))
    assert table["pump"][at_10k] == pytest.approx(duty * 1e-21 / (200e-6 * 156.25e6) ** 2, rel=1e-3)
    doubled, _ = combine(measured, loop.checked(dict(PLAN, icp_a=400e-6, r1_ohm=7.5e3)))
    # twice the current with half R1 keeps the loop's zero and bandwidth close, and halves the referred noise
    assert doubled["jitter_pump_fs"] < 0.6 * figures["jitter_pump_fs"]


def test_oscillator_noise_is_suppressed_inside_the_loop():
    measured = quiet()
    measured["oscillator"] = 1e-20 / GRID ** 2
    _, table = combine(measured, loop.checked(PLAN))
    at_10k, at_100m = np.argmin(np.abs(GRID - 10e3)), np.argmin(np.abs(GRID - 100e6))
    assert table["oscillator"][at_10k] < 1e-4 * 1e-20 / GRID[at_10k] ** 2
    assert table["oscillator"][at_100m] == pytest.approx(1e-20 / GRID[at_100m] ** 2, rel=0.01)


# IMPULSE SENSITIVITY

def tank_runs(shifts, period=200e-12):
    kicks, stop = oscillator.schedule(period)
    t = np.arange(0, stop, 1e-12)
    delay = np.zeros_like(t)
    for (_, instant), shift in zip(kicks, shifts):
        delay += np.where(t > instant + 3 * oscillator.KICK_RISE, shift, 0.0)
    reference = {"time": t, "v(outp)": 0.6 * np.sin(2 * np.pi * t / period), "v(outn)": -0.6 * np.sin(2 * np.pi * t / period)}
    kicked = {"time": t, "v(outp)": 0.6 * np.sin(2 * np.pi * (t - delay) / period),
              "v(outn)": -0.6 * np.sin(2 * np.pi * (t - delay) / period)}
    return reference, kicked, kicks


def test_sensitivity_recovers_known_delays_and_instants():
    rng = np.random.default_rng(7)
    count = oscillator.KICKS_TANK + oscillator.KICKS_TOP
    shifts = rng.uniform(-300e-15, 300e-15, count)
    reference, kicked, kicks = tank_runs(shifts)
    rows, period, drift = oscillator.sensitivity(reference, kicked, kicks)
    assert period == pytest.approx(200e-12, rel=1e-6)
    assert [row[0] for row in rows] == [node for node, _ in kicks]
    assert np.array([row[2] for row in rows]) * oscillator.KICK_CHARGE == pytest.approx(shifts, abs=0.05e-15)
    # a delay reads as a positive sensitivity
    assert rows[int(np.argmax(shifts))][2] > 0
    expected = [((instant + 1.5 * oscillator.KICK_RISE) / 200e-12) % 1.0 for _, instant in kicks]
    assert [row[1] for row in rows] == pytest.approx(expected, abs=1e-3)
    assert drift < 0.01e-15


def test_fourier_fit_recovers_a_known_sensitivity():
    phase = (np.arange(24) * 0.618034) % 1.0
    values = 2.0 + 8.0 * np.sin(2 * np.pi * phase) - 1.5 * np.cos(4 * np.pi * phase)
    fit = oscillator.fourier_fit(phase, values, 5)
    assert fit[0] == pytest.approx(2.0, abs=1e-9)
    assert fit[2][0] == pytest.approx(8.0, abs=1e-9)
    assert fit[1][1] == pytest.approx(-1.5, abs=1e-9)
    assert oscillator.evaluate(fit, np.array([0.25]))[0] == pytest.approx(2.0 + 8.0 + 1.5, abs=1e-9)


def test_fourier_fit_needs_enough_samples():
    with pytest.raises(SimulationError):
        oscillator.fourier_fit(np.linspace(0, 1, 8, endpoint=False), np.ones(8), 5)


# SLEW AND PULSE

def test_slew_of_a_known_sine():
    t = np.arange(0, 8e-9, 1e-12)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 2.5e9 * t)
    assert stages.slew(t, v, 0.9) == pytest.approx(2 * np.pi * 2.5e9 * 0.5, rel=1e-3)


def test_pulse_width_of_a_known_pulse():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.interp(t, [0, 7.5e-9, 7.52e-9, 7.67e-9, 7.69e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert stages.pulse_width(t, v, 0.9, 7.4e-9) == pytest.approx(170e-12, abs=0.1e-12)
    with pytest.raises(SimulationError):
        stages.pulse_width(t, v, 0.9, 8e-9)


# SIMULATOR OUTPUT

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage^2-density
\t2\tonoise.m.xcp.xmpu.msky130_fd_pr__pfet_01v8_lvt\tvoltage^2-density
Values:
 0\t1.0e+03
\t4.0e-20
\t4.0e-20
 1\t1.0e+04
\t5.0e-21
\t5.0e-21
"""


def test_ascii_raw_file_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    plot = read_ascii_raw(path)[0]
    assert plot["frequency"] == pytest.approx([1e3, 1e4])
    assert plot["onoise_spectrum"] == pytest.approx([4e-20, 5e-21])


@pytest.mark.parametrize("damage", ["value", "truncated", "count", "missing"])
def test_garbled_raw_file_fails(tmp_path, damage):
    path = tmp_path / "noise.raw"
    if damage == "value":
        path.write_text(RAW.replace("5.0e-21\n\t5.0e-21", "5.0e-21\n\tfive"))
    elif damage == "truncated":
        path.write_text(RAW[:RAW.index(" 1\t1.0e+04")])
    elif damage == "count":
        path.write_text(RAW.replace("No. Points: 2", "No. Points: two"))
    with pytest.raises(SimulationError):
        read_ascii_raw(path)


def test_device_totals_skip_parts_and_refuse_negative_noise():
    plot = {"frequency": np.array([1e3]), "onoise_spectrum": np.array([3.0]),
            "onoise.m.xcp.xmpu.msky130_fd_pr__pfet_01v8_lvt": np.array([2.0]),
            "onoise.m.xcp.xmpu.msky130_fd_pr__pfet_01v8_lvt.id": np.array([1.5]),
            "onoise.m.xcp.xmpu.msky130_fd_pr__pfet_01v8_lvt.1overf": np.array([0.5]),
            "onoise_r.xlf.xr1.x0.rbody": np.array([1.0]),
            "onoise_r.xlf.xr1.x0.rbody_thermal": np.array([1.0])}
    totals = device_totals(plot)
    assert sorted(totals) == ["m.xcp.xmpu.msky130_fd_pr__pfet_01v8_lvt", "r.xlf.xr1.x0.rbody"]
    plot["onoise_r.xlf.xr1.x0.rbody"] = np.array([-1.0])
    with pytest.raises(SimulationError):
        device_totals(plot)


# QUAD CHILDREN

def test_quad_children_drop_the_top_and_keep_the_stages(tmp_path, monkeypatch):
    from budget import stages
    schematic = tmp_path / "quad.sp"
    schematic.write_text(".subckt quad a b\nx1 a b quad_latch\n.ends quad\n\n.subckt quad_latch a b\nr1 a b 1k\n"
                         ".ends quad_latch\n.subckt quad_conv a b\nr1 a b 1k\n.ends quad_conv\n")
    monkeypatch.setattr(stages, "QUAD_SCHEMATIC", schematic)
    text = stages.quad_children(tmp_path).read_text()
    assert ".subckt quad " not in text and "x1 a b quad_latch" not in text
    assert ".subckt quad_latch a b" in text and ".subckt quad_conv a b" in text


def test_quad_children_fail_without_the_latch(tmp_path, monkeypatch):
    from budget import stages
    from measure.spice import SimulationError
    schematic = tmp_path / "quad.sp"
    schematic.write_text(".subckt quad a b\n.ends quad\n.subckt quad_conv a b\n.ends quad_conv\n")
    monkeypatch.setattr(stages, "QUAD_SCHEMATIC", schematic)
    with pytest.raises(SimulationError):
        stages.quad_children(tmp_path)
