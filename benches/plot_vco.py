#!/usr/bin/env python3
"""VCO tuning-curve plot."""
import os
import re
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

VCTRL = {"lo": 0.3, "mid": 0.6, "hi": 0.9}
USAGE = """usage: python3 benches/plot_vco.py OUT.png CORNER=LOG [CORNER=LOG ...]

Each LOG is a vco bench run log, as `signoff sim signoff/curlew.toml vco --corner CORNER`
leaves it in build/signoff/curlew.sim.vco/spec/vco/CORNER/run.log. The plot's footnote
names the logs and their times, so the figure says which runs made it."""
LINE = re.compile(r"^f_b(\d+)_(lo|mid|hi)_ghz = ([0-9.eE+-]+)\s*$")


def read_bands(path):
    """Return {band: {point: GHz}} from a vco bench log; fail on a short or garbled log."""
    bands = {}
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if match:
                band, point, value = int(match.group(1)), match.group(2), float(match.group(3))
                bands.setdefault(band, {})[point] = value
    if sorted(bands) != list(range(16)) or any(len(points) != 3 for points in bands.values()):
        raise SystemExit(f"error: {path} lacks the 48 band figures (did the run oscillate?)")
    return bands


def main(argv):
    if len(argv) < 3:
        raise SystemExit(USAGE)
    out = argv[1]
    runs = [arg.split("=", 1) for arg in argv[2:]]
    figure, axes = plt.subplots(1, len(runs), figsize=(5 * len(runs), 5), sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], runs):
        print(f"reading {corner}: {path}")
        bands = read_bands(path)
        # draw each band
        for band in range(16):
            points = ["lo", "mid", "hi"]
            axis.plot([VCTRL[p] for p in points], [bands[band][p] for p in points], marker="o", markersize=3,
                      color=plt.cm.viridis(band / 15))
        # mark the output range
        for limit in (7.68, 8.0):
            axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}")
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz), band 0 (dark) to 15 (light)")
    stamp = lambda path: time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(path)))
    sources = "; ".join(f"{corner}: {path} ({stamp(path)})" for corner, path in runs)
    figure.suptitle("vco_core with coil_vco and cml_buf, schematic, vco bench", fontsize=10)
    figure.text(0.01, 0.01, f"made by benches/plot_vco.py from the vco bench run logs of {sources}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=120)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
