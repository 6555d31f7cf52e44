#!/usr/bin/env python3
# VCO-and-divider bench

import math
import os
import sys
import time as clock
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ilfd_sweep  # noqa: E402
import loop  # noqa: E402
from model import measure, stress  # noqa: E402
from ilfd_sweep import VCO_COIL_HENRY, VCO_COIL_Q, tank_resistance  # noqa: E402, F401
from model.bands import DIVIDER_BAND, kept_bands, search_outcomes  # noqa: E402, F401

REFERENCE_LOW = 240e6
REFERENCE_HIGH = 250e6
REFERENCE_STEP = 50e3
CONTROL_SPAN = 0.25
OPTIONS = ".option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15"
LIMITS = os.path.join(ROOT, "signoff", "curlew.limits.toml")
MARGIN_ROW = "divider_margin"
# Keep the feedback divider's first stage as ilfd_buf's load and drop the three after it. Their
# edges cost two thirds of each clock-path run, and without them a 4.5 ns probe at fast read the
# same frequency to 1e-8 and the same swing to 0.001 mV.
CLOCK_PATH = os.path.join(ROOT, "spice", "curlew_clock.spice")
CLOCK_HEAD = "clock_head"

# VCO runs
VCO_STEP = 4e-12
START_STOP = 5e-9
START_CHECK = 1e-9
REST_STOP = 45e-9
REST_KICK = 10e-9
VCO_WINDOW = 3e-9
VCO_FOLLOW_CYCLES = 0.03
ENABLE_AT = 0.2e-9
BANDS = 16

# Settled runs
# Preset the tail gate near its regulated value, as the vco bench does (a line through the
# three corners' settled values); the settle check, not the preset, vouches for the swing.
TAIL_GATE_PRESET = (1.675, -0.917)
PRESET_NETS = ("xclock.xvco.tg", "xclock.xvco.pk", "ivr_vco")
PRESET_WINDOW = 1e-9
# A 4.5 ns probe reads within 0.04% of a 6.5 ns one at slow and fast, under a tenth of a band step
PROBE_STOP = 4.5e-9
# Guess an unprobed band from its probed neighbours, or from one by a typical band step
BAND_STEP_GUESS = 0.008
SETTLE_TOLERANCE = 0.005
SETTLE_WINDOW = 2e-9
SETTLED_STOP = 10e-9
START_KICK = 1e-3
START_LONG_STOP = 12e-9
START_TAIL = 1e-9
START_RISE = 1e-3
# Go on at 0.9 of the rise that the bench judges, so that no start ends where the bench reads it rising
START_GO_ON = 0.9
# Ring the tank as the vco bench does: 40 mV across the coil starts about 13 mA in it
TANK_RING = 0.04

# Source-driven divider runs
DIVIDER_STEP = 2.5e-12
DIVIDER_STOP = 24e-9
DIVIDER_WINDOW = 10e-9
MARGIN_TOP = 8.0
FIRST_STEPS = 5
LATER_STEPS = 4
NO_LOCK_PCT = -100.0

CELLS = ("vco_core", "cml_buf", "ilfd_core", "ilfd_buf")


def log(message):
    print(f"vcodiv: {message}", file=sys.stderr, flush=True)


def references(low=REFERENCE_LOW, high=REFERENCE_HIGH, step=REFERENCE_STEP):
    count = int(round((high - low) / step))
    return [low + k * (high - low) / count for k in range(count + 1)]


def trial_frequency(side, span_low, span_high, margin_pct):
    """Input frequency that lies margin_pct beyond one end of the span."""
    if side == "low":
        return span_low / (1 + margin_pct / 100)
    if side == "high":
        return span_high * (1 + margin_pct / 100)
    raise ValueError(f"side must be low or high, got {side!r}")


def centre_margin(side, span_low, span_high):
    """Margin of the span's centre, negative: the furthest in that a lock edge is sought."""
    centre = (span_low + span_high) / 2
    if side == "low":
        return 100 * (span_low / centre - 1)
    if side == "high":
        return 100 * (centre / span_high - 1)
    raise ValueError(f"side must be low or high, got {side!r}")


