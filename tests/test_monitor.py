import numpy as np
import pytest

from benches import monitor, pairing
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


def test_chopped_reading_sign_and_scale():
    # 74 at chop 0 and 50 at chop 1 is 12 counts of 0.5 ps
    assert monitor.chopped(74, 50, 0.5e-12) == pytest.approx(6e-12)
    assert monitor.chopped(50, 74, 0.5e-12) == pytest.approx(-6e-12)


def test_nulled_against_the_rise_to_rise_mean():
    readings = {("rr", 0): 3e-12, ("rr", 1): -1e-12, ("rf", 0): 5e-12}
    reference = {key: value for key, value in readings.items() if key[0] == "rr"}
    result = monitor.nulled(readings, reference)
    assert result[("rr", 0)] == pytest.approx(2e-12)
    assert result[("rf", 0)] == pytest.approx(4e-12)


def test_nulled_needs_a_reference():
    with pytest.raises(MeasureError):
        monitor.nulled({("rf", 0): 1e-12}, {})


def test_duty_in_each_chop_state_has_the_state_sign():
    # 6 counts short at chop 0 and 6 counts long at chop 1 both read -3 ps with a 0.5 ps LSB
    assert monitor.duty_in_state(58, 64, 0.5e-12, 0) == pytest.approx(-3e-12)
    assert monitor.duty_in_state(70, 64, 0.5e-12, 1) == pytest.approx(-3e-12)
    with pytest.raises(MeasureError):
        monitor.duty_in_state(70, 64, 0.5e-12, 2)


def test_worst_error_in_both_orders():
    assert monitor.worst_error([0.2e-12, -1.1e-12, 0.7e-12]) == pytest.approx(1.1e-12)
    assert monitor.worst_error([0.7e-12, -1.1e-12, 0.2e-12]) == pytest.approx(1.1e-12)
    with pytest.raises(MeasureError):
        monitor.worst_error([])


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
    assert monitor.count_devices(NETLIST, ["mon_tap"]) == 7
    assert monitor.count_devices(NETLIST, ["mon_tap", "other"]) == 8


def test_device_count_of_a_missing_cell_fails():
    with pytest.raises(MeasureError):
        monitor.count_devices(NETLIST, ["mon_vro"])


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


def test_saturated_needs_both_the_count_and_over():
    assert monitor.saturated({"count": 127, "over": 1}, 127)
    assert not monitor.saturated({"count": 127, "over": 0}, 127)
    assert not monitor.saturated({"count": 0, "over": 1}, 127)
