# Standby exit bench measurements

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import standby_exit as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases")
NS = 1e-9
PS = 1e-12

# Reference at the PFD, 1.18 ns behind source edges at 1, 5, 9 and 13 ns
REFERENCE = [t * NS + 1.18 * NS for t in (1, 5, 9, 13, 17)]


def test_first_edge_of_a_late_feedback():
    offset, compared = bench.first_edge(REFERENCE, [14.30 * NS, 18.30 * NS], 13.4 * NS)
    assert offset == pytest.approx(120 * PS)
    assert compared == pytest.approx(14.18 * NS)


def test_first_edge_of_an_early_feedback():
    # The feedback comes before the reference edge it is compared with
    offset, compared = bench.first_edge(REFERENCE, [14.10 * NS, 18.10 * NS], 13.4 * NS)
    assert offset == pytest.approx(-80 * PS)
    assert compared == pytest.approx(14.18 * NS)


def test_first_edge_ignores_edges_before_the_release():
    offset, _ = bench.first_edge(REFERENCE, [10.00 * NS, 14.25 * NS], 13.4 * NS)
    assert offset == pytest.approx(70 * PS)


def test_first_edge_missing_fails():
    with pytest.raises(ValueError):
        bench.first_edge(REFERENCE, [10.00 * NS], 13.4 * NS)
    with pytest.raises(ValueError):
        bench.first_edge(REFERENCE, [], 13.4 * NS)
    with pytest.raises(ValueError):
        bench.first_edge([], [14.30 * NS], 13.4 * NS)


def clock(start, stop, period=250 * PS):
    return list(np.arange(start, stop, period))


def test_capture_wait_and_latency():
    wait, latency = bench.capture_wait(clock(12 * NS, 20 * NS), 12.43 * NS, 12.58 * NS, 12.845 * NS)
    assert wait == pytest.approx(70 * PS)
    assert latency == pytest.approx(345 * PS)


def test_capture_just_ahead_of_the_release_crossing():
    # An edge 10 ps before node a crossed mid-rail was still taken
    wait, latency = bench.capture_wait(clock(12 * NS, 20 * NS), 12.51 * NS, 12.58 * NS, 12.845 * NS)
    assert wait == pytest.approx(-10 * PS)
    assert latency == pytest.approx(345 * PS)


def test_capture_wait_without_a_clock_fails():
    with pytest.raises(ValueError):
        bench.capture_wait([], 12.43 * NS, 12.58 * NS, 12.845 * NS)
    with pytest.raises(ValueError):
        bench.capture_wait(clock(12 * NS, 20 * NS, 1 * NS), 12.1 * NS, 14.08 * NS, 14.3 * NS)


def test_capture_wait_refuses_a_feedback_from_another_edge():
    # 1.2 ns after the edge is more than four halving stages
    with pytest.raises(ValueError):
        bench.capture_wait(clock(12 * NS, 20 * NS), 12.43 * NS, 12.58 * NS, 13.70 * NS)
    with pytest.raises(ValueError):
        bench.capture_wait(clock(12 * NS, 20 * NS), 12.43 * NS, 12.58 * NS, 12.40 * NS)


def test_offset_bounds_over_a_clock_period():
    # Threshold between 177 - 250 and 64 ps; latencies -102 and -106 ps
    for order in (1, -1):
        early, late = bench.offset_bounds([75 * PS, -42 * PS][::order], [177 * PS, 64 * PS][::order], 250 * PS)
        assert early == pytest.approx(-179 * PS)
        assert late == pytest.approx(212 * PS)


def test_offset_bounds_of_four_releases_in_any_order():
    # Waits 20, 85, 140 and 205 ps: threshold between 205 - 250 and 20 ps, latency -60 ps
    offsets = [-40 * PS, 25 * PS, 80 * PS, 145 * PS]
    waits = [20 * PS, 85 * PS, 140 * PS, 205 * PS]
    for order in ([0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]):
        early, late = bench.offset_bounds([offsets[k] for k in order], [waits[k] for k in order], 250 * PS)
        assert early == pytest.approx(-105 * PS)
        assert late == pytest.approx(210 * PS)
    # Two of the four leave the threshold twice as uncertain
    early, late = bench.offset_bounds(offsets[:2], waits[:2], 250 * PS)
    assert early == pytest.approx(-225 * PS)
    assert late == pytest.approx(210 * PS)


