import numpy as np
import pytest

from benches import monitor, pairing
from measure.spice import count_devices
from measure.waveform import MeasureError


# SELECTIONS

def test_rise_to_rise_selection_takes_the_next_phase():
    assert monitor.selection("rr", 0) == ("i", "q", "rise")
    assert monitor.selection("rr", 3) == ("qb", "i", "rise")


def test_rise_to_fall_selection_starts_on_the_next_phase():
    # sel 0 with pol 1 is Q rise to I fall
    assert monitor.selection("rf", 0) == ("q", "i", "fall")
    assert monitor.selection("rf", 2) == ("qb", "ib", "fall")


def test_unknown_selection_fails():
    with pytest.raises(MeasureError):
        monitor.selection("rr", 4)
    with pytest.raises(MeasureError):
        monitor.selection("fr", 0)


# EDGE PAIRING

def test_pairing_takes_the_stop_edge_after_the_start_edge():
    starts = [0.0, 400e-12, 800e-12]
    stops = [-300e-12, 103e-12, 503e-12, 903e-12]
    # the start line rose 180 ps after the edge at 400 ps
    assert monitor.paired_interval(starts, stops, 580e-12) == pytest.approx((400e-12, 503e-12))


def test_pairing_sees_a_late_stop_beyond_the_next_start():
    # a stop 440 ps late lies past the next start edge and still pairs with this one
    starts = [0.0, 400e-12]
    stops = [440e-12]
    assert monitor.paired_interval(starts, stops, 150e-12) == pytest.approx((0.0, 440e-12))


def test_pairing_without_a_start_edge_fails():
    with pytest.raises(MeasureError):
        monitor.paired_interval([0.0], [100e-12], 900e-12)
    with pytest.raises(MeasureError):
        monitor.paired_interval([0.0], [-100e-12], 150e-12)


# COUNTS AND READINGS

def levels(count, vdd=1.8):
    return {f"count{bit}": vdd * ((count >> bit) & 1) for bit in range(7)}


def test_decode_known_counts():
    assert monitor.decode(levels(64), 1.8) == 64
    assert monitor.decode(levels(127), 1.8) == 127
    assert monitor.decode(levels(5), 1.8) == 5


def test_decode_refuses_a_level_between_rails():
    garbled = levels(64) | {"count3": 0.9}
    with pytest.raises(MeasureError):
        monitor.decode(garbled, 1.8)


def test_decode_refuses_a_missing_bit():
    missing = levels(64)
    del missing["count6"]
    with pytest.raises(MeasureError):
        monitor.decode(missing, 1.8)


def test_decode_refuses_a_value_that_is_not_a_number():
    with pytest.raises(MeasureError):
        monitor.decode(levels(3) | {"count0": float("nan")}, 1.8)


def test_signed_count_takes_the_sign_from_the_arbiter():
    assert monitor.signed_count(1, 12) == 12
    assert monitor.signed_count(0, 12) == -12
    assert monitor.signed_count(0, 0) == 0


def test_signed_count_refuses_a_bad_sign_or_magnitude():
    with pytest.raises(MeasureError):
        monitor.signed_count(2, 12)
    with pytest.raises(MeasureError):
        monitor.signed_count(1, 128)
    with pytest.raises(MeasureError):
        monitor.signed_count(1, -1)


def test_chopped_reading_is_half_the_difference_of_signed_counts():
    # +14 at chop 0 and -6 at chop 1 (sign 0, magnitude 6) read 10 counts; an offset of +4 cancels
    assert monitor.chopped(monitor.signed_count(1, 14), monitor.signed_count(0, 6)) == pytest.approx(10)
    assert monitor.chopped(monitor.signed_count(0, 6), monitor.signed_count(1, 14)) == pytest.approx(-10)
    # -7 at chop 0 and +11 at chop 1 read -9 counts
    assert monitor.chopped(-7, 11) == pytest.approx(-9)


def test_nulled_against_the_rise_to_rise_mean():
    readings = {("rr", 0): 3e-12, ("rr", 1): -1e-12, ("rr", 2): 2.5e-12, ("rr", 3): -0.5e-12, ("rf", 0): 5e-12}
    reference = {key: value for key, value in readings.items() if key[0] == "rr"}
    result = monitor.nulled(readings, reference)
    assert result[("rr", 0)] == pytest.approx(2e-12)
    assert result[("rr", 1)] == pytest.approx(-2e-12)
    assert result[("rf", 0)] == pytest.approx(4e-12)


def test_nulled_gives_the_same_in_either_order():
    forward = {("rr", 0): 7.0, ("rr", 1): -3.0, ("rf", 0): 1.0}
    backward = dict(reversed(list(forward.items())))
    reference = {("rr", 0): 7.0, ("rr", 1): -3.0}
    assert monitor.nulled(forward, reference) == pytest.approx(monitor.nulled(backward, dict(reversed(list(
        reference.items())))))
    assert monitor.nulled(forward, reference)[("rf", 0)] == pytest.approx(-1.0)


