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

NAMES = ["v(xana.ref_int)", "v(xana.fb_int)", "v(clkp)", "v(clkn)", "i(vdd)", "v(vctrl)"]


def main():
    if len(sys.argv) != 4:
        print("usage: plot_loop.py RUN_FOLDER LABEL OUTPUT.png", file=sys.stderr)
        return 2
    folder, label, output = sys.argv[1:]

    # Read the loop run
    print(f"plot_loop: reading {folder}/loop.txt")
    data = measure.read_wrdata(os.path.join(folder, "loop.txt"), NAMES)
    time = data["time"]
    vdd = float(os.environ.get("PLOT_VDD", "1.2"))
    reference = measure.crossings(time, data[NAMES[0]], vdd / 2, "rise")
    feedback = measure.crossings(time, data[NAMES[1]], vdd / 2, "rise")
    starts, offsets = measure.edge_offsets(reference, feedback)

    # Draw offset and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(starts * 1e9, offsets * 1e12, ".-", markersize=2)
    top.set_ylabel("fb - ref at PFD (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e9, data["v(vctrl)"], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Transistor loop, 0.5 rad reference phase error ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_loop: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
