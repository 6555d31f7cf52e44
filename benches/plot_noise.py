#!/usr/bin/env python3
# Phase noise plot

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise  # noqa: E402

LABELS = {
    "vco": "VCO devices",
    "varactor_bias": "varactor bias (bound)",
    "pump": "pump",
    "bias": "bias_cgm",
    "filter": "loop filter",
    "reference": "reference, -150 dBc/Hz",
    "reference_path": "reference path edges",
    "dividers": "divider edges",
}


def read_spectra(path):
    """Frequency, total and each source's L(f) from the bench's phase_noise.txt."""
    if not os.path.isfile(path):
        raise ValueError(f"no phase noise table at {path}")
    with open(path, encoding="ascii") as handle:
        header = handle.readline().split()
    wanted = ["frequency", "total"] + list(noise.SOURCES)
    if header != wanted:
        raise ValueError(f"{path}: columns {header}, want {wanted}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(wanted) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: table is short or not finite")
    return {name: table[:, k] for k, name in enumerate(wanted)}


def main():
    if len(sys.argv) != 4:
        print("usage: plot_noise.py RUN_FOLDER LABEL OUTPUT.png", file=sys.stderr)
        return 2
    folder, label, output = sys.argv[1:]
    path = os.path.join(folder, "phase_noise.txt")
    print(f"plot_noise: reading {path}")
    spectra = read_spectra(path)
    frequency = spectra["frequency"]
    jitter = noise.rms_jitter(frequency, spectra["total"])

    # Draw each source and the total
    figure, axes = plt.subplots(figsize=(6, 4))
    for name in noise.SOURCES:
        axes.semilogx(frequency, 10 * np.log10(np.maximum(spectra[name], 1e-30)), linewidth=1, label=LABELS[name])
    axes.semilogx(frequency, 10 * np.log10(spectra["total"]), color="black", linewidth=2,
                  label=f"total, {jitter * 1e12:.2f} ps rms")
    axes.set_xlim(frequency[0], frequency[-1])
    top = math.ceil(10 * math.log10(float(np.max(spectra["total"]))) / 10) * 10 + 10
    axes.set_ylim(top - 80, top)
    axes.set_xlabel("offset from 8 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    axes.set_title(f"Closed-loop phase noise by source, 10 kHz to 100 MHz\n"
                   f"estimate from .noise and the impulse sensitivity function\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_noise: wrote {output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
