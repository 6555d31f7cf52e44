#!/usr/bin/env python3
# Supply power by block

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import loop  # noqa: E402
import step_run  # noqa: E402
from model import measure  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

PERIOD = loop.PERIOD

# Run lengths in reference cycles after the first comparison
SETTLE_CYCLES = 4
AVERAGE_CYCLES = 8

# The blocks' own supplies must add up to the deck's supply within this share
SUPPLY_TOLERANCE = 1e-3
# The sum must lie within this share of the loop bench's total
TOTAL_TOLERANCE = 0.02

# Blocks by instance name in each level: (level, block, instance pattern)
# The kit cells of curlew_analog fall into three groups: the reference's buffers and release
# delay with the release flip-flop, the feedback's buffers, and the two halving stages.
BLOCKS = [
    ("curlew_clock", "vco_core", r"xvco"),
    ("curlew_clock", "cml_buf", r"xout"),
    ("curlew_clock", "ilfd_core", r"xilfd"),
    ("curlew_clock", "ilfd_buf", r"xilfd_buf"),
    ("curlew_clock", "div16", r"xdiv16"),
    ("curlew_analog", "bias_cgm", r"xbias"),
    ("curlew_analog", "pfd", r"xpfd"),
    ("curlew_analog", "cp", r"xcp"),
    ("curlew_analog", "loop_filter", r"xfilter"),
    ("curlew_analog", "lock_det", r"xlock"),
    ("curlew_analog", "vctrl_mon", r"xmon"),
    ("curlew_analog", "reference_path", r"xref[12]|xrst_inv|xrun|xrun_inv|xref_dly\d+|xref_load\d+"),
    ("curlew_analog", "feedback_buffers", r"xfb_pfd|xfb"),
    ("curlew_analog", "halving_stages", r"xref_ctrl|xclk_ctrl|xfb_clk|xfb_half"),
]
LEVELS = ("curlew_clock", "curlew_analog")
# Instances that stay on vdd, since their blocks have supplies of their own in the level below
KEPT_ON_VDD = {"curlew_analog": r"xclock"}
# The power decks' copies of the two levels, in the run folder
POWER_FILE = "{level}_power.spice"


def supply_net(block):
    return f"vdd_{block}"


def source_name(block):
    return f"v_{block}"


def wave_name(level, block):
    """ngspice's name of a block's supply current in the loop deck."""
    path = "xana.xclock" if level == "curlew_clock" else "xana"
    return f"i(v.{path}.{source_name(block)})"


def block_waves(blocks=BLOCKS):
    return [wave_name(level, block) for level, block, _ in blocks]


