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
RTL = os.path.join(ROOT, "rtl", "curlew_ctrl.sv")
RESET_NAMES = ("GAIN_RESET", "GAIN_LOW_RESET", "GAIN_HIGH_RESET")


def log(message):
    print(f"gain_table: {message}", file=sys.stderr, flush=True)


def rtl_registers(path=RTL):
    """Reset values of registers 12 to 14 from the logic's source; a missing or garbled one fails."""
    import re
    with open(path) as handle:
        text = handle.read()
    values = []
    for name in RESET_NAMES:
        found = re.findall(rf"localparam logic \[7:0\] {name} = 8'h([0-9A-Fa-f]{{2}});", text)
        if len(found) != 1:
            raise ValueError(f"{os.path.basename(path)}: {len(found)} readable definitions of {name}")
        values.append(int(found[0], 16))
    return tuple(values)


def rtl_table(path=RTL):
    """The gain table that the logic holds at reset."""
    return pll.GainTable.from_registers(*rtl_registers(path))


def margin(bandwidth_hz, peaking_db):
    """The smallest share left to a limit: bandwidth to 3 and 5 MHz, peaking to 1.5 dB."""
    return min(bandwidth_hz / BANDWIDTH_LOW_HZ - 1, 1 - bandwidth_hz / BANDWIDTH_HIGH_HZ,
               1 - peaking_db / PEAKING_DB)


def corner_points(name, parameters):
    """Every (reference, kept band) of a corner with its bandwidth and peaking at each trim."""
    points = []
    for reference in pll.references():
        for band in pll.kept_bands(parameters, reference):
            figures = {trim: pll.closed_loop(parameters, band, reference, trim) for trim in range(8)}
            points.append({"corner": name, "reference_hz": reference, "band": band,
                           "range": pll.reference_range(reference),
                           "figures": {t: (f["bandwidth_hz"], f["peaking_db"]) for t, f in figures.items()}})
    if not points:
        raise ValueError(f"{name}: no band is kept at any reference")
    return points


def choose(points):
    """The table whose worst margin over every point is largest.

    For each split and base the entries are independent: each takes the code whose worst
    margin over its own points is largest, the lower code on a tie. Ties between tables keep
    the first found, lowest split and base first.
    """
    if not points:
        raise ValueError("no points to choose a table from")
    best = None
    for split in range(16):
        for base in (0, 1):
            entries = {}
            for side in ("low", "high"):
                codes = []
                for range_code in range(pll.RANGES):
                    cell = [p for p in points if (p["band"] < split) == (side == "low") and p["range"] == range_code]
                    if not cell:
                        codes.append(0 if base else 1)
                        continue
                    scores = [min(margin(*p["figures"][3 + base + code]) for p in cell) for code in range(4)]
                    codes.append(max(range(4), key=lambda code: (scores[code], -code)))
                entries[side] = tuple(codes)
            table = pll.GainTable(split, base, entries["low"], entries["high"])
            worst = min(margin(*p["figures"][table.trim(p["band"], p["range"])]) for p in points)
            if best is None or worst > best[0] + 1e-12:
                best = (worst, table)
    return best[1], best[0]


def summary(points, table):
    """Narrowest and widest bandwidth and largest peaking of each corner with the table."""
    corners = {}
    for p in points:
        trim = table.trim(p["band"], p["range"])
        bandwidth, peaking = p["figures"][trim]
        entry = corners.setdefault(p["corner"], {"bandwidth_low_mhz": math.inf, "bandwidth_high_mhz": -math.inf,
                                                 "peaking_db": -math.inf})
        where = f"band {p['band']} at {p['reference_hz'] / 1e6:.0f} MHz, trim {trim}"
        if bandwidth / 1e6 < entry["bandwidth_low_mhz"]:
            entry.update(bandwidth_low_mhz=bandwidth / 1e6, bandwidth_low_at=where)
        if bandwidth / 1e6 > entry["bandwidth_high_mhz"]:
            entry.update(bandwidth_high_mhz=bandwidth / 1e6, bandwidth_high_at=where)
        if peaking > entry["peaking_db"]:
            entry.update(peaking_db=peaking, peaking_at=where)
    return corners


def read_runs(arguments):
    """[(corner, parameters, path)] from CORNER=PATH arguments; a missing or garbled file fails."""
    runs = []
    for argument in arguments:
        if "=" not in argument:
            raise ValueError(f"give CORNER=PARAMETERS.json, not {argument!r}")
        name, path = argument.split("=", 1)
        with open(path) as handle:
            runs.append((name, pll.Parameters.from_json(handle.read()), path))
    if not runs:
        raise ValueError("no parameters given")
    return runs


def main(arguments):
    runs = read_runs([a for a in arguments if not a.startswith("--")])
    points = []
    for name, parameters, path in runs:
        log(f"reading {name} from {path}")
        points += corner_points(name, parameters)
    table, worst = choose(points)
    control, low, high = table.registers()
    log(f"split {table.split}, base {table.base}, low {table.low}, high {table.high}: worst margin {worst:.3f}")
    corners = summary(points, table)
    for name, entry in corners.items():
        log(f"{name}: {entry['bandwidth_low_mhz']:.3f} ({entry['bandwidth_low_at']}) to "
            f"{entry['bandwidth_high_mhz']:.3f} MHz ({entry['bandwidth_high_at']}), "
            f"{entry['peaking_db']:.3f} dB ({entry['peaking_at']})")
    record = {
        "generator": "model/gain_table.py",
        "runs": {name: os.path.relpath(path, ROOT) for name, _, path in runs},
        "split": table.split, "base": table.base, "low": list(table.low), "high": list(table.high),
        "registers": {"12": control, "13": low, "14": high},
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