def test_offset_bounds_of_one_release_span_two_periods():
    early, late = bench.offset_bounds([75 * PS], [177 * PS], 250 * PS)
    assert early == pytest.approx(-175 * PS)
    assert late == pytest.approx(325 * PS)


def test_offset_bounds_refuse_missing_releases():
    with pytest.raises(ValueError):
        bench.offset_bounds([], [], 250 * PS)
    with pytest.raises(ValueError):
        bench.offset_bounds([75 * PS], [], 250 * PS)


def test_worst_case_in_both_orders():
    assert bench.worst_case([75 * PS, -134 * PS]) == pytest.approx(-134 * PS)
    assert bench.worst_case([-134 * PS, 75 * PS]) == pytest.approx(-134 * PS)
    assert bench.worst_case([-75 * PS, 134 * PS]) == pytest.approx(134 * PS)
    with pytest.raises(ValueError):
        bench.worst_case([])


def test_grid_of_sixteen_periods():
    bench.check_grid([13.30 * NS, 17.30 * NS, 21.30 * NS], 12 * NS, 250 * PS)
    bench.check_grid([13.30 * NS, 17.35 * NS], 12 * NS, 250 * PS)


def test_off_grid_first_edge_fails():
    # Second edge 4.5 ns after the first, as at slow before the release was moved
    with pytest.raises(ValueError):
        bench.check_grid([11.59 * NS, 16.09 * NS, 20.06 * NS], 9 * NS, 249 * PS)
    with pytest.raises(ValueError):
        bench.check_grid([13.30 * NS, 17.05 * NS], 12 * NS, 250 * PS)
    with pytest.raises(ValueError):
        bench.check_grid([13.30 * NS], 12 * NS, 250 * PS)


def pulse(start, stop, vdd=1.2, step=10 * PS, span=20 * NS):
    t = np.arange(0, span, step)
    return t, np.where((t >= start) & (t < stop), vdd, 0.0)


def test_pulse_width():
    t, up = pulse(13.2 * NS, 13.7 * NS)
    assert bench.pulse_width(t, up, 13 * NS, 0.6) == pytest.approx(500 * PS, abs=2 * PS)
    assert bench.pulse_width(t, up, 14 * NS, 0.6) == 0.0


def test_pulse_that_never_ends_fails():
    t, up = pulse(13.2 * NS, 30 * NS)
    with pytest.raises(ValueError):
        bench.pulse_width(t, up, 13 * NS, 0.6)


def shaped(points, step=2 * PS, span=3 * NS):
    t = np.arange(0, span, step)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


# q1 at slow_cold on the release of commit ebd3cf0: a runt to 0.77 V, then a full pulse a period on
RUNT_THEN_FULL = [(0, 0.0), (0.60 * NS, 0.0), (0.90 * NS, 0.77), (1.00 * NS, 0.0), (1.10 * NS, 0.0),
                  (1.18 * NS, 1.14), (1.40 * NS, 1.14), (1.50 * NS, 0.0)]


def test_full_first_pulse():
    t, q1 = shaped([(0, 0.0), (1.10 * NS, 0.0), (1.18 * NS, 1.14), (1.40 * NS, 1.14), (1.50 * NS, 0.0)])
    first = bench.measure.crossings(t, q1, 0.57, "rise")[0]
    assert bench.check_full_pulse(t, q1, first, 1.14) == pytest.approx(1.14, abs=1e-3)


def test_runt_first_pulse_fails():
    t, q1 = shaped(RUNT_THEN_FULL)
    rises = bench.measure.crossings(t, q1, 0.57, "rise")
    assert len(rises) == 2
    with pytest.raises(ValueError, match="runt"):
        bench.check_full_pulse(t, q1, rises[0], 1.14)
    assert bench.check_full_pulse(t, q1, rises[1], 1.14) == pytest.approx(1.14, abs=1e-3)


def test_first_pulse_threshold_at_nine_tenths():
    # 1.00 V is under 0.9 of 1.14 V, 1.05 V over it
    for peak, passes in ((1.00, False), (1.05, True)):
        t, q1 = shaped([(0, 0.0), (0.6 * NS, 0.0), (0.8 * NS, peak), (1.0 * NS, 0.0)])
        first = bench.measure.crossings(t, q1, 0.57, "rise")[0]
        if passes:
            assert bench.check_full_pulse(t, q1, first, 1.14) == pytest.approx(peak, abs=1e-3)
        else:
            with pytest.raises(ValueError):
                bench.check_full_pulse(t, q1, first, 1.14)