def logical_lines(lines):
    """Lines with their '+' continuations joined, each as (first index, last index, text)."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            first, _, text = joined[-1]
            joined[-1] = (first, index, text.rstrip("\n") + " " + line[1:].strip() + "\n")
        else:
            joined.append((index, index, line))
    return joined


def split_supplies(text, level, blocks=BLOCKS):
    """The netlist of one level with each block's vdd on its own net behind a 0 V source.

    Fails unless the level is defined once, every instance on vdd belongs to exactly one of its
    blocks, and every block has an instance.
    """
    own = [(block, re.compile(rf"(?:{pattern})", re.IGNORECASE)) for lv, block, pattern in blocks if lv == level]
    if not own:
        raise ValueError(f"no block of {level}")
    lines = logical_lines(text.splitlines(keepends=True))
    starts = [k for k, (_, _, line) in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", level.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {level}, need one")
    ends = [k for k in range(starts[0], len(lines)) if lines[k][2].lower().split()[:1] == [".ends"]]
    if not ends:
        raise ValueError(f"{level} has no .ends")
    start, end = starts[0], ends[0]

    # Move each instance's vdd onto its block's net
    kept = re.compile(KEPT_ON_VDD.get(level, r"(?!)"), re.IGNORECASE)
    found = {block: 0 for block, _ in own}
    out = [line for _, _, line in lines[:start + 1]]
    for _, _, line in lines[start + 1:end]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "vdd" not in [w.lower() for w in words[1:-1]]:
            if words and words[0][0].lower() not in "x*" and "vdd" in [w.lower() for w in words[1:]]:
                raise ValueError(f"{level}: {words[0]} is on vdd and is no instance of a block")
            out.append(line)
            continue
        matched = [block for block, pattern in own if pattern.fullmatch(words[0])]
        if not matched and kept.fullmatch(words[0]):
            out.append(line)
            continue
        if len(matched) != 1:
            raise ValueError(f"{level}: instance {words[0]} is in {len(matched)} blocks, need one")
        found[matched[0]] += 1
        ports = [supply_net(matched[0]) if w.lower() == "vdd" else w for w in words[1:-1]]
        out.append(" ".join([words[0]] + ports + [words[-1]]) + "\n")
    missing = [block for block, count in found.items() if count == 0]
    if missing:
        raise ValueError(f"{level}: no instance of {', '.join(missing)}")

    # Feed each block through its own source
    sources = "* Feed each block through its own 0 V source\n" + "".join(
        f"{source_name(block)} vdd {supply_net(block)} 0\n" for block, _ in own)
    out.append(sources)
    out += [line for _, _, line in lines[end:]]
    return "".join(out)


def block_powers(data, vdd, start, stop, blocks=BLOCKS):
    """Each block's mean power over [start, stop] in W, from its supply current, in block order.

    Fails on a missing block's current or a block drawing a negative mean.
    """
    powers = {}
    for level, block, _ in blocks:
        name = wave_name(level, block)
        if name not in data:
            raise ValueError(f"no supply current of {block} ({name})")
        powers[block] = measure.average_power(data["time"], data[name], vdd, start, stop)
    return powers


def cycle_windows(reference_edges, first, settle=SETTLE_CYCLES, cycles=AVERAGE_CYCLES):
    """(start, stop) of the averaged whole reference cycles after settle cycles from first.

    first is the first compared reference edge; the run must hold every edge of the window.
    """
    edges = np.sort(np.asarray(reference_edges, dtype=float))
    edges = edges[edges > first - PERIOD / 4]
    if len(edges) < settle + cycles + 1:
        raise ValueError(f"{len(edges)} reference edges from the first comparison, need {settle + cycles + 1}")
    window = edges[settle:settle + cycles + 1]
    periods = np.diff(window)
    if np.max(np.abs(periods - PERIOD)) > PERIOD / 4:
        raise ValueError("a reference cycle of the averaged window is off the reference period")
    return float(window[0]), float(window[-1])


def check_sum(powers, supply, total=None, supply_tolerance=SUPPLY_TOLERANCE, total_tolerance=TOTAL_TOLERANCE):
    """Refuse block powers that miss the deck's own supply, or the loop bench's total when given."""
    added = sum(powers.values())
    if not (supply > 0 and math.isfinite(supply)):
        raise ValueError(f"the supply's power {supply} is not a power")
    if abs(added - supply) > supply_tolerance * supply:
        raise ValueError(f"the blocks add up to {added * 1e3:.4f} mW, the supply gives {supply * 1e3:.4f} mW")
    if total is not None and abs(added - total) > total_tolerance * total:
        raise ValueError(f"the blocks add up to {added * 1e3:.3f} mW, the loop bench's total is "
                         f"{total * 1e3:.3f} mW, beyond {total_tolerance:.0%}")
    return added


class PowerRun(step_run.StepRun):
    """The whole transistor loop from the loop bench's lock point, each block on its own supply."""

    NAME = "power"
    WAVES = loop.WAVES + block_waves()
    # Probe with div16 held in reset, as the loop bench's fit does
    HOLD_DIVIDER = True

    def __init__(self):
        super().__init__()
        totals = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--total-mw=")]
        self.total = float(totals[0]) * 1e-3 if totals else None

    def includes(self, clock_path=True, netlist=None):
        """The loop's includes with the two levels' power copies in place of the design's."""
        text = super().includes(clock_path, netlist)
        if not clock_path:
            return text
        for level in LEVELS:
            design = f".include {ROOT}/spice/{level}.spice"
            if design not in text:
                raise ValueError(f"the loop deck does not include {level}")
            text = text.replace(design, f".include {self.power_level(level)}")
        return text

    def power_level(self, level):
        """The level with each block on its own supply, written once into the run folder."""
        path = os.path.join(self.folder, POWER_FILE.format(level=level))
        if not os.path.exists(path):
            with open(os.path.join(ROOT, "spice", f"{level}.spice")) as handle:
                text = split_supplies(handle.read(), level)
            with open(path, "w") as handle:
                handle.write(f"* {level} with a supply a block, written by benches/power_blocks.py\n" + text)
        return path

    def run(self):
        # Find the loop bench's lock point with its fit
        fitted = {}
        fit.measure(self, fitted, scope="loop")
        band = int(fitted["band_250"])
        vctrl = float(fitted["vctrl_preset_v"])
        print(f"power: band {band}, preset {vctrl:.4f} V", file=sys.stderr, flush=True)

        # Find the shift for zero error at the first comparison
        _, reference, feedback = self.run_loop("power_release", band, vctrl, (0.0, 0.0), step_run.RELEASE_RUN)
        start = loop.release_shift(reference, feedback, 0.0)

        # Run the loop in lock and check its first comparison
        source_first = loop.FIRST_COMPARISON + start[0]
        stop = source_first + (SETTLE_CYCLES + AVERAGE_CYCLES + 0.5) * PERIOD
        data, reference, feedback = self.run_loop("power", band, vctrl, start, stop)
        after = source_first - PERIOD / 4
        tolerance = step_run.ZERO_TOLERANCE_RAD / (2 * math.pi) * PERIOD
        loop.check_preset(loop.first_offset(reference, feedback, after), 0.0, tolerance)

        # Average each block over whole reference cycles after settling
        window = cycle_windows(reference, source_first)
        powers = block_powers(data, self.vdd, *window)
        supply = measure.average_power(data["time"], -data["i(vdd)"], self.vdd, *window)
        added = check_sum(powers, supply, self.total)

        # Compare the two halves of the window, to show the run settled
        middle = window[0] + AVERAGE_CYCLES // 2 * PERIOD
        halves = [measure.average_power(data["time"], -data["i(vdd)"], self.vdd, a, b)
                  for a, b in ((window[0], middle), (middle, window[1]))]

        # Print figures
        printed = {f"{block}_mw": value * 1e3 for block, value in powers.items()}
        printed.update({
            "sum_mw": added * 1e3,
            "supply_mw": supply * 1e3,
            "first_half_mw": halves[0] * 1e3,
            "second_half_mw": halves[1] * 1e3,
            "window_start_ns": window[0] * 1e9,
            "window_stop_ns": window[1] * 1e9,
            "band": band,
            "divider_band": DIVIDER_BAND[band],
            "vctrl_preset_v": vctrl,
            "cpu_s": step_run.cpu_seconds(),
        })
        if self.total is not None:
            printed["loop_total_mw"] = self.total * 1e3
        for key, value in printed.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        PowerRun().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
