#!/usr/bin/env python3
# Jitter estimate bench

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402
import standby_exit  # noqa: E402
import vcodiv  # noqa: E402
from ilfd_sweep import VCO_COIL_HENRY  # noqa: E402
from model import measure  # noqa: E402
from model import pll  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

ESTIMATE = ("jitter and phase noise are an estimate from .noise and the impulse sensitivity function: "
            "ngspice has no periodic noise analysis and its devices are silent in transient")

REFERENCE_HZ = loop.REFERENCE_HZ
RATIO = loop.RATIO
CARRIER_HZ = loop.TARGET_HZ
PERIOD = 1 / CARRIER_HZ
# Integration band and its grid
BAND_LOW = 10e3
BAND_HIGH = 100e6
GRID_PER_DECADE = 200
REPORT_OFFSETS = (100e3, 1e6, 10e6)
# The reference source as the architecture takes it, single sideband
REFERENCE_DBC = -150.0

# Impulse sensitivity run: trap, 200 steps a cycle at least
ISF_OPTIONS = ".option method=trap reltol=5e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16"
ISF_STEP = PERIOD / 200
# Kicks: a triangle 2 ps wide into vco_p, 24 of one charge at phases 7/24 of a cycle apart in turn,
# then 4 of twice the charge at the phases of the first four. Each is placed on the unkicked run's
# own cycles, since the oscillator settles 0.1 to 0.2% off the probe's frequency and a phase step
# from the nominal period drifted the phases into four clusters.
KICKS = 24
DOUBLE_KICKS = 4
PHASE_STRIDE = 7
KICK_CHARGE = 10e-15
KICK_HALF_WIDTH = 1e-12
# A kick's shift dies away with a time constant of about 4 cycles, so kicks are 14 cycles apart
# and each shift is read over the window from SETTLE after it to GUARD before the next
SPACING_CYCLES = 14
KICK_START = 5e-9
SETTLE = 0.9e-9
GUARD = 0.05e-9
TAIL = 1.75e-9
# The unkicked run goes on this share longer than the nominal schedule
REFERENCE_MARGIN = 0.02
# A kick's shift must be read from at least this many crossings
WINDOW_CROSSINGS = 3
# Twice the charge must give twice the shift within this share of the largest single shift, and
# the offsets within a window spread less than this share of it
LINEARITY = 0.1
RIPPLE_LIMIT = 0.1
ISF_WAVES = ["v(xclock.vco_p)", "v(xclock.vco_n)", "v(xclock.xvco.pk)", "v(xclock.ilfd_p)", "v(xclock.ilfd_n)"]

# Bias points of the cycle for .noise, from the unkicked run's last whole cycle
BIAS_POINTS = 8
HELD_NETS = {"p": "xclock.vco_p", "n": "xclock.vco_n", "pk": "xclock.xvco.pk", "ip": "xclock.ilfd_p",
             "in": "xclock.ilfd_n"}
NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_PER_DECADE = 10
# The flicker part is read below this, the white level at it
FLICKER_TOP = 1e6
WHITE_AT = 10e6
VARACTOR_GATES = ("gp0", "gn0", "gp1", "gn1", "gp2", "gn2")

# Digital stages on the edges' paths, as kit inv_1 stages driving their like (an estimate)
REFERENCE_STAGES = {"reference buffer": 2, "release delay": 28, "PFD clock to output": 3}
DIVIDER_STAGES = {"ilfd_buf": 4, "div16": 8, "feedback buffer": 2, "PFD clock to output": 3}
CHAIN_STAGES = 5
CHAIN_STOP = 2e-9

# Device groups of the pump deck: the diodes on the bias's other outputs and the level drivers count with the pump
PUMP_GROUPS = {"pump": (".xcp.",), "bias": (".xbias.",), "loads": ("_load", "onoise_r_")}

SOURCES = ("vco", "varactor_bias", "pump", "bias", "filter", "reference", "reference_path", "dividers")


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# Readings

def read_noise_table(path, required=("frequency", "onoise_spectrum")):
    """Columns of an ngspice wrdata table of a noise plot, by name; the scale may repeat.

    Fails on a missing file, a missing column, a garbled or non-finite row, or fewer than two rows.
    """
    if not os.path.isfile(path):
        raise ValueError(f"no noise table at {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: {max(len(lines) - 1, 0)} data rows, need at least 2")
    header = lines[0]
    try:
        float(header[0])
        raise ValueError(f"{path}: no header line")
    except ValueError as error:
        if "no header" in str(error):
            raise
    rows = []
    for number, words in enumerate(lines[1:], start=1):
        if len(words) != len(header):
            raise ValueError(f"{path}: row {number} has {len(words)} values for {len(header)} names")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numbers") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}: row {number} is not finite")
        rows.append(values)
    table = np.array(rows)
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), table[:, index])
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return columns


