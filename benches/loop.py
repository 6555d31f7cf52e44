#!/usr/bin/env python3
# Closed-loop bench

import math
import os
import re
import resource
import subprocess
import sys
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure  # noqa: E402
from model import bands  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402
from model import gain_table, pll  # noqa: E402

REFERENCE_HZ = 250e6
RATIO = 32
TARGET_HZ = REFERENCE_HZ * RATIO
PERIOD = 1 / REFERENCE_HZ
PHASE_ERROR_RAD = 0.5
PRESET_TOLERANCE_RAD = 0.05
# Largest step of the one retry after a time-step failure, as a share of the deck's
RETRY_STEP_SCALE = 0.975
STEP_FAILURE = "Timestep too small"
OPTIONS = ".option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15"
TRANSISTOR_STEP = 4e-12
# The transistor blocks' edges, not this limit, set most of the behavioural run's steps
# (11.9 ps on average at slow); at 10 ps its settling run took 68,000 steps at typ, at 40 ps 49,000 at slow
BEHAVIOURAL_STEP = 40e-12
EDGE = 50e-12
WINDOW_COUNT_CYCLES = bands.WINDOW_COUNT_CYCLES

# Run lengths in reference cycles after the first comparison
SETTLE_CYCLES = 140
JUDGE_CYCLES = 20

# Reference edges and the release of the dividers
# ilfd_buf's output starts toggling about 10 ns after the start at slow, so release at 17 ns.
FIRST_EDGE = 1e-9
RELEASE_COMMAND = 14e-9
DIVIDER_RELEASE = 17e-9
PHASE_STEP_AT = 18e-9
FIRST_COMPARISON = 21e-9
RELEASE_RUN = 30e-9
RELEASE_GUARD = PERIOD / 8

# Tuning points on the kept band, beside vmid, for the preset
TUNING_OFFSETS = (-0.3, -0.15, 0.15, 0.3)
TUNING_MARGIN = 0.2

# Behavioural oscillator's table: the fitted tuning curve every 5 mV
TABLE_SPACING = 5e-3

# Stand-ins of the settling run for the blocks whose outputs the loop never reads.
# lock_det keeps its input stages, so ref_int, fb_int, up and dn carry their loads. With an ideal
# supply nothing else of it reaches the loop, and it cost 40% of the run's CPU time.
STAND_INS = {
    "lock_det": """.subckt lock_det vdd vss ref fb up dn phase_ok
* Keep the gates that load ref, fb, up and dn, and tie their other inputs
x13 refarm ref refarmn vdd vss sg13g2_nand2_1
x12 refsetn refarm ref vdd vss sg13g2_nand2_1
x18 fbarm fb fbarmn vdd vss sg13g2_nand2_1
x17 fbsetn fbarm fb vdd vss sg13g2_nand2_1
x22 upn up vdd vss sg13g2_inv_1
x26 up_alone dn_late up vdd vss sg13g2_nor2b_1
x24 dnn dn vdd vss sg13g2_inv_1
x27 dn_alone up_late dn vdd vss sg13g2_nor2b_1
rrefarm refarmn vdd 1meg
rfbarm fbarmn vdd 1meg
rup up_late vss 1meg
rdn dn_late vss 1meg
rok phase_ok vss 1meg
.ends lock_det
""",
}
SETTLE_NETLIST = "cells_settle.spice"

# The settling run's release delay: the first two buffers load ref_buf as in the design, and a
# copy of the reference comes through a short chain of its own (the reference's two inverters
# and two buffers) onto the last two. The release run carries the same short chain beside the
# design's and times the copy's shift from the two: rising and falling edges each their own.
CHAIN_KEPT = ("xref_dly1", "xref_dly2", "xref_dly13", "xref_dly14")
CHAIN_FROM, CHAIN_TO = "ref_dly2", "ref_dly12"
CHAIN_LENGTH = 14
# The loads that trim the design's delay go with the middle of the chain
CHAIN_LOADS = "xref_load"
COPY_OUT = "late_out"
CHAIN_WAVES = [f"v({COPY_OUT})", f"v(xana.{CHAIN_TO})"]
SETTLE_ANALOG = "curlew_analog_settle.spice"
# Edges after this are steady; the spread of the delays must stay within the tolerance
# The design's chain itself moves by up to 1.3 ps from edge to edge at slow, with the state of
# the nodes it loads; 2 ps bounds the copy's error at 1 ps, a tenth of the lock rows' wander.
CHAIN_AFTER = 5e-9
CHAIN_SPREAD = 2e-12

WAVES = ["v(xana.ref_int)", "v(xana.fb_int)", "v(vctrl)", "i(vdd)"]
CLOCK_WAVES = ["v(clkp)", "v(clkn)"]
LEVEL_NAMES = ["band3", "band2", "band1", "band0", "div_band1", "div_band0"]


# Load the outputs as the loop does: 150 fF a side, div16 driving 5 fF
OUTPUT_LOADS = """cclkp clkp 0 150f
cclkn clkn 0 150f
cfb fb 0 5f"""

