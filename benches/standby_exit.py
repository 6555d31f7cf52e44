#!/usr/bin/env python3
# Standby exit bench

import math
import os
import sys
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from model import measure  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

PERIOD = loop.PERIOD
CLOCK_PERIOD = PERIOD * 2 / loop.RATIO

# Exit sequence, source times of the reference and logic pins
FIRST_EDGE = 1e-9
ENABLE_AT = 1.5e-9
# Wait 24 cycles, the logic's 0.1 us start budget: at slow the VCO's amplitude control
# still raises the swing 40 ns after enable.
WAIT_CYCLES = 24
# Release four times, the reference a quarter div_clk period later each time, so the releases
# see the VCO at four phases and bound the divider's capture threshold more closely. The VCO
# runs free and drifts between releases, so the phases are not exactly a quarter apart.
RELEASES = 4
OBSERVE_CYCLES = 2
LATER_CYCLES = 2
CLOCK_SHIFT = CLOCK_PERIOD / RELEASES

# Probe the kept band's tuning at two points toward the target only
PROBE_OFFSETS = (0.15, 0.3)

# Kick the tank once its tail mirror has settled at slow (about 13 ns)
KICK_AT = 14e-9
KICK_CURRENT = 3e-3
KICK_WIDTH = 20e-12

# Take 25 steps a VCO cycle, against the loop bench's 31, to keep within 3 CPU minutes
EXIT_STEP = 5e-12

# Limits of the run
# A free-running ILFD sits within 1% of the locked period, so lock is judged against the VCO.
RUNNING_SPAN = 4e-9
RUNNING_TOLERANCE = 0.02
LOCK_TOLERANCE = 0.002
GRID_TOLERANCE = CLOCK_PERIOD / 4
# Stage 1's first pulse must reach this fraction of vdd; less is a runt from a release in its
# capture window, which the bound's model of a fixed latency after one div_clk edge does not cover.
FULL_PULSE = 0.9

# Standby operating point
# A node that moves by more than UNDEFINED_MOVE when every node gets SHUNT_OHMS to ground is
# held by leakage alone: 1 GOhm draws 1 nA at 1 V, against the microamps of a driven node.
SHUNT_OHMS = 1e9
UNDEFINED_MOVE = 0.05
# Take direct iteration and dynamic gmin stepping; leave out source stepping and the
# transient operating point, which hid the failure at the slow-and-cold crossing.
OP_STEPS = "optran 1 1 0 0 1n 0"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
# clk_ctrl's TSPC stage keeps its state on a dynamic node, which the reference refreshes
# every 4 ns through standby; a DC solution holds the reference still, so these may move.
DYNAMIC_NODES = ("clk_ctrl", "xana.xclk_ctrl.")
# Take every divider code and each VCO band bit both ways
OP_BANDS = (15, 10, 6, 0)
STANDBY_LEVELS = {"en": 1, "en_vco": 0, "en_div": 0, "en_out": 0, "en_cp": 1, "hold": 0, "div_rst": 1,
                  "trim2": 1, "trim1": 0, "trim0": 0}

WAVES = ["v(xana.ref_buf)", "v(xana.ref_int)", "v(xana.fb_int)", "v(xana.div_hold)",
         "v(xana.xclock.div_clk)", "v(xana.xclock.xdiv16.x1.a)", "v(xana.up)", "v(xana.dn)", "v(vctrl)",
         "v(xana.xfilter.zero)", "v(clkp)", "v(clkn)", "v(xana.xclock.xdiv16.q1)"]


def release_times(releases=RELEASES):
    """(div_rst fall, releasing reference edge, div_rst rise) of each release, in source time.

    div_rst falls 1.5 ns ahead of the releasing edge, as it does just after a clk_ctrl edge.
    The first release is followed for OBSERVE_CYCLES comparisons and each later one to the end
    of its first, LATER_CYCLES periods apart; div_rst is high for at least a quarter period
    between releases.
    """
    times = []
    edge = FIRST_EDGE + WAIT_CYCLES * PERIOD
    for index in range(releases):
        if index == 0:
            times.append((edge - PERIOD * 3 / 8, edge, edge + (OBSERVE_CYCLES + 3 / 8) * PERIOD))
            edge += (OBSERVE_CYCLES + 1) * PERIOD
        else:
            times.append((edge - PERIOD * 3 / 8, edge, edge + PERIOD * 3 / 4))
            edge += LATER_CYCLES * PERIOD
    return times