def read_noise_raw(path):
    """(frequency, columns by name) of an ngspice ASCII raw file of a noise plot.

    Names may hold spaces; a repeated name keeps its first column. Fails on a missing file, a
    count that the file does not hold, or a value that is not a finite number.
    """
    if not os.path.isfile(path):
        raise ValueError(f"no noise raw file at {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    heads = {}
    for line in lines:
        if line.startswith(("No. Variables:", "No. Points:")):
            key, value = line.split(":", 1)
            try:
                heads[key] = int(value)
            except ValueError:
                raise ValueError(f"{path}: {line!r} is not a count") from None
        if line.startswith("Variables:"):
            break
    if set(heads) != {"No. Variables", "No. Points"} or "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path}: not an ngspice ASCII raw file")
    count, points = heads["No. Variables"], heads["No. Points"]
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    values = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
    if len(values) < count * points:
        raise ValueError(f"{path}: {len(values)} value lines for {points} points of {count} variables")
    table = np.empty((points, count))
    for point in range(points):
        block = values[point * count:(point + 1) * count]
        first = block[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise ValueError(f"{path}: point {point} starts with {block[0]!r}")
        try:
            row = [float(first[1])] + [float(line) for line in block[1:]]
        except ValueError:
            raise ValueError(f"{path}: point {point} holds a value that is not a number") from None
        table[point] = row
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), table[:, index])
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError(f"{path}: no frequency or onoise_spectrum")
    return columns["frequency"], columns


def device_totals(columns):
    """Each device's output noise density (V/rtHz), by name: the onoise_ columns that extend no other."""
    names = [n for n in columns if n.startswith("onoise_") and n != "onoise_spectrum"]
    ordered = sorted(names, key=len)
    totals = {}
    for name in ordered:
        if not any(name.startswith(kept + "_") for kept in totals):
            totals[name] = columns[name]
    if not totals:
        raise ValueError("no device noise columns")
    return totals


def group_densities(columns, groups, tolerance=0.02):
    """Squared output density of each group of devices, by the instance names they contain.

    A device in no group, or devices whose squares miss the total by more than tolerance, fail.
    """
    totals = device_totals(columns)
    found = {group: np.zeros_like(columns["onoise_spectrum"]) for group in groups}
    for name, values in totals.items():
        owners = [group for group, marks in groups.items() if any(mark in name for mark in marks)]
        if len(owners) != 1:
            raise ValueError(f"device noise {name} falls in {len(owners)} groups")
        found[owners[0]] = found[owners[0]] + values ** 2
    total = columns["onoise_spectrum"] ** 2
    summed = sum(found.values())
    if np.any(np.abs(summed - total) > tolerance * total + 1e-300):
        raise ValueError("the devices' noise does not add up to the output's")
    return found


def echoed(output, names):
    """Values echoed as "name = number" by a deck; a missing or garbled one fails."""
    return fit.readings(output, names)


# Spectra and integrals

def grid(low=BAND_LOW, high=BAND_HIGH, per_decade=GRID_PER_DECADE):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequency, density):
    """Integral of a density over frequency, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("need a density at two or more frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("density is negative or not finite")
    logs = np.log(frequency)
    values = density * frequency
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(logs)))


def rms_jitter(frequency, ssb, carrier=CARRIER_HZ):
    """rms jitter (s) of a single-sideband phase noise L(f): sqrt(2 integral L) / (2 pi f0)."""
    return math.sqrt(2 * integrate(frequency, ssb)) / (2 * math.pi * carrier)


def log_interpolate(frequency, values, at):
    """values (positive) at the frequencies at, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"frequency outside the table's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def weighted_white(gp, gn, spp, snn, ssum, tolerance=0.01):
    """Density of gp i_p + gn i_n from the densities of i_p, i_n and i_p + i_n; their cross density
    is Re S_pn = (ssum - spp - snn) / 2. Fails when the result is negative beyond rounding."""
    if min(spp, snn, ssum) < 0:
        raise ValueError("a noise density is negative")
    cross = 0.5 * (ssum - spp - snn)
    value = gp * gp * spp + gn * gn * snn + 2 * gp * gn * cross
    if value < -tolerance * (gp * gp * spp + gn * gn * snn):
        raise ValueError(f"the weighted density {value:.3g} is negative: the three densities do not fit one pair")
    return max(value, 0.0)


def flicker_white(frequency, density, top=FLICKER_TOP, white_at=WHITE_AT):
    """(white level, flicker coefficient K of K / f) of a noise density.

    The white level is the density at white_at; K is the median of (density - white) f below top.
    """
    white = float(log_interpolate(frequency, density, [white_at])[0])
    frequency = np.asarray(frequency, dtype=float)
    low = frequency <= top
    if np.count_nonzero(low) < 2:
        raise ValueError(f"fewer than two noise points below {top:.3g} Hz")
    excess = (np.asarray(density, dtype=float)[low] - white) * frequency[low]
    return white, max(float(np.median(excess)), 0.0)


# Impulse sensitivity

def kick_phases(count=KICKS, stride=PHASE_STRIDE):
    """Phases of the single kicks in turn: k stride / count of a cycle, wrapped."""
    if math.gcd(stride, count) != 1:
        raise ValueError(f"a stride of {stride} in {count} does not reach every phase")
    return [(k * stride % count) / count for k in range(count)]


