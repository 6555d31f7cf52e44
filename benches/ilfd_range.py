# ILFD range bench

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ilfd_sweep  # noqa: E402
import vcodiv  # noqa: E402
from model import measure  # noqa: E402

CODES = (0, 1, 2, 3)
# Take the blocks around the core from their schematics, the core itself from $SIGNOFF_NETLIST
BLOCKS = ("bias_cgm", "vco_core", "cml_buf", "ilfd_buf", "tspc_div2")
SCHEMATICS = os.path.join(ROOT, "build", "xschem")
LIMITS = os.path.join(ROOT, "signoff", "curlew_ilfd.limits.toml")
RANGE_ROW = "ilfd_range"

# Free runs
FREE_STOP = 10e-9
FREE_WINDOW = 4e-9
FREE_CYCLES = 10
# Reject a free run whose periods spread more than this; it is still growing or garbled
FREE_SPREAD = 0.05

# Edge search, in % of the centre
FIRST_STEP_PCT = 1.0
LATER_STEP_PCT = 0.25
RESOLUTION_PCT = 0.125
SEARCH_TOP_PCT = 30.0


def log(message):
    print(f"ilfd: {message}", file=sys.stderr, flush=True)


def free_frequency(time, volts, vdd, window=FREE_WINDOW, cycles=FREE_CYCLES, spread=FREE_SPREAD):
    """Frequency of the buffer's output over the last window of a free run."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise ValueError("the free run's output and time differ in length or are empty")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise ValueError(f"no supply to judge the output against: {vdd!r}")
    inside = time >= time[-1] - window
    edges = ilfd_sweep.crossings(time[inside], volts[inside], 0.5 * vdd, 0.2 * vdd)
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} output edges in the last {window * 1e9:.1f} ns, "
                         f"need {cycles + 1}: the divider does not run free")
    periods = np.diff(edges)
    if periods.max() > (1 + spread) * periods.min():
        raise ValueError(f"output periods spread from {periods.min() * 1e12:.1f} to "
                         f"{periods.max() * 1e12:.1f} ps: not a steady oscillation")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def offset_guess(found, code, default):
    """Guess of a side's edge offset for a code, on the line through the two nearest measured codes."""
    for known, offset in found.items():
        if not (isinstance(offset, float) and math.isfinite(offset) and offset >= 0):
            raise ValueError(f"code {known} has no measured offset: {offset!r}")
    if not found:
        return default
    nearest = sorted(found, key=lambda known: (abs(known - code), known))[:2]
    if len(nearest) == 1:
        return found[nearest[0]]
    first, second = sorted(nearest)
    slope = (found[second] - found[first]) / (second - first)
    return max(found[first] + slope * (code - first), 0.0)


