"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    average_power,
    band_overlap_pct,
    coverage,
    crossings,
    differential_swing,
    edge_offsets,
    frequency,
    ppm_error,
    read_wrdata,
    settle_time,
    wander,
    window_offsets,
    worst_overlap_pct,
)

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
SINE_TABLE = CASES / "wrdata_sine.txt"


def sine(hz, cycles, points=100, amplitude=1.0, offset=0.0, delay=0.0):
    """Return a sampled sine of whole cycles."""
    time = np.linspace(0, cycles / hz, cycles * points + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * hz * (time - delay))


def square(period, cycles, delay=0.0, edge=10e-12, high=1.0):
    """Return a trapezoid square wave with linear edges; rises at delay + k period."""
    time, value = [0.0], [0.0]
    for cycle in range(cycles):
        rise = delay + cycle * period - edge / 2
        fall = rise + period / 2
        time += [rise, rise + edge, fall, fall + edge]
        value += [0.0, high, high, 0.0]
    return np.array(time), np.array(value)


def write(tmp_path, text):
    """Write a table file and return its path."""
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


GOOD_TABLE = """ time            v(a)            i(vdd)
 0.00000000e+00  0.00000000e+00 -1.00000000e-03
 1.00000000e-12  5.00000000e-01 -1.10000000e-03
 2.00000000e-12  1.00000000e+00 -1.20000000e-03
"""


# Read tables

def test_read_ngspice_table():
    data = read_wrdata(SINE_TABLE, ["v(p)", "v(n)", "i(vdd)"])
    assert set(data) == {"time", "v(p)", "v(n)", "i(vdd)"}
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(5e-9)
    assert frequency(data["time"], data["v(p)"], 0.6, 3) == pytest.approx(1e9, rel=1e-4)
    assert np.allclose(data["i(vdd)"], -1.2e-3)


def test_read_names_match_node_and_case(tmp_path):
    path = write(tmp_path, GOOD_TABLE)
    data = read_wrdata(path, ["a", "I(VDD)"])
    assert list(data["a"]) == [0.0, 0.5, 1.0]
    assert list(data["I(VDD)"]) == [-1e-3, -1.1e-3, -1.2e-3]
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]


def test_read_single_name_string(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD_TABLE), "v(a)")
    assert list(data["v(a)"]) == [0.0, 0.5, 1.0]


def test_read_missing_file_fails(tmp_path):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_missing_name_fails(tmp_path):
    with pytest.raises(ValueError, match="v\\(b\\)"):
        read_wrdata(write(tmp_path, GOOD_TABLE), ["v(b)"])


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a) i(vdd)\n", "header without data"),
    (" time v(a) i(vdd)\n 0 0 0\n", "one row"),
    (GOOD_TABLE.replace("5.00000000e-01", "abc"), "text in a number column"),
    (GOOD_TABLE.replace("5.00000000e-01", "nan"), "NaN"),
    (GOOD_TABLE.replace("5.00000000e-01", "-nan"), "negative NaN"),
    (GOOD_TABLE.replace("5.00000000e-01", "inf"), "infinity"),
    (" time v(a) i(vdd)\n 0 0 0\n 0 1 1\n 0 2 2\n", "one time stamp repeated"),
    (GOOD_TABLE.replace("2.00000000e-12", "5.00000000e-13"), "time falling"),
    (GOOD_TABLE.replace(" -1.10000000e-03", ""), "short row"),
    (GOOD_TABLE.replace(" -1.10000000e-03", " -1.1e-3 7"), "long row"),
    (" time v(a)\n 0 0 1\n 1 1 1\n", "more columns than names"),
    (GOOD_TABLE.split("\n", 1)[1], "no header (wr_vecnames unset)"),
    (" time v(a) time i(vdd)\n 0 0 0 0\n 1 1 1 1\n", "scale per vector (wr_singlescale unset)"),
])
def test_read_garbled_table_fails(tmp_path, text, reason):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