def reference_shifts(releases, shift=CLOCK_SHIFT):
    """(time, shift) of each release: every release after the first moves the reference shift later."""
    return [(edge - PERIOD * 3 / 8, shift if index else 0.0) for index, (_, edge, _) in enumerate(releases)]


def probe_vctrl(vmid, at_vmid, probes, target_hz=loop.TARGET_HZ):
    """Preset vctrl for the target from the band's frequency at vmid and its probes toward the target.

    probes are (vctrl, frequency) on the side of vmid where the target lies; the target must
    lie within the probed span.
    """
    points = [(vmid, at_vmid)] + list(probes)
    hertz = [f for _, f in points]
    if not min(hertz) <= target_hz <= max(hertz):
        raise ValueError(f"target {target_hz / 1e9:.4f} GHz outside the probed "
                         f"{min(hertz) / 1e9:.4f} to {max(hertz) / 1e9:.4f} GHz")
    return loop.solve_vctrl(points, target_hz)


def with_probe_options(deck):
    """The loop bench's probe deck with the probe options in place of its own."""
    if deck.count(loop.OPTIONS + "\n") != 1:
        raise ValueError("probe deck without the loop bench's options line")
    return deck.replace(loop.OPTIONS + "\n", PROBE_OPTIONS + "\n")


def reference_duty(environ=os.environ):
    """The reference's high time as a share of its period, from SIGNOFF_DUTY (default 0.5)."""
    text = environ.get("SIGNOFF_DUTY", "0.5")
    try:
        duty = float(text)
    except ValueError:
        raise ValueError(f"reference duty {text!r} is not a number") from None
    if not 0.25 <= duty <= 0.75:
        raise ValueError(f"reference duty {duty} outside 0.25 to 0.75")
    return duty


def reference_points(vdd, stop, shifts, first=FIRST_EDGE, period=PERIOD, edge=loop.EDGE, duty=0.5):
    """PWL points of a reference high for duty of each period; each (time, shift) moves every edge
    after time by shift more."""
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = first + k * period
        if rise > stop:
            break
        for start, low, high in ((rise, 0.0, vdd), (rise + duty * period, vdd, 0.0)):
            moved = start + sum(s for at, s in shifts if start >= at)
            if moved + edge > stop:
                break
            points.append((moved, low))
            points.append((moved + edge, high))
        k += 1
    starts = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    if any(b - a < period / 4 for a, b in zip(starts, starts[1:])):
        raise ValueError("reference shift leaves a pulse shorter than a quarter period")
    return points


def first_edge(reference_edges, feedback_edges, release):
    """(first feedback edge minus the reference edge the PFD compares it with, that reference edge).

    Both are the first rising edges after the release; a late feedback is positive.
    """
    refs = [t for t in reference_edges if t > release]
    fbs = [t for t in feedback_edges if t > release]
    if not refs:
        raise ValueError(f"no reference edge after the release at {release * 1e9:.3f} ns")
    if not fbs:
        raise ValueError(f"no feedback edge after the release at {release * 1e9:.3f} ns")
    return fbs[0] - refs[0], refs[0]


def capture_wait(clock_edges, armed, first_q1, feedback):
    """(wait, latency) of the div_clk edge whose count made the first feedback edge.

    That edge is the last div_clk edge before stage 1's first output edge. The wait runs from
    armed, where the first stage's input node fell through mid-rail after the release, and may
    be a little negative where an edge just ahead of that crossing was still taken. The latency
    runs from the edge to the first feedback edge, which must lie within four div_clk periods
    (four halving stages).
    """
    edges = [t for t in clock_edges if t < first_q1]
    if not edges:
        raise ValueError("no div_clk edge before the first stage's first output edge")
    edge = edges[-1]
    latency = feedback - edge
    if not 0 < latency < 4 * CLOCK_PERIOD:
        raise ValueError(f"first feedback edge {latency * 1e12:.0f} ps after the captured div_clk edge")
    if not -CLOCK_PERIOD / 2 < edge - armed < CLOCK_PERIOD * (1 + RUNNING_TOLERANCE):
        raise ValueError(f"captured div_clk edge {(edge - armed) * 1e12:.0f} ps from the release")
    return float(edge - armed), float(latency)