def side_swing(time, positive, negative, start, stop):
    """(peak swing of the worse side, mean of both) over a window."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if time.ndim != 1 or positive.shape != time.shape or negative.shape != time.shape:
        raise ValueError("the tank waves and time differ in length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"{np.count_nonzero(inside)} samples in the swing window")
    if not (np.all(np.isfinite(positive[inside])) and np.all(np.isfinite(negative[inside]))):
        raise ValueError("a tank wave holds a non-finite sample")
    peaks = [(np.max(v[inside]) - np.min(v[inside])) / 2 for v in (positive, negative)]
    middle = float(np.mean(np.concatenate([positive[inside], negative[inside]])))
    return float(min(peaks)), middle


def settled_swing(time, positive, negative, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """(swing, middle, change) over the last window, refused unless the window before it agrees.

    The amplitude control settles over some nanoseconds; a swing still moving by more than
    tolerance between the last two windows is not the drive the VCO keeps.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("the tank waves need two time points or more")
    stop = float(time[-1])
    if stop - 2 * window < time[0]:
        raise ValueError(f"the run ends at {stop * 1e9:.2f} ns, too short for two {window * 1e9:.1f} ns windows")
    swing, middle = side_swing(time, positive, negative, stop - window, stop)
    before, _ = side_swing(time, positive, negative, stop - 2 * window, stop - window)
    change = swing - before
    if abs(change) > tolerance:
        raise ValueError(f"the swing moved {change * 1e3:+.1f} mV between the last two windows "
                         f"({before:.3f} to {swing:.3f} V): not settled")
    return swing, middle, change


def smallest_drive(spans):
    """(band, end) of the smallest settled swing over the kept bands' span ends."""
    if not spans:
        raise ValueError("no kept band to take the drive from")
    ends = []
    for band, pair in sorted(spans.items()):
        if len(pair) != 2:
            raise ValueError(f"band {band} has {len(pair)} span ends, not 2")
        for end in pair:
            swing = end.get("swing")
            if not (isinstance(swing, float) and math.isfinite(swing) and swing > 0):
                raise ValueError(f"band {band} has no settled swing: {swing!r}")
            ends.append((swing, band, end))
    swing, band, end = min(ends, key=lambda item: item[0])
    return band, end


def control_state(waves, nets=PRESET_NETS, window=PRESET_WINDOW):
    """{net: mean over the last window} of the amplitude control's nodes."""
    time = np.asarray(waves["time"], dtype=float)
    late = time >= time[-1] - window
    if np.count_nonzero(late) < 10:
        raise ValueError(f"{np.count_nonzero(late)} samples in the last {window * 1e9:.1f} ns")
    state = {}
    for net in nets:
        if net not in waves:
            raise ValueError(f"no waveform for net {net}")
        value = np.asarray(waves[net], dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value[late])):
            raise ValueError(f"waveform of net {net} is not one finite sample a time point")
        state[net] = float(np.mean(value[late]))
    return state


def clock_head(path=CLOCK_PATH, name=CLOCK_HEAD):
    """curlew_clock renamed to name, its divide-by-16 cut to the first halving stage."""
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "curlew_clock"]]
    calls = [k for k, line in enumerate(lines) if line.lower().split()[-1:] == ["div16"]
             and line.lower().startswith("x")]
    subcircuits = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(subcircuits) != 1 or len(calls) != 1:
        raise ValueError(f"{path} holds {len(subcircuits)} subcircuits, {len(heads)} named curlew_clock, "
                         f"and {len(calls)} div16 calls, not 1 each")
    tokens = lines[calls[0]].split()
    if len(tokens) != 7:
        raise ValueError(f"div16 call {lines[calls[0]]!r} has {len(tokens) - 2} nets, not 5")

    # Rename the subcircuit and keep the first stage on the same nets
    head = lines[heads[0]].split()
    lines[heads[0]] = " ".join([head[0], name] + head[2:])
    lines[calls[0]] = " ".join(["xdiv1"] + tokens[1:6] + ["tspc_div2"])
    lines = [f".ends {name}" if line.lower().split()[:1] == [".ends"] else line for line in lines]
    return "\n".join(lines) + "\n"


