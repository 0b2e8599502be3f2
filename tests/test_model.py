import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import blocks, compare, params, sim
from model.blocks import MeasureFailure
from model.linear import LinearLoop

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_params.txt"


# LINEAR LOOP
# Crossover at the geometric mean of the zero and the pole, where the margin is
# atan(sqrt(b)) - atan(1 / sqrt(b)) with b = 1 + C1 / C2, and the gain there is wc^2 / sqrt(b).

def textbook():
    r1, c1, c2, icp, ratio = 10e3, 150e-12, 10e-12, 100e-6, 32
    b = 1 + c1 / c2
    tau1, tau2 = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    wc = 1 / math.sqrt(tau1 * tau2)
    kvco = ratio * (c1 + c2) * wc ** 2 / math.sqrt(b) / icp
    return LinearLoop(icp, kvco, r1, c1, c2, ratio), wc, b, tau1, tau2


def test_crossover_and_margin_of_textbook_loop():
    loop, wc, b, _, _ = textbook()
    assert loop.crossover() == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    margin = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    assert margin == pytest.approx(61.93, abs=0.01)
    assert loop.phase_margin() == pytest.approx(margin, abs=0.01)


def test_bandwidth_of_textbook_loop():
    # |G / (1 + G)|^2 = 1/2 as a cubic in w^2: tau2^2 x^3 + (1 - 2 K tau1 tau2) x^2 - (2 K + K^2 tau1^2) x - K^2 = 0
    loop, wc, b, tau1, tau2 = textbook()
    k = wc ** 2 / math.sqrt(b)
    roots = np.roots([tau2 ** 2, 1 - 2 * k * tau1 * tau2, -(2 * k + k * k * tau1 ** 2), -k * k])
    x = max(r.real for r in roots if abs(r.imag) < 1e-6 * abs(r) and r.real > 0)
    assert loop.bandwidth() == pytest.approx(math.sqrt(x) / (2 * math.pi), rel=1e-3)


def test_doubled_pump_current_moves_bandwidth_and_margin():
    loop, *_ = textbook()
    doubled = LinearLoop(2 * loop.icp, loop.kvco, loop.r1, loop.c1, loop.c2)
    assert doubled.bandwidth() > 1.3 * loop.bandwidth()
    assert abs(doubled.phase_margin() - loop.phase_margin()) > 2


def test_wrong_sign_of_oscillator_gain_fails():
    loop, *_ = textbook()
    with pytest.raises(ValueError):
        LinearLoop(loop.icp, -loop.kvco, loop.r1, loop.c1, loop.c2)


def test_step_response_against_state_equations():
    # Euler integration of the averaged loop, e being fb minus ref in ps: C1 vz' = (v - vz) / R1,
    # C2 v' = Icp e / Tref - (v - vz) / R1, e' = -Kvco v / f
    loop = LinearLoop(200e-6, 100e6, 15e3, 39e-12, 1.7e-12)
    tref, fout, dt = 6.4e-9, 5e9, 1e-11
    e, v, vz, trace = 1.0, 0.0, 0.0, []
    for _ in range(300_000):
        trace.append(e)
        i_r1 = (v - vz) / loop.r1
        v, vz, e = v + dt * (loop.icp * e * 1e-12 / tref - i_r1) / loop.c2, vz + dt * i_r1 / loop.c1, e - dt * loop.kvco * v / fout / 1e-12
    t = np.arange(len(trace)) * dt
    expected = loop.step_response(t[::1000])
    assert expected[0] == pytest.approx(1.0)
    assert np.max(np.abs(np.array(trace[::1000]) - expected)) < 0.01


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    values = params.read(TYPICAL)
    params.write(tmp_path / "p.txt", values)
    again = params.read(tmp_path / "p.txt")
    assert again["r1"] == values["r1"] and again["pump_up"] == values["pump_up"] and again["osc_band"] == 7


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown", "twice", "three words"])
def test_bad_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "p.txt"
    path.write_text(bad_file(edit))
    with pytest.raises(params.ParamsError):
        params.read(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "none.txt")


