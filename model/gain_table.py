#!/usr/bin/env python3
# Loop-gain table generator

import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import pll  # noqa: E402

# Limits that the table is chosen against: the specification's bandwidth and peaking
BANDWIDTH_LOW_HZ = 3e6
BANDWIDTH_HIGH_HZ = 5e6
PEAKING_DB = 1.5
TABLE = os.path.join(ROOT, "model", "gain_table.json")

# Grid of references between the judged ones
GRID_HZ = 50e3
RTL = os.path.join(ROOT, "rtl", "curlew_ctrl.sv")


def log(message):
    print(f"gain_table: {message}", file=sys.stderr, flush=True)


def rtl_table(path=RTL):
    """The gain table that the logic holds; a missing or garbled definition fails."""
    import re
    with open(path) as handle:
        text = handle.read()
    bits = 4 * pll.HEX_DIGITS
    found = re.findall(rf"localparam logic \[{bits - 1}:0\] GAIN_TABLE = {bits}'h([0-9A-Fa-f_]+);", text)
    if len(found) != 1:
        raise ValueError(f"{os.path.basename(path)}: {len(found)} readable definitions of GAIN_TABLE")
    return pll.GainTable.from_hex(found[0].replace("_", ""))


def margin(bandwidth_hz, peaking_db):
    """The smallest share left to a limit: bandwidth to 3 and 5 MHz, peaking to 1.5 dB."""
    return min(bandwidth_hz / BANDWIDTH_LOW_HZ - 1, 1 - bandwidth_hz / BANDWIDTH_HIGH_HZ,
               1 - peaking_db / PEAKING_DB)


def read_scales(path):
    """Pump current of each trim over the fitted trim's, from the pump_trim bench's printed
    scale_error_pct_K lines and the finger count; a missing, repeated or garbled line fails."""
    import re
    errors = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^scale_error_pct_(\d+) = (\S+)\s*$", line)
            if not match:
                continue
            trim = int(match.group(1))
            if trim in errors:
                raise ValueError(f"{os.path.basename(path)}: scale_error_pct_{trim} appears twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{os.path.basename(path)}: scale_error_pct_{trim} is {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{os.path.basename(path)}: scale_error_pct_{trim} is not finite")
            errors[trim] = value
    missing = [t for t in range(8) if t not in errors]
    if missing:
        raise ValueError(f"{os.path.basename(path)}: no scale_error_pct for trims {missing}")
    return [pll.trim_scale(t) * (1 + errors[t] / 100) for t in range(8)]


def corner_references(parameters):
    """The references that the model bench judges at this corner, and a grid between them."""
    return sorted(set(pll.judged_references(parameters)) | set(pll.references(step=GRID_HZ)))


def corner_points(name, parameters, scales=None):
    """Every (reference, kept band) of a corner with its bandwidth and peaking at each trim.

    scales, when given, are the measured pump currents of each trim over the fitted trim's.
    """
    points = []
    for reference in corner_references(parameters):
        for kept in pll.kept_bands(parameters, reference):
            band = pll.tracked_band(parameters, kept, reference)
            figures = {trim: pll.closed_loop(parameters, band, reference, trim,
                                             None if scales is None else scales[trim]) for trim in range(8)}
            points.append({"corner": name, "reference_hz": reference, "band": band,
                           "range": pll.reference_range(reference),
                           "figures": {t: (f["bandwidth_hz"], f["peaking_db"]) for t, f in figures.items()}})
    if not points:
        raise ValueError(f"{name}: no band is kept at any reference")
    return points


def choose(points):
    """(table, worst margin): each (range, band) takes the trim whose worst margin is largest.

    A cell's points are those of every corner that keeps that band at a reference in that
    range; a tie takes the trim nearer 4, then the lower. A cell with no points takes the trim
    of the nearest range with points on the same band (the lower range on a tie), whose lock
    points lie nearest on that band's curve, or 4 when the band has none.
    """
    if not points:
        raise ValueError("no points to choose a table from")
    trims = [None] * (pll.RANGES * 16)
    for range_code in range(pll.RANGES):
        for band in range(16):
            cell = [p for p in points if p["band"] == band and p["range"] == range_code]
            if cell:
                scores = {t: min(margin(*p["figures"][t]) for p in cell) for t in range(8)}
                trims[16 * range_code + band] = max(range(8), key=lambda t: (scores[t], -abs(t - 4), -t))

    # Fill the empty cells from the nearest range on the same band
    filled = list(trims)
    for band in range(16):
        known = [r for r in range(pll.RANGES) if trims[16 * r + band] is not None]
        for range_code in range(pll.RANGES):
            if filled[16 * range_code + band] is None:
                nearest = min(known, key=lambda r: (abs(r - range_code), r)) if known else None
                filled[16 * range_code + band] = 4 if nearest is None else trims[16 * nearest + band]
    table = pll.GainTable(tuple(filled))
    worst = min(margin(*p["figures"][table.trim(p["band"], p["range"])]) for p in points)
    return table, worst