def still_rising(time, positive, negative, tail=START_TAIL, rise=START_RISE):
    """True when either tank node reaches its highest in the last tail of the run, by more than rise."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("the tank waves need two time points or more")
    late = time > time[-1] - tail
    if not late.any() or late.all():
        raise ValueError(f"the run of {time[-1] * 1e9:.2f} ns has no {tail * 1e9:.1f} ns tail to judge")
    for wave in (positive, negative):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError("a tank wave is not one finite sample a time point")
        if wave[late].max() > wave[~late].max() + rise:
            return True
    return False


def start_transient(name, first=START_STOP, check=START_CHECK, last=START_LONG_STOP, tail=START_TAIL,
                    rise=START_RISE * START_GO_ON, step=VCO_STEP):
    """Control lines of a full-tail start: pause at first, and go on by check while a tank still rises.

    A start is judged rising when either tank node's highest in the last tail passes its highest
    before by more than rise; it is resumed, not run again, so a slow band costs only its own length.
    """
    if not first < last or check <= 0 or tail > first:
        raise ValueError(f"a start from {first} s by {check} s to {last} s with a {tail} s tail does not fit")
    lines = [f"let start_until = {first:g}",
             "stop when time > $&start_until",
             f"tran 1p {last:g} 0 {step:g}",
             "let start_more = 1",
             "while start_more",
             f"  let start_from = start_until - {tail:g}"]
    for node, tag in (("xclock.vco_p", "p"), ("xclock.vco_n", "n")):
        lines += [f"  meas tran start_late_{tag} max v({node}) from=$&start_from to=$&start_until",
                  f"  meas tran start_early_{tag} max v({node}) from=0 to=$&start_from"]
    lines += [f"  if (start_late_p > start_early_p + {rise:g} | start_late_n > start_early_n + {rise:g}) "
              f"& start_until < {last - check / 2:g}",
              f"    let start_until = start_until + {check:g}",
              f"    echo \"{name}: the tank still rises, on to $&start_until s\"",
              "    delete all",
              "    stop when time > $&start_until",
              "    resume",
              "  else",
              "    let start_more = 0",
              "  end",
              "end",
              "delete all"]
    return "\n".join(lines)


def row_bound(row=MARGIN_ROW, path=LIMITS):
    """The lower bound of a specification row, from the limits file."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [r for r in limits.get("spec", []) if r.get("name") == row]
    if len(rows) != 1:
        raise ValueError(f"{path} holds {len(rows)} rows named {row}, not 1")
    bound = rows[0].get("min")
    if not (isinstance(bound, (int, float)) and math.isfinite(bound)):
        raise ValueError(f"row {row} in {path} has no numeric min: {bound!r}")
    return float(bound)


def side_order(bands, divider_band=DIVIDER_BAND):
    """(band, side) of every kept band, the sides at an edge of the divider map's groups first.

    A divider code's lock range is fixed in frequency, so the sides furthest out in a group are
    the likeliest worst: the low side of a group's lowest band and the high side of its highest.
    """
    bands = sorted(set(bands))
    if not bands:
        raise ValueError("no kept band to order")
    if bands[0] < 0 or bands[-1] >= len(divider_band):
        raise ValueError(f"bands {bands} are outside the divider map of {len(divider_band)} bands")
    last = len(divider_band) - 1
    lows = [(b, "low") for b in bands if b == 0 or divider_band[b - 1] != divider_band[b]]
    highs = [(b, "high") for b in bands if b == last or divider_band[b + 1] != divider_band[b]]
    first = lows + highs

    # Take next the ends of the kept bands, where the search keeps only part of a code's group
    kept = set(bands)
    ends = [(b, "low") for b in bands if b - 1 not in kept] + [(b, "high") for b in bands if b + 1 not in kept]
    first += [key for key in ends if key not in first]
    return first + [(b, side) for b in bands for side in ("low", "high") if (b, side) not in first]


def band_guess(measured, code, step=BAND_STEP_GUESS):
    """Frequency of an unprobed band, on the line through the two nearest probed bands.

    The guess only steers which bands the search asks for next; the kept bands come from a
    search that reads probed bands alone.
    """
    if not measured:
        raise ValueError("no probed band to guess from")
    for band, hertz in measured.items():
        if not (isinstance(hertz, float) and math.isfinite(hertz) and hertz > 0):
            raise ValueError(f"band {band} has no probed frequency: {hertz!r}")
    nearest = sorted(measured, key=lambda band: (abs(band - code), band))[:2]
    if len(nearest) == 1:
        band = nearest[0]
        return measured[band] * (1 + step) ** (code - band)
    first, second = sorted(nearest)
    slope = (measured[second] - measured[first]) / (second - first)
    return max(measured[first] + slope * (code - first), 1.0)


