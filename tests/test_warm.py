import numpy as np
import pytest

from benches import warm
from measure.waveform import MeasureError

LEVELS = [0.45, 0.90, 1.30]
WINDOW = (0.40, 1.35)


def line(offset=0.0, gain=100e6):
    # 5.0 GHz at 0.9 V, plus offset
    return [5.0e9 + offset + gain * (level - 0.9) for level in LEVELS]


def curves(room=0.0, hot=0.0):
    return {warm.COLD: (LEVELS, line()), warm.ROOM: (LEVELS, line(room)), warm.HOT: (LEVELS, line(hot))}


# LOCK LEVEL

def test_lock_level_of_a_line():
    assert warm.lock_level(LEVELS, line(), 5.01e9) == pytest.approx(1.0)


def test_lock_level_of_a_bowed_curve():
    frequencies = [5.0e9 + 100e6 * (v - 0.9) - 40e6 * (v - 0.9) ** 2 for v in LEVELS]
    expected = 0.9 + (100 - np.sqrt(100 ** 2 - 4 * 40 * 20)) / (2 * 40)
    assert warm.lock_level(LEVELS, frequencies, 5.02e9) == pytest.approx(expected)


def test_lock_level_of_a_falling_curve():
    assert warm.lock_level(LEVELS, line(gain=-100e6), 5.01e9) == pytest.approx(0.8)


def test_lock_level_of_a_folded_curve_fails():
    with pytest.raises(MeasureError):
        warm.lock_level(LEVELS, [5.00e9, 5.05e9, 5.01e9], 5.02e9)


def test_lock_level_out_of_reach_fails():
    frequencies = [5.0e9 + 100e6 * (v - 0.9) - 200e6 * (v - 0.9) ** 2 for v in LEVELS]
    with pytest.raises(MeasureError):
        warm.lock_level(LEVELS, frequencies, 5.5e9)


@pytest.mark.parametrize("frequencies", [[5.0e9, np.nan, 5.1e9], [5.0e9, 5.1e9], []])
def test_lock_level_of_garbled_readings_fails(frequencies):
    with pytest.raises(MeasureError):
        warm.lock_level(LEVELS, frequencies, 5.0e9)


# MARGIN

def test_margin_of_a_band_that_does_not_drift():
    # 60 MHz either side: cold locks at 0.6 and 1.2 V, 0.15 V from the top of the window
    margin, locks = warm.margin_of(curves(), 0.9, WINDOW, 60e6, 60e6)
    assert margin == pytest.approx(0.15)
    assert locks[warm.COLD] == pytest.approx([1.2, 0.6])


def test_margin_sees_a_rising_band_push_the_lock_down():
    # +15 MHz hot at a fixed vctrl: the lower end moves to 0.45 V
    margin, locks = warm.margin_of(curves(hot=15e6), 0.9, WINDOW, 60e6, 60e6)
    assert locks[warm.HOT] == pytest.approx([1.05, 0.45])
    assert margin == pytest.approx(0.05)


def test_margin_sees_a_falling_band_push_the_lock_up():
    margin, _ = warm.margin_of(curves(hot=-10e6), 0.9, WINDOW, 60e6, 60e6)
    assert margin == pytest.approx(0.05)


@pytest.mark.parametrize("room, hot", [(12e6, 4e6), (4e6, 12e6)])
def test_margin_takes_the_worst_temperature_in_either_order(room, hot):
    margin, _ = warm.margin_of(curves(room, hot), 0.9, WINDOW, 60e6, 60e6)
    assert margin == pytest.approx(0.08)


@pytest.mark.parametrize("up, down, expected", [(80e6, 40e6, 0.05), (40e6, 80e6, 0.10)])
def test_margin_takes_each_side_its_own_spacing(up, down, expected):
    margin, _ = warm.margin_of(curves(), 0.9, WINDOW, up, down)
    assert margin == pytest.approx(expected)


def test_margin_widens_by_the_count():
    margin, _ = warm.margin_of(curves(), 0.9, WINDOW, 60e6, 60e6, extra=10e6)
    assert margin == pytest.approx(0.05)


