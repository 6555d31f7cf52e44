#!/usr/bin/env python3
# Lock window drift bench

import math
import os
import re
import resource
import sys
import time as clock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from model import bands  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

RATIO = loop.RATIO

# References of the specification, every 0.25 MHz
REFERENCE_LOW_HZ = 240e6
REFERENCE_HIGH_HZ = 250e6
REFERENCE_STEP_HZ = 0.25e6

# Temperatures: the corner's and 50 C away, inside the specification's range
TEMPERATURE_STEP_C = 50.0
TEMPERATURE_LOW_C = -40.0
TEMPERATURE_HIGH_C = 125.0
SPAN_AIM_C = TEMPERATURE_HIGH_C - TEMPERATURE_LOW_C

# The pump is matched over vmid plus or minus 0.25 V
PUMP_RANGE_V = 0.25

# Sweep of the monitor, as shares of vdd, and its step
WINDOW_SWEEP = (0.2, 0.8)
WINDOW_STEP_V = 0.0005

# First guess of the slope, to place the lock point before it is measured; the tuning flattens above vmid
GUESS_SLOPE_ABOVE_HZ_PER_V = 260e6
GUESS_SLOPE_BELOW_HZ_PER_V = 320e6
GUESS_LEAST_V = 0.03
# Probe again at the lock point when the secant puts it further than this from the guess
REFINE_V = 0.03

# Probe first the lock points this near an edge, then those that 1.5 times the largest move over the range could reach
FIRST_ROOM_V = 0.1
UNPROBED_MARGIN = 1.5
# Leave out at first the guesses this far from an edge; a guess may lie this far off its lock point
SKIP_ROOM_V = 0.12
GUESS_ERROR_V = 0.03

POINT_LINE = re.compile(r"^point (\d+) = (\S+)\s*$")
WINDOW_LINE = re.compile(r"^window = (\S+) (\S+)\s*$")

# Short probe: 12 cycles to start, 20 counted
# The amplitude control still settles over the count, and its settling moves with temperature:
# a count from cycle 10 read the drift 8% larger than one from cycle 12.
START_RISE = 12
COUNTED_CYCLES = 20
PROBE_STOP = 5.0e-9


def references(low=REFERENCE_LOW_HZ, high=REFERENCE_HIGH_HZ, step=REFERENCE_STEP_HZ):
    count = int(round((high - low) / step))
    return [low + k * step for k in range(count + 1)]


def parse_points(text, count, name="probe"):
    """Frequencies from the probe's "point K = F" lines; refuses a missing, repeated or garbled point."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT_LINE.match(line)
        if not match:
            raise RuntimeError(f"{name}: garbled line {line!r}")
        try:
            key, value = int(match.group(1)), float(match.group(2))
        except ValueError:
            raise RuntimeError(f"{name}: garbled line {line!r}") from None
        if key in found:
            raise RuntimeError(f"{name}: point {key} printed twice")
        found[key] = value
    missing = [k for k in range(count) if k not in found or not (math.isfinite(found[k]) and found[k] > 0)]
    if missing:
        raise RuntimeError(f"{name}: no frequency for points {missing}")
    if len(found) != count:
        raise RuntimeError(f"{name}: {len(found)} points printed, {count} asked for")
    return [found[k] for k in range(count)]


def parse_window(text, vdd):
    """(low, high) thresholds from the monitor sweep's "window = L H" line; refuses a missing or garbled one."""
    found = [line for line in text.splitlines() if line.startswith("window")]
    if len(found) != 1:
        raise RuntimeError(f"the monitor sweep printed {len(found)} window lines")
    match = WINDOW_LINE.match(found[0])
    if not match:
        raise RuntimeError(f"garbled window line {found[0]!r}")
    try:
        low, high = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise RuntimeError(f"garbled window line {found[0]!r}") from None
    if not 0 < low < vdd / 2 < high < vdd:
        raise RuntimeError(f"window {low} to {high} V does not straddle vmid inside the supply")
    return low, high


def other_temperatures(corner_c, step=TEMPERATURE_STEP_C, low=TEMPERATURE_LOW_C, high=TEMPERATURE_HIGH_C):
    """The corner's temperature 50 C hotter and colder, where inside the range; hotter first."""
    if not low <= corner_c <= high:
        raise ValueError(f"corner temperature {corner_c} C is outside {low} to {high} C")
    return [t for t in (corner_c + step, corner_c - step) if low <= t <= high]


