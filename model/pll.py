# Curlew loop model

import bisect
import json
import math
from dataclasses import dataclass

import numpy as np

from model import bands

# Band search, as the logic counts
WINDOW_COUNT_CYCLES = bands.WINDOW_COUNT_CYCLES

# References for the worst case
REFERENCE_LOW_HZ = 240e6
REFERENCE_HIGH_HZ = 250e6
REFERENCE_STEP_HZ = 1e6

# A range's upper edge is judged this far below it
EDGE_BELOW_HZ = 1e3

# Band switches are sought on this grid, then bisected to the resolution
SWITCH_GRID_HZ = 25e3
SWITCH_RESOLUTION_HZ = 100

# Pump trim the fitted table was measured at
TABLE_TRIM = 4

# A band known at one point may be read this close to it
ONE_POINT_WINDOW_V = 5e-3

# Longest interval with a pump current held constant
PULSE_STEP_S = 0.25e-9

# Release phases, 0 (early) to 15 (late)
RELEASE_STEPS = 15

# Sections the locked loop does without, and the fields that hold them
OPTIONAL_SECTIONS = {
    "lock_det": ("lock_threshold_s",),
    "monitor": ("monitor_low_v", "monitor_high_v"),
    "release": ("release_early_s", "release_late_s"),
}

PIN_NAMES = ("band", "div_band", "icp_trim", "en_vco", "en_div", "en_cp", "en_out", "div_rst", "hold")


# Parameter checks

def _number(value, where):
    """Return value as a finite float, refusing booleans, strings and NaN."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not finite")
    return value


def _numbers(values, where):
    """Return a list of finite floats, at least one."""
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{where}: {values!r} is not a list of numbers")
    return tuple(_number(v, f"{where}[{k}]") for k, v in enumerate(values))


def _rising(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{where}: vctrl points do not rise")


def _take(table, key, where):
    if not isinstance(table, dict):
        raise ValueError(f"{where}: {table!r} is not an object")
    if key not in table:
        raise ValueError(f"{where}: missing {key}")
    return table[key]


def _keys(table, keys, where, optional=()):
    """Refuse an object that lacks one of keys or holds another; optional keys may be absent."""
    if not isinstance(table, dict):
        raise ValueError(f"{where}: {table!r} is not an object")
    missing = [k for k in keys if k not in table]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    extra = sorted(set(table) - set(keys) - set(optional))
    if extra:
        raise ValueError(f"{where}: unknown {', '.join(extra)}")


def _code(text, where):
    """Return a band or divider code written as a JSON key."""
    try:
        code = int(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {text!r} is not a code") from None
    if str(code) != str(text).strip() or code < 0:
        raise ValueError(f"{where}: {text!r} is not a code")
    return code


def _interpolate(xs, ys, x):
    """Piecewise-linear table, end values held outside."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


# VCO tuning

class Tuning:
    """One band's tuning curve through its measured points.

    Between the points the curve is the monotone cubic (Fritsch and Carlson), so Kvco is continuous
    and a rising set of points gives a rising curve. Outside the points the end frequency is held and
    the slope is zero: the model does not extrapolate. A band with one point is known at that vctrl
    only, and reading it further than 5 mV away raises ValueError.
    """

    def __init__(self, vctrl_v, hz, band):
        self.vctrl_v = tuple(vctrl_v)
        self.hz = tuple(hz)
        self.band = band
        self.slopes = self._slopes() if len(self.hz) > 1 else (0.0,)

    def _slopes(self):
        x, y = self.vctrl_v, self.hz
        widths = [b - a for a, b in zip(x, x[1:])]
        secants = [(y[k + 1] - y[k]) / widths[k] for k in range(len(widths))]
        if len(secants) == 1:
            return (secants[0], secants[0])

        # Take the weighted harmonic mean inside, zero at a turn
        slopes = [0.0] * len(x)
        for k in range(1, len(x) - 1):
            left, right = secants[k - 1], secants[k]
            if left * right <= 0:
                continue
            w1 = 2 * widths[k] + widths[k - 1]
            w2 = widths[k] + 2 * widths[k - 1]
            slopes[k] = (w1 + w2) / (w1 / left + w2 / right)

        # Take three-point ends, limited to keep the shape
        def end(h0, h1, d0, d1):
            slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
            if slope * d0 <= 0:
                return 0.0
            if d0 * d1 < 0 and abs(slope) > 3 * abs(d0):
                return 3 * d0
            return slope

        slopes[0] = end(widths[0], widths[1], secants[0], secants[1])
        slopes[-1] = end(widths[-1], widths[-2], secants[-1], secants[-2])
        return tuple(slopes)

    def _one_point(self, vctrl):
        if abs(vctrl - self.vctrl_v[0]) > ONE_POINT_WINDOW_V:
            raise ValueError(f"band {self.band} is known at {self.vctrl_v[0]} V only, not at {vctrl:.4f} V")

    def frequency(self, vctrl):
        """VCO frequency in Hz at vctrl."""
        x, y = self.vctrl_v, self.hz
        if len(x) == 1:
            self._one_point(vctrl)
            return y[0]
        if vctrl <= x[0]:
            return y[0]
        if vctrl >= x[-1]:
            return y[-1]
        k = bisect.bisect_right(x, vctrl) - 1
        h = x[k + 1] - x[k]
        t = (vctrl - x[k]) / h
        t2 = t * t
        t3 = t2 * t
        return ((2 * t3 - 3 * t2 + 1) * y[k] + (t3 - 2 * t2 + t) * h * self.slopes[k]
                + (-2 * t3 + 3 * t2) * y[k + 1] + (t3 - t2) * h * self.slopes[k + 1])

    def slope(self, vctrl):
        """Kvco in Hz/V at vctrl."""
        x, y = self.vctrl_v, self.hz
        if len(x) == 1:
            raise ValueError(f"band {self.band} has one tuning point, so no slope")
        if vctrl <= x[0] or vctrl >= x[-1]:
            return 0.0
        k = bisect.bisect_right(x, vctrl) - 1
        h = x[k + 1] - x[k]
        t = (vctrl - x[k]) / h
        t2 = t * t
        return ((6 * t2 - 6 * t) * (y[k] - y[k + 1]) / h
                + (3 * t2 - 4 * t + 1) * self.slopes[k] + (3 * t2 - 2 * t) * self.slopes[k + 1])

    def solve(self, target_hz, near_v):
        """vctrl where the curve gives target_hz, the crossing nearest near_v.

        Raises ValueError when the points don't reach the target.
        """
        x, y = self.vctrl_v, self.hz
        if len(x) == 1:
            raise ValueError(f"band {self.band} has one tuning point, so no lock point")
        crossings = []
        for k in range(len(x) - 1):
            low, high = sorted((y[k], y[k + 1]))
            if not low <= target_hz <= high:
                continue

            # Bisect the segment, which is monotone
            a, b = x[k], x[k + 1]
            rising = y[k + 1] >= y[k]
            for _ in range(80):
                middle = 0.5 * (a + b)
                if (self.frequency(middle) < target_hz) == rising:
                    a = middle
                else:
                    b = middle
            crossings.append(0.5 * (a + b))
        if not crossings:
            raise ValueError(f"band {self.band} spans {min(y) / 1e9:.4f} to {max(y) / 1e9:.4f} GHz "
                             f"and can't reach {target_hz / 1e9:.4f} GHz")
        return min(crossings, key=lambda v: abs(v - near_v))


