#!/usr/bin/env python3
"""ILFD locking-range sweep"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

COIL_HENRY = 9.0e-9
IVR_NOMINAL = 50e-6

# Mirror branches of the core, in units of ivr: the diode and the injection bias feed
FEED_SHARE = 1.125
TAIL_RATIO = 20

# The VCO's coil, for its half-tank loss resistance (spice/coil_vco.spice)
VCO_COIL_Q = 10.0
VCO_COIL_HENRY = 0.66e-9
CURRENT_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)
CODES = (0, 1, 2, 3)
SWEEP_CODE = 1
RUN_NS = 30.0
WINDOW_NS = 12.0
STEP_PS = 2.5
SEARCH_SPAN = 0.2
SEARCH_STEPS = 7
TOLERANCE_PPM = 300.0
PHASE_LIMIT = 0.03


# Measurement


def crossings(time_s, volts, level, hysteresis):
    """Rising crossings of level, armed only after the signal falls below level - hysteresis."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.ndim != 1 or time_s.shape != volts.shape or time_s.size < 3:
        raise ValueError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time does not increase")
    found = []
    armed = False
    for index in range(1, volts.size):
        if volts[index - 1] < level - hysteresis:
            armed = True
        if armed and volts[index - 1] < level <= volts[index]:
            fraction = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            found.append(time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1]))
            armed = False
    return np.array(found)


def judge_lock(time_s, volts, input_hz, level, hysteresis,
               tolerance_ppm=TOLERANCE_PPM, phase_limit=PHASE_LIMIT, min_cycles=10):
    """Judge divide-by-2 lock from an output waveform against input_hz / 2."""
    edges = crossings(time_s, volts, level, hysteresis)
    if edges.size < min_cycles + 1:
        raise ValueError("only %d output edges, no oscillation to judge" % edges.size)
    period = 2.0 / input_hz
    periods = np.diff(edges)
    if np.any(periods < 0.6 * period) or np.any(periods > 1.6 * period):
        raise ValueError("output edges are garbled (periods %.3g to %.3g s)" % (periods.min(), periods.max()))
    count = np.arange(edges.size)
    phase = (edges - edges[0]) / period - count
    slope = np.polyfit(count, phase, 1)[0]
    drift_ppm = (1.0 / (1.0 + slope) - 1.0) * 1e6
    frequency = 1.0 / np.mean(periods)
    wander = float(np.max(np.abs(phase - phase[0])))
    locked = abs(drift_ppm) <= tolerance_ppm and wander <= phase_limit
    return {"locked": bool(locked), "frequency": frequency, "drift_ppm": drift_ppm,
            "wander": wander, "cycles": int(edges.size - 1)}


def rise_time(time_s, volts, low, high):
    """Mean 20 to 80% rise time of a swing from low to high."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if not high > low:
        raise ValueError("swing levels out of order")
    span = high - low
    start = crossings(time_s, volts, low + 0.2 * span, 0.1 * span)
    stop = crossings(time_s, volts, low + 0.8 * span, 0.5 * span)
    pairs = []
    for begin in start:
        later = stop[stop > begin]
        if later.size:
            pairs.append(later[0] - begin)
    if not pairs:
        raise ValueError("no complete rising edge")
    return float(np.mean(pairs))


def search_edge(is_locked, inside_hz, outside_hz, steps):
    """Bisect between a locked and an unlocked input frequency a fixed number of times."""
    if steps < 1:
        raise ValueError("at least one step")
    for _ in range(steps):
        middle = 0.5 * (inside_hz + outside_hz)
        if is_locked(middle):
            inside_hz = middle
        else:
            outside_hz = middle
    return inside_hz, outside_hz


def tank_resistance(frequency_hz, q=VCO_COIL_Q, henry=VCO_COIL_HENRY):
    """Parallel loss resistance of one half of the VCO tank, Q w L / 2."""
    if not (frequency_hz > 0 and math.isfinite(frequency_hz)):
        raise ValueError(f"no tank resistance at {frequency_hz!r} Hz")
    return q * 2 * math.pi * frequency_hz * henry / 2


def locking_range(low_hz, high_hz):
    """Locking range in percent of its centre input frequency."""
    if not (low_hz > 0 and high_hz > low_hz):
        raise ValueError("edges out of order: low %.6g, high %.6g" % (low_hz, high_hz))
    return 100.0 * (high_hz - low_hz) / (0.5 * (high_hz + low_hz))


def band_margins(low_hz, high_hz, band_low_hz, band_high_hz):
    """Margins in percent of each side of a VCO band inside a locking range."""
    if band_high_hz < band_low_hz:
        raise ValueError("band edges out of order")
    low = 100.0 * (band_low_hz - low_hz) / band_low_hz
    high = 100.0 * (high_hz - band_high_hz) / band_high_hz
    return low, high


def worst(values):
    """Smallest value and its key."""
    if not values:
        raise ValueError("nothing to pick from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def quadrature_conductance(time_s, current, output_hz, output_phase, volts_diff):
    """In-phase and quadrature conductance of a mixing current against cos(w t + phase)."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    omega = 2 * math.pi * output_hz
    angle = omega * time_s + output_phase
    span = time_s[-1] - time_s[0]
    if span <= 0:
        raise ValueError("no time span")
    in_phase = 2.0 / span * np.trapezoid(current * np.cos(angle), time_s)
    quadrature = 2.0 / span * np.trapezoid(current * np.sin(angle), time_s)
    return in_phase / volts_diff, quadrature / volts_diff


