import numpy as np
import pytest

from benches import monitor_amplifier as amp
from measure.waveform import MeasureError

PS = 1e-12


def steps_wave(edges, slots, vdd=1.8):
    """A waveform that rises at each of the given times and falls 1 ns later."""
    time = np.arange(0, slots * amp.SLOW.slot, 1e-12)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + 1e-9)] = vdd
    return time, wave


# EDGES

def test_slot_edges_takes_one_edge_a_slot_in_order():
    edges = [0.7e-9, amp.SLOW.slot + 0.9e-9, 2 * amp.SLOW.slot + 0.5e-9]
    time, wave = steps_wave(edges, 3)
    found = amp.slot_edges(time, wave, 0.9, 3, "out1")
    assert found == pytest.approx(edges, abs=1.5e-12)


def test_slot_without_an_edge_fails():
    time, wave = steps_wave([0.7e-9, 2 * amp.SLOW.slot + 0.5e-9], 3)
    with pytest.raises(MeasureError, match="slot 1"):
        amp.slot_edges(time, wave, 0.9, 3, "out1")


def test_slot_with_two_edges_fails():
    time, wave = steps_wave([0.2e-9, 1.5e-9], 1)
    with pytest.raises(MeasureError):
        amp.slot_edges(time, wave, 0.9, 1, "out2")


def test_missing_vector_fails():
    time, wave = steps_wave([0.7e-9], 1)
    with pytest.raises(MeasureError, match="v\\(out2\\)"):
        amp.pin_edges({"time": time, "v(start)": wave, "v(stop)": wave, "v(late_start)": wave,
                       "v(late_stop)": wave, "v(out1)": wave}, 1, 1.8)


# DELAY

def delays(step=0.9 * PS, zero=45 * PS, coarse=52 * PS, codes=amp.DELAY_CODES):
    """Pin times for a delay of zero + fine code x step (+ coarse) on the start path."""
    start_in = np.zeros(len(codes))
    stop_in = np.full(len(codes), 100 * PS)
    stop_out = stop_in + 200 * PS
    start_out = np.array([200 * PS + zero + (code & 63) * step + (coarse if code & 64 else 0) for code in codes])
    return codes, start_in, stop_in, start_out, stop_out


def test_delay_step_range_and_cover():
    figures = amp.delay_figures(*delays())
    assert figures["dly_zero_ps"] == pytest.approx(45)
    assert figures["dly_step_ps"] == pytest.approx(0.9)
    assert figures["dly_range_ps"] == pytest.approx(63 * 0.9 + 52)
    assert figures["dly_covers"] == 1.0


def test_delay_that_starts_too_late_does_not_cover():
    assert amp.delay_figures(*delays(zero=85 * PS))["dly_covers"] == 0.0


def test_delay_that_ends_too_early_does_not_cover():
    assert amp.delay_figures(*delays(step=0.5 * PS, coarse=30 * PS))["dly_covers"] == 0.0


def test_delay_that_falls_with_its_code_fails():
    with pytest.raises(MeasureError):
        amp.delay_figures(*delays(step=-0.9 * PS))


def test_coarse_bit_beyond_the_fine_range_fails():
    with pytest.raises(MeasureError, match="gap"):
        amp.delay_figures(*delays(coarse=70 * PS))


def test_delay_without_code_127_fails():
    with pytest.raises(MeasureError, match="127"):
        amp.delay_figures(*delays(codes=(0, 1, 31, 32, 63, 64)))


def test_slot_delays_and_pairs_keep_their_signs():
    edges = {"start": np.array([0.0, 0.0]), "stop": np.array([100, 100]) * PS,
             "late_start": np.array([150, 160]) * PS, "late_stop": np.array([240, 230]) * PS,
             "out1": np.array([700, 650]) * PS, "out2": np.array([690, 665]) * PS}
    assert amp.slot_delays(edges, slice(0, 2)) == pytest.approx([10 * PS, 30 * PS])
    assert amp.pair_differences(edges, 0) == pytest.approx([-10 * PS, 15 * PS])


# TRANSFER AND GAIN

