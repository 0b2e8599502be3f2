import numpy as np
import pytest

from benches import monitor_front as front
from measure.spice import SimulationError
from measure.waveform import MeasureError


# SELECTIONS

def test_rise_to_rise_roles():
    assert front.roles(0, 0) == ("i", "q", "rise")
    assert front.roles(3, 0) == ("qb", "i", "rise")


def test_rise_to_fall_keeps_the_start_on_a_rising_edge():
    # sel 0 with pol 1 is Q rise to I fall
    assert front.roles(0, 1) == ("q", "i", "fall")
    assert front.roles(2, 1) == ("qb", "ib", "fall")


def test_unknown_selection_fails():
    with pytest.raises(MeasureError):
        front.roles(4, 0)
    with pytest.raises(MeasureError):
        front.roles(0, 2)


def test_schedule_covers_every_selection_and_steps_the_start_phase():
    order = front.configs()
    assert len(set(order)) == 16
    for number, (sel, pol, chop) in enumerate(order):
        assert front.roles(sel, pol)[0] == front.PHASES[number % 4]


# PAIRING OF EDGES AND OUTPUTS

def test_settled_delay_takes_the_output_inside_the_range():
    edges = np.arange(10) * 400e-12
    outputs = edges + 300e-12
    assert front.settled_delay(edges, outputs, (0.0, 2e-9)) == pytest.approx(300e-12)


def test_settled_delay_without_an_output_fails():
    edges = np.arange(10) * 400e-12
    with pytest.raises(MeasureError):
        front.settled_delay(edges, [], (0.0, 2e-9))
    with pytest.raises(MeasureError):
        front.settled_delay(edges, edges + 300e-12, (5e-9, 6e-9))


def test_paired_delay_skips_an_output_far_from_the_expected_delay():
    # a selection change put an extra output 140 ps after the edge
    outputs = [1.14e-9, 1.31e-9]
    assert front.paired_delay(1.0e-9, outputs, 300e-12) == pytest.approx(310e-12)


def test_paired_delay_without_a_match_fails():
    with pytest.raises(MeasureError):
        front.paired_delay(1.0e-9, [1.6e-9], 300e-12)
    with pytest.raises(MeasureError):
        front.paired_delay(1.0e-9, [1.25e-9, 1.35e-9], 300e-12)


def test_one_edge_in_a_window():
    assert front.edge_in([0.1e-9, 0.5e-9], 0.4e-9, 0.6e-9) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        front.edge_in([0.1e-9, 0.5e-9], 0.0, 0.6e-9)


# FIGURES

def test_worst_from_mean_in_both_orders():
    assert front.worst_from_mean([1.0, 2.0, 3.0, 6.0]) == pytest.approx(3.0)
    assert front.worst_from_mean([6.0, 3.0, 2.0, 1.0]) == pytest.approx(3.0)
    assert front.worst_from_mean([-6.0, 1.0, 2.0, 3.0]) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        front.worst_from_mean([])
    with pytest.raises(MeasureError):
        front.worst_from_mean([1.0, np.nan])


def table(value):
    return {phase: [value, value] for phase in front.PHASES}


def test_a_late_phase_reads_against_the_mean_of_four():
    start = table(300e-12)
    start["q"] = [300.4e-12, 300.4e-12]
    rows = front.table_rows(start, table(300e-12), table(300e-12))
    assert rows["phase_specific_ps"] == pytest.approx(0.3)
    assert rows["rise_fall_common_ps"] == pytest.approx(0.0, abs=1e-9)


def test_a_late_phase_in_one_chop_state_halves_in_the_average():
    stop = table(300e-12)
    stop["ib"] = [300.8e-12, 300.0e-12]
    rows = front.table_rows(table(300e-12), stop, table(300e-12))
    assert rows["phase_specific_ps"] == pytest.approx(0.3)
    assert rows["phase_specific_chop_ps"] == pytest.approx(0.6)


def test_rise_against_fall_common_and_spread():
    fall = table(310e-12)
    fall["qb"] = [312e-12, 312e-12]
    rows = front.table_rows(table(300e-12), table(300e-12), fall)
    # differences -10, -10, -10, -12: mean -10.5
    assert rows["rise_fall_common_ps"] == pytest.approx(10.5)
    assert rows["rise_fall_spread_ps"] == pytest.approx(1.5)


def test_a_table_without_a_chop_state_fails():
    broken = table(300e-12)
    broken["i"] = [300e-12]
    with pytest.raises(MeasureError):
        front.table_rows(broken, table(300e-12), table(300e-12))
    missing = table(300e-12)
    del missing["qb"]
    with pytest.raises(MeasureError):
        front.table_rows(table(300e-12), missing, table(300e-12))


def square(t, number, rise, fall, vdd=1.8):
    """A lane with 20 ps ramps, rising `rise` after its sine's zero crossing and falling `fall` after its
    falling one."""
    phase = (t - number * front.PERIOD / 4) % front.PERIOD
    up = np.clip((phase - rise) / 20e-12 + 0.5, 0, 1)
    down = np.clip((phase - front.PERIOD / 2 - fall) / 20e-12 + 0.5, 0, 1)
    return vdd * (up - down)


def test_lane_delays_of_a_known_lane():
    t = np.arange(0, 4e-9, 1e-12)
    lane = square(t, 2, 40e-12, 60e-12)
    rise, fall = front.lane_delays(t, lane, 2, 1e-9, 3e-9, 1.8)
    assert rise == pytest.approx(40e-12, abs=0.1e-12)
    assert fall == pytest.approx(60e-12, abs=0.1e-12)


def test_rise_time_of_a_known_lane():
    t = np.arange(0, 4e-9, 1e-12)
    lane = square(t, 0, 40e-12, 60e-12)
    # 20 ps from 0 to vdd, so 12 ps from 20 to 80 %
    assert front.rise_time(t, lane, 1e-9, 3e-9, 1.8) == pytest.approx(12e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        front.rise_time(t, np.zeros_like(t), 1e-9, 3e-9, 1.8)


def test_lane_delays_without_an_edge_fail():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        front.lane_delays(t, np.zeros_like(t), 0, 1e-9, 3e-9, 1.8)


def test_a_short_transient_fails():
    t = np.arange(0, 2e-9, 1e-12)
    waves = {"time": t}
    with pytest.raises(SimulationError):
        front.extract(waves, 1.8)


def test_deck_names_every_port_in_order():
    text = front.deck(1.8)
    assert "xtap i q ib qb en arm sel0 sel1 pol chop start stop vdd 0 mon_tap" in text
    assert text.count("vdrv 0 front_lane") == 4
