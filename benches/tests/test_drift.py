# Drift bench helpers

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import drift  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases")
VMID = 0.6


def row(lock_v, drifted_mhz, step_c, band=8, slope=300e6, corner_hz=7.744e9):
    return {"band": band, "reference_hz": corner_hz / 32, "lock_v": lock_v, "corner_hz": corner_hz,
            "drifted_hz": corner_hz + drifted_mhz * 1e6, "slope": slope, "step_c": step_c}


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Temperatures

def test_temperatures_at_typical_both_ways():
    assert drift.other_temperatures(25) == [75, -25]


def test_temperatures_at_the_ends_one_way():
    assert drift.other_temperatures(125) == [75]
    assert drift.other_temperatures(-40) == [10]


def test_temperature_outside_the_range_fails():
    with pytest.raises(ValueError):
        drift.other_temperatures(150)


def test_references_cover_240_to_250_mhz():
    found = drift.references()
    assert found[0] == 240e6 and found[-1] == 250e6 and len(found) == 41


# Probe output

def test_points_read_in_order():
    assert drift.parse_points(read_case("drift_points.txt"), 3) == [7.691e9, 7.68481e9, 7.70025e9]


def test_missing_point_fails():
    with pytest.raises(RuntimeError, match="no frequency"):
        drift.parse_points(read_case("drift_points_missing.txt"), 3)


def test_garbled_point_fails():
    with pytest.raises(RuntimeError, match="garbled"):
        drift.parse_points(read_case("drift_points_garbled.txt"), 3)


def test_failed_measure_fails():
    with pytest.raises(RuntimeError, match="no frequency"):
        drift.parse_points("point 0 = nan\npoint 1 = 7.7e9\n", 2)


def test_extra_point_fails():
    with pytest.raises(RuntimeError, match="3 points"):
        drift.parse_points("point 0 = 7.6e9\npoint 1 = 7.7e9\npoint 2 = 7.8e9\n", 2)


# Tuning

def test_secant_between_two_points():
    # 300 MHz/V: 30 MHz above the lower point is 0.1 V above it
    assert drift.secant_vctrl([(0.6, 7.70e9), (0.8, 7.76e9)], 7.73e9) == pytest.approx(0.7)


def test_secant_takes_the_bracketing_pair():
    points = [(0.6, 7.70e9), (0.8, 7.76e9), (0.82, 7.765e9)]
    assert drift.secant_vctrl(points, 7.7625e9) == pytest.approx(0.81)


def test_secant_on_a_flat_pair_fails():
    with pytest.raises(ValueError):
        drift.secant_vctrl([(0.6, 7.7e9), (0.8, 7.7e9)], 7.71e9)


def test_local_slope_either_side():
    points = [(0.6, 7.70e9), (0.8, 7.76e9), (0.9, 7.785e9)]
    assert drift.local_slope(points, 0.85) == pytest.approx(250e6)
    assert drift.local_slope(points, 0.7) == pytest.approx(300e6)


def test_falling_slope_fails():
    with pytest.raises(ValueError):
        drift.local_slope([(0.6, 7.76e9), (0.8, 7.70e9)], 0.7)


# Held vctrl and span

def test_band_slower_when_hot_raises_vctrl():
    # 6 MHz slower at 300 MHz/V needs 20 mV more
    assert drift.held_vctrl(0.8, 7.744e9, 7.738e9, 300e6) == pytest.approx(0.82)


def test_band_faster_lowers_vctrl():
    assert drift.held_vctrl(0.45, 7.7e9, 7.706e9, 300e6) == pytest.approx(0.43)


def test_span_from_the_room_left():
    # 50 mV of room at 20 mV per 50 C
    assert drift.span(0.8, 0.82, 50, VMID) == pytest.approx(125)
    assert drift.span(0.45, 0.43, -50, VMID) == pytest.approx(165)
    assert drift.span(0.45, 0.43, -50, VMID, aim=1000) == pytest.approx(250)


def test_span_zero_outside_the_range():
    assert drift.span(0.86, 0.87, 50, VMID) == 0.0


def test_span_toward_the_near_edge_only():
    # Moving down from 0.8 V has 0.45 V of room, not the 0.05 V above
    assert drift.span(0.8, 0.78, 50, VMID) == pytest.approx(165)
    assert drift.span(0.8, 0.78, 50, VMID, aim=2000) == pytest.approx(1125)


