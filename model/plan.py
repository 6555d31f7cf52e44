# Curlew plan parameters

import math

from model.bands import DIVIDER_BAND
from model.pll import Parameters

VDD_V = 1.2
VMID_V = 0.6
RATIO = 32

# VCO bank: 16 bands 75 MHz apart, the 7.68 to 8.0 GHz targets centred between bands 7 and 8
BAND_STEP_HZ = 75e6
BANDS = 16
CENTRE_HZ = 0.5 * (7.68e9 + 8.0e9)
FIRST_BAND_HZ = CENTRE_HZ - 7.5 * BAND_STEP_HZ

# Varactor: 2.3 band steps over 0.3 to 0.9 V, 300 MHz/V at vmid
SPAN_STEPS = 2.3
KVCO_HZ_PER_V = 300e6
TUNING_LOW_V = 0.3
TUNING_HIGH_V = 0.9
TUNING_POINTS = 13

# Varactor branch, an estimate from the vco_core design: six slices (three a side) in parallel.
# Cv takes half the slices' oxide capacitance (22.4 um2 at about 15 fF/um2), as at mid tuning.
SLICES = 6
SLICE_AREA_UM2 = 2 * (24 + 18 + 14) * 0.2
OXIDE_F_PER_UM2 = 15e-15
CHANNEL_SHARE = 0.5
COUPLING_F = 123e-15
BIAS_OHM = 31e3
CV_F = CHANNEL_SHARE * OXIDE_F_PER_UM2 * SLICE_AREA_UM2
CM_F = SLICES * COUPLING_F
RB_OHM = BIAS_OHM / SLICES

# Pump, filter, PFD
PUMP_A = 205e-6
PUMP_VCTRL_V = (0.3, 0.6, 0.9)
RESISTOR_OHM = 10e3
C1_F = 33e-12
C2_F = 0.5e-12
RESET_S = 0.5e-9

# ILFD range on each divider code, centred on its bands
DIVIDER_RANGE = 0.12

# Lock detector, monitor, release
LOCK_THRESHOLD_S = 1e-9
MONITOR_LOW_V = 0.323 * VDD_V
MONITOR_HIGH_V = 0.692 * VDD_V
RELEASE_RAD = 0.4
RELEASE_REFERENCE_HZ = 250e6


def tuning_width_v():
    """Width w of f = centre + A tanh((v - vmid) / w) with slope A / w and the planned span.

    The span over 0.3 to 0.9 V is 2 A tanh(0.3 / w) = 2.3 band steps; solve for x = 0.3 / w by
    bisection on tanh(x) / x.
    """
    half = 0.5 * (TUNING_HIGH_V - TUNING_LOW_V)
    wanted = SPAN_STEPS * BAND_STEP_HZ / (2 * KVCO_HZ_PER_V * half)
    low, high = 1e-6, 5.0
    for _ in range(100):
        x = 0.5 * (low + high)
        if math.tanh(x) / x > wanted:
            low = x
        else:
            high = x
    return half / (0.5 * (low + high))


def band_centre_hz(band):
    return FIRST_BAND_HZ + band * BAND_STEP_HZ


def tuning_points(band):
    """Points of the S-shaped tuning curve, 0.3 to 0.9 V."""
    width = tuning_width_v()
    amplitude = KVCO_HZ_PER_V * width
    volts = [TUNING_LOW_V + k * (TUNING_HIGH_V - TUNING_LOW_V) / (TUNING_POINTS - 1) for k in range(TUNING_POINTS)]
    hertz = [band_centre_hz(band) + amplitude * math.tanh((v - VMID_V) / width) for v in volts]
    return volts, hertz


def divider_codes():
    """12% locking range on each code, centred on the mean of its bands' vmid frequencies."""
    codes = {}
    for code in sorted(set(DIVIDER_BAND)):
        members = [band for band, mapped in enumerate(DIVIDER_BAND) if mapped == code]
        centre = sum(band_centre_hz(band) for band in members) / len(members)
        codes[str(code)] = {"low_hz": centre * (1 - DIVIDER_RANGE / 2), "high_hz": centre * (1 + DIVIDER_RANGE / 2),
                            "free_hz": centre}
    return codes


def plan_parameters():
    """Parameters from the Curlew architecture's plan values (Blocks and Loop budget).

    These are plan values, not fitted ones: no corner and no simulation bears on them. They serve
    the logic bench. The pump has no mismatch, the release bounds are 0.4 rad either side at
    250 MHz, and there is no leakage. The varactor branch is an estimate from the vco_core design
    (Cv at half the slices' oxide capacitance, Cm the six coupling MIMs, Rb the six bias
    resistors in parallel), not a measurement.
    """
    release_s = RELEASE_RAD / (2 * math.pi * RELEASE_REFERENCE_HZ)
    bands = {}
    for band in range(BANDS):
        volts, hertz = tuning_points(band)
        bands[str(band)] = {"vctrl_v": volts, "hz": hertz}
    return Parameters.from_dict({
        "source": "plan values of the Curlew architecture (Blocks, Loop budget) and an estimate of the varactor branch "
                  "from the vco_core design, not fitted",
        "corner": "plan",
        "vdd_v": VDD_V,
        "ratio": RATIO,
        "vmid_v": VMID_V,
        "reset_s": RESET_S,
        "pump": {"vctrl_v": list(PUMP_VCTRL_V), "up_a": [PUMP_A] * 3, "down_a": [PUMP_A] * 3},
        "filter": {"resistor_ohm": RESISTOR_OHM, "c1_f": C1_F, "c2_f": C2_F},
        "vco": {"bands": bands},
        "divider": {"map": list(DIVIDER_BAND), "codes": divider_codes()},
        "lock_det": {"threshold_s": LOCK_THRESHOLD_S},
        "monitor": {"low_v": MONITOR_LOW_V, "high_v": MONITOR_HIGH_V},
        "release": {"early_s": -release_s, "late_s": release_s},
        "leakage": {"vctrl_a": 0.0},
        "varactor": {"cv_f": CV_F, "cm_f": CM_F, "rb_ohm": RB_OHM},
    })