def kick_schedule(crossings, start=KICK_START, cycles=SPACING_CYCLES, single=KICKS, doubled=DOUBLE_KICKS,
                  stride=PHASE_STRIDE):
    """(times, phases) of the kicks on the unkicked run's rising crossings: one every cycles
    cycles from the first crossing after start, each at its phase of that cycle; the doubled
    kicks repeat the first phases."""
    crossings = np.asarray(crossings, dtype=float)
    phases = kick_phases(single, stride)
    phases = phases + phases[:doubled]
    after = np.flatnonzero(crossings >= start)
    if not len(after):
        raise ValueError(f"no crossing after {start * 1e9:.1f} ns")
    times = []
    for k, phase in enumerate(phases):
        index = after[0] + k * cycles
        if index + 1 >= len(crossings):
            raise ValueError(f"the unkicked run ends before kick {k}")
        times.append(float(crossings[index] + phase * (crossings[index + 1] - crossings[index])))
    return times, phases


def schedule_stop(start=KICK_START, period=PERIOD, cycles=SPACING_CYCLES, count=KICKS + DOUBLE_KICKS,
                  tail=TAIL, margin=REFERENCE_MARGIN):
    """Length of the unkicked run: the nominal schedule and its tail, with a margin."""
    return start + (count * cycles * period + tail + GUARD) * (1 + margin)


def kick_charges(count=KICKS, doubled=DOUBLE_KICKS, charge=KICK_CHARGE):
    return [charge] * count + [2 * charge] * doubled


def kick_pwl(times, charges, half_width=KICK_HALF_WIDTH):
    """PWL points of triangular current pulses carrying the charges at the times."""
    points = [(0.0, 0.0)]
    for t, q in zip(times, charges):
        points += [(t - half_width, 0.0), (t, q / half_width), (t + half_width, 0.0)]
    return points


def matched_offsets(reference, kicked, period):
    """Reference crossings as far as the kicked run goes, and the kicked crossing times less them."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if len(reference) < len(kicked):
        raise ValueError(f"{len(kicked)} crossings in the kicked run against {len(reference)} in the reference")
    reference = reference[:len(kicked)]
    offsets = kicked - reference
    if np.any(np.abs(offsets) > period / 4):
        raise ValueError(f"a kicked crossing moved {np.max(np.abs(offsets)) * 1e12:.1f} ps, over a quarter period")
    return reference, offsets


def kick_shifts(reference, kicked, times, settle=SETTLE, guard=GUARD, tail=TAIL, least=WINDOW_CROSSINGS):
    """(phase, delay, ripple) of each kick, from the rising crossings of the runs without and with kicks.

    phase is the kick's place in the reference's cycle (0 at a rising crossing, 0 to 1), delay the
    crossings' move across the kick (positive later), read as the change of the mean offset over
    the settled windows before and after it, and ripple the largest spread of the offsets within
    a window. Fails on a kick without a crossing before it or a window with too few crossings.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if len(reference) < 3:
        raise ValueError("fewer than three reference crossings")
    period = float(np.median(np.diff(reference)))
    reference, offsets = matched_offsets(reference, kicked, period)
    times = list(times)
    ends = times[1:] + [times[-1] + tail + guard]
    starts = [times[0] - (ends[0] - times[0]) + settle] + [t + settle for t in times]
    # Read the settled level of each window between kicks
    levels, ripple = [], 0.0
    for begin, end in zip(starts, [times[0]] + ends):
        inside = (reference >= begin) & (reference <= end - guard)
        if np.count_nonzero(inside) < least:
            raise ValueError(f"{np.count_nonzero(inside)} crossings from {begin * 1e9:.3f} to {end * 1e9:.3f} ns, "
                             f"need {least}")
        levels.append(float(np.mean(offsets[inside])))
        ripple = max(ripple, float(np.ptp(offsets[inside])))
    phases = []
    for t in times:
        before = np.flatnonzero(reference <= t)
        if not len(before) or before[-1] + 1 >= len(reference):
            raise ValueError(f"no reference cycle around the kick at {t * 1e9:.3f} ns")
        k = before[-1]
        phases.append(float((t - reference[k]) / (reference[k + 1] - reference[k])))
    delays = np.diff(levels)
    return np.array(phases), delays, ripple


def sensitivity(delays, charges, period=PERIOD):
    """Phase advance per charge (rad/C) of each kick: 2 pi (-delay) / T / q."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.shape != charges.shape:
        raise ValueError(f"{len(delays)} shifts for {len(charges)} kicks")
    if not np.all(charges > 0):
        raise ValueError("kick charges must be positive")
    return -2 * math.pi * delays / period / charges


def linearity_error(phases, per_charge, single=KICKS):
    """Largest difference between a doubled kick's sensitivity and the single kicks' at its phase,
    interpolated around the cycle, as a share of the largest single sensitivity."""
    phases = np.asarray(phases, dtype=float)
    per_charge = np.asarray(per_charge, dtype=float)
    if len(per_charge) <= single:
        raise ValueError("no doubled kicks")
    ones = per_charge[:single]
    scale = float(np.max(np.abs(ones)))
    if not scale > 0:
        raise ValueError("the single kicks moved nothing")
    expected = periodic_at(phases[:single], ones, phases[single:])
    return float(np.max(np.abs(per_charge[single:] - expected))) / scale


def periodic_table(phases, values):
    """Phases sorted on [0, 1) with values, for periodic interpolation."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    return phases[order], np.asarray(values, dtype=float)[order]