# Parameters

def tank_hz(read_hz, step_s):
    """A tank's own frequency from a transient run's reading at a fixed step: trapezoidal
    integration turns a tank at f into one at atan(pi f h) / (pi h), 0.34% slow at 8 GHz and 4 ps."""
    if step_s == 0:
        return read_hz
    if not 0 < math.pi * read_hz * step_s < math.pi / 2:
        raise ValueError(f"{read_hz:.4g} Hz can't be read at a {step_s:.3g} s step")
    return math.tan(math.pi * read_hz * step_s) / (math.pi * step_s)


@dataclass(frozen=True)
class DividerCode:
    """ILFD locking range and free-running frequency, in VCO (input) Hz."""
    low_hz: float
    high_hz: float
    free_hz: float


@dataclass
class Parameters:
    """One corner's loop, as the fit writes it (SI units).

    lock_det, monitor and release may be absent (None): the locked loop needs none of them, and
    the fit's loop scope leaves them out. Plant refuses parameters without them. The varactor
    section is required; cv_f = 0 leaves the branch out, so the VCO follows vctrl itself.
    """
    source: str
    corner: str
    vdd_v: float
    ratio: int
    vmid_v: float
    reset_s: float
    pump_vctrl_v: tuple
    pump_up_a: tuple
    pump_down_a: tuple
    resistor_ohm: float
    c1_f: float
    c2_f: float
    bands: dict
    divider_map: tuple
    divider_codes: dict
    leakage_a: float
    cv_f: float
    cm_f: float
    rb_ohm: float
    lock_threshold_s: float = None
    monitor_low_v: float = None
    monitor_high_v: float = None
    release_early_s: float = None
    release_late_s: float = None
    tuning_step_s: float = 0.0

    def __post_init__(self):
        self._check()
        self._tunings = {}

    def _check(self):
        if not isinstance(self.source, str) or not isinstance(self.corner, str):
            raise ValueError("source and corner must be text")
        for name in ("vdd_v", "vmid_v", "reset_s", "resistor_ohm", "c1_f", "c2_f", "leakage_a", "cv_f", "cm_f",
                     "rb_ohm"):
            setattr(self, name, _number(getattr(self, name), name))

        # Check each optional section whole or absent
        for section, names in OPTIONAL_SECTIONS.items():
            absent = [name for name in names if getattr(self, name) is None]
            if absent and len(absent) < len(names):
                raise ValueError(f"{section}: {', '.join(absent)} absent, the rest given")
            if not absent:
                for name in names:
                    setattr(self, name, _number(getattr(self, name), name))
        ratio = _number(self.ratio, "ratio")
        if ratio != int(ratio) or ratio < 1:
            raise ValueError(f"ratio: {self.ratio!r} is not a whole division ratio")
        self.ratio = int(ratio)
        if not 0 < self.vmid_v < self.vdd_v:
            raise ValueError(f"vmid_v {self.vmid_v} must lie between 0 and vdd_v {self.vdd_v}")
        if self.reset_s < 0:
            raise ValueError(f"reset_s {self.reset_s} is negative")
        if self.resistor_ohm <= 0 or self.c1_f <= 0 or self.c2_f < 0:
            raise ValueError("filter: R and C1 must be positive and C2 not negative")
        self.tuning_step_s = _number(self.tuning_step_s, "vco.step_s")
        if self.tuning_step_s < 0:
            raise ValueError(f"vco.step_s {self.tuning_step_s} is negative")
        if self.cv_f < 0:
            raise ValueError("varactor: cv_f is negative")
        if self.cv_f > 0 and (self.cm_f <= 0 or self.rb_ohm <= 0):
            raise ValueError("varactor: with cv_f above zero, cm_f and rb_ohm must be positive")
        if self.cm_f < 0 or self.rb_ohm < 0:
            raise ValueError("varactor: cm_f and rb_ohm must not be negative")
        if self.lock_threshold_s is not None and self.lock_threshold_s <= 0:
            raise ValueError("lock_det threshold_s must be positive")
        if self.monitor_low_v is not None and not self.monitor_low_v < self.monitor_high_v:
            raise ValueError("monitor: low_v must lie below high_v")
        if self.release_early_s is not None and self.release_early_s > self.release_late_s:
            raise ValueError("release: early_s lies after late_s")

        # Check the pump table
        self.pump_vctrl_v = _numbers(self.pump_vctrl_v, "pump.vctrl_v")
        self.pump_up_a = _numbers(self.pump_up_a, "pump.up_a")
        self.pump_down_a = _numbers(self.pump_down_a, "pump.down_a")
        if not len(self.pump_vctrl_v) == len(self.pump_up_a) == len(self.pump_down_a):
            raise ValueError("pump: vctrl_v, up_a and down_a differ in length")
        _rising(self.pump_vctrl_v, "pump.vctrl_v")
        if min(self.pump_up_a + self.pump_down_a) < 0:
            raise ValueError("pump: a current is negative; give magnitudes")

        # Check the divider map and codes
        if not isinstance(self.divider_map, (list, tuple)) or len(self.divider_map) < 2:
            raise ValueError("divider.map must list a code for each band")
        if any(isinstance(c, bool) for c in self.divider_map):
            raise ValueError("divider.map holds a boolean, not a code")
        self.divider_map = tuple(_code(c, f"divider.map[{k}]") for k, c in enumerate(self.divider_map))
        bands = len(self.divider_map)
        if bands & (bands - 1):
            raise ValueError(f"divider.map has {bands} bands, not a power of two")
        if not isinstance(self.divider_codes, dict):
            raise ValueError("divider.codes is not an object")
        codes = {}
        for key, code in self.divider_codes.items():
            number = _code(key, "divider.codes")
            if isinstance(code, DividerCode):
                code = {"low_hz": code.low_hz, "high_hz": code.high_hz, "free_hz": code.free_hz}
            _keys(code, ("low_hz", "high_hz", "free_hz"), f"divider.codes.{key}")
            low, high, free = (_number(code[k], f"divider.codes.{key}.{k}") for k in ("low_hz", "high_hz", "free_hz"))
            if not 0 < low < high or free <= 0:
                raise ValueError(f"divider.codes.{key}: need 0 < low_hz < high_hz and free_hz > 0")
            codes[number] = DividerCode(low, high, free)
        self.divider_codes = codes

        # Check the VCO bands
        if not isinstance(self.bands, dict) or not self.bands:
            raise ValueError("vco.bands must hold at least one band")
        checked = {}
        for key, band in self.bands.items():
            number = _code(key, "vco.bands")
            if number >= bands:
                raise ValueError(f"vco.bands: band {number} is beyond the map's {bands} bands")
            if isinstance(band, Tuning):
                band = {"vctrl_v": band.vctrl_v, "hz": band.hz}
            _keys(band, ("vctrl_v", "hz"), f"vco.bands.{key}")
            volts = _numbers(band["vctrl_v"], f"vco.bands.{key}.vctrl_v")
            hertz = _numbers(band["hz"], f"vco.bands.{key}.hz")
            if len(volts) != len(hertz):
                raise ValueError(f"vco.bands.{key}: vctrl_v and hz differ in length")
            _rising(volts, f"vco.bands.{key}.vctrl_v")
            if min(hertz) <= 0:
                raise ValueError(f"vco.bands.{key}: a frequency is not positive")
            checked[number] = {"vctrl_v": volts, "hz": hertz}
        self.bands = checked

        # Check that every band with points has its divider code's range
        missing = sorted({self.divider_map[b] for b in checked} - set(codes))
        if missing:
            raise ValueError(f"divider.codes: bands with tuning points use codes {missing} that have no range")

    def missing_sections(self):
        """Optional sections that are absent, by their JSON names."""
        return [section for section, names in OPTIONAL_SECTIONS.items() if getattr(self, names[0]) is None]

    # Read the tables

    def tuning(self, band):
        """Band's tuning curve; ValueError for a band with no points."""
        if band not in self.bands:
            raise ValueError(f"band {band} has no tuning points")
        if band not in self._tunings:
            points = self.bands[band]
            self._tunings[band] = Tuning(points["vctrl_v"], points["hz"], band)
        return self._tunings[band]

    def divider_code(self, code):
        if code not in self.divider_codes:
            raise ValueError(f"divider code {code} has no locking range")
        return self.divider_codes[code]

    def pump_currents(self, vctrl):
        """Up and down current magnitudes at vctrl, at the table's trim.

        Inside the table the currents are interpolated. Beyond it each current keeps its end value
        until the rail it pushes toward, where it falls linearly to zero at the rail, since the
        source or sink has no headroom left there; this is a guess that no bench measures, and it
        only keeps vctrl inside the rails when the loop can't lock.
        """
        xs = self.pump_vctrl_v
        up = _interpolate(xs, self.pump_up_a, vctrl)
        down = _interpolate(xs, self.pump_down_a, vctrl)
        if vctrl > xs[-1]:
            up *= max(0.0, (self.vdd_v - vctrl) / (self.vdd_v - xs[-1])) if self.vdd_v > xs[-1] else 0.0
        if vctrl < xs[0]:
            down *= max(0.0, vctrl / xs[0]) if xs[0] > 0 else 0.0
        return up, down

    def release_offset(self, phase):
        """First feedback edge after a release, minus the PFD's reference edge."""
        if isinstance(phase, bool) or phase != int(phase) or not 0 <= phase <= RELEASE_STEPS:
            raise ValueError(f"release phase {phase!r} is not 0 to {RELEASE_STEPS}")
        return self.release_early_s + phase / RELEASE_STEPS * (self.release_late_s - self.release_early_s)

    def on_chip(self):
        """The same loop with every VCO frequency taken back to the tank's own (tank_hz): the fit's
        runs read the tank slow by their integration step. The divider's ranges stay as measured."""
        table = self.to_dict()
        for points in table["vco"]["bands"].values():
            points["hz"] = [tank_hz(hertz, self.tuning_step_s) for hertz in points["hz"]]
        table["vco"]["step_s"] = 0.0
        return Parameters.from_dict(table)

    # JSON

    def to_dict(self):
        table = {
            "source": self.source,
            "corner": self.corner,
            "vdd_v": self.vdd_v,
            "ratio": self.ratio,
            "vmid_v": self.vmid_v,
            "reset_s": self.reset_s,
            "pump": {"vctrl_v": list(self.pump_vctrl_v), "up_a": list(self.pump_up_a),
                     "down_a": list(self.pump_down_a)},
            "filter": {"resistor_ohm": self.resistor_ohm, "c1_f": self.c1_f, "c2_f": self.c2_f},
            "vco": {"bands": {str(k): {"vctrl_v": list(v["vctrl_v"]), "hz": list(v["hz"])}
                              for k, v in sorted(self.bands.items())},
                    "step_s": self.tuning_step_s},
            "divider": {"map": list(self.divider_map),
                        "codes": {str(k): {"low_hz": c.low_hz, "high_hz": c.high_hz, "free_hz": c.free_hz}
                                  for k, c in sorted(self.divider_codes.items())}},
            "lock_det": {"threshold_s": self.lock_threshold_s},
            "monitor": {"low_v": self.monitor_low_v, "high_v": self.monitor_high_v},
            "release": {"early_s": self.release_early_s, "late_s": self.release_late_s},
            "leakage": {"vctrl_a": self.leakage_a},
            "varactor": {"cv_f": self.cv_f, "cm_f": self.cm_f, "rb_ohm": self.rb_ohm},
        }
        for section in self.missing_sections():
            del table[section]
        return table

    def to_json(self):
        return json.dumps(self.to_dict(), indent=2)

    @classmethod
    def from_dict(cls, table):
        _keys(table, ("source", "corner", "vdd_v", "ratio", "vmid_v", "reset_s", "pump", "filter", "vco",
                      "divider", "leakage", "varactor"), "parameters", optional=tuple(OPTIONAL_SECTIONS))
        pump = table["pump"]
        _keys(pump, ("vctrl_v", "up_a", "down_a"), "pump")
        loop_filter = table["filter"]
        _keys(loop_filter, ("resistor_ohm", "c1_f", "c2_f"), "filter")
        _keys(table["vco"], ("bands",), "vco", optional=("step_s",))
        divider = table["divider"]
        _keys(divider, ("map", "codes"), "divider")
        _keys(table["leakage"], ("vctrl_a",), "leakage")
        varactor = table["varactor"]
        _keys(varactor, ("cv_f", "cm_f", "rb_ohm"), "varactor")
        sections = {}
        for section, keys in (("lock_det", ("threshold_s",)), ("monitor", ("low_v", "high_v")),
                              ("release", ("early_s", "late_s"))):
            if section in table:
                _keys(table[section], keys, section)
                sections[section] = {k: _number(table[section][k], f"{section}.{k}") for k in keys}
            else:
                sections[section] = dict.fromkeys(keys)
        return cls(
            source=table["source"],
            corner=table["corner"],
            vdd_v=table["vdd_v"],
            ratio=table["ratio"],
            vmid_v=table["vmid_v"],
            reset_s=table["reset_s"],
            pump_vctrl_v=pump["vctrl_v"],
            pump_up_a=pump["up_a"],
            pump_down_a=pump["down_a"],
            resistor_ohm=loop_filter["resistor_ohm"],
            c1_f=loop_filter["c1_f"],
            c2_f=loop_filter["c2_f"],
            bands=_take(table["vco"], "bands", "vco"),
            divider_map=divider["map"],
            divider_codes=divider["codes"],
            leakage_a=table["leakage"]["vctrl_a"],
            cv_f=varactor["cv_f"],
            cm_f=varactor["cm_f"],
            rb_ohm=varactor["rb_ohm"],
            lock_threshold_s=sections["lock_det"]["threshold_s"],
            monitor_low_v=sections["monitor"]["low_v"],
            monitor_high_v=sections["monitor"]["high_v"],
            release_early_s=sections["release"]["early_s"],
            release_late_s=sections["release"]["late_s"],
            tuning_step_s=table["vco"].get("step_s", 0.0),
        )

    @classmethod
    def from_json(cls, text):
        """Parameters from JSON text; ValueError for garbled, incomplete or impossible values."""
        try:
            table = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"parameters are not JSON: {error}") from None
        return cls.from_dict(table)


