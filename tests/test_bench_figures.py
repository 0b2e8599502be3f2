import numpy as np
import pytest

from benches import loop, vco
from measure.waveform import MeasureError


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


# BAND ROWS

def band_table(spans):
    return {band: {0.4: low, 1.35: high} for band, (low, high) in enumerate(spans)}


def test_band_rows_of_a_known_table():
    # 16 bands of 100 MHz each, 60 MHz apart, band 0 the fastest: every overlap is 40 %
    spans = [(5.40e9 - 60e6 * band, 5.50e9 - 60e6 * band) for band in range(16)]
    figures = vco.figures_of(band_table(spans), 0.4, 1.35)
    assert figures["fmax_ghz"] == pytest.approx(5.50)
    assert figures["fmin_ghz"] == pytest.approx(5.40 - 0.06 * 15)
    assert figures["overlap_min"] == pytest.approx(0.4)
    assert figures["kvco_mhz_per_v"] == pytest.approx(100 / 0.95)


def test_band_rows_find_the_one_narrow_overlap_wherever_it_is():
    for gap in (3, 11):
        spans = [(5.40e9 - 60e6 * band, 5.50e9 - 60e6 * band) for band in range(16)]
        spans = [(low - 30e6, high - 30e6) if band > gap else (low, high) for band, (low, high) in enumerate(spans)]
        assert vco.figures_of(band_table(spans), 0.4, 1.35)["overlap_min"] == pytest.approx(0.1)


def test_band_rows_keep_a_falling_gain_negative():
    spans = [(5.50e9 - 60e6 * band, 5.40e9 - 60e6 * band) for band in range(16)]
    assert vco.figures_of(band_table(spans), 0.4, 1.35)["kvco_mhz_per_v"] == pytest.approx(-100 / 0.95)


def test_band_rows_without_a_band_fail():
    table = band_table([(5.4e9 - 60e6 * band, 5.5e9 - 60e6 * band) for band in range(16)])
    del table[7]
    with pytest.raises(MeasureError):
        vco.figures_of(table, 0.4, 1.35)


def test_bands_pair_only_across_bit_0():
    groups = loop.chains(range(16))
    assert sorted(band for group in groups for band in group) == list(range(16))
    assert all(len(group) == 2 and group[1] == group[0] + 1 and group[0] % 2 == 0 for group in groups)


# BAND SEARCH

def searcher():
    oscillator = loop.Loop.__new__(loop.Loop)
    oscillator.vdd = 1.8
    return oscillator


def trials_run(table):
    """Walks the search's control lines as ngspice would, with each trial reading the table: the groups run."""
    control, _ = searcher().search_control(0.9)
    run, flags, taken, conditions = [], {}, [True], []
    for line in control:
        words = line.split()
        if words[0] == "if":
            value = taken[-1] and (flags[words[1]] if len(words) == 2 else not flags[words[1]])
            conditions.append(value)
            taken.append(value)
        elif words[0] == "else":
            taken[-1] = taken[-2] and not conditions[-1]
        elif words[0] == "end":
            taken.pop()
            conditions.pop()
        elif words[0] == "wrdata" and taken[-1]:
            group = [int(band) for band in words[1][len("search_"):-len(".txt")].split("_")]
            run.append(group)
            names = ["fast0", "fast1"][2 - len(group):]
            flags = {name: table[band] > loop.FTARGET for name, band in zip(names, group)}
    return run


def tables():
    # 5.0 GHz placed at every band, between bands and beyond both ends, in 60 MHz steps
    for top in np.arange(4.95e9, 5.95e9, 20e6):
        yield [top - 60e6 * band for band in range(16)]


def test_search_runs_what_the_choice_needs():
    for table in tables():
        run = trials_run(table)
        readings = {band: table[band] for group in run for band in group}
        assert loop.choose_band(readings) == loop.choose_band(table)


def test_search_runs_about_a_third_of_the_table():
    for table in tables():
        assert sum(len(group) for group in trials_run(table)) <= 6


def test_search_reads_odd_bands_after_their_partner():
    for table in tables():
        assert all(group[0] % 2 == 0 and (len(group) == 1 or group[1] == group[0] + 1) for group in trials_run(table))


def test_search_has_no_empty_branch():
    control, _ = searcher().search_control(0.9)
    assert all(not (line.startswith("if") and after in ("else", "end")) for line, after in zip(control, control[1:]))
    assert all(not (line == "else" and after == "end") for line, after in zip(control, control[1:]))
    assert sum(line.startswith("if") for line in control) == control.count("end")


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


