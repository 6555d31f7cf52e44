#!/usr/bin/env python3
# Detector-and-pump bench

import math
import os
import resource
import sys
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from model import measure, spur  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
# The edges set the steps: at 20 ps largest step and chgtol 1e-15 a run costs about half of one at
# 5 ps and 1e-16; its net charge moves by up to 0.03 fC and the zero by 0.05 ps (doc/notes/pump_bench.md)
OPTIONS = ".option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15"
STEP = 20e-12
EDGE = 40e-12

# Feedback offsets of the first deck, feedback minus reference; the runs at the zero follow
OFFSETS = (-40e-12, 40e-12)
# A run is judged on its last cycles, once the pump's loops have settled
CYCLES = 10
JUDGE_CYCLES = 4
FIRST_EDGE = 2e-9
RELEASE = FIRST_EDGE - 1e-9
# The offset at the detector's inputs must hold from cycle to cycle and lie near the one asked for
OFFSET_TOLERANCE = 0.5e-12
STIMULUS_REACH = 10e-12
# The spur is read on a run within this of the interpolated zero; a run to bracket the zero
# goes this far past the estimate; at most this many runs are added
ZERO_TOLERANCE = 2e-12
BRACKET_STEP = 2e-12
ZERO_RUNS = 3

# Tuning point beside vmid on the target's side, then points beside the kept vctrl for the gain
TUNING_STEP = 0.15
GAIN_STEP = 0.04

# VCO probes: a window is (name, delay, first rising crossing after the delay, cycles).
# The varactor gates, AC-coupled through 31 kOhm, settle after the tank's kick with a time constant
# of about 5 ns, so the frequency still falls through a probe. The loop bench's 8.5 ns probe counts
# 40 cycles from the 16th rise, about 2 to 7 ns; eight cycles from 3.5 ns sit at about the same point
# of that fall and read within 9 ppm of it on the kept band, up to 114 ppm high on bands far below the
# target (doc/notes/pump_bench.md). A probe under 6.4 GHz finds no ninth crossing and fails.
LOOP_WINDOW = ("loop", 0.0, 16, 40)
LOOP_STOP = 8.5e-9
PROBE_WINDOW = ("short", 3.5e-9, 1, 8)
PROBE_STOP = 4.9e-9

WAVES = ["i(v_charge)", "v(vctrl)", "v(xcp.dump)", "v(xcp.source)", "v(xcp.sink)", "v(ref)", "v(fb)"]


def offset_name(offset):
    """Figure suffix of an offset: m40 for -40 ps, 0, p40."""
    picoseconds = round(offset * 1e12)
    if picoseconds == 0:
        return "0"
    return ("p" if picoseconds > 0 else "m") + str(abs(picoseconds))


def edge_offset(reference, feedback, offset, cycles, tolerance=OFFSET_TOLERANCE, reach=STIMULUS_REACH):
    """Feedback minus reference at the detector's inputs; refuses missing edges and a wandering or wrong offset."""
    if len(reference) != cycles:
        raise ValueError(f"{len(reference)} reference edges, want {cycles}")
    if len(feedback) != cycles:
        raise ValueError(f"{len(feedback)} feedback edges, want {cycles}")
    offsets = np.asarray(feedback) - np.asarray(reference)
    if not np.ptp(offsets) <= tolerance:
        raise ValueError(f"feedback offset wanders by {np.ptp(offsets) * 1e12:.2f} ps")
    measured = float(np.mean(offsets))
    if not abs(measured - offset) <= reach:
        raise ValueError(f"feedback sits {measured * 1e12:.1f} ps from the reference, {offset * 1e12:.1f} ps asked for")
    return measured


