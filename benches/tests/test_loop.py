# Loop bench helpers

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import loop  # noqa: E402

STEP = 75e6


def bank(first, step=STEP, count=16):
    return [first + k * step for k in range(count)]


def test_count_is_256_at_lock():
    assert loop.band_count(8.0e9 + 1e3) == 256
    assert loop.band_count(7.68e9, 240e6) == 256


def test_count_step_is_one_in_256():
    # A factor of 2 in the window would double this step
    assert loop.band_count(8.0e9 * 1.0045) == 257
    assert loop.band_count(8.0e9 * 0.9985) == 255


@pytest.mark.parametrize("wanted", [0, 4, 8, 12, 15])
def test_search_keeps_the_nearest_band(wanted):
    frequencies = bank(8.0e9 - wanted * STEP + 10e6)
    assert loop.search_band(frequencies) == wanted


@pytest.mark.parametrize("wanted", [0, 4, 8, 12, 15])
def test_search_on_a_falling_bank(wanted):
    frequencies = list(reversed(bank(8.0e9 - (15 - wanted) * STEP - 10e6)))
    assert loop.search_band(frequencies, ascending=False) == wanted


def test_search_takes_the_upper_band_when_nearer():
    frequencies = bank(8.0e9 - 5 * STEP - 60e6)
    assert loop.search_band(frequencies) == 6


def test_search_probes_only_the_visited_bands():
    frequencies = bank(8.0e9 - 9 * STEP + 10e6)
    visited = []

    class Bank:
        def __len__(self):
            return 16

        def __getitem__(self, code):
            visited.append(code)
            return frequencies[code]

    assert loop.search_band(Bank()) == 9
    assert len(set(visited)) <= 5


def test_search_rejects_a_bank_of_odd_size():
    with pytest.raises(ValueError):
        loop.search_band(bank(7.3e9, count=12))


def test_solve_vctrl_on_a_line():
    points = [(v, 7.9e9 + 300e6 * (v - 0.3)) for v in (0.3, 0.6, 0.9)]
    assert loop.solve_vctrl(points) == pytest.approx(0.3 + 100 / 300, abs=1e-6)


def test_solve_vctrl_on_a_falling_curve():
    points = [(v, 8.2e9 - 300e6 * v - 50e6 * v * v) for v in (0.3, 0.6, 0.9)]
    root = loop.solve_vctrl(points)
    assert 8.2e9 - 300e6 * root - 50e6 * root * root == pytest.approx(8.0e9, rel=1e-9)
    assert 0.3 < root < 0.9


def test_solve_vctrl_out_of_reach():
    points = [(v, 7.0e9 + 100e6 * v) for v in (0.3, 0.6, 0.9)]
    with pytest.raises(ValueError):
        loop.solve_vctrl(points)


def test_solve_vctrl_garbled():
    with pytest.raises(ValueError):
        loop.solve_vctrl([(0.3, 7.9e9), (0.6, math.nan), (0.9, 8.1e9)])
    with pytest.raises(ValueError):
        loop.solve_vctrl([(0.3, 7.9e9), (0.6, 8.0e9)])


def test_reference_edges_and_shift():
    points = loop.reference_pwl(1.2, 30e-9, 100e-12, shift_at=10e-9)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == 1.2]
    assert rises[0] == pytest.approx(1e-9)
    assert rises[1] == pytest.approx(5e-9)
    assert rises[3] == pytest.approx(13e-9 + 100e-12)
    assert rises[3] - rises[2] == pytest.approx(4e-9 + 100e-12)


def test_reference_shift_backwards():
    points = loop.reference_pwl(1.2, 30e-9, -300e-12, shift_at=10e-9)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == 1.2]
    assert rises[3] == pytest.approx(13e-9 - 300e-12)


