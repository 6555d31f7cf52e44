# Jitter estimate bench helpers

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import noise  # noqa: E402
from model import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases")
F0 = noise.CARRIER_HZ
LOW, HIGH = noise.BAND_LOW, noise.BAND_HIGH


def lowpass_integral(level, corner, low=LOW, high=HIGH):
    """Integral of level / (1 + (f/corner)^2) from low to high."""
    return level * corner * (math.atan(high / corner) - math.atan(low / corner))


def highpass_integral(level, corner, low=LOW, high=HIGH):
    """Integral of level (f/corner)^2 / (1 + (f/corner)^2) from low to high."""
    return level * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))


# Integrals of white noise through first-order filters

@pytest.mark.parametrize("corner", [30e3, 1e6, 4e6, 60e6])
def test_lowpass_integral_and_jitter(corner):
    level = 1e-12
    f = noise.grid()
    density = level / (1 + (f / corner) ** 2)
    exact = lowpass_integral(level, corner)
    assert noise.integrate(f, density) == pytest.approx(exact, rel=2e-4)
    # Double the single sideband, take the root, divide by 2 pi f0
    expected = math.sqrt(2 * exact) / (2 * math.pi * F0)
    jitter = noise.rms_jitter(f, density)
    assert jitter == pytest.approx(expected, rel=1e-3)
    # A lost factor of 2 or a missed root is caught
    assert abs(jitter / (math.sqrt(exact) / (2 * math.pi * F0)) - 1) > 0.4
    assert abs(jitter / (2 * exact / (2 * math.pi * F0)) - 1) > 0.4


@pytest.mark.parametrize("corner", [30e3, 1e6, 4e6, 60e6])
def test_highpass_integral_and_jitter(corner):
    level = 1e-14
    f = noise.grid()
    density = level * (f / corner) ** 2 / (1 + (f / corner) ** 2)
    exact = highpass_integral(level, corner)
    assert noise.integrate(f, density) == pytest.approx(exact, rel=2e-4)
    expected = math.sqrt(2 * exact) / (2 * math.pi * F0)
    assert noise.rms_jitter(f, density) == pytest.approx(expected, rel=1e-3)


def test_lowpass_and_highpass_add_to_white():
    level, corner = 1e-13, 2e6
    f = noise.grid()
    low = level / (1 + (f / corner) ** 2)
    high = level - low
    total = noise.integrate(f, low) + noise.integrate(f, high)
    assert total == pytest.approx(level * (HIGH - LOW), rel=2e-4)


def test_integrate_refuses_negative_and_short():
    with pytest.raises(ValueError):
        noise.integrate([1e4, 1e5], [1.0, -1.0])
    with pytest.raises(ValueError):
        noise.integrate([1e4], [1.0])
    with pytest.raises(ValueError):
        noise.integrate([1e4, 1e5], [1.0, float("nan")])


# Loop shaping

LOOP = {"icp_a": 205e-6, "kvco_hz_per_v": 300e6, "resistor_ohm": 10e3, "c1_f": 33e-12, "c2_f": 0.5e-12}


def test_transfers_low_and_high():
    f = np.array([1e3, 1e9])
    low, high, control = noise.transfers(f, LOOP)
    # In band the output follows N times the input; far out the VCO is free
    assert abs(low[0]) == pytest.approx(noise.RATIO, rel=1e-3)
    assert abs(high[0]) < 1e-3
    assert abs(high[1]) == pytest.approx(1, rel=1e-3)
    assert abs(low[1]) < 0.01
    # Far out a control voltage moves the phase by Kvco / f
    assert abs(control[1]) == pytest.approx(LOOP["kvco_hz_per_v"] / 1e9, rel=1e-3)


def test_pump_shaping_refers_current_to_phase():
    f = np.array([1e3])
    density = np.array([1e-24])
    out = noise.shaped_spectra(f, LOOP, {"pump": density})["pump"]
    # In band: phase (N 2 pi / Icp)^2 S_i, halved for one sideband
    expected = (noise.RATIO * 2 * math.pi / LOOP["icp_a"]) ** 2 * 1e-24 / 2
    assert out[0] == pytest.approx(expected, rel=1e-3)


def test_shaping_refuses_unknown_source():
    with pytest.raises(ValueError):
        noise.shaped_spectra(np.array([1e6]), LOOP, {"crystal": np.array([1.0])})