# Varactor branch

def _phi1(y):
    """expm1(y) / y, 1 at y = 0."""
    if abs(y) < 1e-5:
        return 1.0 + y / 2 + y * y / 6
    return math.expm1(y) / y


def _phi2(y):
    """(expm1(y) - y) / y^2, 1/2 at y = 0."""
    if abs(y) < 1e-3:
        return 0.5 + y / 6 + y * y / 24 + y * y * y / 120
    return (math.expm1(y) - y) / (y * y)


class VaractorModes:
    """The filter and the varactor branch as three modes, for an exact solution between events.

    The states are vctrl, the C1 node and the gate node's move from rest x. With a constant
    pump current I, M dX/dt = K X + b I, where
      (C2 + Cv) v' - Cv x' = I - (v - c1) / R,  C1 c1' = (v - c1) / R,  (Cv + Cm) x' - Cv v' = -x / Rb.
    One mode has a zero rate (the charge the pump adds); the other two decay.
    """

    def __init__(self, resistor, c1, c2, cv, cm, rb):
        mass = np.array([[c2 + cv, 0.0, -cv], [0.0, c1, 0.0], [-cv, 0.0, cv + cm]])
        conductance = np.array([[-1 / resistor, 1 / resistor, 0.0], [1 / resistor, -1 / resistor, 0.0],
                                [0.0, 0.0, -1 / rb]])
        system = np.linalg.solve(mass, conductance)
        drive = np.linalg.solve(mass, np.array([1.0, 0.0, 0.0]))
        rates, vectors = np.linalg.eig(system)
        scale = np.max(np.abs(rates))
        if np.max(np.abs(np.imag(rates))) > 1e-9 * scale or np.max(np.real(rates)) > 1e-6 * scale:
            raise ValueError(f"varactor branch: rates {rates} are not real and decaying")
        vectors = np.real(vectors)
        inverse = np.linalg.inv(vectors)
        self.rates = [float(r) for r in np.real(rates)]
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.drive = [float(v) for v in inverse @ drive]

        # Read the tuning voltage u = v - x from the modes
        self.tuning = [self.vectors[0][k] - self.vectors[2][k] for k in range(3)]

    def start(self, vctrl, c1, gate):
        """Modal amplitudes of a state."""
        return [row[0] * vctrl + row[1] * c1 + row[2] * gate for row in self.inverse]

    def move(self, current, modes, t):
        """u(t) - u(0)."""
        total = 0.0
        for k in range(3):
            rate = self.rates[k]
            total += self.tuning[k] * (modes[k] * rate + self.drive[k] * current) * t * _phi1(rate * t)
        return total

    def area(self, current, modes, t):
        """Integral of u - u(0) over [0, t]."""
        total = 0.0
        for k in range(3):
            rate = self.rates[k]
            total += self.tuning[k] * (modes[k] * rate + self.drive[k] * current) * t * t * _phi2(rate * t)
        return total

    def settle(self, current, modes, t):
        """vctrl, the C1 node and the gate's move at t."""
        ends = [modes[k] + (modes[k] * self.rates[k] + self.drive[k] * current) * t * _phi1(self.rates[k] * t)
                for k in range(3)]
        return tuple(sum(row[k] * ends[k] for k in range(3)) for row in self.vectors)