def test_nulled_needs_a_reference():
    with pytest.raises(MeasureError):
        monitor.nulled({("rf", 0): 1e-12}, {})
    with pytest.raises(MeasureError):
        monitor.nulled({("rf", 0): 1e-12}, {("rr", 0): float("nan")})


def test_duty_in_each_chop_state_has_the_state_sign():
    # 6 counts under the rise-to-rise mean at chop 0 and 6 over it at chop 1 both read -1.5 ps at 0.25 ps
    assert monitor.duty_in_state(-4, 2.0, 0.25e-12, 0) == pytest.approx(-1.5e-12)
    assert monitor.duty_in_state(8, 2.0, 0.25e-12, 1) == pytest.approx(-1.5e-12)
    with pytest.raises(MeasureError):
        monitor.duty_in_state(8, 2.0, 0.25e-12, 2)


def test_expected_sign_turns_with_the_chop():
    assert monitor.expected_sign(1, 0) == 1
    assert monitor.expected_sign(-1, 0) == 0
    assert monitor.expected_sign(1, 1) == 0
    assert monitor.expected_sign(-1, 1) == 1


def test_saturated_needs_the_full_count_over_and_the_sign():
    assert monitor.saturated({"magnitude": 127, "over": 1, "sign": 1}, 1)
    assert not monitor.saturated({"magnitude": 127, "over": 1, "sign": 0}, 1)
    assert not monitor.saturated({"magnitude": 127, "over": 0, "sign": 1}, 1)
    assert not monitor.saturated({"magnitude": 126, "over": 1, "sign": 1}, 1)


def test_worst_error_in_both_orders():
    assert monitor.worst_error([0.2e-12, -1.1e-12, 0.7e-12]) == pytest.approx(1.1e-12)
    assert monitor.worst_error([0.7e-12, -1.1e-12, 0.2e-12]) == pytest.approx(1.1e-12)
    with pytest.raises(MeasureError):
        monitor.worst_error([])


# OFFSET NULL

def trim_signs(offset, slope):
    """Arbiter signs of both chop states for an amplifier whose output offset at a trim code is
    offset + slope * code, with a part of 0.3 codes that turns with the chop."""
    def signs(code):
        residue = offset + slope * code
        return [int(residue + 0.3 * slope > 0), int(residue - 0.3 * slope > 0)]
    return signs


@pytest.mark.parametrize("offset, slope, null", [(-20.4, 1.0, 20.4), (41.6, -1.0, 41.6), (-50.3, 1.5, 33.5)])
@pytest.mark.parametrize("guess", [None, 0, 5, 62])
def test_search_ends_within_a_step_of_the_null(offset, slope, null, guess):
    signs = trim_signs(offset, slope)
    tried = []

    def vote(code):
        tried.append(code)
        return monitor.trim_vote(signs(code))

    low, high = vote(0), vote(63)
    code, reached = monitor.search_trim(vote, 0, 63, low, high, None if guess is None else int(null) + guess)
    assert reached
    assert abs(code - null) <= 1
    assert len(tried) <= 2 + 8


def test_search_from_a_good_guess_takes_two_codes():
    signs = trim_signs(-20.4, 1.0)
    tried = []

    def vote(code):
        tried.append(code)
        return monitor.trim_vote(signs(code))

    code, reached = monitor.search_trim(vote, 0, 63, -2, 2, 20)
    assert (code, reached) == (20, True)
    assert tried == [20, 21]


def test_search_without_a_null_in_reach_says_so():
    signs = trim_signs(10.0, 1.0)
    code, reached = monitor.search_trim(lambda c: monitor.trim_vote(signs(c)), 0, 63,
                                        monitor.trim_vote(signs(0)), monitor.trim_vote(signs(63)), 30)
    assert not reached


def test_trim_guess_crosses_zero_on_a_line():
    # +60 ps at code 0 and -66 ps at code 63 cross zero at code 30
    assert monitor.trim_guess({0: 60e-12, 63: -66e-12}) == pytest.approx(30.0)
    assert monitor.trim_guess({63: -66e-12, 0: 60e-12}) == pytest.approx(30.0)
    with pytest.raises(MeasureError):
        monitor.trim_guess({0: 5e-12, 63: 5e-12})


def test_trim_vote_counts_signs_and_refuses_others():
    assert monitor.trim_vote([1, 0]) == 0
    assert monitor.trim_vote([1, 1]) == 2
    assert monitor.trim_vote([0, 0]) == -2
    with pytest.raises(MeasureError):
        monitor.trim_vote([1, 2])
    with pytest.raises(MeasureError):
        monitor.trim_vote([])