def bad_file(edit):
    lines = TYPICAL.read_text().splitlines()
    index = next(n for n, line in enumerate(lines) if line.startswith("r1 "))
    if edit == "drop":
        del lines[index]
    elif edit == "garble":
        lines[index] = "r1 15k"
    elif edit == "unknown":
        lines.append("r2 15e3")
    elif edit == "twice":
        lines.append(lines[index])
    else:
        lines[index] = "r1 15e3 ohm"
    return "\n".join(lines) + "\n"


def test_lock_point_and_gain():
    values = params.read(TYPICAL)
    vlock, kvco = params.lock_point(values)
    assert params.oscillator(values, vlock) == pytest.approx(5e9, rel=1e-12)
    assert kvco == pytest.approx(values["osc_kv1"] + 2 * values["osc_kv2"] * (vlock - values["osc_vmid"]))


# BLOCK MEASUREMENTS

def pump_tables(vdd=1.8, up=200e-6, dn=180e-6):
    grid = np.linspace(0, vdd, params.PUMP_POINTS)
    sweep = np.arange(0, vdd + 1e-9, 0.002)
    low = np.where(sweep < 0.41, vdd, 0.0)
    high = np.where(sweep > vdd - 0.44, vdd, 0.0)
    up_table = {"v-sweep": grid, "i(vvc)": np.full_like(grid, up)}
    dn_table = {"v-sweep": grid, "i(vvc)": np.full_like(grid, -dn)}
    off = {"v-sweep": sweep, "i(vvc)": np.full_like(sweep, 1e-9), "v(vc_low)": low, "v(vc_high)": high}
    points = np.array([0.8, 0.85, 0.9, 0.95, 1.0])
    preset = {"v-sweep": points, "i(vvc)": (0.91 - points) / 1500}
    return vdd, grid, up_table, dn_table, off, preset


def test_pump_figures_known_tables():
    found = blocks.pump_figures(*pump_tables())
    assert found["pump_up"][6] == pytest.approx(200e-6) and found["pump_dn"][6] == pytest.approx(180e-6)
    assert found["window_low"] == pytest.approx(0.41, abs=0.002)
    assert found["window_high"] == pytest.approx(1.36, abs=0.002)
    assert found["preset_resistance"] == pytest.approx(1500, rel=1e-6)
    assert found["preset_level"] == pytest.approx(0.91, abs=1e-6)
    assert found["pump_idle"] == pytest.approx(1e-9)


def test_pump_with_swapped_sign_fails():
    vdd, grid, up, dn, off, preset = pump_tables()
    with pytest.raises(MeasureFailure):
        blocks.pump_figures(vdd, grid, dn, up, off, preset)


def test_pump_preset_that_pushes_away_fails():
    vdd, grid, up, dn, off, preset = pump_tables()
    preset["i(vvc)"] = -preset["i(vvc)"]
    with pytest.raises(MeasureFailure):
        blocks.pump_figures(vdd, grid, up, dn, off, preset)


def pulse(t, start, width, vdd=1.8, edge=20e-12):
    return np.interp(t, [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2],
                     [0, vdd, vdd, 0], left=0, right=0)


def pfd_waves(width=150e-12, sample=1.0e-9, flag=1.6e-9, up_current=200e-6, dn_current=180e-6):
    # aligned, fb 250 ps late, fb 250 ps early, aligned, fb 2.5 ns late; up and dn rise 0.4 ns after their edges
    tref, vdd = 6.4e-9, 1.8
    ref = [0.5e-9 + k * tref for k in range(5)]
    fb = [ref[0], ref[1] + 250e-12, ref[2] - 250e-12, ref[3], ref[4] + 2.5e-9]
    t = np.linspace(0, ref[4] + 4e-9, 300_001)
    clock = sum(pulse(t, edge, tref / 2) for edge in ref)
    up = sum(pulse(t, r + 0.4e-9, max(f - r, 0) + width) for r, f in zip(ref, fb))
    dn = sum(pulse(t, f + 0.4e-9, max(r - f, 0) + width) for r, f in zip(ref, fb))
    late = sum(pulse(t, r + 0.4e-9 + sample, 1e-9) for r in ref)
    slip = pulse(t, -1e-9, 2.5e-9) + pulse(t, ref[4] + flag, 5e-9)
    current = up_current * up / vdd - dn_current * dn / vdd
    waves = {"time": t, "v(ref)": clock, "v(up)": up, "v(dn)": dn, "v(xpfd.ref_late)": late, "v(phase_slip)": slip,
             "i(vsense)": current}
    return waves, ref