def varactor_modes(parameters):
    p = parameters
    return VaractorModes(p.resistor_ohm, p.c1_f, p.c2_f, p.cv_f, p.cm_f, p.rb_ohm)


# Edge-by-edge loop

class _Edges:
    """The loop's analog side, advanced from event to event.

    Between events the pump current is constant, so the filter (R in series with C1, C2 across
    from vctrl to ground) is solved exactly: the charge on C1 + C2 grows as I t, and the voltage
    across R, d = vctrl - vc1, relaxes to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2).
    The VCO's frequency is taken linear in vctrl over each interval, through the tuning curve at
    both ends, and its phase is integrated along the exact vctrl trajectory.

    With the varactor branch (cv_f above zero) vctrl also drives Cv into the gate node g, which
    Cm holds to ground and Rb to its bias. The three node voltages then follow a linear system
    solved exactly by its modes, and the VCO follows u = vctrl - (v_g - rest) instead of vctrl.
    """

    def __init__(self, parameters, reference_hz):
        reference_hz = _number(reference_hz, "reference_hz")
        if reference_hz <= 0:
            raise ValueError("reference_hz must be positive")
        p = parameters
        self.parameters = p
        self.reference_hz = reference_hz
        self.period_s = 1.0 / reference_hz
        self.ratio = p.ratio

        # Filter constants
        self._c1 = p.c1_f
        self._total = p.c1_f + p.c2_f
        self._share = p.c1_f / self._total
        self._tau = p.resistor_ohm * p.c1_f * p.c2_f / self._total
        self._resistor = p.resistor_ohm
        self._branch = p.cv_f > 0.0
        if self._branch:
            self._modes = varactor_modes(p)

        # Analog state
        self.time = 0.0
        self.vctrl = p.vmid_v
        self.c1_v = p.vmid_v
        self.gate_v = 0.0
        self.tuning = None
        self.divider = None
        self.vco_on = True
        self.divider_on = True
        self.pump_on = True
        self.hold = False
        self.trim_scale = 1.0

        # PFD and dividers
        self.pfd_on = True
        self.up = False
        self.down = False
        self.up_at = None
        self.down_at = None
        self.reset_end = None
        self.release_at = None
        self.first_edge_due = None
        self.first_edge_at = None
        self.divider_cycles = 0.0
        self.counting = True
        self.feedback_count = 0
        self.phase_error_s = None
        self.comparisons = []

        # Disturbances
        # bank_scale moves both tanks, as a shift of the MIM capacitance or the coils would.
        self.bank_scale = 1.0
        self.vco_held_pct = None
        self.vctrl_forced = None
        self.divider_free = False
        self.fb_stopped = False

    # Blocks

    def vco_hz(self, vctrl):
        """VCO frequency now, with the disturbances applied."""
        if not self.vco_on:
            return 0.0
        if self.vco_held_pct is not None:
            return self.ratio * self.reference_hz * (1 + self.vco_held_pct / 100)
        if self.tuning is None:
            raise ValueError("no band is set")
        return self.bank_scale * self.tuning.frequency(vctrl)

    def _current(self):
        """Net current into vctrl over the next interval."""
        current = self.parameters.leakage_a
        if self.pump_on and (self.up or self.down):
            up, down = self.parameters.pump_currents(self.vctrl)
            current += self.trim_scale * ((up if self.up else 0.0) - (down if self.down else 0.0))
        return current

    def _pinned(self):
        """Voltage the hold switch or a forced vctrl pins vctrl and C1 to, else None."""
        if self.vctrl_forced is not None:
            return self.vctrl_forced
        if self.hold:
            return self.parameters.vmid_v
        return None

    # Events

    def _next_event(self):
        due = math.inf
        for t in (self.release_at, self.first_edge_at, self.reset_end):
            if t is not None and t < due:
                due = t
        return due

    def _handle(self, due):
        """Handle the earliest event, release first."""
        if self.release_at == due:
            self.release_at = None
            self._release(due)
        elif self.first_edge_at == due:
            self.first_edge_at = None
            self.divider_cycles = 0.0
            if self.divider_on and not self.fb_stopped:
                self._feedback_edge(due)
        elif self.reset_end == due:
            self.reset_end = None
            self.up = self.down = False

    def _release(self, time):
        self.pfd_on = True
        self.counting = True
        self.first_edge_at = self.first_edge_due
        self.first_edge_due = None

    def _compare(self, reference_s, feedback_s, now):
        error = feedback_s - reference_s
        self.phase_error_s = error
        self.comparisons.append((reference_s, error))
        self.reset_end = now + self.parameters.reset_s

    def _reference_edge(self, time):
        """PFD reference input; edges in its reset pulse are lost."""
        if not self.pfd_on or self.reset_end is not None or self.up:
            return
        self.up = True
        self.up_at = time
        if self.down:
            self._compare(time, self.down_at, time)

    def _feedback_edge(self, time):
        self.feedback_count += 1
        if not self.pfd_on or self.reset_end is not None or self.down:
            return
        self.down = True
        self.down_at = time
        if self.up:
            self._compare(self.up_at, time, time)

    def _monitor(self, time):
        pass

    # Advance

    def _run(self, stop, inclusive=False, until_idle=False):
        """Advance to stop, handling events before it (or at it when inclusive)."""
        while True:
            due = self._next_event()
            if due <= self.time and (due < stop or (inclusive and due <= stop)):
                self._handle(due)
                if until_idle and not (self.up or self.down or self.reset_end is not None):
                    return
                continue
            limit = min(due, stop)
            if limit <= self.time:
                return
            if self._advance(limit) and until_idle and not (self.up or self.down or self.reset_end is not None):
                return

    def _advance(self, limit):
        """Advance toward limit; stop early at a feedback edge and return True."""
        start = self.time
        current = self._current()
        if self.pump_on and (self.up or self.down):
            limit = min(limit, start + PULSE_STEP_S)
        span = limit - start
        pinned = self._pinned()

        # Pin vctrl, or start the exact filter solution; gap is the voltage across R less its final value
        if pinned is not None:
            self.vctrl = self.c1_v = pinned
            self.gate_v = 0.0
            current = 0.0
            gap = [0.0, 0.0, 0.0] if self._branch else 0.0
        elif self._branch:
            gap = self._modes.start(self.vctrl, self.c1_v, self.gate_v)
        else:
            if self._tau == 0.0:
                self.vctrl = self.c1_v + current * self._resistor
            gap = (self.vctrl - self.c1_v) - current * self._resistor * self._share
        v0 = self.vctrl - self.gate_v

        # Count the divider's VCO cycles over the interval
        if self.divider_on and self.counting and self.first_edge_at is None and not self.fb_stopped:
            f0 = self.vco_hz(v0)
            code = self.divider
            if code is None:
                raise ValueError("no divider code is set")
            scale = self.bank_scale
            if self.divider_free or not scale * code.low_hz <= f0 <= scale * code.high_hz:
                f0, slope = scale * code.free_hz, 0.0
            elif self.vco_held_pct is not None or pinned is not None or not self.vco_on:
                slope = 0.0
            else:
                v_end = v0 + self._move(current, gap, span)
                slope = (self.vco_hz(v_end) - f0) / (v_end - v0) if abs(v_end - v0) > 1e-9 \
                    else self.bank_scale * self.tuning.slope(v0)
            remaining = self.ratio - self.divider_cycles
            cycles = f0 * span + slope * self._area(current, gap, span)
            if cycles >= remaining:
                edge = self._edge_time(f0, slope, current, gap, remaining, span)
                if edge < span:
                    self._settle(current, gap, edge, pinned)
                    self.time = start + edge
                    self.divider_cycles = 0.0
                    self._feedback_edge(self.time)
                    self._monitor(self.time)
                    return True
            self.divider_cycles += cycles

        self._settle(current, gap, span, pinned)
        self.time = limit
        self._monitor(limit)
        return False

    def _move(self, current, gap, t):
        """Tuning voltage at t less its value at the interval's start."""
        if self._branch:
            return self._modes.move(current, gap, t)
        if self._tau == 0.0:
            return current * t / self._total
        return (current * t + self._c1 * gap * math.expm1(-t / self._tau)) / self._total

    def _area(self, current, gap, t):
        """Integral of the tuning voltage's move over [0, t]."""
        if self._branch:
            return self._modes.area(current, gap, t)
        if self._tau == 0.0:
            return current * t * t / (2 * self._total)
        x = t / self._tau
        return (current * t * t / 2 - self._c1 * gap * self._tau * (x + math.expm1(-x))) / self._total

    def _edge_time(self, f0, slope, current, gap, remaining, span):
        """Time at which the divider's phase reaches its next edge (Newton from the linear guess)."""
        t = remaining / f0
        for _ in range(12):
            error = f0 * t + slope * self._area(current, gap, t) - remaining
            rate = f0 + slope * self._move(current, gap, t)
            step = error / rate
            t -= step
            if abs(step) < 1e-18:
                break
        return min(max(t, 0.0), span)

    def _settle(self, current, gap, t, pinned):
        """Move vctrl and C1 along the exact solution by t."""
        if pinned is not None:
            self.vctrl = self.c1_v = pinned
            self.gate_v = 0.0
            return
        if self._branch:
            self.vctrl, self.c1_v, self.gate_v = self._modes.settle(current, gap, t)
            return
        charge = self._c1 * self.c1_v + (self._total - self._c1) * self.vctrl + current * t
        across = current * self._resistor * self._share
        if self._tau > 0.0:
            across += gap * math.exp(-t / self._tau)
        self.vctrl = (charge + self._c1 * across) / self._total
        self.c1_v = (charge - (self._total - self._c1) * across) / self._total