# DELAY CODES

def test_centre_code_from_two_probes():
    # 0.75 ps a code: +20 ps at code 8 and -16 ps at code 56 cross zero near code 34.7
    probes = {(0, 8): 20e-12, (0, 56): -16e-12, (1, 8): -25e-12, (1, 56): -61e-12}
    coarse, code, step = monitor.centre_code(probes)
    assert (coarse, code) == (0, 35)
    assert step == pytest.approx(0.75e-12)


def test_centre_code_takes_the_coarse_bit_when_needed():
    probes = {(0, 8): 70e-12, (0, 56): 34e-12, (1, 8): 25e-12, (1, 56): -11e-12}
    assert monitor.centre_code(probes)[:2] == (1, 41)


def test_centre_code_refuses_a_delay_that_falls_with_its_code():
    with pytest.raises(MeasureError):
        monitor.centre_code({(0, 8): -20e-12, (0, 56): 16e-12, (1, 8): 0.0, (1, 56): 1e-12})


def test_gain_codes_span_the_step_about_the_centre():
    # 24 ps at 0.75 ps a code is 32 codes, 16 either side of 35
    assert monitor.gain_codes(35, 0.75e-12) == (19, 51)
    # near the bottom of the range both move up together
    assert monitor.gain_codes(5, 0.75e-12) == (0, 32)
    with pytest.raises(MeasureError):
        monitor.gain_codes(35, 0.1e-12)


# WAVEFORMS

def test_ring_period_of_a_known_ring():
    times = np.linspace(0.0, 3e-9, 3001)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * times / 250e-12)
    assert monitor.ring_period(times, values, 0.9) == pytest.approx(250e-12, rel=1e-3)


def test_ring_period_needs_enough_edges():
    times = np.linspace(0.0, 0.6e-9, 601)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * times / 250e-12)
    with pytest.raises(MeasureError):
        monitor.ring_period(times, values, 0.9)


def test_settled_sees_a_late_edge():
    times = np.linspace(0.0, 1e-9, 1001)
    values = np.where(times > 0.8e-9, 1.8, 0.0)
    assert monitor.settled(times, values, 0.9, 0.85e-9)
    assert not monitor.settled(times, values, 0.9, 0.7e-9)


class Corner:
    vdd = 1.8

    def note(self, text):
        pass


def edge(times, at, vdd=1.8, rising=True):
    level = np.clip((times - at) / 20e-12 + 0.5, 0.0, 1.0) * vdd
    return level if rising else vdd - level


def phase(times, number, skew=0.0, duty=0.0, vdd=1.8):
    start = monitor.PHASE_START + number * monitor.PERIOD / 4 + skew
    within = np.mod(times - start, monitor.PERIOD)
    return np.where(within < monitor.PERIOD / 2 + duty, vdd, 0.0)


def conversion_waves(sign=1, count=12, over=0, done=1, stop_gap=102e-12, q_skew=2e-12):
    times = np.arange(0.0, 12e-9, 1e-12)
    waves = {"time": times}
    for number, name in enumerate(monitor.PHASES):
        waves[f"v({name})"] = phase(times, number, q_skew if name == "q" else 0.0)
    # I rises at 1.3 ns and Q at 1.402 ns; the lines follow each by 50 ps
    lines = {"start": 1.35e-9, "stop": 1.35e-9 + stop_gap, "start_late": 1.6e-9, "stop_late": 1.603e-9,
             "amp_start": 2.1e-9, "amp_stop": 2.115e-9}
    for name, at in lines.items():
        waves[f"v({name})"] = edge(times, at)
    waves["v(sign)"] = edge(times, 2.12e-9) if sign else np.zeros_like(times)
    for bit in range(7):
        waves[f"v(count{bit})"] = edge(times, 3e-9) if (count >> bit) & 1 else np.zeros_like(times)
    waves["v(done)"] = edge(times, 5e-9) if done else np.zeros_like(times)
    waves["v(over)"] = edge(times, 5e-9) if over else np.zeros_like(times)
    for probe, period in zip(monitor.RING_PROBES, (250e-12, 248e-12)):
        waves[probe] = np.where(np.mod(times, period) < period / 2, 1.8, 0.0)
    return waves


def test_conversion_reads_sign_magnitude_and_interval():
    bench = monitor.Bench(Corner())
    case = monitor.Case("rr0_c0")
    result = bench.conversion(conversion_waves(sign=0, count=12), case)
    assert (result["sign"], result["magnitude"], result["signed"]) == (0, 12, -12)
    assert result["interval"] == pytest.approx(102e-12, abs=0.1e-12)
    assert result["amp_in"] == pytest.approx(3e-12, abs=0.1e-12)
    assert result["latency"] == pytest.approx(0.512e-9, abs=1e-12)
    assert result["conversion"] == pytest.approx(2.9e-9, abs=1e-12)


