# Band search rule

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from model import bands  # noqa: E402

REFERENCE_HZ = 250e6
STEP_HZ = 75e6
# VCO frequency of one count of the final 256-cycle window
FINAL_COUNT_HZ = bands.RATIO * REFERENCE_HZ / bands.FINAL_TARGET_COUNT


class Visits(list):
    """A bank that records the band codes read, in order."""

    def __init__(self, frequencies):
        super().__init__(frequencies)
        self.read = []

    def __getitem__(self, code):
        self.read.append(code)
        return super().__getitem__(code)


def bank(target_band, step=STEP_HZ):
    """A linear bank whose band target_band (a real number) sits at 32 x the reference."""
    target = bands.RATIO * REFERENCE_HZ
    return Visits([target + (band - target_band) * step for band in range(16)])


def final_bank(target_band, counts):
    """A linear bank with some bands placed at a final count and a half."""
    frequencies = bank(target_band)
    for band, count in counts.items():
        frequencies[band] = (count + 0.5) * FINAL_COUNT_HZ
    frequencies.read.clear()
    return frequencies


# Visited bands

@pytest.mark.parametrize("target, visited, kept", [
    (9.2, [8, 12, 10, 9, 10], 9),
    (9.3, [8, 12, 10, 9, 10], 10),
    (8.6, [8, 12, 10, 9, 8], 9),
    (8.1, [8, 12, 10, 9, 8], 8),
    (15.5, [8, 12, 14, 15, 15], 15),
    (-0.5, [8, 4, 2, 1, 0], 0),
])
def test_lsb_trial_and_its_neighbour_across_the_target(target, visited, kept):
    print(f"target on band {target}: visits {visited}, keeps {kept}")
    frequencies = bank(target)
    assert bands.search_band(frequencies, REFERENCE_HZ) == kept
    assert frequencies.read == visited


def test_weight_moves_the_choice_to_a_quarter_step():
    # The slow band's distance weighs three times, so the pair trades at a quarter step above k
    targets = (9.1, 9.2, 9.3, 9.4, 9.6, 9.7, 9.8, 9.9)
    print(f"bands kept at targets {targets}")
    kept = [bands.search_band(bank(target), REFERENCE_HZ) for target in targets]
    assert kept == [9, 9, 10, 10, 10, 10, 10, 10]
    plain = [bands.search_band(bank(target), REFERENCE_HZ, above=1, below=1) for target in targets]
    assert plain == [9, 9, 9, 9, 10, 10, 10, 10]


# Ties and weights

def test_tie_keeps_the_lower_code_with_the_trial_slow():
    # Band 9 reads 510 (2 under, weighed 6) and band 10 514 (2 over): equal weights tie on the trial
    print("trial 9 at 510, neighbour 10 at 514")
    frequencies = final_bank(9.5, {9: 510, 10: 514})
    assert bands.search_band(frequencies, REFERENCE_HZ, above=1, below=1) == 9
    assert frequencies.read[-2:] == [9, 10]
    assert bands.search_band(frequencies, REFERENCE_HZ) == 10


def test_tie_keeps_the_lower_code_with_the_trial_fast():
    # Band 9 reads 514 and band 8 510: equal weights tie on the neighbour, the lower code
    print("trial 9 at 514, neighbour 8 at 510")
    frequencies = final_bank(8.5, {8: 510, 9: 514})
    assert bands.search_band(frequencies, REFERENCE_HZ, above=1, below=1) == 8
    assert frequencies.read[-2:] == [9, 8]
    assert bands.search_band(frequencies, REFERENCE_HZ) == 9


def test_weighted_distance_in_both_orders():
    print("weighted distances of 509 and 515")
    assert bands.weighted_distance(509) == 9
    assert bands.weighted_distance(515) == 3
    assert bands.nearer(509, 515) == 1
    assert bands.nearer(515, 509) == 0
    assert bands.nearer(509, 515, above=1, below=4) == 0


def test_final_count_is_twice_the_window():
    print("final count over 256 cycles at 8 GHz and 250 MHz")
    assert bands.final_count(8.0e9 + 1e3, REFERENCE_HZ) == 512
    assert bands.band_count(8.0e9 + 1e3, REFERENCE_HZ) == 256
    assert bands.final_count(8.0e9 - 1e3, REFERENCE_HZ) == 511


def test_outcomes_hold_the_search_band():
    print("search_band among search_outcomes, targets 0 to 15 in 0.05 steps")
    for k in range(301):
        frequencies = bank(0.05 * k)
        assert bands.search_band(frequencies, REFERENCE_HZ) in bands.search_outcomes(frequencies, REFERENCE_HZ)


# Garbled banks

def test_search_refuses_a_frequency_that_is_not_a_number():
    print("band 12 not a number")
    frequencies = bank(9.2)
    frequencies[12] = math.nan
    with pytest.raises(ValueError):
        bands.search_band(frequencies, REFERENCE_HZ)
    with pytest.raises(ValueError):
        bands.search_outcomes(frequencies, REFERENCE_HZ)


def test_search_refuses_a_bank_of_twelve():
    print("bank of 12 bands")
    with pytest.raises(ValueError):
        bands.search_band(bank(9.2)[:12], REFERENCE_HZ)
