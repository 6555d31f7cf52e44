"""Waveform measurements."""

import math
import os

import numpy as np

EDGES = ("rise", "fall")


def _trace(time, value):
    """Return time and value as float arrays of one length, two samples or more."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} samples, value has {len(value)}")
    if len(time) < 2:
        raise ValueError(f"need at least 2 samples, got {len(time)}")
    return time, value


def _check_window(time, start, stop):
    """Refuse an empty window or one reaching outside the data."""
    if not start < stop:
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window [{start}, {stop}] is outside the data [{time[0]}, {time[-1]}]")


def _window(time, value, start, stop):
    """Return the samples of a trace inside [start, stop], ends interpolated."""
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(
        ([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return window_time, window_value


def _is_number(text):
    """Return whether text parses as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


def _count(count, name):
    """Return count as a positive int."""
    if count != int(count) or count < 1:
        raise ValueError(f"{name} must be a positive whole number, got {count}")
    return int(count)


def _bands(low_hz, high_hz):
    """Return band ends as float arrays, each band's low at or below its high."""
    low = np.asarray(low_hz, dtype=float)
    high = np.asarray(high_hz, dtype=float)
    if low.ndim != 1 or high.ndim != 1:
        raise ValueError("band ends must be one-dimensional")
    if len(low) != len(high):
        raise ValueError(f"{len(low)} band lows but {len(high)} band highs")
    if len(low) == 0:
        raise ValueError("no bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band ends must be finite")
    # Reject swapped ends, which would read as a gap.
    swapped = np.flatnonzero(high < low)
    if len(swapped):
        raise ValueError(f"band {swapped[0]} has its high below its low")
    return low, high


def read_wrdata(path, names):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed "time" and by each requested name. A name
    matches its header column exactly, in any case, or as a node inside v().
    Rows with an equal time stamp merge into the last of them.
    """
    if isinstance(names, str):
        names = [names]
    if not os.path.isfile(path):
        raise ValueError(f"no wrdata file at {path}")

    # Read nonblank lines
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check header
    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line (set wr_vecnames)")
    if header.count(header[0]) > 1:
        raise ValueError(f"{path}: scale repeated per vector (set wr_singlescale)")
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines) - 1} data rows, need at least 2")

    # Parse table
    try:
        table = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != len(header):
        raise ValueError(
            f"{path}: {table.shape[1]} columns but {len(header)} names in the header")
    if not np.all(np.isfinite(table)):
        row = np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]
        raise ValueError(f"{path}: non-finite value in data row {row + 1}")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        row = np.flatnonzero(step < 0)[0]
        raise ValueError(f"{path}: time runs backwards at data row {row + 2}")

    # Merge equal stamps
    # ngspice repeats a stamp on very small steps; the last row of a run is kept.
    table = table[np.append(step > 0, True)]
    if len(table) < 2:
        raise ValueError(f"{path}: {len(table)} distinct time stamps, need at least 2")

    # Pick columns
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), index)
    result = {"time": table[:, 0].copy()}
    for name in names:
        key = name.lower()
        index = columns.get(key, columns.get(f"v({key})"))
        if index is None:
            raise ValueError(f"{path}: no vector {name!r}; the file has {header}")
        result[name] = table[:, index].copy()
    return result


def crossings(time, value, level, edge):
    """Return the times where value crosses level on edge "rise" or "fall"."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    time, value = _trace(time, value)

    # Find state changes, a sample at the level counting as high
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate t = t0 + (t1 - t0) (level - v0) / (v1 - v0)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def frequency(time, value, level, cycles):
    """Return the mean frequency in Hz over the last whole cycles between rising crossings."""
    cycles = _count(cycles, "cycles")
    rises = crossings(time, value, level, "rise")
    if len(rises) < cycles + 1:
        raise ValueError(f"{len(rises)} rising crossings, need {cycles + 1}")

    # Count f = cycles / span
    return cycles / (rises[-1] - rises[-1 - cycles])


def edge_offsets(reference_edges, feedback_edges):
    """Return (reference times, feedback minus reference) for matched edges.

    A reference edge is matched to its nearest feedback edge when that lies
    within half the median reference period; a lagging feedback is positive.
    """
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    feedback = np.sort(np.asarray(feedback_edges, dtype=float))
    if len(reference) < 2:
        raise ValueError(f"{len(reference)} reference edges, need at least 2")
    if len(feedback) == 0:
        return np.array([]), np.array([])

    # Find nearest feedback edge
    after = np.clip(np.searchsorted(feedback, reference), 0, len(feedback) - 1)
    before = np.clip(after - 1, 0, len(feedback) - 1)
    offset_after = feedback[after] - reference
    offset_before = feedback[before] - reference
    offset = np.where(np.abs(offset_before) < np.abs(offset_after), offset_before, offset_after)

    # Keep edges within half a period
    period = np.median(np.diff(reference))
    matched = np.abs(offset) < period / 2
    return reference[matched], offset[matched]