class MarginSearch:
    """Worst margin over every (band, side), found with as few lock runs as the order allows.

    The first side is bisected; each later side is tried once at the worst margin found so far
    and bisected below it only when it fails there. A negative margin is sought no further in than
    floor(key), the centre of the span, since beyond it the trial would meet the other lock edge.
    """

    def __init__(self, is_locked, floor, top=MARGIN_TOP, first_steps=FIRST_STEPS, later_steps=LATER_STEPS):
        self.is_locked = is_locked
        self.top = top
        self.floor = floor
        self.first_steps = first_steps
        self.later_steps = later_steps
        self.worst = None
        self.where = None
        self.runs = 0

    def locked(self, key, margin):
        self.runs += 1
        return self.is_locked(key, margin)

    def bisect(self, key, inside, outside, steps):
        for _ in range(steps):
            middle = (inside + outside) / 2
            if self.locked(key, middle):
                inside = middle
            else:
                outside = middle
        return inside

    def add(self, key):
        floor = self.floor(key)
        if not floor < 0:
            raise ValueError(f"floor {floor} of {key} is not below zero")
        if self.worst is None:
            if self.locked(key, 0.0):
                found = self.top if self.locked(key, self.top) else self.bisect(key, 0.0, self.top,
                                                                                self.first_steps)
            else:
                found = floor if not self.locked(key, floor) else self.bisect(key, floor, 0.0, self.first_steps)
        else:
            if self.worst >= floor and self.locked(key, self.worst):
                return
            if self.worst > 0 and self.locked(key, 0.0):
                found = self.bisect(key, 0.0, self.worst, self.later_steps)
            elif self.locked(key, floor):
                found = self.bisect(key, floor, min(self.worst, 0.0), self.later_steps)
            else:
                found = floor
            if found >= self.worst:
                return
        self.worst, self.where = found, key