class Loop(_Edges):
    """The locked loop on one band, started in lock at the given vctrl and C1 voltage.

    The first feedback edge lands phase_s after the first reference edge given to advance, and
    the divider counts from there; the pump runs at icp_trim trim, by default the fitted table's.
    """

    def __init__(self, parameters, band, reference_hz, vctrl_v, c1_v=None, phase_s=0.0, trim=TABLE_TRIM):
        super().__init__(parameters, reference_hz)
        self.trim_scale = trim_scale(trim)
        if band not in range(len(parameters.divider_map)):
            raise ValueError(f"band {band} is not in the bank")
        self.band = band
        self.tuning = parameters.tuning(band)
        self.divider = parameters.divider_code(parameters.divider_map[band])
        self.vctrl = _number(vctrl_v, "vctrl_v")
        self.c1_v = self.vctrl if c1_v is None else _number(c1_v, "c1_v")
        self.phase_s = _number(phase_s, "phase_s")
        self.shift_s = 0.0
        self.started = False

    def shift_reference(self, seconds):
        """Move every later reference edge by seconds (positive: later)."""
        self.shift_s += _number(seconds, "shift")

    def advance(self, reference_edge_s):
        """Process one reference edge and its feedback edge; return vctrl just before the PFD acts."""
        edge = _number(reference_edge_s, "reference_edge_s") + self.shift_s
        if not self.started:
            self.started = True
            self.time = edge + min(self.phase_s, 0.0)
            self.first_edge_at = edge + self.phase_s
        if edge < self.time:
            raise ValueError(f"reference edge {edge} lies before the model's time {self.time}")
        self._run(edge)
        vctrl = self.vctrl
        self._run(edge, inclusive=True)
        self._reference_edge(edge)
        self._run(edge + 0.5 * self.period_s, until_idle=True)
        return vctrl


