#!/usr/bin/env python3
# Closed-loop transistor bench

import math
import os
import subprocess
import sys
import time as clock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

REFERENCE_HZ = 250e6
RATIO = 32
TARGET_HZ = REFERENCE_HZ * RATIO
PERIOD = 1 / REFERENCE_HZ
PHASE_ERROR_RAD = 0.5
MAX_STEP = 4e-12
OPTIONS = ".option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15"
EDGE = 50e-12
SETTLE_CYCLES = 20
WINDOW_COUNT_CYCLES = 128

# Reference edges and the release of the dividers
FIRST_EDGE = 1e-9
RELEASE_COMMAND = 6e-9
PHASE_STEP_AT = 10e-9


def band_count(frequency_hz, reference_hz=REFERENCE_HZ):
    """fb_half edges counted over 128 clk_ctrl cycles, both edges."""
    window = WINDOW_COUNT_CYCLES * 2 / reference_hz
    return math.floor(frequency_hz / RATIO * window)


def search_band(frequencies, reference_hz=REFERENCE_HZ, ascending=True):
    """Binary search from the MSB, then the nearer of the bracketing pair."""
    bands = len(frequencies)
    bits = bands.bit_length() - 1
    if bands != 1 << bits or bands < 2:
        raise ValueError("band count must be a power of two")
    target = WINDOW_COUNT_CYCLES * 2

    def slow(code):
        return band_count(frequencies[code], reference_hz) < target

    # Keep a bit while the VCO stays slow (fast for a falling bank)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if slow(trial) == ascending:
            code = trial

    # Count the bracketing pair again
    pair = [code, min(code + 1, bands - 1)]
    errors = [abs(band_count(frequencies[k], reference_hz) - target) for k in pair]
    return pair[0] if errors[0] <= errors[1] else pair[1]


def solve_vctrl(points, target_hz=TARGET_HZ):
    """Control voltage for the target from (vctrl, frequency) points by a quadratic fit."""
    if len(points) < 3:
        raise ValueError("need three tuning points")
    points = sorted(points)
    volts = [p[0] for p in points]
    hertz = [p[1] for p in points]
    for value in volts + hertz:
        if not math.isfinite(value):
            raise ValueError("tuning point is not finite")

    # Fit f = a v^2 + b v + c through the three nearest points
    nearest = sorted(points, key=lambda p: abs(p[1] - target_hz))[:3]
    (v0, f0), (v1, f1), (v2, f2) = sorted(nearest)
    d01 = (f1 - f0) / (v1 - v0)
    d12 = (f2 - f1) / (v2 - v1)
    a = (d12 - d01) / (v2 - v0)
    b = d01 - a * (v0 + v1)
    c = f0 - a * v0 * v0 - b * v0

    # Take the root inside the fitted span
    if abs(a) * (v2 - v0) < 1e-6 * abs(b):
        roots = [(target_hz - c) / b]
    else:
        disc = b * b - 4 * a * (c - target_hz)
        if disc < 0:
            raise ValueError("target frequency is outside the tuning points")
        roots = [(-b + s * math.sqrt(disc)) / (2 * a) for s in (1, -1)]
    span = (volts[0] - 0.2, volts[-1] + 0.2)
    inside = [v for v in roots if span[0] <= v <= span[1]]
    if not inside:
        raise ValueError("target frequency is outside the tuning points")
    return min(inside, key=lambda v: abs(v - v1))


def reference_pwl(vdd, stop, shift, shift_at=PHASE_STEP_AT, first=FIRST_EDGE, period=PERIOD, edge=EDGE):
    """PWL points of a square reference whose edges after shift_at move by shift."""
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = first + k * period
        fall = rise + period / 2
        if rise > stop:
            break
        for start, low, high in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            moved = start + (shift if start >= shift_at else 0.0)
            if moved + edge > stop:
                break
            points.append((moved, low))
            points.append((moved + edge, high))
        k += 1
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("reference shift reorders its edges")
    return points


def first_offset(reference_edges, feedback_edges, after):
    """Offset of the first feedback edge after the PFD release from its reference edge."""
    refs = [t for t in reference_edges if t > after]
    fbs = [t for t in feedback_edges if t > after - PERIOD / 2]
    if not refs or not fbs:
        raise ValueError("no reference or feedback edge after the release")
    reference = refs[0]
    feedback = min(fbs, key=lambda t: abs(t - reference))
    if abs(feedback - reference) > PERIOD / 2:
        raise ValueError("feedback edge is more than half a period from the reference")
    return feedback - reference


class LazyBank:
    """Band frequencies measured only when the search asks for them."""

    def __init__(self, measure_band, count):
        self.measure_band = measure_band
        self.count = count

    def __len__(self):
        return self.count

    def __getitem__(self, code):
        if code < 0:
            code += self.count
        if not 0 <= code < self.count:
            raise IndexError(code)
        return self.measure_band(code)