class Bench(loop.Bench):
    def __init__(self):
        super().__init__()
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.started = clock.time()
        self.stress = {}
        self.deck_count = 0
        self.presets = {}
        self.starts_longer = 0

    def cpu(self):
        times = os.times()
        return times.children_user + times.children_system

    def clock_includes(self):
        return "\n".join([f".include {self.header}", f".include {self.netlist}"])

    def devices(self, top, files):
        subcircuits, calls = stress.read([self.netlist] + files)
        found, more = stress.parse(top)
        subcircuits.update(found)
        return stress.devices(subcircuits, calls + more, CELLS if "xclock" in top else CELLS[2:])

    def note_stress(self, found, waves, run):
        for cell, (volts, device, pair, when) in stress.worst_by_cell(found, waves).items():
            if cell not in self.stress or volts > self.stress[cell][0]:
                self.stress[cell] = (volts, device, pair, run)
        volts, device, pair, when = stress.worst(found, waves)
        log(f"{run}: highest {pair} {volts:.3f} V on {device.name} at {when * 1e9:.2f} ns")

    # VCO with its real loads

    def clock_top(self):
        return f"""{clock_head()}xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xclock vdd 0 en_rf en_rf en_rf vctrl band3 band2 band1 band0 div_band1 div_band0 0
+ ivr_vco ivr_div ivr_out clkp clkn fb {CLOCK_HEAD}
"""

    def clock_deck(self, runs, saves, mode, preset=None):
        """One deck of VCO runs, each (name, band, vctrl): a probe, settled, from a full tail or from rest.

        A probe presets the tail gate by the vco bench's line; a settled run presets the control's
        nodes to preset, the state a probe of the same band ended in.
        """
        stops = {"probe": PROBE_STOP, "settled": SETTLED_STOP, "start": START_LONG_STOP, "rest": REST_STOP}
        if mode not in stops:
            raise ValueError(f"no VCO run of kind {mode!r}")
        if (mode == "settled") != (preset is not None):
            raise ValueError("a settled run, and only a settled run, takes a preset state")
        kick = REST_KICK if mode == "rest" else ENABLE_AT
        stop = stops[mode]
        kick_amps = 0.0 if mode in ("probe", "settled") else START_KICK
        blocks = []
        for name, band, vctrl in runs:
            codes = self.codes(band, DIVIDER_BAND[band])
            alters = [f"alter v_{n} = {self.vdd * b}" for n, b in codes.items()]
            alters.append(f"alter v_vctrl = {vctrl}")
            if mode == "start":
                transient = start_transient(name)
            else:
                transient = f"tran 1p {stop} 0 {VCO_STEP}"
            blocks.append("\n".join(alters) + f"""
{transient}
wrdata {name}.txt {" ".join(saves)}
destroy all
reset""")
        initial = ""
        ring = f"v(xclock.vco_p)={self.vdd + TANK_RING / 2:.4f} v(xclock.vco_n)={self.vdd - TANK_RING / 2:.4f}"
        if mode == "probe":
            offset, slope = TAIL_GATE_PRESET
            initial = f"""* Ring the tank near its held swing and preset the tail gate near its regulated value
.ic {ring} v(xclock.xvco.tg)={offset + slope * self.vdd:.4f}
"""
        elif mode == "settled":
            missing = [n for n in PRESET_NETS if n not in preset]
            if missing:
                raise ValueError(f"the preset state has no {', '.join(missing)}")
            values = " ".join(f"v({n})={preset[n]:.4f}" for n in PRESET_NETS)
            initial = f"""* Ring the tank near its held swing and preset the control where the band's probe left it
.ic {ring} {values}
"""
        return f"""* Curlew VCO and divider
{self.clock_includes()}
{OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources({n: 0 for n in loop.LEVEL_NAMES})}
{self.level_sources({"en": 1})}
* Kick both tanks once they are biased, as device noise would
* From rest the VCO's tail mirror takes some 20 ns at slow to come up, so the kick waits for it.
v_en_rf en_rf_drive 0 {f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {self.vdd})" if mode == "rest" else self.vdd}
r_en_rf en_rf_drive en_rf 1k
v_vctrl vctrl_drive 0 {self.vmid}
r_vctrl vctrl_drive vctrl 100
c_vctrl vctrl 0 0.5p
i_kick_vco xclock.vco_p xclock.vco_n pulse(0 {kick_amps:.4g} {kick} 20p 20p 100p 1)
i_kick_ilfd xclock.ilfd_p xclock.ilfd_n pulse(0 50u {kick} 20p 20p 100p 1)
{initial}{self.clock_top()}cclkp clkp 0 150f
cclkn clkn 0 150f
* Load the first halving stage as the second stage would
cfb fb 0 5f
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
{chr(10).join(blocks)}
.endc
.end
"""

    def clock_runs(self, name, runs, mode="settled", preset=None):
        """Run VCO settings in one deck; returns each run's figures and the stress devices' verdict."""
        top = self.clock_top()
        found = self.devices(top, [])
        nets = stress.nets(found)
        probes = ["xclock.vco_p", "xclock.vco_n", "xclock.ilfd_p", "xclock.ilfd_n", "xclock.div_clk"]
        probes += [n for n in PRESET_NETS if n not in probes]
        saves = [stress.wave_names(n) for n in sorted(set(nets) | set(probes))]
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        self.simulate(name, self.clock_deck(runs, saves, mode, preset), folder)
        self.deck_count += 1
        results = {}
        for run, band, vctrl in runs:
            data = measure.read_wrdata(os.path.join(folder, run + ".txt"), saves)
            waves = {"time": data["time"]}
            waves.update({n: data[f"v({n})"] for n in sorted(set(nets) | set(probes))})
            results[run] = self.clock_figures_of(run, data, band, vctrl, mode == "settled")
            results[run]["waves"] = (found, waves)
        return results

    def clock_figures_of(self, run, data, band, vctrl, settled):
        t = data["time"]
        stop = t[-1]
        start = stop - VCO_WINDOW
        tank = data["v(xclock.vco_p)"] - data["v(xclock.vco_n)"]
        rises = measure.crossings(t, tank, 0.0, "rise")
        rises = rises[rises >= start]
        if len(rises) < 10:
            raise ValueError(f"{run}: {len(rises)} VCO cycles in the last {VCO_WINDOW * 1e9:.0f} ns")
        hertz = (len(rises) - 1) / (rises[-1] - rises[0])
        if settled:
            try:
                swing, middle, change = settled_swing(t, data["v(xclock.vco_p)"], data["v(xclock.vco_n)"])
            except ValueError as failure:
                raise ValueError(f"{run}: {failure}") from failure
        else:
            swing, middle = side_swing(t, data["v(xclock.vco_p)"], data["v(xclock.vco_n)"], start, stop)
            change = float("nan")
        inside = t >= start

        # Judge the divider loosely; a 3 ns window can't resolve a slow pull-in from a slip
        drift_ppm = VCO_FOLLOW_CYCLES / (VCO_WINDOW * hertz / 2) * 1e6
        try:
            verdict = ilfd_sweep.judge_lock(t[inside], data["v(xclock.div_clk)"][inside], hertz,
                                            0.5 * self.vdd, 0.2 * self.vdd, tolerance_ppm=drift_ppm,
                                            min_cycles=8)
            locked = verdict["locked"]
        except ValueError as failure:
            log(f"{run}: divider output {failure}")
            locked = False
        settling = f", {change * 1e3:+.1f} mV over the window before" if settled else ""
        log(f"{run}: band {band} div_band {DIVIDER_BAND[band]} vctrl {vctrl:.3f} V, {hertz / 1e9:.4f} GHz, "
            f"swing {swing:.3f} V peak about {middle:.3f} V{settling}, "
            f"divider {'follows' if locked else 'does NOT follow'}")
        return {"hertz": hertz, "swing": swing, "middle": middle, "locked": locked, "vctrl": vctrl}

    def search(self):
        """Bands the search can keep at this corner, the bands it reads measured as it asks for them."""
        measured = {}
        wanted = references()
        asked = {BANDS // 2}
        while True:
            # Probe the asked bands, starting with the search's first, the middle band
            runs = [(f"probe_b{k}", k, self.vmid) for k in sorted(asked)]
            results = self.clock_runs(f"probe{len(measured)}", runs, mode="probe")
            for run, band, _ in runs:
                measured[band] = results[run]["hertz"]
                _, waves = results[run]["waves"]
                self.presets[band] = control_state(waves)
            asked = set()

            class Recorder:
                def __len__(self):
                    return BANDS

                def __getitem__(self, code):
                    if code not in measured:
                        asked.add(code)
                        return band_guess(measured, code)
                    return measured[code]

            kept = kept_bands(Recorder(), wanted)
            if not asked:
                return kept, measured

    # Source-driven divider

    def divider_top(self):
        return f"""xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xilfd vdd 0 en inj injb ilfd_p ilfd_n ilfd_ct div_band1 div_band0 ivr_div ilfd_core
xcoil ilfd_p ilfd_n ilfd_ct coil_ilfd
xbuf vdd 0 en ilfd_p ilfd_n div_clk ilfd_buf
xload vdd 0 div_clk 0 q tspc_div2
"""

    def divider_deck(self, band, hertz, swing, middle, saves):
        ohms = tank_resistance(hertz)
        bit1, bit0 = (band >> 1) & 1, band & 1
        return f"""* Curlew divider driven as the VCO drives it
.include {self.header}
.include {self.netlist}
{OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources({"en": 1, "div_band1": bit1, "div_band0": bit0})}
* Drive with the VCO's swing through its tank's loss resistance
vsp srcp 0 sin({middle:.4f} {swing:.4f} {hertz:.9g} 0 0 0)
vsn srcn 0 sin({middle:.4f} {swing:.4f} {hertz:.9g} 0 0 180)
rsp srcp inj {ohms:.1f}
rsn srcn injb {ohms:.1f}
* Load the bias outputs that the VCO and buffers would take
rvco ivr_vco 0 10k
rout ivr_out 0 10k
rcp ivr_cp 0 10k
* Start the divider with a kick, gone long before the judged window
ikick ilfd_p ilfd_n pulse(0 100u 0.1n 20p 20p 0.3n 1)
{self.divider_top()}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
tran 1p {DIVIDER_STOP} 0 {DIVIDER_STEP}
wrdata wave.txt {" ".join(saves)}
.endc
.end
"""

    def divider_locked(self, name, divider_band, hertz, swing, middle):
        top = self.divider_top()
        found = self.devices(top, [])
        nets = stress.nets(found)
        saves = [stress.wave_names(n) for n in sorted(set(nets) | {"div_clk"})]
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        self.simulate(name, self.divider_deck(divider_band, hertz, swing, middle, saves), folder)
        self.deck_count += 1
        data = measure.read_wrdata(os.path.join(folder, "wave.txt"), saves)
        waves = {"time": data["time"]}
        waves.update({n: data[f"v({n})"] for n in nets})
        self.note_stress(found, waves, name)
        t = data["time"]
        inside = t >= t[-1] - DIVIDER_WINDOW
        try:
            verdict = ilfd_sweep.judge_lock(t[inside], data["v(div_clk)"][inside], hertz, 0.5 * self.vdd,
                                            0.2 * self.vdd)
            locked = verdict["locked"]
            detail = f"{verdict['drift_ppm']:.0f} ppm, wander {verdict['wander']:.3f} cycles"
        except ValueError as failure:
            locked, detail = False, str(failure)
        log(f"{name}: {hertz / 1e9:.4f} GHz at {swing:.3f} V peak, {'locked' if locked else 'free'} ({detail})")
        return locked

    # Whole bench

    def finish(self, figures):
        figures["cpu_s"] = self.cpu()
        figures["wall_s"] = clock.time() - self.started
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")

    def lap(self, part):
        """Note the CPU spent since the last lap under a part's name."""
        now = self.cpu()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last_lap
        self.last_lap = now
        log(f"{part}: {self.parts[part]:.0f} s of CPU so far")

    def start_stress(self):
        """Every band from a full-tail start at vmid plus the control span: {band: reading}.

        Each start pauses at 5 ns and goes on a nanosecond at a time while its tank still rises,
        to 12 ns at most.
        """
        vctrl = self.vmid + CONTROL_SPAN
        runs = [(f"start_b{band}", band, vctrl) for band in range(BANDS)]
        results = self.clock_runs("start", runs, mode="start")
        readings = {}
        for run, band, _ in runs:
            found, waves = results[run].pop("waves")
            time = waves["time"]
            if still_rising(time, waves["xclock.vco_p"], waves["xclock.vco_n"]):
                if time[-1] < START_LONG_STOP - START_CHECK / 2:
                    raise ValueError(f"{run}: the start ended at {time[-1] * 1e9:.2f} ns with its tank still rising")
                raise ValueError(f"the tank of band {band} still rises {START_LONG_STOP * 1e9:.0f} ns "
                                 f"after a full-tail start")
            if time[-1] > START_STOP + START_CHECK / 2:
                log(f"{run}: still rising at {START_STOP * 1e9:.0f} ns, went on to {time[-1] * 1e9:.1f} ns")
                self.starts_longer += 1
            readings[band] = stress.worst(found, waves)
            self.note_stress(found, waves, run)
        return readings

    def span(self, band):
        """(ends, missed): the band's settled runs at vmid minus and plus the control span, by frequency."""
        low_v, high_v = self.vmid - CONTROL_SPAN, self.vmid + CONTROL_SPAN
        if band not in self.presets:
            raise ValueError(f"band {band} has no probe to take its preset from")
        results = self.clock_runs(f"span_b{band}", [(f"low_b{band}", band, low_v),
                                                    (f"high_b{band}", band, high_v)], preset=self.presets[band])
        for run, result in results.items():
            self.note_stress(*result.pop("waves"), run)
        ends = sorted(results.values(), key=lambda r: r["hertz"])
        missed = [run for run, r in results.items() if not r["locked"]]
        if missed:
            log(f"band {band}: the divider is not locked to the VCO in {', '.join(missed)}")
        return ends, missed

    def run(self):
        self.parts = {}
        self.last_lap = self.cpu()
        bound = row_bound()
        kept, measured = self.search()
        summary = ", ".join(f"{k} ({min(r) / 1e6:.2f} to {max(r) / 1e6:.2f} MHz)" for k, r in sorted(kept.items()))
        log(f"corner {self.corner}: bands kept {summary}")
        self.lap("search")

        # Find the worst margin over every kept band and side, each side driven at its settled swing
        spans = {}

        def is_locked(key, margin):
            band, side = key
            ends = spans[band]
            end = ends[0] if side == "low" else ends[1]
            hertz = trial_frequency(side, ends[0]["hertz"], ends[1]["hertz"], margin)
            name = f"lock_b{band}_{side}_{search.runs}"
            return self.divider_locked(name, DIVIDER_BAND[band], hertz, end["swing"], end["middle"])

        def floor(key):
            band, side = key
            return centre_margin(side, spans[band][0]["hertz"], spans[band][1]["hertz"])

        search = MarginSearch(is_locked, floor)
        for band, side in side_order(kept):
            # Read the band's span and settled swing over the pump's matched range when first asked
            if band not in spans:
                ends, missed = self.span(band)
                spans[band] = ends
                self.lap("spans")

                # Stop early when the divider follows at neither end of the first band nor locks at its centre
                if len(spans) == 1 and len(missed) == len(ends):
                    centre = (ends[0]["hertz"] + ends[1]["hertz"]) / 2
                    swing = min(e["swing"] for e in ends)
                    if not self.divider_locked(f"centre_b{band}", DIVIDER_BAND[band], centre, swing,
                                               ends[0]["middle"]):
                        log(f"band {band}: the divider locks neither to the VCO nor at the span centre; stopping")
                        self.lap("divider")
                        self.finish({"margin_pct": NO_LOCK_PCT, "first_band": band, "bands_kept": len(kept),
                                     "bands_measured": len(spans)})
                        return
            search.add((band, side))
            log(f"band {band} {side}: worst so far {search.worst:.2f}% at {search.where}")
            self.lap("divider")

            # Stop once the margin is under the row's bound; no stress figure is printed then
            if search.worst < bound:
                band, side = search.where
                log(f"margin {search.worst:.2f}% on band {band} {side} is under {bound}%: stopping after "
                    f"{len(spans)} of {len(kept)} bands, before the full-tail starts; no stress figure")
                figures = {"margin_pct": search.worst, "margin_band": band,
                           "margin_side_high": 1 if side == "high" else 0, "bands_kept": len(kept),
                           "bands_measured": len(spans), "lock_runs": search.runs, "decks": self.deck_count}
                figures.update({f"cpu_{part}_s": seconds for part, seconds in self.parts.items()})
                self.finish(figures)
                return

        # Start every band from a full tail, as the search, a calibration failure or a band step may
        starts = self.start_stress()
        start_band, (start_volts, start_device, start_pair, _) = stress.worst_over_bands(starts, range(BANDS))
        log(f"full-tail starts: highest {start_pair} {start_volts:.3f} V on {start_device.name} in band {start_band}")
        self.lap("starts")

        # Start the band of the largest swing from rest
        band = max(spans, key=lambda b: max(e["swing"] for e in spans[b]))
        end = max(spans[band], key=lambda e: e["swing"])
        result = self.clock_runs(f"rest_b{band}", [(f"rest_b{band}", band, end["vctrl"])], mode="rest")
        self.note_stress(*result[f"rest_b{band}"].pop("waves"), f"rest_b{band}")
        self.lap("rest")

        band, side = search.where
        missing = set(CELLS) - set(self.stress)
        if missing:
            raise ValueError(f"no stress read for {', '.join(sorted(missing))}")
        for cell, (volts, device, pair, run) in sorted(self.stress.items()):
            log(f"stress in {cell}: {pair} {volts:.3f} V on {device.name} ({device.model}) in {run}")
        volts, device, pair, run = max(self.stress.values(), key=lambda item: item[0])
        figures = {
            "margin_pct": search.worst,
            "margin_band": band,
            "margin_side_high": 1 if side == "high" else 0,
            "stress_v": volts,
            "stress_start_v": start_volts,
            "stress_start_band": start_band,
            "starts_longer": self.starts_longer,
            "bands_kept": len(kept),
            "bands_measured": len(spans),
            "lowest_band": min(kept),
            "highest_band": max(kept),
            "lock_runs": search.runs,
            "vco_follow_misses": sum(not e["locked"] for ends in spans.values() for e in ends),
            "swing_min_v": min(e["swing"] for ends in spans.values() for e in ends),
            "decks": self.deck_count,
        }
        for cell, item in sorted(self.stress.items()):
            figures[f"stress_v_{cell}"] = item[0]
        for band, reading in sorted(starts.items()):
            figures[f"stress_start_v_b{band}"] = reading[0]
        for band, ends in sorted(spans.items()):
            figures[f"span_low_ghz_b{band}"] = ends[0]["hertz"] / 1e9
            figures[f"span_high_ghz_b{band}"] = ends[1]["hertz"] / 1e9
            figures[f"swing_low_v_b{band}"] = ends[0]["swing"]
            figures[f"swing_high_v_b{band}"] = ends[1]["swing"]
        for part, seconds in self.parts.items():
            figures[f"cpu_{part}_s"] = seconds
        self.finish(figures)
        log(f"stress set by {device.name}, {pair}, in {run}")


if __name__ == "__main__":
    try:
        Bench().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"vcodiv: {error}", file=sys.stderr)
        sys.exit(1)
