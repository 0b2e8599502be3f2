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
    the start taps are 300 ps and the stop taps 310 ps in chop state 0 and 2 ps shorter in state 1, a skew
    code moves a rise by 0.2 ps and a duty code a fall by 0.25 ps, the delay is 40 ps plus 0.5 ps a fine
    code, the amplifier's gain is 5 (inverted at chop 1) and the vernier's step is 1 ps with a lead of
    -0.5 ps for the start side first and -0.3 ps for the stop side first."""
    codes = np.array(quad.TABLE_CODES, dtype=float)
    result = {
        "period": P,
        "rise_mid": [[0.0, 103 * PS, 200 * PS, 300 * PS] for _ in range(8)],
        "fall_mid": [[200 * PS, 300 * PS, 396 * PS, 500 * PS] for _ in range(8)],
        "answers": [[1, 1] for _ in range(8)],
        "start_tap": [[300 * PS, 300 * PS] for _ in range(8)],
        "stop_tap": [[310 * PS, 308 * PS] for _ in range(8)],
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
        "lead": [-0.3 * PS, -0.5 * PS],
        "dead": {"skew": [-1, 64], "duty": [-1, 64]},
    }
    result.update(changes)
    return result


MID = [32] * 4


def test_rise_to_rise_reading_adds_the_taps_of_its_chop_state_and_takes_off_the_delay():
    # I-Q: 103 ps interval, 10 ps more tap on the stop line (8 ps in chop state 1), 40 + 10 ps of delay at code 20
    assert quad.amplifier_input(tables(), 0, 0, 0, MID, MID, 20) / PS == pytest.approx(103 + 10 - 50)
    assert quad.amplifier_input(tables(), 0, 0, 1, MID, MID, 20) / PS == pytest.approx(103 + 8 - 50)
    # Qb-I wraps into the next period: 100 ps
    assert quad.amplifier_input(tables(), 3, 0, 0, MID, MID, 0) / PS == pytest.approx(100 + 10 - 40)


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


def test_digitizer_gives_the_sign_and_counts_slow_periods_behind_each_signs_lead():
    sample = tables()
    # start side first by 10.2 ps: 9.7 ps behind after the lead, so ten slow periods
    assert quad.digitizer(sample, 10.2 * PS) == (1, 10, 0)
    # stop side first by 10.2 ps: 9.9 ps behind
    assert quad.digitizer(sample, -10.2 * PS) == (0, 10, 0)
    assert quad.digitizer(sample, -10.4 * PS) == (0, 11, 0)
    # inside the lead nothing is counted
    assert quad.digitizer(sample, 0.2 * PS) == (1, 0, 0)
    assert quad.digitizer(sample, 127.3 * PS) == (1, 127, 0)
    assert quad.digitizer(sample, 127.6 * PS) == (1, 127, 1)
    assert quad.digitizer(sample, -200 * PS) == (0, 127, 1)


def test_digitizer_whose_fast_ring_is_no_faster_saturates():
    sample = tables(fast_period=301 * PS)
    assert quad.digitizer(sample, 5 * PS) == (1, 127, 1)
    assert quad.digitizer(sample, -5 * PS) == (0, 127, 1)


def test_offset_count_puts_sign_and_magnitude_about_64_and_saturates_with_its_sign():
    assert quad.offset_count(1, 10, 0) == (74, 0)
    assert quad.offset_count(0, 10, 0) == (54, 0)
    assert quad.offset_count(0, 0, 0) == (64, 0)
    assert quad.offset_count(1, 63, 0) == (127, 0)
    assert quad.offset_count(1, 64, 0) == (127, 1)
    assert quad.offset_count(0, 64, 0) == (0, 0)
    assert quad.offset_count(0, 65, 0) == (0, 1)
    assert quad.offset_count(1, 127, 1) == (127, 1)
    assert quad.offset_count(0, 127, 1) == (0, 1)


def test_chop_changes_the_sign_of_the_count_about_64():
    sample = tables(delay_zero=100 * PS, stop_tap=[[310 * PS, 310 * PS] for _ in range(8)])
    # 2 ps at the amplifier's input: 10 ps after it, so 10 counts either side of 64
    code = 22
    difference = quad.amplifier_input(sample, 0, 0, 0, MID, MID, code)
    assert difference / PS == pytest.approx(2)
    assert quad.count(sample, 0, 0, 0, 0, MID, MID, code) == (74, 0)
    assert quad.count(sample, 0, 0, 1, 0, MID, MID, code) == (54, 0)


def test_codes_at_which_the_quad_stopped_end_no_conversion():
    sample = tables(dead={"skew": [-1, 64], "duty": [-1, 63]}, delay_zero=100 * PS)
    duty = [32, 32, 63, 32]
    assert quad.stopped_phases(sample, MID, duty) == {2}
    # Q-Ib and Ib-Qb take Ib; I-Q does not
    assert quad.count(sample, 1, 0, 0, 0, MID, duty, 22) == (127, 1)
    assert quad.count(sample, 2, 0, 1, 0, MID, duty, 22) == (127, 1)
    assert quad.count(sample, 0, 0, 0, 0, MID, duty, 22) == (74, 0)
    assert quad.stopped_phases(tables(dead={"skew": [0, 64], "duty": [-1, 64]}), [0, 5, 32, 32], MID) == {0}


def test_a_dead_code_is_extended_from_the_live_ones_on_its_side():
    row = [-10.0, -5.0, 0.0, 4.0, None]
    assert quad.extend_live(row, -1, 63) == pytest.approx([-10, -5, 0, 4, 4 + 4 * 15 / 16])
    assert quad.extend_live([None, -5.0, 0.0, 4.0, 9.0], 0, 64) == pytest.approx([-10, -5, 0, 4, 9])
    with pytest.raises(MeasureError):
        quad.extend_live([None, None, 0.0, None, None], 16, 48)
    with pytest.raises(MeasureError):
        quad.extend_live([-10.0, None, 0.0, 4.0, 9.0], -1, 64)


def test_a_silent_selection_ends_no_conversion():
    answers = [[1, 1] for _ in range(8)]
    answers[5][1] = 0
    sample = tables(answers=answers, delay_zero=100 * PS)
    assert quad.count(sample, 1, 1, 1, 0, MID, MID, 22) == (127, 1)
    assert quad.count(sample, 1, 1, 0, 0, MID, MID, 22) == (quad.offset_count(*quad.digitizer(
        sample, 5 * quad.amplifier_input(sample, 1, 1, 0, MID, MID, 22))))


def test_nulled_readings_against_the_rise_to_rise_mean():
    rr, rf = quad.nulled_readings(tables(), MID, MID)
    assert np.array(rr) / PS == pytest.approx([3, -3, 0, 0])
    assert np.array(rf) / PS == pytest.approx([-3, 0, -4, 0])


def test_nulled_readings_take_the_mean_of_the_chop_states():
    # the rise-to-fall taps 4 ps longer in chop state 0 alone move every rise-to-fall reading by 2 ps
    stop = [[310 * PS, 308 * PS] for _ in range(4)] + [[314 * PS, 308 * PS] for _ in range(4)]
    rr, rf = quad.nulled_readings(tables(stop_tap=stop), MID, MID)
    assert np.array(rr) / PS == pytest.approx([3, -3, 0, 0])
    assert np.array(rf) / PS == pytest.approx([-1, 2, -2, 2])


# MONITOR PARTS

def falls(t, times, vdd=1.8):
    """High, with a 20 ps fall centred on each of the given times and a rise 60 ps later."""
    points = [(0.0, vdd)]
    for time in sorted(times):
        points += [(time - 10 * PS, vdd), (time + 10 * PS, 0.0), (time + 60 * PS, 0.0), (time + 80 * PS, vdd)]
    points.append((t[-1] + 1e-9, vdd))
    return np.interp(t, *zip(*points))


def levels(t, spans, vdd=1.8):
    """High within each (start, stop), low elsewhere."""
    return vdd * np.any([(t >= a) & (t < b) for a, b in spans], axis=0)


def digitizer_waves(conversions, slow=200 * PS, fast=199 * PS, fast_edges_most=1000):
    """The digitizer run with one conversion in each slot: (sign, gap, slow and fast rings' first edge after
    their inputs, magnitude, done). The rings run on until reset."""
    t = np.arange(0, 2 * quad.RING_SLOT, 0.5 * PS)
    waves = {"time": t}
    start_points, stop_points, slow_edges, fast_edges = [], [], [], []
    outputs = {name: [] for name in ["sign", "over", "done"] + [f"count{bit}" for bit in range(7)]}
    for slot, (sign, gap, first_slow, first_fast, magnitude, done) in enumerate(conversions):
        begin = slot * quad.RING_SLOT
        earlier = begin + quad.RING_START
        later = earlier + gap
        start_points.append((earlier if sign else later, begin + quad.RING_RELEASE))
        stop_points.append((later if sign else earlier, begin + quad.RING_RELEASE))
        finish = earlier + first_slow + (magnitude + 1) * slow
        release = begin + quad.RING_RELEASE
        slow_edges += [time for time in earlier + first_slow + slow * np.arange(100) if time < release]
        fast_edges += [time for time in later + first_fast + fast * np.arange(100) if time < release][:fast_edges_most]
        held = (later + 50 * PS, begin + quad.RING_RELEASE)
        if sign:
            outputs["sign"].append(held)
        if done:
            outputs["done"].append((finish, begin + quad.RING_RELEASE))
        for bit in range(7):
            if magnitude >> bit & 1:
                outputs[f"count{bit}"].append((finish - 20 * PS, begin + quad.RING_RELEASE))
    waves["v(ring_start)"] = levels(t, start_points)
    waves["v(ring_stop)"] = levels(t, stop_points)
    waves["v(xvro.slow0)"] = falls(t, slow_edges)
    waves["v(xvro.fast0)"] = falls(t, fast_edges)
    for name, spans in outputs.items():
        waves[f"v({name})"] = levels(t, spans) if spans else 0 * t
    return waves


def test_ring_table_gives_periods_and_each_signs_lead_held_to_its_count():
    # start side first by 6 ps: the rings' edges give a 0.2 ps lead, which gives the 7 counted
    # stop side first: the edges give 0.5 ps, but 8 counted needs 1 to 2 ps, so the middle is taken
    waves = digitizer_waves([(1, 6 * PS, 100 * PS, 100.2 * PS, 7, 1), (0, 6 * PS, 100 * PS, 100.5 * PS, 8, 1)])
    result = quad.ring_table(waves, 1.8, quad.Timing())
    assert result["slow_period"] / PS == pytest.approx(200, abs=0.01)
    assert result["fast_period"] / PS == pytest.approx(199, abs=0.01)
    assert result["lead"][1] / PS == pytest.approx(0.2, abs=0.01)
    assert result["lead"][0] / PS == pytest.approx(1.5, abs=0.005)


def test_ring_table_fails_on_a_wrong_sign_a_missing_done_or_a_slow_fast_ring():
    good = [(1, 6 * PS, 100 * PS, 100.2 * PS, 7, 1), (0, 6 * PS, 100 * PS, 100.5 * PS, 7, 1)]
    waves = digitizer_waves(good)
    waves["v(sign)"] = 0 * waves["time"]
    with pytest.raises(MeasureError):
        quad.ring_table(waves, 1.8, quad.Timing())
    with pytest.raises(MeasureError):
        quad.ring_table(digitizer_waves([good[0], good[1][:5] + (0,)]), 1.8, quad.Timing())
    with pytest.raises(MeasureError):
        quad.ring_table(digitizer_waves(good, fast=201 * PS), 1.8, quad.Timing())
    # done just before the outputs are read, while the count may still move
    with pytest.raises(MeasureError):
        quad.ring_table(digitizer_waves([good[0], good[1][:4] + (27, 1)]), 1.8, quad.Timing())


def test_ring_table_fails_without_enough_edges():
    waves = digitizer_waves([(1, 6 * PS, 100 * PS, 100.2 * PS, 2, 1), (0, 6 * PS, 100 * PS, 100.5 * PS, 7, 1)],
                            fast_edges_most=quad.RING_EDGES - 1)
    with pytest.raises(MeasureError):
        quad.ring_table(waves, 1.8, quad.Timing())


def test_fitted_lead_keeps_the_edges_lead_where_it_gives_the_count():
    assert quad.fitted_lead(0.4 * PS, 6 * PS, 7, 1 * PS) / PS == pytest.approx(0.4)
    assert quad.fitted_lead(-0.4 * PS, 6 * PS, 7, 1 * PS) / PS == pytest.approx(0.5)
    assert quad.fitted_lead(1.4 * PS, 6 * PS, 7, 1 * PS) / PS == pytest.approx(0.5)
    # nothing counted: any lead up to the difference's negative gives it
    assert quad.fitted_lead(-60 * PS, 6 * PS, 0, 1 * PS) / PS == pytest.approx(-60)
    assert quad.fitted_lead(-3 * PS, 6 * PS, 0, 1 * PS) / PS == pytest.approx(-6.5)
    with pytest.raises(MeasureError):
        quad.fitted_lead(0.4 * PS, 6 * PS, 127, 1 * PS)


# OFFSET NULL

def offset_votes(offset, polarity, calls):
    """Votes of a trim whose output difference is polarity * (code - 32) * 1 ps + offset, same in both chops."""
    def vote(code):
        calls.append(code)
        difference = polarity * (code - 32) * PS + offset
        return quad.trim_vote([difference, difference])
    return vote


@pytest.mark.parametrize("polarity", (1, -1))
def test_bisection_finds_the_null_whichever_way_the_trim_acts(polarity):
    calls = []
    vote = offset_votes(-9.5 * PS * polarity, polarity, calls)
    code, reached = quad.bisect_trim(vote, 0, 63, vote(0), vote(63))
    assert (code, reached) == (41, True)
    assert len(calls) <= quad.NULL_PAIRS


def test_bisection_reports_a_null_beyond_the_trim():
    calls = []
    vote = offset_votes(40 * PS, 1, calls)
    assert quad.bisect_trim(vote, 0, 63, vote(0), vote(63)) == (None, False)


def test_a_trial_code_whose_chop_states_disagree_ties():
    assert quad.trim_vote([1 * PS, -1 * PS]) == 0
    assert quad.trim_vote([1 * PS, 2 * PS]) == 2
    with pytest.raises(MeasureError):
        quad.trim_vote([])
    with pytest.raises(MeasureError):
        quad.trim_vote([float("nan"), 1 * PS])


@pytest.mark.parametrize("corner", ("tt", "ss", "ff"))
def test_part_slots_leave_arm_low_long_enough_and_hold_the_delay_slots(corner):
    timing = quad.corner_timing(corner)
    assert timing.stretch == (1.5 if corner == "ss" else 1.0)
    assert timing.release < timing.disarm < timing.slot
    assert timing.slot - timing.disarm + quad.PART_ARM >= 0.7e-9 - 1e-15
    _, stop = quad.parts_deck(1.8, timing)
    assert len(quad.DELAY_CODES) * timing.delay_slot <= stop + 1e-15
    assert stop == pytest.approx(len(quad.part_slots()) * timing.slot)


def test_the_transfer_slots_follow_the_null_slots():
    slots = quad.part_slots()
    null = quad.null_slots()
    assert len(null) == 2 * quad.NULL_PAIRS
    assert all(zero == 1 and bypass == 0 for _, _, zero, bypass in slots[:len(null)])
    assert [chop for _, chop, _, _ in slots[:4]] == [0, 1, 0, 1]
    assert all(zero == 0 for _, _, zero, _ in slots[len(null):])
    assert [(difference, chop, bypass) for difference, chop, _, bypass in slots[len(null):]] == quad.amplifier_slots()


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
    # a stop line 70 ps quicker than the start line's path, from no comparator edge of its own
    waves["v(stop)"] = step(t, 1.41e-9 + 260 * PS - 10 * PS)
    assert quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9)[1] / PS == pytest.approx(260, abs=0.05)
    assert not quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9)[2]
    # no line at all: the monitor gives no reading at this selection
    waves["v(stop)"] = 0 * t
    assert quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9) is None
    # a line with no phase edge behind it, from a stopped phase
    waves["v(stop)"] = step(t, 1.81e-9)
    waves["v(i)"] = 0 * t
    with pytest.raises(MeasureError):
        quad.QuadEdges(waves, 1.8).tap(0, 1, 1.0e-9, 2.5e-9)


@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_schedule_changes_selections_only_with_arm_low_and_reads_each_once_in_each_chop_state(corner):
    timing = quad.corner_timing(corner)
    segments, levels = quad.quad_schedule(timing)

    def level(name, time):
        value = 0
        for at, state in levels[name]:
            if at <= time:
                value = state
        return value

    for name in ("chop", "sel0", "sel1", "pol"):
        for time, _ in levels[name][1:]:
            assert level("arm", time - 1e-15) == 0 and level("arm", time + 30e-12) == 0
    rises = [time for time, state in levels["arm"] if state == 1]
    assert len(rises) == 16
    read = {(level("sel0", time) + 2 * level("sel1", time), level("pol", time), level("chop", time)) for time in rises}
    assert read == {(sel, pol, chop) for sel, pol in quad.SELECTIONS for chop in (0, 1)}
    # a code leaving 32 reaches the lanes 0.3 ns or more after it changes, later than any edge a reading takes
    changes = [time for time, codes in segments if any(code != quad.MID for code in codes.values())]
    falls = [time for time, state in levels["arm"] if state == 0 and time > 0]
    for rise, fall in zip(rises, falls):
        assert not any(rise <= change + 0.3e-9 < fall - quad.TAP_SHORTEST for change in changes)
    for (selection, chop), (begin, end) in quad.reading_windows(timing).items():
        assert end - begin >= timing.reading
    idle = quad.idle_start(timing)
    assert level("en", idle + 1e-12) == 0 and level("chop", idle + 1e-12) == 0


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
input 0 0 0 0.600000
input 0 0 1 0.700000
input 1 0 0 0.450000
input 1 0 1 0.550000
input 2 0 0 0.750000
input 2 0 1 0.850000
input 3 0 0 0.600000
input 3 0 1 0.700000
input 0 1 0 0.500000
input 0 1 1 0.600000
input 1 1 0 0.450000
input 1 1 1 0.550000
input 2 1 0 0.300000
input 2 1 1 0.400000
input 3 1 0 -0.500000
input 3 1 1 -0.400000
end of calibration
"""


