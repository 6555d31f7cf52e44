#!/usr/bin/env python3
# Model and agreement benches

import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import fit  # noqa: E402
import loop  # noqa: E402
from model import gain_table  # noqa: E402
from model import pll  # noqa: E402

AGREE_CYCLES = 40
STEP_BEFORE = 5


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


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


def worst_of(figures, name):
    """The largest value of a model figure; a missing or unlocked one fails."""
    values = [f["value"] for f in figures if f.get("figure") == name]
    if not values:
        raise ValueError(f"the model cases gave no {name}")
    if any(v is None or not math.isfinite(v) for v in values):
        raise ValueError(f"a case gave no {name}: the loop did not lock there")
    return max(values)


def model_rows(bench, parameters, folder):
    """Bandwidth and peaking over the references and kept bands, then cold lock and relock."""
    import closed_loop

    # Take icp_trim from the logic's gain table at reset, the user's reference range written
    table = gain_table.rtl_table()
    log(f"gain table of the logic: {table}")

    # Print the bandwidth twice, so the row judges both the narrowest and the widest loop
    worst = pll.worst_loop(parameters, table=table)
    figures = [("bw_mhz", worst["bandwidth_low_hz"] / 1e6), ("bw_mhz", worst["bandwidth_high_hz"] / 1e6),
               ("peaking_db", worst["peaking_db"])]
    for name in ("bandwidth_low", "bandwidth_high", "peaking"):
        band, reference = worst[name + "_at"]
        figures += [(name + "_band", band), (name + "_reference_mhz", reference / 1e6),
                    (name + "_trim", table.trim(band, pll.reference_range(reference)))]
    for point in worst["points"]:
        log(f"band {point['band']} at {point['reference_hz'] / 1e6:.1f} MHz: vctrl {point['vctrl_v']:.3f} V, "
            f"Kvco {point['kvco_hz_per_v'] / 1e6:.0f} MHz/V, icp_trim {point['trim']}, "
            f"{point['bandwidth_hz'] / 1e6:.3f} MHz, {point['peaking_db']:.3f} dB")

    # Close the logic around the fitted model
    path = os.path.abspath(os.path.join(folder, "parameters.json"))
    failed, passed, misses, found = closed_loop.run("model", path, os.path.join(folder, "cocotb"))
    for miss in misses:
        log(f"miss: {miss}")
    for reference in sorted({f["reference_mhz"] for f in found if f["figure"] == "cold_lock_us"}):
        took = worst_of([f for f in found if f.get("reference_mhz") == reference], "cold_lock_us")
        figures.append((f"cold_lock_{reference:.0f}_us", took))
    for path in ("short", "long"):
        figures.append((f"relock_{path}_us", worst_of([f for f in found if f.get("path") == path], "relock_us")))
    figures += [("cold_lock_us", worst_of(found, "cold_lock_us")), ("relock_us", worst_of(found, "relock_us")),
                ("model_failed_checks", failed)]
    return figures


def agree_rows(runner, parameters, fitted, folder):
    """The whole transistor loop and the model after the same 0.5 rad step."""
    band = int(fitted["band_250"])
    vctrl = fitted["vctrl_preset_v"]
    trace = runner.run_step(band, vctrl, STEP_BEFORE, AGREE_CYCLES)

    # Feed the model the PFD's own reference edges, which carry the step
    edges = trace["reference_s"]
    first_error = trace["feedback_s"][0] - edges[0]
    model = pll.Loop(parameters, band, loop.REFERENCE_HZ, trace["vctrl_v"][0], trace["c1_v"][0], first_error)
    model_vctrl = [model.advance(edge) for edge in edges]
    with open(os.path.join(folder, "agree_trace.csv"), "w") as handle:
        handle.write("reference_s,transistor_v,model_v\n")
        for edge, a, b in zip(edges, trace["vctrl_v"], model_vctrl):
            handle.write(f"{edge:.6e},{a:.6f},{b:.6f}\n")
    index = trace["step_index"]
    transistor_move = float(np.max(np.abs(np.asarray(trace["vctrl_v"][index + 1:]) - trace["vctrl_v"][index])))
    return [("vctrl_error_pct", agreement_pct(trace["vctrl_v"], model_vctrl, index)),
            ("transistor_excursion_mv", transistor_move * 1e3),
            ("first_error_ps", first_error * 1e12),
            ("step_ps", trace["step_s"] * 1e12),
            ("band", band), ("vctrl_preset_v", vctrl)]


def main():
    agree = "--agree" in sys.argv[1:]
    if agree:
        import step_run
        bench = step_run.StepRun()
    else:
        bench = fit.Fit()
    folder = bench.folder

    # Measure the blocks and fit
    fitted = {}
    text = fit.measure(bench, fitted, scope="loop" if agree else "plant")
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        handle.write(text)
    parameters = pll.Parameters.from_json(text)
    log(f"parameters fitted: {', '.join(f'{k} {v:.4g}' for k, v in fitted.items())}")

    figures = agree_rows(bench, parameters, fitted, folder) if agree else model_rows(bench, parameters, folder)
    figures.append(("cpu_s", fit.cpu_seconds()))
    for key, value in figures:
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
