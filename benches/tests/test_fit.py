# Block fit measurements

import json
import math
import os
import re
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import fit  # noqa: E402
from model import pll  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases")
NS = 1e-9
PS = 1e-12


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def synthetic_impedance(resistor, c1, c2):
    hertz = np.logspace(3, 10, 71)
    impedance = fit.filter_impedance(hertz, resistor, c1, c2)
    # Round as ngspice's echo prints, to six digits
    rounded = [complex(float(f"{z.real:.6g}"), float(f"{z.imag:.6g}")) for z in impedance]
    return hertz, rounded


# Filter

def test_filter_fit_recovers_the_plan_values():
    print("fitting the plan filter")
    resistor, c1, c2 = fit.fit_filter(*synthetic_impedance(10e3, 33e-12, 0.5e-12))
    assert resistor == pytest.approx(10e3, rel=1e-3)
    assert c1 == pytest.approx(33e-12, rel=1e-3)
    assert c2 == pytest.approx(0.5e-12, rel=1e-3)


def test_filter_fit_sees_a_halved_resistor():
    print("fitting a filter with R halved")
    full = fit.fit_filter(*synthetic_impedance(10e3, 33e-12, 0.5e-12))
    halved = fit.fit_filter(*synthetic_impedance(5e3, 33e-12, 0.5e-12))
    assert halved[0] / full[0] == pytest.approx(0.5, rel=1e-3)
    assert halved[1] == pytest.approx(full[1], rel=1e-3)
    assert halved[2] == pytest.approx(full[2], rel=1e-3)


def test_filter_fit_keeps_c1_and_c2_apart():
    print("fitting a filter with unequal capacitors both ways")
    resistor, c1, c2 = fit.fit_filter(*synthetic_impedance(20e3, 10e-12, 2e-12))
    assert (resistor, c1, c2) == pytest.approx((20e3, 10e-12, 2e-12), rel=1e-3)


def test_filter_fit_refuses_a_resistor_alone():
    hertz = np.logspace(3, 10, 20)
    with pytest.raises(ValueError):
        fit.fit_filter(hertz, np.full(20, 1e4 + 0j))


def test_filter_output_with_a_garbled_value_fails():
    print("reading a garbled filter output")
    with pytest.raises(ValueError, match="zr_1"):
        fit.readings(case("fit_filter_garbled.txt"), ["hz_1", "zr_1", "zi_1"])


# Divider

def window_judge(low, high, seen):
    def is_locked(side, hertz):
        seen.append((side, hertz))
        return low <= hertz <= high
    return is_locked


def test_code_edges_find_unequal_edges_on_both_sides():
    print("lock edges of a synthetic code 10.3% below and 6.1% above its centre")
    centre = 8.0e9
    seen = []
    found = {"low": {}, "high": {}}
    edges = fit.code_edges(window_judge(centre * 0.897, centre * 1.061, seen), 1, centre, found, 5.0)
    # The locked side of each edge, within the 0.25% resolution
    assert centre * 0.897 <= edges["low"] <= centre * (0.897 + 0.0025)
    assert centre * (1.061 - 0.0025) <= edges["high"] <= centre * 1.061
    assert found["low"][1] == pytest.approx(100 * (1 - edges["low"] / centre))
    assert found["high"][1] == pytest.approx(100 * (edges["high"] / centre - 1))
    assert {side for side, _ in seen} == {"low", "high"}
    assert all(hertz < centre for side, hertz in seen if side == "low")
    assert all(hertz > centre for side, hertz in seen if side == "high")


def test_code_edges_swapped_sides_read_their_own_edges():
    centre = 8.0e9
    edges = fit.code_edges(window_judge(centre * 0.939, centre * 1.097, []), 2, centre, {"low": {}, "high": {}}, 5.0)
    assert edges["low"] == pytest.approx(centre * 0.939, rel=2.5e-3)
    assert edges["high"] == pytest.approx(centre * 1.097, rel=2.5e-3)
    assert edges["low"] >= centre * 0.939 and edges["high"] <= centre * 1.097


def test_code_edges_guess_a_later_code_from_those_before():
    print("a later code starts on the line through the codes found before")
    centre = 7.5e9
    found = {"low": {0: 10.0, 1: 9.5}, "high": {0: 9.0, 1: 8.75}}
    seen = []
    fit.code_edges(window_judge(centre * (1 - 0.0890), centre * (1 + 0.0840), seen), 2, centre, found, 5.0)
    # Guesses 9.0% and 8.5% lie within a step of the edges: two runs a side
    assert len(seen) == 4
    assert seen[0][1] == pytest.approx(centre * 0.91)
    assert found["low"][2] == pytest.approx(8.75)
    assert found["high"][2] == pytest.approx(8.25)


def test_code_edges_refuse_a_code_that_does_not_lock_at_its_centre():
    with pytest.raises(ValueError, match="div_band 3 low edge: no lock at the centre"):
        fit.code_edges(lambda side, hertz: False, 3, 7.4e9, {"low": {}, "high": {}}, 5.0)


def test_code_edges_refuse_a_code_locked_beyond_the_search():
    with pytest.raises(ValueError, match="div_band 0 low edge: still locked"):
        fit.code_edges(lambda side, hertz: True, 0, 8.2e9, {"low": {}, "high": {}}, 5.0)


