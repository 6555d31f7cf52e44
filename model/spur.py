"""Reference spur and static phase error measurements."""

import math

import numpy as np

from model import measure


def _trace(time, value):
    """Return time and value as finite float arrays of one length, rising in time."""
    time, value = measure._trace(time, value)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise at every sample")
    return time, value


def _window(time, value, start, stop):
    """Return the samples inside [start, stop], ends interpolated."""
    if not start < stop:
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return window_time, window_value


def _integral(time, value):
    """Return the integral of a piecewise-linear trace."""
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)))


def _phasor_integral(time, value, omega):
    """Return the integral of value(t) exp(-j omega t) with value linear between samples."""
    t0, t1 = time[:-1], time[1:]
    v0, v1 = value[:-1], value[1:]
    h = t1 - t0
    slope = (v1 - v0) / h
    e0 = np.exp(-1j * omega * t0)
    e1 = np.exp(-1j * omega * t1)
    jw = 1j * omega

    # Integrate (v0 + slope (t - t0)) exp(-j w t) over each segment exactly
    return complex(np.sum((v0 * e0 - v1 * e1) / jw + slope * (e0 - e1) / (jw * jw)))


def fundamental(time, value, frequency, start, cycles):
    """Return the peak amplitude of value's component at frequency over whole cycles from start.

    A straight drift is taken out first: the line through the means of the first and the last
    cycle, which leaves a periodic part untouched.
    """
    time, value = _trace(time, value)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    if cycles != int(cycles) or cycles < 2:
        raise ValueError(f"need a whole number of cycles, at least 2, got {cycles}")
    cycles = int(cycles)
    period = 1 / frequency
    stop = start + cycles * period
    window_time, window_value = _window(time, value, start, stop)
    if len(window_time) < 16 * cycles:
        raise ValueError(f"{len(window_time)} samples over {cycles} cycles, need 16 a cycle")

    # Take out the drift between the first and last cycle
    first = _integral(*_window(window_time, window_value, start, start + period)) / period
    last = _integral(*_window(window_time, window_value, stop - period, stop)) / period
    slope = (last - first) / ((cycles - 1) * period)
    flat = window_value - slope * (window_time - start)

    # Take the Fourier coefficient c = (2 / T) integral v exp(-j w t) dt
    omega = 2 * math.pi * frequency
    coefficient = 2 / (stop - start) * _phasor_integral(window_time, flat, omega)
    return abs(coefficient)


def cycle_charges(time, current, edges, lead):
    """Return the charge of current between successive edges, each window opened lead before its edge."""
    time, current = _trace(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise ValueError("need at least 2 edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges do not rise")
    charges = []
    for first, second in zip(edges[:-1], edges[1:]):
        charges.append(_integral(*_window(time, current, first - lead, second - lead)))
    return charges


def zero_offset(offsets, charges):
    """Return the offset at which the net charge per cycle is zero, interpolated between the two offsets
    that bracket it.

    Offsets are feedback minus reference, so a later feedback lengthens the up pulse and the charge
    must rise with the offset: its fitted slope must be positive and it must cross zero once.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or charges.ndim != 1 or len(offsets) != len(charges):
        raise ValueError("offsets and charges must be one list each, of one length")
    if len(offsets) < 2:
        raise ValueError(f"need at least 2 offsets, got {len(offsets)}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two runs share one offset")
    if not np.polyfit(offsets, charges, 1)[0] > 0:
        raise ValueError("net charge does not rise with the offset")

    # Find the one pair that brackets the zero
    zeros = []
    for k in range(len(offsets) - 1):
        q0, q1 = charges[k], charges[k + 1]
        if q0 == 0:
            zeros.append(float(offsets[k]))
        elif q0 < 0 < q1 or q1 < 0 < q0:
            zeros.append(float(offsets[k] - q0 * (offsets[k + 1] - offsets[k]) / (q1 - q0)))
    if charges[-1] == 0:
        zeros.append(float(offsets[-1]))
    if not zeros:
        raise ValueError(f"the net charge has no zero between offsets {offsets[0]} and {offsets[-1]}")
    if len(zeros) > 1:
        raise ValueError(f"the net charge crosses zero {len(zeros)} times")
    return zeros[0]


def charge_slope(offsets, charges):
    """Return the least-squares slope of net charge against offset: the pump current."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise ValueError("need at least 2 offsets with a charge each")
    if np.ptp(offsets) == 0:
        raise ValueError("offsets are all equal")
    return float(np.polyfit(offsets, charges, 1)[0])


def sideband_dbc(kvco_hz_per_v, amplitude_v, reference_hz):
    """Return the reference sideband in dBc by narrowband FM: 20 log10(Kvco A1 / (2 fref))."""
    for name, value in (("Kvco", kvco_hz_per_v), ("amplitude", amplitude_v), ("reference", reference_hz)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if kvco_hz_per_v == 0:
        raise ValueError("Kvco is zero")
    if not amplitude_v > 0:
        raise ValueError(f"ripple amplitude must be positive, got {amplitude_v}")
    if not reference_hz > 0:
        raise ValueError(f"reference must be positive, got {reference_hz}")
    deviation = abs(kvco_hz_per_v) * amplitude_v / reference_hz
    if deviation > 0.2:
        raise ValueError(f"modulation index {deviation:.3f} is not narrowband")
    return 20 * math.log10(deviation / 2)