def test_calibration_output_is_read_in_full():
    result = quad.parse_calibration(CALIBRATION)
    assert result["skew"] == [32, 16, 31, 32]
    assert result["duty"] == [45, 41, 44, 45]
    assert result["saturated"][7] == 1
    assert result["delay_code"] == 106
    assert result["inputs"][(3, 1, 0)] / PS == pytest.approx(-0.5)
    assert result["inputs"][(3, 1, 1)] / PS == pytest.approx(-0.4)
    assert (result["readings"], result["readings_over"]) == (1, 0)


def test_calibration_output_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("cal_fail 0\n", ""))
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("end of calibration\n", ""))
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("skew 32 16 31 32", "skew 32 16 31 64"))
    with pytest.raises(MeasureError):
        quad.parse_calibration(CALIBRATION.replace("input 2 1 1 0.400000\n", ""))
    with pytest.raises(ValueError):
        quad.parse_calibration(CALIBRATION.replace("delay_code 106", "delay_code x"))


def test_tables_file_holds_every_number_between_the_format_marks():
    numbers = quad.table_numbers(tables(), 0.3 * PS, 5)
    assert numbers[0] == quad.FORMAT and numbers[-1] == quad.FORMAT
    assert numbers[1] == pytest.approx(400)
    with pytest.raises(KeyError):
        quad.table_numbers({key: value for key, value in tables().items() if key != "lead"}, 0.3 * PS, 5)
    with pytest.raises(MeasureError):
        quad.table_numbers(tables(lead=[0.0, float("nan")]), 0.3 * PS, 5)
    # the selections' chop states follow the mid-code edges, three numbers each, and the dead codes the codes
    taps = numbers[2 + 64:2 + 64 + 48]
    assert taps[:6] == pytest.approx([1, 300, 310, 1, 300, 308])
    after = 2 + 64 + 48 + 1 + len(quad.TABLE_CODES)
    assert numbers[after:after + 4] == [-1, 64, -1, 64]