REPEATED_TABLE = """ time v(a) i(vdd)
 0e-12 0.0 -1.0e-3
 1e-12 0.1 -1.1e-3
 1e-12 0.2 -1.2e-3
 1e-12 0.3 -1.3e-3
 2e-12 0.4 -1.4e-3
 3e-12 0.5 -1.5e-3
 3e-12 0.6 -1.6e-3
"""


def test_read_merges_repeated_stamps_keeping_last(tmp_path):
    data = read_wrdata(write(tmp_path, REPEATED_TABLE), ["v(a)", "i(vdd)"])
    assert list(data["time"]) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(data["v(a)"]) == [0.0, 0.3, 0.4, 0.6]
    assert list(data["i(vdd)"]) == [-1.0e-3, -1.3e-3, -1.4e-3, -1.6e-3]


def test_read_repeated_last_stamp_keeps_last_row(tmp_path):
    text = GOOD_TABLE.replace("2.00000000e-12", "1.00000000e-12")
    data = read_wrdata(write(tmp_path, text), ["v(a)"])
    assert list(data["time"]) == [0.0, 1e-12]
    assert list(data["v(a)"]) == [0.0, 1.0]


def test_read_backward_stamp_fails_naming_row(tmp_path):
    # Step back at data row 5, after a repeated stamp
    text = REPEATED_TABLE.replace(" 2e-12 0.4", " 0.5e-12 0.4")
    with pytest.raises(ValueError, match="backwards at data row 5"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_names_the_missing_ngspice_setting(tmp_path):
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, GOOD_TABLE.split("\n", 1)[1]), ["v(a)"])
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, " time v(a) time i(vdd)\n 0 0 0 0\n 1 1 1 1\n"), ["v(a)"])


# Find crossings

def test_crossings_sine_rise_and_fall():
    hz = 1e9
    time, value = sine(hz, 3, points=1000)
    # Check sin = 0.5 at T/12 rising and 5T/12 falling
    period = 1 / hz
    rises = crossings(time, value, 0.5, "rise")
    falls = crossings(time, value, 0.5, "fall")
    assert rises == pytest.approx(period * (np.arange(3) + 1 / 12), abs=1e-3 * period)
    assert falls == pytest.approx(period * (np.arange(3) + 5 / 12), abs=1e-3 * period)


def test_crossings_square_midpoints_exact():
    time, value = square(4e-9, 3, delay=1e-9)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-18)
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3e-9, 7e-9, 11e-9], abs=1e-18)


def test_crossings_single_rise_is_not_a_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert len(crossings(time, value, 0.25, "fall")) == 0
    assert len(crossings(time, 1 - value, 0.25, "rise")) == 0
    assert crossings(time, 1 - value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 0.0, 0.0, 1.0])
    assert crossings(time, value, 0.0, "rise") == pytest.approx([1.0])
    assert len(crossings(time, value, 0.0, "fall")) == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1, 0], "rising"),
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1], [0, 1, 0], "fall"),
    ([0], [0], "rise"),
    ([], [], "rise"),
])
def test_crossings_bad_input_fails(time, value, edge):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, edge)


# Measure frequency

def test_frequency_of_vco_sine():
    hz = 7.86e9
    time, value = sine(hz, 45, points=64, amplitude=0.4, offset=0.9, delay=17e-12)
    assert frequency(time, value, 0.9, 40) == pytest.approx(hz, rel=1e-6)


def test_frequency_uses_last_cycles():
    # Step from 1 GHz to 2 GHz at 10 ns, phase continuous
    time = np.linspace(0, 15e-9, 1501)
    cycles = np.where(time < 10e-9, 1e9 * time, 10 + 2e9 * (time - 10e-9))
    lag = 0.3 / (2 * np.pi)
    value = np.sin(2 * np.pi * (cycles + lag))
    assert frequency(time, value, 0.0, 5) == pytest.approx(2e9, rel=1e-6)
    # Span rise 2 at 1 GHz to rise 20 at 2 GHz
    first = (2 - lag) / 1e9
    last = 10e-9 + (20 - 10 - lag) / 2e9
    assert frequency(time, value, 0.0, 18) == pytest.approx(18 / (last - first), rel=1e-5)


