# Extracted node capacitance

import os
import re
import sys

# SPICE scale suffixes
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fapnum]?)$", re.IGNORECASE)


def value(text):
    """Read one SPICE number with an optional scale suffix."""
    found = NUMBER.match(text)
    if not found:
        raise RuntimeError(f"garbled capacitance '{text}'")
    return float(found.group(1)) * SCALE.get(found.group(2).lower(), 1.0)


def parse(text):
    """Return {node: {other: farads}} from the wiring capacitors (Cw...) of an extracted netlist."""
    pairs = {}
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        if len(fields) < 4:
            raise RuntimeError(f"garbled capacitor on line {number}: {line.strip()}")
        first, second, farads = fields[1], fields[2], value(fields[3])
        if farads < 0:
            raise RuntimeError(f"negative capacitor on line {number}: {line.strip()}")
        pairs.setdefault(first, {})
        pairs.setdefault(second, {})
        pairs[first][second] = pairs[first].get(second, 0.0) + farads
        pairs[second][first] = pairs[second].get(first, 0.0) + farads
        count += 1
    if count == 0:
        raise RuntimeError("no wiring capacitors in the netlist")
    return pairs


def node(pairs, name, ground="vss"):
    """Return (total, to ground) in fF for one node; a node with no capacitor fails."""
    if name not in pairs:
        raise RuntimeError(f"no capacitance on node '{name}'")
    total = sum(pairs[name].values())
    return total * 1e15, pairs[name].get(ground, 0.0) * 1e15


def mismatch(pairs, first, second):
    """Return first minus second, in fF and as a percentage of their mean."""
    a, _ = node(pairs, first)
    b, _ = node(pairs, second)
    return a - b, 200.0 * (a - b) / (a + b)


def main(argv):
    if len(argv) < 3:
        print("usage: node_caps.py NETLIST NODE [NODE ...]")
        return 2
    path, names = argv[1], argv[2:]
    if not os.path.isfile(path):
        print(f"FAIL no netlist {path}")
        return 1
    with open(path) as handle:
        pairs = parse(handle.read())
    print(f"read {sum(len(v) for v in pairs.values()) // 2} node pairs from {path}")
    print(f"{'node':10s} {'total fF':>9s} {'to vss fF':>10s}")
    for name in names:
        total, ground = node(pairs, name)
        print(f"{name:10s} {total:9.2f} {ground:10.2f}")
    if "outp" in names and "outn" in names:
        difference, percent = mismatch(pairs, "outp", "outn")
        print(f"outp - outn = {difference:.2f} fF ({percent:.1f}% of their mean)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuntimeError as error:
        print(f"FAIL {error}")
        sys.exit(1)
