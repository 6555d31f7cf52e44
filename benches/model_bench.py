#!/usr/bin/env python3
# Model bench

import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import fit  # noqa: E402
from model import gain_table  # noqa: E402
from model import pll  # noqa: E402


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def worst_of(figures, name):
    """The largest value of a model figure; a missing or unlocked one fails."""
    values = [f["value"] for f in figures if f.get("figure") == name]
    if not values:
        raise ValueError(f"the model cases gave no {name}")
    if any(v is None or not math.isfinite(v) for v in values):
        raise ValueError(f"a case gave no {name}: the loop did not lock there")
    return max(values)


def model_rows(bench, parameters, folder, source="parameters.json"):
    """Bandwidth and peaking over the references and kept bands, then cold lock and relock, on the
    parameters that folder/source holds."""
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
        log(f"band {point['band']} at {point['reference_hz'] / 1e6:.4f} MHz: vctrl {point['vctrl_v']:.3f} V, "
            f"Kvco {point['kvco_hz_per_v'] / 1e6:.0f} MHz/V, icp_trim {point['trim']}, "
            f"{point['bandwidth_hz'] / 1e6:.3f} MHz, {point['peaking_db']:.3f} dB")

    # Close the logic around the fitted model
    path = os.path.abspath(os.path.join(folder, source))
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


def main():
    bench = fit.Fit()
    folder = bench.folder

    # Measure the blocks and fit
    fitted = {}
    text = fit.measure(bench, fitted, scope="plant")
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        handle.write(text)
    log(f"parameters fitted: {', '.join(f'{k} {v:.4g}' for k, v in fitted.items())}")

    # Judge the chip's tank, which the fit's runs read slow by their step
    parameters = pll.Parameters.from_json(text).on_chip()
    with open(os.path.join(folder, "parameters_chip.json"), "w") as handle:
        handle.write(parameters.to_json() + "\n")
    log(f"VCO frequencies taken to the tank's own, {parameters.corner}: the fit read them at a "
        f"{pll.Parameters.from_json(text).tuning_step_s * 1e12:.1f} ps step")

    figures = model_rows(bench, parameters, folder, "parameters_chip.json")
    figures.append(("cpu_s", fit.cpu_seconds()))
    for key, value in figures:
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
