"""Known answers for the spur and static phase error measurements."""

import math

import numpy as np
import pytest

from model import spur

F = 250e6
T = 1 / F


def ripple(amplitude, cycles=6, points=400, phase=0.3, drift=0.0, offset=0.47, harmonic=0.0):
    """A ripple on vctrl: a sine at the reference, a second harmonic, a drift and a DC level.

    Straight lines between 400 samples a cycle read a sine 2e-5 low.
    """
    t = np.linspace(0, cycles * T, cycles * points + 1)
    v = offset + drift * t + amplitude * np.sin(2 * math.pi * F * t + phase) + harmonic * np.cos(4 * math.pi * F * t)
    return t, v


def test_known_sine_amplitude():
    t, v = ripple(3e-3)
    assert spur.fundamental(t, v, F, 0.0, 6) == pytest.approx(3e-3, rel=1e-4)


def test_factor_of_two_in_the_amplitude():
    t, v = ripple(6e-3)
    assert spur.fundamental(t, v, F, 0.0, 6) == pytest.approx(6e-3, rel=1e-4)


def test_drift_and_harmonic_left_out():
    t, v = ripple(2e-3, drift=2e5, harmonic=5e-3)
    assert spur.fundamental(t, v, F, 0.0, 6) == pytest.approx(2e-3, rel=1e-4)


def test_window_inside_the_trace():
    t, v = ripple(2e-3, cycles=8, points=200)
    assert spur.fundamental(t, v, F, 1.37 * T, 4) == pytest.approx(2e-3, rel=1e-4)


def test_pulse_train_fundamental():
    # A 0.5 ns pulse of 10 mV each 4 ns: c1 = 2 A sin(pi tau / T) / pi
    t = np.unique(np.concatenate([np.linspace(0, 5 * T, 5001),
                                [k * T + d for k in range(5) for d in (0.1e-9, 0.1e-9 + 1e-15, 0.6e-9, 0.6e-9 + 1e-15)]]))
    v = np.where(((t % T) > 0.1e-9 + 5e-16) & ((t % T) < 0.6e-9 + 5e-16), 10e-3, 0.0)
    expected = 2 * 10e-3 * math.sin(math.pi * 0.5e-9 / T) / math.pi
    assert spur.fundamental(t, v, F, 0.0, 5) == pytest.approx(expected, rel=1e-3)


def test_fundamental_refuses_garbled_input():
    t, v = ripple(3e-3)
    with pytest.raises(ValueError):
        spur.fundamental(t, v[:-1], F, 0.0, 6)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        spur.fundamental(t, bad, F, 0.0, 6)
    with pytest.raises(ValueError):
        spur.fundamental(t[::-1], v, F, 0.0, 6)
    with pytest.raises(ValueError):
        spur.fundamental(t, v, F, 0.0, 7)
    with pytest.raises(ValueError):
        spur.fundamental(t, v, F, 0.0, 1.5)
    with pytest.raises(ValueError):
        spur.fundamental(t[::100], v[::100], F, 0.0, 6)


def test_fundamental_refuses_missing_input():
    with pytest.raises(ValueError):
        spur.fundamental([], [], F, 0.0, 2)
    with pytest.raises(ValueError):
        spur.fundamental([0.0], [0.47], F, 0.0, 2)


def test_cycle_charges_of_a_known_current():
    # 200 uA for 0.5 ns each cycle is 100 fC
    t = np.linspace(0, 4 * T, 40001)
    i = np.where((t % T) < 0.5e-9, 200e-6, 0.0)
    edges = [T + 0.2e-9 + k * T for k in range(3)]
    charges = spur.cycle_charges(t, i, edges, T / 4)
    assert charges == pytest.approx([100e-15] * 2, rel=2e-3)


def test_cycle_charges_refuse_bad_edges():
    t = np.linspace(0, 4 * T, 401)
    i = np.zeros_like(t)
    with pytest.raises(ValueError):
        spur.cycle_charges(t, i, [T], T / 4)
    with pytest.raises(ValueError):
        spur.cycle_charges(t, i, [2 * T, T], T / 4)
    with pytest.raises(ValueError):
        spur.cycle_charges(t, i, [0.1e-9, T], T / 4)