# Total and largest source

def test_shares_pick_largest_in_both_orders():
    f = noise.grid()
    big = np.full_like(f, 4e-15)
    small = np.full_like(f, 1e-15)
    for spectra in ({"vco": big, "pump": small}, {"pump": small, "vco": big}):
        total, each, largest = noise.shares(f, spectra)
        assert largest == "vco"
        assert each["vco"][1] == pytest.approx(80, rel=1e-6)
        assert each["pump"][1] == pytest.approx(20, rel=1e-6)
        # Jitters add as squares
        assert total == pytest.approx(math.hypot(each["vco"][0], each["pump"][0]), rel=1e-9)
        assert total == pytest.approx(math.sqrt(2 * 5e-15 * (HIGH - LOW)) / (2 * math.pi * F0), rel=1e-3)
    for spectra in ({"vco": small, "pump": big}, {"pump": big, "vco": small}):
        assert noise.shares(f, spectra)[2] == "pump"


def test_shares_refuse_empty_and_silent():
    f = noise.grid()
    with pytest.raises(ValueError):
        noise.shares(f, {})
    with pytest.raises(ValueError):
        noise.shares(f, {"vco": np.zeros_like(f)})


# Impulse sensitivity

def schedule(count, cycles=noise.SPACING_CYCLES, stride=3, period=noise.PERIOD):
    """Kick times and phases on an ideal oscillator's crossings."""
    crossings = np.arange(int(noise.schedule_stop(count=count, cycles=cycles, period=period) / period) + 2) * period
    return noise.kick_schedule(crossings, cycles=cycles, single=count, doubled=0, stride=stride)


def shifted_runs(times, delays, period=noise.PERIOD, step=0.25e-12):
    """Rising crossings of differential tank waves without and with kicks: each kick delays the crossings after it.

    The unkicked run goes on a nanosecond past the kicked one, as in the bench.
    """
    stop = times[-1] + noise.TAIL + noise.GUARD
    t = np.arange(0, stop + 1e-9, step)
    moved = np.zeros_like(t)
    for at, delay in zip(times, delays):
        moved += np.where(t >= at, delay, 0.0)
    reference = np.sin(2 * math.pi * t / period)
    kicked = np.sin(2 * math.pi * (t - moved) / period)
    inside = t <= stop
    return (measure.crossings(t, reference, 0.0, "rise"),
            measure.crossings(t[inside], kicked[inside], 0.0, "rise"))


def test_kick_phases_cover_the_cycle():
    phases = noise.kick_phases(24, 7)
    assert sorted(phases) == pytest.approx([k / 24 for k in range(24)])
    assert phases[:3] == pytest.approx([0, 7 / 24, 14 / 24])
    with pytest.raises(ValueError):
        noise.kick_phases(24, 6)


def test_kick_schedule_follows_the_run_not_the_nominal_period():
    # An oscillator 0.5% slow: each kick still lands on its phase
    period = noise.PERIOD * 1.005
    crossings = np.arange(600) * period + 3e-12
    times, phases = noise.kick_schedule(crossings)
    assert len(times) == noise.KICKS + noise.DOUBLE_KICKS
    placed = [((t - 3e-12) / period) % 1 for t in times]
    assert (np.asarray(placed) - phases + 0.5) % 1 - 0.5 == pytest.approx(np.zeros(len(times)), abs=1e-9)
    assert phases[noise.KICKS:] == phases[:noise.DOUBLE_KICKS]
    assert np.min(np.diff(times)) > (noise.SPACING_CYCLES - 1) * period
    with pytest.raises(ValueError):
        noise.kick_schedule(crossings[:100])


def test_kick_shifts_read_known_delays_and_signs():
    times, phases = schedule(8)
    delays = [0.3e-12, -0.2e-12, 0.1e-12, -0.4e-12, 0.0, 0.25e-12, -0.05e-12, 0.15e-12]
    reference, kicked = shifted_runs(times, delays)
    read_phases, read, ripple = noise.kick_shifts(reference, kicked, times)
    assert read == pytest.approx(delays, abs=2e-15)
    assert ripple < 2e-15
    assert (read_phases - np.asarray(phases) + 0.5) % 1 - 0.5 == pytest.approx(np.zeros(8), abs=1e-3)
    # A later crossing is a phase lag: negative sensitivity
    per_charge = noise.sensitivity(read, [1e-14] * 8)
    assert per_charge[0] < 0 and per_charge[1] > 0
    assert per_charge[0] == pytest.approx(-2 * math.pi * 0.3e-12 / noise.PERIOD / 1e-14, rel=1e-2)


