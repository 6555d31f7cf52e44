#!/usr/bin/env python3
"""Parallel finger merge"""

# Magic writes each finger of a drawn MOS as a device of its own: the ILFD core's 22 devices
# come out as 253, which would cost every transistor bench about as many model instances.
# Fingers that share all four nets, the model, w and l are one device with m = their count;
# their junction areas and perimeters are averaged, so the totals stay Magic's. Capacitors,
# resistors and every other line pass through unchanged.
#
# Magic gives a device whose drain and source are one net (the injection dummy) the whole
# node's first-metal area and perimeter as one finger's source junction: 73 um2 and 777 um on
# ct, some 77 fF that no diffusion holds. Such a device takes its drain-side junction, which
# Magic reads right, on both sides.

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


def log(message):
    print(f"merge_parallel: {message}", file=sys.stderr)


def value(text):
    """A SPICE number with an optional scale letter, in plain units."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"MOS line has a bare field {field!r}: {line.strip()}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"MOS line has no {key}: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model, parameters


def oriented(device):
    """The device with its drain and source in name order, junctions swapped to follow."""
    name, drain, gate, source, bulk, model, parameters = device
    if drain <= source:
        return device
    swapped = {SWAP.get(key, key): text for key, text in parameters.items()}
    return name, source, gate, drain, bulk, model, swapped


def group_key(device):
    name, drain, gate, source, bulk, model, parameters = device
    rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION and k != "m"))
    return drain, gate, source, bulk, model, rest


def merged_line(devices):
    """One MOS line for parallel fingers: m their count, junctions their mean per finger."""
    name, drain, gate, source, bulk, model, parameters = devices[0]
    counts = [value(d[6].get("m", "1")) for d in devices]
    total = sum(counts)
    fields = [name, drain, gate, source, bulk, model]
    shorted = drain == source
    for key in JUNCTION:
        present = [key in d[6] for d in devices]
        if any(present) and not all(present):
            raise ValueError(f"{key} is given on only some fingers of {name}")
        if all(present):
            side = {"as": "ad", "ps": "pd"}.get(key, key) if shorted else key
            if side not in devices[0][6]:
                raise ValueError(f"{name} has {key} but no {side}")
            mean = sum(value(d[6][side]) * n for d, n in zip(devices, counts)) / total
            fields.append(f"{key}={mean:.6g}")
    for key, text in parameters.items():
        if key not in JUNCTION and key != "m":
            fields.append(f"{key}={text}")
    fields.append(f"m={total:g}")
    return " ".join(fields)


def merge(lines):
    """The netlist's lines with parallel fingers merged; each group's line stands where its first finger stood."""
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; expected one device a line")
    groups = {}
    order = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            order.append(line.rstrip("\n"))
            continue
        device = oriented(device)
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if not groups:
        raise ValueError("no MOS device found")
    out = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in order]
    return out, sum(len(g) for g in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    options = parser.parse_args()

    # Read Magic's netlist
    with open(options.source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{options.source} holds no subcircuit")

    # Merge and write
    out, fingers, devices = merge(lines)
    with open(options.target, "w") as handle:
        handle.write(f"* Generated by layout/merge_parallel.py from {options.source}\n")
        handle.write("\n".join(out) + "\n")
    log(f"{fingers} MOS fingers merged into {devices} devices, written to {options.target}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        log(str(error))
        sys.exit(1)
