"""ILFD sweep measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import ilfd_sweep as sweep

VDD = 1.2
INPUT_HZ = 7.84e9
STEP = 2.5e-12


def clock(output_hz, cycles=47, phase=0.0, slip_at=None):
    """CMOS-like output, with one cycle slipped over five where asked."""
    time_s = np.arange(0, cycles / output_hz, STEP)
    angle = 2 * math.pi * output_hz * time_s + phase
    if slip_at is not None:
        ramp = np.clip((time_s - slip_at) * output_hz / 5, 0, 1)
        angle = angle + 2 * math.pi * ramp
    volts = 0.5 * VDD * (1 + np.tanh(4 * np.sin(angle)))
    return time_s, volts


def judge(time_s, volts, input_hz=INPUT_HZ):
    return sweep.judge_lock(time_s, volts, input_hz, 0.5 * VDD, 0.2 * VDD)


# Lock judgement


def test_locked_output_is_locked():
    print("locked clock at half the input")
    verdict = judge(*clock(INPUT_HZ / 2))
    assert verdict["locked"]
    assert abs(verdict["drift_ppm"]) < 5
    assert verdict["frequency"] == pytest.approx(INPUT_HZ / 2, rel=1e-5)
    assert verdict["cycles"] >= 45


def test_fast_drift_has_positive_sign():
    print("clock 500 ppm fast")
    verdict = judge(*clock(INPUT_HZ / 2 * (1 + 500e-6)))
    assert not verdict["locked"]
    assert verdict["drift_ppm"] == pytest.approx(500, abs=10)


def test_slow_drift_has_negative_sign():
    print("clock 500 ppm slow")
    verdict = judge(*clock(INPUT_HZ / 2 * (1 - 500e-6)))
    assert not verdict["locked"]
    assert verdict["drift_ppm"] == pytest.approx(-500, abs=10)


def test_small_drift_within_tolerance_is_locked():
    print("clock 100 ppm fast, inside the tolerance")
    verdict = judge(*clock(INPUT_HZ / 2 * (1 + 100e-6)))
    assert verdict["locked"]
    assert verdict["drift_ppm"] == pytest.approx(100, abs=10)


def test_phase_slip_is_not_locked():
    print("clock with one slipped cycle")
    output_hz = INPUT_HZ / 2
    verdict = judge(*clock(output_hz, slip_at=20.3 / output_hz))
    assert not verdict["locked"]
    assert verdict["wander"] > 0.5


def test_undivided_output_fails():
    print("clock at the input frequency, a factor of 2 off")
    with pytest.raises(ValueError):
        judge(*clock(INPUT_HZ, cycles=94))


def test_divided_by_four_fails():
    print("clock at a quarter of the input")
    with pytest.raises(ValueError):
        judge(*clock(INPUT_HZ / 4, cycles=24))


def test_missing_output_fails():
    print("flat output")
    time_s = np.arange(0, 12e-9, STEP)
    with pytest.raises(ValueError):
        judge(time_s, np.full(time_s.size, 0.6))


def test_empty_output_fails():
    print("empty waveform")
    with pytest.raises(ValueError):
        judge(np.array([]), np.array([]))


def test_garbled_output_fails():
    print("waveform with a non-finite sample and one with time going back")
    time_s, volts = clock(INPUT_HZ / 2)
    broken = volts.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        judge(time_s, broken)
    backwards = time_s.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    with pytest.raises(ValueError):
        judge(backwards, volts)
    with pytest.raises(ValueError):
        judge(time_s[:-5], volts)


def test_crossings_count_and_spacing():
    print("crossings of a 4 GHz clock")
    time_s, volts = clock(4e9, cycles=20)
    edges = sweep.crossings(time_s, volts, 0.6, 0.24)
    assert edges.size == 19
    assert edges[0] == pytest.approx(0.25e-9, rel=1e-3)
    assert np.diff(edges) == pytest.approx(np.full(18, 0.25e-9), rel=1e-3)


def test_rise_time_known_answer():
    print("ramps of 30 ps and 60 ps from 20 to 80%")
    for rise in (30e-12, 60e-12):
        time_s = np.arange(0, 2e-9, 1e-13)
        phase = np.mod(time_s, 0.5e-9)
        ramp = np.clip(phase / (rise / 0.6), 0, 1)
        volts = VDD * np.where(phase < 0.25e-9, ramp, 0.0)
        assert sweep.rise_time(time_s, volts, 0.0, VDD) == pytest.approx(rise, rel=0.01)


def test_rise_time_fails_without_full_swing():
    print("output that never reaches 80% of the supply")
    time_s, volts = clock(4e9)
    with pytest.raises(ValueError):
        sweep.rise_time(time_s, 0.6 * volts, 0.0, VDD)
    with pytest.raises(ValueError):
        sweep.rise_time(time_s, volts, VDD, 0.0)


# Edge search


def test_search_finds_high_edge():
    print("high edge at 8.3 GHz")
    inside, outside = sweep.search_edge(lambda hz: hz < 8.3e9, 8.0e9, 8.9e9, 6)
    assert inside < 8.3e9 <= outside
    assert outside - inside == pytest.approx(0.9e9 / 64)


def test_search_finds_low_edge():
    print("low edge at 7.5 GHz")
    inside, outside = sweep.search_edge(lambda hz: hz > 7.5e9, 8.0e9, 7.0e9, 6)
    assert outside <= 7.5e9 < inside
    assert inside - outside == pytest.approx(1.0e9 / 64)


def test_search_runs_a_fixed_count():
    print("search step count")
    calls = []
    sweep.search_edge(lambda hz: calls.append(hz) or True, 8.0e9, 9.0e9, 5)
    assert len(calls) == 5
    with pytest.raises(ValueError):
        sweep.search_edge(lambda hz: True, 8.0e9, 9.0e9, 0)


def test_locking_range_known_answer():
    print("range of 7.5 to 8.5 GHz")
    assert sweep.locking_range(7.5e9, 8.5e9) == pytest.approx(12.5)


def test_locking_range_rejects_swapped_edges():
    print("swapped edges")
    with pytest.raises(ValueError):
        sweep.locking_range(8.5e9, 7.5e9)


def test_band_margins_known_answer():
    print("band 7.80 to 7.88 GHz inside 7.5 to 8.5 GHz")
    low, high = sweep.band_margins(7.5e9, 8.5e9, 7.80e9, 7.88e9)
    assert low == pytest.approx(100 * 0.30 / 7.80)
    assert high == pytest.approx(100 * 0.62 / 7.88)
    low, high = sweep.band_margins(7.9e9, 8.5e9, 7.80e9, 7.88e9)
    assert low < 0 < high


def test_worst_picks_smallest_in_both_orders():
    print("worst of two unequal ranges, both orders")
    assert sweep.worst({"c0": 11.0, "c1": 10.0}) == ("c1", 10.0)
    assert sweep.worst({"c0": 10.0, "c1": 11.0}) == ("c0", 10.0)
    with pytest.raises(ValueError):
        sweep.worst({})


# Relation (2.9)


def test_quadrature_conductance_known_answer():
    print("quadrature and in-phase currents of 1 mA into 1 V")
    hz = 4e9
    time_s = np.linspace(0, 2 / hz, 801)
    phase = 0.7
    angle = 2 * math.pi * hz * time_s + phase
    gi, gq = sweep.quadrature_conductance(time_s, 1e-3 * np.sin(angle), hz, phase, 1.0)
    assert gq == pytest.approx(1e-3, rel=1e-3)
    assert abs(gi) < 1e-6
    gi, gq = sweep.quadrature_conductance(time_s, -2e-3 * np.cos(angle), hz, phase, 1.0)
    assert gi == pytest.approx(-2e-3, rel=1e-3)
    assert abs(gq) < 1e-6
    gi, gq = sweep.quadrature_conductance(time_s, 1e-3 * np.sin(angle), hz, phase, 2.0)
    assert gq == pytest.approx(0.5e-3, rel=1e-3)


def test_predicted_range_known_answer():
    print("relation (2.9) at 4 GHz, 6.34 nH, 0.77 mS")
    omega = 2 * math.pi * 4e9
    assert sweep.predicted_range(omega, 6.34e-9, 0.77e-3, -0.77e-3) == pytest.approx(12.27, abs=0.01)
    assert sweep.predicted_range(omega, 6.34e-9, 0.77e-3, -0.37e-3) == pytest.approx(9.08, abs=0.01)


# Drive


def test_tank_resistance_known_answer():
    print("VCO half-tank resistance at 7.84 and 8.0 GHz")
    assert sweep.tank_resistance(7.84e9) == pytest.approx(10 * 2 * math.pi * 7.84e9 * 0.66e-9 / 2)
    assert sweep.tank_resistance(7.84e9) == pytest.approx(162.5, abs=0.5)
    assert sweep.tank_resistance(8.0e9) > sweep.tank_resistance(7.84e9)


@pytest.mark.parametrize("hertz", [0.0, -8e9, float("nan")])
def test_tank_resistance_refuses_a_garbled_frequency(hertz):
    print(f"tank resistance at {hertz} Hz")
    with pytest.raises(ValueError):
        sweep.tank_resistance(hertz)


def test_no_typed_in_swing():
    print("the sweep carries no swing of its own")
    assert not hasattr(sweep, "VCO_PEAK")
    assert not hasattr(sweep, "SOURCE_OHM")