def kept_references(frequencies, reference_list):
    """{band: references that keep it}, each count read at its floor or one more."""
    return bands.kept_bands(frequencies, reference_list, RATIO)


def secant_vctrl(points, target_hz):
    """vctrl for the target from the two (vctrl, frequency) points that bracket it, else the nearest two."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("need two tuning points")
    for volts, hertz in points:
        if not (math.isfinite(volts) and math.isfinite(hertz) and hertz > 0):
            raise ValueError(f"tuning point ({volts}, {hertz}) is not a frequency")
    pairs = list(zip(points, points[1:]))
    inside = [p for p in pairs if min(p[0][1], p[1][1]) <= target_hz <= max(p[0][1], p[1][1])]
    (v0, f0), (v1, f1) = inside[0] if inside else min(
        pairs, key=lambda p: min(abs(p[0][1] - target_hz), abs(p[1][1] - target_hz)))
    if f1 == f0:
        raise ValueError("the tuning is flat between two points")
    return v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0)


def local_slope(points, vctrl):
    """Slope of the tuning at vctrl: the secant of the two points nearest it, one either side where there are."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("need two tuning points")
    below = [p for p in points if p[0] <= vctrl]
    above = [p for p in points if p[0] > vctrl]
    if below and above:
        (v0, f0), (v1, f1) = below[-1], above[0]
    else:
        (v0, f0), (v1, f1) = sorted(sorted(points, key=lambda p: abs(p[0] - vctrl))[:2])
    if v1 == v0:
        raise ValueError("two tuning points at one vctrl")
    slope = (f1 - f0) / (v1 - v0)
    if not slope > 0:
        raise ValueError(f"tuning slope {slope / 1e6:.1f} MHz/V is not positive")
    return slope


def held_vctrl(vctrl, corner_hz, drifted_hz, slope):
    """vctrl that brings the drifted band back to the lock point's frequency."""
    if not slope > 0:
        raise ValueError("slope must be positive")
    return vctrl + (corner_hz - drifted_hz) / slope


def span(lock_v, held_v, step_c, vmid, pump_range=PUMP_RANGE_V, aim=SPAN_AIM_C):
    """Temperature change that takes the lock point to an edge of the pump's matched range, linear in the drift.

    Capped at the whole range; zero when the lock point already lies outside.
    """
    if step_c == 0:
        raise ValueError("the temperature step is zero")
    move = held_v - lock_v
    if move > 0:
        room = vmid + pump_range - lock_v
    else:
        room = lock_v - (vmid - pump_range)
    if room <= 0:
        return 0.0
    if move == 0:
        return aim
    return min(aim, room / abs(move) * abs(step_c))


def worst(results, vmid, pump_range=PUMP_RANGE_V, aim=SPAN_AIM_C):
    """Figures from the measured points: the worst drift, held vctrl and span over bands and directions.

    results holds dicts with band, reference_hz, lock_v, corner_hz, drifted_hz, slope, step_c.
    """
    if not results:
        raise ValueError("no drift point measured")
    spans = {"hot": [], "cold": []}
    rows = []
    for r in results:
        for key in ("band", "reference_hz", "lock_v", "corner_hz", "drifted_hz", "slope", "step_c"):
            if key not in r:
                raise ValueError(f"drift point lacks {key}")
            if key != "band" and not math.isfinite(r[key]):
                raise ValueError(f"drift point's {key} is not finite")
        held = held_vctrl(r["lock_v"], r["corner_hz"], r["drifted_hz"], r["slope"])
        degrees = span(r["lock_v"], held, r["step_c"], vmid, pump_range, aim)
        spans["hot" if r["step_c"] > 0 else "cold"].append(degrees)
        rows.append(dict(r, held_v=held, span_c=degrees))
    figures = {
        "drift_pct": max(abs(100 * (r["drifted_hz"] - r["corner_hz"]) / r["corner_hz"]) for r in rows),
        "drift_mv": max(abs(r["held_v"] - r["lock_v"]) for r in rows) * 1e3,
        "lock_low_mv": (min(r["lock_v"] for r in rows) - vmid) * 1e3,
        "lock_high_mv": (max(r["lock_v"] for r in rows) - vmid) * 1e3,
        "held_low_mv": (min(r["held_v"] for r in rows) - vmid) * 1e3,
        "held_high_mv": (max(r["held_v"] for r in rows) - vmid) * 1e3,
        "span_c": min(r["span_c"] for r in rows),
    }

    # Keep the sign of the largest change each way, the positive on a tie
    for direction, hot in (("hot", True), ("cold", False)):
        chosen = [r for r in rows if (r["step_c"] > 0) == hot]
        if chosen:
            change = max((r["drifted_hz"] - r["corner_hz"] for r in chosen), key=lambda x: (abs(x), x))
            move = max((r["held_v"] - r["lock_v"] for r in chosen), key=lambda x: (abs(x), x))
            figures[f"drift_{direction}_mhz"] = change / 1e6
            figures[f"drift_{direction}_mv"] = move * 1e3
    for direction, values in spans.items():
        if values:
            figures[f"span_{direction}_c"] = min(values)
    return figures, rows


