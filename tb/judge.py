# Logic bench judging

import math

LOCK_TOLERANCE_S = 20e-12


def lock_time(samples, comparisons, start, stop=None, tolerance=LOCK_TOLERANCE_S):
    """Seconds from start until lock is high and the phase error stays within tolerance to stop.

    samples are (time, lock) pairs and comparisons (time, error) pairs, both in time order.
    Returns None when the loop is not locked at stop in that sense.
    """
    if stop is None:
        stop = samples[-1][0] if samples else start
    if not stop > start:
        raise ValueError(f"empty span [{start}, {stop}]")
    held = [(t, lock) for t, lock in samples if start <= t <= stop]
    errors = [(t, e) for t, e in comparisons if start <= t <= stop]
    if not held:
        raise ValueError("no logic samples in the span")
    if not errors:
        return None

    # Find the last sample with lock low
    last_low = max((t for t, lock in held if not lock), default=None)
    if last_low is not None and last_low >= held[-1][0]:
        return None
    rise = min(t for t, lock in held if (last_low is None or t > last_low) and lock)

    # Find the last comparison outside the tolerance
    last_bad = max((t for t, e in errors if e is None or abs(e) > tolerance), default=None)
    if last_bad is not None and last_bad >= errors[-1][0]:
        return None
    settled = start if last_bad is None else min(t for t, _ in errors if t > last_bad)
    return max(rise, settled) - start


def allowed_bands(frequencies, target_hz):
    """The nearest band to the target and the next nearest, as the search may keep either."""
    if len(frequencies) < 2:
        raise ValueError("need two bands")
    for hertz in frequencies:
        if not (math.isfinite(hertz) and hertz > 0):
            raise ValueError(f"band frequency {hertz} is not a frequency")
    order = sorted(range(len(frequencies)), key=lambda k: abs(frequencies[k] - target_hz))
    return set(order[:2])


def first_time(samples, predicate, start=0.0):
    """First sample time at or after start where predicate(sample) holds, or None."""
    for sample in samples:
        if sample.time >= start and predicate(sample):
            return sample.time
    return None


def holds_from(samples, predicate, start, stop):
    """True when predicate holds for every sample in [start, stop], and there is one."""
    inside = [s for s in samples if start <= s.time <= stop]
    return bool(inside) and all(predicate(s) for s in inside)


def count_failures(lines):
    """(failed, passed, misses) from check lines 'PASS case check detail' or 'FAIL ...'."""
    failed = passed = 0
    misses = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        word = text.split(" ", 1)[0]
        if word == "PASS":
            passed += 1
        elif word == "FAIL":
            failed += 1
            misses.append(text[5:])
        else:
            raise ValueError(f"check line {number} is not PASS or FAIL: {text[:60]}")
    if failed + passed == 0:
        raise ValueError("no checks were recorded")
    return failed, passed, misses