def summary(points, table):
    """Narrowest and widest bandwidth and largest peaking of each corner with the table."""
    corners = {}
    for p in points:
        trim = table.trim(p["band"], p["range"])
        bandwidth, peaking = p["figures"][trim]
        entry = corners.setdefault(p["corner"], {"bandwidth_low_mhz": math.inf, "bandwidth_high_mhz": -math.inf,
                                                 "peaking_db": -math.inf})
        where = f"band {p['band']} at {p['reference_hz'] / 1e6:.4f} MHz, trim {trim}"
        if bandwidth / 1e6 < entry["bandwidth_low_mhz"]:
            entry.update(bandwidth_low_mhz=bandwidth / 1e6, bandwidth_low_at=where)
        if bandwidth / 1e6 > entry["bandwidth_high_mhz"]:
            entry.update(bandwidth_high_mhz=bandwidth / 1e6, bandwidth_high_at=where)
        if peaking > entry["peaking_db"]:
            entry.update(peaking_db=peaking, peaking_at=where)
    return corners


def read_runs(arguments):
    """[(corner, parameters, path)] from CORNER=PATH arguments, each taken to the chip's tank
    (Parameters.on_chip); a missing or garbled file fails."""
    runs = []
    for argument in arguments:
        if "=" not in argument:
            raise ValueError(f"give CORNER=PARAMETERS.json, not {argument!r}")
        name, path = argument.split("=", 1)
        with open(path) as handle:
            runs.append((name, pll.Parameters.from_json(handle.read()).on_chip(), path))
    if not runs:
        raise ValueError("no parameters given")
    return runs


def read_scale_runs(arguments, names):
    """{corner: scales} from --scales=CORNER=LOG arguments; each corner must be one of the runs."""
    found = {}
    for argument in arguments:
        text = argument[len("--scales="):]
        if "=" not in text:
            raise ValueError(f"give --scales=CORNER=LOG, not {argument!r}")
        name, path = text.split("=", 1)
        if name not in names:
            raise ValueError(f"--scales names {name!r}, which no parameters were given for")
        if name in found:
            raise ValueError(f"--scales names {name!r} twice")
        found[name] = read_scales(path)
    return found


def main(arguments):
    runs = read_runs([a for a in arguments if not a.startswith("--")])
    scales = read_scale_runs([a for a in arguments if a.startswith("--scales=")], [name for name, _, _ in runs])
    points = []
    for name, parameters, path in runs:
        how = "measured pump currents" if name in scales else "the finger count"
        log(f"reading {name} from {path}, trims scaled by {how}")
        points += corner_points(name, parameters, scales.get(name))
    table, worst = choose(points)
    for range_code in range(pll.RANGES):
        log(f"range {range_code}: trims {[table.trim(b, range_code) for b in range(16)]} for bands 0 to 15")
    log(f"worst margin {worst:.3f}; GAIN_TABLE = {4 * pll.HEX_DIGITS}'h{table.hex()}")
    corners = summary(points, table)
    for name, entry in corners.items():
        log(f"{name}: {entry['bandwidth_low_mhz']:.3f} ({entry['bandwidth_low_at']}) to "
            f"{entry['bandwidth_high_mhz']:.3f} MHz ({entry['bandwidth_high_at']}), "
            f"{entry['peaking_db']:.3f} dB ({entry['peaking_at']})")
    notes = [a.split("=", 1)[1] for a in arguments if a.startswith("--note=")]
    record = {
        "generator": "model/gain_table.py, " + " ".join(a for a in arguments if not a.startswith("--note=")),
        "note": " ".join(notes),
        "runs": {name: os.path.relpath(path, ROOT) for name, _, path in runs},
        "measured_scales": {name: scale for name, scale in scales.items()},
        "trims": {str(r): [table.trim(b, r) for b in range(16)] for r in range(pll.RANGES)},
        "gain_table_hex": table.hex(),
        "worst_margin": worst,
        "corners": corners,
    }
    if "--write" in arguments:
        with open(TABLE, "w") as handle:
            handle.write(json.dumps(record, indent=1) + "\n")
        log(f"wrote {os.path.relpath(TABLE, ROOT)}")
    return record


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, KeyError, OSError) as error:
        print(f"gain_table: {error}", file=sys.stderr)
        sys.exit(1)
