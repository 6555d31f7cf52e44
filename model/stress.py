"""Device terminal stress."""

import os
import re
from dataclasses import dataclass

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    cell: str
    nets: dict


def _lines(text):
    """Join continuation lines and drop comments and blank lines."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].strip()
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _instance(tokens):
    """(name, nets, subcircuit) of an X line; parameters are the tokens holding '='."""
    words = [t for t in tokens if "=" not in t]
    if len(words) < 3:
        raise ValueError(f"subcircuit call {' '.join(tokens)!r} has no nets")
    return words[0], words[1:-1], words[-1]


def parse(text):
    """Subcircuits of a netlist text: {name: (ports, [(instance, nets, subcircuit)])}, and the top-level calls."""
    subcircuits = {}
    top = []
    current = None
    for line in _lines(text.lower()):
        tokens = line.split()
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {tokens[1] if len(tokens) > 1 else '?'} opens inside {current}")
            if len(tokens) < 2:
                raise ValueError(".subckt line without a name")
            current = tokens[1]
            ports = [t for t in tokens[2:] if "=" not in t]
            subcircuits[current] = (ports, [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without a .subckt")
            current = None
        elif head.startswith("x"):
            call = _instance(tokens)
            (subcircuits[current][1] if current is not None else top).append(call)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def read(paths):
    """Parse netlist files into one set of subcircuits and top-level calls."""
    subcircuits, top = {}, []
    for path in paths:
        if not os.path.isfile(path):
            raise ValueError(f"no netlist at {path}")
        with open(path, encoding="ascii", errors="strict") as handle:
            found, calls = parse(handle.read())
        subcircuits.update(found)
        top.extend(calls)
    return subcircuits, top


def devices(subcircuits, top, cells):
    """Every MOS device directly inside one of cells, with its terminals on hierarchical nets."""
    cells = {c.lower() for c in cells}
    found = []

    def net_name(prefix, net, ports):
        if net in ports:
            return ports[net]
        if net in GROUND:
            return "0"
        return prefix + net

    def walk(calls, prefix, ports, cell, depth):
        if depth > 20:
            raise ValueError("subcircuit calls nest more than 20 deep")
        for name, nets, model in calls:
            actual = [net_name(prefix, n, ports) for n in nets]
            if model in MOS_MODELS:
                if len(actual) != 4:
                    raise ValueError(f"{prefix}{name} has {len(actual)} terminals, not 4")
                if cell in cells:
                    found.append(Device(prefix + name, model, cell, dict(zip(TERMINALS, actual))))
            elif model in subcircuits:
                inner_ports, inner_calls = subcircuits[model]
                if len(inner_ports) != len(actual):
                    raise ValueError(f"{prefix}{name} passes {len(actual)} nets to {model}, "
                                     f"which has {len(inner_ports)} ports")
                walk(inner_calls, f"{prefix}{name}.", dict(zip(inner_ports, actual)), model, depth + 1)

    walk(top, "", {}, "", 0)
    missing = cells - {d.cell for d in found}
    if missing:
        raise ValueError(f"no MOS device found in {', '.join(sorted(missing))}")
    return found


def nets(found):
    """Nets to save for the devices, ground left out."""
    return sorted({n for d in found for n in d.nets.values() if n != "0"})


def worst(found, waves):
    """(volts, device, pair, time) of the largest terminal-pair voltage over the waves.

    waves maps each net to its samples and "time" to the time points; ground is 0 V.
    """
    if not found:
        raise ValueError("no devices to judge")
    if "time" not in waves:
        raise ValueError("the waves have no time")
    time = np.asarray(waves["time"], dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("the waves need two time points or more")

    def trace(net):
        if net == "0":
            return np.zeros_like(time)
        if net not in waves:
            raise ValueError(f"no waveform for net {net}")
        value = np.asarray(waves[net], dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise ValueError(f"waveform of net {net} is not {len(time)} finite samples")
        return value

    best = None
    for device in found:
        volts = {t: trace(device.nets[t]) for t in TERMINALS}
        for first, second in PAIRS:
            difference = np.abs(volts[first] - volts[second])
            index = int(np.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), device, first + second, float(time[index]))
    return best


def worst_by_cell(found, waves):
    """{cell: (volts, device, pair, time)}, the worst terminal pair of each cell's devices."""
    cells = {}
    for device in found:
        cells.setdefault(device.cell, []).append(device)
    return {cell: worst(members, waves) for cell, members in sorted(cells.items())}


def wave_names(net):
    """wrdata column for a net."""
    if not re.fullmatch(r"[a-z0-9_.#\[\]]+", net):
        raise ValueError(f"net name {net!r} can't be saved")
    return f"v({net})"


def worst_over_bands(readings, bands):
    """(band, reading) of the highest reading, each reading (volts, ...) keyed by its band.

    Every band in bands must have a reading, and no other band may have one.
    """
    wanted = set(bands)
    if not wanted:
        raise ValueError("no bands to judge")
    missing = sorted(wanted - set(readings))
    if missing:
        raise ValueError(f"no stress reading for band {', '.join(str(b) for b in missing)}")
    extra = sorted(set(readings) - wanted)
    if extra:
        raise ValueError(f"stress reading for band {', '.join(str(b) for b in extra)}, which was not run")
    for band, reading in readings.items():
        volts = reading[0]
        if not (isinstance(volts, (int, float)) and np.isfinite(volts) and volts >= 0):
            raise ValueError(f"stress reading of band {band} is not a voltage: {volts!r}")
    band = max(sorted(readings), key=lambda b: readings[b][0])
    return band, readings[band]
