# Loop bench helpers

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import loop  # noqa: E402

STEP = 75e6


def bank(first, step=STEP, count=16):
    return [first + k * step for k in range(count)]


def test_count_is_256_at_lock():
    assert loop.band_count(8.0e9 + 1e3) == 256
    assert loop.band_count(7.68e9, 240e6) == 256


def test_count_step_is_one_in_256():
    # A factor of 2 in the window would double this step
    assert loop.band_count(8.0e9 * 1.0045) == 257
    assert loop.band_count(8.0e9 * 0.9985) == 255


@pytest.mark.parametrize("wanted", [0, 4, 8, 12, 15])
def test_search_keeps_the_nearest_band(wanted):
    frequencies = bank(8.0e9 - wanted * STEP + 10e6)
    assert loop.search_band(frequencies) == wanted


@pytest.mark.parametrize("wanted", [0, 4, 8, 12, 15])
def test_search_on_a_falling_bank(wanted):
    frequencies = list(reversed(bank(8.0e9 - (15 - wanted) * STEP - 10e6)))
    assert loop.search_band(frequencies, ascending=False) == wanted


def test_search_takes_the_upper_band_when_nearer():
    frequencies = bank(8.0e9 - 5 * STEP - 60e6)
    assert loop.search_band(frequencies) == 6


def test_search_probes_only_the_visited_bands():
    frequencies = bank(8.0e9 - 9 * STEP + 10e6)
    visited = []

    class Bank:
        def __len__(self):
            return 16

        def __getitem__(self, code):
            visited.append(code)
            return frequencies[code]

    assert loop.search_band(Bank()) == 9
    assert len(set(visited)) <= 5


def test_search_rejects_a_bank_of_odd_size():
    with pytest.raises(ValueError):
        loop.search_band(bank(7.3e9, count=12))


def test_solve_vctrl_on_a_line():
    points = [(v, 7.9e9 + 300e6 * (v - 0.3)) for v in (0.3, 0.6, 0.9)]
    assert loop.solve_vctrl(points) == pytest.approx(0.3 + 100 / 300, abs=1e-6)


def test_solve_vctrl_on_a_falling_curve():
    points = [(v, 8.2e9 - 300e6 * v - 50e6 * v * v) for v in (0.3, 0.6, 0.9)]
    root = loop.solve_vctrl(points)
    assert 8.2e9 - 300e6 * root - 50e6 * root * root == pytest.approx(8.0e9, rel=1e-9)
    assert 0.3 < root < 0.9


def test_solve_vctrl_out_of_reach():
    points = [(v, 7.0e9 + 100e6 * v) for v in (0.3, 0.6, 0.9)]
    with pytest.raises(ValueError):
        loop.solve_vctrl(points)


def test_solve_vctrl_garbled():
    with pytest.raises(ValueError):
        loop.solve_vctrl([(0.3, 7.9e9), (0.6, math.nan), (0.9, 8.1e9)])
    with pytest.raises(ValueError):
        loop.solve_vctrl([(0.3, 7.9e9), (0.6, 8.0e9)])


def test_reference_edges_and_shift():
    points = loop.reference_pwl(1.2, 30e-9, 100e-12)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == 1.2]
    assert rises[0] == pytest.approx(1e-9)
    assert rises[1] == pytest.approx(5e-9)
    assert rises[3] == pytest.approx(13e-9 + 100e-12)
    assert rises[3] - rises[2] == pytest.approx(4e-9 + 100e-12)


def test_reference_shift_backwards():
    points = loop.reference_pwl(1.2, 30e-9, -300e-12)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == 1.2]
    assert rises[3] == pytest.approx(13e-9 - 300e-12)


def test_first_offset_sign():
    reference = [9e-9, 13e-9, 17e-9]
    assert loop.first_offset(reference, [9.4e-9, 13.3e-9], 12e-9) == pytest.approx(0.3e-9)
    assert loop.first_offset(reference, [9.4e-9, 12.8e-9], 12e-9) == pytest.approx(-0.2e-9)


def test_first_offset_missing():
    with pytest.raises(ValueError):
        loop.first_offset([9e-9], [9.4e-9], 12e-9)
    with pytest.raises(ValueError):
        loop.first_offset([9e-9, 13e-9], [], 12e-9)
