# Band map and search

import math

# Divider bank code for each VCO band: the reset value of the logic's map() table,
# from the ILFD bench at typical. A higher VCO band is faster; a higher divider code is slower.
DIVIDER_BAND = [3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 0, 0, 0]

# Binary steps count over 128 clk_ctrl cycles; the LSB trial and its neighbour over 256
WINDOW_COUNT_CYCLES = 128
TARGET_COUNT = WINDOW_COUNT_CYCLES * 2
FINAL_COUNT_CYCLES = 256
FINAL_TARGET_COUNT = FINAL_COUNT_CYCLES * 2
RATIO = 32

# Weights of the final decision. A count under the target locks above vmid, where the tuning
# flattens at the cold corners, so its distance weighs three times; the logic weighs by a shift and
# an add.
WEIGHT_ABOVE = 3
WEIGHT_BELOW = 1


def band_count(frequency_hz, reference_hz, ratio=RATIO, cycles=WINDOW_COUNT_CYCLES):
    """fb_half edges counted over cycles of clk_ctrl, both edges: the floor of the exact count."""
    window = cycles * 2 / reference_hz
    return math.floor(frequency_hz / ratio * window)


def final_count(frequency_hz, reference_hz, ratio=RATIO):
    """fb_half edges counted over the final pair's 256 clk_ctrl cycles."""
    return band_count(frequency_hz, reference_hz, ratio, FINAL_COUNT_CYCLES)


def weighted_distance(count, above=None, below=None):
    """A final count's distance from the target, weighted by the side of vmid its lock point lies on."""
    target = FINAL_TARGET_COUNT
    above = WEIGHT_ABOVE if above is None else above
    below = WEIGHT_BELOW if below is None else below
    if count < target:
        return (target - count) * above
    return (count - target) * below


def nearer(first, second, above=None, below=None):
    """0 to keep the first (lower) band of the pair, 1 for the second; a tie keeps the first."""
    return 0 if weighted_distance(first, above, below) <= weighted_distance(second, above, below) else 1


def _bits(frequencies):
    bands = len(frequencies)
    bits = bands.bit_length() - 1
    if bands != 1 << bits or bands < 2:
        raise ValueError("band count must be a power of two")
    return bands, bits


def search_band(frequencies, reference_hz, ascending=True, ratio=RATIO, above=None, below=None):
    """The logic's search on exact counts: binary from the MSB, the LSB trial and its neighbour across
    the target counted over the longer window, then the nearer of that pair by weighted distance.

    frequencies is indexed by band code and read only at the codes that the search visits.
    """
    bands, bits = _bits(frequencies)

    def slow(code):
        return band_count(frequencies[code], reference_hz, ratio) < TARGET_COUNT

    # Keep a bit while the VCO stays slow (fast for a falling bank)
    code = 0
    for bit in reversed(range(1, bits)):
        trial = code | (1 << bit)
        if slow(trial) == ascending:
            code = trial

    # Count the LSB trial and its neighbour across the target, longer
    trial = code | 1
    first = final_count(frequencies[trial], reference_hz, ratio)
    other = _neighbour(trial, first, bands, ascending)
    second = final_count(frequencies[other], reference_hz, ratio)
    return _decide(trial, first, other, second, above, below)


def _neighbour(trial, count, bands, ascending=True):
    """The band the logic counts after the LSB trial: the next faster one when the trial is slow."""
    faster = trial + 1 if ascending else trial - 1
    slower = trial - 1 if ascending else trial + 1
    step = faster if count < FINAL_TARGET_COUNT else slower
    return min(max(step, 0), bands - 1)


def _decide(trial, first, other, second, above=None, below=None):
    """The kept band of the pair (trial, other) from their final counts; a tie keeps the lower code."""
    pair = sorted([(trial, first), (other, second)])
    (low, low_count), (high, high_count) = pair
    return (low, high)[nearer(low_count, high_count, above, below)]


def search_outcomes(frequencies, reference_hz, ratio=RATIO, above=None, below=None):
    """Every band the search can keep when each count reads its floor or one more.

    The count of a window depends on where the window falls in the feedback cycle, so a count can
    read one above the floor. Each decision of the search is taken both ways where that changes it;
    the LSB trial's one count serves both its decision and the final comparison.
    """
    bands, bits = _bits(frequencies)

    def counts(code, cycles=WINDOW_COUNT_CYCLES):
        low = band_count(frequencies[code], reference_hz, ratio, cycles)
        return (low, low + 1)

    kept = set()

    def descend(code, bit):
        if bit < 1:
            trial = code | 1
            for first in counts(trial, FINAL_COUNT_CYCLES):
                other = _neighbour(trial, first, bands)
                for second in counts(other, FINAL_COUNT_CYCLES):
                    kept.add(_decide(trial, first, other, second, above, below))
            return
        trial = code | (1 << bit)
        for reading in set(c < TARGET_COUNT for c in counts(trial)):
            descend(trial if reading else code, bit - 1)

    descend(0, bits - 1)
    return kept


def kept_bands(frequencies, references, ratio=RATIO, above=None, below=None):
    """Bands the search can keep over the references, each with the references that keep it."""
    kept = {}
    for reference in references:
        for band in sorted(search_outcomes(frequencies, reference, ratio, above, below)):
            kept.setdefault(band, []).append(reference)
    return kept