def test_frequency_too_few_crossings_fails():
    time, value = sine(1e9, 3, delay=0.1e-9)
    # Three rises give two cycles only
    assert len(crossings(time, value, 0.0, "rise")) == 3
    assert frequency(time, value, 0.0, 2) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, 3)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, 0)


# Match edges

def test_edge_offsets_lagging_feedback_is_positive():
    reference = 4e-9 * np.arange(20)
    times, offsets = edge_offsets(reference, reference + 30e-12)
    assert times == pytest.approx(reference)
    assert offsets == pytest.approx(np.full(20, 30e-12), abs=1e-18)


def test_edge_offsets_leading_feedback_is_negative():
    reference = 4e-9 * np.arange(20)
    _, offsets = edge_offsets(reference, reference - 20e-12)
    assert offsets == pytest.approx(np.full(20, -20e-12), abs=1e-18)


def test_edge_offsets_from_square_waves():
    reference_time, reference = square(4e-9, 12, delay=1e-9)
    feedback_time, feedback = square(4e-9, 12, delay=1e-9 + 50e-12, edge=25e-12)
    _, offsets = edge_offsets(
        crossings(reference_time, reference, 0.5, "rise"),
        crossings(feedback_time, feedback, 0.5, "rise"))
    assert len(offsets) == 12
    assert offsets == pytest.approx(np.full(12, 50e-12), abs=1e-18)


def test_edge_offsets_drops_unmatched_and_takes_nearest():
    reference = 4e-9 * np.arange(6)
    feedback = np.delete(reference + 0.1e-9, 2)
    times, offsets = edge_offsets(reference, feedback)
    assert times == pytest.approx(np.delete(reference, 2))
    assert offsets == pytest.approx(np.full(5, 0.1e-9))
    # Read a 0.6 period lag as a 0.4 period lead
    times, offsets = edge_offsets(reference, reference + 2.4e-9)
    assert times == pytest.approx(reference[1:])
    assert offsets == pytest.approx(np.full(5, -1.6e-9))


def test_edge_offsets_far_feedback_unmatched():
    reference = 4e-9 * np.arange(6)
    times, offsets = edge_offsets(reference, [100e-9])
    assert len(times) == 0 and len(offsets) == 0


def test_edge_offsets_too_few_references_fails():
    with pytest.raises(ValueError):
        edge_offsets([1e-9], [1e-9])
    with pytest.raises(ValueError):
        edge_offsets([], [1e-9])


# Offsets over a window

@pytest.mark.parametrize("shift", [30e-12, -20e-12])
def test_window_offsets_lag_positive_lead_negative(shift):
    reference = 4e-9 * np.arange(40)
    offsets = window_offsets(reference, reference + shift, 25)
    assert len(offsets) == 25
    assert offsets == pytest.approx(np.full(25, shift), abs=1e-18)


def test_window_offsets_takes_last_edges():
    # Decay the lag 100 ps by 0.8 per edge; return the last 5
    reference = 4e-9 * np.arange(20)
    lag = 100e-12 * 0.8 ** np.arange(20)
    offsets = window_offsets(reference, reference + lag, 5)
    assert offsets == pytest.approx(lag[-5:], abs=1e-18)


def test_window_offsets_ignores_missing_edge_before_window():
    reference = 4e-9 * np.arange(40)
    feedback = np.delete(reference + 10e-12, 5)
    offsets = window_offsets(reference, feedback, 25)
    assert offsets == pytest.approx(np.full(25, 10e-12), abs=1e-18)


@pytest.mark.parametrize("count", [25, 10])
def test_window_offsets_stopped_feedback_fails(count):
    # Stop the feedback over the last 15 of 40 cycles
    reference = 4e-9 * np.arange(40)
    feedback = reference[:25] + 10e-12
    with pytest.raises(ValueError, match="no feedback edge"):
        window_offsets(reference, feedback, count)


def test_window_offsets_no_feedback_fails():
    reference = 4e-9 * np.arange(40)
    with pytest.raises(ValueError):
        window_offsets(reference, [], 25)