def offset_bounds(offsets, waits, clock_period=CLOCK_PERIOD):
    """(earliest, latest) first-edge offset over a whole div_clk period of VCO phase.

    The first edge comes at a fixed latency after the first div_clk edge past a capture
    threshold, which lies at or before the smallest wait seen and after the largest wait less a
    period. Each release's offset less its wait is that corner's latency.
    """
    if not offsets or len(offsets) != len(waits):
        raise ValueError(f"{len(offsets)} offsets and {len(waits)} waits")
    lowest = max(waits) - clock_period
    highest = min(waits)
    bases = [o - w for o, w in zip(offsets, waits)]
    return min(bases) + lowest, max(bases) + highest + clock_period


def check_grid(feedback_edges, release, clock_period=CLOCK_PERIOD, ratio=loop.RATIO // 2):
    """Refuse a first feedback edge that is off the divider's steady grid of ratio div_clk periods."""
    edges = [t for t in feedback_edges if t > release][:2]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} feedback edges after the release, need 2")
    gap = edges[1] - edges[0]
    if abs(gap - ratio * clock_period) > GRID_TOLERANCE:
        raise ValueError(f"first two feedback edges {gap * 1e9:.3f} ns apart, not {ratio} div_clk periods "
                         f"({ratio * clock_period * 1e9:.3f} ns): the first edge is off its grid")


def check_full_pulse(time, value, first_rise, vdd, full=FULL_PULSE):
    """Refuse a first pulse that rises through mid-rail at first_rise and peaks short of full * vdd."""
    falls = [t for t in measure.crossings(time, value, vdd / 2, "fall") if t > first_rise]
    if not falls:
        raise ValueError(f"stage 1's first pulse at {first_rise * 1e9:.3f} ns does not end")
    inside = (time >= first_rise) & (time <= falls[0])
    peak = float(np.max(value[inside])) if np.any(inside) else float("nan")
    if not peak >= full * vdd:
        raise ValueError(f"stage 1's first pulse at {first_rise * 1e9:.3f} ns peaked at {peak:.3f} V, "
                         f"under {full * vdd:.3f} V: a runt from a release in its capture window")
    return peak


def pulse_width(time, value, after, level):
    """Width of the first pulse of value that rises after time after."""
    rises = [t for t in measure.crossings(time, value, level, "rise") if t > after]
    if not rises:
        return 0.0
    falls = [t for t in measure.crossings(time, value, level, "fall") if t > rises[0]]
    if not falls:
        raise ValueError(f"pulse at {rises[0] * 1e9:.3f} ns does not end")
    return float(falls[0] - rises[0])


def worst_case(offsets):
    """The offset of largest size over the releases."""
    if not offsets:
        raise ValueError("no release")
    return max(offsets, key=abs)


def read_waves(path):
    """The bench's waves from its wrdata file; a missing or garbled file fails."""
    data = measure.read_wrdata(path, WAVES)
    if data["time"][-1] <= data["time"][0]:
        raise ValueError(f"{path}: no time span")
    return data


def sampled(time, value, instants):
    """value just before each instant."""
    return np.interp(np.asarray(instants) - 20e-12, time, value)


def running_period(clock_edges, start, stop):
    """Mean div_clk period over [start, stop]; fails when the clock is not running there."""
    inside = [t for t in clock_edges if start <= t <= stop]
    if len(inside) < 8:
        raise ValueError(f"{len(inside)} div_clk edges in [{start * 1e9:.1f}, {stop * 1e9:.1f}] ns")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


# Count CPU as the loop bench does
cpu_seconds = loop.cpu_seconds