def judge_run(data, offset, vmid, release=RELEASE, cycles=CYCLES, judged=JUDGE_CYCLES):
    """Net charge per cycle, ripple and dump node of one run at one offset."""
    t = data["time"]
    reference = measure.crossings(t, data["v(ref)"], vmid, "rise")
    feedback = measure.crossings(t, data["v(fb)"], vmid, "rise")
    measured = edge_offset(reference, feedback, offset, cycles)

    # Count charge from a quarter period before each reference edge
    edges = np.append(reference, reference[-1] + PERIOD)
    charges = spur.cycle_charges(t, data["i(v_charge)"], edges, PERIOD / 4)
    steady = charges[-judged:]

    # Take the ripple over the judged cycles
    start = edges[-judged - 1] - PERIOD / 4
    ripple = spur.fundamental(t, data["v(vctrl)"], REFERENCE_HZ, start, judged)

    # Read the dump node against vctrl in standby and before each judged edge
    difference = data["v(xcp.dump)"] - data["v(vctrl)"]
    standby = float(np.interp(release - 0.1e-9, t, difference))
    ends = [float(np.interp(e - 0.1e-9, t, difference)) for e in edges[-judged:]]

    # Read how far the steering nodes move over the judged cycles
    judged_span = (t >= start) & (t <= edges[-1] - PERIOD / 4)
    swings = {node: float(np.ptp(data[f"v(xcp.{node})"][judged_span])) for node in ("source", "sink")}
    return {
        "offset": measured,
        "charge": float(np.mean(steady)),
        "spread": float(np.max(steady) - np.min(steady)),
        "first": float(charges[0]),
        "ripple": ripple,
        "dump_standby": standby,
        "dump_return": float(max(abs(e - standby) for e in ends)),
        "source_swing": swings["source"],
        "sink_swing": swings["sink"],
    }


def next_run(offsets, charges, tolerance=ZERO_TOLERANCE, step=BRACKET_STEP):
    """(zero, index of the run on it) once a run sits within tolerance of the bracketed zero of the net
    charge, else (None, the offset to run next)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise ValueError("need at least 2 runs with a charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offset or charge is not finite")

    # Estimate past the run nearest the zero when no pair brackets it
    if np.all(charges > 0) or np.all(charges < 0):
        slope = spur.charge_slope(offsets, charges)
        if not slope > 0:
            raise ValueError("net charge does not rise with the offset")
        nearest = int(np.argmin(np.abs(charges)))
        estimate = offsets[nearest] - charges[nearest] / slope
        return None, float(estimate + math.copysign(step, estimate - offsets[nearest]))

    # Interpolate the zero and look for a run on it
    zero = spur.zero_offset(offsets, charges)
    nearest = int(np.argmin(np.abs(offsets - zero)))
    if abs(offsets[nearest] - zero) <= tolerance:
        return zero, nearest
    return None, zero


def window_lines(index, window):
    """Measure lines of one probe window; they echo the run's frequency over it."""
    name, delay, first, cycles = window
    start, stop, hertz = f"a_{index}_{name}", f"b_{index}_{name}", f"f_{index}_{name}"
    return "\n".join([
        f"meas tran {start} when tank=0 rise={first} td={delay:.4e}",
        f"meas tran {stop} when tank=0 rise={first + cycles} td={delay:.4e}",
        f"let {hertz} = {cycles} / ({stop} - {start})",
        f'echo "point {index} {name} = $&{hertz}"',
    ])