def test_first_offset_sign():
    reference = [9e-9, 13e-9, 17e-9]
    assert loop.first_offset(reference, [9.4e-9, 13.3e-9], 12e-9) == pytest.approx(0.3e-9)
    assert loop.first_offset(reference, [9.4e-9, 12.8e-9], 12e-9) == pytest.approx(-0.2e-9)


def test_first_offset_missing():
    with pytest.raises(ValueError):
        loop.first_offset([9e-9], [9.4e-9], 12e-9)
    with pytest.raises(ValueError):
        loop.first_offset([9e-9, 13e-9], [], 12e-9)


def edge_times(points):
    """Start times of each rising and falling ramp of a reference PWL."""
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]


@pytest.mark.parametrize("shift", [-1.9e-9, -1.0e-9, -0.1e-9, 0.1e-9, 1.0e-9, 1.9e-9, 2.8e-9, 3.9e-9])
def test_reference_shift_keeps_every_pulse_wide(shift):
    points = loop.reference_pwl(1.2, 40e-9, shift, shift_at=10e-9)
    edges = edge_times(points)
    widths = [b - a for a, b in zip(edges, edges[1:])]
    assert min(widths) >= loop.PERIOD / 4 - 1e-15
    assert edges[:5] == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9, 9e-9])
    assert edges[5] == pytest.approx(11e-9 + shift / 2)
    assert edges[6] == pytest.approx(13e-9 + shift)
    assert edges[-1] - edges[-3] == pytest.approx(loop.PERIOD)


def test_reference_shift_out_of_range_fails():
    with pytest.raises(ValueError):
        loop.reference_pwl(1.2, 40e-9, 4.1e-9, shift_at=10e-9)
    with pytest.raises(ValueError):
        loop.reference_pwl(1.2, 40e-9, -2.1e-9, shift_at=10e-9)


def test_reference_runt_fails():
    # A first fall moved next to the rise before it would be a runt
    with pytest.raises(ValueError):
        loop.reference_pwl(1.2, 40e-9, 0.5e-9, -1.88e-9, shift_at=10e-9)


def test_choose_shift_on_an_early_divider():
    # First edge 0.78 ns after the release, before the PFD's release
    shift, fall = loop.choose_shift([9.78e-9, 13.78e-9, 17.78e-9], 318e-12, 9e-9, 13e-9)
    assert shift == pytest.approx(0.462e-9)
    assert fall == pytest.approx(0.231e-9)


def test_choose_shift_skips_a_late_first_edge():
    # First edge off the grid and after the unshifted PFD release, as at slow
    shift, fall = loop.choose_shift([11.59e-9, 16.09e-9, 20.07e-9], 318e-12, 9e-9, 13e-9)
    assert shift == pytest.approx(2.772e-9)
    assert fall == pytest.approx(1.386e-9)
    assert 11e-9 + fall > 11.59e-9 + loop.RELEASE_GUARD


def test_choose_shift_holds_the_release_after_the_edge_before():
    shift, fall = loop.choose_shift([12.5e-9, 16.5e-9, 20.5e-9], 318e-12, 9e-9, 13e-9)
    assert shift == pytest.approx(3.182e-9)
    assert fall == pytest.approx(2.0e-9)


def test_choose_shift_with_a_lead():
    shift, fall = loop.choose_shift([9.9e-9, 13.9e-9, 17.9e-9], -318e-12, 9e-9, 13e-9)
    assert shift == pytest.approx(1.218e-9)
    assert 13e-9 + shift - 318e-12 == pytest.approx(13.9e-9)


def test_choose_shift_without_a_second_edge_fails():
    with pytest.raises(ValueError):
        loop.choose_shift([10.5e-9], 318e-12, 9e-9, 13e-9)
    with pytest.raises(ValueError):
        loop.choose_shift([], 318e-12, 9e-9, 13e-9)


def test_check_preset():
    wanted = 318e-12
    loop.check_preset(330e-12, wanted, 32e-12)
    loop.check_preset(290e-12, wanted, 32e-12)
    with pytest.raises(ValueError):
        loop.check_preset(1.07e-9, wanted, 32e-12)
    with pytest.raises(ValueError):
        loop.check_preset(-318e-12, wanted, 32e-12)