def test_transfer_flips_the_input_sign_with_chop():
    inputs, outputs = amp.transfer([0.0, 0.0], [10 * PS, 10 * PS], [0.0, 0.0], [50 * PS, -50 * PS], [0, 1])
    assert inputs == pytest.approx([10 * PS, -10 * PS])
    assert outputs == pytest.approx([50 * PS, -50 * PS])


def test_gain_of_a_straight_line_in_any_order():
    inputs = np.array([25, -25, 5, -5, 15, -15]) * PS
    gain, linearity = amp.gain_figures(inputs, 5 * inputs + 3 * PS)
    assert gain == pytest.approx(5)
    assert linearity == pytest.approx(0, abs=1e-9)


def test_linearity_is_the_worst_segment_either_side():
    inputs = np.array([-25, -15, -5, 5, 15, 25]) * PS
    for sign in (1, -1):
        outputs = 5 * inputs
        outputs[0 if sign > 0 else -1] -= sign * 15 * PS   # one end segment 1.5 steeper
        gain, linearity = amp.gain_figures(inputs, outputs)
        assert gain == pytest.approx(5.3)
        assert linearity == pytest.approx(6.5 / 5.3 - 1)


def test_gain_needs_three_points_and_a_positive_slope():
    with pytest.raises(MeasureError):
        amp.gain_figures([0.0, 10 * PS], [0.0, 50 * PS])
    with pytest.raises(MeasureError):
        amp.gain_figures(np.array([-10, 0, 10]) * PS, np.array([50, 0, -50]) * PS)


