#!/usr/bin/env python3
# Block fit for the loop model

import json
import math
import os
import re
import resource
import sys
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ilfd_range  # noqa: E402
import loop  # noqa: E402
import standby_exit  # noqa: E402
import vcodiv  # noqa: E402
from model import measure as traces  # noqa: E402
from model import pll  # noqa: E402
from model.bands import DIVIDER_BAND  # noqa: E402

OPTIONS = loop.OPTIONS
REFERENCE_LOW = 240e6
REFERENCE_HIGH = 250e6
REFERENCE_STEP = 1e6
TRIM = {"trim2": 1, "trim1": 0, "trim0": 0}

# Pump sweep about vmid
PUMP_SPAN = 0.35
PUMP_STEP = 0.05

# Filter impedance sweep
# Start at 10 kHz, the foot of the jitter band: with hold open the hold switch leaks from vctrl to the
# parked vmid divider, about 100 MOhm at the fast-and-hot crossing, which bent the 1 kHz points by
# 5.4% off a pure R-C1-C2 network. The fit measures that leakage in its own deck.
FILTER_START = 10e3
FILTER_STOP = 10e9
FILTER_POINTS_PER_DECADE = 10

# PFD reset run: the second reference edge after the reset is released
PFD_STOP = 10.5e-9
PFD_MEASURE_AFTER = 8.5e-9

# lock_det bisection over the phase error, to a 37.5 ps bracket in five trials over 0.45 to 1.65 ns:
# the one-shot detector's thresholds lie near 0.7 ns at fast and 1.3 ns at slow_cold, and a
# threshold outside fails. A one-shot may start disarmed from the operating point (it did at slow
# and fast_hot), so a first cycle with both edges together arms it and the trial's edges come one
# reference period later. Each delayed edge samples once, 1.9 ns after the later edge at slow_cold,
# so the latest trial, at 1.61 ns, samples 8.5 ns in, and phase_ok has settled before the read.
LOCK_EDGE = 1e-9
LOCK_PERIOD = 4e-9
LOCK_LOW = 0.45e-9
LOCK_HIGH = 1.65e-9
LOCK_STEPS = 5
LOCK_STOP = 9.2e-9
LOCK_READ = 0.2e-9

# Monitor sweep
MONITOR_LOW = 0.1
MONITOR_HIGH = 0.95
MONITOR_STEP = 0.002

# Divider: each lock edge by the range bench's search at fixed frequencies.
# Bisect each edge to 0.25% of the centre, twice the range bench's resolution: the model only asks on
# which side of an edge the VCO lies, and each halving costs one 24 ns lock run.
EDGE_RESOLUTION_PCT = 0.25

# Settled tuning: one run a kept band
# The varactor gates are AC-coupled to the tank and biased through about 30 kOhm, so after the
# start the frequency creeps down as that bias relaxes: 0.15% from the loop bench's probe window
# to settled at typ, with a time constant near 5 ns at typ and fast and 8 ns at slow, where
# waiting it out to 0.01% would take 27 ns or more. So the run waits 5 ns, until the swing has
# built up and one exponential is left, and extrapolates vmid from the four windows after that.
# Windows of 2 ns scatter by under 3 ppm about a fitted exponential at slow, as do those of 1
# to 2.5 ns, since each reads the phase between every other edge.
SETTLE_START = 13e-9
START_WINDOWS = 4
SETTLE_WINDOW = 2e-9
# After a step a faster part dies first; windows from 2.5 ns on follow one exponential
SETTLE_GAP = 2.5e-9
# Read vmid, its two ends, then down from the top in 62.5 mV steps: nine points 62.5 mV apart.
# The first two steps are full ones, read in three windows, that the varactor branch is checked on.
SETTLE_OFFSETS = (-0.25, 0.25, 0.1875, 0.125, 0.0625, -0.0625, -0.125, -0.1875)
FULL_STEPS = 2
# Read each fine step in two windows after a shorter gap, extrapolated with the ratio of the
# band's first full step, which also steps down; its fast part is an eighth of a full step's.
FINE_GAP = 1.0e-9
FINE_WINDOWS = 2
# Run on past each point's last window so that the edges around its end are the point's
SETTLE_TAIL = 0.3e-9
# Successive differences of a settling exponential shrink; a ratio beyond this is refused: a time
# constant over 23.7 ns, as a ratio of 0.9 was over windows of 2.5 ns
SETTLE_RATIO = 0.9 ** (SETTLE_WINDOW / 2.5e-9)
# A fitted exponential may miss the windows by this fraction of their largest difference
MISFIT = 0.2
# Differences this small (relative) are taken as settled whatever their ratio
SETTLE_FLOOR = 2e-6

# Sections that the loop scope leaves out
# Varactor branch: AC run of the clock path at the lock point, fitted up to 300 MHz
BRANCH_START = 1e5
BRANCH_STOP = 1e10
BRANCH_POINTS_PER_DECADE = 20
BRANCH_FIT_STOP = 3e8
BRANCH_MISFIT = 0.03
BRANCH_DROP = 0.01
GATES = ("gp0", "gp1", "gp2", "gn0", "gn1", "gn2")
# The running VCO and the AC run may differ by this share before the running one is taken
BRANCH_AGREEMENT = 0.2

OPTIONAL_SECTIONS = {"lock_det": ("threshold_s",), "monitor": ("low_v", "high_v"), "release": ("early_s", "late_s")}
SCOPES = ("plant", "loop")

# Release run: the loop bench's release, then as many more as the standby exit bench makes, each a
# reference period and a quarter div_clk period after the one before, so that the captured div_clk
# edges spread over the period and bracket the capture threshold as that bench's do
RELEASES = standby_exit.RELEASES
SECOND_HOLD = 0.48
SECOND_RELEASE = 0.73
RELEASE_TAIL = 0.5