def test_kick_shifts_refuse_a_lost_crossing():
    times, _ = schedule(4)
    reference, kicked = shifted_runs(times, [0.1e-12] * 4)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference[:len(kicked) - 1], kicked, times)


def test_kick_shifts_refuse_a_slipped_cycle():
    times, _ = schedule(4)
    reference, kicked = shifted_runs(times, [0.1e-12, 50e-12, 0.1e-12, 0.1e-12])
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, kicked, times)


def test_kick_shifts_refuse_short_windows():
    times, _ = schedule(4, cycles=5)
    reference, kicked = shifted_runs(times, [0.1e-12] * 4)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, kicked, times)


def test_kick_shifts_show_an_unsettled_tail_as_ripple():
    times, _ = schedule(4)
    step = 0.25e-12
    stop = times[-1] + noise.TAIL + noise.GUARD
    t = np.arange(0, stop, step)
    moved = np.zeros_like(t)
    for at in times:
        # Each kick keeps drifting 0.1 ps a nanosecond after it
        moved += np.where(t >= at, 0.1e-12 + 0.1e-12 * (t - at) / 1e-9, 0.0)
    reference = measure.crossings(t, np.sin(2 * math.pi * t / noise.PERIOD), 0.0, "rise")
    kicked = measure.crossings(t, np.sin(2 * math.pi * (t - moved) / noise.PERIOD), 0.0, "rise")
    _, _, ripple = noise.kick_shifts(reference, kicked, times)
    assert ripple > 0.05e-12


def test_linearity_error_in_both_orders():
    phases = np.array([0.1, 0.4, 0.7, 0.1, 0.4])
    exact = np.array([2.0, -1.0, 0.5, 2.0, -1.0])
    assert noise.linearity_error(phases, exact, single=3) == pytest.approx(0.0)
    off = np.array([2.0, -1.0, 0.5, 2.0, -1.4])
    assert noise.linearity_error(phases, off, single=3) == pytest.approx(0.2)
    swapped = np.array([2.0, -1.0, 0.5, 1.6, -1.0])
    assert noise.linearity_error(phases, swapped, single=3) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        noise.linearity_error(phases[:3], exact[:3], single=3)


def test_cycle_moments_of_a_sine_with_offset():
    phases = (np.arange(30) * 7 / 30) % 1
    values = 0.2 + np.sin(2 * math.pi * phases)
    rms, mean = noise.cycle_moments(phases, values)
    assert mean == pytest.approx(0.2, abs=2e-3)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=5e-3)
    # Wrapped interpolation
    assert noise.periodic_at([0.0, 0.5], [1.0, -1.0], [0.75])[0] == pytest.approx(0.0)
    assert noise.periodic_at([0.25, 0.75], [1.0, -1.0], [0.0])[0] == pytest.approx(0.0)


def test_kick_pwl_carries_the_charge():
    points = noise.kick_pwl([1e-9, 2e-9], [1e-14, 2e-14])
    t = np.array([p[0] for p in points])
    i = np.array([p[1] for p in points])
    assert np.trapezoid(i, t) == pytest.approx(3e-14, rel=1e-9)


# Noise tables

def test_noise_table_reads_columns():
    table = noise.read_noise_table(os.path.join(CASES, "noise_table.txt"))
    assert list(table["frequency"]) == [1e3, 1e4, 1e5]
    assert table["onoise_spectrum"][1] == pytest.approx(3.3e-9)


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "noise_table_missing_column.txt",
                                  "noise_table_short.txt", "no_such_noise_table.txt"])
def test_noise_table_refuses_bad_files(name):
    with pytest.raises(ValueError):
        noise.read_noise_table(os.path.join(CASES, name))