def room(lock_v, vmid, pump_range=PUMP_RANGE_V):
    """Distance from a lock point to the nearer edge of the pump's matched range."""
    return pump_range - abs(lock_v - vmid)


def first_batch(rooms, limit=FIRST_ROOM_V):
    """Points within limit of an edge, or the nearest one when none is."""
    if not rooms:
        raise ValueError("no lock point")
    chosen = [k for k, r in enumerate(rooms) if r < limit]
    return chosen or [min(range(len(rooms)), key=lambda k: rooms[k])]


def second_batch(rooms, first, rate, aim=SPAN_AIM_C, margin=UNPROBED_MARGIN):
    """Points not yet probed that margin times the largest move over the whole range could bring to an edge."""
    if not (math.isfinite(rate) and rate >= 0):
        raise ValueError(f"drift rate {rate} is not a rate")
    reach = margin * rate * aim
    return [k for k, r in enumerate(rooms) if k not in first and r < reach]


class Bench(loop.Bench):
    NAME = "drift"
    HOLD_DIVIDER = True

    def __init__(self):
        super().__init__()
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.measured = {}

    def probe_deck(self, settings):
        """Clock path with its real loads: one run per (band, vctrl, temperature)."""
        runs = []
        for index, (band, vctrl, temperature) in enumerate(settings):
            codes = self.codes(band, DIVIDER_BAND[band])
            alters = [f"option temp={temperature:g}"]
            alters += [f"alter v_{n} = {self.vdd * b}" for n, b in codes.items()]
            alters.append(f"alter v_vctrl = {vctrl:.6f}")
            runs.append("\n".join(alters) + f"""
tran 1p {PROBE_STOP} 0 {loop.TRANSISTOR_STEP}
let tank = v(xclock.vco_p) - v(xclock.vco_n)
meas tran t_start when tank=0 rise={START_RISE}
meas tran t_stop when tank=0 rise={START_RISE + COUNTED_CYCLES}
let f_{index} = {COUNTED_CYCLES} / (t_stop - t_start)
echo "point {index} = $&f_{index}"
destroy all
reset""")
        return f"""* Curlew VCO drift probe
{self.includes()}
{loop.OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources({n: 0 for n in loop.LEVEL_NAMES})}
{self.level_sources({"en": 1})}
v_vctrl vctrl_drive 0 {self.vmid}
r_vctrl vctrl_drive vctrl 100
* Hold vctrl as the filter's C2 does; without it the operating point fails at fast
c_vctrl vctrl 0 0.5p
{loop.clock_top("vdd")}
.ic v(xclock.vco_p)={self.vdd + 0.02} v(xclock.vco_n)={self.vdd - 0.02}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""

    def measure(self, name, settings):
        """Frequencies of (band, vctrl, temperature) settings, each probed once."""
        wanted = list(dict.fromkeys(s for s in settings if s not in self.measured))
        if wanted:
            found = parse_points(self.simulate(name, self.probe_deck(wanted)), len(wanted), name)
            for setting, hertz in zip(wanted, found):
                self.measured[setting] = hertz
                print(f"drift: band {setting[0]} at {setting[1]:.4f} V, {setting[2]:g} C: "
                      f"{hertz / 1e9:.5f} GHz", file=sys.stderr, flush=True)
        return [self.measured[s] for s in settings]

    def vmid_frequency(self, code):
        return self.measure(f"band{code}", [(code, round(self.vmid, 6), self.temperature)])[0]

    def guess(self, band, reference_hz):
        """vctrl near the reference's lock point on a band, from its frequency at vmid."""
        target = RATIO * reference_hz
        change = target - self.vmid_frequency(band)
        offset = change / (GUESS_SLOPE_ABOVE_HZ_PER_V if change > 0 else GUESS_SLOPE_BELOW_HZ_PER_V)
        # Keep the guess far enough from vmid for a secant
        offset = math.copysign(max(abs(offset), GUESS_LEAST_V), offset)
        return round(self.vmid + offset, 4)

    def window(self):
        """vctrl_mon's thresholds at the corner, from a DC sweep of vctrl."""
        deck = f"""* Curlew monitor thresholds
{self.includes(clock_path=False)}
vdd vdd 0 {self.vdd}
{self.level_sources({"en": 1})}
xbias vdd 0 en nbias pbias vco_node div_node cp_node out_node bias_cgm
* Load the bias outputs as the monitor bench does
xvco vco_node vco_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcp cp_node cp_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout out_node out_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv div_node div_node vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
v_vctrl vctrl_drive 0 {self.vmid}
r_vctrl vctrl_drive vctrl 1k
xmonitor vdd 0 en nbias vctrl hi lo vctrl_mon
chi hi 0 5f
clo lo 0 5f
.control
set num_threads=1
dc v_vctrl {WINDOW_SWEEP[0] * self.vdd:.4f} {WINDOW_SWEEP[1] * self.vdd:.4f} {WINDOW_STEP_V}
meas dc high_v when v(hi)={self.vdd / 2} rise=1
meas dc low_v when v(lo)={self.vdd / 2} fall=1
echo "window = $&low_v $&high_v"
.endc
.end
"""
        return parse_window(self.simulate("window", deck), self.vdd)

    def place(self, index, points, tunings, probes, low_v, high_v, locks, targets, searched):
        """A point's lock vctrl and frequency, or its probe at the window's edge where it locks beyond."""
        band, reference_hz, _ = points[index]
        lock_v = secant_vctrl(tunings[index], RATIO * reference_hz)
        searched[index] = lock_v
        if low_v <= lock_v <= high_v:
            locks[index] = lock_v
            targets[index] = RATIO * reference_hz
        else:
            locks[index] = probes[index]
            targets[index] = self.measured[(band, probes[index], self.temperature)]
            print(f"drift: band {band} at {reference_hz / 1e6:.2f} MHz locks at {lock_v:.4f} V, beyond the "
                  f"window; taken at {probes[index]:.4f} V", file=sys.stderr, flush=True)

    def drift_results(self, name, indices, points, probes, tunings, locks, targets, hotter_colder):
        """Probe the chosen points at each other temperature and carry each drift to its lock point."""
        drifted = self.measure(name, [(points[i][0], probes[i], t) for i in indices for t in hotter_colder])
        results = []
        for n, index in enumerate(indices):
            band, reference_hz, _ = points[index]
            slope = local_slope(tunings[index], locks[index])
            at_probe = self.measured[(band, probes[index], self.temperature)]
            for k, temperature in enumerate(hotter_colder):
                change = drifted[n * len(hotter_colder) + k] - at_probe
                results.append({"band": band, "reference_hz": reference_hz, "lock_v": locks[index],
                                "corner_hz": targets[index], "drifted_hz": targets[index] + change,
                                "slope": slope, "step_c": temperature - self.temperature})
        return results

    def run(self):
        started = clock.time()
        hotter_colder = other_temperatures(self.temperature)
        print(f"drift: {self.temperature:g} C against {', '.join(f'{t:g}' for t in hotter_colder)} C",
              file=sys.stderr, flush=True)

        # Measure the window
        low_v, high_v = self.window()
        print(f"drift: window {low_v:.4f} to {high_v:.4f} V", file=sys.stderr, flush=True)

        # Find the bands that the search can keep
        kept = kept_references(loop.LazyBank(self.vmid_frequency, 16), references())
        print("drift: kept bands " + ", ".join(
            f"{b} ({min(r) / 1e6:.2f} to {max(r) / 1e6:.2f} MHz)" for b, r in sorted(kept.items())),
            file=sys.stderr, flush=True)

        # Guess the lowest and highest lock point of each band
        points = []
        for band, refs in sorted(kept.items()):
            for reference_hz in sorted({min(refs), max(refs)}):
                points.append((band, reference_hz, self.guess(band, reference_hz)))

        # Probe at the corner's temperature the guesses near an edge
        near = [i for i, (_, _, guess) in enumerate(points) if room(guess, self.vmid) < SKIP_ROOM_V]
        if not near:
            near = [min(range(len(points)), key=lambda i: room(points[i][2], self.vmid))]
        self.measure("lock_points", [(points[i][0], points[i][2], self.temperature) for i in near])
        tunings = {i: [(self.vmid, self.vmid_frequency(points[i][0])),
                       (points[i][2], self.measured[(points[i][0], points[i][2], self.temperature)])] for i in near}

        # Probe again at the lock point where the guess was far, or at the window's edge where it lies beyond
        again = []
        for index in near:
            band, reference_hz, guess = points[index]
            lock_v = secant_vctrl(tunings[index], RATIO * reference_hz)
            held = min(max(lock_v, low_v), high_v)
            if held != lock_v:
                again.append((index, round(held, 4)))
            elif abs(lock_v - guess) > REFINE_V:
                again.append((index, round(lock_v, 4)))
        refined = self.measure("lock_points_again", [(points[i][0], v, self.temperature) for i, v in again])
        probes = {i: points[i][2] for i in range(len(points))}
        for (index, volts), hertz in zip(again, refined):
            tunings[index].append((volts, hertz))
            probes[index] = volts

        # Take the lock point, or the window's edge where the logic steps the band instead
        locks, targets, searched = {}, {}, {}
        for index in near:
            self.place(index, points, tunings, probes, low_v, high_v, locks, targets, searched)

        # Probe the points nearest an edge at each other temperature
        rooms = {i: room(v, self.vmid) for i, v in locks.items()}
        first = [near[k] for k in first_batch([rooms[i] for i in near])]
        results = self.drift_results("drift_points", first, points, probes, tunings, locks, targets, hotter_colder)

        # Probe the others that the largest move seen could still bring to an edge, guesses allowing for their error
        rate = max(abs(r["held_v"] - r["lock_v"]) / abs(r["step_c"]) for r in worst(results, self.vmid)[1])
        guessed = {i: room(points[i][2], self.vmid) - GUESS_ERROR_V for i in range(len(points)) if i not in near}
        reach_rooms = [rooms.get(i, guessed.get(i)) for i in range(len(points))]
        second = second_batch(reach_rooms, first, rate)
        fresh = [i for i in second if i not in near]
        self.measure("more_points", [(points[i][0], points[i][2], t) for i in fresh
                                     for t in [self.temperature] + hotter_colder])
        for index in fresh:
            tunings[index] = [(self.vmid, self.vmid_frequency(points[index][0])),
                              (points[index][2], self.measured[(points[index][0], points[index][2], self.temperature)])]
            self.place(index, points, tunings, probes, low_v, high_v, locks, targets, searched)
        results += self.drift_results("more_drift_points", second, points, probes, tunings, locks, targets,
                                      hotter_colder)
        unprobed = sorted(set(range(len(points))) - set(first) - set(second))
        for index in unprobed:
            print(f"drift: band {points[index][0]} at {points[index][1] / 1e6:.2f} MHz not probed: "
                  f"{reach_rooms[index] * 1e3:.0f} mV from an edge against {rate * SPAN_AIM_C * 1e3:.0f} mV "
                  f"over the range", file=sys.stderr, flush=True)

        # Print the worst
        figures, rows = worst(results, self.vmid)
        for r in rows:
            print(f"drift: band {r['band']} at {r['reference_hz'] / 1e6:.2f} MHz, lock {r['lock_v']:.4f} V, "
                  f"{r['step_c']:+g} C: {(r['drifted_hz'] - r['corner_hz']) / 1e6:+.2f} MHz, "
                  f"held at {r['held_v']:.4f} V, span {r['span_c']:.0f} C", file=sys.stderr, flush=True)
        # Take the guess for a point never probed
        every_search = [searched.get(i, points[i][2]) for i in range(len(points))]
        every_lock = [locks.get(i, min(max(points[i][2], low_v), high_v)) for i in range(len(points))]
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures.update({
            "window_low_mv": (low_v - self.vmid) * 1e3,
            "window_high_mv": (high_v - self.vmid) * 1e3,
            "search_low_mv": (min(every_search) - self.vmid) * 1e3,
            "search_high_mv": (max(every_search) - self.vmid) * 1e3,
            "lock_low_mv": (min(every_lock) - self.vmid) * 1e3,
            "lock_high_mv": (max(every_lock) - self.vmid) * 1e3,
            "unprobed_points": len(unprobed),
            "kept_bands": len(kept),
            "probes": len(self.measured),
            "cpu_s": usage.ru_utime + usage.ru_stime,
            "wall_s": clock.time() - started,
        })
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        Bench().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
