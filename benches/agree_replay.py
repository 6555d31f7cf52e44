#!/usr/bin/env python3
# Agreement replay

"""Run the model over a recorded transistor step trace, without the transistor loop.

Usage: agree_replay.py TRACE PARAMETERS --band B --c1 V --first-error-ps T --step-index K
TRACE is the loop bench's agree_trace.csv (reference_s, transistor_v, model_v); PARAMETERS is
a parameters.json. The model starts as the loop bench starts it: at the trace's first vctrl,
with C1 at the given voltage and the first feedback edge the given time after the first
reference edge.

Usage: agree_replay.py settle PARAMETERS --band B --vctrl V
runs the model as the loop's settling runs run: from vctrl and C1 at V with a 0.5 rad lag, for
140 reference cycles, and prints the lock figures over the last 20.
"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import pll  # noqa: E402

REFERENCE_HZ = 250e6
COLUMNS = ("reference_s", "transistor_v", "model_v")
AGREE_CYCLES = 40
SETTLE_CYCLES = 140
JUDGE_CYCLES = 20
SETTLE_ERROR_RAD = 0.5


def agreement_pct(transistor, model, step_index, cycles=AGREE_CYCLES):
    """Largest model-to-transistor vctrl difference over the cycles after the step, as a share of
    the transistor trace's largest excursion from its value at the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape:
        raise ValueError(f"traces differ in length: {transistor.shape} and {model.shape}")
    if not 0 <= step_index < len(transistor):
        raise ValueError(f"step index {step_index} is outside the trace")
    stop = step_index + cycles + 1
    if stop > len(transistor):
        raise ValueError(f"{len(transistor) - step_index - 1} cycles after the step, need {cycles}")
    if not (np.all(np.isfinite(transistor[:stop])) and np.all(np.isfinite(model[:stop]))):
        raise ValueError("a trace holds a value that is not a number")
    before = transistor[step_index]
    span = slice(step_index + 1, stop)
    excursion = float(np.max(np.abs(transistor[span] - before)))
    if excursion <= 0:
        raise ValueError("the transistor trace did not move after the step")
    return float(np.max(np.abs(model[span] - transistor[span]))) / excursion * 100


def log(message):
    print(f"replay: {message}", file=sys.stderr, flush=True)


def read_trace(path):
    """Reference edges and transistor vctrl from an agree trace; ValueError when garbled."""
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if tuple(header) != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {list(COLUMNS)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            fields = line.strip().split(",")
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, need {len(COLUMNS)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: {line.strip()!r} is not numbers") from None
    table = np.asarray(rows, dtype=float)
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: too few rows or a value that is not a number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: reference edges do not rise")
    return table[:, 0], table[:, 1]


def write_trace(path, edges, transistor, model):
    """Write reference edges with the transistor's and the model's vctrl, as read_trace reads them."""
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for edge, a, b in zip(edges, transistor, model):
            handle.write(f"{edge:.6e},{a:.6f},{b:.6f}\n")


def replay(parameters, band, edges, transistor, c1_v, first_error_s, step_index, reference_hz=REFERENCE_HZ,
           trim=pll.TABLE_TRIM):
    """Model vctrl at each reference edge and the agreement figure in percent, the pump at icp_trim trim."""
    model = pll.Loop(parameters, band, reference_hz, float(transistor[0]), c1_v, first_error_s, trim)
    trace = [model.advance(float(edge)) for edge in edges]
    return trace, agreement_pct(transistor, trace, step_index)


def settle(parameters, band, vctrl, cycles=SETTLE_CYCLES, judged=JUDGE_CYCLES, rad=SETTLE_ERROR_RAD,
           reference_hz=REFERENCE_HZ):
    """(wander s, frequency error ppm, mean offset s) of the model over the last judged of cycles
    reference cycles, from vctrl and C1 at vctrl with the feedback lagging by rad."""
    period = 1 / reference_hz
    model = pll.Loop(parameters, band, reference_hz, vctrl, vctrl, rad / (2 * np.pi) * period)
    for k in range(cycles + 1):
        model.advance(k * period)
    return lock_figures([error for _, error in model.comparisons], period, judged)


def lock_figures(errors, period, judged=JUDGE_CYCLES):
    """(wander s, frequency error ppm, mean offset s) over the last judged cycles of the
    feedback-minus-reference errors of successive reference edges, as the loop bench judges them."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < judged + 1 or not np.all(np.isfinite(errors)):
        raise ValueError(f"{len(errors)} compared edges or a value that is not a number, need {judged + 1}")
    last = errors[-judged - 1:]
    span = judged * period + last[-1] - last[0]
    return float(np.ptp(last[1:])), float((judged * period / span - 1) * 1e6), float(np.mean(last[1:]))


def settle_main(argv):
    parser = argparse.ArgumentParser(description="settle the model from a preset with a 0.5 rad lag")
    parser.add_argument("parameters")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    arguments = parser.parse_args(argv)
    with open(arguments.parameters) as handle:
        parameters = pll.Parameters.from_json(handle.read())
    log(f"band {arguments.band} from {arguments.vctrl:.4f} V, {SETTLE_CYCLES} cycles")
    wander, ppm, offset = settle(parameters, arguments.band, arguments.vctrl)
    print(f"wander_ps = {wander * 1e12:.6g}")
    print(f"freq_offset_ppm = {ppm:.6g}")
    print(f"static_offset_ps = {offset * 1e12:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["settle"]:
        settle_main(argv[1:])
        return
    parser = argparse.ArgumentParser(description="replay the model over a transistor step trace")
    parser.add_argument("trace")
    parser.add_argument("parameters")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--first-error-ps", type=float, required=True)
    parser.add_argument("--step-index", type=int, required=True)
    parser.add_argument("--trim", type=int, default=pll.TABLE_TRIM, help="icp_trim of the transistor run")
    parser.add_argument("--out", help="write reference_s, transistor_v, model_v here")
    arguments = parser.parse_args(argv)

    # Read the trace and the parameters
    edges, transistor = read_trace(arguments.trace)
    with open(arguments.parameters) as handle:
        parameters = pll.Parameters.from_json(handle.read())
    log(f"{len(edges)} reference edges, step on edge {arguments.step_index}, band {arguments.band}")
    log(f"varactor Cv {parameters.cv_f * 1e15:.1f} fF, Cm {parameters.cm_f * 1e15:.1f} fF, "
        f"Rb {parameters.rb_ohm / 1e3:.3f} kOhm")

    # Run the model over the edges
    trace, percent = replay(parameters, arguments.band, edges, transistor, arguments.c1,
                            arguments.first_error_ps * 1e-12, arguments.step_index, trim=arguments.trim)
    if arguments.out:
        write_trace(arguments.out, edges, transistor, trace)
    worst = int(np.argmax(np.abs(np.asarray(trace) - transistor)[arguments.step_index + 1:])) + arguments.step_index + 1
    log(f"largest difference on edge {worst}: transistor {transistor[worst]:.4f} V, model {trace[worst]:.4f} V")
    print(f"vctrl_error_pct = {percent:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
