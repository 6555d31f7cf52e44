#!/usr/bin/env python3
# Block diagram of the PLL

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

# Blocks: name, centre x, centre y, width, colour (analog leaves, kit cells, logic)
ANALOG = "#dbe9f6"
KIT = "#eeeeee"
LOGIC = "#f6e3c8"
BLOCKS = {
    "ref_buf": ("reference\nbuffer", 1.2, 5.0, 1.3, KIT),
    "release": ("release flop,\ndelay (14 buffers)", 3.3, 5.0, 1.9, KIT),
    "pfd": ("pfd", 5.3, 5.0, 1.0, ANALOG),
    "cp": ("cp\n(icp_trim)", 6.8, 5.0, 1.2, ANALOG),
    "filter": ("loop_filter\n(hold)", 8.5, 5.0, 1.4, ANALOG),
    "vco": ("vco_core\n7.68-8.0 GHz", 10.5, 5.0, 1.7, ANALOG),
    "out": ("cml_buf", 12.6, 5.0, 1.2, ANALOG),
    "ilfd": ("ilfd_core /2\n(extracted)", 10.5, 3.2, 1.7, ANALOG),
    "ilfd_buf": ("ilfd_buf", 8.5, 3.2, 1.3, ANALOG),
    "div16": ("div16", 6.8, 3.2, 1.1, ANALOG),
    "fb_buf": ("feedback\nbuffers", 5.3, 3.2, 1.2, KIT),
    "lock_det": ("lock_det", 5.3, 6.7, 1.2, ANALOG),
    "mon": ("vctrl_mon", 8.5, 6.7, 1.3, ANALOG),
    "ctrl_half": ("tspc_div2\n(clk_ctrl)", 1.2, 3.2, 1.3, ANALOG),
    "fb_half": ("tspc_div2\n(fb_half)", 3.3, 3.2, 1.3, ANALOG),
    "ctrl": ("curlew_ctrl (logic)", 3.3, 1.4, 4.5, LOGIC),
    "bias": ("bias_cgm", 10.5, 1.4, 1.5, ANALOG),
}
HEIGHT = 0.9

# Signal paths: from, to, label
ARROWS = [
    ("ref_buf", "release", ""),
    ("release", "pfd", "ref_int"),
    ("pfd", "cp", "up, dn"),
    ("cp", "filter", ""),
    ("filter", "vco", "vctrl"),
    ("vco", "out", ""),
    ("vco", "ilfd", "inj"),
    ("ilfd", "ilfd_buf", ""),
    ("ilfd_buf", "div16", "div_clk"),
    ("div16", "fb_buf", ""),
    ("fb_buf", "pfd", "fb_int"),
    ("fb_buf", "fb_half", ""),
    ("pfd", "lock_det", ""),
    ("filter", "mon", ""),
    ("ref_buf", "ctrl_half", ""),
    ("ctrl_half", "ctrl", "clk_ctrl"),
    ("fb_half", "ctrl", "fb_half"),
]


def edge_point(block, towards):
    """Point on a block's edge on the line to another block's centre."""
    _, x, y, width, _ = BLOCKS[block]
    _, tx, ty, _, _ = BLOCKS[towards]
    dx, dy = tx - x, ty - y
    scale = min(width / 2 / abs(dx) if dx else float("inf"), HEIGHT / 2 / abs(dy) if dy else float("inf"))
    return x + dx * scale, y + dy * scale


def main():
    if len(sys.argv) != 2:
        print("usage: plot_block_diagram.py OUTPUT.png", file=sys.stderr)
        return 2
    output = sys.argv[1]
    figure, axes = plt.subplots(figsize=(10, 5.2))

    # Draw the blocks
    for name, (label, x, y, width, colour) in BLOCKS.items():
        axes.add_patch(FancyBboxPatch((x - width / 2, y - HEIGHT / 2), width, HEIGHT,
                                      boxstyle="round,pad=0.02", facecolor=colour, edgecolor="black", linewidth=0.8))
        axes.text(x, y, label, ha="center", va="center", fontsize=7.5)

    # Draw the signal paths
    for start, end, label in ARROWS:
        a, b = edge_point(start, end), edge_point(end, start)
        axes.annotate("", xy=b, xytext=a, arrowprops={"arrowstyle": "->", "linewidth": 0.8})
        if label and abs(b[0] - a[0]) < 0.05:
            axes.text(a[0] + 0.08, (a[1] + b[1]) / 2, label, ha="left", va="center", fontsize=6.5, color="#333333")
        elif label:
            axes.text((a[0] + b[0]) / 2, (a[1] + b[1]) / 2 + 0.1, label, ha="center", va="bottom", fontsize=6.5,
                      color="#333333")

    # Draw the pins and the logic's outputs
    axes.annotate("", xy=(BLOCKS["ref_buf"][1] - BLOCKS["ref_buf"][3] / 2, 5.0), xytext=(-0.2, 5.0),
                  arrowprops={"arrowstyle": "->", "linewidth": 0.8})
    axes.text(-0.25, 5.0, "ref", ha="right", va="center", fontsize=8, weight="bold")
    for dy, name in ((0.2, "clkp"), (-0.2, "clkn")):
        axes.annotate("", xy=(13.9, 5.0 + dy), xytext=(13.2, 5.0 + dy), arrowprops={"arrowstyle": "->", "linewidth": 0.8})
        axes.text(13.95, 5.0 + dy, name, ha="left", va="center", fontsize=8, weight="bold")
    axes.text(3.3, 0.75, "band[3:0], div_band[1:0], icp_trim[2:0], enables, div_rst, hold to the analog blocks",
              ha="center", va="top", fontsize=6.5, color="#333333")
    axes.text(10.5, 0.75, "V/R and constant-gm bias to every block", ha="center", va="top", fontsize=6.5,
              color="#333333")
    axes.text(3.3, 6.7, "lock_det and vctrl_mon flags\nto curlew_ctrl", ha="center", va="center", fontsize=6.5,
              color="#333333")

    axes.set_xlim(-1.0, 14.8)
    axes.set_ylim(0.4, 7.4)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title("Curlew-synth: integer-N charge-pump PLL, N = 32 (blue: analog leaves, grey: kit cells, "
                   "orange: logic)", fontsize=8.5)
    figure.text(0.01, 0.01, "drawn by benches/plot_block_diagram.py", fontsize=5.5, color="#555555")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot_block_diagram: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