def log(message):
    print(f"fit: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of this script and the simulations it ran."""
    return standby_exit.cpu_seconds()


class Ledger:
    """CPU time of this script and its simulations, charged to the fit's parts in turn."""

    def __init__(self, clock=cpu_seconds):
        self.clock = clock
        self.mark = clock()
        self.parts = {}

    def charge(self, part):
        """Charge the CPU time since the last charge to part."""
        now = self.clock()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.mark
        self.mark = now

    def summary(self):
        return ", ".join(f"{part} {seconds:.0f} s" for part, seconds in self.parts.items())


# Readings

def readings(output, names):
    """Values printed as "name = number"; a missing, repeated-garbled or non-finite one fails."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no reading {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"reading {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"reading {name} = {found[name]} is not finite")
        values[name] = value
    return values


def includes(bench):
    return f".include {bench.header}\n.include {bench.netlist}"


# Filter

def filter_impedance(hertz, resistor, c1, c2):
    """Impedance of R in series with C1, C2 across both."""
    s = 2j * math.pi * np.asarray(hertz, dtype=float)
    return 1 / (s * c2 + 1 / (resistor + 1 / (s * c1)))


def fit_filter(hertz, impedance, iterations=30):
    """(R, C1, C2) of R in series with C1, C2 across both, from complex impedances.

    Starts from the low-frequency capacitance, the high-frequency capacitance and the
    real plateau, then refines all three by Gauss-Newton on the relative error.
    """
    hertz = np.asarray(hertz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if hertz.size < 4 or hertz.size != impedance.size:
        raise ValueError(f"{hertz.size} frequencies and {impedance.size} impedances, need 4 or more of each")
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(impedance)) and np.all(impedance != 0)):
        raise ValueError("impedance is not finite")
    order = np.argsort(hertz)
    hertz, impedance = hertz[order], impedance[order]

    # Start from the asymptotes
    if not (impedance[0].imag < 0 and impedance[-1].imag < 0):
        raise ValueError("filter impedance has no capacitive ends")
    total = -1 / (2 * math.pi * hertz[0] * impedance[0].imag)
    c2 = -1 / (2 * math.pi * hertz[-1] * impedance[-1].imag)
    resistor = float(np.max(impedance.real))
    if not (resistor > 0 and total > c2 > 0):
        raise ValueError("filter impedance has no series resistor and capacitor")
    guess = np.log([resistor, total - c2, c2])

    # Refine on the relative error, parameters in logarithms
    def residual(logs):
        error = (filter_impedance(hertz, *np.exp(logs)) - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    for _ in range(iterations):
        base = residual(guess)
        jacobian = np.stack([(residual(guess + step) - base) / 1e-6 for step in np.eye(3) * 1e-6], axis=1)
        change = np.linalg.lstsq(jacobian, -base, rcond=None)[0]
        guess = guess + np.clip(change, -1, 1)
        if np.max(np.abs(change)) < 1e-9:
            break
    resistor, c1, c2 = (float(v) for v in np.exp(guess))
    worst = float(np.max(np.abs(residual(guess))))
    if worst > 0.05:
        raise ValueError(f"filter fit misses the impedance by {worst * 100:.1f}%")
    return resistor, c1, c2


def filter_deck(bench):
    return f"""* Curlew loop filter impedance and hold voltage
{includes(bench)}
vdd vdd 0 {bench.vdd}
vlow low 0 0
vhigh high 0 {bench.vdd}
* Probe one filter with hold open, hold another at vmid
vprobe probe 0 dc {bench.vmid} ac 1
vsense probe node 0
xfilter vdd 0 node low loop_filter
xheld vdd 0 held high loop_filter
cheld held 0 10f
.control
set num_threads=1
op
let vmid = v(held)
echo "vmid_v = $&vmid"
ac dec {FILTER_POINTS_PER_DECADE} {FILTER_START} {FILTER_STOP}
let hz = real(frequency)
let z = 1 / i(vsense)
let zr = real(z)
let zi = imag(z)
let count = length(hz)
echo "points = $&count"
let k = 0
while k < count
  let f_k = hz[k]
  let r_k = zr[k]
  let i_k = zi[k]
  echo "hz_$&k = $&f_k"
  echo "zr_$&k = $&r_k"
  echo "zi_$&k = $&i_k"
  let k = k + 1
end
.endc
.end
"""


def measure_filter(bench):
    output = bench.simulate("filter", filter_deck(bench))
    count = int(readings(output, ["points"])["points"])
    if count < 4:
        raise ValueError(f"filter sweep has {count} points")
    names = [f"{p}_{k}" for k in range(count) for p in ("hz", "zr", "zi")]
    values = readings(output, names + ["vmid_v"])
    hertz = [values[f"hz_{k}"] for k in range(count)]
    impedance = [complex(values[f"zr_{k}"], values[f"zi_{k}"]) for k in range(count)]
    resistor, c1, c2 = fit_filter(hertz, impedance)
    return {"resistor_ohm": resistor, "c1_f": c1, "c2_f": c2}, values["vmid_v"]


# Pump

def pump_deck(bench):
    low = bench.vmid - PUMP_SPAN
    count = int(round(2 * PUMP_SPAN / PUMP_STEP)) + 1
    points = "\n".join(f"""alter vsweep = {low + k * PUMP_STEP:.6f}
op
let up = -i(vsense_up)
let dn = i(vsense_dn)
let held = v(held)
echo "vctrl_{k} = $&held"
echo "up_{k} = $&up"
echo "dn_{k} = $&dn"
destroy all""" for k in range(count))
    return f"""* Curlew pump currents against vctrl
{includes(bench)}
vsupply vdd 0 {bench.vdd}
vloads loadsupply 0 {bench.vdd}
vsweep held 0 {bench.vmid}
vsense_up held up_side 0
rhold_up up_side vctrl_up 10
vsense_dn held dn_side 0
rhold_dn dn_side vctrl_dn 10
vhigh high_source 0 {bench.vdd}
vlow low_source 0 0
rhigh high_source high 100
rlow low_source low 100
* Hold up on at icp_trim = 4
xbias_up vdd 0 high nbias_up pbias_up vco_up div_up cp_up out_up bias_cgm
xcp_up vdd 0 high high low low high vctrl_up cp_up nbias_up pbias_up high low low cp
* Hold dn on at icp_trim = 4
xbias_dn vdd 0 high nbias_dn pbias_dn vco_dn div_dn cp_dn out_dn bias_cgm
xcp_dn vdd 0 high low high high low vctrl_dn cp_dn nbias_dn pbias_dn high low low cp
* Load the other V/R outputs with their receiving diodes
xvco_up vco_up vco_up 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_up out_up out_up 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_up div_up div_up loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1
xvco_dn vco_dn vco_dn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_dn out_dn out_dn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_dn div_dn div_dn loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1
.control
set num_threads=1
{points}
.endc
.end
"""


def measure_pump(bench):
    output = bench.simulate("pump", pump_deck(bench))
    count = int(round(2 * PUMP_SPAN / PUMP_STEP)) + 1
    values = readings(output, [f"{p}_{k}" for k in range(count) for p in ("vctrl", "up", "dn")])
    pump = {"vctrl_v": [values[f"vctrl_{k}"] for k in range(count)],
            "up_a": [values[f"up_{k}"] for k in range(count)],
            "down_a": [values[f"dn_{k}"] for k in range(count)]}
    for name in ("up_a", "down_a"):
        if min(pump[name]) <= 0:
            raise ValueError(f"pump {name} is not a current into the right node: {min(pump[name]):.3g} A")
    return pump


# PFD

def pfd_deck(bench):
    vdd = bench.vdd
    return f"""* Curlew PFD reset pulse, loaded by the pump
{includes(bench)}
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rref refs ref 1k
vfb fbs 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rfb fbs fb 1k
vrst rsts 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
rrst rsts rst 1k
xdut vdd 0 ref fb rst up upb dn dnb pfd
* Load with lock_det and the pump on their own supplies, vctrl held at vmid
vsupl vddl 0 {vdd}
xlock vddl 0 ref fb up dn phase_ok lock_det
vsupp vddp 0 {vdd}
xbias vddp 0 vddp nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xcp vddp 0 vddp up upb dn dnb vctrl ivr_cp nbias pbias vddp 0 0 cp
vmid mid 0 {bench.vmid}
rmid mid vctrl 10
xvco ivr_vco ivr_vco 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout ivr_out ivr_out 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv ivr_div ivr_div vddp vddp sg13_lv_pmos w=16u l=1u ng=1 m=1
.option method=trap
.control
set num_threads=1
tran 10p {PFD_STOP}
let vh = {vdd / 2}
* Take the pulses on the two vctrl switch gates, upb and dn
meas tran upw trig v(upb) val=vh fall=1 td={PFD_MEASURE_AFTER} targ v(upb) val=vh rise=1 td={PFD_MEASURE_AFTER}
meas tran dnw trig v(dn) val=vh rise=1 td={PFD_MEASURE_AFTER} targ v(dn) val=vh fall=1 td={PFD_MEASURE_AFTER}
echo "up_width_s = $&upw"
echo "dn_width_s = $&dnw"
.endc
.end
"""


def measure_pfd(bench):
    values = readings(bench.simulate("pfd", pfd_deck(bench)), ["up_width_s", "dn_width_s"])
    reset = (values["up_width_s"] + values["dn_width_s"]) / 2
    if not 0 < reset < 2e-9:
        raise ValueError(f"PFD reset pulse {reset * 1e12:.0f} ps")
    return reset


# lock_det

def bisect_thresholds(trial, low=LOCK_LOW, high=LOCK_HIGH, steps=LOCK_STEPS):
    """(lead, lag) phase errors where phase_ok falls, both bisected in the same runs.

    trial(lead, lag) returns (ok at that lead, ok at that lag). A threshold that the bisection
    pushes to an end of [low, high] lies outside it, and fails.
    """
    brackets = [[low, high], [low, high]]
    for _ in range(steps):
        middles = [(a + b) / 2 for a, b in brackets]
        oks = trial(*middles)
        for bracket, middle, ok in zip(brackets, middles, oks):
            bracket[0 if ok else 1] = middle
    found = []
    for name, (inside, outside) in zip(("lead", "lag"), brackets):
        if inside == low or outside == high:
            raise ValueError(f"phase_ok {name} threshold is outside {low * 1e12:.0f} to {high * 1e12:.0f} ps")
        found.append((inside + outside) / 2)
    return tuple(found)


def lock_edges(vdd, edge):
    """PWL points: an arming cycle at LOCK_EDGE, low for its second half, then a rise at edge."""
    fall = LOCK_EDGE + LOCK_PERIOD / 2
    if not edge > fall + 40e-12:
        raise ValueError(f"trial edge at {edge * 1e9:.3f} ns lands before the arming cycle ends")
    points = [(0, 0), (LOCK_EDGE, 0), (LOCK_EDGE + 40e-12, vdd), (fall, vdd), (fall + 40e-12, 0),
              (edge, 0), (edge + 40e-12, vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def lock_deck(bench, lead, lag):
    vdd = bench.vdd
    copies = []
    trial_edge = LOCK_EDGE + LOCK_PERIOD
    for name, reference, feedback in (("lead", trial_edge, trial_edge + lead), ("lag", trial_edge + lag, trial_edge)):
        copies.append(f"""* Reference {name}s by {abs(feedback - reference) * 1e12:.1f} ps in its own copy, after an arming cycle
vref_{name} refs_{name} 0 pwl({lock_edges(vdd, reference)})
rref_{name} refs_{name} ref_{name} 1k
vfb_{name} fbs_{name} 0 pwl({lock_edges(vdd, feedback)})
rfb_{name} fbs_{name} fb_{name} 1k
xpfd_{name} vdd 0 ref_{name} fb_{name} rst up_{name} upb_{name} dn_{name} dnb_{name} pfd
cup_{name} up_{name} 0 4f
cupb_{name} upb_{name} 0 4f
cdn_{name} dn_{name} 0 4f
cdnb_{name} dnb_{name} 0 4f
xlock_{name} vdd 0 ref_{name} fb_{name} up_{name} dn_{name} ok_{name} lock_det
xsync_{name} sq_{name} sqn_{name} 0 ok_{name} vdd vdd 0 sg13g2_dfrbp_1""")
    body = "\n".join(copies)
    return f"""* Curlew lock_det threshold trial
{includes(bench)}
vsup vdd 0 {vdd}
* Hold the PFD in reset until just before the first edge
vrst rsts 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
rrst rsts rst 1k
{body}
.option method=trap
.control
set num_threads=1
tran 20p {LOCK_STOP}
meas tran lead_ok min v(ok_lead) from={LOCK_STOP - LOCK_READ} to={LOCK_STOP}
meas tran lag_ok min v(ok_lag) from={LOCK_STOP - LOCK_READ} to={LOCK_STOP}
echo "lead_ok_v = $&lead_ok"
echo "lag_ok_v = $&lag_ok"
.endc
.end
"""


def measure_lock_det(bench):
    runs = []

    def trial(lead, lag):
        name = f"lock_det{len(runs)}"
        values = readings(bench.simulate(name, lock_deck(bench, lead, lag)), ["lead_ok_v", "lag_ok_v"])
        oks = tuple(values[k] > bench.vdd / 2 for k in ("lead_ok_v", "lag_ok_v"))
        runs.append((lead, lag, oks))
        log(f"{name}: lead {lead * 1e12:.0f} ps {'ok' if oks[0] else 'low'}, "
            f"lag {lag * 1e12:.0f} ps {'ok' if oks[1] else 'low'}")
        return oks

    return bisect_thresholds(trial)


# Monitor

def monitor_deck(bench):
    vdd = bench.vdd
    return f"""* Curlew vctrl_mon thresholds
{includes(bench)}
vsupply vdd 0 {vdd}
vloads loadsupply 0 {vdd}
vhalf half 0 {vdd / 2}
venable enable_source 0 {vdd}
renable enable_source en 1k
xbias vdd 0 en nbias pbias vco_node div_node cp_node out_node bias_cgm
xvco vco_node vco_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcp cp_node cp_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout out_node out_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv div_node div_node loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1
vsweep vctrl 0 {vdd / 2}
xmonitor vdd 0 en nbias vctrl hi lo vctrl_mon
chi hi 0 5f
clo lo 0 5f
.control
set num_threads=1
* Sweep up for hi, down for lo, each from the other side's state
dc vsweep {MONITOR_LOW * vdd} {MONITOR_HIGH * vdd} {MONITOR_STEP}
meas dc high_v when v(hi)={vdd / 2} rise=1
echo "high_v = $&high_v"
dc vsweep {MONITOR_HIGH * vdd} {MONITOR_LOW * vdd} {-MONITOR_STEP}
meas dc low_v when v(lo)={vdd / 2} rise=1
echo "low_v = $&low_v"
.endc
.end
"""


def measure_monitor(bench):
    values = readings(bench.simulate("monitor", monitor_deck(bench)), ["low_v", "high_v"])
    if not 0 < values["low_v"] < values["high_v"] < bench.vdd:
        raise ValueError(f"monitor thresholds {values['low_v']:.3f} and {values['high_v']:.3f} V out of order")
    return {"low_v": values["low_v"], "high_v": values["high_v"]}


# VCO

def search_references(low=REFERENCE_LOW, high=REFERENCE_HIGH, step=REFERENCE_STEP):
    count = int(round((high - low) / step))
    return [low + k * step for k in range(count + 1)]


class UnknownBand(Exception):
    """The search asked for a band that has not been probed."""

    def __init__(self, code):
        super().__init__(f"band {code} is not probed")
        self.code = code


def chip_view(hertz):
    """A run's reading as the chip's tank runs: the runs read it slow by their step (pll.tank_hz)."""
    return pll.tank_hz(hertz, loop.TRANSISTOR_STEP)


def search_bands(bench, references, settled=None, views=(None,)):
    """Bands kept over the references, every band a search visits probed at vmid once.

    settled, when given, holds the frequency at vmid of the bands already tuned, which the search
    reads in place of their probes. Each reference's search stops at the first band it has no
    reading for; the bands so asked are probed together, a round a deck, until no search asks.
    A band that a search would visit only after an unknown one is never guessed, so every probe
    is one that the search on measured values visits. views maps the readings before each
    search (None: as read); the kept bands are those of every view.
    """
    settled = settled or {}

    class Recorder:
        def __init__(self, view):
            self.view = view

        def __len__(self):
            return 16

        def __getitem__(self, code):
            if code in settled:
                value = settled[code]
            elif code in bench.at_vmid:
                value = bench.at_vmid[code]
            else:
                raise UnknownBand(code)
            return value if self.view is None else self.view(value)

    while True:
        asked, kept = set(), {}
        for reference in references:
            for view in views:
                try:
                    found = vcodiv.kept_bands(Recorder(view), [reference])
                except UnknownBand as unknown:
                    asked.add(unknown.code)
                    continue
                for band, where in found.items():
                    kept.setdefault(band, []).extend(where)
        if not asked:
            return kept
        codes = sorted(asked)
        rounds = getattr(bench, "probe_rounds", 0)
        bench.probe_rounds = rounds + 1
        log(f"probing bands {codes} at vmid")
        hertz = bench.frequencies(f"vmid{rounds}", [(code, bench.vmid) for code in codes])
        bench.at_vmid.update(zip(codes, hertz))


def search_and_tune(bench, references, vmid, running=None, ledger=None, views=(None,)):
    """(kept bands, tuned tables, smallest swing) once the search on the tuned bands' settled points
    keeps no band that is not tuned.

    The search first runs on the short probes, which read high; on the settled points it may
    visit or keep other bands, so it runs again until it settles. It reads each tuned band as the
    model does, through its tuning curve at the measured vmid, in each of views (search_bands).
    """
    tables, swings = {}, []
    while True:
        settled = {b: pll.Tuning(v, h, b).frequency(vmid) for b, (v, h) in tables.items()}
        kept = search_bands(bench, references, settled, views)
        if ledger:
            ledger.charge("vmid probes")
        new = sorted(set(kept) - set(tables))
        if not new:
            return sorted(kept), tables, min(swings)
        log(f"bands {new} kept, tuning them")
        found, swing = measure_tuning(bench, new, running)
        if ledger:
            ledger.charge("tuning")
        tables.update(found)
        swings.append(swing)


def settled_value(*windows, floor=SETTLE_FLOOR, limit=SETTLE_RATIO):
    """Final value of equal successive windows of a settling exponential.

    The means of equal successive windows of a + b r^t form a geometric series a + c q^k. Three
    windows give a by Aitken's extrapolation, exact for one exponential; more are fitted by least
    squares over q. A ratio q outside 0 to limit is not one settling exponential, and fails.
    """
    values = np.array([float(v) for v in windows])
    if values.size < 3:
        raise ValueError(f"{values.size} settling windows, need 3")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"settling windows {list(values)} are not finite")
    shown = ", ".join(f"{v:.6g}" for v in values)
    steps = np.diff(values)
    if np.max(np.abs(steps)) <= floor * np.max(np.abs(values)):
        return float(values[-1])

    # Take Aitken's extrapolation of three windows
    if values.size == 3:
        ratio = steps[1] / steps[0] if steps[0] else math.inf
        if not 0 < ratio < limit:
            raise ValueError(f"windows {shown} are not settling (difference ratio {ratio:.3g})")
        return float(values[2] + steps[1] * ratio / (1 - ratio))

    # Fit a + c q^k over a grid of q, then refine by golden section
    k = np.arange(values.size)

    def misfit(q):
        basis = np.stack([np.ones(values.size), q ** k], axis=1)
        coefficients = np.linalg.lstsq(basis, values - values[-1], rcond=None)[0]
        return float(np.sum((basis @ coefficients - values + values[-1]) ** 2)), coefficients[0] + values[-1]

    grid = np.linspace(0.01, 0.99, 99)
    best = int(np.argmin([misfit(q)[0] for q in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if misfit(a)[0] < misfit(b)[0]:
            high = b
        else:
            low = a
    ratio = (low + high) / 2
    error, final = misfit(ratio)
    if not 0 < ratio < limit:
        raise ValueError(f"windows {shown} are not settling (fitted ratio {ratio:.3g})")
    if math.sqrt(error / values.size) > MISFIT * np.max(np.abs(steps)):
        raise ValueError(f"windows {shown} are not settling (no exponential fits them)")
    return float(final)


def fine_value(first, second, ratio, floor=SETTLE_FLOOR):
    """Final value of a fine step from its two windows and the ratio of a full step's windows."""
    values = [float(first), float(second), float(ratio)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"fine step windows {values[:2]} or ratio {values[2]} are not finite")
    if not 0 <= ratio < SETTLE_RATIO:
        raise ValueError(f"fine step: ratio {ratio:.3g} is not a settling one")
    return second + (second - first) * ratio / (1 - ratio)


def settle_schedule(vmid, offsets=SETTLE_OFFSETS, start=SETTLE_START, window=SETTLE_WINDOW, gap=SETTLE_GAP):
    """(vctrl steps [(time, volts)], windows {point: [(start, stop)]}, stop) of one band's run.

    vmid is read in four windows closing the wait, each full step's point in three windows after
    its step and each fine step's in two after a shorter gap; each point's last window ends
    SETTLE_TAIL before the next step.
    """
    steps = [(0.0, vmid)]
    windows = {0: [(start - (START_WINDOWS - k) * window, start - (START_WINDOWS - k - 1) * window)
                   for k in range(START_WINDOWS)]}
    time = start + SETTLE_TAIL
    for index, offset in enumerate(offsets, 1):
        steps.append((time, vmid + offset))
        full = index <= FULL_STEPS
        first = time + (gap if full else FINE_GAP)
        count = 3 if full else FINE_WINDOWS
        windows[index] = [(first + k * window, first + (k + 1) * window) for k in range(count)]
        time = first + count * window + SETTLE_TAIL
    return steps, windows, time


def window_frequencies(edges, windows):
    """Mean frequency over each (start, stop) window, from the phase that the rising edges give.

    The phase is interpolated between every other edge, which cancels the ILFD's pull that
    alternates from one VCO cycle to the next, and makes equal windows exactly equal.
    """
    pairs = np.asarray(edges, dtype=float)[::2]
    values = []
    for start, stop in windows:
        if pairs.size < 2 or not pairs[0] <= start < stop <= pairs[-1]:
            raise ValueError(f"no oscillator edges around {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        phase = []
        for time in (start, stop):
            k = min(int(np.searchsorted(pairs, time, side="right")) - 1, pairs.size - 2)
            phase.append(2 * (k + (time - pairs[k]) / (pairs[k + 1] - pairs[k])))
        if phase[1] - phase[0] < 4:
            raise ValueError(f"{phase[1] - phase[0]:.1f} oscillator cycles in {start * 1e9:.2f} to "
                             f"{stop * 1e9:.2f} ns")
        values.append(float((phase[1] - phase[0]) / (stop - start)))
    return values


def settled_points(edges, vmid, offsets=SETTLE_OFFSETS):
    """[(vctrl, hertz)] of one band's run, each point extrapolated from its windows."""
    _, windows, _ = settle_schedule(vmid, offsets)
    points = []
    ratio = None
    for index, offset in enumerate((0.0,) + tuple(offsets)):
        try:
            values = window_frequencies(edges, windows[index])
            if index <= FULL_STEPS:
                points.append((vmid + offset, settled_value(*values)))
            else:
                points.append((vmid + offset, fine_value(*values, ratio)))
        except ValueError as error:
            raise ValueError(f"at vmid {offset:+.4f} V: {error}") from None

        # Take the first full step's ratio for the fine steps; a settled one gives zero
        if index == 1:
            differences = np.diff(values)
            flat = np.max(np.abs(differences)) <= SETTLE_FLOOR * np.max(np.abs(values))
            ratio = 0.0 if flat else float(differences[1] / differences[0])
    return points


def settled_deck(bench, band, steps, stop, step=loop.TRANSISTOR_STEP):
    """The loop bench's oscillator deck for one band, vctrl stepped, tank waves written."""
    codes = bench.codes(band, DIVIDER_BAND[band])
    points = []
    for time, volts in steps:
        if points:
            points.append((time, points[-1][1]))
        points.append((time + loop.EDGE if time else 0.0, volts))
    wave = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    return f"""* Curlew VCO tuning, settled
{bench.includes()}
{OPTIONS}
vdd vdd 0 {bench.vdd}
{bench.level_sources(codes)}
{bench.level_sources({"en": 1})}
v_vctrl vctrl_drive 0 pwl({wave})
r_vctrl vctrl_drive vctrl 100
* Hold vctrl as the filter's C2 does; without it the operating point fails at fast
c_vctrl vctrl 0 0.5p
* Hold div16 in reset: it then switches nothing, which saves a fifth of the run and moves the
* VCO by under 2 ppm (8.5 ns runs at typ, band 12); its clock input still loads ilfd_buf
{loop.clock_top("vdd")}
.ic v(xclock.vco_p)={bench.vdd + 0.02} v(xclock.vco_n)={bench.vdd - 0.02}
.control
set num_threads=1
set numdgt=12
save v(xclock.vco_p) v(xclock.vco_n)
tran 1p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata tank.txt v(xclock.vco_p) v(xclock.vco_n)
.endc
.end
"""


def tank_run(bench, name, band, steps, stop, step=loop.TRANSISTOR_STEP):
    """(time, positive, negative, rising edges of the tank) of one settled run."""
    folder = os.path.join(bench.folder, name)
    os.makedirs(folder, exist_ok=True)
    bench.simulate(name, settled_deck(bench, band, steps, stop, step), folder)
    data = traces.read_wrdata(os.path.join(folder, "tank.txt"), ["v(xclock.vco_p)", "v(xclock.vco_n)"])
    t, positive, negative = data["time"], data["v(xclock.vco_p)"], data["v(xclock.vco_n)"]
    return t, positive, negative, traces.crossings(t, positive - negative, 0.0, "rise")



def measure_tuning(bench, bands, running=None):
    """Settled tuning points on each band, with the smallest tank swing and its common mode.

    Each band runs once: vmid after the start has settled, then every other point read by
    extrapolation from three windows after its step. The table holds these points only; the
    band search's short vmid probe is not among them. running, when given, collects the time
    constants and instant fractions of each band's first two steps (running_branch) for the varactor branch.
    """
    steps, windows, stop = settle_schedule(bench.vmid)
    tables = {}
    swings = []
    for band in bands:
        t, positive, negative, edges = tank_run(bench, f"tuning{band}", band, steps, stop)
        points = settled_points(edges, bench.vmid)
        if running is not None:
            for index in range(1, FULL_STEPS + 1):
                running.setdefault(band, []).append(running_branch(points[index - 1][1], window_frequencies(edges, windows[index]),
                                              points[index][1]))

        # Take the swing in each point's last window
        for index in windows:
            start, end = windows[index][-1]
            swings.append(vcodiv.side_swing(t, positive, negative, start, end))
        points.sort()
        volts = [p[0] for p in points]
        values = [p[1] for p in points]
        if any(b <= a for a, b in zip(values, values[1:])):
            raise ValueError(f"band {band}: frequency does not rise with vctrl: {values}")
        log(f"band {band} settled: " + ", ".join(f"{f / 1e9:.5f} GHz at {v:.3f} V" for v, f in points))
        tables[band] = (volts, values)
    return tables, min(swings)


def slope_at(volts, hertz, at):
    """Tuning slope at a control voltage from the points about it."""
    return float(np.interp(at, volts, np.gradient(np.asarray(hertz), np.asarray(volts))))


# Divider

class LockRuns:
    """A bench seen as the range bench for its free runs and lock runs, with stress left out.

    Every attribute it lacks comes from the bench, so its decks take the bench's header and netlist.
    """

    divider_top = vcodiv.Bench.divider_top
    divider_deck = vcodiv.Bench.divider_deck
    divider_locked = vcodiv.Bench.divider_locked
    free_centres = ilfd_range.Bench.free_centres

    def __init__(self, bench):
        self.bench = bench
        self.deck_count = 0
        self.trials = 0

    def __getattr__(self, name):
        return getattr(self.bench, name)

    def devices(self, top, files):
        return []

    def note_stress(self, found, waves, run):
        pass

    def lap(self, part):
        pass


def code_edges(is_locked, code, centre, found, default, resolution=EDGE_RESOLUTION_PCT):
    """{low, high} lock edges of one code, in input frequency, by the range bench's search.

    is_locked(side, hertz) judges one fixed-frequency run. found holds each side's offsets (%)
    of the codes measured before, which guess this code's; this code's are added to it.
    """
    edges = {}
    for side in ("low", "high"):
        first = not found[side]
        guess = ilfd_range.offset_guess(found[side], code, default)
        step = ilfd_range.FIRST_STEP_PCT if first else ilfd_range.LATER_STEP_PCT
        try:
            inside, outside, trials = ilfd_range.edge_search(
                lambda offset, side=side: is_locked(side, ilfd_range.edge_frequency(side, centre, offset)),
                guess, step, resolution)
        except ValueError as failure:
            raise ValueError(f"div_band {code} {side} edge: {failure}") from failure
        found[side][code] = inside
        edges[side] = ilfd_range.edge_frequency(side, centre, inside)
        log(f"div_band {code} {side} edge: locked {inside:.3f}%, free {outside:.3f}% from "
            f"{centre / 1e9:.4f} GHz, {edges[side] / 1e9:.4f} GHz, {trials} runs")
    return edges


def measure_divider(bench, swing, middle, needed):
    """Free-running frequency and both lock edges of each needed div_band, in input frequency.

    The free-running frequencies are the range bench's centres, all codes in one deck. Each edge
    comes from fixed-frequency runs at the smallest tuned swing, judged as the VCO-and-divider
    bench judges them and sought as the range bench seeks them, about that centre.
    """
    # Run every code free behind the drive's source resistance at 8 GHz
    runs = LockRuns(bench)
    centres = runs.free_centres({"hertz": 8e9, "middle": middle})
    default = vcodiv.row_bound(ilfd_range.RANGE_ROW, ilfd_range.LIMITS) / 2
    found = {"low": {}, "high": {}}
    codes = {}
    for code in needed:
        free = centres.get(code)
        if not (isinstance(free, float) and math.isfinite(free) and free > 0):
            raise ValueError(f"div_band {code}: no free-running frequency to search about: {free!r}")

        def is_locked(side, hertz, code=code):
            runs.trials += 1
            name = f"lock_c{code}_{side}_{runs.trials}"
            return runs.divider_locked(name, code, hertz, swing, middle)

        edges = code_edges(is_locked, code, free, found, default)
        log(f"div_band {code}: locks {edges['low'] / 1e9:.4f} to {edges['high'] / 1e9:.4f} GHz, "
            f"free {free / 1e9:.4f} GHz")
        codes[str(code)] = {"low_hz": edges["low"], "high_hz": edges["high"], "free_hz": free}
    return codes


# Release

def release_schedule(period=loop.PERIOD, shift=standby_exit.CLOCK_SHIFT, count=RELEASES):
    """[(div_rst fall, releasing edge, div_rst rise)], the reference shifts, and the stop time.

    Each release after the first comes a period and shift after the one before; div_rst rises
    SECOND_HOLD of a period after a release and falls again SECOND_RELEASE of a period after it,
    and the reference moves by shift between the two.
    """
    if count < 2:
        raise ValueError(f"{count} releases: the capture threshold needs at least two")
    edges = [loop.DIVIDER_RELEASE + k * (period + shift) for k in range(count)]
    falls = [loop.RELEASE_COMMAND] + [edge + SECOND_RELEASE * period for edge in edges[:-1]]
    rises = [edge + SECOND_HOLD * period for edge in edges[:-1]] + [edges[-1] + RELEASE_TAIL * period]
    shifts = [((SECOND_HOLD + SECOND_RELEASE) / 2 * period + edge, shift) for edge in edges[:-1]]
    return list(zip(falls, edges, rises)), shifts, rises[-1]


# Solve standby and release operating points by direct iteration and gmin stepping alone: at fast
# and at the slow-and-cold crossing the default fallback to source stepping and a transient
# operating point failed with the timestep too small.
OP_STEPS = "optran 0 1 0 0 1n 0"


def release_deck(bench, band, vctrl, releases, shifts, stop):
    vdd = bench.vdd
    levels = dict(bench.codes(band, DIVIDER_BAND[band]))
    levels.update({"en": 1, "en_vco": 1, "en_div": 1, "en_cp": 1, "en_out": 1, "hold": 0})
    levels.update(TRIM)
    hold = [(0.0, vdd)]
    for fall, _, rise in releases:
        hold += [(fall, vdd), (fall + loop.EDGE, 0.0), (rise, 0.0), (rise + loop.EDGE, vdd)]
    hold_pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in hold)
    wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in standby_exit.reference_points(vdd, stop, shifts))
    waves = " ".join(standby_exit.WAVES)
    return f"""* Curlew release, {len(releases)} releases a quarter div_clk period apart
{bench.includes()}
{OPTIONS}
vdd vdd 0 {vdd}
{bench.level_sources(levels)}
v_div_rst div_rst_drive 0 pwl({hold_pwl})
r_div_rst div_rst_drive div_rst 1k
v_ref ref_drive 0 pwl({wave})
r_ref ref_drive ref 50
{loop.ANALOG_TOP}
.ic v(vctrl)={vctrl} v(xana.xfilter.zero)={vctrl} v(xana.xclock.vco_p)={vdd + 0.02} v(xana.xclock.vco_n)={vdd - 0.02}
.control
set num_threads=1
set numdgt=12
save {waves}
{OP_STEPS}
tran 1p {stop} 0 {standby_exit.EXIT_STEP}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {waves}
.endc
.end
"""


