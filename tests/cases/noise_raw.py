#!/usr/bin/env python3
# Noise raw test cases
"""Writes noise_raw*.txt here: small ngspice ASCII raw files of a noise plot for benches/tests/test_noise.py."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
NAMES = ["frequency", "inoise_spectrum", "onoise_n.xbias.xr1.nr1", "onoise_n.xbias.xr1.nr1_body thermal noise",
         "onoise_n.xcp.xm3.nsg13_lv_nmos", "onoise_n.xcp.xm3.nsg13_lv_nmos_flicker",
         "onoise_n.xcp.xm3.nsg13_lv_nmos_flicker", "onoise_spectrum"]


def rows():
    """Two points: a bias resistor of 3 and 1 pV/rtHz, a pump device of 4 and 2, and their total."""
    found = []
    for hertz, bias, pump in ((1e3, 3e-12, 4e-12), (1e4, 1e-12, 2e-12)):
        found.append([hertz, 1.0, bias, bias, pump, pump * 0.5, pump * 0.5, math.hypot(bias, pump)])
    return found


def text(table, points=None, broken=None):
    lines = ["Title: * noise test case, written by tests/cases/noise_raw.py", "Date: Tue Dec 22 00:00:00  2026",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(NAMES)}",
             f"No. Points: {points or len(table)}", "Variables:"]
    kinds = ["frequency grid=3"] + ["voltage-density"] * (len(NAMES) - 1)
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(NAMES, kinds))]
    lines.append("Values:")
    for k, row in enumerate(table):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    written = "\n".join(lines) + "\n"
    if broken:
        written = written.replace(*broken, 1)
    return written


def main():
    cases = {
        "noise_raw.txt": text(rows()),
        # A value with a letter in it
        "noise_raw_garbled.txt": text(rows(), broken=("\t4.000000000000000e-12", "\t4.0000x0000000000e-12")),
        # Three points announced, two written
        "noise_raw_short.txt": text(rows(), points=3),
        # The total at half the devices' root sum of squares
        "noise_raw_unbalanced.txt": text([row[:-1] + [row[-1] * 0.5] for row in rows()]),
    }
    for name, written in cases.items():
        with open(os.path.join(HERE, name), "w") as handle:
            handle.write(written)
        print(f"noise_raw: wrote {name}")


if __name__ == "__main__":
    main()