def sine_crossings(frequency, stop):
    return [k / frequency for k in range(int(stop * frequency) + 1)]


def test_cycle_count_of_a_divider():
    crossings = sine_crossings(8e9, 60e-9)
    assert loop.cycle_count(crossings, 13.31e-9, 53.31e-9) == 320
    assert loop.cycle_count(sine_crossings(16e9, 60e-9), 13.31e-9, 53.31e-9) == 640
    assert loop.cycle_count(sine_crossings(7.75e9, 60e-9), 13.31e-9, 53.31e-9) == 310


def test_cycle_count_refuses_a_bad_span():
    crossings = sine_crossings(8e9, 60e-9)
    with pytest.raises(ValueError):
        loop.cycle_count(crossings, 53e-9, 13e-9)
    with pytest.raises(ValueError):
        loop.cycle_count([1e-9, 2e-9], 0.5e-9, 3e-9)


def test_correction_of_a_lag_and_a_lead():
    # A lag that shrinks while vctrl rises on a rising tuning curve is corrected
    removed, moved = loop.correction([318e-12, 250e-12, 200e-12], 0.1, 1)
    assert removed == pytest.approx(118e-12)
    assert moved == pytest.approx(0.1)

    # A lead that shrinks while vctrl falls is corrected too
    removed, moved = loop.correction([-318e-12, -200e-12], -0.05, 1)
    assert removed == pytest.approx(118e-12)
    assert moved == pytest.approx(0.05)


def test_correction_of_the_wrong_sign():
    removed, moved = loop.correction([318e-12, 400e-12], -0.1, 1)
    assert removed < 0 and moved < 0
    removed, moved = loop.correction([318e-12, 250e-12], 0.1, -1)
    assert removed > 0 and moved < 0
    with pytest.raises(ValueError):
        loop.correction([318e-12], 0.1, 1)
    with pytest.raises(ValueError):
        loop.correction([318e-12, 250e-12], 0.1, 0)


def test_tuning_table_sorts_and_keeps_the_later_close_point():
    table = loop.tuning_table([(0.6, 7.98e9), (0.3, 7.85e9), (0.9, 8.07e9), (0.605, 8.0e9)])
    assert table == [(0.3, 7.85e9), (0.605, 8.0e9), (0.9, 8.07e9)]


def test_tuning_table_refuses_garbled_points():
    with pytest.raises(ValueError):
        loop.tuning_table([(0.3, 7.85e9), (0.6, math.nan)])
    with pytest.raises(ValueError):
        loop.tuning_table([(0.3, 7.85e9), (0.305, 7.86e9)])
    with pytest.raises(ValueError):
        loop.tuning_table([(0.3, -1.0), (0.6, 7.9e9)])


# Reference at the PFD behind the release-latency delay, 1.18 ns after the source
DELAYED = [t * 1e-9 + 1.18e-9 for t in (1, 5, 9, 13, 17)]


def test_release_shift_counts_a_first_edge_ahead_of_the_delayed_reference():
    # The first feedback edge comes before the PFD's copy of the releasing edge
    shift, fall = loop.release_shift(DELAYED, [10.05e-9, 14.05e-9, 18.05e-9], 318e-12, 9e-9, 13e-9)
    assert shift == pytest.approx(-0.448e-9)
    assert fall == pytest.approx(-0.224e-9)


def test_release_shift_refuses_a_delay_beyond_half_a_period():
    with pytest.raises(ValueError):
        loop.release_shift([t + 1.4e-9 for t in DELAYED], [10.05e-9, 14.05e-9, 18.05e-9], 318e-12, 9e-9, 13e-9)
    with pytest.raises(ValueError):
        loop.release_shift([t - 1.3e-9 for t in DELAYED], [10.05e-9, 14.05e-9, 18.05e-9], 318e-12, 9e-9, 13e-9)
    with pytest.raises(ValueError):
        loop.release_shift([], [10.05e-9, 14.05e-9], 318e-12, 9e-9, 13e-9)