def test_window_offsets_count_beyond_edges_fails():
    reference = 4e-9 * np.arange(40)
    with pytest.raises(ValueError, match="need 41"):
        window_offsets(reference, reference + 10e-12, 41)
    with pytest.raises(ValueError):
        window_offsets(reference, reference + 10e-12, 0)


@pytest.mark.parametrize("missing", [15, 30, 39])
def test_window_offsets_single_missing_edge_fails(missing):
    reference = 4e-9 * np.arange(40)
    feedback = np.delete(reference + 10e-12, missing)
    with pytest.raises(ValueError, match="1 of the last 25"):
        window_offsets(reference, feedback, 25)


# Measure wander

@pytest.mark.parametrize("offsets, expected", [
    ([40e-12, 9e-12, 2e-12, 3e-12, 4e-12, 1e-12], 8e-12),
    ([40e-12, 1e-12, 2e-12, 3e-12, 4e-12, 9e-12], 8e-12),
    ([40e-12, -5e-12, 2e-12, 3e-12, 4e-12, 1e-12], 9e-12),
    ([40e-12, 1e-12, 2e-12, 3e-12, 4e-12, -5e-12], 9e-12),
])
def test_wander_extreme_first_and_last(offsets, expected):
    assert wander(offsets, 5) == pytest.approx(expected, abs=1e-18)


def test_wander_counts_from_end():
    offsets = [40e-12, 1e-12, 2e-12, 3e-12]
    assert wander(offsets, 3) == pytest.approx(2e-12, abs=1e-18)
    assert wander(offsets, 4) == pytest.approx(39e-12, abs=1e-18)


def test_wander_too_few_fails():
    with pytest.raises(ValueError):
        wander([1e-12, 2e-12], 3)
    with pytest.raises(ValueError):
        wander([1e-12, 2e-12], 0)


# Compute frequency error

def test_ppm_error_sign_and_scale():
    assert ppm_error(8.0e9 * (1 + 50e-6), 8.0e9) == pytest.approx(50, abs=1e-6)
    assert ppm_error(7.68e9 * (1 - 12e-6), 7.68e9) == pytest.approx(-12, abs=1e-6)
    assert ppm_error(8.0e9, 8.0e9) == 0


@pytest.mark.parametrize("measured, target", [
    (8e9, 0.0), (8e9, -8e9), (math.nan, 8e9), (8e9, math.nan), (math.inf, 8e9), (8e9, math.inf),
])
def test_ppm_error_bad_input_fails(measured, target):
    with pytest.raises(ValueError):
        ppm_error(measured, target)


# Average power

def test_average_power_constant_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, 1.2e-3)
    assert average_power(time, current, 1.2, 2e-9, 8e-9) == pytest.approx(1.44e-3, rel=1e-12)


def test_average_power_ramp_with_interpolated_ends():
    # Integrate I = a t on uneven samples; the mean is a (start + stop) / 2
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 7e-9, 10e-9])
    current = 1e6 * time
    expected = 1.1 * 1e6 * (2.5e-9 + 8.2e-9) / 2
    assert average_power(time, current, 1.1, 2.5e-9, 8.2e-9) == pytest.approx(expected, rel=1e-12)


def test_average_power_window_selects_high_part():
    time, current = square(4e-9, 4, delay=1e-9, edge=1e-12, high=2e-3)
    # Average the first high half, then one whole period
    assert average_power(time, current, 1.2, 1.1e-9, 2.9e-9) == pytest.approx(2.4e-3, rel=1e-9)
    assert average_power(time, current, 1.2, 5e-9, 9e-9) == pytest.approx(1.2e-3, rel=1e-6)


def test_average_power_ngspice_supply():
    data = read_wrdata(SINE_TABLE, ["i(vdd)"])
    assert average_power(data["time"], -data["i(vdd)"], 1.2, 1e-9, 5e-9) == pytest.approx(
        1.44e-3, rel=1e-6)
    # Fail on ngspice's own sign
    with pytest.raises(ValueError):
        average_power(data["time"], data["i(vdd)"], 1.2, 1e-9, 5e-9)