# Whole analog top with its loads
ANALOG_TOP = """xana vdd 0 en ref band3 band2 band1 band0 div_band1 div_band0 trim2 trim1 trim0
+ en_vco en_div en_cp en_out div_rst hold clkp clkn fb clk_ctrl fb_half phase_ok vctrl_hi vctrl_lo vctrl
+ curlew_analog
""" + OUTPUT_LOADS


def cpu_seconds():
    """CPU time of this script and the simulations it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def clock_top(divider_reset):
    """Bias and the clock path with their loads; divider_reset is the net on div16's reset."""
    return f"""xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xclock vdd 0 en en en vctrl band3 band2 band1 band0 div_band1 div_band0 {divider_reset}
+ ivr_vco ivr_div ivr_out clkp clkn fb curlew_clock
{OUTPUT_LOADS}"""


def band_count(frequency_hz, reference_hz=REFERENCE_HZ):
    return bands.band_count(frequency_hz, reference_hz, RATIO)


def search_band(frequencies, reference_hz=REFERENCE_HZ, ascending=True):
    return bands.search_band(frequencies, reference_hz, ascending, RATIO)


def solve_vctrl(points, target_hz=TARGET_HZ):
    """Control voltage for the target from (vctrl, frequency) points by a quadratic fit."""
    if len(points) < 3:
        raise ValueError("need three tuning points")
    points = sorted(points)
    volts = [p[0] for p in points]
    hertz = [p[1] for p in points]
    for value in volts + hertz:
        if not math.isfinite(value):
            raise ValueError("tuning point is not finite")

    # Fit f = a v^2 + b v + c through the three nearest points
    nearest = sorted(points, key=lambda p: abs(p[1] - target_hz))[:3]
    (v0, f0), (v1, f1), (v2, f2) = sorted(nearest)
    d01 = (f1 - f0) / (v1 - v0)
    d12 = (f2 - f1) / (v2 - v1)
    a = (d12 - d01) / (v2 - v0)
    b = d01 - a * (v0 + v1)
    c = f0 - a * v0 * v0 - b * v0

    # Take the root inside the fitted span
    if abs(a) * (v2 - v0) < 1e-6 * abs(b):
        roots = [(target_hz - c) / b]
    else:
        disc = b * b - 4 * a * (c - target_hz)
        if disc < 0:
            raise ValueError("target frequency is outside the tuning points")
        roots = [(-b + s * math.sqrt(disc)) / (2 * a) for s in (1, -1)]
    span = (volts[0] - 0.2, volts[-1] + 0.2)
    inside = [v for v in roots if span[0] <= v <= span[1]]
    if not inside:
        raise ValueError("target frequency is outside the tuning points")
    return min(inside, key=lambda v: abs(v - v1))


def tuning_table(points, spacing=0.01):
    """Sorted (vctrl, frequency) points, strictly rising in vctrl, the later of two close points kept."""
    kept = []
    for volts, hertz in points:
        if not (math.isfinite(volts) and math.isfinite(hertz) and hertz > 0):
            raise ValueError(f"tuning point ({volts}, {hertz}) is not a frequency")
        kept = [p for p in kept if abs(p[0] - volts) >= spacing]
        kept.append((volts, hertz))
    if len(kept) < 2:
        raise ValueError("need two tuning points for a table")
    return sorted(kept)


def curve_table(frequency, low, high, spacing=TABLE_SPACING):
    """(vctrl, frequency) points of a tuning curve from low to high, at most spacing apart."""
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise ValueError(f"tuning span [{low}, {high}] is empty")
    count = int(math.ceil((high - low) / spacing)) + 1
    return tuning_table([(v, frequency(v)) for v in np.linspace(low, high, count)], spacing / 2)


def choose_shift(feedback_edges, wanted, release=DIVIDER_RELEASE, comparison=FIRST_COMPARISON,
                 period=PERIOD, guard=RELEASE_GUARD):
    """(shift, first fall shift) of the reference that puts the wanted error on a later feedback edge.

    The PFD starts with the divider and compares the first feedback edge with the unshifted
    reference, so the wanted error is set on a later edge, and the first falling edge after the
    shift stays at least guard after the feedback edge before it.
    """
    edges = sorted(t for t in feedback_edges if t > release)
    for k in range(1, len(edges)):
        shift = edges[k] - wanted - comparison
        if shift < -period / 2:
            continue
        if shift >= period:
            break
        rise = comparison + shift
        fall = max(comparison - period / 2 + shift / 2, edges[k - 1] + guard)
        if fall - release >= period / 4 and rise - fall >= period / 4:
            return shift, fall - (comparison - period / 2)
    raise ValueError(f"no feedback edge of {len(edges)} after the release can take a {wanted * 1e12:.0f} ps error")