def test_settle_figures_take_the_worst_of_unequal_errors():
    # feedback wanders over the last 20 cycles, worst -21 ps in the middle, neither first nor last
    tref = loop.TREF
    waves = settled_waves(0.0, 0.0)
    t = waves["time"]
    offsets = [14, 5, -3, 6, 2, 5, 4, 3, 1, -21, 2, 6, 5, 4, -2, 3, 5, 6, 4, 9]
    fb = np.zeros_like(t)
    for k in range(1, 24):
        offset = offsets[k - 4] * 1e-12 if k >= 4 else 0.0
        window = (t >= (k - 0.25) * tref) & (t < (k + 0.75) * tref)
        fb[window] = clock(t, tref + offset, tref)[window]
    waves["v(fb)"] = fb
    figures = loop.settle_figures(waves, 1.8, 24 * tref)
    assert figures["phase_error_ps"] == pytest.approx(21, abs=0.1)
    assert figures["phase_error_mean_ps"] == pytest.approx(np.mean(offsets), abs=0.1)


def test_settle_figures_without_feedback_fail():
    waves = settled_waves(0.0, 0.0)
    waves["v(fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        loop.settle_figures(waves, 1.8, 24 * loop.TREF)


# TEN-CYCLE RUN

TT_LOOP = {"icp": 200e-6, "r1": 15e3, "c1": 39e-12, "c2": 1.6e-12, "kvco": 90e6}


def test_linear_prediction_spreads_each_correction_through_r1_c2():
    # the linear loop at tt brings 60 ps to about 39 ps in ten cycles, where a single pole would give 29 ps
    errors = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    assert len(errors) == 11
    assert errors[-1] == pytest.approx(39e-12, abs=1.5e-12)
    assert np.all(np.diff(errors) < 0)


def test_linear_prediction_follows_the_sign_of_the_error_and_the_gain():
    late = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    early = loop.predicted_errors(-60e-12, 10, **TT_LOOP)
    assert early == pytest.approx(-late)
    wrong = loop.predicted_errors(60e-12, 10, **{**TT_LOOP, "kvco": -90e6})
    assert wrong[-1] > 60e-12


def ten_waves(errors, per_cycle=32, delay=0.73e-9, first=3e-9):
    """Reference edges one period apart from first, fb at each plus its error, and a tank whose phase runs
    per_cycle cycles between fb edges, rising delay before each fb edge's multiple of the cycle count."""
    tref = loop.TREF
    cycles = len(errors) - 1
    stop = first + (cycles + 0.4) * tref
    t = np.arange(0, stop, 2e-12)
    ref_edges = first + tref * np.arange(cycles + 1)
    fb_edges = ref_edges + np.asarray(errors)
    # one fb period before and after, at the same spacing, so the tank runs over the whole run
    knots = np.concatenate([[fb_edges[0] - 2 * tref], fb_edges, [fb_edges[-1] + 2 * tref]]) - delay
    phase = np.interp(t, knots, per_cycle * np.array([-2.0, *range(cycles + 1), cycles + 2]))
    outp = 0.9 + 0.5 * np.sin(2 * np.pi * phase)
    fb = np.zeros_like(t)
    for edge in fb_edges:
        fb = np.maximum(fb, clock(t, edge, 1.0) * (t < edge + tref / 2))
    ref = np.zeros_like(t)
    for edge in ref_edges:
        ref = np.maximum(ref, clock(t, edge, 1.0) * (t < edge + tref / 2))
    return {"time": t, "v(ref)": ref, "v(xip.xpll.fb)": fb, "v(xip.xpll.outp)": outp, "v(xip.xpll.outn)": 1.8 - outp}


def test_ten_figures_pass_a_loop_that_corrects_as_predicted():
    errors = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    figures = loop.ten_figures(ten_waves(errors), 1.8, TT_LOOP)
    assert figures["count_error"] == 0
    assert figures["count_min"] == figures["count_max"] == 32
    assert figures["correction_ok"] == 1
    assert figures["phase_start_ps"] == pytest.approx(60, abs=0.5)
    assert figures["phase_end_ps"] == pytest.approx(errors[-1] * 1e12, abs=0.5)


def test_ten_figures_fail_a_loop_that_does_not_correct():
    figures = loop.ten_figures(ten_waves([60e-12] * 11), 1.8, TT_LOOP)
    assert figures["correction_ok"] == 0
    assert figures["count_error"] == 0


def test_ten_figures_fail_a_correction_of_the_wrong_sign():
    errors = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    growing = 120e-12 - errors
    assert loop.ten_figures(ten_waves(growing), 1.8, TT_LOOP)["correction_ok"] == 0
    # the right move read with the gain's sign slipped
    assert loop.ten_figures(ten_waves(errors), 1.8, {**TT_LOOP, "kvco": -90e6})["correction_ok"] == 0


def test_ten_figures_fail_a_correction_under_half_the_prediction():
    errors = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    weak = 60e-12 - 0.4 * (60e-12 - errors)
    assert loop.ten_figures(ten_waves(weak), 1.8, TT_LOOP)["correction_ok"] == 0
    strong = 60e-12 - 0.6 * (60e-12 - errors)
    assert loop.ten_figures(ten_waves(strong), 1.8, TT_LOOP)["correction_ok"] == 1


def test_ten_figures_with_early_feedback_want_it_later():
    errors = loop.predicted_errors(-60e-12, 10, **TT_LOOP)
    assert loop.ten_figures(ten_waves(errors), 1.8, TT_LOOP)["correction_ok"] == 1
    assert loop.ten_figures(ten_waves(-120e-12 - errors), 1.8, TT_LOOP)["correction_ok"] == 0


@pytest.mark.parametrize("per_cycle, error", [(33, 1), (31, 1), (16, 16)])
def test_ten_figures_count_real_edges(per_cycle, error):
    errors = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    assert loop.ten_figures(ten_waves(errors, per_cycle=per_cycle), 1.8, TT_LOOP)["count_error"] == error


def test_ten_figures_count_32_with_a_tank_edge_beside_the_first_reference_edge():
    # the correction moves the tank 21 ps against the reference, across the edge 3 ps after it
    errors = loop.predicted_errors(60e-12, 10, **TT_LOOP)
    waves = ten_waves(errors, delay=57e-12)
    assert loop.ten_figures(waves, 1.8, TT_LOOP)["count_error"] == 0


def test_ten_figures_without_enough_reference_edges_fail():
    waves = ten_waves(loop.predicted_errors(60e-12, 10, **TT_LOOP))
    waves["v(ref)"][waves["time"] > 3e-9 + 5.5 * loop.TREF] = 0.0
    with pytest.raises(loop.SimulationError):
        loop.ten_figures(waves, 1.8, TT_LOOP)


def test_ten_figures_without_feedback_fail():
    waves = ten_waves(loop.predicted_errors(60e-12, 10, **TT_LOOP))
    waves["v(xip.xpll.fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.SimulationError):
        loop.ten_figures(waves, 1.8, TT_LOOP)


# IN-PLACE READING

def in_place_waves(error_ppm, moved=False, prefix="xip.xpll."):
    tref = loop.TREF
    first = 4.4e-9
    stop = first + (12.5 if moved else loop.SETTLE_CYCLES + 0.8) * tref
    t = np.arange(0, stop, 2e-12)
    frequency = loop.FTARGET * (1 + error_ppm * 1e-6)
    outp = 0.9 + 0.5 * np.sin(2 * np.pi * frequency * (t - first + 0.73e-9))
    ref = clock(t, first, tref)
    fb = clock(t, first + 5e-12, loop.RATIO / frequency)
    return {"time": t, "v(ref)": ref, f"v({prefix}fb)": fb, f"v({prefix}outp)": outp, f"v({prefix}outn)": 1.8 - outp}


@pytest.mark.parametrize("error_ppm", [12.0, -30.0])
def test_in_place_reading_of_a_known_offset(error_ppm):
    reading, fb_first, moved = loop.in_place_reading(in_place_waves(error_ppm), 1.8)
    assert reading == pytest.approx(error_ppm, abs=0.5)
    assert fb_first == pytest.approx(4.405e-9, abs=1e-13)
    assert not moved


def test_in_place_reading_sees_the_run_go_on():
    assert loop.in_place_reading(in_place_waves(3.0, moved=True), 1.8)[2]


def test_in_place_reading_without_feedback_fails():
    waves = in_place_waves(3.0)
    waves["v(xip.xpll.fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.SimulationError):
        loop.in_place_reading(waves, 1.8)


def test_in_place_reading_of_pll_top_alone():
    reading, fb_first, moved = loop.in_place_reading(in_place_waves(-15.0, prefix=loop.TOP), 1.8, loop.TOP)
    assert reading == pytest.approx(-15.0, abs=0.5)
    assert fb_first == pytest.approx(4.405e-9, abs=1e-13)
    assert not moved


def test_in_place_reading_of_pll_top_does_not_read_the_whole_ip():
    with pytest.raises(KeyError):
        loop.in_place_reading(in_place_waves(3.0), 1.8, loop.TOP)


def test_pll_top_run_stops_after_its_reading():
    alone = "\n".join(loop.in_place_control(1.8, 5e-9, "top.txt", loop.TOP, go_on=False))
    whole = "\n".join(loop.in_place_control(1.8, 5e-9, "ten.txt"))
    assert "alter" not in alone and "moved" not in alone
    assert "v(xpll.fb)" in alone and "xip." not in alone
    assert "alter vrefdelay" in whole and "v(xip.xpll.fb)" in whole


def test_in_place_run_ends_at_a_misplaced_first_edge():
    lines = [line.strip() for line in loop.in_place_control(1.8, 5e-9, "ten.txt")]
    assert "let early = 4.900000e-09" in lines and "let late = 5.100000e-09" in lines
    # the first stop is the first fb edge or the late bound, and the reading runs only where the edge was placed
    assert lines.index("stop when v(xip.xpll.fb) > 0.9000") < lines.index("let placed = 1") < lines.index("if placed > 0")


def test_first_feedback_of_a_known_edge():
    assert loop.first_feedback(in_place_waves(3.0), 1.8) == pytest.approx(4.405e-9, abs=1e-13)
    assert loop.first_feedback(in_place_waves(3.0, prefix=loop.TOP), 1.8, loop.TOP) == pytest.approx(4.405e-9, abs=1e-13)


def test_first_feedback_without_an_edge_fails():
    waves = in_place_waves(3.0)
    waves["v(xip.xpll.fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.SimulationError):
        loop.first_feedback(waves, 1.8)


# READINGS BEFORE THE STEP

def stepped_waves(ppm, lead=60e-12, first=4.4e-9, after=10):
    """Four reference edges one period apart from first, then the moved reference lead ahead of the fifth and
    after more one period apart; the tank runs at ppm[k] off 5.0 GHz over the k-th interval between the edges
    before the step (ppm[0] also before the first edge) and on time after the step."""
    tref = loop.TREF
    edges = list(first + tref * np.arange(4)) + [first + 4 * tref - lead + tref * k for k in range(after + 1)]
    stop = edges[-1] + 0.4 * tref
    t = np.arange(0, stop, 2e-12)
    knots = [0.0, *edges, stop]
    rates = [ppm[0], *ppm, *[0.0] * (len(knots) - len(ppm) - 2)]
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(knots) * loop.FTARGET * (1 + np.array(rates) * 1e-6))])
    outp = 0.9 + 0.5 * np.sin(2 * np.pi * np.interp(t, knots, cycles))
    ref = np.zeros_like(t)
    for edge in edges:
        ref = np.maximum(ref, clock(t, edge, 1.0) * (t < edge + tref / 2))
    return {"time": t, "v(ref)": ref, "v(xip.xpll.outp)": outp, "v(xip.xpll.outn)": 1.8 - outp}


def test_cycle_ppm_of_known_frequencies():
    edges = 1e-9 + loop.TREF * np.arange(3)
    t = np.arange(0, 4 * loop.TREF, 1e-12)
    # 1200 ppm fast over the first period, 300 ppm slow over the second
    knots = [0.0, edges[1], t[-1]]
    cycles = np.interp(t, knots, [0.0, edges[1] * loop.FTARGET * 1.0012,
                                  edges[1] * loop.FTARGET * 1.0012 + (t[-1] - edges[1]) * loop.FTARGET * 0.9997])
    osc = loop.waveform.crossings(t, np.sin(2 * np.pi * cycles), 0.0, "rise")
    # the oscillator cycle across the change is read as uniform, which costs up to a few ppm
    assert loop.cycle_ppm(osc, edges) == pytest.approx([1200, -300], abs=3)


def test_ppm_before_step_of_a_settling_oscillator():
    # the two whole periods before the move, the later first, and neither the one before them nor the short one
    nearer, earlier = loop.ppm_before_step(stepped_waves([1500.0, 300.0, -40.0, 700.0]), 1.8)
    assert nearer == pytest.approx(-40, abs=3)
    assert earlier == pytest.approx(300, abs=3)


def test_ppm_before_step_in_lock():
    nearer, earlier = loop.ppm_before_step(stepped_waves([80.0, -12.0, 6.0, 5.0]), 1.8)
    assert nearer == pytest.approx(6, abs=0.5)
    assert earlier == pytest.approx(-12, abs=0.5)


def test_last_periods_of_a_run_that_stopped_in_place():
    # settling three reference cycles, the last two climbing from +8 to +35 ppm
    waves = stepped_waves([-56.0, 8.0, 35.0, 0.0], after=0)
    assert loop.last_periods(waves, 1.8, cycles=3) == pytest.approx([8.0, 35.0], abs=3)


def test_ppm_before_step_without_the_cycles_before_fails():
    waves = stepped_waves([80.0, 12.0, 6.0, 5.0])
    # the reference starts two edges before the step
    waves["v(ref)"][waves["time"] < 4.4e-9 + 2.5 * loop.TREF] = 0.0
    with pytest.raises(loop.SimulationError):
        loop.ppm_before_step(waves, 1.8)


def test_ppm_before_step_without_a_tank_fails():
    waves = stepped_waves([80.0, 12.0, 6.0, 5.0])
    waves["v(xip.xpll.outp)"] = np.full_like(waves["time"], 0.9)
    waves["v(xip.xpll.outn)"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(loop.SimulationError):
        loop.ppm_before_step(waves, 1.8)


# START STATE

def oscillating_state(prefix="xpll.", stop=12e-9):
    # a coupled node follows the tank with a rectified offset: its mean is not its value at the crossings
    t = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * 5.01e9 * t
    waves = {"time": t, f"v({prefix}outp)": 0.65 + 0.6 * np.sin(phase), f"v({prefix}outn)": 0.65 - 0.6 * np.sin(phase)}
    for node in loop.STATE_NODES:
        if node not in ("outp", "outn"):
            waves[f"v({prefix}{node})"] = 1.2 + 0.4 * np.sin(phase) + 0.05 * np.cos(2 * phase)
    return waves


def test_settled_state_reads_each_node_where_the_tank_crosses():
    state = loop.settled_state(oscillating_state(), "xpll.")
    assert set(state) == set(loop.STATE_NODES)
    # at the crossings sin is 0 and cos(2 phase) is 1; the cycle mean would read 1.2
    assert state["xvco.g1p"] == pytest.approx(1.25, abs=1e-3)
    assert state["outp"] == pytest.approx(0.65, abs=1e-3)


def test_settled_state_of_a_short_run_fails():
    with pytest.raises(loop.SimulationError):
        loop.settled_state(oscillating_state(stop=5e-9), "xpll.")


def test_settled_state_without_a_node_fails():
    waves = oscillating_state()
    del waves["v(xpll.xvcobuf.vbias)"]
    with pytest.raises(KeyError):
        loop.settled_state(waves, "xpll.")


def test_state_between_two_levels():
    states = {1.2: {"a": 0.60, "b": 1.0}, 1.0: {"a": 0.58, "b": 1.0}}
    assert loop.state_between(states, 1.05) == pytest.approx({"a": 0.585, "b": 1.0})


# START-UP DIP AND PUMP OFFSET

ICP, C2 = 200e-6, 1.6e-12


def pumped_waves(offset, errors, dip=0.0, drift=-0.15e6, first=5.0e-9, stop=17e-9):
    """An in-place run at vctrl 1.15 V: vctrl falls dip as the tank starts and then drifts at drift V/s, carries
    16 mV of ripple at twice the tank's frequency, and steps by icp (error - offset) / C2 at each reference edge,
    fb arriving error after it."""
    t = np.arange(0, stop, 2e-12)
    rate = 5.0e9
    tank = 0.6 * np.sin(2 * np.pi * rate * t)
    edges = first + loop.TREF * np.arange(2)
    vctrl = 1.15 - dip * np.clip(t / 1e-9, 0, 1) + drift * t + 0.008 * np.sin(4 * np.pi * rate * t)
    fb = np.zeros_like(t)
    for edge, error in zip(edges, errors):
        vctrl += np.where(t > edge + 0.2e-9, ICP * (error - offset) / C2, 0.0)
        fb = np.maximum(fb, clock(t, edge + error, 1.0) * (t < edge + error + loop.TREF / 2))
    ref = np.zeros_like(t)
    for edge in edges:
        ref = np.maximum(ref, clock(t, edge, 1.0) * (t < edge + loop.TREF / 2))
    return {"time": t, "v(ref)": ref, "v(xpll.fb)": fb, "v(xpll.vctrl)": vctrl,
            "v(xpll.outp)": 0.65 + tank / 2, "v(xpll.outn)": 0.65 - tank / 2}


def test_cycle_mean_averages_the_ripple_away():
    waves = pumped_waves(0.0, [0.0, 0.0], drift=0.0)
    rises = loop.waveform.crossings(waves["time"], waves["v(xpll.outp)"] - waves["v(xpll.outn)"], 0.0, "rise")
    assert loop.cycle_mean(waves["time"], waves["v(xpll.vctrl)"], rises, 2e-9) == pytest.approx(1.15, abs=1e-5)


def test_start_dip_of_a_known_fall():
    waves = pumped_waves(0.0, [0.0, 0.0], dip=2.5e-3, drift=0.0)
    assert loop.start_dip(waves, 1.8, "xpll.", 1.15) == pytest.approx(2.5e-3, abs=2e-5)
    # a rise reads as a negative dip
    waves = pumped_waves(0.0, [0.0, 0.0], dip=-3e-3, drift=0.0)
    assert loop.start_dip(waves, 1.8, "xpll.", 1.15) == pytest.approx(-3e-3, abs=2e-5)


def test_reading_vctrl_over_the_cycles_read():
    # steps of 2.5 mV at 5.2 and 11.6 ns; the reading's 32 cycles from 9.5 ns hold 2.1 ns of the first alone
    waves = pumped_waves(-20e-12, [0.0, 0.0], drift=0.0)
    begin = 5.0e-9 + 1.75 * loop.TREF - loop.READ_SPAN
    second = 5.0e-9 + loop.TREF + 0.2e-9
    expected = 1.15 + 2.5e-3 + 2.5e-3 * (begin + 32 / 5e9 - second) / (32 / 5e9)
    assert loop.reading_vctrl(waves, 1.8, "xpll.", 1) == pytest.approx(expected, abs=0.05e-3)


@pytest.mark.parametrize("offset, error", [(-25e-12, 1.7e-12), (-5e-12, -3e-12), (8e-12, 0.0)])
def test_pump_offset_of_a_known_pump(offset, error):
    waves = pumped_waves(offset, [0.0, error])
    assert loop.pump_offset(waves, 1.8, "xpll.", ICP, C2) == pytest.approx(offset, abs=0.5e-12)


def test_pump_offset_without_a_second_edge_fails():
    waves = pumped_waves(-25e-12, [0.0, 0.0], stop=10e-9)
    with pytest.raises(loop.SimulationError):
        loop.pump_offset(waves, 1.8, "xpll.", ICP, C2)


# NOMINAL GAIN

BANDS_AT_PRESET = {8: 4.91519e9, 4: 5.15016e9, 6: 5.03163e9, 7: 4.97544e9}


def test_nominal_gain_of_a_known_band_step():
    # band 7 is slow, so its neighbour across 5.0 GHz is band 6: 56.19 MHz over 0.6 of a band and 0.95 V
    assert loop.nominal_gain(BANDS_AT_PRESET, 7, (0.4, 1.35)) == pytest.approx(56.19e6 / 0.6 / 0.95, rel=1e-3)


def test_nominal_gain_takes_the_neighbour_across_the_target():
    # band 6 is fast, so band 7 is its neighbour; band 5 was not read
    assert loop.nominal_gain(BANDS_AT_PRESET, 6, (0.4, 1.35)) == pytest.approx(56.19e6 / 0.6 / 0.95, rel=1e-3)
    # band 8 is slow and band 7 beside it was read
    assert loop.nominal_gain(BANDS_AT_PRESET, 8, (0.4, 1.35)) == pytest.approx(60.25e6 / 0.6 / 0.95, rel=1e-3)


def test_nominal_gain_without_a_neighbour_fails():
    with pytest.raises(loop.SimulationError):
        loop.nominal_gain({4: 5.15e9, 8: 4.91e9}, 4, (0.4, 1.35))


# LOCK POINT

def test_lock_vctrl_of_a_line():
    # 4.95 GHz at 0.9 V and 100 MHz/V: 5.0 GHz at 1.4 V
    oscillator = searcher()
    oscillator.window = (0.4, 1.35)
    assert oscillator.lock_vctrl({"f0": 4.95e9, "kv1": 100e6, "kv2": 0.0, "vmid": 0.9}) == pytest.approx(1.4)


def test_lock_vctrl_of_a_curve_takes_the_root_in_the_window():
    # 5.0 GHz at 1.0 V on a parabola whose other root lies far outside the window
    oscillator = searcher()
    oscillator.window = (0.4, 1.35)
    fit = {"f0": 5.0e9 - 100e6 * 0.1 - 10e6 * 0.1 ** 2, "kv1": 100e6, "kv2": 10e6, "vmid": 0.9}
    assert oscillator.lock_vctrl(fit) == pytest.approx(1.0)


# NEWTON STEP ON VCTRL

GAIN = 100e6


def test_newton_step_of_a_known_reading():
    # 100 ppm of 5 GHz is 500 kHz, 5 mV at 100 MHz/V
    assert loop.newton_step(1.000, 100.0, GAIN) == pytest.approx(0.995)


def test_newton_step_takes_a_steeper_measured_slope():
    # the last step moved vctrl 5 mV and the reading 400 ppm, four times the fit's gain
    step = loop.newton_step(1.005, 320.0, GAIN, last=(1.000, -80.0))
    assert step == pytest.approx(1.005 - 320.0 / 400.0 * 0.005)
    # a shallower measured slope leaves the fit's gain, 100 kHz a mV
    assert loop.newton_step(1.005, -60.0, GAIN, last=(1.000, -80.0)) == pytest.approx(1.005 + 60.0 * 5e3 / 1e8)


def test_newton_step_moves_against_the_reading():
    assert loop.newton_step(1.000, -50.0, GAIN) == pytest.approx(1.0025)
    assert loop.newton_step(1.000, 0.0, GAIN) == 1.000


# DIVIDER DELAY

def divider_waves(stage_delays, tank_period=200e-12, stop=16e-9):
    """Each stage a clock at its own division of the tank, its edges stage_delays after the edge that clocks
    it; the tank and buffer differential, the latches differential, the tspc nodes single-ended."""
    t = np.arange(0, stop, 1e-12)
    origin = 0.31e-9
    names = ["tank", "buffer", "quad latch", "divider latch", "div1250", "xtspc8.c2", "xtspc8.c3", "fb"]
    divisions = [1, 1, 2, 4, 4, 8, 16, 32]
    # the tank and the buffer clock the next stage on their falling edges, the others on their rising edges
    starts, start = [], origin
    for delay in [0.0, *stage_delays]:
        start += delay
        starts.append(start)
    waves = {"time": t}
    for name, division, start in zip(names, divisions, starts):
        period = division * tank_period
        waves[name] = clock(t, start - (period / 2 if name in ("tank", "buffer") else 0.0), period)
    waves["v(outp)"], waves["v(outn)"] = waves["tank"], 1.8 - waves["tank"]
    waves["v(clkp)"], waves["v(clkn)"] = waves["buffer"], 1.8 - waves["buffer"]
    waves["v(ical)"], waves["v(icalb)"] = waves["quad latch"], 1.8 - waves["quad latch"]
    waves["v(xdiv2.sp)"], waves["v(xdiv2.sn)"] = waves["divider latch"], 1.8 - waves["divider latch"]
    for name in ("div1250", "xtspc8.c2", "xtspc8.c3", "fb"):
        waves[f"v({name})"] = waves[name]
    return waves


def test_divider_delay_adds_every_stage():
    delays = [25e-12, 60e-12, 150e-12, 180e-12, 90e-12, 100e-12, 130e-12]
    waves = divider_waves(delays)
    assert loop.divider_delay(waves["time"], waves, 1.8, 200e-12) == pytest.approx(sum(delays), abs=1e-13)


def test_divider_delay_without_the_clocking_edge_fails():
    delays = [25e-12, 60e-12, 150e-12, 180e-12, 90e-12, 100e-12, 130e-12]
    waves = divider_waves(delays)
    waves["v(div1250)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.SimulationError):
        loop.divider_delay(waves["time"], waves, 1.8, 200e-12)