def test_code_edges_pass_on_a_run_that_fails():
    def is_locked(side, hertz):
        raise OSError("no wave file")

    with pytest.raises(OSError, match="no wave file"):
        fit.code_edges(is_locked, 1, 8.0e9, {"low": {}, "high": {}}, 5.0)


def test_code_edges_refuse_a_garbled_offset_before():
    with pytest.raises(ValueError, match="no measured offset"):
        fit.code_edges(window_judge(7e9, 9e9, []), 1, 8.0e9, {"low": {0: float("nan")}, "high": {}}, 5.0)


def test_lock_runs_take_the_bench_header_and_netlist():
    bench = types.SimpleNamespace(header="/h/header.spice", netlist="/n/cells.spice", vdd=1.2,
                                  level_sources=lambda levels: "\n".join(f"v_{k} {k} 0 {v}" for k, v in levels.items()))
    runs = fit.LockRuns(bench)
    assert runs.vdd == 1.2 and runs.devices("x", []) == []
    deck = runs.divider_deck(2, 7.5e9, 0.25, 1.05, ["v(div_clk)"])
    assert ".include /h/header.spice" in deck and ".include /n/cells.spice" in deck
    assert "v_div_band1 div_band1 0 1" in deck and "v_div_band0 div_band0 0 0" in deck
    assert "sin(1.0500 0.2500 7.5e+09 0 0 0)" in deck and "sin(1.0500 0.2500 7.5e+09 0 0 180)" in deck
    with pytest.raises(AttributeError):
        runs.no_such_part


def test_measure_divider_takes_centres_and_edges(monkeypatch):
    print("every needed code gets its centre as free-running frequency and its own edges")
    centres = {0: 8.18e9, 1: 7.93e9, 2: 7.67e9, 3: 7.47e9}
    windows = {1: (7.13e9, 8.67e9), 3: (6.77e9, 8.13e9)}
    calls = []
    monkeypatch.setattr(fit.LockRuns, "free_centres", lambda self, end: dict(centres))

    def locked(self, name, code, hertz, swing, middle):
        calls.append((name, code, swing, middle))
        low, high = windows[code]
        return low <= hertz <= high

    monkeypatch.setattr(fit.LockRuns, "divider_locked", locked)
    monkeypatch.setattr(fit.vcodiv, "row_bound", lambda row, path: 10.0)
    codes = fit.measure_divider(types.SimpleNamespace(), 0.276, 1.065, [1, 3])
    assert sorted(codes) == ["1", "3"]
    for code in (1, 3):
        entry = codes[str(code)]
        assert entry["free_hz"] == centres[code]
        assert entry["low_hz"] == pytest.approx(windows[code][0], rel=2.5e-3)
        assert entry["high_hz"] == pytest.approx(windows[code][1], rel=2.5e-3)
        assert windows[code][0] <= entry["low_hz"] and entry["high_hz"] <= windows[code][1]
    assert {c[2:] for c in calls} == {(0.276, 1.065)}
    assert len({c[0] for c in calls}) == len(calls)


@pytest.mark.parametrize("centres", [{0: 8.18e9, 1: 7.93e9}, {0: 8.18e9, 1: 7.93e9, 3: float("nan")}])
def test_measure_divider_refuses_a_code_without_a_centre(monkeypatch, centres):
    monkeypatch.setattr(fit.LockRuns, "free_centres", lambda self, end: dict(centres))
    monkeypatch.setattr(fit.LockRuns, "divider_locked", lambda *args: True)
    monkeypatch.setattr(fit.vcodiv, "row_bound", lambda row, path: 10.0)
    with pytest.raises(ValueError, match="div_band 3: no free-running frequency"):
        fit.measure_divider(types.SimpleNamespace(), 0.276, 1.065, [3])


# lock_det

def threshold_trial(lead_limit, lag_limit, seen):
    def trial(lead, lag):
        seen.append((lead, lag))
        return lead < lead_limit, lag < lag_limit
    return trial


@pytest.mark.parametrize("lead_limit, lag_limit", [(0.8 * NS, 1.1 * NS), (1.1 * NS, 0.8 * NS)])
def test_thresholds_unequal_in_both_orders(lead_limit, lag_limit):
    print(f"bisecting lead {lead_limit / PS:.0f} ps and lag {lag_limit / PS:.0f} ps")
    seen = []
    lead, lag = fit.bisect_thresholds(threshold_trial(lead_limit, lag_limit, seen))
    step = (fit.LOCK_HIGH - fit.LOCK_LOW) / 2 ** fit.LOCK_STEPS
    assert abs(lead - lead_limit) <= step
    assert abs(lag - lag_limit) <= step
    assert min(lead, lag) == pytest.approx(0.8 * NS, abs=step)
    assert len(seen) == fit.LOCK_STEPS


def test_threshold_outside_the_range_fails():
    with pytest.raises(ValueError, match="lag"):
        fit.bisect_thresholds(threshold_trial(0.9 * NS, 2.5 * NS, []))