def release_shift(reference_edges, feedback_edges, wanted, release=DIVIDER_RELEASE, comparison=FIRST_COMPARISON,
                  period=PERIOD):
    """(shift, first fall shift) from the edges of an unshifted release run, in the PFD's time.

    The PFD's reference comes through the buffer and the release-latency delay, up to half a
    period behind the source. The divider starts on the undelayed edge, so every feedback edge
    after the source's releasing edge counts.
    """
    reference = list(reference_edges)
    if not reference:
        raise ValueError("no reference edge in the release run")
    delay = min(reference, key=lambda t: abs(t - comparison)) - comparison
    if not 0 <= delay < period / 2:
        raise ValueError(f"reference delay {delay * 1e12:.0f} ps is not a delay within half a period")
    return choose_shift(feedback_edges, wanted, release, comparison + delay, period)


def reference_pwl(vdd, stop, shift, fall_shift=None, shift_at=PHASE_STEP_AT, first=FIRST_EDGE, period=PERIOD,
                  edge=EDGE, steps=()):
    """PWL points of a square reference whose edges after shift_at move by shift.

    The first edge after shift_at moves by fall_shift (half the shift unless given) and every later
    one by all of it. Each (time, step) of steps moves the edges after its time by step more, the
    first of them by half. No pulse may be shorter than a quarter period.
    """
    shifts = [(shift_at, shift, shift / 2 if fall_shift is None else fall_shift)]
    shifts += [(at, step, step / 2) for at, step in steps]
    for _, whole, _ in shifts:
        if not -period / 2 <= whole < period:
            raise ValueError(f"reference shift {whole} is outside [-period/2, period)")
    points = [(0.0, 0.0)]
    moved_edges = [0] * len(shifts)
    k = 0
    while True:
        rise = first + k * period
        fall = rise + period / 2
        if rise > stop:
            break
        for start, low, high in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            moved = start
            for index, (at, whole, part) in enumerate(shifts):
                if start >= at:
                    moved += part if moved_edges[index] == 0 else whole
                    moved_edges[index] += 1
            if moved + edge > stop:
                break
            points.append((moved, low))
            points.append((moved + edge, high))
        k += 1
    starts = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    if any(b - a < period / 4 - 1e-15 for a, b in zip(starts, starts[1:])):
        raise ValueError("reference shift leaves a pulse shorter than a quarter period")
    return points


def table_trim(band, reference_hz=REFERENCE_HZ, table=None):
    """icp_trim that the logic's gain table gives a kept band at reference_hz."""
    table = gain_table.rtl_table() if table is None else table
    return table.trim(band, pll.reference_range(reference_hz))


def trim_levels(trim):
    """Logic levels of the trim inputs for icp_trim trim."""
    if isinstance(trim, bool) or not isinstance(trim, int) or trim not in range(8):
        raise ValueError(f"icp_trim {trim!r} is not 0 to 7")
    return {f"trim{k}": (trim >> k) & 1 for k in (2, 1, 0)}


def subckt_ports(line):
    """Name and ports of a .subckt line."""
    words = line.split()
    if len(words) < 2 or words[0].lower() != ".subckt":
        raise ValueError(f"not a .subckt line: {line!r}")
    return words[1], [w for w in words[2:] if "=" not in w]


def replace_subckt(text, body):
    """The netlist with one subcircuit replaced by body, which must keep its name and ports.

    Fails unless the netlist defines that subcircuit exactly once, with its .ends.
    """
    name, ports = subckt_ports(body.splitlines()[0])
    lines = text.splitlines(keepends=True)
    starts = [k for k, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and subckt_ports(line)[0].lower() == name.lower()]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name}, need one")
    start = starts[0]

    # Take continuation lines into the port list
    header = lines[start].rstrip("\n")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        header += " " + lines[end][1:].strip()
        end += 1
    if [p.lower() for p in subckt_ports(header)[1]] != [p.lower() for p in ports]:
        raise ValueError(f"{name}: the stand-in's ports {ports} differ from {subckt_ports(header)[1]}")

    # Find its .ends
    stops = [k for k in range(end, len(lines)) if lines[k].lower().split()[:1] == [".ends"]]
    if not stops:
        raise ValueError(f"{name} has no .ends")
    return "".join(lines[:start]) + body + "".join(lines[stops[0] + 1:])


def chain_delay(start_edges, end_edges, after=CHAIN_AFTER, spread=CHAIN_SPREAD, period=PERIOD):
    """Mean delay from each start edge after after to the first end edge within half a period.

    Fails on fewer than three pairs, a start edge without its end edge, or delays that spread
    more than spread.
    """
    ends = np.sort(np.asarray(end_edges, dtype=float))
    if not len(ends):
        raise ValueError("no end edge")
    # Leave out a start edge whose end edge falls after the run
    starts = [s for s in np.sort(np.asarray(start_edges, dtype=float)) if after < s < ends[-1]]
    delays = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + period / 2)]
        if not len(later):
            raise ValueError(f"no end edge within half a period of the start edge at {start * 1e9:.3f} ns")
        delays.append(later[0] - start)
    if len(delays) < 3:
        raise ValueError(f"{len(delays)} delays after {after * 1e9:.1f} ns, need 3")
    if max(delays) - min(delays) > spread:
        raise ValueError(f"chain delays spread {(max(delays) - min(delays)) * 1e12:.2f} ps, more than "
                         f"{spread * 1e12:.2f} ps")
    return float(np.mean(delays))