class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vmid = self.vdd / 2
        self.preset = "vmid" if "--preset=vmid" in sys.argv[1:] else "target"
        steps = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--band-step=")]
        self.band_step = int(steps[0]) if steps else 0
        self.run_ns = float(os.environ.get("LOOP_RUN_NS", "570"))

    def includes(self):
        # Take kit cells that no leaf uses from the kit's own library
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {kit}"]
        for name in ("div16", "curlew_analog"):
            lines.append(f".include {ROOT}/spice/{name}.spice")
        return "\n".join(lines)

    def simulate(self, name, text):
        deck = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(deck, "w") as handle:
            handle.write(text)
        print(f"loop: running {name}", file=sys.stderr, flush=True)
        started = clock.time()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0 or "simulation(s) aborted" in output or "\nError" in output:
            raise RuntimeError(f"ngspice failed on {name}, see {log}")
        print(f"loop: {name} took {clock.time() - started:.0f} s", file=sys.stderr, flush=True)
        return output

    def codes(self, band, divider_band):
        bits = [(band >> k) & 1 for k in (3, 2, 1, 0)] + [(divider_band >> k) & 1 for k in (1, 0)]
        names = ["band3", "band2", "band1", "band0", "div_band1", "div_band0"]
        return {n: b for n, b in zip(names, bits)}

    def level_sources(self, levels):
        """Logic inputs as CMOS drivers: a source behind 1 kOhm."""
        lines = []
        for name, level in levels.items():
            lines.append(f"v_{name} {name}_drive 0 {self.vdd * level}")
            lines.append(f"r_{name} {name}_drive {name} 1k")
        return "\n".join(lines)

    def oscillator_deck(self, name, settings):
        """VCO with its real loads: one run per (band, vctrl) setting."""
        runs = []
        for index, (band, vctrl) in enumerate(settings):
            codes = self.codes(band, DIVIDER_BAND[band])
            alters = [f"alter v_{n} = {self.vdd * b}" for n, b in codes.items()]
            alters.append(f"alter v_vctrl = {vctrl}")
            runs.append("\n".join(alters) + f"""
tran 1p 8.5n 0 {MAX_STEP}
let tank = v(vco_p) - v(vco_n)
meas tran t_start when tank=0 rise=16
meas tran t_stop when tank=0 rise=56
let f_{index} = 40 / (t_stop - t_start)
echo "point {index} = $&f_{index}"
destroy all
reset""")
        levels = {n: 0 for n in ["band3", "band2", "band1", "band0", "div_band1", "div_band0"]}
        return f"""* Curlew VCO probe
{self.includes()}
{OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources(levels)}
{self.level_sources({"en": 1})}
v_vctrl vctrl_drive 0 {self.vmid}
r_vctrl vctrl_drive vctrl 100
* Hold vctrl as the filter's C2 does; without it the operating point fails at fast
c_vctrl vctrl 0 0.5p
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xvco vdd 0 en vctrl band3 band2 band1 band0 vco_p vco_n ivr_vco vco_core
xcoil_vco vco_p vco_n vdd coil_vco
xout vdd 0 en vco_p vco_n clkp clkn ivr_out cml_buf
cclkp clkp 0 150f
cclkn clkn 0 150f
xilfd vdd 0 en vco_p vco_n ilfd_p ilfd_n ilfd_ct div_band1 div_band0 ivr_div ilfd_core
xcoil_ilfd ilfd_p ilfd_n ilfd_ct coil_ilfd
xilfd_buf vdd 0 en ilfd_p ilfd_n div_clk ilfd_buf
xdiv16 vdd 0 div_clk 0 fb div16
.ic v(vco_p)={self.vdd + 0.02} v(vco_n)={self.vdd - 0.02}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""

    def frequencies(self, name, settings):
        output = self.simulate(name, self.oscillator_deck(name, settings))
        found = {}
        for line in output.splitlines():
            if line.startswith("point ") and "=" in line:
                key, value = line[6:].split("=")
                found[int(key)] = float(value)
        missing = [k for k in range(len(settings)) if k not in found or not math.isfinite(found[k])]
        if missing:
            raise RuntimeError(f"{name}: no frequency for points {missing}")
        return [found[k] for k in range(len(settings))]

    def loop_deck(self, name, band, vctrl, shift, stop):
        codes = self.codes(band, DIVIDER_BAND[band])
        levels = dict(codes)
        levels.update({"en": 1, "en_vco": 1, "en_div": 1, "en_cp": 1, "en_out": 1, "hold": 0,
                       "trim2": 1, "trim1": 0, "trim0": 0})
        pwl = reference_pwl(self.vdd, stop, shift)
        wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in pwl)
        return f"""* Curlew closed loop
{self.includes()}
{OPTIONS}
vdd vdd 0 {self.vdd}
{self.level_sources(levels)}
v_div_rst div_rst_drive 0 pwl(0 {self.vdd} {RELEASE_COMMAND} {self.vdd} {RELEASE_COMMAND + EDGE} 0)
r_div_rst div_rst_drive div_rst 1k
v_ref ref_drive 0 pwl({wave})
r_ref ref_drive ref 50
xana vdd 0 en ref band3 band2 band1 band0 div_band1 div_band0 trim2 trim1 trim0
+ en_vco en_div en_cp en_out div_rst hold clkp clkn fb clk_ctrl fb_half phase_ok vctrl_hi vctrl_lo vctrl
+ curlew_analog
cclkp clkp 0 150f
cclkn clkn 0 150f
cfb fb 0 5f
.ic v(vctrl)={vctrl} v(xana.xfilter.zero)={vctrl} v(xana.vco_p)={self.vdd + 0.02} v(xana.vco_n)={self.vdd - 0.02}
.control
set num_threads=1
save v(xana.ref_int) v(xana.fb_int) v(clkp) v(clkn) i(vdd) v(vctrl)
tran 1p {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(xana.ref_int) v(xana.fb_int) v(clkp) v(clkn) i(vdd) v(vctrl)
.endc
.end
"""

    def waves(self, name):
        names = ["v(xana.ref_int)", "v(xana.fb_int)", "v(clkp)", "v(clkn)", "i(vdd)", "v(vctrl)"]
        return measure.read_wrdata(os.path.join(self.folder, name + ".txt"), names)

    def edges(self, data):
        t = data["time"]
        reference = measure.crossings(t, data["v(xana.ref_int)"], self.vmid, "rise")
        feedback = measure.crossings(t, data["v(xana.fb_int)"], self.vmid, "rise")
        return reference, feedback

    def run(self):
        started = clock.time()

        # Find the band at vmid as the logic will
        at_vmid = {}

        def probe(code):
            if code not in at_vmid:
                at_vmid[code] = self.frequencies(f"band{code}", [(code, self.vmid)])[0]
            return at_vmid[code]

        band = search_band(LazyBank(probe, 16))
        if self.band_step:
            band = min(max(band + self.band_step, 0), 15)
            probe(band)
        print(f"loop: band {band} ({at_vmid[band] / 1e9:.4f} GHz at vmid)", file=sys.stderr)

        # Find vctrl for the target on that band
        if self.preset == "vmid":
            vctrl = self.vmid
        else:
            trial = [self.vmid - 0.12, self.vmid + 0.12]
            tuned = self.frequencies("tuning", [(band, v) for v in trial])
            points = [(self.vmid, at_vmid[band])] + list(zip(trial, tuned))
            vctrl = solve_vctrl(points)
            check = self.frequencies("check", [(band, vctrl)])[0]
            points.append((vctrl, check))
            vctrl = solve_vctrl(points)
        print(f"loop: preset vctrl {vctrl:.4f} V", file=sys.stderr)

        # Measure the natural feedback phase up to the PFD release
        self.simulate("phase", self.loop_deck("phase", band, vctrl, 0.0, 20e-9))
        reference, feedback = self.edges(self.waves("phase"))
        natural = first_offset(reference, feedback, PHASE_STEP_AT + PERIOD / 2)
        wanted = PHASE_ERROR_RAD / (2 * math.pi) * PERIOD
        shift = natural - wanted
        print(f"loop: natural offset {natural * 1e12:.0f} ps, reference shift {shift * 1e12:.0f} ps",
              file=sys.stderr)

        # Run the loop from the presets with the phase error
        stop = self.run_ns * 1e-9
        self.simulate("loop", self.loop_deck("loop", band, vctrl, shift, stop))
        data = self.waves("loop")
        reference, feedback = self.edges(data)
        starts, offsets = measure.edge_offsets(reference, feedback)
        first = first_offset(reference, feedback, PHASE_STEP_AT + PERIOD / 2)

        # Judge the last 20 reference cycles
        if len(offsets) < SETTLE_CYCLES + 1 or len(reference) < SETTLE_CYCLES + 1:
            raise ValueError(f"only {len(offsets)} compared cycles, too few to judge")
        window_start = reference[-SETTLE_CYCLES - 1]
        window_stop = reference[-1]
        t = data["time"]
        vco = measure.frequency(t, data["v(clkp)"] - data["v(clkn)"], 0.0,
                                int((window_stop - window_start) * TARGET_HZ) - 2)
        power = measure.average_power(t, -data["i(vdd)"], self.vdd, window_start, window_stop)
        swing = measure.differential_swing(t, data["v(clkp)"], data["v(clkn)"], window_start, window_stop)
        figures = {
            "wander_ps": measure.wander(offsets, SETTLE_CYCLES) * 1e12,
            "freq_error_ppm": abs(measure.ppm_error(vco, TARGET_HZ)),
            "freq_offset_ppm": measure.ppm_error(vco, TARGET_HZ),
            "power_mw": power * 1e3,
            "swing_vppd": swing,
            "band": band,
            "divider_band": DIVIDER_BAND[band],
            "vctrl_preset_v": vctrl,
            "vctrl_final_v": float(data["v(vctrl)"][-1]),
            "initial_error_ps": first * 1e12,
            "static_offset_ps": float(offsets[-SETTLE_CYCLES:].mean()) * 1e12,
            "cpu_s": clock.time() - started,
        }
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        Bench().run()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