def test_lock_edges_arm_first_then_rise_at_the_trial_edge():
    print("lock_det trial edges: an arming cycle, then the trial edge")
    points = [float(x) for x in fit.lock_edges(1.2, 6.1e-9).split()]
    times, volts = points[0::2], points[1::2]
    assert times == sorted(times)
    assert times[2] == pytest.approx(1.04e-9) and volts[2] == 1.2
    assert times[4] == pytest.approx(3.04e-9) and volts[4] == 0
    assert times[-2] == pytest.approx(6.1e-9) and volts[-2] == 0
    assert times[-1] == pytest.approx(6.14e-9) and volts[-1] == 1.2


def test_lock_deck_puts_the_error_between_the_trial_edges_of_each_copy():
    print("lock_det trial deck: ref leads in one copy and lags in the other, after arming")
    class Bench:
        vdd = 1.2
        header = "header.spice"
        netlist = "cells.spice"
    deck = fit.lock_deck(Bench(), 0.9e-9, 0.6e-9)
    last_rise = {}
    for line in deck.splitlines():
        if line.startswith(("vref_", "vfb_")):
            name = line.split()[0]
            values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
            last_rise[name] = values[-4]
    trial = fit.LOCK_EDGE + fit.LOCK_PERIOD
    assert last_rise["vref_lead"] == pytest.approx(trial)
    assert last_rise["vfb_lead"] - last_rise["vref_lead"] == pytest.approx(0.9e-9)
    assert last_rise["vref_lag"] - last_rise["vfb_lag"] == pytest.approx(0.6e-9)
    assert f"from={fit.LOCK_STOP - fit.LOCK_READ}" in deck


def test_lock_edges_refuse_a_trial_edge_inside_the_arming_cycle():
    print("lock_det trial edges: a trial edge before the arming fall")
    with pytest.raises(ValueError, match="arming cycle"):
        fit.lock_edges(1.2, 2.5e-9)


def test_lock_det_output_missing_a_side_fails():
    print("reading a lock_det output without its lag")
    with pytest.raises(ValueError, match="lag_ok_v"):
        fit.readings(case("fit_lock_det_missing.txt"), ["lead_ok_v", "lag_ok_v"])


# Readings

def test_readings_parse_printed_values():
    values = fit.readings("noise\nreset = 4.5e-10\nicp = 2.05e-04\n", ["reset", "icp"])
    assert values == {"reset": 4.5e-10, "icp": 2.05e-4}


def test_pump_output_with_a_nan_fails():
    print("reading a pump output with a nan")
    with pytest.raises(ValueError, match="dn_1"):
        fit.readings(case("fit_pump_garbled.txt"), ["up_1", "dn_1"])




# Settled tuning

def synthetic_edges(segments, stop, alternate=0.0, start_offset=12e6, step=0.1 * PS):
    """Rising edges of an oscillator whose frequency settles exponentially in each segment.

    segments are (start, final Hz, time constant); each starts from the frequency the last one
    reached, the first from its final plus start_offset. alternate lengthens every other cycle by that
    fraction and shortens the rest, as the ILFD's pull does.
    """
    t = np.arange(0.0, stop, step)
    frequency = np.empty_like(t)
    now = segments[0][1] + start_offset
    for index, (start, final, tau) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else stop
        inside = (t >= start) & (t < end)
        frequency[inside] = final + (now - final) * np.exp(-(t[inside] - start) / tau)
        now = final + (now - final) * math.exp(-(end - start) / tau)
    phase = np.cumsum(frequency) * step
    crossings = np.flatnonzero(np.diff(np.floor(phase)) > 0)
    fraction = (np.floor(phase[crossings + 1]) - phase[crossings]) / (phase[crossings + 1] - phase[crossings])
    edges = t[crossings] + fraction * step
    edges[1::2] += alternate / 8e9
    return edges


def run_segments(vmid, finals, taus, start_tau=5 * NS):
    steps, _, stop = fit.settle_schedule(vmid)
    segments = [(0.0, finals[0], start_tau)] + [(time, final, tau) for (time, _), final, tau
                                                 in zip(steps[1:], finals[1:], taus)]
    return segments, stop


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_value_of_an_exponential(sign):
    print(f"extrapolating a {'rising' if sign > 0 else 'falling'} exponential")
    windows = [8.0e9 - sign * 5e6 * 0.62 ** k for k in range(3)]
    assert fit.settled_value(*windows) == pytest.approx(8.0e9, rel=1e-12)
    assert abs(windows[2] - 8.0e9) > 1e6


@pytest.mark.parametrize("windows, match", [
    ([8.00e9, 8.01e9, 8.02e9], "not settling"),
    ([8.00e9, 8.01e9, 8.005e9], "not settling"),
    ([8.00e9, 8.01e9, 8.025e9], "not settling"),
    ([8.00e9, float("nan"), 8.02e9], "not finite"),
])
def test_settled_value_refuses_what_does_not_settle(windows, match):
    print(f"refusing windows {windows}")
    with pytest.raises(ValueError, match=match):
        fit.settled_value(*windows)


@pytest.mark.parametrize("sign, ratio", [(1, 0.62), (-1, 0.74)])
def test_settled_value_fits_five_windows(sign, ratio):
    print(f"fitting five windows of a {'rising' if sign > 0 else 'falling'} exponential, ratio {ratio}")
    windows = [7.77e9 - sign * 3e6 * ratio ** k for k in range(5)]
    assert fit.settled_value(*windows) == pytest.approx(7.77e9, rel=1e-9)
    # Take the fit through 2 kHz of noise on each window, within 5 ppm
    noisy = [w + n for w, n in zip(windows, (2e3, -2e3, 1e3, -2e3, 2e3))]
    assert fit.settled_value(*noisy) == pytest.approx(7.77e9, rel=5e-6)