def edge_search(is_locked, guess, step, resolution=RESOLUTION_PCT, top=SEARCH_TOP_PCT):
    """(inside, outside, trials): offsets from the centre in %, the inside one locked, the outside one free.

    It tries the guess, walks out or in by step (doubled from the third step on) until the two
    verdicts differ, and bisects until they lie within resolution. The centre (offset 0) not
    locking means the code has no lock on that side at all.
    """
    if not (step > 0 and resolution > 0 and 0 <= guess < top):
        raise ValueError(f"no search from {guess}% by {step}% to {resolution}% under {top}%")
    trials = 0

    def judge(offset):
        nonlocal trials
        trials += 1
        return bool(is_locked(offset))

    # Bracket the edge
    if judge(guess):
        inside, offset = guess, min(guess + step, top)
        walked = 1
        while judge(offset):
            inside = offset
            walked += 1
            offset = min(inside + step * 2 ** (walked - 2), top)
            if inside >= top:
                raise ValueError(f"still locked {top}% from the centre, the top of the search")
        outside = offset
    else:
        outside = guess
        walked = 0
        while True:
            walked += 1
            offset = max(outside - step * 2 ** max(walked - 2, 0), 0.0)
            if judge(offset):
                inside = offset
                break
            if offset == 0.0:
                raise ValueError("no lock at the centre")
            outside = offset

    # Bisect the bracket
    while outside - inside > resolution * (1 + 1e-9):
        middle = (inside + outside) / 2
        if judge(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside, trials


def edge_frequency(side, centre, offset_pct):
    """Input frequency offset_pct below (low) or above (high) the centre."""
    if not (centre > 0 and math.isfinite(centre)):
        raise ValueError(f"no centre frequency: {centre!r}")
    if side == "low":
        return centre * (1 - offset_pct / 100)
    if side == "high":
        return centre * (1 + offset_pct / 100)
    raise ValueError(f"side must be low or high, got {side!r}")


def narrowest(edges, codes=CODES):
    """(code, range in %) of the code with the smallest (high - low) / centre; every code must be there."""
    missing = [code for code in codes if code not in edges]
    if missing:
        raise ValueError(f"no lock edges for code {', '.join(str(c) for c in missing)}")
    ranges = {}
    for code in codes:
        pair = edges[code]
        if len(pair) != 2 or not all(isinstance(v, float) and math.isfinite(v) for v in pair):
            raise ValueError(f"code {code} has no finite pair of edges: {pair!r}")
        ranges[code] = ilfd_sweep.locking_range(*pair)
    code = min(ranges, key=lambda c: (ranges[c], c))
    return code, ranges[code]


def subcircuit(text, name):
    """An xschem netlist of one cell as a subcircuit: its commented head and end opened, .end dropped."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == ["**.subckt", name]]
    ends = [k for k, line in enumerate(lines) if line.lower().split()[:1] == ["**.ends"]]
    if len(heads) != 1 or len(ends) != 1 or not heads[0] < ends[0]:
        raise ValueError(f"the netlist of {name} holds {len(heads)} heads and {len(ends)} ends, not one of each")
    if any(line.lower().split()[:1] == [".subckt"] for line in lines):
        raise ValueError(f"the netlist of {name} holds subcircuits of its own")
    body = [line for line in lines[heads[0] + 1:ends[0]] if line.lower().split()[:1] != [".end"]]
    return "\n".join([lines[heads[0]][2:]] + body + [f".ends {name}"]) + "\n"


def cell_library(netlist, blocks=BLOCKS, folder=SCHEMATICS):
    """The blocks' schematics and the core's netlist as one text."""
    texts = []
    for name in blocks:
        path = os.path.join(folder, name + ".spice")
        if not os.path.isfile(path):
            raise ValueError(f"no schematic netlist {path}; run make netlists")
        with open(path, encoding="ascii") as handle:
            texts.append(subcircuit(handle.read(), name))
    with open(netlist, encoding="ascii", errors="replace") as handle:
        core = handle.read()
    if not any(line.lower().split()[:2] == [".subckt", "ilfd_core"] for line in core.splitlines()):
        raise ValueError(f"{netlist} holds no ilfd_core")
    return "\n".join(texts + [core]) + "\n"


class Bench(vcodiv.Bench):
    NAME = "ilfd"

    def __init__(self):
        super().__init__()
        self.core = self.netlist
        library = cell_library(self.core)
        self.netlist = os.path.join(self.folder, "ilfd_range_cells.spice")
        if os.path.abspath(self.netlist) == os.path.abspath(self.core):
            raise ValueError(f"the core's netlist {self.core} has the name of the bench's own library")
        with open(self.netlist, "w", encoding="ascii") as handle:
            handle.write(library)
        self.trials = 0

    # Skip stress: it is the vcodiv bench's row, and saving every device's nets slows each run.
    def devices(self, top, files):
        return []

    def note_stress(self, found, waves, run):
        pass

    def drive(self):
        """(band, end) of the VCO's smallest settled swing over the kept bands' span ends."""
        kept, _ = self.search()
        log(f"corner {self.corner}: bands kept {', '.join(str(b) for b in sorted(kept))}")
        spans = {band: self.span(band)[0] for band in sorted(kept)}
        self.lap("vco")
        return vcodiv.smallest_drive(spans) + (len(kept),)

    def free_centres(self, end):
        """{code: twice the core's free-running output frequency}, all codes in one deck."""
        saves = ["v(div_clk)"]
        deck = self.divider_deck(CODES[0], end["hertz"], 0.0, end["middle"], saves)
        old = f"tran 1p {vcodiv.DIVIDER_STOP} 0 {vcodiv.DIVIDER_STEP}\nwrdata wave.txt {' '.join(saves)}\n"
        if deck.count(old) != 1:
            raise ValueError("the divider deck's run lines are not where this bench expects them")

        # Run each code in turn, the drive held at its common mode alone
        blocks = []
        for code in CODES:
            blocks.append(f"alter v_div_band1 = {self.vdd * ((code >> 1) & 1)}\n"
                          f"alter v_div_band0 = {self.vdd * (code & 1)}\n"
                          f"tran 1p {FREE_STOP} 0 {vcodiv.DIVIDER_STEP}\n"
                          f"wrdata free_c{code}.txt {' '.join(saves)}\n"
                          "destroy all\nreset\n")
        folder = os.path.join(self.folder, "free")
        os.makedirs(folder, exist_ok=True)
        self.simulate("free", deck.replace(old, "".join(blocks)), folder)
        self.deck_count += 1
        centres = {}
        for code in CODES:
            data = measure.read_wrdata(os.path.join(folder, f"free_c{code}.txt"), saves)
            try:
                hertz = free_frequency(data["time"], data["v(div_clk)"], self.vdd)
            except ValueError as failure:
                raise ValueError(f"div_band {code}: {failure}") from failure
            centres[code] = 2 * hertz
            log(f"div_band {code}: runs free at {hertz / 1e9:.4f} GHz, centre {2 * hertz / 1e9:.4f} GHz")
        self.lap("free")
        return centres

    def run(self):
        self.parts = {}
        self.last_lap = self.cpu()
        band, end, kept = self.drive()
        swing, middle = end["swing"], end["middle"]
        log(f"drive: band {band} at vctrl {end['vctrl']:.3f} V, {end['hertz'] / 1e9:.4f} GHz, "
            f"{swing:.3f} V peak about {middle:.3f} V")
        centres = self.free_centres(end)

        # Find both edges of every code, each guessed from the codes found before it
        default = vcodiv.row_bound(RANGE_ROW, LIMITS) / 2
        found = {"low": {}, "high": {}}
        edges = {}
        for code in CODES:
            pair = []
            for side in ("low", "high"):
                def is_locked(offset, code=code, side=side):
                    hertz = edge_frequency(side, centres[code], offset)
                    self.trials += 1
                    return self.divider_locked(f"lock_c{code}_{side}_{self.trials}", code, hertz, swing, middle)

                first = not found[side]
                guess = offset_guess(found[side], code, default)
                step = FIRST_STEP_PCT if first else LATER_STEP_PCT
                log(f"div_band {code} {side} edge: from {guess:.3f}% by {step}%")
                try:
                    inside, outside, trials = edge_search(is_locked, guess, step)
                except ValueError as failure:
                    raise ValueError(f"div_band {code} {side} edge: {failure}") from failure
                found[side][code] = inside
                pair.append(edge_frequency(side, centres[code], inside))
                log(f"div_band {code} {side} edge: locked {inside:.3f}%, free {outside:.3f}% from the centre, "
                    f"{pair[-1] / 1e9:.4f} GHz, {trials} trials")
                self.lap("edges")
            edges[code] = tuple(pair)
            log(f"div_band {code}: {pair[0] / 1e9:.4f} to {pair[1] / 1e9:.4f} GHz, "
                f"{ilfd_sweep.locking_range(*pair):.2f}%")

        # Pick the narrowest code
        code, pct = narrowest(edges)
        log(f"narrowest range {pct:.2f}% on div_band {code}")
        figures = {"range_min_pct": pct, "range_min_code": code}
        for each in CODES:
            low, high = edges[each]
            figures[f"low_ghz_c{each}"] = low / 1e9
            figures[f"high_ghz_c{each}"] = high / 1e9
            figures[f"range_pct_c{each}"] = ilfd_sweep.locking_range(low, high)
        figures.update({"drive_swing_v": swing, "drive_middle_v": middle, "drive_band": band,
                        "drive_vco_ghz": end["hertz"] / 1e9, "bands_kept": kept, "lock_runs": self.trials,
                        "decks": self.deck_count})
        figures.update({f"cpu_{part}_s": seconds for part, seconds in self.parts.items()})
        self.finish(figures)


if __name__ == "__main__":
    try:
        Bench().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ilfd: {error}", file=sys.stderr)
        sys.exit(1)
