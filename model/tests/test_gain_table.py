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


@pytest.mark.parametrize("reference, code", [(240e6, 0), (240.156e6, 0), (240.15625e6, 1), (241.25e6, 8),
                                             (245e6, 32), (247.4e6, 47), (247.5e6, 48), (249.84375e6, 63),
                                             (250e6, 63)])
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

ENTRIES = 16 * pll.RANGES
TRIMS = tuple((3 * r + b) % 8 for r in range(pll.RANGES) for b in range(16))
TABLE = pll.GainTable(TRIMS)


@pytest.mark.parametrize("band, range_code, trim", [(0, 0, 0), (7, 0, 7), (8, 0, 0), (0, 1, 3), (15, 3, 0),
                                                    (5, 2, 3), (15, 7, 4), (0, 7, 5), (0, 63, 5), (15, 63, 4)])
def test_table_trim(band, range_code, trim):
    assert TABLE.trim(band, range_code) == trim


def test_table_hex_round_trip():
    text = TABLE.hex()
    assert len(text) == 768
    assert int(text, 16) & 7 == TABLE.trim(0, 0) and (int(text, 16) >> 3) & 7 == TABLE.trim(1, 0)
    assert (int(text, 16) >> (3 * 1023)) & 7 == TABLE.trim(15, 63)
    assert pll.GainTable.from_hex(text) == TABLE
    assert pll.GainTable((4,) * ENTRIES).hex() == "924" * 256


@pytest.mark.parametrize("text", ["924" * 255, "924" * 255 + "92G", "924" * 256 + "4"])
def test_table_from_hex_refuses(text):
    with pytest.raises(ValueError, match="768 hex digits"):
        pll.GainTable.from_hex(text)


@pytest.mark.parametrize("trims", [(4,) * (ENTRIES - 1), (4,) * (ENTRIES - 1) + (8,), (4,) * (ENTRIES - 1) + (-1,),
                                   (4,) * (ENTRIES - 1) + (4.0,), (4,) * 128])
def test_table_refuses_bad_entries(trims):
    with pytest.raises(ValueError, match="gain table"):
        pll.GainTable(trims)


@pytest.mark.parametrize("band, range_code", [(16, 0), (-1, 0), (0, 64)])
def test_table_trim_refuses(band, range_code):
    with pytest.raises(ValueError, match="out of range"):
        TABLE.trim(band, range_code)


def test_worst_loop_takes_the_table_trim():
    print("running the worst loop with a table that raises the pump on the top range only")
    parameters = linear_parameters(7.2775e9)
    plain = pll.worst_loop(parameters, [240e6, 249.9e6])
    table = pll.GainTable((4,) * (ENTRIES - 16) + (6,) * 16)
    raised = pll.worst_loop(parameters, [240e6, 249.9e6], table)
    for a, b in zip(plain["points"], raised["points"]):
        if b["reference_hz"] == 249.9e6:
            assert b["trim"] == 6 and b["icp_a"] == pytest.approx(1.25 * a["icp_a"])
            assert b["bandwidth_hz"] > a["bandwidth_hz"]
        else:
            assert b["trim"] == 4 and b == a


# Generator