@pytest.mark.parametrize("windows", [[8.00e9 + k * 1e6 for k in range(5)], [8.00e9, 8.01e9, 8.0e9, 8.01e9, 8.0e9],
                                     [8.00e9 + 1e6 * 1.2 ** k for k in range(5)]])
def test_settled_value_refuses_five_windows_that_do_not_settle(windows):
    print("refusing five windows that do not settle")
    with pytest.raises(ValueError, match="not settling"):
        fit.settled_value(*windows)


def test_settled_value_needs_three_windows():
    with pytest.raises(ValueError, match="need 3"):
        fit.settled_value(8e9, 8.01e9)


def test_settled_value_takes_flat_windows_as_settled():
    assert fit.settled_value(8e9, 8e9 + 1e3, 8e9 + 1.5e3) == 8e9 + 1.5e3


def test_window_frequencies_cancel_an_alternating_pull():
    print("reading windows of an oscillator whose cycles alternate by 1%")
    edges = synthetic_edges([(0.0, 8e9, 1e-6)], 10 * NS, alternate=0.01)
    edges = edges[edges > 1 * NS]
    values = fit.window_frequencies(edges, [(2 * NS, 4.5 * NS), (4.5 * NS, 7 * NS)])
    assert values == pytest.approx([8e9 + 12e6 * math.exp(-3.25e-3)] * 2, rel=2e-5)


def s_curve(vctrl):
    """A tuning curve with the varactor slices' bend: 285 MHz/V below vmid, 361 above."""
    offset = vctrl - 0.6
    return 7.9925e9 + 323e6 * offset + 152e6 * offset * abs(offset)


def schedule_finals(vmid=0.6, curve=s_curve):
    """Settled frequency of each point of the schedule, in its order."""
    return [curve(vmid)] + [curve(vmid + offset) for offset in fit.SETTLE_OFFSETS]


def step_taus(finals):
    # Settle down with 8 ns and up with 5 ns, as the schematic does at typ
    return [8 * NS if b < a else 5 * NS for a, b in zip(finals, finals[1:])]


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_points_of_a_synthetic_run(sign):
    print(f"reading a synthetic nine-point run, curve {'rising' if sign > 0 else 'mirrored'}")
    curve = s_curve if sign > 0 else (lambda v: 2 * s_curve(0.6) - s_curve(1.2 - v))
    finals = schedule_finals(curve=curve)
    segments, stop = run_segments(0.6, finals, step_taus(finals))
    points = fit.settled_points(synthetic_edges(segments, stop, alternate=0.002), 0.6)
    assert [v for v, _ in points] == pytest.approx([0.6] + [0.6 + o for o in fit.SETTLE_OFFSETS])
    for (volts, value), final in zip(points, finals):
        assert value == pytest.approx(final, rel=2e-5), f"point at {volts:.4f} V"


def test_nine_points_give_the_local_slope():
    # Three points 0.25 V apart miss the bend at vmid - 0.15 V; nine 62.5 mV apart follow it
    print("reading the tuning and its slope between the points of a bent curve")
    finals = schedule_finals()
    segments, stop = run_segments(0.6, finals, step_taus(finals))
    points = sorted(fit.settled_points(synthetic_edges(segments, stop, alternate=0.002), 0.6))
    volts, hertz = [p[0] for p in points], [p[1] for p in points]
    assert len(volts) == 9 and max(np.diff(volts)) == pytest.approx(0.0625)
    tuning = fit.pll.Tuning(volts, hertz, 12)
    three = fit.pll.Tuning([0.35, 0.6, 0.85], [s_curve(0.35), s_curve(0.6), s_curve(0.85)], 12)
    for at in (0.45, 0.63, 0.78):
        exact = 323e6 + 2 * 152e6 * abs(at - 0.6)
        assert tuning.frequency(at) == pytest.approx(s_curve(at), rel=1e-5)
        assert tuning.slope(at) == pytest.approx(exact, rel=0.02)
    assert abs(three.frequency(0.45) - s_curve(0.45)) > 5 * abs(tuning.frequency(0.45) - s_curve(0.45))


@pytest.mark.parametrize("offset, tau, settled", [(12e6, 5 * NS, True), (-40e6, 8 * NS, True),
                                                  (40e6, 60 * NS, False), (-40e6, 60 * NS, False)])
def test_settled_points_judge_the_start(offset, tau, settled):
    print(f"judging a start {offset / 1e6:+.0f} MHz off that settles with {tau / NS:.0f} ns")
    finals = schedule_finals()
    segments, stop = run_segments(0.6, finals, step_taus(finals), start_tau=tau)
    edges = synthetic_edges(segments, stop, start_offset=offset)
    if settled:
        assert fit.settled_points(edges, 0.6)[0][1] == pytest.approx(7.9925e9, rel=2e-5)
    else:
        with pytest.raises(ValueError, match="at vmid \\+0.0000 V: windows .* are not settling"):
            fit.settled_points(edges, 0.6)