def periodic_at(phases, values, at):
    """values at the phases at, linear between the sorted points, wrapping at 1."""
    p, v = periodic_table(phases, values)
    return np.interp(np.asarray(at, dtype=float) % 1.0, np.concatenate([p - 1, p, p + 1]), np.concatenate([v, v, v]))


def cycle_moments(phases, values, points=720):
    """(rms, mean) of a periodic function sampled at phases, over a fine uniform grid."""
    fine = (np.arange(points) + 0.5) / points
    sampled = periodic_at(phases, values, fine)
    return float(np.sqrt(np.mean(sampled ** 2))), float(np.mean(sampled))


# Loop shaping

def transfers(frequency, loop):
    """(reference to output, VCO to output, vctrl voltage to output phase per volt) at frequency."""
    gain = pll.loop_gain(frequency, loop["icp_a"], loop["kvco_hz_per_v"], loop["resistor_ohm"], loop["c1_f"],
                         loop["c2_f"], RATIO)
    low = RATIO * gain / (1 + gain)
    high = 1 / (1 + gain)
    control = loop["kvco_hz_per_v"] / np.asarray(frequency, dtype=float) / (1 + gain)
    return low, high, control


def shaped_spectra(frequency, loop, inputs):
    """Each source's single-sideband phase noise at the output, L(f), from its own input.

    inputs: "vco" and "varactor_bias", L(f) of the free VCO; "pump" and "bias", current density
    into vctrl (A^2/Hz); "filter", open-circuit voltage density at vctrl (V^2/Hz); "reference",
    "reference_path" and "dividers", L(f) at the detector's input.
    """
    low, high, control = transfers(frequency, loop)
    out = {}
    for name, density in inputs.items():
        if name in ("vco", "varactor_bias"):
            out[name] = np.abs(high) ** 2 * density
        elif name in ("pump", "bias"):
            out[name] = np.abs(low) ** 2 * (2 * math.pi / loop["icp_a"]) ** 2 * density / 2
        elif name == "filter":
            out[name] = np.abs(control) ** 2 * density / 2
        elif name in ("reference", "reference_path", "dividers"):
            out[name] = np.abs(low) ** 2 * density
        else:
            raise ValueError(f"no transfer for source {name!r}")
    return out


def shares(frequency, spectra, carrier=CARRIER_HZ):
    """(total jitter, {source: (jitter, share of the variance in %)}, largest source)."""
    if not spectra:
        raise ValueError("no sources")
    variances = {name: integrate(frequency, density) for name, density in spectra.items()}
    total = sum(variances.values())
    if not total > 0:
        raise ValueError("the sources carry no noise")
    each = {name: (math.sqrt(2 * v) / (2 * math.pi * carrier), 100 * v / total) for name, v in variances.items()}
    largest = max(variances, key=lambda name: variances[name])
    return math.sqrt(2 * total) / (2 * math.pi * carrier), each, largest


def edge_jitter(current_density, delay, current):
    """rms jitter of one switching stage: its white current noise integrated over its delay."""
    if not (current_density > 0 and delay > 0 and current > 0):
        raise ValueError("stage noise, delay and current must be positive")
    return math.sqrt(current_density * delay / 2) / current


def edge_phase_noise(jitter, rate=REFERENCE_HZ):
    """Single-sideband phase noise at the detector of independent edge jitter at rate: (2 pi rate s)^2 / rate."""
    return (2 * math.pi * rate * jitter) ** 2 / rate