def check_locked(clock_edges, vco_edges, start, stop, clock_period=CLOCK_PERIOD):
    """div_clk's mean period over [start, stop]; fails unless it runs at half the VCO there."""
    period = running_period(clock_edges, start, stop)
    if abs(period - clock_period) > RUNNING_TOLERANCE * clock_period:
        raise ValueError(f"div_clk period {period * 1e12:.1f} ps, not {clock_period * 1e12:.1f} ps")
    vco = running_period(vco_edges, start, stop)
    if abs(period - 2 * vco) > LOCK_TOLERANCE * period:
        raise ValueError(f"div_clk period {period * 1e12:.2f} ps against a VCO period of {vco * 1e12:.2f} ps: "
                         f"the ILFD is not locked")
    return period


def read_operating_point(text):
    """Node voltages printed by `print all` after an op; fails when there are none or a value is garbled."""
    nodes = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=" or not parts[0][0].isalpha():
            continue
        name = parts[0].lower()
        # Skip branch currents and the inner nodes of the kit's device models
        if "#" in name or name.startswith(("n.", "l.")) or name.rsplit(".", 1)[-1].isdigit():
            continue
        try:
            nodes[name] = float(parts[2])
        except ValueError:
            raise ValueError(f"garbled operating point line: {line.strip()}")
        if not math.isfinite(nodes[name]):
            raise ValueError(f"operating point of {name} is {parts[2]}")
    if not nodes:
        raise ValueError("no node voltages in the operating point")
    return nodes


def solver_path(log):
    """How ngspice found the operating point: 'direct' or 'gmin'; fails on any other path."""
    if "could not be simulated" in log or "Transient op" in log or "source stepping" in log:
        raise ValueError("the operating point did not converge by direct iteration or gmin stepping")
    if "gmin stepping completed" in log:
        return "gmin"
    if "gmin stepping" in log:
        raise ValueError("gmin stepping did not complete")
    return "direct"


def split_dynamic(moved, dynamic=DYNAMIC_NODES):
    """(undefined, dynamic) parts of the moved nodes; a dynamic node is named or lies below a named prefix."""
    def is_dynamic(name):
        return any(name == d or (d.endswith(".") and name.startswith(d)) for d in dynamic)
    return [m for m in moved if not is_dynamic(m[0])], [m for m in moved if is_dynamic(m[0])]


def branch_current(log, source):
    """Current of a voltage source from `print all`; positive into its plus node from the circuit."""
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[:2] == [f"{source}#branch", "="]:
            value = float(parts[2])
            if not math.isfinite(value):
                raise ValueError(f"current of {source} is {parts[2]}")
            return value
    raise ValueError(f"no current of {source} in the operating point")


def subcircuits(texts):
    """{name: (ports, elements)} of every .subckt in texts; an element is (name, nodes, model)."""
    found = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].strip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                found[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0][0] in "xrcml":
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    raise ValueError(f"{current}: element without nodes: {line}")
                found[current][1].append((words[0], plain[:-1], plain[-1]))
    return found


def stack_nets(ports, elements):
    """Inner nets that join the channels of exactly two transistors and nothing else.

    Such a net sits between two devices in series: no gate reads it, and it floats
    whenever both are off, as inside every resting flip-flop.
    """
    uses = {}
    for name, nodes, model in elements:
        for position, node in enumerate(nodes):
            channel = model in MOS_MODELS and position in (0, 2)
            uses.setdefault(node, []).append(channel)
    return {net for net, kinds in uses.items()
            if net not in ports and len(kinds) == 2 and all(kinds)}


def exempt_nodes(circuits, top, path):
    """Full names of the stack nets below instance path of subcircuit top."""
    if top not in circuits:
        raise ValueError(f"no subcircuit {top}")
    ports, elements = circuits[top]
    names = {f"{path}.{net}" for net in stack_nets(ports, elements)}
    for name, nodes, model in elements:
        if name.startswith("x") and model in circuits:
            names |= exempt_nodes(circuits, model, f"{path}.{name}")
    return names


def undefined_nodes(plain, shunted, exempt=(), limit=UNDEFINED_MOVE):
    """(node, plain, shunted) of every node that the shunts move by more than limit, worst first."""
    missing = sorted(set(plain) ^ set(shunted))
    if missing:
        raise ValueError(f"nodes in one operating point only: {', '.join(missing[:5])}")
    moved = [(name, plain[name], shunted[name]) for name in plain
             if name not in exempt and abs(plain[name] - shunted[name]) > limit]
    return sorted(moved, key=lambda item: -abs(item[1] - item[2]))