def release_offsets(data, releases, vdd):
    """(offsets, waits, div_clk periods) of each release, as the standby exit bench reads them."""
    t = data["time"]
    half = vdd / 2
    edges = {name: traces.crossings(t, data[name], half, "rise") for name in standby_exit.WAVES[:5]}
    holds = traces.crossings(t, data["v(xana.div_hold)"], half, "fall")
    armed = traces.crossings(t, data["v(xana.xclock.xdiv16.x1.a)"], half, "fall")
    vco_edges = traces.crossings(t, data["v(clkp)"] - data["v(clkn)"], 0.0, "rise")
    q1_edges = traces.crossings(t, data["v(xana.xclock.xdiv16.q1)"], half, "rise")
    offsets, waits, periods = [], [], []
    for index, (fall, edge, _) in enumerate(releases):
        release = min((h for h in holds if h > fall), default=None)
        if release is None or release > edge + loop.PERIOD / 2:
            raise ValueError(f"release {index}: div_hold did not fall after {edge * 1e9:.3f} ns")
        period = standby_exit.check_locked(edges["v(xana.xclock.div_clk)"], vco_edges,
                                           release - standby_exit.RUNNING_SPAN, release)
        offset, compared = standby_exit.first_edge(edges["v(xana.ref_int)"], edges["v(xana.fb_int)"], release)
        a_fall = min((a for a in armed if a > release), default=None)
        first_q1 = min((q for q in q1_edges if q > release), default=None)
        if a_fall is None or first_q1 is None:
            raise ValueError(f"release {index}: the divider's first stage never left reset")
        wait, _ = standby_exit.capture_wait(edges["v(xana.xclock.div_clk)"], a_fall, first_q1, compared + offset)
        log(f"release {index} at {release * 1e9:.3f} ns: first edge {offset * 1e12:.0f} ps, "
            f"div_clk wait {wait * 1e12:.0f} ps")
        offsets.append(offset)
        waits.append(wait)
        periods.append(period)
    return offsets, waits, periods