def test_pfd_figures_known_waves():
    waves, ref = pfd_waves()
    found = blocks.pfd_figures(waves, 1.8, ref)
    assert found["pfd_reset_width"] == pytest.approx(150e-12, abs=1e-12)
    assert found["pfd_sample_delay"] == pytest.approx(1.0e-9, abs=1e-12)
    assert found["pfd_flag_delay"] == pytest.approx(1.6e-9, abs=1e-12)
    assert found["pulse_up"] == pytest.approx(200e-6, rel=0.01)
    assert found["pulse_dn"] == pytest.approx(180e-6, rel=0.01)


def test_pfd_pulse_currents_in_both_orders():
    waves, ref = pfd_waves(up_current=170e-6, dn_current=210e-6)
    found = blocks.pfd_figures(waves, 1.8, ref)
    assert found["pulse_up"] == pytest.approx(170e-6, rel=0.01)
    assert found["pulse_dn"] == pytest.approx(210e-6, rel=0.01)


def test_pfd_without_a_flag_fails():
    waves, ref = pfd_waves()
    waves["v(phase_slip)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureFailure):
        blocks.pfd_figures(waves, 1.8, ref)


def test_filter_fit_recovers_parts():
    f = np.logspace(3, 9, 61)
    w = 2 * np.pi * f
    r1, c1, c2 = 15e3, 39e-12, 1.6e-12
    y = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
    found = blocks.fit_filter(f, y)
    assert found["r1"] == pytest.approx(r1, rel=1e-3)
    assert found["c1"] == pytest.approx(c1, rel=1e-3)
    assert found["c2"] == pytest.approx(c2, rel=1e-2)


def test_filter_that_is_not_the_network_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(MeasureFailure):
        blocks.fit_filter(f, 1 / 1e3 + 0 * f)


def test_band_choice_in_both_orders():
    falling = [5.40e9 - 0.055e9 * b for b in range(16)]
    assert blocks.choose_band(falling) == 7               # 5.015 GHz beats 4.960
    nearer_below = [f + 0.02e9 for f in falling]        # 5.035 against 4.980
    assert blocks.choose_band(nearer_below) == 8


def test_read_table_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("v-sweep i(vvc)\n0 1\n0.1 x\n")
    with pytest.raises(MeasureFailure):
        blocks.read_table(path)


# EDGE PAIRING

def test_edge_errors_sign_and_pairing():
    ref = np.arange(10) * sim.TREF
    late = ref + 30e-12
    early = ref - 30e-12
    assert np.allclose(sim.edge_errors(ref, late)[1], 30e-12)
    assert np.allclose(sim.edge_errors(ref, early)[1], -30e-12)
    assert len(sim.edge_errors(ref, late[::2])[1]) == 5


# VERILATOR MODEL

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return sim.build(folder), folder


def run_with(binary, text, name="p"):
    program, folder = binary
    path = folder / f"{name}.txt"
    path.write_text(text)
    return sim.run(program, folder, name, path.name, mode="step", band=7, ref_first=2e-9, fb_first=2.25e-9, stop=1e-6)


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown", "twice", "three words"])
def test_model_stops_on_bad_parameter_file(binary, edit):
    with pytest.raises(sim.ModelError):
        run_with(binary, bad_file(edit), f"bad_{edit.replace(' ', '_')}")


def test_model_stops_without_parameter_file(binary):
    program, folder = binary
    with pytest.raises(sim.ModelError):
        sim.run(program, folder, "none", "none.txt", mode="step", band=7, ref_first=2e-9, fb_first=2.25e-9, stop=1e-6)


def test_model_against_its_own_edges(binary):
    # the comparison of the model with its own run is exact, and a 10 ps shift of every later fb edge is 4 % of 0.25 ns
    program, folder = binary
    values = params.read(TYPICAL)
    path = folder / "own.txt"
    params.write(path, values)
    log = sim.run(program, folder, "own", path.name, mode="step", band=values["osc_band"], ref_first=2.025e-9,
                  fb_first=2.275e-9, vstart=values["vdd"] / 2, stop=1.5e-6)
    ref, fb = log["ref"][:, 0], log["fb"][:, 0]
    assert compare.compare(ref, fb, values, folder, binary=program)[0] < 0.1
    shifted = fb + np.where(np.arange(len(fb)) > 0, 10e-12, 0.0)
    assert compare.compare(ref, shifted, values, folder, binary=program)[0] == pytest.approx(4.0, abs=0.05)


def test_model_flags_a_band_it_cannot_lock_on(binary):
    # band 0 runs about 400 MHz fast at the preset, so the pump drives vctrl to the bottom rail and slips
    program, folder = binary
    log = sim.run(program, folder, "band0", TYPICAL, mode="step", band=0, ref_first=2e-9, fb_first=2.25e-9, stop=3e-6)
    assert log["slip"][-1, 1] == 1
    assert log["window"][-1, 1] == 1 and log["window"][-1, 2] == 0
    assert log["ref"][-1, 1] < 0.40


def test_model_keeps_lock_without_flags(binary):
    program, folder = binary
    values = params.read(TYPICAL)
    vlock, _ = params.lock_point(values)
    log = sim.run(program, folder, "locked", TYPICAL, mode="step", band=values["osc_band"], vstart=vlock,
                  ref_first=2e-9, fb_first=2.001e-9, stop=2e-6)
    assert "window" not in log or np.all(log["window"][:, 1:] == 0)
    assert np.all(log["slip"][log["slip"][:, 0] > 5e-9][:, 1] == 0)
    ref, errors = sim.edge_errors(log["ref"][:, 0], log["fb"][:, 0])
    assert np.max(np.abs(errors)) < 5e-12


# PULSE SCALING

class FakeCorner:
    vdd = 1.8

    def note(self, text):
        pass


def fake_blocks(monkeypatch, pulse_up, pulse_dn):
    from model import fit
    grid = list(np.linspace(0, 1.8, params.PUMP_POINTS))
    monkeypatch.setattr(fit.blocks, "pump", lambda corner: {"pump_vctrl": grid, "pump_up": [200e-6] * len(grid),
                                                             "pump_dn": [190e-6] * len(grid), "pump_idle": 0.0})
    monkeypatch.setattr(fit.blocks, "pfd", lambda corner: {"pfd_reset_width": 150e-12, "pulse_up": pulse_up, "pulse_dn": pulse_dn})
    monkeypatch.setattr(fit.blocks, "filter_parts", lambda corner: {"r1": 15e3, "c1": 39e-12, "c2": 1.6e-12, "c_pin": 0.4e-12})
    return fit


def test_pump_tables_take_the_mean_pulse_ratio(monkeypatch):
    # up 10 % and dn 0 % over DC: both sides scaled by 1.05, so the DC mismatch is kept
    fit = fake_blocks(monkeypatch, 220e-6, 190e-6)
    found = fit.block_params(FakeCorner())
    assert found["pump_up"][0] == pytest.approx(210e-6) and found["pump_dn"][0] == pytest.approx(199.5e-6)
    assert "pulse_up" not in found and "pulse_dn" not in found


def test_pulse_current_far_from_dc_fails(monkeypatch):
    fit = fake_blocks(monkeypatch, 400e-6, 190e-6)
    with pytest.raises(MeasureFailure):
        fit.block_params(FakeCorner())
