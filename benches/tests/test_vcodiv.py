# VCO-and-divider bench helpers

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import loop  # noqa: E402
import vcodiv  # noqa: E402

STEP = 75e6


def bank(first, step=STEP, count=16):
    return [first + k * step for k in range(count)]


# Bands the search can keep


def test_search_outcomes_hold_the_plain_search():
    print("plain search result is among the outcomes")
    frequencies = bank(7.3e9)
    for reference in vcodiv.references(step=1e6):
        assert loop.search_band(frequencies, reference) in vcodiv.search_outcomes(frequencies, reference)


def test_target_far_from_a_count_edge_keeps_one_band():
    print("target 10 MHz above band 9, every count settled")
    frequencies = bank(8.0e9 - 9 * STEP + 10e6)
    assert vcodiv.search_outcomes(frequencies, 250e6) == {9}


def test_target_half_way_keeps_both_neighbours():
    print("target half way between bands 5 and 6")
    frequencies = bank(8.0e9 - 5 * STEP - STEP / 2)
    assert vcodiv.search_outcomes(frequencies, 250e6) == {5, 6}


def test_count_one_above_the_floor_moves_the_choice():
    # Band 4 reads 255 or 256 and band 5 257 or 258, so band 4 always wins; with band 5 at 256 or 257
    # the plain search keeps band 5, and an extra count on band 4 alone keeps band 4.
    print("one count of error keeps the lower band too")
    window = loop.WINDOW_COUNT_CYCLES * 2 / 250e6
    per_count = loop.RATIO / window
    frequencies = [7.0e9 + k * STEP for k in range(16)]
    frequencies[4] = 255.5 * per_count
    frequencies[5] = 257.5 * per_count
    frequencies[6:] = [frequencies[5] + k * STEP for k in range(1, 11)]
    frequencies[:4] = [frequencies[4] - k * STEP for k in range(4, 0, -1)]
    assert loop.search_band(frequencies, 250e6) == 4
    assert vcodiv.search_outcomes(frequencies, 250e6) == {4}
    frequencies[5] = 256.7 * per_count
    assert loop.search_band(frequencies, 250e6) == 5
    assert vcodiv.search_outcomes(frequencies, 250e6) == {4, 5}


def test_kept_bands_over_the_reference_range():
    print("bands kept from 240 to 250 MHz on a 75 MHz bank")
    frequencies = bank(7.3e9 + 10e6)
    kept = vcodiv.kept_bands(frequencies, vcodiv.references())
    # 7.68 GHz lies at band 4.93 and 8.0 GHz at band 9.2, so 5 and 9 are the ends
    assert set(kept) == set(range(5, 10))
    # Bands 5 and 6 trade at 241.33 MHz, bands 8 and 9 at 248.36 MHz, each within a count
    assert max(kept[5]) == pytest.approx(241.33e6, abs=1.2e6)
    assert min(kept[9]) == pytest.approx(248.36e6, abs=1.2e6)
    assert min(kept[5]) == 240e6 and max(kept[9]) == pytest.approx(250e6)


def test_search_refuses_an_odd_bank():
    print("bank of 12 bands")
    with pytest.raises(ValueError):
        vcodiv.search_outcomes(bank(7.3e9, count=12), 250e6)


def test_references_cover_both_ends():
    print("reference sweep ends")
    values = vcodiv.references()
    assert values[0] == 240e6 and values[-1] == pytest.approx(250e6)
    assert len(values) == 201


# Drive and margins


def test_trial_frequency_on_each_side():
    print("trial frequencies 2% beyond each end")
    low = vcodiv.trial_frequency("low", 7.8e9, 7.9e9, 2.0)
    high = vcodiv.trial_frequency("high", 7.8e9, 7.9e9, 2.0)
    assert low == pytest.approx(7.8e9 / 1.02)
    assert high == pytest.approx(7.9e9 * 1.02)
    assert vcodiv.trial_frequency("low", 7.8e9, 7.9e9, -1.0) > 7.8e9
    with pytest.raises(ValueError):
        vcodiv.trial_frequency("middle", 7.8e9, 7.9e9, 1.0)