@pytest.mark.parametrize("late", [1, 2])
def test_settled_points_refuse_a_full_step_that_does_not_settle(late):
    print(f"refusing full step {late} when it settles with 60 ns")
    finals = schedule_finals()
    taus = step_taus(finals)
    taus[late - 1] = 60 * NS
    segments, stop = run_segments(0.6, finals, taus)
    with pytest.raises(ValueError, match=re.escape(f"at vmid {fit.SETTLE_OFFSETS[late - 1]:+.4f} V: ") + ".*not settling"):
        fit.settled_points(synthetic_edges(segments, stop), 0.6)


@pytest.mark.parametrize("tau", [7.5 * NS, 8.5 * NS])
def test_fine_steps_that_settle_unlike_the_full_step(tau):
    # The first full step settles with 8 ns; fine steps 0.5 ns faster or slower read within 0.035%.
    # Here the whole move lags, so the error is five times the schematic's, whose VCO moves four
    # fifths of each step at once.
    print(f"reading fine steps that settle with {tau / NS:.1f} ns against the full step's 8 ns")
    finals = schedule_finals()
    taus = step_taus(finals)[:fit.FULL_STEPS] + [tau] * (len(finals) - 1 - fit.FULL_STEPS)
    segments, stop = run_segments(0.6, finals, taus)
    points = fit.settled_points(synthetic_edges(segments, stop, alternate=0.002), 0.6)
    for (volts, value), final in zip(points, finals):
        assert value == pytest.approx(final, rel=3.5e-4), f"point at {volts:.4f} V"
    assert max(abs(v - f) / f for (_, v), f in zip(points, finals)) > 1e-4


def test_fine_value_known_answers():
    print("extrapolating two windows with a known ratio")
    ratio = 0.6
    first, second = 8.0e9 - 4e6, 8.0e9 - 4e6 * ratio
    assert fit.fine_value(first, second, ratio) == pytest.approx(8.0e9, rel=1e-12)
    assert fit.fine_value(second, first, ratio) == pytest.approx(8.0e9 - 4e6 - 1.6e6 * 1.5, rel=1e-12)
    assert fit.fine_value(first, second, 0.0) == second


@pytest.mark.parametrize("first, second, ratio, match", [
    (8e9, 8.001e9, 0.95, "not a settling one"),
    (8e9, 8.001e9, -0.1, "not a settling one"),
    (8e9, float("nan"), 0.6, "not finite"),
    (8e9, 8.001e9, float("nan"), "not finite"),
])
def test_fine_value_refusals(first, second, ratio, match):
    print(f"refusing a fine step: {first}, {second}, ratio {ratio}")
    with pytest.raises(ValueError, match=match):
        fit.fine_value(first, second, ratio)


def test_settle_schedule_steps_and_windows():
    print("placing the tuning run's steps and windows")
    steps, windows, stop = fit.settle_schedule(0.6)
    full = [13.3 * NS, 22.1 * NS, 30.9 * NS]
    assert [time for time, _ in steps] == pytest.approx([0.0] + full + [full[-1] + 5.3 * NS * k for k in range(1, 6)])
    assert [volts for _, volts in steps] == pytest.approx([0.6, 0.35, 0.85, 0.7875, 0.725, 0.6625, 0.5375,
                                                           0.475, 0.4125])
    assert stop == pytest.approx(62.7 * NS)
    assert np.ravel(windows[0]) == pytest.approx(np.array([5, 7, 7, 9, 9, 11, 11, 13]) * NS)
    assert np.ravel(windows[1]) == pytest.approx(np.array([15.8, 17.8, 17.8, 19.8, 19.8, 21.8]) * NS)
    assert [len(windows[k]) for k in range(1, 9)] == [3, 3, 2, 2, 2, 2, 2, 2]
    assert np.ravel(windows[3]) == pytest.approx(np.array([31.9, 33.9, 33.9, 35.9]) * NS)
    assert windows[8][-1][1] == pytest.approx(stop - 0.3 * NS)
    assert sorted(set(round(abs(b - a), 4) for (_, a), (_, b) in zip(steps[3:], steps[4:]))) == [0.0625, 0.125]


def test_settle_ratio_keeps_the_time_constant_limit():
    # A ratio of 0.9 over 2.5 ns windows, a time constant of 23.7 ns, is the limit over 2 ns too
    print("refusing the same time constants over 2 ns windows as over 2.5 ns")
    assert -fit.SETTLE_WINDOW / math.log(fit.SETTLE_RATIO) == pytest.approx(23.73 * NS, rel=1e-3)
    accepted = [8e9 - 4e6 * math.exp(-k * 2 * NS / (20 * NS)) for k in range(3)]
    refused = [8e9 - 4e6 * math.exp(-k * 2 * NS / (27 * NS)) for k in range(3)]
    assert fit.settled_value(*accepted) == pytest.approx(8e9, rel=1e-9)
    with pytest.raises(ValueError, match="not settling"):
        fit.settled_value(*refused)


# Release