def test_release_timing_is_consistent():
    # The dividers leave reset on the first rising edge after the command, once div_clk runs at slow
    rises = [loop.FIRST_EDGE + k * loop.PERIOD for k in range(10)]
    release = min(t for t in rises if t > loop.RELEASE_COMMAND)
    assert release == pytest.approx(loop.DIVIDER_RELEASE)
    assert loop.DIVIDER_RELEASE >= 14e-9
    assert loop.DIVIDER_RELEASE < loop.PHASE_STEP_AT < loop.FIRST_COMPARISON
    assert loop.FIRST_COMPARISON == pytest.approx(loop.DIVIDER_RELEASE + loop.PERIOD)
    assert loop.RELEASE_RUN >= loop.FIRST_COMPARISON + 2 * loop.PERIOD


def test_vco_count_takes_32_a_feedback_cycle():
    print("45 feedback cycles of an 8 GHz VCO count 1440")
    crossings = sine_crossings(8e9, 200e-9)
    assert loop.vco_count(crossings, 21.3e-9, 21.3e-9 + 45 * loop.PERIOD, 45) == 1440


@pytest.mark.parametrize("frequency", [4e9, 16e9, 7.75e9])
def test_vco_count_refuses_a_wrong_count(frequency):
    print(f"a VCO at {frequency / 1e9:.2f} GHz against an 8 GHz count is refused")
    with pytest.raises(ValueError, match="VCO cycles"):
        loop.vco_count(sine_crossings(frequency, 200e-9), 21.3e-9, 21.3e-9 + 45 * loop.PERIOD, 45)


def test_vco_count_refuses_a_missing_wave():
    with pytest.raises(ValueError):
        loop.vco_count([], 21.3e-9, 201.3e-9, 45)


def test_curve_table_samples_the_curve():
    print("a quadratic curve sampled every 5 mV from 0.35 to 0.85 V")
    table = loop.curve_table(lambda v: 7.9e9 + 3e8 * v + 1e8 * v * v, 0.35, 0.85)
    assert len(table) == 101
    assert table[0] == (pytest.approx(0.35), pytest.approx(7.9e9 + 3e8 * 0.35 + 1e8 * 0.35 ** 2))
    assert table[-1][0] == pytest.approx(0.85)
    steps = [b[0] - a[0] for a, b in zip(table, table[1:])]
    assert max(steps) == pytest.approx(0.005) and min(steps) == pytest.approx(0.005)


def test_curve_table_refuses_an_empty_span_or_a_bad_curve():
    with pytest.raises(ValueError, match="empty"):
        loop.curve_table(lambda v: 8e9, 0.6, 0.6)
    with pytest.raises(ValueError, match="empty"):
        loop.curve_table(lambda v: 8e9, 0.7, 0.6)
    with pytest.raises(ValueError, match="not a frequency"):
        loop.curve_table(lambda v: math.nan, 0.35, 0.85)


def behavioural(branch):
    bench = object.__new__(loop.Bench)
    bench.vdd = 1.2
    return bench.behavioural_clock([(0.35, 7.9e9), (0.6, 8.0e9), (0.85, 8.1e9)], branch)


def test_behavioural_clock_follows_vctrl_less_the_gate_with_a_branch():
    text = behavioural((60e-15, 40e-15, 30e3))
    assert "aosc %vd(vctrl gate) osc oscillator" in text
    assert "cvar vctrl gate 6.000000e-14" in text
    assert "cgate gate vss 4.000000e-14" in text
    assert "rgate gate vss 3.000000e+04" in text
    # A 32nd of each tuning point
    assert "freq_array=[2.468750000e+08 2.500000000e+08 2.531250000e+08]" in text