class Bench(pump.Bench):
    NAME = "noise"

    # Lock point and loop

    def loop_parameters(self, vctrl, kvco):
        """Pump current at vctrl, the filter and Kvco, measured here as the fit measures them."""
        filter_values, _ = fit.measure_filter(self)
        pump_table = fit.measure_pump(self)
        up = float(np.interp(vctrl, pump_table["vctrl_v"], pump_table["up_a"]))
        down = float(np.interp(vctrl, pump_table["vctrl_v"], pump_table["down_a"]))
        reset = fit.measure_pfd(self)
        values = {"icp_a": 0.5 * (up + down), "kvco_hz_per_v": kvco, "reset_s": reset}
        values.update(filter_values)
        bandwidth, peaking = pll.response(values["icp_a"], kvco, values["resistor_ohm"], values["c1_f"],
                                          values["c2_f"], RATIO)
        values.update({"bandwidth_hz": bandwidth, "peaking_db": peaking})
        log(f"loop: Icp {values['icp_a'] * 1e6:.1f} uA, R {values['resistor_ohm']:.0f} Ohm, C1 "
            f"{values['c1_f'] * 1e12:.2f} pF, C2 {values['c2_f'] * 1e12:.3f} pF, Kvco {kvco / 1e6:.1f} MHz/V, "
            f"bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB, reset {reset * 1e12:.0f} ps")
        return values

    # Clock path with its loads

    def clock_circuit(self, band, vctrl, control_source):
        codes = self.codes(band, DIVIDER_BAND[band])
        return f"""{self.level_sources(codes)}
{self.level_sources({"en": 1})}
{control_source}
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
{vcodiv.clock_head()}xclock vdd 0 en en en vctrl band3 band2 band1 band0 div_band1 div_band0 0
+ ivr_vco ivr_div ivr_out clkp clkn fb {vcodiv.CLOCK_HEAD}
cclkp clkp 0 150f
cclkn clkn 0 150f
* Load the first halving stage as the second stage would
cfb fb 0 5f"""

    def isf_deck(self, band, vctrl, stop, name, points=None):
        """The VCO with its loads from a ringing start; points, when given, are the kicks' PWL."""
        offset, slope = vcodiv.TAIL_GATE_PRESET
        ring = vcodiv.TANK_RING
        kicks = ""
        if points is not None:
            wave = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
            kicks = f"* Kick charge into vco_p\ni_kick 0 xclock.vco_p pwl({wave})\n"
        return f"""* Curlew VCO {'kicked' if points else 'unkicked'} for its impulse sensitivity
.include {self.header}
.include {self.netlist}
{ISF_OPTIONS}
vdd vdd 0 {self.vdd}
{self.clock_circuit(band, vctrl, f'''v_vctrl vctrl_drive 0 {vctrl:.6f}
r_vctrl vctrl_drive vctrl 100
c_vctrl vctrl 0 0.5p''')}
{kicks}* Ring the tank near its held swing and preset the tail gate near its regulated value
.ic v(xclock.vco_p)={self.vdd + ring / 2:.4f} v(xclock.vco_n)={self.vdd - ring / 2:.4f} v(xclock.xvco.tg)={offset + slope * self.vdd:.4f}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save {" ".join(ISF_WAVES)}
tran 0.1p {stop:.6e} 0 {ISF_STEP:.6e}
wrdata {name}.txt {" ".join(ISF_WAVES)}
.endc
.end
"""

    def isf_run(self, band, vctrl, stop, name, points=None):
        self.simulate(name, self.isf_deck(band, vctrl, stop, name, points))
        data = measure.read_wrdata(os.path.join(self.folder, f"{name}.txt"), ISF_WAVES)
        tank = data["v(xclock.vco_p)"] - data["v(xclock.vco_n)"]
        return data, measure.crossings(data["time"], tank, 0.0, "rise")

    def impulse_sensitivity(self, band, vctrl):
        """Sensitivity per charge at each kick, from runs without and with kicks, and the bias points."""
        # Run without kicks, then place the kicks on its cycles
        reference_data, reference = self.isf_run(band, vctrl, schedule_stop(), "isf_reference")
        times, _ = kick_schedule(reference)
        charges = kick_charges()
        _, kicked = self.isf_run(band, vctrl, times[-1] + TAIL + GUARD, "isf_kicked", kick_pwl(times, charges))
        phases, delays, ripple = kick_shifts(reference, kicked, times)
        np.savetxt(os.path.join(self.folder, "isf.txt"), np.column_stack([times, phases, charges, delays]),
                   header="time phase charge delay", comments="")
        per_charge = sensitivity(delays, charges)
        linearity = linearity_error(phases, per_charge)
        biggest = float(np.max(np.abs(delays[:KICKS])))
        log(f"ISF: {len(times)} kicks, largest shift {biggest * 1e15:.1f} fs, window ripple "
            f"{ripple * 1e15:.2f} fs, doubled kicks off by {linearity * 100:.1f}% of the largest")
        if linearity > LINEARITY:
            raise ValueError(f"doubled kicks are off the single ones by {linearity * 100:.1f}%, over "
                             f"{LINEARITY * 100:.0f}%: the kicks are not small")
        if not ripple < RIPPLE_LIMIT * biggest:
            raise ValueError(f"crossing offsets spread {ripple * 1e15:.1f} fs within a window, against a largest "
                             f"shift of {biggest * 1e15:.1f} fs: the kicks do not settle")
        bias = self.bias_points(reference_data, reference)
        return phases[:KICKS], per_charge[:KICKS], {"linearity": linearity, "ripple": ripple, "largest": biggest}, bias

    def bias_points(self, data, crossings, count=BIAS_POINTS):
        """Held nets' voltages at count phases of the reference run's last whole cycle; pk as its mean."""
        t = data["time"]
        start, stop = crossings[-2], crossings[-1]
        period = stop - start
        inside = (t >= start) & (t <= stop)
        peak = float(np.mean(data["v(xclock.xvco.pk)"][inside]))
        amplitude = float(0.5 * np.ptp(data["v(xclock.vco_p)"][inside]))
        points = []
        for k in range(count):
            at = start + period * k / count
            values = {key: float(np.interp(at, t, data[f"v({net})"])) for key, net in HELD_NETS.items() if key != "pk"}
            values["pk"] = peak
            points.append(values)
        return {"points": points, "period": period, "amplitude": amplitude}

    # Device noise of the VCO

    def held_deck(self, band, vctrl, point, outputs, name):
        """Clock path with its tank, ILFD tank and peak node held at one bias point; one .noise an output."""
        holds = "\n".join(f"v_hold_{key} {net} 0 dc {point[key]:.6f}" for key, net in HELD_NETS.items())
        runs = []
        for index, (output, source) in enumerate(outputs):
            runs.append(f"""noise {output} {source} dec {NOISE_PER_DECADE} {NOISE_START:.3g} {NOISE_STOP:.3g}
setplot noise{2 * index + 1}
wrdata {name}_{index}.txt all
setplot const""")
        return f"""* Curlew VCO held at one bias point of its cycle
.include {self.header}
.include {self.netlist}
vdd vdd 0 {self.vdd}
{self.clock_circuit(band, vctrl, f"v_vctrl vctrl 0 dc {vctrl:.6f} ac 1")}
* Hold the tank, the ILFD's tank and the peak detector where the cycle has them
{holds}
* Read the currents into the held tank nodes, and their sum
h_p sense_p 0 v_hold_p 1
h_n sense_n 0 v_hold_n 1
h_sum sense_sum sense_p v_hold_n 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""

    def held_noise(self, band, vctrl, points, with_gates):
        """Noise densities (A^2/Hz) of the currents into p, n and both, at each bias point; gate voltages at the first."""
        outputs = [("v(sense_p)", "v_vctrl"), ("v(sense_n)", "v_vctrl"), ("v(sense_sum)", "v_vctrl")]
        gates = [(f"v(xclock.xvco.{g})", "v_vctrl") for g in VARACTOR_GATES]
        results = []
        for k, point in enumerate(points):
            wanted = outputs + (gates if with_gates and k == 0 else [])
            name = f"held{k}"
            self.simulate(name, self.held_deck(band, vctrl, point, wanted, name))
            tables = [read_noise_table(os.path.join(self.folder, f"{name}_{i}.txt")) for i in range(len(wanted))]
            frequency = tables[0]["frequency"]
            for table in tables[1:]:
                if len(table["frequency"]) != len(frequency) or np.any(table["frequency"] != frequency):
                    raise ValueError(f"{name}: noise tables on different frequencies")
            found = {key: table["onoise_spectrum"] ** 2 for key, table in zip(("p", "n", "sum"), tables)}
            if len(tables) > 3:
                found["gates"] = np.array([table["onoise_spectrum"] ** 2 for table in tables[3:]])
            results.append(found)
        return frequency, results

    def vco_spectrum(self, band, vctrl, phases, per_charge, bias, kvco, frequency_grid):
        """Free-running VCO's L(f) from the held noise and the sensitivity, and the varactor bias's L(f)."""
        frequency, held = self.held_noise(band, vctrl, bias["points"], True)
        # Weight each bias point's white noise at the carrier by the sensitivity of either node
        white = []
        flicker = []
        for k, found in enumerate(held):
            phase = k / len(held)
            gp = float(periodic_at(phases, per_charge, [phase])[0])
            gn = float(periodic_at(phases, per_charge, [phase + 0.5])[0])
            at = lambda d: float(log_interpolate(frequency, d, [CARRIER_HZ])[0])  # noqa: E731
            white.append(weighted_white(gp, gn, at(found["p"]), at(found["n"]), at(found["sum"])))
            flicker.append(flicker_white(frequency, found["sum"])[1])
        rms, mean = cycle_moments(phases, per_charge)
        white_density = float(np.mean(white))
        flicker_k = float(np.mean(flicker))
        omega = 2 * math.pi * frequency_grid
        ssb_white = white_density / (2 * omega ** 2)
        ssb_flicker = mean ** 2 * flicker_k / frequency_grid / (2 * omega ** 2)
        # Bound the varactor gates' FM by Kvco and the noisiest gate
        gates = np.max(held[0]["gates"], axis=0)
        gate_density = log_interpolate(frequency, gates, frequency_grid)
        ssb_gates = kvco ** 2 * gate_density / (2 * frequency_grid ** 2)
        details = {"white_rad2_per_s2_hz": white_density, "flicker_k": flicker_k, "gamma_rms_per_c": rms,
                   "gamma_mean_per_c": mean}
        return ssb_white + ssb_flicker, ssb_gates, details

    # Pump, bias and filter

    def pump_noise_deck(self, vctrl, state, name):
        levels = {"en": 1, "trim2": 1, "trim1": 0, "trim0": 0}
        on = 1 if state == "on" else 0
        levels.update({"up": on, "upb": 1 - on, "dn": on, "dnb": 1 - on})
        return f"""* Curlew pump held {state}, vctrl held at the lock point