def test_release_schedule_makes_four_releases_a_quarter_clock_apart():
    print("four releases, each a period and a quarter div_clk period after the one before")
    releases, shifts, stop = fit.release_schedule()
    assert len(releases) == 4 == fit.standby_exit.RELEASES
    edges = [edge for _, edge, _ in releases]
    assert edges[0] == pytest.approx(fit.loop.DIVIDER_RELEASE)
    for before, after in zip(edges, edges[1:]):
        assert after - before == pytest.approx(fit.loop.PERIOD + 62.5 * PS)
    assert releases[0][0] == pytest.approx(fit.loop.RELEASE_COMMAND)
    assert [shift for _, shift in shifts] == [pytest.approx(62.5 * PS)] * 3
    # Hold each release past its first comparison, move the reference while held, then release again
    for (fall0, edge0, rise0), (at, _), (fall1, edge1, rise1) in zip(releases, shifts, releases[1:]):
        assert fall0 < edge0 < rise0 < at < fall1 < edge1 < rise1
        assert rise0 - edge0 > 1.2 * NS
        assert edge1 - fall1 > 1.0 * NS
    assert stop == pytest.approx(releases[-1][2])
    assert stop == pytest.approx(fit.loop.DIVIDER_RELEASE + 3 * (4 * NS + 62.5 * PS) + 2 * NS)


def test_release_schedule_refuses_a_single_release():
    with pytest.raises(ValueError, match="at least two"):
        fit.release_schedule(count=1)


def test_release_bounds_narrow_with_four_releases():
    print("the capture threshold bracketed by two and by four releases' waits")
    clock = 250 * PS
    # Latency 40 ps early, threshold 60 ps before node a falls: each wait is the first edge past it
    offsets, waits = [], []
    for phase in (37, -22, 166, 104):
        waits.append(phase * PS)
        offsets.append((phase - 40) * PS)
    two = fit.standby_exit.offset_bounds(offsets[:2], waits[:2], clock)
    four = fit.standby_exit.offset_bounds(offsets, waits, clock)
    assert two[0] * 1e12 == pytest.approx(-40 + 37 - 250)
    assert two[1] * 1e12 == pytest.approx(-40 - 22 + 250)
    assert four[0] * 1e12 == pytest.approx(-40 + 166 - 250)
    assert four[1] == pytest.approx(two[1])


# Parameters

def parameter_values():
    return {
        "source": "synthetic", "corner": "typ", "vdd_v": 1.2, "ratio": 32, "vmid_v": 0.6, "reset_s": 4.5e-10,
        "pump": {"vctrl_v": [0.5, 0.6, 0.7], "up_a": [2e-4, 2.05e-4, 2.1e-4], "down_a": [2.1e-4, 2.05e-4, 2e-4]},
        "filter": {"resistor_ohm": 1e4, "c1_f": 3.3e-11, "c2_f": 5e-13},
        "vco": {"bands": {12: {"vctrl_v": [0.3, 0.6, 0.9], "hz": [7.9e9, 8e9, 8.1e9]},
                          8: {"vctrl_v": [0.6], "hz": [7.7e9]}}},
        "divider": {"map": [3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 0, 0, 0],
                    "codes": {1: {"low_hz": 7.5e9, "high_hz": 8.6e9, "free_hz": 8.05e9},
                              2: {"low_hz": 7.2e9, "high_hz": 8.3e9, "free_hz": 7.75e9}}},
        "lock_det": {"threshold_s": 9e-10},
        "monitor": {"low_v": 0.37, "high_v": 0.83},
        "release": {"early_s": -2e-10, "late_s": 1.5e-10},
        "leakage": {"vctrl_a": -1e-9},
        "varactor": {"cv_f": 2.8e-13, "cm_f": 9.9e-13, "rb_ohm": 4.8e3},
    }


def test_json_keys_follow_the_interface():
    print("writing parameters")
    document = json.loads(fit.parameters_json(parameter_values()))
    assert list(document) == ["source", "corner", "vdd_v", "ratio", "vmid_v", "reset_s", "pump", "filter", "vco",
                              "divider", "lock_det", "monitor", "release", "leakage", "varactor"]
    assert list(document["pump"]) == ["vctrl_v", "up_a", "down_a"]
    assert list(document["filter"]) == ["resistor_ohm", "c1_f", "c2_f"]
    assert list(document["vco"]) == ["bands"]
    assert document["vco"]["bands"]["12"] == {"vctrl_v": [0.3, 0.6, 0.9], "hz": [7.9e9, 8e9, 8.1e9]}
    assert list(document["vco"]["bands"]) == ["8", "12"]
    assert list(document["divider"]) == ["map", "codes"]
    assert list(document["divider"]["codes"]["1"]) == ["low_hz", "high_hz", "free_hz"]
    assert list(document["divider"]["codes"]) == ["1", "2"]
    assert document["lock_det"] == {"threshold_s": 9e-10}
    assert document["monitor"] == {"low_v": 0.37, "high_v": 0.83}
    assert document["release"] == {"early_s": -2e-10, "late_s": 1.5e-10}
    assert document["leakage"] == {"vctrl_a": -1e-9}
    assert document["varactor"] == {"cv_f": 2.8e-13, "cm_f": 9.9e-13, "rb_ohm": 4.8e3}
    assert document["ratio"] == 32 and isinstance(document["ratio"], int)


