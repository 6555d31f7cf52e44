#!/usr/bin/env python3
"""VCO bench figures."""
import math
import os
import re
import sys

import numpy as np

BANDS = 16
LOW_VCTRL = 0.3
HIGH_VCTRL = 0.9
GAIN_BAND = 8
OUTPUT_RANGE_GHZ = (7.68, 8.0)
# A run whose tank swings less than this a side has not started
MIN_SIDE_SWING_V = 0.1
COLUMNS = ["band", "point", "vctrl", "freq_ghz", "t_first", "t_last", "vp_max", "vp_min", "vn_max", "vn_min", "buf_min_vppd"]
CELLS = {"vco_core": "xvco", "cml_buf": "xout"}
CLOCK = "spice/curlew_clock.spice"


class BenchError(Exception):
    pass


def read_table(path):
    """Return the point rows and the start-up row of a vco bench table; refuse a short or garbled one."""
    if not os.path.exists(path):
        raise BenchError(f"no table at {path}")
    rows, startup, complete = [], None, False
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                complete = complete or words[1:] == ["end"]
                continue
            try:
                values = [float(word) for word in words[1:]] if words[0] == "startup" else [float(word) for word in words]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: a value is not finite")
            if words[0] == "startup":
                if len(values) != 3:
                    raise BenchError(f"{path}:{number}: the start-up row needs band, vctrl and peak")
                startup = {"band": int(values[0]), "vctrl": values[1], "peak_v": values[2]}
                continue
            if len(values) != len(COLUMNS):
                raise BenchError(f"{path}:{number}: {len(values)} values, {len(COLUMNS)} expected")
            row = dict(zip(COLUMNS, values))
            row["band"] = int(row["band"])
            row["point"] = int(row["point"])
            row["side_v"] = 0.5 * max(row["vp_max"] - row["vp_min"], row["vn_max"] - row["vn_min"])
            rows.append(row)
    if not complete:
        raise BenchError(f"{path} has no end mark: the run stopped or a point did not oscillate")
    return rows, startup


def band_edges(rows):
    """Return the frequencies at 0.3 and 0.9 V of bands 0 to 15, checking that every band oscillated."""
    low, high = [None] * BANDS, [None] * BANDS
    for row in rows:
        if row["side_v"] < MIN_SIDE_SWING_V:
            raise BenchError(f"band {row['band']} at {row['vctrl']} V swings only {row['side_v']:.3f} V a side: it did not start")
        if not 0 <= row["band"] < BANDS:
            raise BenchError(f"band {row['band']} is out of range")
        for edges, vctrl in ((low, LOW_VCTRL), (high, HIGH_VCTRL)):
            if abs(row["vctrl"] - vctrl) < 1e-6:
                if edges[row["band"]] is not None:
                    raise BenchError(f"band {row['band']} at {vctrl} V appears twice")
                edges[row["band"]] = row["freq_ghz"]
    missing = [b for b in range(BANDS) if low[b] is None or high[b] is None]
    if missing:
        raise BenchError(f"bands {missing} lack a point at {LOW_VCTRL} or {HIGH_VCTRL} V: they did not oscillate")
    # A band must rise with vctrl: the pump expects a positive gain
    falling = [b for b in range(BANDS) if not high[b] > low[b]]
    if falling:
        raise BenchError(f"bands {falling} fall as vctrl rises (0.3 V column above the 0.9 V one)")
    # A higher code must be faster: the band search relies on it
    for b in range(BANDS - 1):
        if not (low[b + 1] > low[b] and high[b + 1] > high[b]):
            raise BenchError(f"band {b + 1} is not above band {b}")
    return low, high


def overlaps(low, high):
    """Return each adjacent pair's overlap as a share of its band step, in percent."""
    shares = []
    for b in range(len(low) - 1):
        step = 0.5 * (low[b + 1] - low[b] + high[b + 1] - high[b])
        shares.append(100 * (high[b] - low[b + 1]) / step)
    return shares


def gain(rows, vsup):
    """Return Kvco in MHz/V on the gain band from its two points beside vmid."""
    vmid = 0.5 * vsup
    points = sorted((row["vctrl"], row["freq_ghz"]) for row in rows
                    if row["band"] == GAIN_BAND and abs(row["vctrl"] - vmid) < 0.15)
    if len(points) != 2:
        raise BenchError(f"band {GAIN_BAND} needs two points beside vmid = {vmid:.3f} V, found {len(points)}")
    (v1, f1), (v2, f2) = points
    return 1000 * (f2 - f1) / (v2 - v1)


def figures(rows, vsup):
    """Return the bench's figures from its table."""
    low, high = band_edges(rows)
    shares = overlaps(low, high)
    in_range = [row["buf_min_vppd"] for row in rows if OUTPUT_RANGE_GHZ[0] <= row["freq_ghz"] <= OUTPUT_RANGE_GHZ[1]]
    found = {
        "f_low_ghz": min(low),
        "f_high_ghz": max(high),
        "overlap_min_pct": min(shares),
        "overlap_min_band": shares.index(min(shares)),
        "band_step_mean_mhz": 1000 * (low[-1] - low[0] + high[-1] - high[0]) / 2 / (BANDS - 1),
        "tuning_span_mean_mhz": 1000 * sum(h - l for l, h in zip(low, high)) / BANDS,
        "kvco_mid_mhz_per_v": gain(rows, vsup),
        "swing_side_max_v": max(row["side_v"] for row in rows),
        "swing_side_min_v": min(row["side_v"] for row in rows),
        "buf_swing_min_vppd": min(row["buf_min_vppd"] for row in rows),
    }
    if in_range:
        found["buf_swing_in_range_min_vppd"] = min(in_range)
    for b in range(BANDS):
        found[f"f_b{b}_lo_ghz"] = low[b]
        found[f"f_b{b}_hi_ghz"] = high[b]
    return found