def probe_points(output, count, names):
    """Frequencies of count probe runs for each window name, from the deck's echoed lines."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "point" or words[3] != "=":
            continue
        index, name = int(words[1]), words[2]
        if (index, name) in found:
            raise ValueError(f"probe point {index} {name} appears twice")
        found[(index, name)] = float(words[4])
    points = {}
    for name in names:
        points[name] = []
        for index in range(count):
            value = found.get((index, name))
            if value is None or not math.isfinite(value) or not value > 0:
                raise ValueError(f"no frequency for probe point {index} over window {name}")
            points[name].append(value)
    return points


def line_vctrl(points, target_hz=loop.TARGET_HZ):
    """vctrl for the target on the line through two (vctrl, frequency) points; the tuning must rise."""
    (v0, f0), (v1, f1) = sorted(points)
    if not all(math.isfinite(x) for x in (v0, f0, v1, f1)):
        raise ValueError("tuning point is not finite")
    if not f1 > f0:
        raise ValueError(f"frequency does not rise from {v0:.3f} V to {v1:.3f} V")
    return v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0)


def kvco_central(points, vctrl, step=GAIN_STEP):
    """Tuning slope at vctrl from the two points step either side of it."""
    below = [f for v, f in points if abs(v - (vctrl - step)) < 1e-9]
    above = [f for v, f in points if abs(v - (vctrl + step)) < 1e-9]
    if len(below) != 1 or len(above) != 1:
        raise ValueError(f"no tuning points {step} V either side of {vctrl:.4f} V")
    return (above[0] - below[0]) / (2 * step)


def cpu_split(cpu):
    """CPU seconds of the VCO probes and of the detector-and-pump decks, from each deck's CPU by name."""
    for name, seconds in cpu.items():
        if not (math.isfinite(seconds) and seconds >= 0):
            raise ValueError(f"deck {name} has no CPU time")
    pump_decks = [name for name in cpu if name == "offsets" or name.startswith("zero")]
    if not pump_decks or len(pump_decks) == len(cpu):
        raise ValueError("CPU times lack the probes or the pump decks")
    pump_cpu = sum(cpu[name] for name in pump_decks)
    return sum(cpu.values()) - pump_cpu, pump_cpu