def test_loop_scope_json_leaves_out_the_plant_sections():
    print("writing loop-scope parameters and reading them into the model")
    values = parameter_values()
    for section in ("lock_det", "monitor", "release"):
        del values[section]
    del values["vco"]["bands"][8]
    del values["divider"]["codes"][2]
    text = fit.parameters_json(values)
    document = json.loads(text)
    assert list(document) == ["source", "corner", "vdd_v", "ratio", "vmid_v", "reset_s", "pump", "filter", "vco",
                              "divider", "leakage", "varactor"]
    parameters = pll.Parameters.from_json(text)
    assert parameters.missing_sections() == ["lock_det", "monitor", "release"]
    assert pll.closed_loop(parameters, 12, 250e6)["vctrl_v"] == pytest.approx(0.6)
    with pytest.raises(ValueError, match="lack lock_det, monitor, release"):
        pll.Plant(parameters, 250e6)


def test_plant_scope_json_reads_into_the_plant():
    parameters = pll.Parameters.from_json(fit.parameters_json(parameter_values()))
    assert parameters.missing_sections() == []
    pll.Plant(parameters, 250e6)


def test_json_missing_a_key_fails():
    values = parameter_values()
    del values["release"]["late_s"]
    with pytest.raises(KeyError):
        fit.parameters_json(values)


def test_json_missing_the_varactor_fails():
    values = parameter_values()
    del values["varactor"]
    with pytest.raises(KeyError):
        fit.parameters_json(values)


def test_json_refuses_a_nan():
    values = parameter_values()
    values["filter"]["c2_f"] = float("nan")
    with pytest.raises(ValueError):
        fit.parameters_json(values)


def test_json_refuses_uneven_pump_lists():
    values = parameter_values()
    values["pump"]["down_a"] = values["pump"]["down_a"][:2]
    with pytest.raises(ValueError):
        fit.parameters_json(values)


# Search on settled points

class FakeBench:
    """Probes that read 0.15% above the settled bank, as the loop bench's probe does at typ."""

    vmid = 0.6

    def __init__(self, settled):
        self.settled = settled
        self.at_vmid = {}
        self.probed = []

    def frequencies(self, name, settings):
        self.probed.append(name)
        return [self.settled(band) * 1.0015 for band, _ in settings]


def test_search_runs_again_on_the_settled_points(monkeypatch):
    print("searching on short probes, then again on settled points")

    # Put band 12 20 MHz slower than at typ, so that band 13 is kept only on settled points
    def settled(band):
        return 7.97264e9 + (band - 12) * 77e6

    tuned = []

    def tune(bench, bands, running=None):
        tuned.append(list(bands))
        tables = {b: ([0.35, 0.6, 0.85], [settled(b) - 19e6, settled(b), settled(b) + 19e6]) for b in bands}
        return tables, (0.26 - 0.001 * len(tuned), 1.1)

    monkeypatch.setattr(fit, "measure_tuning", tune)
    bench = FakeBench(settled)
    references = fit.search_references()
    kept, tables, swing = fit.search_and_tune(bench, references, 0.6)

    # Take the probes' kept bands first, then what the settled points add
    probes = fit.vcodiv.kept_bands([settled(b) * 1.0015 for b in range(16)], references)
    final = fit.vcodiv.kept_bands([settled(b) for b in range(16)], references)
    assert tuned[0] == sorted(probes)
    assert kept == sorted(final) and set(final) - set(probes) == {13}
    assert tuned[1] == [13] and sorted(tables) == kept and len(tuned) == 2
    assert swing == (0.258, 1.1)


class Visits:
    """A bank that records the bands a search reads."""

    def __init__(self, values):
        self.values = values
        self.read = set()

    def __len__(self):
        return len(self.values)

    def __getitem__(self, code):
        self.read.add(code)
        return self.values[code]


@pytest.mark.parametrize("offset", [-30e6, 0.0, 45e6])
def test_search_probes_only_the_bands_it_visits(offset):
    print(f"searching a bank {offset / 1e6:+.0f} MHz off typ, probing only what the search reads")

    def settled(band):
        return 7.99264e9 + offset + (band - 12) * 77e6

    bench = FakeBench(settled)
    references = fit.search_references()
    kept = fit.search_bands(bench, references)

    # Take the bands that the search reads on the whole bank, probed up front
    whole = Visits([settled(b) * 1.0015 for b in range(16)])
    assert kept == fit.vcodiv.kept_bands(whole, references)
    assert set(bench.at_vmid) == whole.read
    assert len(whole.read) < 12 and len(bench.probed) == bench.probe_rounds
    assert all(bench.at_vmid[b] == settled(b) * 1.0015 for b in bench.at_vmid)


def test_search_keeps_the_bands_of_both_readings():
    # Read 0.34% faster, as the chip's tank runs, the bank keeps each band over other references;
    # the search keeps every band at every reference where either reading keeps it
    print("searching as read and as the chip's tank runs")

    def settled(band):
        return 7.97264e9 + (band - 12) * 77e6

    references = fit.search_references()
    both = fit.search_bands(FakeBench(settled), references, views=(None, fit.chip_view))
    read = fit.search_bands(FakeBench(settled), references)
    chip = fit.vcodiv.kept_bands(Visits([fit.chip_view(settled(b) * 1.0015) for b in range(16)]), references)
    for band in set(read) | set(chip):
        assert set(both[band]) == set(read.get(band, [])) | set(chip.get(band, []))
    assert any(set(read.get(band, [])) != set(chip.get(band, [])) for band in set(read) | set(chip))
    assert fit.chip_view(8e9) / 8e9 - 1 == pytest.approx(3.37e-3, rel=0.01)