def test_zero_offset_interpolated():
    # 205 uA: 0.205 fC a ps; 2.05 fC at zero offset puts the zero at -10 ps
    offsets = [-40e-12, 0.0, 40e-12]
    charges = [q * 1e-15 for q in (-6.15, 2.05, 10.25)]
    assert spur.zero_offset(offsets, charges) == pytest.approx(-10e-12, rel=1e-9)


def test_zero_offset_sign_flip():
    offsets = [-40e-12, 0.0, 40e-12]
    charges = [q * 1e-15 for q in (-10.25, -2.05, 6.15)]
    assert spur.zero_offset(offsets, charges) == pytest.approx(10e-12, rel=1e-9)


def test_zero_offset_in_any_order():
    offsets = [40e-12, -40e-12, 0.0, -10e-12]
    charges = [q * 1e-15 for q in (10.25, -6.15, 2.05, 0.0)]
    assert spur.zero_offset(offsets, charges) == pytest.approx(-10e-12, rel=1e-9)
    assert spur.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(-10e-12, rel=1e-9)


def test_zero_offset_refuses_an_unbracketed_zero():
    with pytest.raises(ValueError):
        spur.zero_offset([-40e-12, 0.0, 40e-12], [1e-15, 9e-15, 17e-15])


def test_zero_offset_refuses_a_falling_charge():
    # Swapped up and down: the charge falls with the offset
    with pytest.raises(ValueError):
        spur.zero_offset([-40e-12, 0.0, 40e-12], [8e-15, 0.5e-15, -7e-15])


def test_zero_offset_takes_a_small_wobble_away_from_the_zero():
    offsets = [-40e-12, -2e-12, 0.0, 40e-12]
    charges = [q * 1e-15 for q in (-8.0, 0.3, 0.2, 8.0)]
    assert spur.zero_offset(offsets, charges) == pytest.approx(-40e-12 + 8.0 / 8.3 * 38e-12, rel=1e-9)


def test_zero_offset_refuses_two_crossings():
    with pytest.raises(ValueError):
        spur.zero_offset([-40e-12, -2e-12, 0.0, 40e-12], [-8e-15, 0.3e-15, -0.2e-15, 8e-15])


def test_zero_offset_refuses_garbled_and_missing_input():
    with pytest.raises(ValueError):
        spur.zero_offset([0.0], [1e-15])
    with pytest.raises(ValueError):
        spur.zero_offset([-40e-12, 40e-12], [1e-15])
    with pytest.raises(ValueError):
        spur.zero_offset([-40e-12, 40e-12], [float("nan"), 1e-15])
    with pytest.raises(ValueError):
        spur.zero_offset([0.0, 0.0], [-1e-15, 1e-15])


def test_charge_slope_is_the_pump_current():
    offsets = [-40e-12, 0.0, 40e-12]
    charges = [q * 1e-15 for q in (-6.15, 2.05, 10.25)]
    assert spur.charge_slope(offsets, charges) == pytest.approx(205e-6, rel=1e-9)


def test_sideband_known_answer():
    # 280 MHz/V and 3 mV at 250 MHz: beta / 2 = 1.68e-3, -55.49 dBc
    assert spur.sideband_dbc(280e6, 3e-3, 250e6) == pytest.approx(20 * math.log10(1.68e-3), abs=1e-9)
    assert spur.sideband_dbc(280e6, 3e-3, 250e6) == pytest.approx(-55.493, abs=1e-3)


def test_sideband_factor_of_two_is_six_db():
    low = spur.sideband_dbc(280e6, 3e-3, 250e6)
    assert spur.sideband_dbc(280e6, 6e-3, 250e6) - low == pytest.approx(6.0206, abs=1e-4)
    assert spur.sideband_dbc(560e6, 3e-3, 250e6) - low == pytest.approx(6.0206, abs=1e-4)


def test_sideband_takes_the_size_of_a_falling_tuning():
    assert spur.sideband_dbc(-280e6, 3e-3, 250e6) == spur.sideband_dbc(280e6, 3e-3, 250e6)


def test_sideband_refuses_bad_input():
    for args in ((280e6, 0.0, 250e6), (280e6, -1e-3, 250e6), (0.0, 1e-3, 250e6), (280e6, float("nan"), 250e6),
                 (280e6, 1e-3, 0.0), (280e6, 0.5, 250e6)):
        with pytest.raises(ValueError):
            spur.sideband_dbc(*args)