class Plant(_Edges):
    """The analog side as curlew_ctrl sees it, one reference period a step.

    seed picks the starting release_phase. The VCO, ILFD and dividers start at once when enabled,
    and the hold switch pins vctrl and C1 to vmid at once.
    """

    def __init__(self, parameters, reference_hz, seed=1):
        missing = parameters.missing_sections()
        if missing:
            raise ValueError(f"Plant needs lock_det, monitor and release; the parameters lack {', '.join(missing)}")
        super().__init__(parameters, reference_hz)
        self.release_phase = int(np.random.default_rng(seed).integers(RELEASE_STEPS + 1))
        self.cycle = 0
        self.vco_on = self.divider_on = self.pump_on = False
        self.hold = False
        self.pfd_on = False
        self.counting = False
        self.released = False

        # Pins the logic sees
        self.clk_ctrl = 0
        self.fb_half = 0
        self.phase_ok = 1
        self.vctrl_hi = int(self.vctrl > parameters.monitor_high_v)
        self.vctrl_lo = int(self.vctrl < parameters.monitor_low_v)
        self._lead = {"ref": False, "fb": False}
        self._checks = []
        self._events = []

    def _emit(self, time, name, value):
        self._events.append((time, name, value))

    # Lock detector and monitors

    def _next_event(self):
        due = super()._next_event()
        if self._checks and self._checks[0][0] < due:
            due = self._checks[0][0]
        return due

    def _handle(self, due):
        if self._checks and self._checks[0][0] == due and super()._next_event() > due:
            _, side = self._checks.pop(0)

            # Sample the pulse of the side that led: still waiting means a lead beyond the threshold
            waiting = self.up if side == "ref" else self.down
            self._lead[side] = waiting and self.reset_end is None
            phase_ok = int(not (self._lead["ref"] or self._lead["fb"]))
            if phase_ok != self.phase_ok:
                self.phase_ok = phase_ok
                self._emit(due, "phase_ok", phase_ok)
            return
        super()._handle(due)

    def _check(self, time, side):
        bisect.insort(self._checks, (time + self.parameters.lock_threshold_s, side))

    def _monitor(self, time):
        high = int(self.vctrl > self.parameters.monitor_high_v)
        low = int(self.vctrl < self.parameters.monitor_low_v)
        if high != self.vctrl_hi:
            self.vctrl_hi = high
            self._emit(time, "vctrl_hi", high)
        if low != self.vctrl_lo:
            self.vctrl_lo = low
            self._emit(time, "vctrl_lo", low)

    # Edges

    def _feedback_edge(self, time):
        self.fb_half ^= 1
        self._emit(time, "fb_half", self.fb_half)
        if self.pfd_on:
            self._check(time, "fb")
        super()._feedback_edge(time)

    def _release(self, time):
        self.released = True
        super()._release(time)

    def _hold_in_reset(self):
        """div_rst high: div16, fb_half and the PFD held."""
        self.released = False
        self.pfd_on = False
        self.counting = False
        self.up = self.down = False
        self.reset_end = None
        self.release_at = None
        self.first_edge_due = None
        self.first_edge_at = None
        self.divider_cycles = 0.0
        if self.fb_half:
            self.fb_half = 0
            self._emit(self.time, "fb_half", 0)

    def _apply(self, pins):
        missing = [name for name in PIN_NAMES if name not in pins]
        if missing:
            raise ValueError(f"pins: missing {', '.join(missing)}")
        for name in PIN_NAMES:
            value = pins[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise ValueError(f"pins: {name} = {value!r} is not an int")
        p = self.parameters
        band = int(pins["band"])
        if band not in range(len(p.divider_map)):
            raise ValueError(f"pins: band {band} is not in the bank")
        if not 0 <= pins["icp_trim"] <= 7:
            raise ValueError(f"pins: icp_trim {pins['icp_trim']} is not 0 to 7")

        # Set the banks; a band without points fails only once the VCO runs
        self.tuning = p.tuning(band) if band in p.bands else None
        self.divider = p.divider_codes.get(int(pins["div_band"]))
        if self.divider is None:
            raise ValueError(f"divider code {pins['div_band']} has no locking range")

        # Scale the pump by its finger count
        self.trim_scale = trim_scale(int(pins["icp_trim"]))
        self.vco_on = bool(pins["en_vco"])
        if self.vco_on and self.tuning is None and self.vco_held_pct is None:
            raise ValueError(f"band {band} has no tuning points")
        self.divider_on = bool(pins["en_div"])
        self.pump_on = bool(pins["en_cp"])
        self.hold = bool(pins["hold"])

        # Take div_rst: high holds at once, low releases on the next reference edge
        if pins["div_rst"]:
            self._hold_in_reset()
        elif not self.released and self.release_at is None:
            edge = self.time + self.period_s
            offset = p.release_offset(self.release_phase)
            self.release_at = edge + min(offset, 0.0)
            self.first_edge_due = edge + offset
        pinned = self._pinned()
        if pinned is not None:
            self.vctrl = self.c1_v = pinned
            self.gate_v = 0.0
        self._monitor(self.time)

    def step(self, pins):
        """Advance one reference period; return its events (time_s, name, value), sorted."""
        self._events = []
        start = self.time
        self._run(start, inclusive=True)

        # Take the reference edge, then the logic's pins
        self.clk_ctrl ^= 1
        self._emit(start, "clk_ctrl", self.clk_ctrl)
        self._check(start, "ref")
        self._reference_edge(start)
        self._apply(pins)

        # Run to the next reference edge
        self.cycle += 1
        stop = self.cycle * self.period_s
        self._run(stop)
        self.time = stop
        return sorted(self._events, key=lambda event: event[0])


# Linear loop

def varactor_admittance(s, cv_f, cm_f, rb_ohm):
    """Admittance of the varactor branch at vctrl: Cv in series with Cm across Rb."""
    if cv_f == 0:
        return 0 * s
    return 1 / (1 / (s * cv_f) + 1 / (s * cm_f + 1 / rb_ohm))


def varactor_transfer(s, cv_f, cm_f, rb_ohm):
    """Tuning voltage u over vctrl: (1 + s Rb Cm) / (1 + s Rb (Cv + Cm))."""
    return (1 + s * rb_ohm * cm_f) / (1 + s * rb_ohm * (cv_f + cm_f))


def loop_gain(frequency_hz, icp_a, kvco_hz_per_v, resistor_ohm, c1_f, c2_f, ratio, cv_f=0.0, cm_f=0.0, rb_ohm=0.0):
    """Open-loop gain Icp Z(s) H(s) Kvco / (N s) at frequency_hz (array).

    Z holds the varactor branch's admittance at vctrl and H is the VCO's transfer through it;
    cv_f = 0 leaves both out.
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    admittance = s * c2_f + 1 / (resistor_ohm + 1 / (s * c1_f)) + varactor_admittance(s, cv_f, cm_f, rb_ohm)
    return icp_a * varactor_transfer(s, cv_f, cm_f, rb_ohm) * kvco_hz_per_v / (admittance * ratio * s)


def response(icp_a, kvco_hz_per_v, resistor_ohm, c1_f, c2_f, ratio, cv_f=0.0, cm_f=0.0, rb_ohm=0.0):
    """-3 dB bandwidth and peaking (dB) of the closed loop, 1 at DC."""
    def magnitude(f):
        gain = loop_gain(f, icp_a, kvco_hz_per_v, resistor_ohm, c1_f, c2_f, ratio, cv_f, cm_f, rb_ohm)
        return np.abs(gain / (1 + gain))

    grid = np.logspace(2, 11, 3601)
    values = magnitude(grid)

    # Refine the peak by golden section
    top = int(np.argmax(values))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    ratio_golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a = high - ratio_golden * (high - low)
        b = low + ratio_golden * (high - low)
        if magnitude(a) > magnitude(b):
            high = b
        else:
            low = a
    peak = max(float(magnitude(0.5 * (low + high))), float(values[top]), 1.0)

    # Bisect the first -3 dB crossing beyond the peak
    below = np.nonzero(values[top:] < 1 / math.sqrt(2))[0]
    if not len(below):
        raise ValueError("closed loop does not fall 3 dB below 100 GHz")
    k = top + int(below[0])
    low, high = grid[k - 1], grid[k]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), 20 * math.log10(peak)


def trim_scale(trim):
    """Pump current at icp_trim over the fitted table's: half fixed, an eighth a code."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= 7:
        raise ValueError(f"icp_trim {trim!r} is not 0 to 7")
    return (TABLE_TRIM + int(trim)) / (2 * TABLE_TRIM)


def closed_loop(parameters, band, reference_hz, trim=TABLE_TRIM, scale=None):
    """The linear loop at the lock point on band for reference_hz, the pump at icp_trim.

    scale, when given, is the pump current at that trim over the fitted trim's, as measured;
    without it the finger count's trim_scale.
    """
    p = parameters
    tuning = p.tuning(band)
    vctrl = tuning.solve(p.ratio * reference_hz, p.vmid_v)
    kvco = tuning.slope(vctrl)
    if kvco <= 0:
        raise ValueError(f"band {band}: Kvco {kvco:.3g} Hz/V at {vctrl:.3f} V is not positive")
    up, down = p.pump_currents(vctrl)
    if scale is None:
        scale = trim_scale(trim)
    elif not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"pump scale {scale!r} at trim {trim} is not a positive number")
    icp = 0.5 * (up + down) * scale
    bandwidth, peaking = response(icp, kvco, p.resistor_ohm, p.c1_f, p.c2_f, p.ratio, p.cv_f, p.cm_f, p.rb_ohm)
    return {"vctrl_v": vctrl, "kvco_hz_per_v": kvco, "icp_a": icp, "bandwidth_hz": bandwidth,
            "peaking_db": peaking, "trim": trim}