def test_margin_outside_the_window_is_negative():
    margin, _ = warm.margin_of(curves(hot=30e6), 0.9, WINDOW, 60e6, 60e6)
    assert margin == pytest.approx(-0.1)


def test_margin_without_a_cold_curve_fails():
    readings = curves()
    del readings[warm.COLD]
    with pytest.raises(MeasureError):
        warm.margin_of(readings, 0.9, WINDOW, 60e6, 60e6)


def test_margin_with_a_negative_spacing_fails():
    with pytest.raises(MeasureError):
        warm.margin_of(curves(), 0.9, WINDOW, -60e6, 60e6)


# SEARCH WINDOWS

SEARCH = """module band_search #(
  parameter int SETTLE = 8                // logic cycles after each band change
) (
  input logic clk
);
  localparam int COARSE_WINDOW = 256;     // bits 3 to 1
  localparam int FINE_WINDOW   = 1024;    // bit 0 and the neighbour
endmodule
"""


def test_search_windows_of_the_rtl():
    assert warm.search_windows() == warm.Windows(coarse=256, fine=1024, settle=16)


def test_search_windows_read_from_a_file(tmp_path):
    path = tmp_path / "band_search.sv"
    path.write_text(SEARCH.replace("1024", "2048").replace("= 8", "= 5"))
    assert warm.search_windows(path) == warm.Windows(coarse=256, fine=2048, settle=10)


@pytest.mark.parametrize("old, new", [
    ("localparam int FINE_WINDOW   = 1024;", ""),
    ("FINE_WINDOW   = 1024", "FINE_WINDOW   = 4 * 256"),
    ("parameter int SETTLE = 8", "parameter SETTLE = 8"),
    ("COARSE_WINDOW = 256", "COARSE_WINDOW = 0"),
    ("endmodule", "  localparam int FINE_WINDOW = 512;\nendmodule"),
])
def test_search_windows_missing_or_garbled_fail(tmp_path, old, new):
    path = tmp_path / "band_search.sv"
    path.write_text(SEARCH.replace(old, new))
    with pytest.raises(MeasureError):
        warm.search_windows(path)


def test_search_windows_without_the_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        warm.search_windows(tmp_path / "band_search.sv")


# COUNT ERROR

def test_count_error_of_the_rtl_windows():
    # two 1024-cycle windows and 16 cycles of settle counted as one: 2.70 MHz, where one 256-cycle count was 19.5
    error = warm.count_error(60e6, warm.search_windows())
    assert error == pytest.approx((5.0e9 + 16 * 30e6) / 2032)
    assert error == pytest.approx(2.697e6, rel=1e-3)


def test_count_error_without_settle_is_half_a_fine_count():
    assert warm.count_error(60e6, warm.Windows(256, 1024, 0)) == pytest.approx(5.0e9 / 2048)


def test_count_error_grows_with_the_settle_and_the_spacing():
    windows = warm.Windows(256, 1024, 16)
    assert warm.count_error(60e6, windows) > warm.count_error(60e6, windows._replace(settle=0))
    assert warm.count_error(66e6, windows) > warm.count_error(52e6, windows)


def test_count_error_of_a_short_first_window():
    # a 128-cycle trial can be misjudged 39.1 MHz from 5.0 GHz, 13.1 MHz beyond half a 52 MHz spacing
    assert warm.count_error(52e6, warm.Windows(128, 1024, 16)) == pytest.approx(5.0e9 / 128 - 26e6)


def test_count_error_of_a_negative_spacing_fails():
    with pytest.raises(MeasureError):
        warm.count_error(-60e6, warm.Windows(256, 1024, 16))


def test_margin_with_the_rtl_count_error():
    # 60 MHz either side at 100 MHz/V: 0.15 V less 27 mV for the count, where a 256-cycle count took 195 mV
    error = warm.count_error(60e6, warm.search_windows())
    margin, _ = warm.margin_of(curves(), 0.9, WINDOW, 60e6, 60e6, extra=error)
    assert margin == pytest.approx(0.15 - error / 100e6)
    assert margin == pytest.approx(0.123, abs=1e-3)