def test_centre_margin_of_each_side():
    print("centre of a 7.8 to 8.0 GHz span")
    assert vcodiv.centre_margin("low", 7.8e9, 8.0e9) == pytest.approx(100 * (7.8 / 7.9 - 1))
    assert vcodiv.centre_margin("high", 7.8e9, 8.0e9) == pytest.approx(100 * (7.9 / 8.0 - 1))
    for side in ("low", "high"):
        margin = vcodiv.centre_margin(side, 7.8e9, 8.0e9)
        assert vcodiv.trial_frequency(side, 7.8e9, 8.0e9, margin) == pytest.approx(7.9e9)
    with pytest.raises(ValueError):
        vcodiv.centre_margin("middle", 7.8e9, 8.0e9)


def test_tank_resistance_known_answer():
    print("VCO half-tank resistance at 7.84 GHz")
    assert vcodiv.tank_resistance(7.84e9) == pytest.approx(10 * 2 * math.pi * 7.84e9 * 0.66e-9 / 2)
    assert vcodiv.tank_resistance(7.84e9) == pytest.approx(162.5, abs=0.5)


def test_side_swing_takes_the_smaller_side():
    print("swing of unequal sides, both orders")
    time = np.linspace(0, 1e-9, 1001)
    big = 1.2 + 0.4 * np.sin(2 * math.pi * 8e9 * time)
    small = 1.2 - 0.3 * np.sin(2 * math.pi * 8e9 * time)
    for first, second in ((big, small), (small, big)):
        swing, middle = vcodiv.side_swing(time, first, second, 0.0, 1e-9)
        assert swing == pytest.approx(0.3, abs=1e-3)
        assert middle == pytest.approx(1.2, abs=2e-3)


def test_side_swing_refuses_an_empty_window():
    print("swing window outside the data")
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        vcodiv.side_swing(time, time, time, 2e-9, 3e-9)


# Margin search


FLOOR = 0.8


def truth(margins):
    calls = []

    def is_locked(key, margin):
        calls.append((key, margin))
        return margin <= margins[key]

    return is_locked, calls


@pytest.mark.parametrize("order", [0, 1])
def test_margin_search_finds_the_worst_in_both_orders(order):
    print(f"worst of 3.1% and 1.2%, order {order}")
    margins = {"a": 3.1, "b": 1.2}
    is_locked, _ = truth(margins)
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    for key in (["a", "b"] if order == 0 else ["b", "a"]):
        search.add(key)
    assert search.where == "b"
    assert 1.2 - 0.5 <= search.worst <= 1.2


def test_margin_search_skips_a_better_side_in_one_run():
    print("a better side costs one run")
    is_locked, calls = truth({"a": 1.0, "b": 4.0})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("a")
    before = len(calls)
    search.add("b")
    assert len(calls) == before + 1
    assert search.where == "a"


@pytest.mark.parametrize("order", [0, 1])
def test_margin_search_reads_a_negative_margin(order):
    print(f"span passes the lock edge by 0.3%, order {order}")
    is_locked, _ = truth({"a": 3.0, "b": -0.3})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    for key in (["a", "b"] if order == 0 else ["b", "a"]):
        search.add(key)
    assert search.where == "b"
    assert -0.3 - 0.1 <= search.worst <= -0.3


def test_margin_search_never_passes_the_span_centre():
    # The divider locks only between -0.5% and +1% of the low end; a trial past the centre would
    # meet the far edge, so the floor stops it
    print("trials stay between the span end and its centre")
    calls = []

    def is_locked(key, margin):
        calls.append(margin)
        return -0.5 <= margin <= 1.0 if key == "a" else margin <= 2.0

    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("b")
    search.add("a")
    assert min(calls) >= -FLOOR
    assert search.where == "a" and search.worst == pytest.approx(1.0, abs=0.15)


def test_margin_search_stops_at_its_limits():
    print("locked at the top, unlocked at the floor")
    is_locked, _ = truth({"a": 20.0})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("a")
    assert search.worst == vcodiv.MARGIN_TOP
    is_locked, _ = truth({"a": -20.0})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("a")
    assert search.worst == -FLOOR