def measure_release(bench, band, vctrl):
    releases, shifts, stop = release_schedule()
    folder = os.path.join(bench.folder, "release")
    os.makedirs(folder, exist_ok=True)
    bench.simulate("release", release_deck(bench, band, vctrl, releases, shifts, stop), folder)
    data = standby_exit.read_waves(os.path.join(folder, "wave.txt"))
    offsets, waits, periods = release_offsets(data, releases, bench.vdd)
    early, late = standby_exit.offset_bounds(offsets, waits, max(periods))
    return {"early_s": early, "late_s": late}


# Leakage

def leakage_deck(bench, band, vctrl):
    levels = dict(bench.codes(band, DIVIDER_BAND[band]))
    levels.update({"en": 1, "en_vco": 0, "en_div": 0, "en_cp": 1, "en_out": 0, "hold": 0, "div_rst": 1})
    levels.update(TRIM)
    return f"""* Curlew standby leakage into vctrl
{bench.includes()}
vdd vdd 0 {bench.vdd}
{bench.level_sources(levels)}
v_ref ref 0 0
v_force vctrl 0 {vctrl}
{loop.ANALOG_TOP}
.control
set num_threads=1
{OP_STEPS}
op
* The source takes whatever the circuit drives into vctrl
let leak = i(v_force)
echo "leakage_a = $&leak"
.endc
.end
"""


