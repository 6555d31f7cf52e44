"""Known answers for the loop-gain table and its generator."""

import json
import math
import os

import pytest

from model import gain_table, pll
from model.tests.test_pll import linear_parameters

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")


# Trim and ranges

@pytest.mark.parametrize("trim, scale", [(0, 0.5), (4, 1.0), (7, 1.375)])
def test_trim_scale(trim, scale):
    assert pll.trim_scale(trim) == scale


@pytest.mark.parametrize("trim", [-1, 8, 4.0, True])
def test_trim_scale_refuses(trim):
    with pytest.raises(ValueError, match="icp_trim"):
        pll.trim_scale(trim)


@pytest.mark.parametrize("reference, code", [(240e6, 0), (242.4e6, 0), (242.5e6, 1), (245e6, 2), (247.4e6, 2),
                                             (247.5e6, 3), (250e6, 3)])
def test_reference_range(reference, code):
    assert pll.reference_range(reference) == code


@pytest.mark.parametrize("reference", [239.9e6, 250.1e6])
def test_reference_range_refuses(reference):
    with pytest.raises(ValueError, match="outside"):
        pll.reference_range(reference)


def test_closed_loop_scales_the_pump_with_the_trim():
    print("doubling the trim's scale from 4 to 7 and halving it to 0")
    parameters = linear_parameters(7.2775e9)
    reference = (7.2775e9 + 7 * 75e6) / 32
    middle = pll.closed_loop(parameters, 7, reference)
    high = pll.closed_loop(parameters, 7, reference, 7)
    low = pll.closed_loop(parameters, 7, reference, 0)
    assert high["icp_a"] == pytest.approx(1.375 * middle["icp_a"])
    assert low["icp_a"] == pytest.approx(0.5 * middle["icp_a"])
    assert low["bandwidth_hz"] < middle["bandwidth_hz"] < high["bandwidth_hz"]
    assert low["peaking_db"] > middle["peaking_db"] > high["peaking_db"]
    double = pll.closed_loop(linear_parameters(7.2775e9, icp=2 * 0.5 * 205e-6), 7, reference)
    assert low["bandwidth_hz"] == pytest.approx(pll.closed_loop(linear_parameters(7.2775e9, icp=102.5e-6), 7,
                                                                reference)["bandwidth_hz"])
    assert double["bandwidth_hz"] == pytest.approx(middle["bandwidth_hz"])


# Table

TABLE = pll.GainTable(9, 1, (0, 1, 2, 3), (3, 2, 1, 0))


@pytest.mark.parametrize("band, range_code, trim", [(8, 0, 4), (8, 3, 7), (9, 0, 7), (9, 3, 4), (0, 1, 5), (15, 1, 6)])
def test_table_trim(band, range_code, trim):
    assert TABLE.trim(band, range_code) == trim


def test_table_registers_round_trip():
    control, low, high = TABLE.registers(2)
    assert (control, low, high) == (2 | 8 | 9 << 4, 0b11100100, 0b00011011)
    assert pll.GainTable.from_registers(control, low, high) == TABLE


@pytest.mark.parametrize("registers, match", [((4, 0, 0), "table off"), ((256, 0, 0), "not a byte"),
                                              ((0, -1, 0), "not a byte")])
def test_table_from_registers_refuses(registers, match):
    with pytest.raises(ValueError, match=match):
        pll.GainTable.from_registers(*registers)


@pytest.mark.parametrize("arguments", [(16, 0, (0,) * 4, (0,) * 4), (0, 2, (0,) * 4, (0,) * 4),
                                       (0, 0, (0, 0, 0), (0,) * 4), (0, 0, (0,) * 4, (0, 0, 0, 4))])
def test_table_refuses_bad_entries(arguments):
    with pytest.raises(ValueError, match="gain table"):
        pll.GainTable(*arguments)


def test_worst_loop_takes_the_table_trim():
    print("running the worst loop with a table that raises the pump on range 3 only")
    parameters = linear_parameters(7.2775e9)
    plain = pll.worst_loop(parameters, [240e6, 249e6])
    table = pll.GainTable(0, 0, (1,) * 4, (1, 1, 1, 3))
    raised = pll.worst_loop(parameters, [240e6, 249e6], table)
    for a, b in zip(plain["points"], raised["points"]):
        if b["reference_hz"] == 249e6:
            assert b["trim"] == 6 and b["icp_a"] == pytest.approx(1.25 * a["icp_a"])
            assert b["bandwidth_hz"] > a["bandwidth_hz"]
        else:
            assert b["trim"] == 4 and b == a


# Generator

def point(corner, band, range_code, by_trim):
    """A point whose bandwidth (MHz) and peaking at each trim are given."""
    return {"corner": corner, "band": band, "range": range_code, "reference_hz": 240e6 + 2.5e6 * range_code,
            "figures": {t: (by_trim[t][0] * 1e6, by_trim[t][1]) for t in range(8)}}


def ramp(start_mhz, step_mhz=0.4, peaking=1.0):
    """Bandwidth rising and peaking falling by trim."""
    return {t: (start_mhz + step_mhz * t, peaking - 0.05 * t) for t in range(8)}