def test_first_pulse_that_never_ends_or_garbled_fails():
    t, q1 = shaped([(0, 0.0), (0.6 * NS, 0.0), (0.8 * NS, 1.14)])
    with pytest.raises(ValueError, match="does not end"):
        bench.check_full_pulse(t, q1, 0.7 * NS, 1.14)
    t, q1 = shaped([(0, 0.0), (0.6 * NS, 0.0), (0.8 * NS, 1.14), (1.0 * NS, 1.14), (1.2 * NS, 0.0)])
    q1[(t > 0.85 * NS) & (t < 0.95 * NS)] = np.nan
    with pytest.raises(ValueError):
        bench.check_full_pulse(t, q1, 0.7 * NS, 1.14)


def test_running_period():
    assert bench.running_period(clock(20 * NS, 30 * NS), 23 * NS, 29 * NS) == pytest.approx(250 * PS)
    with pytest.raises(ValueError):
        bench.running_period(clock(28 * NS, 30 * NS), 23 * NS, 29 * NS)


def test_reference_points_shift_later_edges():
    points = bench.reference_points(1.2, 14 * NS, [(8 * NS, 125 * PS)])
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1.2]
    assert rises[:4] == pytest.approx([1 * NS, 5 * NS, 9.125 * NS, 13.125 * NS])


def high_times(points, vdd=1.2):
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == vdd]
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v == vdd and w == 0]
    return rises, falls


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_reference_duty_moves_the_falling_edge_alone(duty):
    rises, falls = high_times(bench.reference_points(1.2, 14 * NS, [], duty=duty))
    assert rises[:4] == pytest.approx([1 * NS, 5 * NS, 9 * NS, 13 * NS])
    assert falls[:3] == pytest.approx([(1 + 4 * duty) * NS, (5 + 4 * duty) * NS, (9 + 4 * duty) * NS])


def test_reference_duty_keeps_shifted_edges_whole():
    # A shift moves both edges of the later pulses: 40% stays 1.6 ns high
    for duty in (0.4, 0.6):
        rises, falls = high_times(bench.reference_points(1.2, 14 * NS, [(8 * NS, 125 * PS)], duty=duty))
        assert [f - r for r, f in zip(rises, falls)][:3] == pytest.approx([4 * duty * NS] * 3)
        assert rises[2] == pytest.approx(9.125 * NS)


def test_reference_duty_from_the_environment():
    assert bench.reference_duty({}) == 0.5
    assert bench.reference_duty({"SIGNOFF_DUTY": "0.4"}) == pytest.approx(0.4)
    assert bench.reference_duty({"SIGNOFF_DUTY": "0.6"}) == pytest.approx(0.6)
    for text in ("forty", "", "0.1", "0.9", "40"):
        with pytest.raises(ValueError):
            bench.reference_duty({"SIGNOFF_DUTY": text})


def test_reference_runt_fails():
    with pytest.raises(ValueError):
        bench.reference_points(1.2, 14 * NS, [(6 * NS, -1.5 * NS)])


def test_release_times_leave_div_rst_high_between_releases():
    times = bench.release_times(2)
    (fall0, edge0, rise0), (fall1, edge1, rise1) = times
    assert fall0 < edge0 < rise0 < fall1 < edge1 < rise1
    assert edge1 - edge0 == pytest.approx((bench.OBSERVE_CYCLES + 1) * bench.PERIOD)
    assert rise0 - edge0 > bench.OBSERVE_CYCLES * bench.PERIOD + 1.2e-9
    assert rise1 - edge1 > 2.5e-9
    assert (edge0 - bench.FIRST_EDGE) / bench.PERIOD == pytest.approx(bench.WAIT_CYCLES)


def test_later_releases_follow_every_two_periods():
    times = bench.release_times(4)
    edges = [edge for _, edge, _ in times]
    assert edges[1] - edges[0] == pytest.approx((bench.OBSERVE_CYCLES + 1) * bench.PERIOD)
    assert edges[2] - edges[1] == pytest.approx(bench.LATER_CYCLES * bench.PERIOD)
    assert edges[3] - edges[2] == pytest.approx(bench.LATER_CYCLES * bench.PERIOD)
    for (_, _, rise), (fall, _, _) in zip(times, times[1:]):
        assert fall - rise >= bench.PERIOD / 4 - 1 * PS