def test_behavioural_clock_follows_vctrl_without_a_branch():
    text = behavioural(None)
    assert "aosc vctrl osc oscillator" in text
    assert "gate vss" not in text.replace("d_and", "")


# Settling run's stand-ins

SMALL_NETLIST = """* cells
.subckt inv a y vdd vss
m1 y a vss vss n
.ends inv
.subckt lock_det vdd vss ref
+ fb up dn phase_ok
x9 a b c d
.ends lock_det
.subckt pfd vdd vss
.ends pfd
"""
LOCK_PORTS = "vdd vss ref fb up dn phase_ok"


def stand_in(ports=LOCK_PORTS, name="lock_det"):
    return f".subckt {name} {ports}\nrok phase_ok vss 1meg\n.ends {name}\n"


def test_replace_subckt_takes_the_stand_in():
    text = loop.replace_subckt(SMALL_NETLIST, stand_in())
    assert "x9 a b c d" not in text
    assert "rok phase_ok vss 1meg" in text
    assert ".subckt inv a y vdd vss" in text and ".subckt pfd vdd vss" in text
    assert text.count(".subckt lock_det") == 1


@pytest.mark.parametrize("netlist", [
    SMALL_NETLIST.replace("lock_det", "lock_other"),
    SMALL_NETLIST + ".subckt lock_det vdd vss ref fb up dn phase_ok\n.ends lock_det\n",
    SMALL_NETLIST.split(".ends lock_det")[0],
])
def test_replace_subckt_refuses_a_missing_double_or_open_subckt(netlist):
    with pytest.raises(ValueError):
        loop.replace_subckt(netlist, stand_in())


@pytest.mark.parametrize("ports", ["vdd vss ref fb up dn", "vdd vss fb ref up dn phase_ok"])
def test_replace_subckt_refuses_other_ports(ports):
    with pytest.raises(ValueError):
        loop.replace_subckt(SMALL_NETLIST, stand_in(ports))


def test_lock_det_stand_in_keeps_the_design_ports_and_input_gates():
    path = os.path.join(loop.ROOT, "build", "xschem", "lock_det.spice")
    with open(path) as handle:
        design = handle.read()
    header = [line for line in design.splitlines() if line.startswith("**.subckt lock_det")][0]
    body = loop.STAND_INS["lock_det"]
    assert loop.subckt_ports(header[2:])[1] == loop.subckt_ports(body.splitlines()[0])[1]
    for name in ("x12", "x13", "x17", "x18", "x22", "x24", "x26", "x27"):
        line = [b for b in body.splitlines() if b.split()[:1] == [name]][0]
        assert line in design.splitlines()
    # The one-shots' latches, the delay lines, the flip-flops and the output gate are gone
    for name in ("x1", "XR1", "XC1", "x2", "x4", "x5", "x6", "x8", "x9", "x10", "x11", "x15", "x16", "x20", "x21"):
        assert not [b for b in body.splitlines() if b.split()[:1] == [name]]


def test_chain_delay_of_rising_and_falling_edges():
    starts = [1e-9 + k * 4e-9 for k in range(8)]
    assert loop.chain_delay(starts, [s + 700e-12 for s in starts]) == pytest.approx(700e-12, abs=1e-15)
    assert loop.chain_delay(starts, [s + 350e-12 for s in starts]) == pytest.approx(350e-12, abs=1e-15)


def test_chain_delay_leaves_out_the_early_and_the_unfinished_edges():
    starts = [1e-9 + k * 4e-9 for k in range(8)]
    ends = [s + (900e-12 if s < 5e-9 else 700e-12) for s in starts[:-1]]
    assert loop.chain_delay(starts, ends) == pytest.approx(700e-12, abs=1e-15)