.include {self.header}
.include {self.netlist}
vdd vdd 0 {self.vdd}
{self.level_sources(levels)}
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
* Load the other V/R outputs with their receiving diodes
x_vco_load ivr_vco ivr_vco 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
x_out_load ivr_out ivr_out 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
x_div_load ivr_div ivr_div vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
xcp vdd 0 en up upb dn dnb vctrl ivr_cp nbias pbias trim2 trim1 trim0 cp
v_hold vctrl 0 dc {vctrl:.6f} ac 1
h_sense sense 0 v_hold 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) v_hold dec {NOISE_PER_DECADE} {NOISE_START:.3g} {BAND_HIGH * 10:.3g} 1
setplot noise1
set filetype=ascii
write {name}.raw
.endc
.end
"""

    def pump_noise(self, vctrl, duty):
        """(frequency, pump, bias) current densities into vctrl (A^2/Hz), the on state weighted by duty."""
        parts = {}
        for state in ("on", "off"):
            name = f"pump_{state}"
            self.simulate(name, self.pump_noise_deck(vctrl, state, name))
            frequency, columns = read_noise_raw(os.path.join(self.folder, f"{name}.raw"))
            found = group_densities(columns, PUMP_GROUPS)
            if not np.any(found["bias"] > 0):
                raise ValueError(f"{name}: no noise of the bias in its table")
            weight = duty if state == "on" else 1 - duty
            parts[state] = (frequency, weight * (found["pump"] + found["loads"]), weight * found["bias"])
        frequency = parts["on"][0]
        return frequency, parts["on"][1] + parts["off"][1], parts["on"][2] + parts["off"][2]

    def filter_noise(self, vctrl):
        """Open-circuit voltage density at vctrl of the filter with hold open (V^2/Hz)."""
        name = "filter_noise"
        text = f"""* Curlew loop filter noise at vctrl, hold open