def test_reference_shifts_step_a_quarter_period():
    times = bench.release_times(4)
    shifts = bench.reference_shifts(times, 62.5 * PS)
    assert [s for _, s in shifts] == pytest.approx([0, 62.5 * PS, 62.5 * PS, 62.5 * PS])
    # Each shift lands while div_rst is low, before its releasing edge
    for (at, _), (fall, edge, _) in zip(shifts, times):
        assert fall <= at < edge
    points = bench.reference_points(1.2, times[-1][2], shifts)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1.2]
    moved = [min(r for r in rises if r >= edge) - edge for _, edge, _ in times]
    assert moved == pytest.approx([0, 62.5 * PS, 125 * PS, 187.5 * PS])


def test_probe_vctrl_on_a_straight_tuning():
    # 300 MHz/V through 7.97 GHz at 0.6 V: 8.0 GHz at 0.7 V
    def tuning(v):
        return 7.97e9 + 300e6 * (v - 0.6)
    probes = [(0.75, tuning(0.75)), (0.9, tuning(0.9))]
    assert bench.probe_vctrl(0.6, tuning(0.6), probes, 8.0e9) == pytest.approx(0.7, abs=1e-6)
    assert bench.probe_vctrl(0.6, tuning(0.6), probes[::-1], 8.0e9) == pytest.approx(0.7, abs=1e-6)
    # Below vmid, from a band that is fast at vmid
    probes = [(0.45, tuning(0.45) + 60e6), (0.3, tuning(0.3) + 60e6)]
    assert bench.probe_vctrl(0.6, tuning(0.6) + 60e6, probes, 8.0e9) == pytest.approx(0.5, abs=1e-6)


def test_probe_vctrl_refuses_a_target_outside_the_probes():
    def tuning(v):
        return 7.97e9 + 300e6 * (v - 0.6)
    with pytest.raises(ValueError):
        bench.probe_vctrl(0.6, tuning(0.6), [(0.75, tuning(0.75)), (0.9, tuning(0.9))], 8.1e9)
    # Probes on the wrong side of vmid
    with pytest.raises(ValueError):
        bench.probe_vctrl(0.6, tuning(0.6), [(0.45, tuning(0.45)), (0.3, tuning(0.3))], 8.0e9)
    with pytest.raises(ValueError):
        bench.probe_vctrl(0.6, tuning(0.6), [(0.75, float("nan")), (0.9, tuning(0.9))], 8.0e9)


def test_garbled_wave_file_fails():
    with pytest.raises(ValueError):
        bench.read_waves(os.path.join(CASES, "standby_garbled.txt"))


def test_wave_file_without_a_wave_fails():
    with pytest.raises(ValueError):
        bench.read_waves(os.path.join(CASES, "standby_missing_wave.txt"))
    with pytest.raises(ValueError):
        bench.read_waves(os.path.join(CASES, "no_such_file.txt"))


def test_locked_divider_clock():
    period = bench.check_locked(clock(20 * NS, 30 * NS), clock(20 * NS, 30 * NS, 125 * PS), 25 * NS, 29 * NS)
    assert period == pytest.approx(250 * PS)


def test_free_running_divider_clock_fails():
    # ILFD running at 4.03 GHz on its own while the VCO runs at 8.0 GHz
    with pytest.raises(ValueError):
        bench.check_locked(clock(20 * NS, 30 * NS, 248 * PS), clock(20 * NS, 30 * NS, 125 * PS), 25 * NS, 29 * NS)
    with pytest.raises(ValueError):
        bench.check_locked(clock(20 * NS, 30 * NS, 300 * PS), clock(20 * NS, 30 * NS, 150 * PS), 25 * NS, 29 * NS)
    with pytest.raises(ValueError):
        bench.check_locked(clock(20 * NS, 30 * NS), [], 25 * NS, 29 * NS)


# Standby operating point

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_operating_point_reads_nodes_only():
    nodes = bench.read_operating_point(read_case("standby_op.log"))
    assert nodes == {"band0": pytest.approx(1.3546659898e-06), "vctrl": pytest.approx(0.6),
                     "xana.xclock.xvco.tail": pytest.approx(0.73091502259)}