def point(corner, band, range_code, by_trim):
    """A point whose bandwidth (MHz) and peaking at each trim are given."""
    return {"corner": corner, "band": band, "range": range_code,
            "reference_hz": 240e6 + pll.RANGE_WIDTH_HZ * range_code,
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
def test_choice_serves_a_low_and_a_high_gain_corner(order):
    # One corner needs trim 6 on band 8 in range 0, the other trim 3 on band 9 in range 0; both orders
    print(f"choosing from two corners, given in {'one' if order > 0 else 'the other'} order")
    points = [point("low_gain", 8, 0, LOW_GAIN), point("high_gain", 9, 0, HIGH_GAIN)][::order]
    table, worst = gain_table.choose(points)
    assert (table.trim(8, 0), table.trim(9, 0)) == (6, 3)
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_fills_empty_cells_from_the_nearest_range(order):
    print(f"filling empty cells, order {order}")
    points = [point("low_gain", 6, 10, LOW_GAIN), point("high_gain", 6, 20, HIGH_GAIN),
              point("high_gain", 9, 30, HIGH_GAIN)][::order]
    table, _ = gain_table.choose(points)
    # Range 15 lies as near range 10 as range 20 and takes the lower
    assert [table.trim(6, r) for r in range(pll.RANGES)] == [6] * 16 + [3] * 48
    assert [table.trim(9, r) for r in range(pll.RANGES)] == [3] * 64
    assert all(table.trim(b, r) == 4 for r in range(pll.RANGES) for b in range(16) if b not in (6, 9))


def test_choice_takes_the_worse_point_of_a_cell():
    # Two points in one cell: the chosen trim serves the worse of them
    points = [point("a", 8, 2, LOW_GAIN), point("b", 8, 2, by_trim([3.3, 3.7, 4.1, 4.5, 4.9]))]
    table, worst = gain_table.choose(points)
    # Trim 6 leaves 0.22 to the first and 0.1 to the second; trim 5 leaves 0.133 and 0.18
    assert table.trim(8, 2) == 5
    assert worst == pytest.approx(3.4 / 3 - 1)


def test_choice_breaks_a_tie_toward_trim_4():
    flat = {t: (4.0, 0.5) for t in range(8)}
    table, _ = gain_table.choose([point("a", 3, 3, flat)])
    assert table.trim(3, 3) == 4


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
    assert {p["range"] for p in points} == set(range(pll.RANGES))
    judged = set(pll.judged_references(parameters))
    assert judged <= {p["reference_hz"] for p in points}
    flat = pll.GainTable((4,) * ENTRIES)
    summary = gain_table.summary(points, flat)["typ"]
    worst = pll.worst_loop(parameters, gain_table.corner_references(parameters))
    assert summary["bandwidth_low_mhz"] == pytest.approx(worst["bandwidth_low_hz"] / 1e6)
    assert summary["bandwidth_high_mhz"] == pytest.approx(worst["bandwidth_high_hz"] / 1e6)
    assert summary["peaking_db"] == pytest.approx(worst["peaking_db"])


@pytest.mark.parametrize("arguments, match", [([], "no parameters"), (["typ"], "CORNER=PARAMETERS"),
                                              ([f"typ={CASES}/parameters_garbled.json"], None),
                                              ([f"typ={CASES}/no_such_parameters.json"], "No such file")])
def test_read_runs_refuses(arguments, match):
    with pytest.raises((ValueError, KeyError, OSError), match=match):
        gain_table.read_runs(arguments)


# The logic's table

def test_rtl_table_matches_the_committed_table():
    with open(gain_table.TABLE) as handle:
        record = json.load(handle)
    table = gain_table.rtl_table()
    assert table.hex() == record["gain_table_hex"]
    assert ([[table.trim(b, r) for b in range(16)] for r in range(pll.RANGES)]
            == [record["trims"][str(r)] for r in range(pll.RANGES)])


@pytest.mark.parametrize("case", ["rtl_gain_missing.sv", "rtl_gain_garbled.sv"])
def test_rtl_table_refuses(case):
    with pytest.raises(ValueError, match="GAIN_TABLE"):
        gain_table.rtl_table(os.path.join(CASES, case))


def test_rtl_table_refuses_a_missing_file():
    with pytest.raises(OSError):
        gain_table.rtl_table(os.path.join(CASES, "no_such_source.sv"))


# The band the logic tracks on

@pytest.mark.parametrize("offset_v, expected", [(0.0, 7), (0.2, 7), (0.24, 8), (-0.24, 6), (-0.2, 7)])
def test_tracked_band_steps_toward_the_monitor_window(offset_v, expected):
    # Bands 75 MHz apart at 300 MHz/V: the monitor's window is 0.372 to 0.828 V about vmid 0.6 V
    print(f"band 7 locked {offset_v:+.2f} V from vmid")
    parameters = linear_parameters(7.2775e9)
    reference = (7.2775e9 + 7 * 75e6 + offset_v * 300e6) / 32
    assert pll.tracked_band(parameters, 7, reference) == expected
    figures = pll.worst_loop(parameters, [reference])
    assert all(p["band"] == pll.tracked_band(parameters, p["kept_band"], reference) for p in figures["points"])


def test_tracked_band_steps_past_a_band_that_cannot_reach():
    parameters = linear_parameters(7.2775e9)
    reference = (7.2775e9 + 7 * 75e6 + 0.45 * 300e6) / 32
    # Band 7's points end 0.4 V above vmid; band 8 then locks 0.2 V above it
    assert pll.tracked_band(parameters, 7, reference) == 8


def test_tracked_band_keeps_the_band_without_a_monitor():
    table = linear_parameters(7.2775e9).to_dict()
    del table["monitor"], table["lock_det"], table["release"]
    parameters = pll.Parameters.from_dict(table)
    reference = (7.2775e9 + 7 * 75e6 + 0.24 * 300e6) / 32
    assert pll.tracked_band(parameters, 7, reference) == 7


def test_tracked_band_refuses_a_step_off_the_tuned_bands():
    table = linear_parameters(7.2775e9).to_dict()
    del table["vco"]["bands"]["8"]
    parameters = pll.Parameters.from_dict(table)
    reference = (7.2775e9 + 7 * 75e6 + 0.24 * 300e6) / 32
    with pytest.raises(ValueError, match="band 8 has no tuning"):
        pll.tracked_band(parameters, 7, reference)


# Measured pump currents

def test_read_scales_takes_the_measured_error_of_each_trim():
    print("reading the pump_trim bench's scale errors")
    scales = gain_table.read_scales(os.path.join(CASES, "pump_trim.log"))
    errors = [1.2, 0.9, 0.6, 0.3, 0.0, -0.25, -0.5, -0.75]
    assert scales == pytest.approx([(4 + t) / 8 * (1 + e / 100) for t, e in enumerate(errors)], rel=1e-12)
    assert scales[0] == pytest.approx(0.506)
    assert scales[7] == pytest.approx(1.36469, rel=1e-5)


@pytest.mark.parametrize("name, match", [("pump_trim_garbled.log", "scale_error_pct_5"),
                                         ("pump_trim_missing.log", r"trims \[3\]"),
                                         ("pump_trim_repeated.log", "twice")])
def test_read_scales_refuses(name, match):
    with pytest.raises(ValueError, match=match):
        gain_table.read_scales(os.path.join(CASES, name))


def test_read_scales_refuses_a_missing_file():
    with pytest.raises(OSError):
        gain_table.read_scales(os.path.join(CASES, "no_such_pump_trim.log"))


def test_closed_loop_takes_a_measured_scale():
    print("a measured scale replaces the finger count's")
    parameters = linear_parameters(7.2775e9)
    reference = (7.2775e9 + 7 * 75e6) / 32
    counted = pll.closed_loop(parameters, 7, reference, 7)
    measured = pll.closed_loop(parameters, 7, reference, 7, 1.375 * 0.9)
    nominal = pll.closed_loop(parameters, 7, reference)
    assert measured["icp_a"] == pytest.approx(0.9 * counted["icp_a"])
    assert measured["icp_a"] == pytest.approx(1.2375 * nominal["icp_a"])
    assert measured["bandwidth_hz"] < counted["bandwidth_hz"]
    for scale in (0.0, -1.0, math.nan):
        with pytest.raises(ValueError, match="scale"):
            pll.closed_loop(parameters, 7, reference, 7, scale)


def test_corner_points_take_measured_scales():
    print("points with measured scales differ from the finger count's only where the scale does")
    parameters = linear_parameters(7.2775e9)
    counted = gain_table.corner_points("typ", parameters)
    scales = [pll.trim_scale(t) for t in range(8)]
    scales[2] *= 1.1
    measured = gain_table.corner_points("typ", parameters, scales)
    assert len(counted) == len(measured)
    for a, b in zip(counted, measured):
        assert b["figures"][4] == pytest.approx(a["figures"][4])
        assert b["figures"][2][0] > a["figures"][2][0]


def test_read_scale_runs_refuses():
    log = os.path.join(CASES, "pump_trim.log")
    assert gain_table.read_scale_runs([f"--scales=typ={log}"], ["typ"])["typ"][4] == 1.0
    with pytest.raises(ValueError, match="no parameters"):
        gain_table.read_scale_runs([f"--scales=slow={log}"], ["typ"])
    with pytest.raises(ValueError, match="twice"):
        gain_table.read_scale_runs([f"--scales=typ={log}", f"--scales=typ={log}"], ["typ"])
    with pytest.raises(ValueError, match="CORNER=LOG"):
        gain_table.read_scale_runs([f"--scales={log}"], ["typ"])