def test_echoed_refuses_missing_and_garbled():
    assert noise.echoed("trip_v = 0.61\n", ["trip_v"]) == {"trip_v": 0.61}
    with pytest.raises(ValueError):
        noise.echoed("trip_v = 0.61\n", ["up_a"])
    with pytest.raises(ValueError):
        noise.echoed("up_a = nan\n", ["up_a"])
    with pytest.raises(ValueError):
        noise.echoed("up_a = 1.2.3\n", ["up_a"])


def test_flicker_white_split():
    f = np.logspace(3, 11, 81)
    density = 2e-22 + 5e-18 / f
    white, k = noise.flicker_white(f, density)
    assert white == pytest.approx(2e-22 + 5e-18 / noise.WHITE_AT, rel=1e-6)
    assert k == pytest.approx(5e-18, rel=1e-2)


def test_edge_jitter_known_answer():
    # 1e-22 A^2/Hz over 20 ps is a charge of sqrt(1e-33) C; at 100 uA that is 316 fs
    assert noise.edge_jitter(1e-22, 20e-12, 100e-6) == pytest.approx(316.2e-15, rel=1e-3)
    with pytest.raises(ValueError):
        noise.edge_jitter(0.0, 20e-12, 100e-6)
    # 1 ps at 250 MHz: (2 pi 250e6 1e-12)^2 / 250e6
    assert noise.edge_phase_noise(1e-12) == pytest.approx((2 * math.pi * 250e6 * 1e-12) ** 2 / 250e6, rel=1e-12)


def test_noise_raw_reads_names_with_spaces_and_groups_devices():
    frequency, columns = noise.read_noise_raw(os.path.join(CASES, "noise_raw.txt"))
    assert list(frequency) == [1e3, 1e4]
    assert "onoise_n.xbias.xr1.nr1_body thermal noise" in columns
    totals = noise.device_totals(columns)
    assert sorted(totals) == ["onoise_n.xbias.xr1.nr1", "onoise_n.xcp.xm3.nsg13_lv_nmos"]
    groups = noise.group_densities(columns, {"pump": (".xcp.",), "bias": (".xbias.",)})
    assert groups["bias"] == pytest.approx([9e-24, 1e-24])
    assert groups["pump"] == pytest.approx([16e-24, 4e-24])
    # The groups in the other order give the same split
    swapped = noise.group_densities(columns, {"bias": (".xbias.",), "pump": (".xcp.",)})
    assert swapped["pump"] == pytest.approx(groups["pump"])


def test_noise_raw_refuses_a_device_in_no_group():
    _, columns = noise.read_noise_raw(os.path.join(CASES, "noise_raw.txt"))
    with pytest.raises(ValueError):
        noise.group_densities(columns, {"pump": (".xcp.",)})


@pytest.mark.parametrize("name", ["noise_raw_garbled.txt", "noise_raw_short.txt", "no_such_noise_raw.txt",
                                  "noise_table.txt"])
def test_noise_raw_refuses_bad_files(name):
    with pytest.raises(ValueError):
        noise.read_noise_raw(os.path.join(CASES, name))


def test_noise_raw_refuses_devices_that_miss_the_total():
    _, columns = noise.read_noise_raw(os.path.join(CASES, "noise_raw_unbalanced.txt"))
    with pytest.raises(ValueError):
        noise.group_densities(columns, {"pump": (".xcp.",), "bias": (".xbias.",)})


def test_weighted_white_with_and_without_correlation():
    # Independent currents: the squares add
    assert noise.weighted_white(2.0, 3.0, 1.0, 4.0, 5.0) == pytest.approx(4 * 1 + 9 * 4)
    # One source from p to n: the currents are opposite, so the weights subtract
    assert noise.weighted_white(2.0, 3.0, 1.0, 1.0, 0.0) == pytest.approx((2 - 3) ** 2)
    assert noise.weighted_white(3.0, 2.0, 1.0, 1.0, 0.0) == pytest.approx((3 - 2) ** 2)
    # Fully correlated, equal: the weights add
    assert noise.weighted_white(2.0, 3.0, 1.0, 1.0, 4.0) == pytest.approx((2 + 3) ** 2)
    # A sum denser than any pair can make refused, and a negative density
    with pytest.raises(ValueError):
        noise.weighted_white(2.0, -3.0, 1.0, 1.0, 4.0 + 1.0)
    with pytest.raises(ValueError):
        noise.weighted_white(2.0, 3.0, -1.0, 1.0, 0.0)