def delayed_pwl(points, rise_delay, fall_delay):
    """PWL points with each rising edge later by rise_delay and each falling edge by fall_delay.

    The points hold flat levels joined by edges, two points an edge. Fails when a delay would
    reorder the points.
    """
    moved = [points[0]]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0:
            continue
        delay = rise_delay if v1 > v0 else fall_delay
        if moved[-1][1] != v0:
            raise ValueError(f"the edge at {t0} s does not start from the level before it")
        moved += [(t0 + delay, v0), (t1 + delay, v1)]
    times = [t for t, _ in moved]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("the delays reorder the reference's points")
    return moved


def copy_chain(points, output, ground):
    """A copy of the reference on points through the reference's two inverters and two buffers to output."""
    wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"""v_late late_drive 0 pwl({wave})
r_late late_drive late 50
xlate1 late_b late vdd {ground} sg13g2_inv_1
xlate2 late_buf late_b vdd {ground} sg13g2_inv_2
xlate3 late_dly1 late_buf vdd {ground} sg13g2_buf_1
xlate4 {output} late_dly1 vdd {ground} sg13g2_buf_1
"""


def settle_analog(text, points):
    """curlew_analog with its release delay's middle replaced by a shifted copy of the reference.

    points are the copy's PWL points. Fails unless the chain's buffers are found as expected.
    """
    lines = text.splitlines(keepends=True)
    chain = [k for k, line in enumerate(lines) if line.startswith("xref_dly")]
    names = [lines[k].split()[0] for k in chain]
    if names != [f"xref_dly{n}" for n in range(1, CHAIN_LENGTH + 1)]:
        raise ValueError(f"the release delay's buffers are {names}, not xref_dly1 to xref_dly{CHAIN_LENGTH}")
    second_last = lines[chain[-2]].split()
    if second_last[2] != CHAIN_TO:
        raise ValueError(f"{second_last[0]} is driven by {second_last[2]}, not {CHAIN_TO}")
    loads = [k for k, line in enumerate(lines) if line.startswith(CHAIN_LOADS)]
    copy = ("* Drive the last two buffers from a shifted copy of the reference\n" + copy_chain(points, CHAIN_TO, "vss")
            + f"* Load {CHAIN_FROM} as xref_dly3 did\nxlate_load late_load {CHAIN_FROM} vdd vss sg13g2_buf_1\n")
    dropped = set(loads) | {k for k in chain if lines[k].split()[0] not in CHAIN_KEPT}
    kept = [line for k, line in enumerate(lines) if k not in dropped]
    ends = [k for k, line in enumerate(kept) if line.lower().split()[:2] == [".ends", "curlew_analog"]]
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} '.ends curlew_analog' lines, need one")
    kept.insert(ends[0], copy)
    return "".join(kept)


def first_offset(reference_edges, feedback_edges, after):
    """Offset of the first feedback edge after the PFD release from its reference edge."""
    refs = [t for t in reference_edges if t > after]
    fbs = [t for t in feedback_edges if t > after - PERIOD / 2]
    if not refs or not fbs:
        raise ValueError("no reference or feedback edge after the release")
    reference = refs[0]
    feedback = min(fbs, key=lambda t: abs(t - reference))
    if abs(feedback - reference) > PERIOD / 2:
        raise ValueError("feedback edge is more than half a period from the reference")
    return feedback - reference


def check_preset(first, wanted, tolerance):
    """Refuse a run whose first comparison missed the preset phase error."""
    if not abs(first - wanted) <= tolerance:
        raise ValueError(f"first comparison saw {first * 1e12:.0f} ps, wanted {wanted * 1e12:.0f} ps "
                         f"within {tolerance * 1e12:.0f} ps")


def cycle_count(crossing_times, start, stop):
    """Whole oscillator cycles in [start, stop], from the mean period of the crossings inside."""
    if not stop > start:
        raise ValueError(f"empty span [{start}, {stop}]")
    times = np.asarray(crossing_times, dtype=float)
    inside = times[(times >= start) & (times <= stop)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} oscillator crossings in the span, need 3")
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    return int(round((stop - start) / period))


def vco_count(crossing_times, first, last, cycles, ratio=RATIO):
    """VCO cycles between the first and last feedback edge; fails unless ratio a feedback cycle."""
    counted = cycle_count(crossing_times, first, last)
    if counted != ratio * cycles:
        raise ValueError(f"{counted} VCO cycles in {cycles} feedback cycles, not {ratio * cycles}")
    return counted