def branch_admittance(hertz, cv, cm, rb):
    """Admittance of Cv in series with Cm across Rb."""
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    return 1 / (1 / (s * cv) + 1 / (s * cm + 1 / rb))


def fit_branch(hertz, admittance, stop=BRANCH_FIT_STOP, limit=BRANCH_MISFIT):
    """Cv, Cm and Rb of the lumped varactor branch from the admittance at vctrl.

    Y / s = Clow - D s tau / (1 + s tau), with Clow = Cv, D = Cv^2 / (Cv + Cm) and
    tau = Rb (Cv + Cm): linear in Clow and D for each tau, which a golden section finds.
    A fit that misses the admittance by more than 3% (rms, relative) fails.
    """
    hertz = np.asarray(hertz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if hertz.shape != admittance.shape or hertz.size < 8:
        raise ValueError(f"branch admittance: {hertz.size} points, need 8 with as many readings")
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(admittance))):
        raise ValueError("branch admittance holds a value that is not a number")
    keep = hertz <= stop
    if np.count_nonzero(keep) < 8:
        raise ValueError(f"branch admittance: fewer than 8 points up to {stop / 1e6:.0f} MHz")
    hertz, admittance = hertz[keep], admittance[keep]
    s = 2j * np.pi * hertz
    ratio = admittance / s
    weights = 1 / np.abs(ratio)

    def solve(tau):
        basis = np.stack([np.ones_like(s), -s * tau / (1 + s * tau)], axis=1) * weights[:, None]
        stacked = np.concatenate([basis.real, basis.imag])
        target = np.concatenate([(ratio * weights).real, (ratio * weights).imag])
        coefficients, *_ = np.linalg.lstsq(stacked, target, rcond=None)
        return float(np.sum((stacked @ coefficients - target) ** 2)), coefficients

    # Find tau by golden section on its logarithm over 1/(2 pi) of the swept span
    low, high = math.log(1 / (2 * np.pi * hertz[-1])), math.log(1 / (2 * np.pi * hertz[0]))
    grid = np.linspace(low, high, 60)
    best = int(np.argmin([solve(math.exp(x))[0] for x in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if solve(math.exp(a))[0] < solve(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau = math.exp(0.5 * (low + high))
    error, (c_low, drop) = solve(tau)
    # Refuse a drop too small to place, or a corner outside the sweep
    corner = 1 / (2 * math.pi * tau)
    if not BRANCH_DROP * c_low < drop < c_low or not hertz[0] < corner < hertz[-1]:
        raise ValueError(f"branch admittance: low-frequency {c_low * 1e15:.1f} fF, drop {drop * 1e15:.1f} fF and "
                         f"corner {corner / 1e6:.3g} MHz do not form a series branch")
    misfit = math.sqrt(error / (2 * hertz.size))
    if misfit > limit:
        raise ValueError(f"branch fit misses the admittance by {misfit:.1%}")
    cv = c_low
    cm = cv * cv / drop - cv
    return {"cv_f": cv, "cm_f": cm, "rb_ohm": tau / (cv + cm)}


def branch_deck(bench, band, vctrl):
    """AC run of the clock path at vctrl: current into vctrl and the varactor gates' transfer."""
    codes = bench.codes(band, DIVIDER_BAND[band])
    gates = " ".join(f"v(xclock.xvco.{g})" for g in GATES)
    return f"""* Curlew varactor branch at vctrl
{bench.includes()}
{OPTIONS}
vdd vdd 0 {bench.vdd}
{bench.level_sources(codes)}
{bench.level_sources({"en": 1})}
v_vctrl vctrl 0 dc {vctrl:.5f} ac 1
{loop.clock_top("vdd")}
.control
set num_threads=1
set numdgt=12
ac dec {BRANCH_POINTS_PER_DECADE} {BRANCH_START} {BRANCH_STOP}
set wr_singlescale
set wr_vecnames
wrdata branch.txt i(v_vctrl) {gates}
.endc
.end
"""


def read_ac_table(path, count):
    """Frequency and count complex columns of an AC wrdata table; a garbled table fails."""
    if not os.path.isfile(path):
        raise ValueError(f"no AC table at {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines) - 1} data rows")
    header = lines[0].split()
    if header[0].lower() != "frequency" or len(header) != 1 + 2 * count:
        raise ValueError(f"{path}: header {header[:3]}... is not frequency and {count} complex columns")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 1 + 2 * count or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: rows are not {1 + 2 * count} finite numbers")
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]


def window_mean(fraction, tau, start, width):
    """Mean of 1 - fraction e^(-t / tau) over [start, start + width]: the step response's window."""
    return 1 - fraction * tau / width * (math.exp(-start / tau) - math.exp(-(start + width) / tau))


def running_branch(before, windows, final, gap=SETTLE_GAP, width=SETTLE_WINDOW):
    """Time constant and instant fraction of a settled tuning step, from its three windows.

    The ratio q of successive window differences gives tau = -width / ln q; the first window's
    share of the whole move then gives the share that lags, 1 - Cm / (Cv + Cm).
    """
    values = [float(v) for v in windows]
    if len(values) != 3 or not all(math.isfinite(v) for v in values + [before, final]):
        raise ValueError(f"running step: windows {values} are not three numbers")
    move = final - before
    steps = np.diff(values)
    if move == 0 or steps[0] == 0:
        raise ValueError("running step: the frequency did not move")
    ratio = steps[1] / steps[0]
    if not 0 < ratio < SETTLE_RATIO:
        raise ValueError(f"running step: windows {values} are not settling (ratio {ratio:.3g})")
    tau = -width / math.log(ratio)
    share = (values[0] - before) / move
    lagging = (1 - share) * width / (tau * (math.exp(-gap / tau) - math.exp(-(gap + width) / tau)))
    if not 0 < lagging < 1:
        raise ValueError(f"running step: the first window holds {share:.3f} of the move, no lagging share fits")
    return tau, 1 - lagging


def measure_branch(bench, band, vctrl, running):
    """The lumped varactor branch from an AC run at vctrl, checked against the running steps.

    running is a list of (tau, instant fraction) from the settled tuning run's steps. Where the
    AC run's time constant or instant fraction differs from their mean by more than 20%, the
    running VCO's values set Cm and Rb (Cv stays the AC run's): the AC run sees the operating
    point at rest, without the tank's swing on the varactor gates.
    """
    folder = os.path.join(bench.folder, "branch")
    os.makedirs(folder, exist_ok=True)
    bench.simulate("branch", branch_deck(bench, band, vctrl), folder)
    hertz, columns = read_ac_table(os.path.join(folder, "branch.txt"), 1 + len(GATES))

    # Take the current into vctrl as the admittance; the source's current flows out of vctrl
    branch = fit_branch(hertz, -columns[0])
    cv, cm, rb = branch["cv_f"], branch["cm_f"], branch["rb_ohm"]
    tau = rb * (cv + cm)
    fraction = cm / (cv + cm)

    # Check the gates' mean transfer at the fit's top against the branch's
    top = int(np.argmin(np.abs(hertz - BRANCH_FIT_STOP)))
    gates = float(np.mean([abs(c[top]) for c in columns[1:]]))
    s = 2j * np.pi * hertz[top]
    predicted = abs(s * rb * cv / (1 + s * tau))
    log(f"varactor branch (AC at {vctrl:.4f} V): Cv {cv * 1e15:.1f} fF, Cm {cm * 1e15:.1f} fF, Rb {rb / 1e3:.3f} kOhm, "
        f"tau {tau * 1e9:.2f} ns, instant fraction {fraction:.3f}; gates' mean transfer at "
        f"{hertz[top] / 1e6:.0f} MHz {gates:.3f} against the branch's {predicted:.3f}")
    figures = {"branch_ac_tau_ns": tau * 1e9, "branch_ac_fraction": fraction, "branch_gate_transfer": gates,
               "branch_fit_gate_transfer": predicted}
    if not running:
        raise ValueError("no running tuning step to check the varactor branch against")
    run_tau = float(np.mean([r[0] for r in running]))
    run_fraction = float(np.mean([r[1] for r in running]))
    log("running steps: " + ", ".join(f"tau {t * 1e9:.2f} ns, instant fraction {f:.3f}" for t, f in running))
    figures.update({"branch_running_tau_ns": run_tau * 1e9, "branch_running_fraction": run_fraction})
    if abs(run_tau - tau) > BRANCH_AGREEMENT * run_tau or abs(run_fraction - fraction) > BRANCH_AGREEMENT * run_fraction:
        cm = cv * run_fraction / (1 - run_fraction)
        rb = run_tau / (cv + cm)
        log(f"the AC run and the running VCO disagree; Cm {cm * 1e15:.1f} fF and Rb {rb / 1e3:.3f} kOhm from the running VCO")
        figures["branch_from_running"] = 1
    else:
        figures["branch_from_running"] = 0
    return {"cv_f": cv, "cm_f": cm, "rb_ohm": rb}, figures


def measure_leakage(bench, band, vctrl):
    return readings(bench.simulate("leakage", leakage_deck(bench, band, vctrl)), ["leakage_a"])["leakage_a"]


# Parameters

def parameters_json(values):
    """The model's Parameters as JSON text, keys in the interface's order; a missing key fails."""
    def number(value, name):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        return value

    def numbers(items, name):
        items = [number(v, name) for v in items]
        if not items:
            raise ValueError(f"{name} is empty")
        return items

    pump = values["pump"]
    if not len(pump["vctrl_v"]) == len(pump["up_a"]) == len(pump["down_a"]):
        raise ValueError("pump lists differ in length")
    bands = {}
    for band, table in sorted(values["vco"]["bands"].items(), key=lambda item: int(item[0])):
        if len(table["vctrl_v"]) != len(table["hz"]):
            raise ValueError(f"band {band} lists differ in length")
        bands[str(int(band))] = {"vctrl_v": numbers(table["vctrl_v"], "vctrl_v"), "hz": numbers(table["hz"], "hz")}
    codes = {}
    for code, edges in sorted(values["divider"]["codes"].items()):
        codes[str(int(code))] = {k: number(edges[k], k) for k in ("low_hz", "high_hz", "free_hz")}
    mapping = [int(k) for k in values["divider"]["map"]]
    if len(mapping) != 16:
        raise ValueError("divider map needs 16 entries")
    document = {
        "source": str(values["source"]),
        "corner": str(values["corner"]),
        "vdd_v": number(values["vdd_v"], "vdd_v"),
        "ratio": int(values["ratio"]),
        "vmid_v": number(values["vmid_v"], "vmid_v"),
        "reset_s": number(values["reset_s"], "reset_s"),
        "pump": {k: numbers(pump[k], k) for k in ("vctrl_v", "up_a", "down_a")},
        "filter": {k: number(values["filter"][k], k) for k in ("resistor_ohm", "c1_f", "c2_f")},
        "vco": {"bands": bands},
        "divider": {"map": mapping, "codes": codes},
    }
    if "step_s" in values["vco"]:
        document["vco"]["step_s"] = number(values["vco"]["step_s"], "step_s")

    # Write the sections that the loop scope leaves out only when measured
    for section, keys in OPTIONAL_SECTIONS.items():
        if section in values:
            document[section] = {k: number(values[section][k], k) for k in keys}
    document["leakage"] = {"vctrl_a": number(values["leakage"]["vctrl_a"], "vctrl_a")}
    document["varactor"] = {k: number(values["varactor"][k], k) for k in ("cv_f", "cm_f", "rb_ohm")}
    return json.dumps(document, indent=2)


def measure(bench, figures=None, scope="plant"):
    """Measure the blocks at the bench's corner and return the Parameters JSON text.

    scope "plant" measures everything that Plant needs for the logic bench; "loop" measures only
    what Loop needs (filter, vmid, pump, PFD reset, the settled tuning of the band kept at 250 MHz,
    its divider code and the leakage) and leaves out lock_det, monitor and release.
    figures, when given, collects the printed values (SI units in their names).
    """
    if scope not in SCOPES:
        raise ValueError(f"scope {scope!r} is not one of {', '.join(SCOPES)}")
    plant = scope == "plant"
    figures = {} if figures is None else figures
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Measure the passive and small blocks
    ledger = Ledger()
    filter_values, vmid = measure_filter(bench)
    pump = measure_pump(bench)
    reset = measure_pfd(bench)
    log(f"filter R {filter_values['resistor_ohm']:.0f} Ohm, vmid {vmid:.4f} V, reset {reset * 1e12:.0f} ps")
    ledger.charge("filter, pump and PFD")
    if plant:
        lead, lag = measure_lock_det(bench)
        ledger.charge("lock_det")
        monitor = measure_monitor(bench)
        log(f"lock_det lead {lead * 1e12:.0f} ps lag {lag * 1e12:.0f} ps")
        ledger.charge("monitor")

    # Search the bands as the logic does, then tune every kept band
    # The plant's search also reads the probes as the chip's tank runs, so that the model, which
    # judges the chip (Parameters.on_chip), finds every band that it keeps tuned.
    running = {}
    if plant:
        kept, tables, (swing, middle) = search_and_tune(bench, search_references(), vmid, running, ledger,
                                                        (None, chip_view))
    band = bench.kept_band()
    ledger.charge("vmid probes")
    if not plant:
        tables, (swing, middle) = measure_tuning(bench, [band], running)
        kept = [band]
        ledger.charge("tuning")
    bands = sorted(tables)
    log(f"bands probed at vmid {sorted(bench.at_vmid)}, kept {kept}, tuned {bands}")
    vco = {str(b): {"vctrl_v": [bench.vmid], "hz": [f]} for b, f in bench.at_vmid.items()} if plant else {}
    for tuned, (volts, hertz) in tables.items():
        vco[str(tuned)] = {"vctrl_v": volts, "hz": hertz}

    # Find the lock point at 250 MHz as the loop bench does
    if band not in tables:
        raise ValueError(f"band {band}, kept at 250 MHz, is not among the tuned bands")
    vctrl = loop.solve_vctrl(list(zip(*tables[band])))
    log(f"band {band} at 250 MHz, preset vctrl {vctrl:.4f} V; smallest swing {swing:.3f} V about {middle:.3f} V")

    # Measure the divider codes of the bands with points, the release and the standby leakage
    needed = sorted({DIVIDER_BAND[int(b)] for b in vco})
    codes = measure_divider(bench, swing, middle, needed)
    ledger.charge("divider")
    if plant:
        release = measure_release(bench, band, vctrl)
        ledger.charge("release")
    leakage = measure_leakage(bench, band, vctrl)
    ledger.charge("leakage")

    # Measure the varactor branch at the lock point, checked on that band's tuning steps
    varactor, branch_figures = measure_branch(bench, band, vctrl, running.get(band, []))
    ledger.charge("varactor branch")
    log(f"CPU by part: {ledger.summary()}")

    values = {
        "source": f"benches/fit.py, scope {scope}, on the schematics, corner {corner}: pump, PFD"
                  f"{', lock_det, monitor' if plant else ''} and filter in their own decks; VCO tables of "
                  f"the tuned bands {bands} hold only settled points, one run a band (vmid extrapolated from "
                  f"four windows after the start's swing has built up, then "
                  f"{', '.join(f'vmid {o:+.4f} V' for o in SETTLE_OFFSETS)} in that order, each extrapolated "
                  f"from three windows after its step)"
                  f"{'; other bands the band search visits hold its short vmid probe alone' if plant else ''}; "
                  f"divider codes {needed}: lock edges bisected on fixed-frequency runs at the smallest tuned swing"
                  f"{f'; release from {RELEASES} releases of curlew_analog' if plant else ''}; varactor branch from an "
                  f"AC run of the clock path at the lock point, checked on the tuning run's steps; VCO "
                  f"frequencies as read at the runs' {loop.TRANSISTOR_STEP * 1e12:.1f} ps step (vco.step_s)",
        "corner": corner,
        "vdd_v": bench.vdd,
        "ratio": loop.RATIO,
        "vmid_v": vmid,
        "reset_s": reset,
        "pump": pump,
        "filter": filter_values,
        "vco": {"bands": vco, "step_s": loop.TRANSISTOR_STEP},
        "divider": {"map": DIVIDER_BAND, "codes": codes},
        "leakage": {"vctrl_a": leakage},
        "varactor": varactor,
    }
    if plant:
        values.update({"lock_det": {"threshold_s": min(lead, lag)}, "monitor": monitor, "release": release})
    text = parameters_json(values)

    # Collect the printed figures
    middle_index = int(np.argmin(np.abs(np.asarray(pump["vctrl_v"]) - vmid)))
    figures.update({
        "vmid_v": vmid,
        "reset_ps": reset * 1e12,
        "icp_up_ua": pump["up_a"][middle_index] * 1e6,
        "icp_down_ua": pump["down_a"][middle_index] * 1e6,
        "resistor_kohm": filter_values["resistor_ohm"] / 1e3,
        "c1_pf": filter_values["c1_f"] * 1e12,
        "c2_pf": filter_values["c2_f"] * 1e12,
    })
    if plant:
        figures.update({
            "threshold_ps": min(lead, lag) * 1e12,
            "lead_ps": lead * 1e12,
            "lag_ps": lag * 1e12,
            "monitor_low_v": monitor["low_v"],
            "monitor_high_v": monitor["high_v"],
        })
    figures.update({
        "bands_probed": len(bench.at_vmid),
        "bands_kept": len(kept),
        "bands_tuned": len(bands),
        "band_250": band,
        "vctrl_preset_v": vctrl,
        "swing_min_v": swing,
    })
    if plant:
        figures.update({"release_early_ps": release["early_s"] * 1e12, "release_late_ps": release["late_s"] * 1e12})
    figures["leakage_na"] = leakage * 1e9
    figures.update({"varactor_cv_ff": varactor["cv_f"] * 1e15, "varactor_cm_ff": varactor["cm_f"] * 1e15,
                    "varactor_rb_kohm": varactor["rb_ohm"] / 1e3})
    figures.update(branch_figures)
    for code, edges in codes.items():
        figures[f"divider_low_ghz_d{code}"] = edges["low_hz"] / 1e9
        figures[f"divider_high_ghz_d{code}"] = edges["high_hz"] / 1e9
        figures[f"divider_free_ghz_d{code}"] = edges["free_hz"] / 1e9
    for b in bands:
        volts, hertz = tables[b]
        figures[f"vco_vmid_ghz_b{b}"] = float(np.interp(bench.vmid, volts, hertz)) / 1e9
        figures[f"probe_vmid_ghz_b{b}"] = bench.at_vmid[b] / 1e9
        figures[f"kvco_mhz_per_v_b{b}"] = slope_at(volts, hertz, bench.vmid) / 1e6
    return text


class Fit(loop.Bench):
    NAME = "fit"
    HOLD_DIVIDER = True

    def run(self):
        scopes = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--scope=")]
        figures = {}
        text = measure(self, figures, scopes[0] if scopes else "plant")
        with open(os.path.join(self.folder, "parameters.json"), "w") as handle:
            handle.write(text + "\n")
        figures["cpu_s"] = cpu_seconds()
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        Fit().run()
    except (RuntimeError, ValueError, KeyError, OSError, IndexError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
