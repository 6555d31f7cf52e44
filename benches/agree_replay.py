#!/usr/bin/env python3
# Agreement replay

"""Run the model over a recorded transistor step trace, without the transistor loop.

Usage: agree_replay.py TRACE PARAMETERS --band B --c1 V --first-error-ps T --step-index K
TRACE is the loop bench's agree_trace.csv (reference_s, transistor_v, model_v); PARAMETERS is
a parameters.json. The model starts as the loop bench starts it: at the trace's first vctrl,
with C1 at the given voltage and the first feedback edge the given time after the first
reference edge.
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


def replay(parameters, band, edges, transistor, c1_v, first_error_s, step_index, reference_hz=REFERENCE_HZ):
    """Model vctrl at each reference edge and the agreement figure in percent."""
    model = pll.Loop(parameters, band, reference_hz, float(transistor[0]), c1_v, first_error_s)
    trace = [model.advance(float(edge)) for edge in edges]
    return trace, agreement_pct(transistor, trace, step_index)


def main(argv=None):
    parser = argparse.ArgumentParser(description="replay the model over a transistor step trace")
    parser.add_argument("trace")
    parser.add_argument("parameters")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--first-error-ps", type=float, required=True)
    parser.add_argument("--step-index", type=int, required=True)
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
                            arguments.first_error_ps * 1e-12, arguments.step_index)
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