def correction(offsets, vctrl_change, kvco_sign):
    """(lag removed in s, vctrl moved toward the correction in V); both positive when the loop corrects."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2:
        raise ValueError("need two offsets to see a correction")
    if kvco_sign not in (-1, 1):
        raise ValueError(f"Kvco sign must be -1 or 1, got {kvco_sign}")
    sense = 1 if offsets[0] > 0 else -1
    return sense * float(offsets[0] - offsets[-1]), sense * kvco_sign * vctrl_change


class LazyBank:
    """Band frequencies measured only when the search asks for them."""

    def __init__(self, measure_band, count):
        self.measure_band = measure_band
        self.count = count

    def __len__(self):
        return self.count

    def __getitem__(self, code):
        if code < 0:
            code += self.count
        if not 0 <= code < self.count:
            raise IndexError(code)
        return self.measure_band(code)



def run_deck(deck, log, text, folder):
    """Write a deck, run ngspice on it in its folder: (return code, log text)."""
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        return result.returncode, handle.read()


def failed(code, output):
    return code != 0 or "simulation(s) aborted" in output or "\nError" in output


def shorter_step(text, scale=RETRY_STEP_SCALE):
    """The deck with its one transient's largest step scaled by scale."""
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(found) != 1:
        raise ValueError(f"the deck has {len(found)} transient lines, not one")
    fields = lines[found[0]].split()
    if len(fields) < 5 or not re.fullmatch(r"[0-9.eE+-]+", fields[4]):
        raise ValueError(f"the transient line names no largest step in seconds: {lines[found[0]]!r}")
    fields[4] = f"{float(fields[4]) * scale:.6g}"
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines)

class Bench:
    # Name in progress lines
    NAME = "loop"
    # Hold div16 in reset in the VCO probes, which costs a third less and leaves the tank's loads
    HOLD_DIVIDER = False
    WAVES = WAVES

    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vmid = self.vdd / 2
        self.preset = "vmid" if "--preset=vmid" in sys.argv[1:] else "target"
        steps = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--band-step=")]
        self.band_step = int(steps[0]) if steps else 0
        self.at_vmid = {}
        # (rising, falling) delay of the release delay's middle, timed in the release run
        self.late = None

    def includes(self, clock_path=True, netlist=None):
        # Take kit cells that no leaf uses from the kit's own library
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        lines = [f".include {self.header}", f".include {netlist or self.netlist}", f".include {kit}"]
        names = ["div16", "curlew_clock"] if clock_path else []
        for name in names + ["curlew_analog"]:
            lines.append(f".include {ROOT}/spice/{name}.spice")
        return "\n".join(lines)

    def simulate(self, name, text, folder=None):
        folder = folder or self.folder
        deck = os.path.join(folder, name + ".sp")
        log = os.path.join(folder, name + ".log")
        print(f"{self.NAME}: running {name}", file=sys.stderr, flush=True)
        started = clock.time()
        result, output = run_deck(deck, log, text, folder)

        # Retry once on a time-step failure, the largest step a little shorter
        # Trap integration can meet a switching instant it can't step past; another step grid passes it.
        if failed(result, output) and STEP_FAILURE in output and text.count("\ntran ") == 1:
            print(f"{self.NAME}: {name} stopped on a time-step failure; retrying with the largest step "
                  f"{RETRY_STEP_SCALE} times as long", file=sys.stderr, flush=True)
            os.replace(log, os.path.join(folder, name + ".first.log"))
            result, output = run_deck(deck, log, shorter_step(text), folder)
        if failed(result, output):
            raise RuntimeError(f"ngspice failed on {name}, see {log}")
        print(f"{self.NAME}: {name} took {clock.time() - started:.0f} s", file=sys.stderr, flush=True)
        return output

    def codes(self, band, divider_band):
        bits = [(band >> k) & 1 for k in (3, 2, 1, 0)] + [(divider_band >> k) & 1 for k in (1, 0)]
        return {n: b for n, b in zip(LEVEL_NAMES, bits)}

    def level_sources(self, levels):
        """Logic inputs as CMOS drivers: a source behind 1 kOhm."""
        lines = []
        for name, level in levels.items():
            lines.append(f"v_{name} {name}_drive 0 {self.vdd * level}")
            lines.append(f"r_{name} {name}_drive {name} 1k")
        return "\n".join(lines)

    def oscillator_deck(self, settings):
        """Clock path with its real loads: one run per (band, vctrl) setting."""
        runs = []
        for index, (band, vctrl) in enumerate(settings):
            codes = self.codes(band, DIVIDER_BAND[band])
            alters = [f"alter v_{n} = {self.vdd * b}" for n, b in codes.items()]
            alters.append(f"alter v_vctrl = {vctrl}")
            runs.append("\n".join(alters) + f"""
tran 1p 8.5n 0 {TRANSISTOR_STEP}
let tank = v(xclock.vco_p) - v(xclock.vco_n)
meas tran t_start when tank=0 rise=16
meas tran t_stop when tank=0 rise=56
let f_{index} = 40 / (t_stop - t_start)
echo "point {index} = $&f_{index}"
destroy all
reset""")
        return f"""* Curlew VCO probe
{self.includes()}
{OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources({n: 0 for n in LEVEL_NAMES})}
{self.level_sources({"en": 1})}
v_vctrl vctrl_drive 0 {self.vmid}
r_vctrl vctrl_drive vctrl 100
* Hold vctrl as the filter's C2 does; without it the operating point fails at fast
c_vctrl vctrl 0 0.5p
{clock_top("vdd" if self.HOLD_DIVIDER else "0")}
.ic v(xclock.vco_p)={self.vdd + 0.02} v(xclock.vco_n)={self.vdd - 0.02}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""

    def frequencies(self, name, settings):
        output = self.simulate(name, self.oscillator_deck(settings))
        found = {}
        for line in output.splitlines():
            if line.startswith("point ") and "=" in line:
                key, value = line[6:].split("=")
                found[int(key)] = float(value)
        missing = [k for k in range(len(settings)) if k not in found or not math.isfinite(found[k])]
        if missing:
            raise RuntimeError(f"{name}: no frequency for points {missing}")
        return [found[k] for k in range(len(settings))]

    def behavioural_clock(self, table, branch=None):
        """VCO and dividers as an oscillator at a 32nd of the given tuning, held low in reset.

        branch, when given, is the fitted varactor branch (Cv, Cm, Rb): vctrl drives Cv into the
        gate node, which Cm holds to ground and Rb to its rest, and the oscillator follows
        vctrl less the gate's move, as the model's VCO does.
        """
        volts = " ".join(f"{v:.6f}" for v, _ in table)
        hertz = " ".join(f"{f / RATIO:.9e}" for _, f in table)
        low, high = 0.3 * self.vdd, 0.7 * self.vdd
        if branch is None:
            control, load = "vctrl", ""
        else:
            cv, cm, rb = branch
            control = "%vd(vctrl gate)"
            load = f"""* Load vctrl with the fitted varactor branch