def subcircuit(text, name):
    """Return a subcircuit's ports and its MOS devices as (name, drain, gate, source, bulk)."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the cell netlist")
    ports = match.group(1).split()
    devices = []
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM") and len(words) > 5 and "mos" in words[5]:
            devices.append(tuple(words[:5]))
    if not devices:
        raise BenchError(f"no MOS devices in {name}")
    return ports, devices


def instance(text, name):
    """Return the nets of a named instance line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return words[1:-1], words[-1]
    raise BenchError(f"no instance {name}")


def net_map(cells_text, clock_text, deck_text):
    """Return, for each checked cell, its devices with each terminal named as the waveform file names it."""
    clock_ports = clock_text.split(".subckt", 1)[1].split(".ends")[0]
    clock_ports = re.sub(r"\n\+", " ", clock_ports).splitlines()[0].split()[1:]
    top_nets, _ = instance(deck_text, "xclock")
    mapped = {}
    for cell, name in CELLS.items():
        ports, devices = subcircuit(cells_text, cell)
        nets, model = instance(clock_text, name)
        if model != cell or len(nets) != len(ports):
            raise BenchError(f"instance {name} of curlew_clock is not a {cell} with {len(ports)} ports")

        def resolve(net):
            if net in ports:
                outer = nets[ports.index(net)]
                if outer in clock_ports:
                    top = top_nets[clock_ports.index(outer)]
                    return "0" if top == "0" else f"v({top})"
                return f"v(xclock.{outer})"
            return f"v(xclock.{name}.{net})"

        mapped[cell] = [(device, [resolve(n) for n in terminals]) for device, *terminals in devices]
    return mapped


def read_nodes(path):
    """Return time and node voltages from a wrdata file."""
    if not os.path.exists(path):
        raise BenchError(f"no node voltages at {path}")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[1] != len(names) or names[0] != "time" or data.shape[0] < 2:
        raise BenchError(f"{path} is garbled")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


def stress(mapped, time, nodes, windows):
    """Return the highest terminal-pair voltage of every device, over the given time windows."""
    keep = np.zeros(time.shape, bool)
    for start, stop in windows:
        keep |= (time >= start) & (time <= stop)
    if not keep.any():
        raise BenchError("no samples in the stress windows")
    zero = np.zeros(int(keep.sum()))
    found = []
    for cell, devices in mapped.items():
        for device, terminals in devices:
            missing = [t for t in terminals if t != "0" and t not in nodes]
            if missing:
                raise BenchError(f"{cell} {device}: no waveform for {missing}")
            drain, gate, source, bulk = (zero if t == "0" else nodes[t][keep] for t in terminals)
            pairs = {"gs": gate - source, "gd": gate - drain, "gb": gate - bulk, "ds": drain - source,
                     "db": drain - bulk, "sb": source - bulk}
            for pair, difference in pairs.items():
                found.append((float(np.max(np.abs(difference))), cell, device, pair))
    return found


def worst(found, pairs=("gs", "gd", "gb", "ds")):
    """Return the highest of the listed pairs, as (volts, cell, device, pair)."""
    chosen = [item for item in found if item[3] in pairs]
    return max(chosen)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    vsup = float(os.environ["SIGNOFF_VDD"])
    print(f"vco_post: reading {folder}/vco_table.txt", file=sys.stderr, flush=True)
    rows, startup = read_table(os.path.join(folder, "vco_table.txt"))
    found = figures(rows, vsup)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    # read the device voltages band by band
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells_text = handle.read()
    with open(CLOCK) as handle:
        clock_text = handle.read()
    with open(os.path.join(folder, "run.sp")) as handle:
        deck_text = handle.read()
    mapped = net_map(cells_text, clock_text, deck_text)
    everything = []
    for row in rows:
        print(f"vco_post: reading the device voltages of band {row['band']} at {row['vctrl']} V", file=sys.stderr, flush=True)
        time, nodes = read_nodes(os.path.join(folder, f"nodes_b{row['band']}_p{row['point']}.txt"))
        found_here = stress(mapped, time, nodes, [(row["t_first"], row["t_last"])])
        everything += [item + (row["band"], row["vctrl"]) for item in found_here]
    for pairs, name in ((("gs", "gd", "gb", "ds"), "stress_v"), (("db", "sb"), "junction_v")):
        high = max(item for item in everything if item[3] in pairs)
        print(f"{name} = {high[0]:.4f}")
        print(f"# {name}: {high[1]} {high[2]} v{high[3]} = {high[0]:.4f} V in band {high[4]} at {high[5]} V")
    for cell in CELLS:
        high = max(item for item in everything if item[1] == cell and item[3] in ("gs", "gd", "gb", "ds"))
        print(f"# highest pair in {cell}: {high[2]} v{high[3]} = {high[0]:.4f} V in band {high[4]} at {high[5]} V")
    if startup is None:
        raise BenchError("no start-up row in the table")
    time, nodes = read_nodes(os.path.join(folder, "nodes_startup.txt"))
    found_startup = stress(mapped, time, nodes, [(time[0], time[-1])])
    high = worst(found_startup)
    print(f"startup_stress_v = {high[0]:.4f}")
    print(f"# highest pair from rest, band {startup['band']} at {startup['vctrl']} V: {high[1]} {high[2]} v{high[3]} = {high[0]:.4f} V")
    print(f"startup_peak_v = {startup['peak_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
