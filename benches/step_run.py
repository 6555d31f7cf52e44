#!/usr/bin/env python3
# Transistor step run and the loop's two-run form

import copy
import math
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import agree_replay  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
from model import measure  # noqa: E402
from model import pll  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

PERIOD = loop.PERIOD
FIRST_COMPARISON = loop.FIRST_COMPARISON

# Phase step: a positive step advances the reference, so its edges come earlier
STEP_RAD = 0.5
STEP_TOLERANCE = 0.02
ZERO_TOLERANCE_RAD = 0.05

# Run lengths in reference cycles: five in lock ahead of the step read the model closer than two
BEFORE_CYCLES = 5
AFTER_CYCLES = 40

# Cycles after the step over which the correction is judged
CORRECTION_CYCLES = 10
# The lag on the stepped edge must carry at least this share of the step
STEP_LAG_SHARE = 0.5

# Run the release only to the second feedback edge, which the zero error is set on
# (22.42 ns at slow in the loop bench's runs); the loop bench's 30 ns would cost 15 s more.
RELEASE_RUN = FIRST_COMPARISON + 0.75 * PERIOD

# Sample just ahead of the PFD's reference edge
SAMPLE_LEAD = 20e-12

TRACE = "step_trace.csv"
AGREE_TRACE = "agree_trace.csv"
WAVES = loop.WAVES + ["v(xana.xfilter.zero)"]


def step_seconds(rad, period=PERIOD):
    """Time shift of the reference edges for a phase step; an advance moves them earlier."""
    return -rad / (2 * math.pi) * period


def step_rad(seconds, period=PERIOD):
    """Phase step of a time shift of the reference edges."""
    return -seconds / period * 2 * math.pi


def carrier_time(before, comparison=FIRST_COMPARISON, period=PERIOD):
    """Unshifted source time of the first rising reference edge that carries the step."""
    return comparison + before * period


def step_at(before, comparison=FIRST_COMPARISON, period=PERIOD):
    """Time from which the step moves the edges: between the carrier's fall and the rise before it.

    The fall ahead of the carrier takes half the step, so no pulse narrows by more than half of it.
    """
    if before < 1:
        raise ValueError(f"the step needs at least one cycle in lock before it, got {before}")
    return carrier_time(before, comparison, period) - 0.75 * period


def rises(points):
    """Start times of the rising ramps of a PWL."""
    return [t for (t, v), (_, w) in zip(points, points[1:]) if w > v]


def pulse_widths(points):
    """Times between the starts of successive ramps of a PWL."""
    starts = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    return [b - a for a, b in zip(starts, starts[1:])]


def measured_step(points, carrier, first=loop.FIRST_EDGE, period=PERIOD):
    """Step that a PWL carries on the rising edge due at carrier, from its own edges.

    Every rise after the carrier must keep the carrier's grid, so the whole later reference moves.
    """
    edges = rises(points)
    index = int(round((carrier - first) / period))
    if not 1 <= index < len(edges):
        raise ValueError(f"the reference has {len(edges)} rises, none due at {carrier * 1e9:.3f} ns")
    step = edges[index] - edges[index - 1] - period
    later = np.diff(edges[index:])
    if len(later) and np.max(np.abs(later - period)) > 1e-15:
        raise ValueError("a reference edge after the step is off the stepped grid")
    return step


def check_step(step, wanted, tolerance=STEP_TOLERANCE):
    """Refuse a step that misses the wanted one by more than tolerance of it."""
    if not abs(step - wanted) <= tolerance * abs(wanted):
        raise ValueError(f"the reference carries a {step * 1e12:.1f} ps step, wanted {wanted * 1e12:.1f} ps "
                         f"within {tolerance:.0%}")