def test_garbled_or_empty_operating_point_fails():
    with pytest.raises(ValueError):
        bench.read_operating_point(read_case("standby_op_garbled.log"))
    with pytest.raises(ValueError):
        bench.read_operating_point("Note: nothing printed\n")
    with pytest.raises(ValueError):
        bench.read_operating_point("vctrl = nan\n")


def test_solver_path():
    assert bench.solver_path("Note: No compatibility mode selected!\nvctrl = 0.6\n") == "direct"
    assert bench.solver_path(read_case("standby_op.log")) == "gmin"


def test_solver_path_refuses_other_routes():
    for log in ("Error: The operating point could not be simulated successfully.",
                "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed",
                "Note: Starting source stepping\nNote: Source stepping completed",
                "Note: Transient op started"):
        with pytest.raises(ValueError):
            bench.solver_path(log)


def test_stack_nets_of_a_nand():
    circuits = bench.subcircuits([read_case("standby_stack.spice")])
    ports, elements = circuits["nand_pair"]
    assert ports == ["y", "a", "b", "vdd", "vss"]
    # mid joins two channels; gated feeds a gate; tail also has a resistor
    assert bench.stack_nets(ports, elements) == {"mid"}


def test_exempt_nodes_follow_the_hierarchy():
    circuits = bench.subcircuits([read_case("standby_stack.spice")])
    assert bench.exempt_nodes(circuits, "top", "xana") == {"xana.x1.mid", "xana.x2.mid"}
    with pytest.raises(ValueError):
        bench.exempt_nodes(circuits, "nokit_cell", "xana")


def test_element_without_nodes_fails():
    with pytest.raises(ValueError):
        bench.subcircuits([".subckt bad a b\nXM1 sg13_lv_nmos\n.ends bad\n"])


def test_undefined_nodes_worst_first_in_both_orders():
    plain = {"a": 0.90, "b": 0.30, "c": 1.20, "d": 0.50}
    shunted = {"a": 0.74, "b": 0.20, "c": 1.19, "d": 0.45}
    moved = bench.undefined_nodes(plain, shunted, limit=0.05)
    assert [name for name, _, _ in moved] == ["a", "b"]
    moved = bench.undefined_nodes(shunted, plain, limit=0.05)
    assert [name for name, _, _ in moved] == ["a", "b"]
    assert bench.undefined_nodes(plain, shunted, exempt={"a"}, limit=0.05)[0][0] == "b"
    # A move of twice the limit is caught; half of it is not
    assert bench.undefined_nodes({"e": 0.0}, {"e": 0.1}, limit=0.05)
    assert not bench.undefined_nodes({"e": 0.0}, {"e": 0.025}, limit=0.05)


def test_undefined_nodes_refuse_unequal_sets():
    with pytest.raises(ValueError):
        bench.undefined_nodes({"a": 0.9}, {"b": 0.9})


def test_branch_current():
    assert bench.branch_current(read_case("standby_op.log"), "vdd") == pytest.approx(-8.2286e-04)
    with pytest.raises(ValueError):
        bench.branch_current(read_case("standby_op.log"), "v_vctrl")
    with pytest.raises(ValueError):
        bench.branch_current("vdd#branch = nan\n", "vdd")


def test_split_dynamic_nodes():
    moved = [("xana.xclk_ctrl.qb", 0.89, 0.03), ("xana.xclock.xvco.tg", 0.31, 0.28), ("clk_ctrl", 0.0, 1.2),
             ("clk_ctrl_b", 0.0, 1.2)]
    undefined, dynamic = bench.split_dynamic(moved)
    assert [m[0] for m in undefined] == ["xana.xclock.xvco.tg", "clk_ctrl_b"]
    assert [m[0] for m in dynamic] == ["xana.xclk_ctrl.qb", "clk_ctrl"]
    assert bench.split_dynamic([]) == ([], [])


def test_probe_options_replace_the_loop_options_once():
    deck = f"* probe\n{bench.loop.OPTIONS}\nvdd vdd 0 1.2\n"
    changed = bench.with_probe_options(deck)
    assert ".option rshunt=1e12\n" in changed
    assert changed.count(".option method=trap") == 1
    assert changed.endswith("vdd vdd 0 1.2\n")


def test_probe_options_refuse_a_deck_without_the_options():
    with pytest.raises(ValueError):
        bench.with_probe_options("* probe\nvdd vdd 0 1.2\n")
