#!/usr/bin/env python3
"""VCO tuning-curve plot."""
import os
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_post  # noqa: E402

USAGE = """usage: python3 benches/plot_vco.py OUT.png LABEL CORNER=TABLE [CORNER=TABLE ...]

Each TABLE is the vco_table.txt that a vco bench run leaves in its run folder, as
`signoff sim benches/vco.toml vco --corner CORNER` leaves it in
build/signoff/vco.sim.vco/spec/vco/CORNER/vco_table.txt. LABEL names the commit or
working tree that the runs came from; the footnote names it with the tables and their times."""


def main(argv):
    if len(argv) < 4:
        raise SystemExit(USAGE)
    out, label = argv[1], argv[2]
    runs = [arg.split("=", 1) for arg in argv[3:]]
    figure, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.4), sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], runs):
        print(f"reading {corner}: {path}")
        try:
            rows, _ = vco_post.read_table(path)
            low, high = vco_post.band_edges(rows)
        except vco_post.BenchError as error:
            raise SystemExit(f"error: {error}")
        # draw each band between its two measured points
        for band in range(vco_post.BANDS):
            axis.plot([vco_post.LOW_VCTRL, vco_post.HIGH_VCTRL], [low[band], high[band]], marker="o", markersize=2,
                      linewidth=0.8, color=plt.cm.viridis(band / 15))
        # mark the output range
        for limit in vco_post.OUTPUT_RANGE_GHZ:
            axis.axhline(limit, color="black", linestyle="--", linewidth=0.6)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("GHz, band 0 (dark) to 15 (light)", fontsize=8)
    stamp = lambda path: time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(path)))
    sources = "; ".join(f"{corner} {stamp(path)}" for corner, path in runs)
    figure.suptitle("VCO bands from the vco bench (schematics, ILFD core extracted, whole clock path, bias_cgm)", fontsize=8)
    figure.text(0.01, 0.01, f"benches/plot_vco.py, {label}, runs of {sources}", fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