def test_search_refuses_a_bank_without_a_reading():
    print("refusing a probe deck that returns no frequency")

    class Broken(FakeBench):
        def frequencies(self, name, settings):
            raise RuntimeError(f"{name}: no frequency for points [0]")

    with pytest.raises(RuntimeError, match="no frequency"):
        fit.search_bands(Broken(lambda band: 8e9), fit.search_references())


def test_ledger_charges_each_part_its_own_time():
    print("charging CPU time to the fit's parts in turn")
    readings = iter([10.0, 13.0, 20.0, 20.5, 31.0])
    ledger = fit.Ledger(clock=lambda: next(readings))
    for part in ("pump", "tuning", "pump", "release"):
        ledger.charge(part)
    assert ledger.parts == pytest.approx({"pump": 3.5, "tuning": 7.0, "release": 10.5})
    assert ledger.summary() == "pump 4 s, tuning 7 s, release 10 s"


# Varactor branch

BRANCH = {"cv_f": 2.8e-13, "cm_f": 9.9e-13, "rb_ohm": 4.8e3}


def branch_sweep(cv, cm, rb, digits=6):
    hertz = np.logspace(5, 10, 101)
    admittance = fit.branch_admittance(hertz, cv, cm, rb)
    rounded = np.array([float(f"{v.real:.{digits}g}") + 1j * float(f"{v.imag:.{digits}g}") for v in admittance])
    return hertz, rounded


@pytest.mark.parametrize("cv, cm, rb", [(2.8e-13, 9.9e-13, 4.8e3), (9.9e-13, 2.8e-13, 4.8e3), (2.8e-13, 9.9e-13, 9.6e3)])
def test_branch_fit_recovers_a_synthetic_admittance(cv, cm, rb):
    print(f"branch fit: Cv {cv * 1e15:.0f} fF, Cm {cm * 1e15:.0f} fF, Rb {rb:.0f} Ohm")
    hertz, admittance = branch_sweep(cv, cm, rb)
    found = fit.fit_branch(hertz, admittance)
    assert found["cv_f"] == pytest.approx(cv, rel=1e-3)
    assert found["cm_f"] == pytest.approx(cm, rel=1e-3)
    assert found["rb_ohm"] == pytest.approx(rb, rel=1e-3)


def test_branch_fit_refuses_a_lone_capacitor():
    hertz = np.logspace(5, 10, 101)
    with pytest.raises(ValueError, match="series branch|misses"):
        fit.fit_branch(hertz, 2j * np.pi * hertz * 3e-13)


def test_branch_fit_refuses_a_resistor():
    hertz = np.logspace(5, 10, 101)
    with pytest.raises(ValueError):
        fit.fit_branch(hertz, np.full(hertz.size, 1e-4 + 0j))


def test_branch_fit_refuses_a_nan():
    hertz, admittance = branch_sweep(*BRANCH.values())
    admittance[10] = complex("nan")
    with pytest.raises(ValueError, match="not a number"):
        fit.fit_branch(hertz, admittance)


def test_ac_table_reads_the_complex_columns(tmp_path):
    path = tmp_path / "branch.txt"
    path.write_text(" frequency i(v) i(v) v(g) v(g)\n 1e5 -1e-9 -2e-7 1e-5 1e-3\n 1e6 -2e-9 -2e-6 2e-5 2e-3\n")
    hertz, (current, gate) = fit.read_ac_table(str(path), 2)
    assert list(hertz) == [1e5, 1e6]
    assert current[1] == -2e-9 - 2e-6j
    assert gate[0] == 1e-5 + 1e-3j


@pytest.mark.parametrize("name, match", [("branch_garbled.txt", "not numbers"), ("branch_missing_column.txt", "header")])
def test_ac_table_refuses_a_garbled_reading(name, match):
    with pytest.raises(ValueError, match=match):
        fit.read_ac_table(os.path.join(CASES, name), 7)


def test_ac_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no AC table"):
        fit.read_ac_table(str(tmp_path / "branch.txt"), 7)


@pytest.mark.parametrize("tau, fraction, before, final", [(5e-9, 0.78, 7.99e9, 7.92e9), (7.5e-9, 0.85, 7.92e9, 8.07e9)])
def test_running_step_gives_its_time_constant_and_fraction(tau, fraction, before, final):
    print(f"running step: tau {tau * 1e9:.1f} ns, instant fraction {fraction}, {before / 1e9} to {final / 1e9} GHz")
    gap, width = fit.SETTLE_GAP, fit.SETTLE_WINDOW
    windows = [before + (final - before) * fit.window_mean(1 - fraction, tau, gap + k * width, width) for k in range(3)]
    found_tau, found_fraction = fit.running_branch(before, windows, final)
    assert found_tau == pytest.approx(tau, rel=1e-9)
    assert found_fraction == pytest.approx(fraction, rel=1e-9)


def test_running_step_refuses_a_step_that_does_not_settle():
    with pytest.raises(ValueError, match="not settling"):
        fit.running_branch(7.99e9, [7.93e9, 7.92e9, 7.90e9], 7.89e9)


def test_running_step_refuses_a_frequency_that_did_not_move():
    with pytest.raises(ValueError, match="did not move"):
        fit.running_branch(7.99e9, [7.99e9, 7.99e9, 7.99e9], 7.99e9)