cvar vctrl gate {cv:.6e}
cgate gate vss {cm:.6e}
rgate gate vss {rb:.6e}
"""
        return f"""* Behavioural VCO and dividers, tuned by the fit of this corner
.subckt curlew_clock vdd vss en_vco en_div en_out vctrl band3 band2 band1 band0 div_band1 div_band0
+ rst ivr_vco ivr_div ivr_out clkp clkn fb
{load}aosc {control} osc oscillator
.model oscillator d_osc(cntl_array=[{volts}] freq_array=[{hertz}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
arst [rst] [rst_d] to_digital
.model to_digital adc_bridge(in_low={low:.3f} in_high={high:.3f} rise_delay=1e-12 fall_delay=1e-12)
agate [osc ~rst_d] fb_d gate
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
aout [fb_d] [fb_drive] to_analog
.model to_analog dac_bridge(out_low=0 out_high={self.vdd} t_rise=40e-12 t_fall=40e-12)
rout fb_drive fb 100
* Load the bias outputs and the clock outputs that the real path would take
rvco ivr_vco vss 10k
rdiv ivr_div vdd 10k
rout_bias ivr_out vss 10k
rclkp clkp vdd 1k
rclkn clkn vdd 1k
.ends curlew_clock
"""

    def settle_netlist(self):
        """The cells with the settling run's stand-ins, written once into the run folder."""
        path = os.path.join(self.folder, SETTLE_NETLIST)
        if not os.path.exists(path):
            with open(self.netlist) as handle:
                text = handle.read()
            for body in STAND_INS.values():
                text = replace_subckt(text, body)
            with open(path, "w") as handle:
                handle.write("* Cells of the settling run, written by benches/loop.py with its stand-ins\n" + text)
        return path

    def analog(self, points):
        """curlew_analog of the settling run, its chain's copy of the reference on points, in the run folder."""
        with open(os.path.join(ROOT, "spice", "curlew_analog.spice")) as handle:
            text = handle.read()
        rise, fall = self.late
        path = os.path.join(self.folder, SETTLE_ANALOG)
        with open(path, "w") as handle:
            handle.write("* curlew_analog of the settling run, written by benches/loop.py\n"
                         + settle_analog(text, delayed_pwl(points, rise, fall)))
        return path

    def reference(self, stop, shift, fall_shift):
        """PWL points of the loop deck's reference."""
        return reference_pwl(self.vdd, stop, shift, fall_shift)

    def loop_deck(self, band, vctrl, step, stop, path=None):
        """Deck of the loop; path, when given, is the behavioural clock path's (table, branch)."""
        shift, fall_shift = step
        codes = self.codes(band, DIVIDER_BAND[band])
        levels = dict(codes)
        levels.update({"en": 1, "en_vco": 1, "en_div": 1, "en_cp": 1, "en_out": 1, "hold": 0})
        # Take the pump's trim from the logic's gain table, as the chip does
        levels.update(trim_levels(table_trim(band)))
        pwl = self.reference(stop, shift, fall_shift)
        wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in pwl)
        transistors = path is None
        kick = f" v(xana.xclock.vco_p)={self.vdd + 0.02} v(xana.xclock.vco_n)={self.vdd - 0.02}" if transistors else ""
        waves = " ".join(self.deck_waves(path))
        step = TRANSISTOR_STEP if transistors else BEHAVIOURAL_STEP
        title = "* Curlew closed loop" if transistors else "* Curlew closed loop, behavioural clock path"
        includes = self.includes(clock_path=transistors, netlist=None if transistors else self.settle_netlist())
        chain = ""
        if not transistors and self.late is not None:
            # Take the settling run's release delay in place of the design's
            design = f".include {ROOT}/spice/curlew_analog.spice"
            includes = includes.replace(design, f".include {self.analog(pwl)}")
        elif not transistors:
            # Run the short chain beside the design's, loaded as xref_dly13 loads ref_dly12
            chain = ("* Copy of the reference through the short chain\n" + copy_chain(pwl, COPY_OUT, "0")
                     + f"xlate_end late_end {COPY_OUT} vdd 0 sg13g2_buf_1\n")
        return f"""{title}
{includes}
{"" if transistors else self.behavioural_clock(*path)}
{OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources(levels)}
v_div_rst div_rst_drive 0 pwl(0 {self.vdd} {RELEASE_COMMAND} {self.vdd} {RELEASE_COMMAND + EDGE} 0)
r_div_rst div_rst_drive div_rst 1k
v_ref ref_drive 0 pwl({wave})
r_ref ref_drive ref 50
{chain}{ANALOG_TOP}
.ic v(vctrl)={vctrl} v(xana.xfilter.zero)={vctrl}{kick}
.control
set num_threads=1
* Print time with enough digits to keep steps under 10 fs apart
set numdgt=12
save {waves}
tran 1p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {waves}
.endc
.end
"""

    def deck_waves(self, path):
        """Waves that a loop deck saves: the clock outputs on transistors, the chain's ends in a behavioural release run."""
        if path is None:
            return self.WAVES + CLOCK_WAVES
        return self.WAVES + (CHAIN_WAVES if self.late is None else [])

    def run_loop(self, name, band, vctrl, step, stop, path=None):
        """Run one loop deck in its own subfolder and return its waves and edges."""
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        self.simulate(name, self.loop_deck(band, vctrl, step, stop, path), folder)
        names = self.deck_waves(path)
        data = measure.read_wrdata(os.path.join(folder, "wave.txt"), names)
        t = data["time"]
        reference = measure.crossings(t, data["v(xana.ref_int)"], self.vmid, "rise")
        feedback = measure.crossings(t, data["v(xana.fb_int)"], self.vmid, "rise")
        return data, reference, feedback

    def phase_step(self, name, band, vctrl, path=None):
        """Release run, then the reference shift that gives the wanted error at the first comparison."""
        self.late = None
        data, reference, feedback = self.run_loop(name, band, vctrl, (0.0, 0.0), RELEASE_RUN, path)
        wanted = PHASE_ERROR_RAD / (2 * math.pi) * PERIOD

        # Time the copy's shift for the behavioural run
        if path is not None:
            t = data["time"]
            ends = [data[w] for w in CHAIN_WAVES]
            self.late = tuple(chain_delay(measure.crossings(t, ends[0], self.vmid, edge),
                                          measure.crossings(t, ends[1], self.vmid, edge)) for edge in ("rise", "fall"))
            print(f"loop: {name} release delay's copy shifted {self.late[0] * 1e12:.1f} ps rising, "
                  f"{self.late[1] * 1e12:.1f} ps falling", file=sys.stderr)

        step = release_shift(reference, feedback, wanted)
        edges = " ".join(f"{t * 1e9:.3f}" for t in feedback if t > DIVIDER_RELEASE)
        print(f"loop: {name} feedback edges {edges} ns, reference shift {step[0] * 1e12:.0f} ps, "
              f"first fall {step[1] * 1e12:.0f} ps", file=sys.stderr)
        return step, wanted

    def stepped_run(self, name, band, vctrl, cycles, tolerance, path=None):
        """Release run, then a run of cycles reference cycles from the 0.5 rad error.

        Returns the waves, the reference edges from the first comparison on, and the feedback edges.
        """
        step, wanted = self.phase_step(name + "_release", band, vctrl, path)
        after = FIRST_COMPARISON + step[0] - PERIOD / 4
        stop = FIRST_COMPARISON + step[0] + (cycles + 0.5) * PERIOD
        data, reference, feedback = self.run_loop(name, band, vctrl, step, stop, path)
        check_preset(first_offset(reference, feedback, after), wanted, tolerance)
        return data, [t for t in reference if t > after], feedback

    def settle(self, band, vctrl, path=None):
        """The loop from the presets and the 0.5 rad error, judged over its last 20 cycles.

        Returns the waves, the judged window's reference and feedback edges, and the lock figures.
        """
        tolerance = PRESET_TOLERANCE_RAD / (2 * math.pi) * PERIOD
        data, reference, feedback = self.stepped_run("settle", band, vctrl, SETTLE_CYCLES, tolerance, path)
        settle_first = first_offset(reference, feedback, reference[0] - PERIOD / 4)

        # Judge the last 20 cycles
        window = np.asarray(reference[-JUDGE_CYCLES - 1:])
        offsets = measure.window_offsets(reference, feedback, JUDGE_CYCLES + 1)
        feedback_window = window + offsets
        fb_hz = JUDGE_CYCLES / (feedback_window[-1] - feedback_window[0])
        figures = {
            "wander_ps": measure.wander(offsets[1:], JUDGE_CYCLES) * 1e12,
            "freq_error_ppm": abs(measure.ppm_error(fb_hz * RATIO, TARGET_HZ)),
            "freq_offset_ppm": measure.ppm_error(fb_hz * RATIO, TARGET_HZ),
            "static_offset_ps": float(np.mean(offsets[1:])) * 1e12,
            "settle_first_error_ps": settle_first * 1e12,
            "vctrl_final_v": float(data["v(vctrl)"][-1]),
        }
        if self.late is not None:
            figures.update({"copy_rise_ps": self.late[0] * 1e12, "copy_fall_ps": self.late[1] * 1e12})
        return data, window, feedback_window, figures

    def clock_figures(self, data, start, stop, feedback_first, feedback_last, cycles):
        """Power and worst swing over [start, stop] of a transistor run, after counting its VCO cycles."""
        t = data["time"]
        tank = data["v(clkp)"] - data["v(clkn)"]
        vco_cycles = vco_count(measure.crossings(t, tank, 0.0, "rise"), feedback_first, feedback_last, cycles)
        return {
            "power_mw": measure.average_power(t, -data["i(vdd)"], self.vdd, start, stop) * 1e3,
            "swing_vppd": measure.differential_swing(t, data["v(clkp)"], data["v(clkn)"], start, stop),
            "vco_cycles": vco_cycles,
        }

    def vmid_frequency(self, code):
        """A band's frequency at vmid, probed once."""
        if code not in self.at_vmid:
            self.at_vmid[code] = self.frequencies(f"band{code}", [(code, self.vmid)])[0]
        return self.at_vmid[code]

    def kept_band(self):
        """The band that the logic's search keeps at vmid."""
        return search_band(LazyBank(self.vmid_frequency, 16))

    def probe(self):
        """Band search, tuning points on the kept band and the preset vctrl."""
        # Find the band at vmid as the logic will
        band = self.kept_band()
        if self.band_step:
            band = min(max(band + self.band_step, 0), 15)
        at_vmid = self.vmid_frequency(band)
        print(f"loop: band {band} ({at_vmid / 1e9:.4f} GHz at vmid)", file=sys.stderr)

        # Measure the tuning of that band
        volts = [min(max(self.vmid + d, TUNING_MARGIN), self.vdd - TUNING_MARGIN) for d in TUNING_OFFSETS]
        hertz = self.frequencies("tuning", [(band, v) for v in volts])
        points = [(self.vmid, at_vmid)] + list(zip(volts, hertz))

        # Find vctrl for the target and check it
        if self.preset == "vmid":
            vctrl = self.vmid
        else:
            vctrl = solve_vctrl(points)
            check = self.frequencies("check", [(band, vctrl)])[0]
            points.append((vctrl, check))
            vctrl = solve_vctrl(points)
        table = tuning_table(points)
        print(f"loop: preset vctrl {vctrl:.4f} V", file=sys.stderr)
        return band, vctrl, table

    def run(self):
        started = clock.time()
        started_cpu = cpu_seconds()
        band, vctrl, table = self.probe()

        # Take the tuning slope at the preset
        volts = np.array([p[0] for p in table])
        hertz = np.array([p[1] for p in table])
        kvco = float(np.interp(vctrl, volts, np.gradient(hertz, volts)))

        # Settle the phase error on the whole transistor loop
        data, window, feedback_window, figures = self.settle(band, vctrl)
        figures.update(self.clock_figures(data, window[0], window[-1], feedback_window[0], feedback_window[-1],
                                          JUDGE_CYCLES))

        # Print figures
        figures.update({
            "band": band,
            "divider_band": DIVIDER_BAND[band],
            "icp_trim": table_trim(band),
            "vctrl_preset_v": vctrl,
            "kvco_mhz_per_v": kvco / 1e6,
            "cpu_s": cpu_seconds() - started_cpu,
            "wall_s": clock.time() - started,
        })
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


def main():
    # The two-run form's bench is built on the step run, which is built on this bench
    if "--two-run" in sys.argv[1:]:
        import step_run
        step_run.TwoRun().run()
    else:
        Bench().run()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