def window_offsets(reference_edges, feedback_edges, count):
    """Return the offsets of the last count reference edges, feedback minus reference.

    Each of those reference edges must have a feedback edge within half the
    median reference period; a missing or stopped feedback fails rather than
    reading as zero wander.
    """
    count = _count(count, "count")
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    if len(reference) < count:
        raise ValueError(f"{len(reference)} reference edges, need {count}")
    times, offsets = edge_offsets(reference, feedback_edges)

    # Check every edge in the window matched
    last = reference[-count:]
    missing = np.flatnonzero(~np.isin(last, times))
    if len(missing):
        raise ValueError(
            f"{len(missing)} of the last {count} reference edges have no feedback edge, "
            f"the first at {last[missing[0]]} s")
    return offsets[-count:]


def wander(offsets, count):
    """Return the peak-to-peak of the last count offsets."""
    offsets = np.asarray(offsets, dtype=float)
    count = _count(count, "count")
    if len(offsets) < count:
        raise ValueError(f"{len(offsets)} offsets, need {count}")
    last = offsets[-count:]
    return float(np.max(last) - np.min(last))


def ppm_error(measured_hz, target_hz):
    """Return (measured / target - 1) * 1e6."""
    if not (math.isfinite(measured_hz) and math.isfinite(target_hz)):
        raise ValueError(f"non-finite frequency: measured {measured_hz}, target {target_hz}")
    if not target_hz > 0:
        raise ValueError(f"target must be positive, got {target_hz}")
    return (measured_hz / target_hz - 1) * 1e6


def average_power(time, current, vdd, start, stop):
    """Return the mean of vdd * current over [start, stop] by the trapezoid rule.

    current is the current drawn from the supply, positive; ngspice's i() of
    the supply source is negative and must be negated first.
    """
    time, current = _trace(time, current)
    window_time, window_current = _window(time, current, start, stop)

    # Integrate P = vdd * I
    power = vdd * window_current
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(window_time))
    mean = energy / (stop - start)

    # A negative mean means the current's sign is flipped.
    if mean < 0:
        raise ValueError(f"negative mean power {mean} W: pass the current drawn from the supply")
    return float(mean)


def differential_swing(time, positive, negative, start, stop):
    """Return the worst cycle's max minus min of positive - negative.

    Cycles run between rising zero crossings of the difference; only whole
    cycles inside [start, stop] count, and the smallest swing is returned.
    """
    time, positive = _trace(time, positive)
    _, negative = _trace(time, negative)
    window_time, difference = _window(time, positive - negative, start, stop)

    # Delimit cycles by rising zero crossings
    rises = crossings(window_time, difference, 0.0, "rise")
    if len(rises) < 3:
        raise ValueError(f"{max(len(rises) - 1, 0)} whole cycles in the window, need 2")

    # Take the worst cycle's max minus min
    swings = []
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = difference[(window_time >= first) & (window_time <= last)]
        swings.append(np.max(cycle) - np.min(cycle))
    return float(np.min(swings))


def band_overlap_pct(low_hz, high_hz):
    """Return each adjacent pair's overlap as a % of the band step; negative is a gap."""
    low, high = _bands(low_hz, high_hz)
    if len(low) < 2:
        raise ValueError("need at least 2 bands")

    # Check centres ascend
    centre = (low + high) / 2
    step = np.diff(centre)
    if not np.all(step > 0):
        band = np.flatnonzero(step <= 0)[0]
        raise ValueError(f"band centres not increasing at band {band + 1}")

    # Overlap = 100 (high[k] - low[k+1]) / (centre[k+1] - centre[k])
    return list(100 * (high[:-1] - low[1:]) / step)


def worst_overlap_pct(low_hz, high_hz):
    """Return the smallest adjacent-band overlap in % of the band step."""
    return float(min(band_overlap_pct(low_hz, high_hz)))


def coverage(low_hz, high_hz):
    """Return (lowest, highest) frequency reached over all bands."""
    low, high = _bands(low_hz, high_hz)
    return float(np.min(low)), float(np.max(high))


def settle_time(time, value, final, tolerance):
    """Return the first time after which |value - final| stays within tolerance."""
    time, value = _trace(time, value)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")

    # Find the last sample outside the band
    outside = np.flatnonzero(np.abs(value - final) > tolerance)
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(value) - 1:
        raise ValueError(f"never settles: the last sample is {value[-1] - final} from final")

    # Interpolate entry into the band
    edge = final + tolerance if value[last] > final else final - tolerance
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    return float(t0 + (t1 - t0) * (edge - v0) / (v1 - v0))
