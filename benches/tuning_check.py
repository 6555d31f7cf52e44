#!/usr/bin/env python3
# Tuning check at one point

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import loop  # noqa: E402
from model import pll  # noqa: E402

# One band held at one vctrl, read in the fit's windows from 5 ns on
STOP = 40e-9
FIRST = 5e-9


def argument(name):
    values = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith(f"--{name}=")]
    if len(values) != 1:
        raise ValueError(f"give --{name}= once")
    return values[0]


def step_list(text):
    """Time steps in seconds from a comma-separated list, largest first; each must be positive."""
    steps = [float(part) for part in text.split(",")]
    if not steps or any(not 0 < step < 1e-10 for step in steps):
        raise ValueError(f"steps {text!r} must each lie between 0 and 100 ps")
    return sorted(steps, reverse=True)


def step_readings(steps, last_hz):
    """(step, read, tank) for each held run: the last window as read and taken to the tank's own."""
    if len(steps) != len(last_hz):
        raise ValueError(f"{len(steps)} steps but {len(last_hz)} readings")
    return [(step, read, pll.tank_hz(read, step)) for step, read in zip(steps, last_hz)]


def check_windows(stop=STOP, first=FIRST, width=fit.SETTLE_WINDOW):
    """(start, stop) windows from first to the run's last window, which ends SETTLE_TAIL early."""
    count = int((stop - fit.SETTLE_TAIL - first) / width + 1e-9)
    return [(first + k * width, first + (k + 1) * width) for k in range(count)]


def settled_reading(values):
    """(the fit's extrapolation from the first four windows, lowest window, last window)."""
    values = [float(v) for v in values]
    if len(values) < fit.START_WINDOWS + 1:
        raise ValueError(f"{len(values)} windows, need {fit.START_WINDOWS + 1}")
    return fit.settled_value(*values[:fit.START_WINDOWS]), min(values), values[-1]


class Check(loop.Bench):
    NAME = "tuning_check"
    HOLD_DIVIDER = True

    def run(self):
        band = int(argument("band"))
        vctrl = float(argument("vctrl"))
        windows = check_windows()

        # Tune the band as the fit does and read the model's curve at vctrl
        tables, _ = fit.measure_tuning(self, [band])
        volts, hertz = tables[band]
        model = pll.Tuning(volts, hertz, band).frequency(vctrl)
        fit.log(f"model's tuning at {vctrl:.4f} V: {model / 1e9:.6f} GHz")

        # Hold the band at one vctrl, as the tuning run holds its first point
        fit.log(f"band {band} held at {vctrl:.4f} V for {STOP * 1e9:.0f} ns")
        _, _, _, edges = fit.tank_run(self, "check", band, [(0.0, vctrl)], STOP)
        values = fit.window_frequencies(edges, windows)
        for (start, end), value in zip(windows, values):
            fit.log(f"{start * 1e9:5.1f} to {end * 1e9:5.1f} ns: {value / 1e9:.6f} GHz")
        final, lowest, last = settled_reading(values)
        figures = {"band": band, "vctrl_v": vctrl, "model_ghz": model / 1e9, "settled_ghz": final / 1e9,
                   "lowest_ghz": lowest / 1e9, "last_ghz": last / 1e9,
                   "model_error_ppm": (model - last) / last * 1e6}

        # Hold it again at each finer step, when asked
        # The tuning runs read the tank slow by their step; taken back with pll.tank_hz, each run
        # should give the same tank.
        if any(a.startswith("--steps=") for a in sys.argv[1:]):
            steps = step_list(argument("steps"))
            readings = []
            for step in steps:
                fit.log(f"band {band} held at {vctrl:.4f} V, {step * 1e12:.3f} ps step")
                _, _, _, edges = fit.tank_run(self, f"step{round(step * 1e15)}", band, [(0.0, vctrl)], STOP, step)
                readings.append(fit.window_frequencies(edges, windows)[-1])
            for step, read, tank in step_readings(steps, readings):
                name = f"{round(step * 1e15)}fs"
                figures[f"read_ghz_{name}"] = read / 1e9
                figures[f"tank_ghz_{name}"] = tank / 1e9
        figures["cpu_s"] = fit.cpu_seconds()
        for key, value in figures.items():
            print(f"{key} = {value:.7g}")


if __name__ == "__main__":
    try:
        Check().run()
    except (RuntimeError, ValueError, KeyError, OSError, IndexError) as error:
        print(f"tuning_check: {error}", file=sys.stderr)
        sys.exit(1)