# Probe options: every node gets 1 TOhm to ground, 1 pA at 1 V. At the fast-passives-slow crossing
# (ff, 1.26 V, -40 C) band 15 at 0.93 V found no operating point without it, and the transient
# start then ran for over 20 minutes.
PROBE_OPTIONS = loop.OPTIONS + "\n.option rshunt=1e12"


class StandbyExit(loop.Bench):
    NAME = "standby"

    def oscillator_deck(self, settings):
        return with_probe_options(super().oscillator_deck(settings))

    def deck(self, band, vctrl, releases, shifts, stop):
        codes = self.codes(band, DIVIDER_BAND[band])
        levels = dict(codes)
        levels.update({"en": 1, "en_cp": 1, "hold": 0, "trim2": 1, "trim1": 0, "trim0": 0})
        vdd = self.vdd

        # Enable the clock path once; drop and raise div_rst for each release
        enable = f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + loop.EDGE} {vdd})"
        hold = [(0.0, vdd)]
        for fall, _, rise in releases:
            hold += [(fall, vdd), (fall + loop.EDGE, 0.0), (rise, 0.0), (rise + loop.EDGE, vdd)]
        hold_pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in hold)
        wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in reference_points(vdd, stop, shifts, duty=reference_duty()))
        waves = " ".join(WAVES)
        return f"""* Curlew standby exit
{self.includes()}
{loop.OPTIONS}
vdd vdd 0 {vdd}
{self.level_sources(levels)}
v_enable enable_drive 0 {enable}
r_en_vco enable_drive en_vco 1k
r_en_div enable_drive en_div 1k
r_en_out enable_drive en_out 1k
v_div_rst div_rst_drive 0 pwl({hold_pwl})
r_div_rst div_rst_drive div_rst 1k
v_ref ref_drive 0 pwl({wave})
r_ref ref_drive ref 50
{loop.ANALOG_TOP}
* Kick the tank once it has gain, standing in for the noise the VCO starts from
i_kick 0 xana.xclock.vco_p pulse(0 {KICK_CURRENT} {KICK_AT} 10p 10p {KICK_WIDTH} 1)
.ic v(vctrl)={vctrl} v(xana.xfilter.zero)={vctrl}
.control
set num_threads=1
set numdgt=12
save {waves}
tran 1p {stop} 0 {EXIT_STEP}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {waves}
.endc
.end
"""

    def probe(self):
        """The band that the logic's search keeps and the preset vctrl on it.

        The search is the loop bench's; the tuning is probed at two points on the target's side
        of vmid only, since the exit needs no tuning table.
        """
        band = self.kept_band()
        at_vmid = self.vmid_frequency(band)
        side = 1 if at_vmid < loop.TARGET_HZ else -1
        volts = [min(max(self.vmid + side * d, loop.TUNING_MARGIN), self.vdd - loop.TUNING_MARGIN)
                 for d in PROBE_OFFSETS]
        hertz = self.frequencies("tuning", [(band, v) for v in volts])
        vctrl = probe_vctrl(self.vmid, at_vmid, zip(volts, hertz))
        print(f"standby: band {band} ({at_vmid / 1e9:.4f} GHz at vmid), preset vctrl {vctrl:.4f} V",
              file=sys.stderr, flush=True)
        return band, vctrl

    def exit_run(self, band, vctrl):
        releases = release_times()
        shifts = reference_shifts(releases)
        stop = releases[-1][2]
        folder = os.path.join(self.folder, "exit")
        os.makedirs(folder, exist_ok=True)
        self.simulate("exit", self.deck(band, vctrl, releases, shifts, stop), folder)
        return read_waves(os.path.join(folder, "wave.txt")), releases

    def run(self):
        started = clock.time()
        band, vctrl = self.probe()
        data, releases = self.exit_run(band, vctrl)
        t = data["time"]
        half = self.vdd / 2
        edges = {name: measure.crossings(t, data[name], half, "rise") for name in WAVES[:5]}
        holds = measure.crossings(t, data["v(xana.div_hold)"], half, "fall")
        armed = measure.crossings(t, data["v(xana.xclock.xdiv16.x1.a)"], half, "fall")
        vco_edges = measure.crossings(t, data["v(clkp)"] - data["v(clkn)"], 0.0, "rise")
        q1_edges = measure.crossings(t, data["v(xana.xclock.xdiv16.q1)"], half, "rise")

        figures = {}
        offsets = []
        waits = []
        periods = []
        for index, (fall, edge, rise) in enumerate(releases):
            # Find the release and the clock running before it
            release = min((h for h in holds if h > fall), default=None)
            if release is None or release > edge + PERIOD / 2:
                raise ValueError(f"release {index}: div_hold did not fall after {edge * 1e9:.3f} ns")
            period = check_locked(edges["v(xana.xclock.div_clk)"], vco_edges, release - RUNNING_SPAN, release)

            # Measure the first edge against the PFD's reference edge
            launch = max(r for r in edges["v(xana.ref_buf)"] if r < release)
            offset, compared = first_edge(edges["v(xana.ref_int)"], edges["v(xana.fb_int)"], release)
            fb_first = compared + offset
            a_fall = min((a for a in armed if a > release), default=None)
            if a_fall is None:
                raise ValueError(f"release {index}: the first stage never left reset")
            first_q1 = min((q for q in q1_edges if q > release), default=None)
            if first_q1 is None:
                raise ValueError(f"release {index}: stage 1 never toggled")
            # Refuse a runt on stage 1's first pulse
            check_full_pulse(t, data["v(xana.xclock.xdiv16.q1)"], first_q1, self.vdd)
            wait, latency = capture_wait(edges["v(xana.xclock.div_clk)"], a_fall, first_q1, fb_first)
            offsets.append(offset)
            waits.append(wait)
            periods.append(period)
            if index == 0:
                check_grid(edges["v(xana.fb_int)"], release, period)
            tag = f"release{index}"
            figures[f"{tag}_first_edge_ps"] = offset * 1e12
            figures[f"{tag}_wait_ps"] = wait * 1e12
            figures[f"{tag}_up_ps"] = pulse_width(t, data["v(xana.up)"], release, half) * 1e12
            figures[f"{tag}_dn_ps"] = pulse_width(t, data["v(xana.dn)"], release, half) * 1e12
            if index == 0:
                figures["release_to_armed_ps"] = (a_fall - launch) * 1e12
                figures["divider_latency_ps"] = latency * 1e12
                figures["latency_ps"] = (a_fall - launch + latency) * 1e12
                figures["reference_delay_ps"] = (compared - launch) * 1e12
                # Follow vctrl over the first comparisons
                compares = [r for r in edges["v(xana.ref_int)"] if r >= compared][:OBSERVE_CYCLES + 1]
                if len(compares) < OBSERVE_CYCLES + 1:
                    raise ValueError(f"{len(compares)} reference edges after the first release, "
                                     f"need {OBSERVE_CYCLES + 1}")
                volts = sampled(t, data["v(vctrl)"], compares)
                held = sampled(t, data["v(xana.xfilter.zero)"], compares)
                figures["vctrl_move_mv"] = (volts[-1] - volts[0]) * 1e3
                figures["c1_move_mv"] = (held[-1] - held[0]) * 1e3
                figures["vctrl_exit_mv"] = (volts[0] - vctrl) * 1e3
                fbs = [f for f in edges["v(xana.fb_int)"] if f > release][:2]
                figures["first_gap_error_ps"] = (fbs[1] - fbs[0] - loop.RATIO // 2 * period) * 1e12
            print(f"standby: release {index} at {release * 1e9:.3f} ns, first edge {offset * 1e12:.0f} ps, "
                  f"div_clk wait {wait * 1e12:.0f} ps", file=sys.stderr, flush=True)

        # Take the worst release and the worst over the VCO phase
        worst = worst_case(offsets)
        early, late = offset_bounds(offsets, waits, max(periods))
        bound = max(abs(early), abs(late))
        figures.update({
            "first_edge_ps": worst * 1e12,
            "first_edge_rad": worst / PERIOD * 2 * math.pi,
            "first_edge_early_ps": early * 1e12,
            "first_edge_late_ps": late * 1e12,
            "first_edge_bound_rad": bound / PERIOD * 2 * math.pi,
            "band": band,
            "vctrl_preset_v": vctrl,
            "reference_duty_pct": reference_duty() * 100,
            "cpu_s": cpu_seconds(),
            "wall_s": clock.time() - started,
        })
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


class StandbyOperatingPoint(loop.Bench):
    NAME = "standby_op"

    def deck(self, band, shunt):
        # Hold vctrl at vmid: in standby C1 keeps it, which no DC solution can know
        levels = dict(self.codes(band, DIVIDER_BAND[band]))
        levels.update(STANDBY_LEVELS)
        option = f".option rshunt={shunt:g}" if shunt else ""
        return f"""* Curlew standby operating point
{self.includes()}
{loop.OPTIONS}
{option}
vdd vdd 0 {self.vdd}
{self.level_sources(levels)}
v_ref ref_drive 0 0
r_ref ref_drive ref 50
v_vctrl vctrl 0 {self.vmid}
{loop.ANALOG_TOP}
.control
set num_threads=1
{OP_STEPS}
op
print all
.endc
.end
"""

    def exempt(self):
        """Stack nets of curlew_analog, from the leaf netlists, the kit's cells and the SPICE levels."""
        texts = []
        for name in (self.netlist, KIT_CELLS, *(os.path.join(ROOT, "spice", f + ".spice")
                                               for f in ("curlew_analog", "curlew_clock", "div16"))):
            with open(name) as handle:
                texts.append(handle.read())
        return exempt_nodes(subcircuits(texts), "curlew_analog", "xana")

    def run(self):
        started = clock.time()
        exempt = self.exempt()
        figures = {"direct": 1, "undefined_nodes": 0, "dynamic_nodes_moved": 0, "worst_move_mv": 0.0, "supply_ua": 0.0,
                   "vctrl_leakage_na": 0.0, "vco_tail_gate_mv": 0.0}
        for band in OP_BANDS:
            # Solve the standby state plain and with a shunt on every node
            plain_log = self.simulate(f"op_b{band}", self.deck(band, None))
            shunted_log = self.simulate(f"op_shunt_b{band}", self.deck(band, SHUNT_OHMS))
            path = solver_path(plain_log)
            solver_path(shunted_log)
            plain = read_operating_point(plain_log)
            moved, dynamic = split_dynamic(undefined_nodes(plain, read_operating_point(shunted_log), exempt))
            for name, level, other in moved:
                print(f"standby_op: band {band}: {name} at {level:.4f} V moves to {other:.4f} V "
                      f"with {SHUNT_OHMS:g} Ohm shunts", file=sys.stderr, flush=True)
            supply = branch_current(plain_log, "vdd")
            leakage = branch_current(plain_log, "v_vctrl")
            print(f"standby_op: band {band}: {path}, {len(moved)} undefined nodes, {len(dynamic)} dynamic nodes "
                  f"moved ({', '.join(name for name, _, _ in dynamic) or 'none'}), supply {-supply * 1e6:.1f} uA, "
                  f"into vctrl {leakage * 1e9:.3f} nA", file=sys.stderr, flush=True)

            # Keep the worst over the bands
            figures["direct"] = min(figures["direct"], 1 if path == "direct" else 0)
            figures["undefined_nodes"] = max(figures["undefined_nodes"], len(moved))
            figures["dynamic_nodes_moved"] = max(figures["dynamic_nodes_moved"], len(dynamic))
            figures["worst_move_mv"] = max([figures["worst_move_mv"]] + [abs(a - b) * 1e3 for _, a, b in moved])
            figures["supply_ua"] = max(figures["supply_ua"], -supply * 1e6)
            figures["vctrl_leakage_na"] = max(figures["vctrl_leakage_na"], leakage * 1e9, key=abs)
            figures["vco_tail_gate_mv"] = max(figures["vco_tail_gate_mv"], plain["xana.xclock.xvco.tg"] * 1e3)
        figures.update({"bands": len(OP_BANDS), "nodes": len(plain), "exempt_nodes": len(exempt & set(plain)),
                        "cpu_s": cpu_seconds(), "wall_s": clock.time() - started})
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        (StandbyOperatingPoint if "--op" in sys.argv[1:] else StandbyExit)().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