# Loop-gain table

# Reference ranges that the user writes: 64 of 156.25 kHz from 240 MHz
RANGE_LOW_HZ = 240e6
RANGE_WIDTH_HZ = 0.15625e6
RANGES = 64


def reference_range(reference_hz):
    """The range that a reference lies in, its lower edge included; 250 MHz is in the top range."""
    if not REFERENCE_LOW_HZ <= reference_hz <= REFERENCE_HIGH_HZ:
        raise ValueError(f"reference {reference_hz / 1e6:.3f} MHz is outside 240 to 250 MHz")
    return min(RANGES - 1, int((reference_hz - RANGE_LOW_HZ) // RANGE_WIDTH_HZ))


# Digits of the logic's constant: three bits an entry
HEX_DIGITS = RANGES * 16 * 3 // 4


@dataclass(frozen=True)
class GainTable:
    """icp_trim by reference range and kept band, as the logic's table holds it.

    trims holds 1024 codes, range by range: the trim of band b in range r is trims[16 r + b].
    The logic holds it as one 3072-bit constant, entry k in bits 3 k + 2 to 3 k.
    """
    trims: tuple

    def __post_init__(self):
        if len(self.trims) != RANGES * 16 or any(isinstance(t, bool) or not isinstance(t, (int, np.integer))
                                                or not 0 <= t <= 7 for t in self.trims):
            raise ValueError(f"gain table: {len(self.trims)} entries, need {RANGES * 16} codes of 0 to 7")

    def trim(self, band, range_code):
        if not 0 <= band <= 15 or not 0 <= range_code < RANGES:
            raise ValueError(f"gain table: band {band} or range {range_code} out of range")
        return int(self.trims[16 * range_code + band])

    def hex(self):
        """The table as the logic's constant, HEX_DIGITS hex digits."""
        return f"{sum(int(t) << (3 * k) for k, t in enumerate(self.trims)):0{HEX_DIGITS}X}"

    @classmethod
    def from_hex(cls, text):
        if len(text) != HEX_DIGITS or any(c not in "0123456789abcdefABCDEF" for c in text):
            raise ValueError(f"gain table: {text!r} is not {HEX_DIGITS} hex digits")
        value = int(text, 16)
        return cls(tuple((value >> (3 * k)) & 7 for k in range(RANGES * 16)))


# Band search

def band_count(frequency_hz, reference_hz, ratio=32):
    """fb_half edges counted over 128 clk_ctrl cycles, both edges."""
    return bands.band_count(frequency_hz, reference_hz, ratio)


class VmidBank:
    """Each band's frequency at vmid, read from its tuning only when the search asks for it."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.seen = {}

    def __len__(self):
        return len(self.parameters.divider_map)

    def __getitem__(self, code):
        if code not in self.seen:
            self.seen[code] = self.parameters.tuning(code).frequency(self.parameters.vmid_v)
        return self.seen[code]


def kept_bands(parameters, reference_hz):
    """Every band the logic's search can keep at reference_hz with a count one off either way.

    The search counts at vmid with hold on. It reads only the bands it visits, and a band it
    visits without points raises ValueError; so does a bank whose visited bands fall with code.
    """
    bank = VmidBank(parameters)
    kept = bands.search_outcomes(bank, reference_hz, parameters.ratio)

    # Refuse a bank that falls with code
    seen = bank.seen
    order = sorted(seen)
    for a, b in zip(order, order[1:]):
        if seen[b] <= seen[a]:
            raise ValueError(f"band {b} ({seen[b] / 1e9:.4f} GHz) is not faster than band {a} "
                             f"({seen[a] / 1e9:.4f} GHz); the search needs a rising bank")
    return sorted(kept)


def references(low=REFERENCE_LOW_HZ, high=REFERENCE_HIGH_HZ, step=REFERENCE_STEP_HZ):
    """References from low to high in steps, both ends included."""
    count = int(math.ceil((high - low) / step - 1e-9))
    return [low + k * (high - low) / count for k in range(count + 1)]


def range_edges():
    """Each reference range's lower edge and the reference just below its upper edge; the top
    range holds 250 MHz itself."""
    edges = []
    for code in range(RANGES):
        low = RANGE_LOW_HZ + code * RANGE_WIDTH_HZ
        high = RANGE_LOW_HZ + (code + 1) * RANGE_WIDTH_HZ
        edges += [low, REFERENCE_HIGH_HZ if code == RANGES - 1 else high - EDGE_BELOW_HZ]
    return edges


def band_switches(parameters):
    """(below, above) for every reference where the set of bands the search can keep changes,
    the two within SWITCH_RESOLUTION_HZ of each other."""
    def kept(reference):
        return tuple(kept_bands(parameters, reference))

    grid = references(step=SWITCH_GRID_HZ)
    switches = []
    for low, high in zip(grid, grid[1:]):
        below, above = kept(low), kept(high)
        if below == above:
            continue

        # Bisect to the switch nearest the lower point
        while high - low > SWITCH_RESOLUTION_HZ:
            middle = 0.5 * (low + high)
            if kept(middle) == below:
                low = middle
            else:
                high = middle
        switches.append((low, high))
    return switches


def judged_references(parameters):
    """The references that the worst loop judges: every range's edges and both sides of every band
    switch, in order."""
    found = set(range_edges())
    for below, above in band_switches(parameters):
        found.update((below, above))
    return sorted(found)


def tracked_band(parameters, band, reference_hz):
    """The band the logic tracks on after keeping band: while the lock point lies beyond the
    monitor's window, or beyond the band's points, it steps one band toward the window.

    Parameters without the monitor keep the band.
    """
    p = parameters
    if p.monitor_low_v is None or p.monitor_high_v is None:
        return band
    target = p.ratio * reference_hz
    for _ in range(len(p.divider_map)):
        tuning = p.tuning(band)
        if target > max(tuning.hz):
            high = True
        elif target < min(tuning.hz):
            high = False
        else:
            vctrl = tuning.solve(target, p.vmid_v)
            if p.monitor_low_v < vctrl < p.monitor_high_v:
                return band
            high = vctrl >= p.monitor_high_v
        step = band + (1 if high else -1)
        if step not in p.bands:
            raise ValueError(f"band {band} can't lock {target / 1e9:.4f} GHz inside the monitor's window and "
                             f"band {step} has no tuning")
        band = step
    raise ValueError(f"no band locks {target / 1e9:.4f} GHz inside the monitor's window")


def worst_loop(parameters, reference_list=None, table=None):
    """Smallest and largest bandwidth and largest peaking over references and kept bands.

    The references are judged_references unless given. Each kept band is followed to the band the
    logic tracks on (tracked_band). With a gain table the pump runs at the trim that the table
    gives for each reference's range and that band; without one at the fitted table's trim.
    """
    points = []
    for reference in judged_references(parameters) if reference_list is None else reference_list:
        for kept in kept_bands(parameters, reference):
            band = tracked_band(parameters, kept, reference)
            trim = TABLE_TRIM if table is None else table.trim(band, reference_range(reference))
            figures = closed_loop(parameters, band, reference, trim)
            points.append(dict(figures, band=band, kept_band=kept, reference_hz=reference))
    if not points:
        raise ValueError("no band is kept at any reference")
    narrow = min(points, key=lambda point: point["bandwidth_hz"])
    wide = max(points, key=lambda point: point["bandwidth_hz"])
    peaked = max(points, key=lambda point: point["peaking_db"])
    return {"bandwidth_low_hz": narrow["bandwidth_hz"], "bandwidth_low_at": (narrow["band"], narrow["reference_hz"]),
            "bandwidth_high_hz": wide["bandwidth_hz"], "bandwidth_high_at": (wide["band"], wide["reference_hz"]),
            "peaking_db": peaked["peaking_db"], "peaking_at": (peaked["band"], peaked["reference_hz"]),
            "points": points}
