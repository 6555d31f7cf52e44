#!/usr/bin/env python3
# Lock transient plot

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure  # noqa: E402

NAMES = ["v(xana.ref_int)", "v(xana.fb_int)", "v(vctrl)"]
RUNS = [("settle", "tab:blue", 0.6), ("hold", "tab:red", 1.0)]


def legend(path):
    """Name a run by its clock path: a transistor run saves the output clock."""
    with open(path, encoding="ascii", errors="replace") as handle:
        header = handle.readline().split()
    return "whole transistor loop" if "v(clkp)" in header else "behavioural clock path"


def read_run(path, vdd):
    """Time, vctrl and the fb - ref offsets at the PFD of one loop run."""
    data = measure.read_wrdata(path, NAMES)
    time = data["time"]
    reference = measure.crossings(time, data[NAMES[0]], vdd / 2, "rise")
    feedback = measure.crossings(time, data[NAMES[1]], vdd / 2, "rise")
    starts, offsets = measure.edge_offsets(reference, feedback)
    return time, data["v(vctrl)"], starts, offsets


def main():
    if len(sys.argv) != 4:
        print("usage: plot_loop.py RUN_FOLDER LABEL OUTPUT.png", file=sys.stderr)
        return 2
    folder, label, output = sys.argv[1:]
    vdd = float(os.environ.get("PLOT_VDD", "1.2"))

    # Draw offset and control voltage of both runs
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, colour, width in RUNS:
        path = os.path.join(folder, name, "wave.txt")
        # Draw the ten-cycle transistor run only where the two-run form made one
        if name == "hold" and not os.path.exists(path):
            print(f"plot_loop: no {name} run in {folder}")
            continue
        print(f"plot_loop: reading {path}")
        label_run = legend(path)
        time, vctrl, starts, offsets = read_run(path, vdd)
        top.plot(starts * 1e9, offsets * 1e12, ".-", color=colour, markersize=2, linewidth=width, label=label_run)
        bottom.plot(time * 1e9, vctrl, color=colour, linewidth=0.6 * width, label=label_run)
    top.set_ylabel("fb - ref at PFD (ps)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Loop bench, 0.5 rad reference phase error ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_loop: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