def test_conversion_without_done_or_over_fails():
    bench = monitor.Bench(Corner())
    with pytest.raises(MeasureError):
        bench.conversion(conversion_waves(done=0), monitor.Case("rr0_c0"))


def test_conversion_with_a_garbled_bit_fails():
    bench = monitor.Bench(Corner())
    waves = conversion_waves()
    waves["v(count2)"] = np.full_like(waves["time"], 0.8)
    with pytest.raises(MeasureError):
        bench.conversion(waves, monitor.Case("rr0_c0"))


def test_conversion_with_a_missing_line_fails():
    bench = monitor.Bench(Corner())
    waves = conversion_waves()
    waves["v(stop)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        bench.conversion(waves, monitor.Case("rr0_c0"))
    del waves["v(sign)"]
    with pytest.raises(KeyError):
        bench.conversion(waves, monitor.Case("rr0_c0"))


def test_conversion_with_a_stop_from_the_next_period_fails():
    bench = monitor.Bench(Corner())
    with pytest.raises(MeasureError):
        bench.conversion(conversion_waves(stop_gap=502e-12), monitor.Case("rr0_c0"))


# SUPPLY CURRENT

def test_mean_current_of_a_known_draw():
    # 3 uA drawn (negative into the source) after a 1 mA start-up spike
    times = np.linspace(0.0, 2e-9, 201)
    current = np.where(times < 0.4e-9, -1e-3, -3e-6)
    assert monitor.mean_current({"time": times, "i(v_vdd)": current}, 0.5e-9) == pytest.approx(3e-6)


def test_mean_current_keeps_the_sign_of_a_source():
    times = np.linspace(0.0, 2e-9, 201)
    current = 2e-6 * times / 2e-9
    assert monitor.mean_current({"time": times, "i(v_vdd)": current}, 0.995e-9) == pytest.approx(-1.5e-6)


def test_mean_current_without_samples_fails():
    times = np.linspace(0.0, 0.4e-9, 41)
    with pytest.raises(MeasureError):
        monitor.mean_current({"time": times, "i(v_vdd)": np.zeros_like(times)}, 0.5e-9)


# DEVICE COUNT

NETLIST = """
.subckt mon_tap a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=2
xff1 a b vdd vss mon_tap_dff
xff2 a b vdd vss mon_tap_dff
cw a vss 2f
.ends mon_tap
.subckt mon_tap_dff d q vdd vss
xm1 q d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 q d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends mon_tap_dff
.subckt other a
xm1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def test_device_count_follows_subcircuits():
    # two devices, a capacitor and two flip-flops of two devices
    assert count_devices(NETLIST, ["mon_tap"]) == 7
    assert count_devices(NETLIST, ["mon_tap", "other"]) == 8


def test_device_count_of_a_missing_cell_fails():
    with pytest.raises(MeasureError):
        count_devices(NETLIST, ["mon_vro"])


# PAIRING CHECK

def test_pairing_check_accepts_the_intended_edges():
    starts = [k * 400e-12 for k in range(5)]
    stops = [100e-12 + k * 400e-12 for k in range(5)]
    # start line 150 ps after the start edge at 400 ps, stop line 150 ps after the stop edge at 500 ps
    assert pairing.paired_right(starts, stops, 550e-12, 650e-12)


def test_pairing_check_refuses_a_stop_from_the_next_period():
    starts = [k * 400e-12 for k in range(5)]
    stops = [100e-12 + k * 400e-12 for k in range(5)]
    assert not pairing.paired_right(starts, stops, 550e-12, 1050e-12)


def test_pairing_check_refuses_a_stop_before_its_start():
    starts = [k * 400e-12 for k in range(5)]
    stops = [100e-12 + k * 400e-12 for k in range(5)]
    assert not pairing.paired_right(starts, stops, 550e-12, 250e-12)


def test_pairing_check_refuses_a_missing_line():
    starts = [k * 400e-12 for k in range(5)]
    stops = [100e-12 + k * 400e-12 for k in range(5)]
    assert not pairing.paired_right(starts, stops, None, 650e-12)


def test_high_time_of_a_known_lane():
    bench = monitor.Bench(Corner())
    times = np.arange(0.0, 2e-9, 1e-12)
    waves = {"time": times, "v(q)": phase(times, 1, 0.0, -6e-12)}
    assert bench.high_time(waves, "q") == pytest.approx(194e-12, abs=1.5e-12)
    with pytest.raises(MeasureError):
        bench.high_time({"time": times[:300], "v(q)": waves["v(q)"][:300]}, "q")