def step_reference(vdd, stop, start, step, before, period=PERIOD):
    """PWL of the run: the shift for zero error at the first comparison, then the step.

    Returns the points and the step measured from them.
    """
    shift, fall_shift = start
    points = loop.reference_pwl(vdd, stop, shift, fall_shift, period=period,
                                steps=[(step_at(before, period=period), step)])
    if min(pulse_widths(points)) < period / 4 - 1e-15:
        raise ValueError("the reference has a pulse shorter than a quarter period")
    carrier = carrier_time(before, period=period) + shift
    return points, measured_step(points, carrier, period=period)


def step_index(reference_edges, carrier, delay, period=PERIOD):
    """Index of the PFD's reference edge that carries the step.

    carrier is the stepped edge's source time and delay the PFD's reference delay behind it.
    """
    edges = np.asarray(reference_edges, dtype=float)
    if len(edges) == 0:
        raise ValueError("no reference edge at the PFD")
    index = int(np.argmin(np.abs(edges - carrier - delay)))
    if abs(edges[index] - carrier - delay) > period / 4:
        raise ValueError(f"no reference edge at the PFD within a quarter period of the step at "
                         f"{(carrier + delay) * 1e9:.3f} ns")
    return index


def matched_feedback(reference_edges, feedback_edges, period=PERIOD):
    """Feedback edge of each reference edge; every reference edge needs one within half a period."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.sort(np.asarray(feedback_edges, dtype=float))
    if len(reference) == 0:
        raise ValueError("no reference edge to match")
    if len(feedback) == 0:
        raise ValueError("no feedback edge in the run")
    later = np.clip(np.searchsorted(feedback, reference), 0, len(feedback) - 1)
    earlier = np.clip(later - 1, 0, len(feedback) - 1)
    nearer = np.abs(feedback[earlier] - reference) < np.abs(feedback[later] - reference)
    matched = np.where(nearer, feedback[earlier], feedback[later])
    missing = np.flatnonzero(np.abs(matched - reference) >= period / 2)
    if len(missing):
        raise ValueError(f"{len(missing)} of {len(reference)} reference edges have no feedback edge, "
                         f"the first at {reference[missing[0]] * 1e9:.3f} ns")
    return matched


def sample_before(time, value, instants, lead=SAMPLE_LEAD):
    """value at lead ahead of each instant; every instant must lie inside the trace."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(instants, dtype=float) - lead
    if len(at) and (at[0] < time[0] or at[-1] > time[-1]):
        raise ValueError(f"samples from {at[0] * 1e9:.3f} to {at[-1] * 1e9:.3f} ns reach outside the trace "
                         f"[{time[0] * 1e9:.3f}, {time[-1] * 1e9:.3f}] ns")
    return np.interp(at, time, np.asarray(value, dtype=float))


def excursion(vctrl, index):
    """(largest move of vctrl from its value at index, its cycle after index), signed."""
    vctrl = np.asarray(vctrl, dtype=float)
    if not 0 <= index < len(vctrl) - 1:
        raise ValueError(f"step index {index} leaves no sample after it in {len(vctrl)}")
    moves = vctrl[index:] - vctrl[index]
    cycle = int(np.argmax(np.abs(moves)))
    return float(moves[cycle]), cycle


def trace(data, reference_edges, feedback_edges, carrier, source_first, before, after, tolerance):
    """The run's sampled trace from its waves and edges at the PFD.

    source_first is the source time of the first compared reference edge. Refuses a run whose
    first comparison is off zero by more than tolerance, whose step lands on another edge than
    before, or where an edge in the span has no feedback edge.
    """
    count = before + after + 1
    first_after = source_first - PERIOD / 4
    compared = np.asarray([t for t in reference_edges if t > first_after], dtype=float)
    if len(compared) < count:
        raise ValueError(f"{len(compared)} reference edges from the first comparison on, need {count}")
    compared = compared[:count]
    delay = compared[0] - source_first
    if not 0 <= delay < PERIOD / 2:
        raise ValueError(f"reference delay {delay * 1e12:.0f} ps is not a delay within half a period")

    # Find the step and every feedback edge
    index = step_index(compared, carrier, delay)
    if index != before:
        raise ValueError(f"the step reached the PFD on edge {index}, not {before}")
    feedback = matched_feedback(compared, feedback_edges)

    # Check the first comparison
    first = float(feedback[0] - compared[0])
    loop.check_preset(first, 0.0, tolerance)

    # Sample just ahead of each reference edge
    time = data["time"]
    return {
        "reference_s": compared,
        "feedback_s": feedback,
        "vctrl_v": sample_before(time, data["v(vctrl)"], compared),
        "c1_v": sample_before(time, data["v(xana.xfilter.zero)"], compared),
        "step_index": index,
        "first_error_s": first,
        "delay_s": float(delay),
    }


