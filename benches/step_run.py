#!/usr/bin/env python3
# Transistor step run

import math
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402

PERIOD = loop.PERIOD
FIRST_COMPARISON = loop.FIRST_COMPARISON

# Phase step: a positive step advances the reference, so its edges come earlier
STEP_RAD = 0.5
STEP_TOLERANCE = 0.02
ZERO_TOLERANCE_RAD = 0.05

# Run lengths in reference cycles, chosen for 9 CPU minutes a corner
BEFORE_CYCLES = 2
AFTER_CYCLES = 40

# Run the release only to the second feedback edge, which the zero error is set on
# (22.42 ns at slow in the loop bench's runs); the loop bench's 30 ns would cost 15 s more.
RELEASE_RUN = FIRST_COMPARISON + 0.75 * PERIOD

# Sample just ahead of the PFD's reference edge
SAMPLE_LEAD = 20e-12

TRACE = "step_trace.csv"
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


def write_trace(path, result):
    """Write reference edge time, vctrl and C1 as CSV."""
    with open(path, "w") as handle:
        handle.write("reference_s,vctrl_v,c1_v\n")
        for row in zip(result["reference_s"], result["vctrl_v"], result["c1_v"]):
            handle.write(",".join(f"{value:.12e}" for value in row) + "\n")


def cpu_seconds():
    """CPU time of this script and the simulations it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
        return result

    def run(self):
        band, vctrl, _ = self.probe()
        result = self.run_step(band, vctrl)
        write_trace(os.path.join(self.folder, TRACE), result)

        # Print figures
        index = result["step_index"]
        move, cycle = excursion(result["vctrl_v"], index)
        compared = result["reference_s"]
        pfd_step = compared[index] - compared[index - 1] - float(np.median(np.diff(compared)))
        figures = {
            "first_error_ps": result["first_error_s"] * 1e12,
            "first_error_rad": result["first_error_s"] / PERIOD * 2 * math.pi,
            "step_ps": result["step_s"] * 1e12,
            "step_rad": step_rad(result["step_s"]),
            "step_pfd_ps": pfd_step * 1e12,
            "step_index": index,
            "vctrl_before_v": float(result["vctrl_v"][index]),
            "c1_before_v": float(result["c1_v"][index]),
            "vctrl_excursion_mv": move * 1e3,
            "vctrl_excursion_cycle": cycle,
            "vctrl_end_v": float(result["vctrl_v"][-1]),
            "band": band,
            "vctrl_preset_v": vctrl,
            "reference_delay_ps": result["delay_s"] * 1e12,
            "cpu_s": cpu_seconds(),
        }
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        StepRun().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)