class Bench(loop.Bench):
    NAME = "pump"
    HOLD_DIVIDER = True

    def __init__(self):
        super().__init__()
        self.cpu = {}
        # Read each probe over the loop bench's window too, on its 8.5 ns run, to check the short window
        self.compare = "--compare-windows" in sys.argv[1:]
        self.loop_readings = {}

    def simulate(self, name, text, folder=None):
        """Run a deck and keep the CPU time of its ngspice process."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        output = super().simulate(name, text, folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"pump: {name} used {self.cpu[name]:.1f} CPU s", file=sys.stderr, flush=True)
        return output

    def oscillator_deck(self, settings, stop=PROBE_STOP, windows=(PROBE_WINDOW,)):
        """The loop bench's clock-path probe, each run stopped at stop and read over the windows."""
        # Take the loop bench's circuit with no runs, and add the runs
        circuit = super().oscillator_deck([])
        if circuit.count("\n.endc\n") != 1:
            raise RuntimeError("the loop bench's probe deck has no single .endc")
        runs = []
        for index, (band, vctrl) in enumerate(settings):
            codes = self.codes(band, loop.DIVIDER_BAND[band])
            lines = [f"alter v_{n} = {self.vdd * b}" for n, b in codes.items()]
            lines.append(f"alter v_vctrl = {vctrl}")
            lines.append(f"tran 1p {stop:.4e} 0 {loop.TRANSISTOR_STEP}")
            lines.append("let tank = v(xclock.vco_p) - v(xclock.vco_n)")
            lines += [window_lines(index, window) for window in windows]
            lines += ["destroy all", "reset"]
            runs.append("\n".join(lines))
        return circuit.replace("\n.endc\n", "\n" + "\n".join(runs) + "\n.endc\n")

    def probe_windows(self, name, settings, stop=PROBE_STOP, windows=(PROBE_WINDOW,)):
        """Frequencies of each (band, vctrl) setting over each window, by window name."""
        output = self.simulate(name, self.oscillator_deck(settings, stop, windows))
        return probe_points(output, len(settings), [w[0] for w in windows])

    def frequencies(self, name, settings):
        if not self.compare:
            return self.probe_windows(name, settings)[PROBE_WINDOW[0]]

        # Keep the loop window's readings beside the short window's
        readings = self.probe_windows(name, settings, LOOP_STOP, (LOOP_WINDOW, PROBE_WINDOW))
        for setting, long, short in zip(settings, readings[LOOP_WINDOW[0]], readings[PROBE_WINDOW[0]]):
            self.loop_readings[setting] = (long, short)
            print(f"pump: band {setting[0]} at {setting[1]:.4f} V, {long / 1e9:.5f} GHz over the loop window, "
                  f"{short / 1e9:.5f} GHz over the short one ({(short / long - 1) * 100:+.4f}%)", file=sys.stderr)
        return readings[PROBE_WINDOW[0]]

    def tuning(self):
        """Band the search keeps, vctrl for 8 GHz on it and the tuning slope there."""
        # Find the band at vmid as the logic will
        band = self.kept_band()
        print(f"pump: band {band} ({self.at_vmid[band] / 1e9:.4f} GHz at vmid)", file=sys.stderr)

        # Find vctrl for the target on the line to a point on its side of vmid
        at_vmid = self.at_vmid[band]
        volts = self.vmid + (TUNING_STEP if at_vmid < loop.TARGET_HZ else -TUNING_STEP)
        points = [(self.vmid, at_vmid), (volts, self.frequencies("tuning", [(band, volts)])[0])]
        guess = line_vctrl(points)

        # Measure the slope either side of it
        volts = [guess - GAIN_STEP, guess + GAIN_STEP]
        points += list(zip(volts, self.frequencies("gain", [(band, v) for v in volts])))
        kvco = kvco_central(points, guess)
        vctrl = loop.solve_vctrl(points)
        print(f"pump: vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V", file=sys.stderr)
        if self.compare:
            self.compare_windows(band, points, guess, vctrl, kvco)
        return band, vctrl, kvco

    def compare_windows(self, band, points, guess, vctrl, kvco):
        """Print the kept vctrl and Kvco from the loop window's readings of the same probes."""
        loop_points = [(v, self.loop_readings[(band, v)][0]) for v, _ in points]
        kvco_long = kvco_central(loop_points, guess)
        vctrl_long = loop.solve_vctrl(loop_points)
        differences = [abs(short / reading - 1) for reading, short in self.loop_readings.values()]
        figures = {
            "vctrl_loop_window_v": vctrl_long,
            "vctrl_short_window_v": vctrl,
            "kvco_loop_window_mhz_per_v": kvco_long / 1e6,
            "kvco_short_window_mhz_per_v": kvco / 1e6,
            "kvco_difference_pct": (kvco / kvco_long - 1) * 100,
            "probe_difference_worst_pct": max(differences) * 100,
        }
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")

    def pump_deck(self, vctrl, offsets, tag):
        """Detector, pump and filter on transistors; one run per feedback offset."""
        stop = FIRST_EDGE + CYCLES * PERIOD
        levels = {"en": 1, "trim2": 1, "trim1": 0, "trim0": 0, "hold": 0}
        runs = []
        for index, offset in enumerate(offsets):
            runs.append(f"""alterparam offset = {offset:.6e}
reset
tran 1p {stop:.6e} 0 {STEP}
wrdata {tag}_{index}.txt {" ".join(WAVES)}
destroy all""")
        return f"""* Curlew detector and pump
* Take the input buffers from the kit's library, as the loop bench does
{self.includes(clock_path=False)}
{OPTIONS}
.param offset=0
vdd vdd 0 {self.vdd}
* Reference and feedback through kit buffers, as the analog top buffers them
v_ref ref_drive 0 pulse(0 {self.vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xref ref ref_drive vdd 0 sg13g2_buf_1
v_fb fb_drive 0 pulse(0 {self.vdd} {{{FIRST_EDGE} + offset}} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xfb fb fb_drive vdd 0 sg13g2_buf_1
* Hold the detector in reset with the pump running, then release it before the first edge
v_rst rst_drive 0 pwl(0 {self.vdd} {RELEASE} {self.vdd} {RELEASE + EDGE} 0)
r_rst rst_drive rst 1k
{self.level_sources(levels)}
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
* Load the other V/R outputs with their receiving diodes
x_vco_load ivr_vco ivr_vco 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
x_out_load ivr_out ivr_out 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
x_div_load ivr_div ivr_div vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
xpfd vdd 0 ref fb rst up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb pump ivr_cp nbias pbias trim2 trim1 trim0 cp
* Count the pump's charge into the filter
v_charge pump vctrl 0
xfilter vdd 0 vctrl hold loop_filter
.ic v(vctrl)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save {" ".join(WAVES)}
{chr(10).join(runs)}
.endc
.end
"""

    def pump_runs(self, vctrl, offsets, tag):
        self.simulate(tag, self.pump_deck(vctrl, offsets, tag))
        results = []
        for index, offset in enumerate(offsets):
            data = measure.read_wrdata(os.path.join(self.folder, f"{tag}_{index}.txt"), WAVES)
            results.append(judge_run(data, offset, self.vmid))
            print(f"pump: {tag} offset {results[-1]['offset'] * 1e12:+.2f} ps at the detector, net charge {results[-1]['charge'] * 1e15:+.3f} fC "
                  f"a cycle", file=sys.stderr)
        return results

    def run(self):
        started = clock.time()
        started_cpu = loop.cpu_seconds()
        band, vctrl, kvco = self.tuning()
        if self.compare:
            return

        # Run the offsets either side
        results = self.pump_runs(vctrl, list(OFFSETS), "offsets")
        offsets = [r["offset"] for r in results]
        charges = [r["charge"] for r in results]
        skew = float(np.mean([r["offset"] - o for r, o in zip(results, OFFSETS)]))

        # Run at the zero of the net charge until a run sits on it
        found, nearest = next_run(offsets, charges)
        for attempt in range(ZERO_RUNS):
            if found is not None:
                break
            result = self.pump_runs(vctrl, [nearest - skew], f"zero{attempt}")[0]
            offsets.append(result["offset"])
            charges.append(result["charge"])
            results.append(result)
            found, nearest = next_run(offsets, charges)
        if found is None:
            raise ValueError(f"no run within {ZERO_TOLERANCE * 1e12:.0f} ps of the zero after {ZERO_RUNS} more runs")
        result = results[nearest]
        ripple = result["ripple"]

        # Print figures
        figures = {
            "spe_ps": abs(found) * 1e12,
            "zero_offset_ps": found * 1e12,
            "spur_dbc": spur.sideband_dbc(kvco, ripple, REFERENCE_HZ),
            "ripple_mv": ripple * 1e3,
            "kvco_mhz_per_v": kvco / 1e6,
            "vctrl_v": vctrl,
            "band": band,
            "icp_ua": spur.charge_slope(offsets, charges) * 1e6,
            "zero_run_charge_fc": result["charge"] * 1e15,
            "charge_spread_fc": max(r["spread"] for r in results) * 1e15,
            "release_error_fc": abs(result["first"] - result["charge"]) * 1e15,
            "dump_standby_mv": result["dump_standby"] * 1e3,
            "dump_return_mv": max(r["dump_return"] for r in results) * 1e3,
            "source_swing_mv": result["source_swing"] * 1e3,
            "sink_swing_mv": result["sink_swing"] * 1e3,
        }
        for offset, charge in zip(OFFSETS, charges):
            figures[f"charge_fc_{offset_name(offset)}"] = charge * 1e15
        figures["input_skew_ps"] = skew * 1e12
        figures["probe_cpu_s"], figures["pump_cpu_s"] = cpu_split(self.cpu)
        figures["cpu_s"] = loop.cpu_seconds() - started_cpu
        figures["wall_s"] = clock.time() - started
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        Bench().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