def test_chord_and_its_missing_input():
    assert amp.chord([-25 * PS, 25 * PS], [-26 * PS, 24 * PS]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        amp.chord([5 * PS, 5 * PS], [0.0, 1 * PS])


def test_latency_takes_the_later_edges_either_way():
    assert amp.latency([0.0], [20 * PS], [600 * PS], [700 * PS]) == pytest.approx(680 * PS)
    assert amp.latency([20 * PS], [0.0], [700 * PS], [600 * PS]) == pytest.approx(680 * PS)
    assert amp.latency([0.0, 0.0], [0.0, 0.0], [500 * PS, 800 * PS], [0.0, 0.0]) == pytest.approx(800 * PS)


# OFFSET NULL

def sar(difference):
    """The logic's successive approximation from the top bit, for comparison."""
    code = 0
    for bit in reversed(range(amp.TRIM_BITS)):
        if difference(code | 1 << bit) <= 0:
            code |= 1 << bit
    return code


@pytest.mark.parametrize("zero_at", [37.3, 0.4, 12.7, 62.9])
@pytest.mark.parametrize("miss", [-3, 0, 1, 4])
def test_bracket_search_reaches_the_sar_code_from_any_guess(zero_at, miss):
    difference = lambda trial: (trial - zero_at) * 3 * PS  # noqa: E731
    guess = min(max(int(zero_at) + miss, 0), 63)
    code, values = amp.bracket_search(difference, guess)
    assert code == int(zero_at) == sar(difference)
    assert code in values and (code + 1 in values or code == 63)


def test_bracket_search_saturates_at_the_ends():
    assert amp.bracket_search(lambda trial: 5 * PS, 3)[0] == 0 == sar(lambda trial: 5 * PS)
    assert amp.bracket_search(lambda trial: -5 * PS, 60)[0] == 63 == sar(lambda trial: -5 * PS)


def test_bracket_search_gives_up_after_its_limit():
    with pytest.raises(MeasureError, match="trials"):
        amp.bracket_search(lambda trial: (trial - 60.5) * PS, 0, limit=8)


def test_trim_guess_takes_the_slope_on_the_offset_side():
    # 0.5 ps a code below 32, 1 ps a code above; the zero at 28 below, at 35 above
    assert amp.trim_guess(2 * PS, -14 * PS, 33 * PS) == 28
    assert amp.trim_guess(-3 * PS, -19 * PS, 28 * PS) == 35
    assert amp.trim_guess(200 * PS, 100 * PS, 300 * PS) == 0
    with pytest.raises(MeasureError):
        amp.trim_guess(2 * PS, 10 * PS, 33 * PS)


def test_centre_code_uses_the_coarse_bit_where_needed():
    # 0.9 ps a code; code 31 at 77.9 ps puts code 55 at 99.5 ps and code 56 at 100.4 ps
    delays = {31: 77.9 * PS, 32: 78.8 * PS, 64: 102 * PS, 127: 158.7 * PS}
    assert amp.estimated_delay(delays, 0) == pytest.approx(50 * PS)
    assert amp.estimated_delay(delays, 100) == pytest.approx(102 * PS + 36 * 0.9 * PS)
    assert amp.centre_code(delays) == 56
    # too short a fine range: the coarse bit and 20 fine codes reach 100 ps
    delays = {31: 63.56 * PS, 32: 64.32 * PS, 64: 84.8 * PS, 127: 132.68 * PS}
    assert amp.centre_code(delays) == 64 + 20


def test_controls_change_after_arm_falls_in_the_slot_before():
    for timing in amp.TIMING.values():
        change = amp.control_time(3, timing)
        assert 2 * timing.slot + timing.arm_fall + amp.EDGE < change < 3 * timing.slot + timing.arm_rise
        assert timing.line_edge >= timing.arm_rise and timing.arm_fall > timing.line_fall


def test_level_alters_set_each_bit():
    lines = amp.level_alters(1.8, chop=1, code=5, trim=34)
    assert "alter v_chop dc = 1.8" in lines
    assert [line for line in lines if "v_code" in line][:3] == ["alter v_code0 dc = 1.8", "alter v_code1 dc = 0",
                                                              "alter v_code2 dc = 1.8"]
    assert "alter v_trim1 dc = 1.8" in lines and "alter v_trim5 dc = 1.8" in lines and "alter v_trim0 dc = 0" in lines


def test_offset_reach_takes_the_side_that_nulls_it():
    # output differences at codes 32, 0 and 63 with a gain of 5: the trim moves 20 ps down and 25 up
    offset, down, up, ratio = amp.offset_figures(40 * PS, -60 * PS, 165 * PS, 5)
    assert (offset, down, up) == pytest.approx((8 * PS, 20 * PS, 25 * PS))
    assert ratio == pytest.approx(0.4)
    offset, _, _, ratio = amp.offset_figures(-40 * PS, -140 * PS, 85 * PS, 5)
    assert ratio == pytest.approx(-8 / 25)


def test_trim_that_moves_the_wrong_way_fails():
    with pytest.raises(MeasureError):
        amp.offset_figures(0.0, 50 * PS, -50 * PS, 5)


# SOURCES

def test_final_sources_retime_the_stop_line_and_raise_bypass():
    lines = amp.final_sources(1.8, [100 * PS, 75 * PS], 1)
    stop = lines[0].split("= [")[1].split("]")[0].split()
    rises = [float(stop[k]) for k in range(2, len(stop), 8)]
    assert rises == pytest.approx([amp.SLOW.line_edge + 100 * PS, amp.SLOW.slot + amp.SLOW.line_edge + 75 * PS])
    bypass = lines[3].split("= [")[1].split("]")[0].split()
    assert amp.SLOW.arm_fall < float(bypass[-2]) < amp.SLOW.slot + amp.SLOW.arm_rise and float(bypass[-1]) == 1.8
    assert lines[3].startswith("alter @v_bypass[pwl]")


# IDLE CURRENT

def test_idle_current_reads_each_operating_point():
    text = "Doing analysis\ni(v_dut) = -2.50000e-09\nmore\ni(v_dut) = 3.0e-10\n"
    assert amp.idle_current(text) == pytest.approx([2.5e-9, -3.0e-10])


def test_missing_or_garbled_idle_current_fails():
    with pytest.raises(MeasureError):
        amp.idle_current("i(v_dut) = -2.5e-09\n")
    with pytest.raises(MeasureError):
        amp.idle_current("i(v_dut) = nan?\ni(v_dut) = 1e-9\n")
    with pytest.raises(MeasureError):
        amp.idle_current("i(v_dut) = nan\ni(v_dut) = 1e-9\n")