def test_worst_in_both_orders():
    hot = row(0.8, -6.0, 50)
    cold = row(0.45, 6.0, -50, band=9)
    mild = row(0.7, -3.0, 50, band=10)
    for order in ([hot, cold, mild], [mild, cold, hot]):
        figures, rows = drift.worst(order, VMID)
        assert figures["span_c"] == pytest.approx(125)
        assert figures["span_hot_c"] == pytest.approx(125)
        assert figures["span_cold_c"] == pytest.approx(165)
        assert figures["drift_mv"] == pytest.approx(20)
        assert figures["lock_high_mv"] == pytest.approx(200)
        assert figures["lock_low_mv"] == pytest.approx(-150)
        assert figures["held_high_mv"] == pytest.approx(220)
        assert figures["held_low_mv"] == pytest.approx(-170)
        assert len(rows) == 3


def test_worst_drift_keeps_its_sign_each_way():
    for order in ([row(0.7, -9.0, 50), row(0.6, 4.0, 50), row(0.5, 3.0, -50)],
                  [row(0.5, 3.0, -50), row(0.6, 4.0, 50), row(0.7, -9.0, 50)]):
        figures, _ = drift.worst(order, VMID)
        assert figures["drift_hot_mhz"] == pytest.approx(-9.0)
        assert figures["drift_hot_mv"] == pytest.approx(30)
        assert figures["drift_cold_mhz"] == pytest.approx(3.0)
        assert figures["drift_cold_mv"] == pytest.approx(-10)
        assert figures["drift_pct"] == pytest.approx(9e6 / 7.744e9 * 100)
        assert figures["drift_mv"] == pytest.approx(30)


def test_one_way_corner_has_one_span():
    figures, _ = drift.worst([row(0.8, -6.0, -50)], VMID)
    assert "span_hot_c" not in figures and figures["span_cold_c"] == pytest.approx(125)


def test_no_point_fails():
    with pytest.raises(ValueError):
        drift.worst([], VMID)


def test_missing_field_fails():
    broken = row(0.8, -6.0, 50)
    del broken["slope"]
    with pytest.raises(ValueError, match="slope"):
        drift.worst([broken], VMID)


def test_garbled_field_fails():
    with pytest.raises(ValueError):
        drift.worst([row(math.nan, -6.0, 50)], VMID)


# Choice of points

def test_room_to_the_nearer_edge():
    assert drift.room(0.8, VMID) == pytest.approx(0.05)
    assert drift.room(0.45, VMID) == pytest.approx(0.1)
    assert drift.room(0.9, VMID) == pytest.approx(-0.05)


def test_first_batch_takes_the_points_near_an_edge():
    assert drift.first_batch([0.2, 0.05, 0.12, 0.08]) == [1, 3]


def test_first_batch_takes_the_nearest_when_none_is_near():
    assert drift.first_batch([0.2, 0.15, 0.18]) == [1]
    assert drift.first_batch([0.15, 0.2, 0.18]) == [0]


def test_second_batch_within_the_margin():
    # 18 mV per 50 C over 165 C reaches 59.4 mV; 1.5 times that is 89.1 mV
    rate = 0.018 / 50
    assert drift.second_batch([0.05, 0.085, 0.095, 0.2], [0], rate) == [1]
    assert drift.second_batch([0.05, 0.085, 0.095, 0.2], [0], rate, margin=2) == [1, 2]


def test_second_batch_refuses_a_bad_rate():
    with pytest.raises(ValueError):
        drift.second_batch([0.1], [], math.nan)


# Monitor window

def test_window_read():
    assert drift.parse_window("window = 0.3696 0.8280\n", 1.2) == (0.3696, 0.828)


def test_window_missing_fails():
    with pytest.raises(RuntimeError, match="0 window lines"):
        drift.parse_window("Error: measure high_v failed\n", 1.2)


def test_window_garbled_fails():
    with pytest.raises(RuntimeError, match="garbled"):
        drift.parse_window("window = 0.3696 V 0.8280\n", 1.2)


def test_window_swapped_fails():
    with pytest.raises(RuntimeError, match="straddle"):
        drift.parse_window("window = 0.8280 0.3696\n", 1.2)
