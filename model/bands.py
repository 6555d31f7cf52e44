# Band map and search

import math

# Divider bank code for each VCO band: the reset value of the logic's map() table,
# from the ILFD bench at typical. A higher VCO band is faster; a higher divider code is slower.
DIVIDER_BAND = [3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 0, 0, 0]

WINDOW_COUNT_CYCLES = 128
TARGET_COUNT = WINDOW_COUNT_CYCLES * 2
RATIO = 32


def band_count(frequency_hz, reference_hz, ratio=RATIO):
    """fb_half edges counted over 128 clk_ctrl cycles, both edges."""
    window = WINDOW_COUNT_CYCLES * 2 / reference_hz
    return math.floor(frequency_hz / ratio * window)


def _bits(frequencies):
    bands = len(frequencies)
    bits = bands.bit_length() - 1
    if bands != 1 << bits or bands < 2:
        raise ValueError("band count must be a power of two")
    return bands, bits


def search_band(frequencies, reference_hz, ascending=True, ratio=RATIO):
    """The logic's search on exact counts: binary from the MSB, then the nearer of the bracketing pair.

    frequencies is indexed by band code and read only at the codes that the search visits.
    """
    bands, bits = _bits(frequencies)

    def slow(code):
        return band_count(frequencies[code], reference_hz, ratio) < TARGET_COUNT

    # Keep a bit while the VCO stays slow (fast for a falling bank)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if slow(trial) == ascending:
            code = trial

    # Count the bracketing pair again
    pair = [code, min(code + 1, bands - 1)]
    errors = [abs(band_count(frequencies[k], reference_hz, ratio) - TARGET_COUNT) for k in pair]
    return pair[0] if errors[0] <= errors[1] else pair[1]


def search_outcomes(frequencies, reference_hz, ratio=RATIO):
    """Every band the search can keep when each count reads its floor or one more.

    The count of a window depends on where the window falls in the feedback cycle, so a count can
    read one above the floor. Each decision of the search is taken both ways where that changes it.
    """
    bands, bits = _bits(frequencies)

    def counts(code):
        low = band_count(frequencies[code], reference_hz, ratio)
        return (low, low + 1)

    kept = set()

    def descend(code, bit):
        if bit < 0:
            pair = [code, min(code + 1, bands - 1)]
            for first in counts(pair[0]):
                for second in counts(pair[1]):
                    kept.add(pair[0] if abs(first - TARGET_COUNT) <= abs(second - TARGET_COUNT) else pair[1])
            return
        trial = code | (1 << bit)
        for reading in set(c < TARGET_COUNT for c in counts(trial)):
            descend(trial if reading else code, bit - 1)

    descend(0, bits - 1)
    return kept


def kept_bands(frequencies, references, ratio=RATIO):
    """Bands the search can keep over the references, each with the references that keep it."""
    kept = {}
    for reference in references:
        for band in sorted(search_outcomes(frequencies, reference, ratio)):
            kept.setdefault(band, []).append(reference)
    return kept