def step_correction(reference, feedback, vctrl, index, step, kvco_sign, cycles=CORRECTION_CYCLES):
    """(lag on the stepped edge, lag removed, vctrl moved toward the correction) over cycles after it.

    A step of the reference by step seconds (negative: an advance) makes the feedback lag by -step
    on the stepped edge. Fails unless that lag carries at least half the step with its sign, and
    the loop then removes lag and moves vctrl the way that speeds the VCO up.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if not (len(reference) == len(feedback) == len(vctrl)):
        raise ValueError(f"edges and samples differ in length: {len(reference)}, {len(feedback)}, {len(vctrl)}")
    if not 0 <= index < len(reference) - cycles:
        raise ValueError(f"step index {index} leaves fewer than {cycles} cycles after it in {len(reference)}")
    if step == 0 or not math.isfinite(step):
        raise ValueError(f"step {step} is not a step")
    lag = feedback[index:index + cycles + 1] - reference[index:index + cycles + 1]
    if not lag[0] * -step >= STEP_LAG_SHARE * step * step:
        raise ValueError(f"the stepped edge shows a {lag[0] * 1e12:.1f} ps lag for a {step * 1e12:.1f} ps step")
    removed, moved = loop.correction(lag, vctrl[index + cycles] - vctrl[index], kvco_sign)
    if not (removed > 0 and moved > 0):
        raise ValueError(f"the transistor loop corrected the wrong way: {removed * 1e12:.1f} ps of lag removed, "
                         f"vctrl {moved * 1e3:.1f} mV toward the correction")
    return float(lag[0]), removed, moved


def behavioural_path(parameters, band):
    """(table, varactor branch) of the behavioural clock path from the fitted parameters."""
    tuning = parameters.tuning(band)
    table = loop.curve_table(tuning.frequency, tuning.vctrl_v[0], tuning.vctrl_v[-1])
    branch = (parameters.cv_f, parameters.cm_f, parameters.rb_ohm) if parameters.cv_f > 0 else None
    return table, branch


def step_figures(result, parameters, band, kvco, vdd, judged=loop.JUDGE_CYCLES):
    """Count, correction, power, swing and the model comparison of a transistor step run.

    Fails unless the VCO ran 32 cycles a reference cycle from the first feedback edge to the last,
    and the loop corrected the step the right way.
    """
    data = result["waves"]
    reference = np.asarray(result["reference_s"], dtype=float)
    feedback = np.asarray(result["feedback_s"], dtype=float)
    vctrl = np.asarray(result["vctrl_v"], dtype=float)
    index = result["step_index"]
    if len(reference) < judged + 1:
        raise ValueError(f"{len(reference)} reference edges, need {judged + 1}")

    # Count VCO cycles over the whole trace
    t = data["time"]
    tank = data["v(clkp)"] - data["v(clkn)"]
    cycles = len(reference) - 1
    counted = loop.vco_count(measure.crossings(t, tank, 0.0, "rise"), feedback[0], feedback[-1], cycles)

    # Check the correction's sign
    if kvco == 0 or not math.isfinite(kvco):
        raise ValueError(f"Kvco {kvco} has no sign")
    lag, removed, moved = step_correction(reference, feedback, vctrl, index, result["step_s"], 1 if kvco > 0 else -1)

    # Take power and the worst swing over the last cycles
    start, stop = reference[-judged - 1], reference[-1]
    power = measure.average_power(t, -data["i(vdd)"], vdd, start, stop)
    swing = measure.differential_swing(t, data["v(clkp)"], data["v(clkn)"], start, stop)

    # Compare with the model fitted at this corner
    first_error = float(feedback[0] - reference[0])
    model_v, percent = agree_replay.replay(parameters, band, reference, vctrl, float(result["c1_v"][0]),
                                           first_error, index, trim=loop.table_trim(band))
    move, cycle = excursion(vctrl, index)
    return {
        "power_mw": power * 1e3,
        "swing_vppd": swing,
        "vctrl_error_pct": percent,
        "model_v": model_v,
        "step_vco_cycles": counted,
        "step_cycles_counted": cycles,
        "step_first_error_ps": first_error * 1e12,
        "step_ps": result["step_s"] * 1e12,
        "step_rad": step_rad(result["step_s"]),
        "step_lag_ps": lag * 1e12,
        "step_lag_removed_ps": removed * 1e12,
        "step_vctrl_moved_mv": moved * 1e3,
        "step_vctrl_before_v": float(vctrl[index]),
        "step_excursion_mv": move * 1e3,
        "step_excursion_cycle": cycle,
        "step_vctrl_end_v": float(vctrl[-1]),
        "reference_delay_ps": result["delay_s"] * 1e12,
    }


def write_trace(path, result):
    """Write reference edge time, vctrl and C1 as CSV."""
    with open(path, "w") as handle:
        handle.write("reference_s,vctrl_v,c1_v\n")
        for row in zip(result["reference_s"], result["vctrl_v"], result["c1_v"]):
            handle.write(",".join(f"{value:.12e}" for value in row) + "\n")


def timed(action, *arguments):
    """The action's result and its wall time."""
    started = clock.time()
    result = action(*arguments)
    return result, clock.time() - started