def test_chain_delay_keeps_the_slow_corners_spread():
    # Take the slow corner's delays: 840.5 ps early, 839.2 ps after
    starts = [1e-9 + k * 4e-9 for k in range(8)]
    ends = [s + (840.5e-12 if s < 13e-9 else 839.2e-12) for s in starts]
    assert loop.chain_delay(starts, ends) == pytest.approx((840.5e-12 + 5 * 839.2e-12) / 6, abs=1e-15)


@pytest.mark.parametrize("case", ["spread", "missing", "few", "empty"])
def test_chain_delay_refuses_bad_edges(case):
    starts = [1e-9 + k * 4e-9 for k in range(8)]
    ends = [s + 700e-12 for s in starts]
    if case == "spread":
        ends[5] += 2.5e-12
    elif case == "missing":
        del ends[4]
    elif case == "few":
        ends = ends[:4]
    elif case == "empty":
        ends = []
    with pytest.raises(ValueError):
        loop.chain_delay(starts, ends)


@pytest.mark.parametrize("rise, fall", [(600e-12, 640e-12), (640e-12, 600e-12)])
def test_delayed_pwl_moves_rises_and_falls_by_their_own_delays(rise, fall):
    points = loop.reference_pwl(1.2, 20e-9, 0.0)
    moved = loop.delayed_pwl(points, rise, fall)
    assert len(moved) == len(points) and moved[0] == points[0]
    for (t0, v0), (t1, v1), (u, w) in zip(points, points[1:], moved[1:]):
        assert w == v1
    rises = [(a, b) for (a, v), (_, w), (b, _) in zip(points, points[1:], moved[1:]) if w > v]
    for a, b in zip(loop.measure.crossings(*np_wave(points), 0.6, "rise"),
                    loop.measure.crossings(*np_wave(moved), 0.6, "rise")):
        assert b - a == pytest.approx(rise, abs=1e-15)
    for a, b in zip(loop.measure.crossings(*np_wave(points), 0.6, "fall"),
                    loop.measure.crossings(*np_wave(moved), 0.6, "fall")):
        assert b - a == pytest.approx(fall, abs=1e-15)
    assert rises


def np_wave(points):
    return loop.np.array([t for t, _ in points]), loop.np.array([v for _, v in points])


def test_delayed_pwl_refuses_a_reordering_delay_and_a_garbled_wave():
    points = loop.reference_pwl(1.2, 20e-9, 0.0)
    with pytest.raises(ValueError):
        loop.delayed_pwl(points, 0.0, 2.5e-9)
    garbled = points[:3] + [(points[3][0], 0.6)] + points[4:]
    with pytest.raises(ValueError):
        loop.delayed_pwl(garbled, 600e-12, 600e-12)


def analog_text():
    with open(os.path.join(loop.ROOT, "spice", "curlew_analog.spice")) as handle:
        return handle.read()


def test_settle_analog_keeps_the_chain_ends_and_feeds_the_copy():
    points = loop.reference_pwl(1.2, 20e-9, 0.0)
    text = loop.settle_analog(analog_text(), points)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("xref_dly")]
    assert names == list(loop.CHAIN_KEPT)
    lines = text.splitlines()
    source = [k for k, line in enumerate(lines) if line.startswith("v_late ")]
    assert len(source) == 1 and source[0] < lines.index(".ends curlew_analog")
    assert "xlate4 ref_dly12 late_dly1 vdd vss sg13g2_buf_1" in lines
    assert "xref_dly13 ref_dly13 ref_dly12 vdd vss sg13g2_buf_1" in lines
    assert "xlate_load late_load ref_dly2 vdd vss sg13g2_buf_1" in lines
    # Drop the delay's trimming loads with the middle of the chain
    assert not any(line.startswith("xref_load") for line in lines)
    assert not any("ref_dly7" in line for line in lines if not line.startswith("*"))


@pytest.mark.parametrize("edit", [("xref_dly7 ", "xdelay7 "), ("ref_dly13 ref_dly12", "ref_dly13 ref_dly11")])
def test_settle_analog_refuses_another_chain(edit):
    points = loop.reference_pwl(1.2, 20e-9, 0.0)
    with pytest.raises(ValueError):
        loop.settle_analog(analog_text().replace(*edit), points)