@pytest.mark.parametrize("start, stop", [
    (2e-9, 2e-9), (5e-9, 2e-9), (-1e-9, 5e-9), (2e-9, 11e-9), (12e-9, 13e-9),
])
def test_average_power_bad_window_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        average_power(time, np.full(11, 1e-3), 1.2, start, stop)


# Measure differential swing

def test_differential_swing_antiphase_pair():
    time, positive = sine(8e9, 12, points=64, amplitude=0.3, offset=0.6)
    negative = 1.2 - positive
    swing = differential_swing(time, positive, negative, 0.1e-9, 1.4e-9)
    assert swing == pytest.approx(1.2, rel=2e-3)
    # Check one side alone gives half
    swing = differential_swing(time, positive, np.full_like(positive, 0.6), 0.1e-9, 1.4e-9)
    assert swing == pytest.approx(0.6, rel=2e-3)


def test_differential_swing_window_picks_cycles():
    # Grow the amplitude from 0.1 V to 0.2 V a side after 1 ns
    time, unit = sine(4e9, 8, points=100)
    amplitude = np.where(time < 1e-9, 0.1, 0.2)
    positive = 0.6 + amplitude * unit
    negative = 0.6 - amplitude * unit
    assert differential_swing(time, positive, negative, 0.0, 0.99e-9) == pytest.approx(
        0.4, rel=1e-3)
    assert differential_swing(time, positive, negative, 1.0e-9, 2.0e-9) == pytest.approx(
        0.8, rel=1e-3)


def test_differential_swing_ngspice_pair():
    data = read_wrdata(SINE_TABLE, ["v(p)", "v(n)"])
    swing = differential_swing(data["time"], data["v(p)"], data["v(n)"], 0.5e-9, 5e-9)
    assert swing == pytest.approx(1.2, rel=1e-2)


@pytest.mark.parametrize("amplitude", [0.25, 0.5])
def test_differential_swing_is_twice_amplitude(amplitude):
    # Split a differential amplitude evenly between the sides
    time, unit = sine(8e9, 12, points=64)
    positive = 0.6 + amplitude / 2 * unit
    negative = 0.6 - amplitude / 2 * unit
    swing = differential_swing(time, positive, negative, 0.1e-9, 1.4e-9)
    assert swing == pytest.approx(2 * amplitude, rel=1e-9)


@pytest.mark.parametrize("low_cycle, expected", [
    (1, 0.2),
    (8, 0.2),
    (0, 0.6),
    (9, 0.6),
])
def test_differential_swing_takes_worst_cycle(low_cycle, expected):
    # Drop one cycle of ten to 0.1 V amplitude; only cycles 1 to 8 are whole
    hz = 1e9
    time, unit = sine(hz, 10, points=100)
    cycle = np.floor(time * hz + 1e-6)
    amplitude = np.where(cycle == low_cycle, 0.1, 0.3)
    positive = 0.6 + amplitude / 2 * unit
    negative = 0.6 - amplitude / 2 * unit
    swing = differential_swing(time, positive, negative, 0.5e-9, 9.5e-9)
    assert swing == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("time, positive, negative", [
    (np.linspace(0, 4e-9, 401), np.zeros(401), np.zeros(400)),
    (np.linspace(0, 4e-9, 401), np.zeros(400), np.zeros(401)),
    (np.linspace(0, 4e-9, 400), np.zeros(401), np.zeros(401)),
    ([], [], []),
])
def test_differential_swing_mismatched_input_fails(time, positive, negative):
    with pytest.raises(ValueError):
        differential_swing(time, positive, negative, 0.5e-9, 3.5e-9)


def test_differential_swing_too_few_cycles_fails():
    time, positive = sine(1e9, 4, amplitude=0.3, offset=0.6)
    negative = 1.2 - positive
    with pytest.raises(ValueError):
        differential_swing(time, positive, negative, 0.5e-9, 2.4e-9)
    with pytest.raises(ValueError):
        differential_swing(time, positive, negative, 2e-9, 1e-9)
    # Fail on one side given twice
    with pytest.raises(ValueError):
        differential_swing(time, positive, positive, 0.1e-9, 3.9e-9)