.include {self.header}
.include {self.netlist}
vdd vdd 0 {self.vdd}
vlow low 0 0
xfilter vdd 0 vctrl low loop_filter
* Give vctrl its DC through a noiseless 1 GOhm
v_dc dc 0 dc {vctrl:.6f} ac 1
r_dc dc vctrl 1e9 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl) v_dc dec {NOISE_PER_DECADE} {NOISE_START:.3g} {BAND_HIGH * 10:.3g}
setplot noise1
wrdata {name}.txt all
.endc
.end
"""
        self.simulate(name, text)
        table = read_noise_table(os.path.join(self.folder, f"{name}.txt"))
        return table["frequency"], table["onoise_spectrum"] ** 2

    # Digital stages

    def stage_jitter(self):
        """rms jitter of one kit inv_1 stage driving its like: (jitter, white current density, delay, current)."""
        name = "stage"
        stages = " ".join(f"s{k}" for k in range(CHAIN_STAGES + 2))
        chain = "\n".join(f"xc{k} s{k + 1} s{k} vdd 0 sg13g2_inv_1" for k in range(CHAIN_STAGES + 1))
        text = f"""* Kit inverter: trip point, held noise, drive and delay
.include {self.header}
.include {self.netlist}
.include {os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")}
vdd vdd 0 {self.vdd}
* Self-biased inverter for the trip point
xtrip t t vdd 0 sg13g2_inv_1
* Inverter held at the trip point, input and output, loaded by its like
v_in a 0 dc 0
v_out b 0 dc 0 ac 1
xheld b a vdd 0 sg13g2_inv_1
xload c b vdd 0 sg13g2_inv_1
h_sense sense 0 v_out 1
* Chain for the delay
v_chain s0 0 pulse(0 {self.vdd} 0.2n 30p 30p 0.8n 2n)
{chain}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let trip = v(t)
echo "trip_v = $&trip"
alter v_in dc = $&trip
alter v_out dc = $&trip
noise v(sense) v_out dec {NOISE_PER_DECADE} 1e6 1e10
setplot noise1
wrdata {name}.txt all
setplot const
alter v_in dc = 0
op
let up = abs(i(v_out))
echo "up_a = $&up"
alter v_in dc = {self.vdd}
op
let down = abs(i(v_out))
echo "down_a = $&down"
tran 1p {CHAIN_STOP}
let half = {self.vdd / 2}
meas tran rise_delay trig v(s2) val=half fall=1 targ v(s3) val=half rise=1
meas tran fall_delay trig v(s2) val=half rise=1 targ v(s3) val=half fall=1
echo "rise_delay_s = $&rise_delay"
echo "fall_delay_s = $&fall_delay"
.endc
.end
"""
        output = self.simulate(name, text)
        values = echoed(output, ["trip_v", "up_a", "down_a", "rise_delay_s", "fall_delay_s"])
        table = read_noise_table(os.path.join(self.folder, f"{name}.txt"))
        density = float(log_interpolate(table["frequency"], table["onoise_spectrum"] ** 2, [1e9])[0])
        delay = 0.5 * (values["rise_delay_s"] + values["fall_delay_s"])
        current = 0.5 * (values["up_a"] + values["down_a"])
        jitter = edge_jitter(density, delay, current)
        log(f"inv_1 stage: trip {values['trip_v']:.3f} V, {math.sqrt(density) * 1e12:.2f} pA/rtHz, delay "
            f"{delay * 1e12:.1f} ps, drive {current * 1e6:.0f} uA, jitter {jitter * 1e15:.2f} fs")
        return jitter, density, delay, current

    def run(self):
        started = standby_exit.cpu_seconds()
        # Find the lock point and the loop
        band, vctrl, kvco = self.tuning()
        loop_values = self.loop_parameters(vctrl, kvco)

        # Impulse sensitivity of the VCO
        phases, per_charge, checks, bias = self.impulse_sensitivity(band, vctrl)
        qmax = bias["amplitude"] * 2 / ((2 * math.pi / bias["period"]) ** 2 * VCO_COIL_HENRY)
        frequency = grid()

        # Free VCO's noise, the varactor bias's bound
        vco_ssb, gates_ssb, vco_details = self.vco_spectrum(band, vctrl, phases, per_charge, bias, kvco, frequency)

        # Pump, bias and filter
        duty = loop_values["reset_s"] / loop.PERIOD
        pump_frequency, pump_density, bias_density = self.pump_noise(vctrl, duty)
        filter_frequency, filter_density = self.filter_noise(vctrl)

        # Edges of the reference and feedback paths
        stage, _, _, _ = self.stage_jitter()
        reference_jitter = stage * math.sqrt(sum(REFERENCE_STAGES.values()))
        divider_jitter = stage * math.sqrt(sum(DIVIDER_STAGES.values()))

        inputs = {
            "vco": vco_ssb,
            "varactor_bias": gates_ssb,
            "pump": log_interpolate(pump_frequency, pump_density, frequency),
            "bias": log_interpolate(pump_frequency, bias_density, frequency),
            "filter": log_interpolate(filter_frequency, filter_density, frequency),
            "reference": np.full_like(frequency, 10 ** (REFERENCE_DBC / 10)),
            "reference_path": np.full_like(frequency, edge_phase_noise(reference_jitter)),
            "dividers": np.full_like(frequency, edge_phase_noise(divider_jitter)),
        }
        spectra = shaped_spectra(frequency, loop_values, inputs)
        total, each, largest = shares(frequency, spectra)
        total_ssb = sum(spectra.values())
        np.savetxt(os.path.join(self.folder, "phase_noise.txt"),
                   np.column_stack([frequency, total_ssb] + [spectra[s] for s in SOURCES]),
                   header="frequency total " + " ".join(SOURCES), comments="")

        # Print figures
        rms, mean = vco_details["gamma_rms_per_c"] * qmax, vco_details["gamma_mean_per_c"] * qmax
        figures = {"jitter_ps": total * 1e12}
        for name in SOURCES:
            figures[f"jitter_{name}_ps"] = each[name][0] * 1e12
            figures[f"share_{name}_pct"] = each[name][1]
        for offset in REPORT_OFFSETS:
            label = f"{offset / 1e6:g}".replace(".", "p")
            figures[f"pn_{label}mhz_dbc"] = 10 * math.log10(float(log_interpolate(frequency, total_ssb, [offset])[0]))
        figures.update({
            "band": band,
            "divider_band": DIVIDER_BAND[band],
            "vctrl_v": vctrl,
            "kvco_mhz_per_v": kvco / 1e6,
            "icp_ua": loop_values["icp_a"] * 1e6,
            "resistor_kohm": loop_values["resistor_ohm"] / 1e3,
            "c1_pf": loop_values["c1_f"] * 1e12,
            "c2_pf": loop_values["c2_f"] * 1e12,
            "bandwidth_mhz": loop_values["bandwidth_hz"] / 1e6,
            "peaking_db": loop_values["peaking_db"],
            "reset_ps": loop_values["reset_s"] * 1e12,
            "gamma_rms": rms,
            "gamma_mean": mean,
            "qmax_fc": qmax * 1e15,
            "swing_v": bias["amplitude"],
            "kick_fc": KICK_CHARGE * 1e15,
            "kick_shift_max_fs": checks["largest"] * 1e15,
            "kick_ripple_fs": checks["ripple"] * 1e15,
            "kick_linearity_pct": checks["linearity"] * 100,
            "vco_free_pn_1mhz_dbc": 10 * math.log10(float(log_interpolate(frequency, vco_ssb, [1e6])[0])),
            "varactor_bias_free_pn_1mhz_dbc": 10 * math.log10(float(log_interpolate(frequency, gates_ssb, [1e6])[0])),
            "stage_jitter_fs": stage * 1e15,
            "cpu_s": standby_exit.cpu_seconds() - started,
        })
        print(f"estimate: {ESTIMATE}")
        print(f"largest_source: {largest}")
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        Bench().run()
    except (RuntimeError, ValueError, KeyError, OSError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