def behavioural_bench(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(SMALL_NETLIST.replace("lock_det vdd vss ref\n+ fb", "lock_det vdd vss ref fb"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return loop.Bench()


PATH = ([(0.3, 7.9e9), (0.9, 8.1e9)], None)


def test_release_deck_runs_the_short_chain_beside_the_design(tmp_path, monkeypatch):
    bench = behavioural_bench(tmp_path, monkeypatch)
    deck = bench.loop_deck(8, 0.6, (0.0, 0.0), 30e-9, PATH)
    assert f".include {loop.ROOT}/spice/curlew_analog.spice" in deck
    assert "xlate4 late_out late_dly1 vdd 0 sg13g2_buf_1" in deck
    assert "xlate_end late_end late_out vdd 0 sg13g2_buf_1" in deck
    assert "v(late_out) v(xana.ref_dly12)" in deck
    # The cells carry lock_det's stand-in
    assert f".include {tmp_path / loop.SETTLE_NETLIST}" in deck
    cells = (tmp_path / loop.SETTLE_NETLIST).read_text()
    assert "x9 a b c d" not in cells and "x27 dn_alone up_late dn vdd vss sg13g2_nor2b_1" in cells


def test_settling_deck_takes_the_shifted_copy_in_its_analog(tmp_path, monkeypatch):
    bench = behavioural_bench(tmp_path, monkeypatch)
    bench.late = (600e-12, 620e-12)
    deck = bench.loop_deck(8, 0.6, (-150e-12, -75e-12), 60e-9, PATH)
    assert f".include {tmp_path / loop.SETTLE_ANALOG}" in deck
    assert f"{loop.ROOT}/spice/curlew_analog.spice" not in deck
    assert "late_out" not in deck and "ref_dly12" not in deck
    analog = (tmp_path / loop.SETTLE_ANALOG).read_text()
    source = [line for line in analog.splitlines() if line.startswith("v_late ")][0]
    reference = [line for line in deck.splitlines() if line.startswith("v_ref ")][0]

    # Compare the copy's edges with the reference's: 600 ps later rising, 620 ps falling
    def edges(line):
        numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
        return loop.np.array(numbers[0::2]), loop.np.array(numbers[1::2])
    late, ref = edges(source), edges(reference)
    for edge, delay in (("rise", 600e-12), ("fall", 620e-12)):
        moved = loop.measure.crossings(*late, 0.6, edge) - loop.measure.crossings(*ref, 0.6, edge)
        assert moved == pytest.approx([delay] * len(moved), abs=1e-15)


# Retry after a time-step failure

DECK = "* loop\n.control\nset num_threads=1\ntran 1p 5.8e-07 0 4e-12\nwrdata wave.txt v(a)\n.endc\n.end\n"


def test_shorter_step_scales_only_the_largest_step():
    print("retry deck: largest step 4 ps becomes 3.9 ps, the rest unchanged")
    text = loop.shorter_step(DECK)
    assert "tran 1p 5.8e-07 0 3.9e-12" in text
    assert text.replace("3.9e-12", "4e-12") == DECK
    assert "tran 1p 5.8e-07 0 2e-12" in loop.shorter_step(DECK, 0.5)


@pytest.mark.parametrize("deck", [DECK.replace("tran 1p 5.8e-07 0 4e-12", "tran 1p 5.8e-07"),
                                  DECK.replace("4e-12", "4p"),
                                  DECK + "tran 1p 1e-9 0 4e-12\n",
                                  DECK.replace("tran ", "* no transient ")])
def test_shorter_step_refuses_a_deck_it_cannot_read(deck):
    print("retry deck: no step, a step with a unit, two or no transients fail")
    with pytest.raises(ValueError):
        loop.shorter_step(deck)


def test_failed_reads_return_code_abort_and_error_lines():
    print("failure: non-zero exit, an aborted run or an error line")
    assert loop.failed(1, "")
    assert loop.failed(0, "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    assert loop.failed(0, "ok\nError: no such vector\n")
    assert not loop.failed(0, "No. of Data Rows : 10432\n")


class Recorder:
    """Stands in for ngspice: a time-step failure first, then the given outcome."""

    def __init__(self, second):
        self.decks = []
        self.second = second

    def __call__(self, deck, log, text, folder):
        self.decks.append(text)
        with open(log, "w") as handle:
            handle.write("log")
        if len(self.decks) == 1:
            return 0, "doAnalyses: TRAN:  Timestep too small; time = 4.08e-08\ntran simulation(s) aborted\n"
        return self.second


def bench_in(folder):
    bench = loop.Bench.__new__(loop.Bench)
    bench.folder = str(folder)
    return bench


def test_simulate_retries_a_time_step_failure_once_with_a_shorter_step(tmp_path, monkeypatch):
    print("simulate: one retry at 3.9 ps after a time-step failure at 4 ps")
    recorder = Recorder((0, "No. of Data Rows : 100\n"))
    monkeypatch.setattr(loop, "run_deck", recorder)
    bench_in(tmp_path).simulate("settle", DECK)
    assert len(recorder.decks) == 2
    assert "0 4e-12" in recorder.decks[0] and "0 3.9e-12" in recorder.decks[1]
    assert (tmp_path / "settle.first.log").exists()


def test_simulate_fails_when_the_retry_fails_too(tmp_path, monkeypatch):
    print("simulate: a retry that fails again is a failure")
    recorder = Recorder((0, "Timestep too small\ntran simulation(s) aborted\n"))
    monkeypatch.setattr(loop, "run_deck", recorder)
    with pytest.raises(RuntimeError):
        bench_in(tmp_path).simulate("settle", DECK)
    assert len(recorder.decks) == 2


def test_simulate_does_not_retry_other_failures(tmp_path, monkeypatch):
    print("simulate: an error other than the time step is not retried")
    calls = []

    def broken(deck, log, text, folder):
        calls.append(text)
        return 1, "Error: unknown subckt\n"
    monkeypatch.setattr(loop, "run_deck", broken)
    with pytest.raises(RuntimeError):
        bench_in(tmp_path).simulate("settle", DECK)
    assert len(calls) == 1


# Pump trim from the gain table

@pytest.mark.parametrize("trim, levels", [(0, (0, 0, 0)), (3, (0, 1, 1)), (4, (1, 0, 0)), (6, (1, 1, 0)),
                                          (1, (0, 0, 1))])
def test_trim_levels(trim, levels):
    assert loop.trim_levels(trim) == dict(zip(("trim2", "trim1", "trim0"), levels))


@pytest.mark.parametrize("trim", [-1, 8, 4.0, True])
def test_trim_levels_refuse(trim):
    with pytest.raises(ValueError, match="icp_trim"):
        loop.trim_levels(trim)


def test_table_trim_reads_the_reference_range_and_band():
    from model import pll
    trims = tuple((k * 5 + 1) % 8 for k in range(16 * pll.RANGES))
    table = pll.GainTable(trims)
    assert loop.table_trim(12, 250e6, table) == trims[16 * 63 + 12]
    assert loop.table_trim(3, 240e6, table) == trims[3]
    assert loop.table_trim(3, 245e6, table) == trims[16 * 32 + 3]
    assert loop.table_trim(3, 245.1e6, table) == trims[16 * 32 + 3]
    assert loop.table_trim(3, 245.2e6, table) == trims[16 * 33 + 3]
    assert loop.table_trim(12, 250e6, table) != loop.table_trim(11, 250e6, table)


def test_table_trim_takes_the_logic_table():
    from model import gain_table
    assert loop.table_trim(12) == gain_table.rtl_table().trim(12, 63)