def predicted_range(omega_out, coil_henry, gq_high, gq_low):
    """Relation (2.9) as a share of the input frequency: 100 w0 L (gmax + |gmin|) / 2."""
    return 100.0 * omega_out * coil_henry * (gq_high + abs(gq_low)) / 2.0


# Simulation


def log(message):
    print("[ilfd] " + message, file=sys.stderr, flush=True)


class Bench:
    def __init__(self, folder, header, netlist, vdd, peak, middle):
        self.peak = peak
        self.middle = middle
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.runs = 0
        self.cpu = 0.0
        header_text = open(header).read()
        self.coil = "" if "coil_ilfd" in header_text else '.include "%s"\n' % os.path.abspath("spice/coil_ilfd.spice")
        # Load the kit's compact models, which a command bench does not get from signoff.
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
                init.write("osdi '%s'\n" % os.path.join(osdi, name))

    def run(self, name, body):
        deck = os.path.join(self.folder, name + ".sp")
        with open(deck, "w") as handle:
            handle.write("ILFD bench %s\n" % name)
            handle.write('.include "%s"\n.include "%s"\n%s' % (self.header, self.netlist, self.coil))
            handle.write(body)
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                capture_output=True, text=True)
        child = os.times()
        self.cpu = child.children_user + child.children_system
        self.runs += 1
        with open(os.path.join(self.folder, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "Simulation interrupted" in result.stdout + result.stderr:
            raise RuntimeError("ngspice failed on %s, see %s.log" % (name, name))
        values = {}
        for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
            values[match.group(1)] = float(match.group(2))
        return values

    def circuit(self, code, ivr, input_hz, amplitude):
        bit1, bit0 = (code >> 1) & 1, code & 1
        if ivr is None:
            bias = """* Bias from bias_cgm, its other outputs loaded as the VCO and buffers load them
vbias vbias 0 {{vdd}}
xbias vbias 0 en nbias pbias ivr_vco ivr_meter cvr ivr_out bias_cgm
rvco ivr_vco 0 10k
rout ivr_out 0 10k
rcp cvr 0 10k
"""
        else:
            bias = f"""* Ideal bias for the tail current sweep, sinks from the cell's PMOS diode
iivr ivr_meter 0 {ivr:.6g}
"""
        return f"""
vdd vdd 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
ven en 0 {{vdd}}
vb1 band1 0 {bit1 * self.vdd}
vb0 band0 0 {bit0 * self.vdd}
vmeter ivr ivr_meter 0
{bias}* VCO stand-in with the VCO's own swing, through its tank resistance
vsp srcp 0 sin({self.middle:.4f} {amplitude} {input_hz:.9g} 0 0 0)
vsn srcn 0 sin({self.middle:.4f} {amplitude} {input_hz:.9g} 0 0 180)
rsp srcp inj {tank_resistance(input_hz):.1f}
rsn srcn injb {tank_resistance(input_hz):.1f}
* start-up kick, gone long before the judged stretch
ikick outp outn pulse(0 100u 0.1n 20p 20p 0.3n 1)
x1 vdd 0 en inj injb outp outn ct band1 band0 ivr ilfd_core
xl outp outn ct coil_ilfd
x2 vbuf 0 en outp outn out ilfd_buf
* Load with div16's first stage
xload vbuf 0 out 0 q tspc_div2
.option method=trap
"""

    def transient(self, name, code, ivr, input_hz, amplitude=None, extra=""):
        if amplitude is None:
            amplitude = self.peak
        start = RUN_NS - WINDOW_NS
        body = self.circuit(code, ivr, input_hz, amplitude) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP_PS}p {RUN_NS}n {start}n {STEP_PS}p
wrdata {name}.dat v(outp) v(outn) v(out) v(x1.ginj)
meas tran idd avg i(vdd)
meas tran ibuf avg i(vbuf)
meas tran ivr avg i(vmeter)
meas tran tank_avg avg v(outp)
meas tran gate_avg avg v(x1.ginj)
meas tran gate_pp pp v(x1.ginj)
meas tran tank_pp pp v(outp)
{extra}
echo "idd = $&idd"
echo "ibuf = $&ibuf"
echo "ivr = $&ivr"
echo "tank_avg = $&tank_avg"
echo "tank_pp = $&tank_pp"
echo "gate_avg = $&gate_avg"
echo "gate_pp = $&gate_pp"
.endc
.end
"""
        values = self.run(name, body)
        data = np.loadtxt(os.path.join(self.folder, name + ".dat"), skiprows=1)
        if data.ndim != 2 or data.shape[0] < 100:
            raise RuntimeError("no waveform from " + name)
        return values, data

    def lock(self, name, code, ivr, input_hz):
        values, data = self.transient(name, code, ivr, input_hz)
        verdict = judge_lock(data[:, 0], data[:, 3], input_hz, 0.5 * self.vdd, 0.2 * self.vdd)
        log("%s %.4f GHz in: %s, %.1f ppm, wander %.3f cycles" % (
            name, input_hz / 1e9, "locked" if verdict["locked"] else "free", verdict["drift_ppm"],
            verdict["wander"]))
        return verdict, values, data

    def free_run(self, code, ivr, tag):
        name = "free_%s" % tag
        values, data = self.transient(name, code, ivr, 8e9, amplitude=0.0)
        edges = crossings(data[:, 0], data[:, 3], 0.5 * self.vdd, 0.2 * self.vdd)
        if edges.size < 11:
            raise ValueError("%s: the divider does not oscillate" % name)
        frequency = 1.0 / np.mean(np.diff(edges))
        log("%s free-running at %.4f GHz" % (name, frequency / 1e9))
        return frequency, values

    def edges(self, code, ivr, tag):
        free_hz, free_values = self.free_run(code, ivr, tag)
        centre = 2.0 * free_hz
        verdict, values, data = self.lock("centre_%s" % tag, code, ivr, centre)
        if not verdict["locked"]:
            raise ValueError("%s: no lock at twice the free-running frequency" % tag)
        counter = iter(range(100))

        def is_locked(frequency):
            name = "step_%s_%d" % (tag, next(counter))
            try:
                return self.lock(name, code, ivr, frequency)[0]["locked"]
            except ValueError as failure:
                log("%s %.4f GHz in: counted as unlocked, %s" % (name, frequency / 1e9, failure))
                return False

        low_limit = centre * (1 - SEARCH_SPAN)
        high_limit = centre * (1 + SEARCH_SPAN)
        if is_locked(low_limit) or is_locked(high_limit):
            raise ValueError("%s: locked at a search limit, widen the span" % tag)
        low_in, low_out = search_edge(is_locked, centre, low_limit, SEARCH_STEPS)
        high_in, high_out = search_edge(is_locked, centre, high_limit, SEARCH_STEPS)
        return {"free_hz": free_hz, "low_hz": low_in, "high_hz": high_in,
                "low_step_hz": low_in - low_out, "high_step_hz": high_out - high_in,
                "range_pct": locking_range(low_in, high_in), "centre": values, "data": data,
                "free": free_values}

    def gq(self, netlist_line, output_hz, tank_avg, tank_peak, gate_avg, gate_peak, phases=12):
        """Drive the injection device alone at the locked bias and return gq max and min."""
        params = " ".join(netlist_line.split()[6:])
        lines = []
        for index in range(phases):
            angle = 180.0 * index / phases
            lines.append(f"vd{index} d{index} 0 sin({tank_avg} {tank_peak} {output_hz:.9g} 0 0 {angle + 90})")
            lines.append(f"vs{index} s{index} 0 sin({tank_avg} {tank_peak} {output_hz:.9g} 0 0 {angle + 270})")
            lines.append(f"xm{index} d{index} g s{index} 0 sg13_lv_nmos {params}")
        period = 1.0 / output_hz
        body = "\n".join(lines) + f"""
vg g 0 sin({gate_avg} {gate_peak} {2 * output_hz:.9g} 0 0 90)
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {period / 400:.4g} {4 * period:.6g} {2 * period:.6g} {period / 400:.4g}
wrdata gq.dat {" ".join("i(vd%d)" % index for index in range(phases))}
.endc
.end
"""
        self.run("gq", body)
        data = np.loadtxt(os.path.join(self.folder, "gq.dat"), skiprows=1)
        quadrature = []
        for index in range(phases):
            angle = math.pi * index / phases
            # Flip the sign, since ngspice reports the current into the source's positive pin
            _, gq = quadrature_conductance(data[:, 0], -data[:, index + 1], output_hz, angle, 2 * tank_peak)
            quadrature.append(gq)
        return max(quadrature), min(quadrature)

    def input_capacitance(self, code, ivr, input_hz):
        body = self.circuit(code, ivr, input_hz, 0.0).replace("vsp srcp 0 sin(", "vsp srcp 0 ac 1 sin(") + f"""
.control
set num_threads=1
op
ac lin 1 {input_hz:.9g} {input_hz:.9g}
let y = -i(vsp) / v(inj)
let cin = imag(y) / (2 * pi * {input_hz:.9g})
echo "cin = $&cin"
.endc
.end
"""
        return self.run("cin", body)["cin"]


# Plot


def plot(csv_path, png_path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [row for row in csv.DictReader(open(csv_path)) if row["kind"] == "current" and row["tail_ma"]]
    if not rows:
        raise ValueError("no current rows in " + csv_path)
    working = [row for row in rows if not row["note"]]
    dead = [row for row in rows if row["note"]]
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.plot([float(row["tail_ma"]) for row in working], [float(row["range_pct"]) for row in working],
              "o-", color="tab:blue", label="simulated, div_band %s" % rows[0]["code"])
    if dead:
        axis.plot([float(row["tail_ma"]) for row in dead], [0.0] * len(dead), "x", color="tab:red",
                  markersize=8, label="no oscillation")
    axis.axhline(12, color="tab:green", linestyle="--", linewidth=0.8, label="nominal aim at typical, 12%")
    axis.axhline(10, color="tab:red", linestyle="--", linewidth=0.8, label="every corner, 10%")
    axis.set_xlabel("PMOS tail current (mA)")
    axis.set_ylabel("locking range (% of input)")
    axis.set_title("ILFD locking range against tail current, %s corner" % corner)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path, dpi=120)
    log("wrote " + png_path)


# Drive


def vco_drive():
    """(swing, middle) of the VCO's smallest settled swing over the bands the search keeps.

    The VCO-and-divider bench's own search and settled span runs measure it in this run's folder.
    """
    import vcodiv
    bench = vcodiv.Bench()
    kept, _ = bench.search()
    spans = {band: bench.span(band)[0] for band in sorted(kept)}
    band, end = vcodiv.smallest_drive(spans)
    log("VCO's smallest settled swing: band %d at vctrl %.3f V, %.4f GHz, %.3f V peak about %.3f V"
        % (band, end["vctrl"], end["hertz"] / 1e9, end["swing"], end["middle"]))
    print("drive_band = %d" % band)
    print("drive_vco_ghz = %.4f" % (end["hertz"] / 1e9))
    print("vco_cpu_s = %.0f" % bench.cpu())
    return end["swing"], end["middle"]


# Main


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="CSV", help="plot a sweep's CSV and stop")
    parser.add_argument("--png", default="doc/ilfd_locking_range.png")
    parser.add_argument("--plot-corner", default="slow", help="corner named in the plot's title")
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    parser.add_argument("--scales", default=",".join(str(scale) for scale in CURRENT_SCALES))
    parser.add_argument("--peak", type=float, help="drive, V peak each side (default: the VCO's, measured)")
    parser.add_argument("--middle", type=float, help="drive's common mode, V, with --peak")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.png, args.plot_corner)
        return 0

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        log("run under signoff sim: %s is not set" % missing)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if (args.peak is None) != (args.middle is None):
        log("give --peak and --middle together, or neither")
        return 2
    if args.peak is None:
        peak, middle = vco_drive()
    else:
        peak, middle = args.peak, args.middle
    log("corner %s, drive %.3f V peak each side about %.3f V, through Q w L / 2 of the VCO's coil"
        % (corner, peak, middle))
    print("drive_peak_v = %.4f" % peak)
    print("drive_middle_v = %.4f" % middle)
    bench = Bench(folder, header, netlist, vdd, peak, middle)
    codes = [int(code) for code in args.codes.split(",") if code]
    scales = [float(scale) for scale in args.scales.split(",") if scale]
    rows = []

    # Find each code's edges at nominal tail current
    ranges = {}
    nominal = None
    for code in codes:
        log("corner %s, div_band %d" % (corner, code))
        result = bench.edges(code, None, "c%d" % code)
        ranges["c%d" % code] = result["range_pct"]
        print("f_free_ghz_c%d = %.4f" % (code, result["free_hz"] / 1e9))
        print("lock_low_ghz_c%d = %.4f" % (code, result["low_hz"] / 1e9))
        print("lock_high_ghz_c%d = %.4f" % (code, result["high_hz"] / 1e9))
        print("range_pct_c%d = %.2f" % (code, result["range_pct"]))
        rows.append({"kind": "code", "code": code, "ivr_ua": result["centre"]["ivr"] * 1e6,
                     "free_ghz": result["free_hz"] / 1e9,
                     "low_ghz": result["low_hz"] / 1e9, "high_ghz": result["high_hz"] / 1e9,
                     "range_pct": result["range_pct"]})
        if code == SWEEP_CODE:
            nominal = result
    if ranges:
        key, value = worst(ranges)
        print("range_pct_min = %.2f" % value)
        log("narrowest range at %s" % key)

    # Read the operating point and predict the range from relation (2.9)
    if nominal is not None:
        values = nominal["centre"]
        data = nominal["data"]
        print("idd_ma = %.4f" % (-values["idd"] * 1e3))
        print("ibuf_ma = %.4f" % (-values["ibuf"] * 1e3))
        print("ivr_ua = %.2f" % (values["ivr"] * 1e6))
        print("tail_ma = %.4f" % ((-values["idd"] - FEED_SHARE * values["ivr"]) * 1e3))
        print("vinj_bias = %.4f" % values["gate_avg"])
        print("tank_peak_v = %.4f" % (0.5 * values["tank_pp"]))
        out_low, out_high = float(np.min(data[:, 3])), float(np.max(data[:, 3]))
        print("out_low_v = %.4f" % out_low)
        print("out_high_v = %.4f" % out_high)
        print("out_rise_ps = %.1f" % (rise_time(data[:, 0], data[:, 3], 0.0, vdd) * 1e12))
        line = next(line for line in open(netlist) if re.match(r"^XM\S*\s+outp\s+ginj\s+outn\s", line))
        output_hz = nominal["free_hz"]
        high, low = bench.gq(line, output_hz, values["tank_avg"], 0.5 * values["tank_pp"],
                             values["gate_avg"], 0.5 * values["gate_pp"])
        omega = 2 * math.pi * output_hz
        print("gq_max_ms = %.4f" % (high * 1e3))
        print("gq_min_ms = %.4f" % (low * 1e3))
        print("range_pct_predicted = %.2f" % predicted_range(omega, COIL_HENRY, high, low))
        print("cin_inj_ff = %.3f" % (bench.input_capacitance(SWEEP_CODE, None, 2 * output_hz) * 1e15))
        print("range_pct_nominal = %.2f" % nominal["range_pct"])

    # Sweep the tail current on one code
    for index, scale in enumerate(scales, start=1):
        ivr = scale * IVR_NOMINAL
        log("corner %s, ideal ivr of %.1f uA" % (corner, ivr * 1e6))
        try:
            result = bench.edges(SWEEP_CODE, ivr, "i%d" % index)
        except ValueError as failure:
            log("ivr of %.1f uA: %s" % (ivr * 1e6, failure))
            print("range_pct_i%d = 0" % index)
            rows.append({"kind": "current", "code": SWEEP_CODE, "ivr_ua": ivr * 1e6,
                         "tail_ma": TAIL_RATIO * ivr * 1e3, "range_pct": 0.0,
                         "note": "no oscillation, tail taken as the mirror ratio"})
            continue
        # Take the tail as the supply current less the diode and bias feed branches
        tail_ma = (-result["centre"]["idd"] - FEED_SHARE * ivr) * 1e3
        print("range_pct_i%d = %.2f" % (index, result["range_pct"]))
        print("tail_ma_i%d = %.4f" % (index, tail_ma))
        rows.append({"kind": "current", "code": SWEEP_CODE, "ivr_ua": ivr * 1e6, "tail_ma": tail_ma,
                     "free_ghz": result["free_hz"] / 1e9, "low_ghz": result["low_hz"] / 1e9,
                     "high_ghz": result["high_hz"] / 1e9, "range_pct": result["range_pct"]})

    # Write the table
    path = os.path.join(folder, "ilfd_sweep.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, restval="", fieldnames=["kind", "code", "ivr_ua", "tail_ma", "free_ghz",
                                                                "low_ghz", "high_ghz", "range_pct", "note"])
        writer.writeheader()
        writer.writerows(rows)
    log("wrote %s after %d runs, %.0f s of ngspice CPU" % (path, bench.runs, bench.cpu))
    print("ngspice_runs = %d" % bench.runs)
    print("ngspice_cpu_s = %.0f" % bench.cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, StopIteration, OSError) as failure:
        log("failed: %s" % failure)
        sys.exit(1)