# Count CPU as the loop bench does
cpu_seconds = loop.cpu_seconds


class StepRun(loop.Bench):
    NAME = "step"
    WAVES = WAVES

    def __init__(self):
        super().__init__()
        self.plan = None
        self.made = None

    def reference(self, stop, shift, fall_shift):
        """The loop deck's reference, with the planned step checked on its own edges."""
        if self.plan is None:
            return loop.reference_pwl(self.vdd, stop, shift, fall_shift)
        wanted, before = self.plan
        points, self.made = step_reference(self.vdd, stop, (shift, fall_shift), wanted, before)
        check_step(self.made, wanted)
        print(f"step: reference steps {self.made * 1e12:.1f} ps ({step_rad(self.made):+.3f} rad) on edge {before}",
              file=sys.stderr, flush=True)
        return points

    def run_step(self, band, vctrl, before=BEFORE_CYCLES, after=AFTER_CYCLES, rad=STEP_RAD):
        """The whole transistor loop started in lock, stepped by rad after before cycles, for after more."""
        tolerance = ZERO_TOLERANCE_RAD / (2 * math.pi) * PERIOD
        wanted = step_seconds(rad)

        # Find the shift for zero error at the first comparison
        self.plan = None
        _, reference, feedback = self.run_loop("step_release", band, vctrl, (0.0, 0.0), RELEASE_RUN)
        start = loop.release_shift(reference, feedback, 0.0)
        edges = " ".join(f"{t * 1e9:.3f}" for t in feedback if t > loop.DIVIDER_RELEASE)
        print(f"step: release feedback edges {edges} ns, reference shift {start[0] * 1e12:.0f} ps, "
              f"first fall {start[1] * 1e12:.0f} ps", file=sys.stderr, flush=True)

        # Run the stepped loop; its deck checks the step first
        source_first = FIRST_COMPARISON + start[0]
        stop = source_first + (before + after + 0.5) * PERIOD
        self.plan = (wanted, before)
        self.made = None
        data, reference, feedback = self.run_loop("step", band, vctrl, start, stop)
        carrier = carrier_time(before) + start[0] + self.made
        result = trace(data, reference, feedback, carrier, source_first, before, after, tolerance)
        result["step_s"] = self.made
        result["waves"] = data
        return result