# Check bands

def test_band_overlap_known_values():
    # Centres 150, 210, 270 at steps of 60 with 40 overlap, then a 10 gap over 110
    assert band_overlap_pct([100, 160, 220], [200, 260, 320]) == pytest.approx([200 / 3, 200 / 3])
    assert band_overlap_pct([100, 210], [200, 310]) == pytest.approx([-100 / 11])


@pytest.mark.parametrize("low, high, overlaps", [
    ([100, 190, 250], [200, 290, 350], [1000 / 90, 4000 / 60]),
    ([100, 160, 250], [200, 260, 350], [4000 / 60, 1000 / 90]),
    ([100, 210, 300], [200, 310, 400], [-1000 / 110, 1000 / 90]),
    ([100, 190, 310], [200, 300, 400], [1000 / 95, -1000 / 110]),
])
def test_worst_overlap_first_and_last(low, high, overlaps):
    assert band_overlap_pct(low, high) == pytest.approx(overlaps)
    assert worst_overlap_pct(low, high) == pytest.approx(min(overlaps))


@pytest.mark.parametrize("low, high", [
    ([100, 160], [200, 260, 320]),
    ([160, 100], [260, 200]),
    ([100, 100], [200, 200]),
    ([100], [200]),
    ([200, 260], [100, 160]),
    ([100, math.nan], [200, 260]),
])
def test_band_overlap_bad_input_fails(low, high):
    with pytest.raises(ValueError):
        band_overlap_pct(low, high)
    with pytest.raises(ValueError):
        worst_overlap_pct(low, high)


def test_coverage_takes_extremes_of_all_bands():
    assert coverage([7.30e9, 7.25e9, 7.40e9], [7.45e9, 7.60e9, 7.55e9]) == (7.25e9, 7.60e9)
    assert coverage([100], [200]) == (100, 200)


@pytest.mark.parametrize("low, high", [
    ([100, 160], [200]), ([], []), ([200], [100]),
])
def test_coverage_bad_input_fails(low, high):
    with pytest.raises(ValueError):
        coverage(low, high)


# Measure settling

def test_settle_time_exponential_from_below_and_above():
    tau = 100e-9
    time = np.linspace(0, 1e-6, 10001)
    expected = tau * math.log(100)
    assert settle_time(time, 1 - np.exp(-time / tau), 1.0, 0.01) == pytest.approx(
        expected, rel=1e-4)
    assert settle_time(time, 1 + np.exp(-time / tau), 1.0, 0.01) == pytest.approx(
        expected, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_takes_last_exit(sign):
    time = np.arange(6.0)
    value = sign * np.array([1.0, 0.0, 0.0, 0.5, 0.0, 0.0])
    assert settle_time(time, value, 0.0, 0.1) == pytest.approx(3.8)
    assert settle_time(time, value + 2, 2.0, 0.1) == pytest.approx(3.8)


def test_settle_time_settled_from_start():
    assert settle_time([0.0, 1.0, 2.0], [0.01, -0.02, 0.0], 0.0, 0.05) == 0.0


def test_settle_time_lock_from_edge_offsets():
    # Decay a 100 ps phase error at 250 MHz; 20 ps holds from the 8th edge
    reference = 4e-9 * np.arange(40)
    feedback = reference + 100e-12 * 0.8 ** np.arange(40)
    times, offsets = edge_offsets(reference, feedback)
    settled = settle_time(times, offsets, 0.0, 20e-12)
    assert reference[7] < settled <= reference[8]


@pytest.mark.parametrize("value, tolerance", [
    ([0.0, 0.0, 0.5], 0.1),
    ([1.0, 1.0, 1.0], 0.1),
    ([0.0, 0.0, 0.0], 0.0),
    ([0.0, 0.0, 0.0], -0.1),
])
def test_settle_time_never_settles_fails(value, tolerance):
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0, 2.0], value, 0.0, tolerance)