def test_margin():
    assert gain_table.margin(4e6, 0.75) == pytest.approx(0.2)
    assert gain_table.margin(3.3e6, 0.3) == pytest.approx(0.1)
    assert gain_table.margin(4e6, 1.35) == pytest.approx(0.1)
    assert gain_table.margin(2.7e6, 0.3) < 0 and gain_table.margin(5.5e6, 0.3) < 0


def by_trim(bandwidths, peaking=0.5):
    """Figures at trims 3 to 7 as given, and far off below 3."""
    figures = {t: (1.0, 2.0) for t in range(3)}
    figures.update({t: (bandwidths[t - 3], peaking) for t in range(3, 8)})
    return figures


LOW_GAIN = by_trim([2.6, 2.9, 3.4, 3.9, 4.6])
HIGH_GAIN = by_trim([4.0, 4.6, 5.2, 5.8, 6.4])


@pytest.mark.parametrize("order", [1, -1])
def test_choice_serves_a_slow_and_a_fast_corner(order):
    # One corner needs trim 6 on range 0, the other trim 3 on range 3; both orders
    print(f"choosing from two corners, given in {'one' if order > 0 else 'the other'} order")
    points = [point("low_gain", 8, 0, LOW_GAIN), point("high_gain", 8, 3, HIGH_GAIN)][::order]
    table, worst = gain_table.choose(points)
    assert (table.trim(8, 0), table.trim(8, 3)) == (6, 3)
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_splits_the_bands(order):
    # Band 6 needs trim 7 and band 12 trim 4 on the same range: the first split that serves is 7
    print(f"choosing a split between two bands on one range, order {order}")
    low = by_trim([2.5, 2.8, 3.2, 3.4, 4.0])
    high = by_trim([3.5, 4.0, 4.6, 5.2, 5.8])
    points = [point("a", 6, 1, low), point("b", 12, 1, high)][::order]
    table, worst = gain_table.choose(points)
    assert (table.split, table.base) == (7, 1)
    assert (table.trim(6, 1), table.trim(12, 1)) == (7, 4)
    assert worst == pytest.approx(0.2)


def test_choice_takes_the_worse_point_of_a_cell():
    # Two points in one cell: the chosen trim serves the worse of them
    points = [point("a", 8, 2, LOW_GAIN), point("b", 8, 2, by_trim([3.3, 3.7, 4.1, 4.5, 4.9]))]
    table, worst = gain_table.choose(points)
    # Trim 6 leaves 0.22 to the first and 0.1 to the second; trim 5 leaves 0.133 and 0.18
    assert table.trim(8, 2) == 5
    assert worst == pytest.approx(3.4 / 3 - 1)


def test_choice_reports_a_miss():
    points = [point("a", 8, 0, {t: (2.0, 1.6) for t in range(8)})]
    table, worst = gain_table.choose(points)
    assert worst < 0


def test_choice_needs_points():
    with pytest.raises(ValueError, match="no points"):
        gain_table.choose([])


def test_corner_points_and_summary():
    print("surveying a straight bank and summarising it with a flat table")
    parameters = linear_parameters(7.2775e9)
    points = gain_table.corner_points("typ", parameters)
    assert {p["range"] for p in points} == {0, 1, 2, 3}
    flat = pll.GainTable(0, 0, (1,) * 4, (1,) * 4)
    summary = gain_table.summary(points, flat)["typ"]
    worst = pll.worst_loop(parameters)
    assert summary["bandwidth_low_mhz"] == pytest.approx(worst["bandwidth_low_hz"] / 1e6)
    assert summary["bandwidth_high_mhz"] == pytest.approx(worst["bandwidth_high_hz"] / 1e6)
    assert summary["peaking_db"] == pytest.approx(worst["peaking_db"])


@pytest.mark.parametrize("arguments, match", [([], "no parameters"), (["typ"], "CORNER=PARAMETERS"),
                                              ([f"typ={CASES}/parameters_garbled.json"], None),
                                              ([f"typ={CASES}/no_such_parameters.json"], "No such file")])
def test_read_runs_refuses(arguments, match):
    with pytest.raises((ValueError, KeyError, OSError), match=match):
        gain_table.read_runs(arguments)


# The logic's reset values

def test_rtl_registers_match_the_committed_table():
    with open(gain_table.TABLE) as handle:
        record = json.load(handle)
    assert gain_table.rtl_registers() == tuple(record["registers"][k] for k in ("12", "13", "14"))
    table = gain_table.rtl_table()
    assert (table.split, table.base, list(table.low), list(table.high)) == (record["split"], record["base"],
                                                                            record["low"], record["high"])


@pytest.mark.parametrize("case", ["rtl_gain_missing.sv", "rtl_gain_garbled.sv"])
def test_rtl_registers_refuse(case):
    with pytest.raises(ValueError, match="GAIN_LOW_RESET"):
        gain_table.rtl_registers(os.path.join(CASES, case))


def test_rtl_registers_refuse_a_missing_file():
    with pytest.raises(OSError):
        gain_table.rtl_registers(os.path.join(CASES, "no_such_source.sv"))