class TwoRun(StepRun):
    """The loop bench's two-run form: the fit, the behavioural settling run and the transistor step run."""

    NAME = "loop"
    # Probe with div16 held in reset, as the fit does
    HOLD_DIVIDER = True

    def run(self):
        # Fit the model at this corner
        fitted = {}
        text = fit.measure(self, fitted, scope="loop")
        with open(os.path.join(self.folder, "parameters.json"), "w") as handle:
            handle.write(text + "\n")
        parameters = pll.Parameters.from_json(text)
        band = int(fitted["band_250"])
        vctrl = float(fitted["vctrl_preset_v"])
        tuning = parameters.tuning(band)
        kvco = tuning.slope(vctrl)
        fit_cpu = cpu_seconds()
        print(f"loop: fit took {fit_cpu:.0f} CPU s; band {band}, preset {vctrl:.4f} V, "
              f"Kvco {kvco / 1e6:.0f} MHz/V", file=sys.stderr, flush=True)

        # Run the settling run beside the step run, one ngspice thread each
        # The settling run works on a copy of the bench, so the step run's planned reference
        # can't reach the settling decks that are written while it runs.
        path = behavioural_path(parameters, band)
        settler = copy.copy(self)
        settler.plan = None
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(timed, settler.settle, band, vctrl, path)
            stepping = pool.submit(timed, self.run_step, band, vctrl)
            (_, _, _, settled), settle_wall = settling.result()
            result, step_wall = stepping.result()

        # Compare the step run with the model
        figures = step_figures(result, parameters, band, kvco, self.vdd)
        write_trace(os.path.join(self.folder, TRACE), result)
        agree_replay.write_trace(os.path.join(self.folder, AGREE_TRACE), result["reference_s"],
                                 result["vctrl_v"], figures.pop("model_v"))
        total = cpu_seconds()

        # Print figures, each named by its run
        printed = {
            "wander_ps": settled["wander_ps"],
            "freq_error_ppm": settled["freq_error_ppm"],
            "power_mw": figures.pop("power_mw"),
            "swing_vppd": figures.pop("swing_vppd"),
            "vctrl_error_pct": figures.pop("vctrl_error_pct"),
            "settle_freq_offset_ppm": settled["freq_offset_ppm"],
            "settle_static_offset_ps": settled["static_offset_ps"],
            "settle_first_error_ps": settled["settle_first_error_ps"],
            "settle_vctrl_final_v": settled["vctrl_final_v"],
            "settle_cycles": loop.SETTLE_CYCLES,
            "settle_step_ps": loop.BEHAVIOURAL_STEP * 1e12,
            "settle_table_points": len(path[0]),
            "settle_copy_rise_ps": settled["copy_rise_ps"],
            "settle_copy_fall_ps": settled["copy_fall_ps"],
        }
        printed.update(figures)
        printed.update({
            "step_before_cycles": BEFORE_CYCLES,
            "step_after_cycles": AFTER_CYCLES,
            "band": band,
            "divider_band": DIVIDER_BAND[band],
            "icp_trim": loop.table_trim(band),
            "vctrl_preset_v": vctrl,
            "kvco_mhz_per_v": kvco / 1e6,
            "fit_cpu_s": fit_cpu,
            "runs_cpu_s": total - fit_cpu,
            "settle_wall_s": settle_wall,
            "step_wall_s": step_wall,
            "cpu_s": total,
        })
        for key, value in printed.items():
            print(f"{key} = {value:.6g}")
