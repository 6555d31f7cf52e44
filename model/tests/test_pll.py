"""Known answers for the loop model."""

import copy
import json
import math
import os
import sys
import time

import pytest

from model import pll, plan

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import vcodiv  # noqa: E402

STEP_HZ = 75e6
PLAN = plan.plan_parameters()


def linear_parameters(first_hz, step_hz=STEP_HZ, kvco=300e6, slopes=None, resistor=10e3, c1=33e-12, c2=0.5e-12,
                      icp=205e-6, leakage=0.0, varactor=(0.0, 0.0, 0.0)):
    """A 16-band bank with straight tuning through vmid, on the plan's other values; no varactor branch unless given."""
    table = PLAN.to_dict()
    bands = {}
    for band in range(16):
        slope = kvco if slopes is None else slopes[band]
        centre = first_hz + band * step_hz
        bands[str(band)] = {"vctrl_v": [0.2, 0.6, 1.0], "hz": [centre - 0.4 * slope, centre, centre + 0.4 * slope]}
    table["vco"]["bands"] = bands
    table["filter"] = {"resistor_ohm": resistor, "c1_f": c1, "c2_f": c2}
    table["pump"] = {"vctrl_v": [0.3, 0.9], "up_a": [icp, icp], "down_a": [icp, icp]}
    table["leakage"]["vctrl_a"] = leakage
    table["varactor"] = dict(zip(("cv_f", "cm_f", "rb_ohm"), varactor))
    return pll.Parameters.from_dict(table)


def running_pins(parameters, band, **changes):
    pins = dict(band=band, div_band=parameters.divider_map[band], icp_trim=4, en_vco=1, en_div=1, en_cp=1, en_out=1,
                div_rst=0, hold=0)
    pins.update(changes)
    return pins


# Linear loop

def second_order(icp, kvco, resistor, c1, ratio=32):
    """Closed-form -3 dB bandwidth and peaking of the type-2 loop with C2 = 0."""
    natural = math.sqrt(icp * kvco / (ratio * c1))
    damping = natural * resistor * c1 / 2
    a = 2 * damping ** 2 + 1
    bandwidth = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    x2 = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    gain2 = (1 + 4 * damping ** 2 * x2) / ((1 - x2) ** 2 + 4 * damping ** 2 * x2)
    return bandwidth, 10 * math.log10(gain2), damping


@pytest.mark.parametrize("resistor", [10e3, 5.56e3])
def test_second_order_loop_in_closed_form(resistor):
    wanted_bandwidth, wanted_peaking, damping = second_order(205e-6, 300e6, resistor, 33e-12)
    print(f"type-2 loop, R {resistor:.0f} Ohm, damping {damping:.3f}: closed form {wanted_bandwidth / 1e6:.4f} MHz, "
          f"{wanted_peaking:.4f} dB")
    parameters = linear_parameters(7.2775e9, resistor=resistor, c2=0.0)
    figures = pll.closed_loop(parameters, 7, (7.2775e9 + 7 * STEP_HZ) / 32)
    assert figures["kvco_hz_per_v"] == pytest.approx(300e6, rel=1e-9)
    assert figures["icp_a"] == pytest.approx(205e-6, rel=1e-12)
    assert figures["vctrl_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["bandwidth_hz"] == pytest.approx(wanted_bandwidth, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(wanted_peaking, rel=0.01)


def test_plan_loop_meets_the_budget():
    # Closed form without C2: 3.533 MHz and 0.868 dB at damping 1.259; C2's pole near 32 MHz adds
    # phase lag, which lifts both toward the Loop budget's 3.8 MHz and 1.0 dB.
    reference = plan.band_centre_hz(7) / 32
    figures = pll.closed_loop(PLAN, 7, reference)
    print(f"plan loop at {reference / 1e6:.3f} MHz on band 7: {figures['bandwidth_hz'] / 1e6:.3f} MHz, "
          f"{figures['peaking_db']:.3f} dB, Kvco {figures['kvco_hz_per_v'] / 1e6:.1f} MHz/V")
    bare_bandwidth, bare_peaking, _ = second_order(205e-6, figures["kvco_hz_per_v"], 10e3, 33e-12)
    assert figures["vctrl_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["kvco_hz_per_v"] == pytest.approx(300e6, rel=0.01)
    assert figures["bandwidth_hz"] == pytest.approx(3.8e6, rel=0.05)
    assert figures["peaking_db"] == pytest.approx(1.0, abs=0.15)
    assert bare_bandwidth < figures["bandwidth_hz"] < 1.15 * bare_bandwidth
    assert bare_peaking < figures["peaking_db"] < bare_peaking + 0.2


def test_bandwidth_follows_the_pump_current():
    print("twice the pump current, wider loop")
    single = pll.closed_loop(linear_parameters(7.2775e9), 7, (7.2775e9 + 7 * STEP_HZ) / 32)
    double = pll.closed_loop(linear_parameters(7.2775e9, icp=410e-6), 7, (7.2775e9 + 7 * STEP_HZ) / 32)
    assert double["bandwidth_hz"] > 1.5 * single["bandwidth_hz"]
    assert double["peaking_db"] < single["peaking_db"]


def test_halved_resistor_leaves_the_window():
    # Damping halves to 0.63 at the same natural frequency: 2.38 MHz and 2.5 dB in closed form.
    table = PLAN.to_dict()
    table["filter"]["resistor_ohm"] /= 2
    faulty = pll.worst_loop(pll.Parameters.from_dict(table), [240e6, 250e6])
    print(f"halved R: {faulty['bandwidth_low_hz'] / 1e6:.3f} to {faulty['bandwidth_high_hz'] / 1e6:.3f} MHz, "
          f"peaking {faulty['peaking_db']:.3f} dB")
    assert faulty["bandwidth_low_hz"] < 3e6
    assert faulty["peaking_db"] > 1.3


def test_closed_loop_refuses_an_unreachable_band():
    print("band 0 can't reach 8 GHz; a band with one point has no lock point")
    with pytest.raises(ValueError, match="can't reach"):
        pll.closed_loop(PLAN, 0, 250e6)
    table = PLAN.to_dict()
    table["vco"]["bands"]["7"] = {"vctrl_v": [0.6], "hz": [7.8e9]}
    with pytest.raises(ValueError, match="one tuning point"):
        pll.closed_loop(pll.Parameters.from_dict(table), 7, 7.8e9 / 32)
    del table["vco"]["bands"]["7"]
    with pytest.raises(ValueError, match="no tuning points"):
        pll.closed_loop(pll.Parameters.from_dict(table), 7, 7.8e9 / 32)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_loop_finds_each_extreme(rising):
    # Kvco 250 to 400 MHz/V across the bank, rising or falling with band, so the narrowest and most
    # peaked loop sits on the lowest-Kvco band kept and the widest on the highest.
    print(f"worst loop, Kvco {'rising' if rising else 'falling'} with band")
    slopes = [250e6 + 10e6 * k for k in range(16)]
    if not rising:
        slopes.reverse()
    parameters = linear_parameters(7.3e9 + 10e6, slopes=slopes)
    worst = pll.worst_loop(parameters, [240e6, 245e6, 250e6])
    kept = sorted({point["band"] for point in worst["points"]})
    # 7.68, 7.84 and 8.0 GHz lie at bands 4.93, 7.07 and 9.2
    assert kept == [5, 7, 9]
    low_band, high_band = (kept[0], kept[-1]) if rising else (kept[-1], kept[0])
    assert worst["bandwidth_low_at"][0] == low_band
    assert worst["bandwidth_high_at"][0] == high_band
    assert worst["peaking_at"][0] == low_band
    assert worst["bandwidth_low_hz"] < worst["bandwidth_high_hz"]
    everything = [point["bandwidth_hz"] for point in worst["points"]]
    assert worst["bandwidth_low_hz"] == min(everything) and worst["bandwidth_high_hz"] == max(everything)


def test_worst_loop_covers_the_reference_range():
    print("each range's edges and both sides of each band switch")
    worst = pll.worst_loop(PLAN)
    print(f"plan worst: {worst['bandwidth_low_hz'] / 1e6:.3f} to {worst['bandwidth_high_hz'] / 1e6:.3f} MHz, "
          f"peaking {worst['peaking_db']:.3f} dB")
    judged = {point["reference_hz"] for point in worst["points"]}
    assert judged == set(pll.judged_references(PLAN))
    assert set(pll.range_edges()) <= judged
    for below, above in pll.band_switches(PLAN):
        assert {below, above} <= judged
    assert 3.0e6 < worst["bandwidth_low_hz"] < worst["bandwidth_high_hz"] < 5.0e6
    assert worst["peaking_db"] < 1.3


def test_range_edges():
    edges = pll.range_edges()
    print(f"{len(edges)} edges: {edges[0] / 1e6:.4f} ... {edges[-1] / 1e6:.4f} MHz")
    width = pll.RANGE_WIDTH_HZ
    assert len(edges) == 2 * pll.RANGES
    assert edges[0] == 240e6 and edges[-1] == 250e6
    assert edges[1] == pytest.approx(240e6 + width - 1e3, abs=1e-3)
    assert edges[2] == pytest.approx(240e6 + width, abs=1e-3)
    assert edges == sorted(edges)
    for code in range(pll.RANGES):
        assert pll.reference_range(edges[2 * code]) == code
        assert pll.reference_range(edges[2 * code + 1]) == code


def test_band_switch_where_a_count_turns():
    # Band 9's final count is 516 at 245 MHz and band 8's 4.898 lower. Just above 245.04892 MHz
    # band 8 reads 510 or 511 and band 9 515 or 516, so 510 (weighed 6) against 515 (3) keeps band
    # 9 too: the switch lies where band 8's exact count is 511.
    first = 516 * 32 * 245e6 / 512 - 9 * STEP_HZ
    switch = 512 * (first + 8 * STEP_HZ) / (32 * 511)
    print(f"band 8's count 511 at {switch / 1e6:.6f} MHz")
    parameters = linear_parameters(first)
    found = [pair for pair in pll.band_switches(parameters) if pair[0] <= switch <= pair[1]]
    assert len(found) == 1
    below, above = found[0]
    assert above - below <= pll.SWITCH_RESOLUTION_HZ
    assert pll.kept_bands(parameters, below) == [8]
    assert pll.kept_bands(parameters, above) == [8, 9]


def test_band_switches_each_change_the_kept_set():
    parameters = linear_parameters(7.3e9)
    switches = pll.band_switches(parameters)
    print(f"{len(switches)} switches on a bank from 7.3 GHz")
    assert len(switches) >= 8
    grid = pll.references(step=pll.SWITCH_GRID_HZ)
    changes = sum(pll.kept_bands(parameters, a) != pll.kept_bands(parameters, b) for a, b in zip(grid, grid[1:]))
    assert len(switches) == changes
    for below, above in switches:
        assert 0 < above - below <= pll.SWITCH_RESOLUTION_HZ
        assert pll.kept_bands(parameters, below) != pll.kept_bands(parameters, above)


# Former table: the logic's GAIN_TABLE by eight 1.25 MHz ranges and band, each range's trims
# repeated over the eight 156.25 kHz ranges that it holds
FORMER_TABLE = "6DBFDB6DB6DB6EDBFB6DB6DB9336E49249246DC8B66DB6DB9256DDB6DB6D6DBB5B9249246DB6DBB6DB6DB6D92376DB6D"


def former_table():
    value = int(FORMER_TABLE, 16)
    trims = [(value >> (3 * (16 * (code // 8) + band))) & 7 for code in range(pll.RANGES) for band in range(16)]
    return pll.GainTable(tuple(trims))


def test_range_edge_misses_that_a_grid_of_whole_megahertz_hides():
    # The model bench's fit at slow on commit fe89963 (tests/cases/worst_loop_slow.json, written by
    # benches/fit.py) with the former table: on whole megahertz the narrowest loop is 3.65 MHz. Just
    # below 246.25 MHz, the upper edge of the former range from 245 MHz, band 14 locks low on its
    # curve at trim 3 and gives 2.87 MHz; at the band switch near 243.44 MHz band 13 gives 2.80 MHz.
    with open(os.path.join(CASES, "worst_loop_slow.json")) as handle:
        parameters = pll.Parameters.from_json(handle.read())
    table = former_table()
    grid = pll.worst_loop(parameters, pll.references(), table)
    judged = pll.worst_loop(parameters, table=table)
    print(f"whole megahertz: {grid['bandwidth_low_hz'] / 1e6:.3f} MHz; judged: {judged['bandwidth_low_hz'] / 1e6:.3f} "
          f"MHz on band {judged['bandwidth_low_at'][0]} at {judged['bandwidth_low_at'][1] / 1e6:.4f} MHz")
    assert grid["bandwidth_low_hz"] == pytest.approx(3.646e6, rel=2e-3)
    assert judged["bandwidth_low_hz"] == pytest.approx(2.797e6, rel=5e-3)
    assert judged["bandwidth_low_at"][0] == 13
    assert judged["bandwidth_low_at"][1] == pytest.approx(243.4365e6, abs=1e3)
    edge = [p for p in judged["points"] if abs(p["reference_hz"] - 246.249e6) < 1 and p["band"] == 14]
    assert len(edge) == 1 and edge[0]["trim"] == 3
    assert edge[0]["bandwidth_hz"] == pytest.approx(2.87e6, rel=5e-3)


# The chip's tank

@pytest.mark.parametrize("hertz, step, share", [(8e9, 4e-12, 3.348e-3), (8e9, 2.5e-12, 1.313e-3), (4e9, 4e-12, 8.41e-4)])
def test_tank_hz_undoes_the_trapezoid(hertz, step, share):
    # Trapezoidal integration at step h runs a tank at f as atan(pi f h) / (pi h): about
    # (pi f h)^2 / 3 slow
    read = math.atan(math.pi * hertz * step) / (math.pi * step)
    print(f"{hertz / 1e9:.1f} GHz read at {step * 1e12:.1f} ps: {read / 1e9:.6f} GHz")
    assert 1 - read / hertz == pytest.approx(share, rel=2e-3)
    assert pll.tank_hz(read, step) == pytest.approx(hertz, rel=1e-12)
    assert pll.tank_hz(read, 0.0) == read


def test_tank_hz_refuses_a_step_too_long():
    with pytest.raises(ValueError, match="can't be read"):
        pll.tank_hz(8e9, 70e-12)


def test_on_chip_moves_every_band_and_nothing_else():
    table = linear_parameters(7.3e9).to_dict()
    table["vco"]["step_s"] = 4e-12
    read = pll.Parameters.from_dict(table)
    chip = read.on_chip()
    print("bank from 7.3 GHz read at 4 ps, taken to the chip")
    assert chip.tuning_step_s == 0.0 and chip.on_chip().to_dict() == chip.to_dict()
    for band in range(16):
        for was, now in zip(read.bands[band]["hz"], chip.bands[band]["hz"]):
            assert now == pytest.approx(pll.tank_hz(was, 4e-12), rel=1e-12)
            assert now / was - 1 == pytest.approx((math.pi * was * 4e-12) ** 2 / 3, rel=0.02)
    same = chip.to_dict()
    base = read.to_dict()
    for key in ("pump", "filter", "divider", "varactor", "leakage", "monitor", "lock_det", "release"):
        assert same[key] == base[key]
    assert pll.Parameters.from_dict(base).to_dict() == base


@pytest.mark.parametrize("step", [-1e-12, "4ps"])
def test_parameters_refuse_a_bad_step(step):
    table = linear_parameters(7.3e9).to_dict()
    table["vco"]["step_s"] = step
    with pytest.raises(ValueError, match="step_s"):
        pll.Parameters.from_dict(table)


# Band search

def count_hz(reference):
    """VCO frequency of one count."""
    return 32 * reference / 256


def test_target_on_a_band_keeps_that_band():
    print("band 9 a third of a count above 8 GHz")
    first = 8.0e9 + 0.32 * count_hz(250e6) - 9 * STEP_HZ
    assert pll.kept_bands(linear_parameters(first), 250e6) == [9]
    assert vcodiv.search_outcomes([first + k * STEP_HZ for k in range(16)], 250e6) == {9}


def final_count_hz(reference):
    """VCO frequency of one count of the final pair's 256-cycle window."""
    return 32 * reference / 512


def test_weighted_tie_keeps_both_neighbours():
    # Band 9 reads 515 or 516 (3 or 4 over 512) and band 8 510 or 511 (2 or 1 under, weighed 6 or 3):
    # 3 against 3 keeps band 8, the other readings band 9.
    print("band 9 3.6 final counts above 8 GHz, band 8 1.2 below")
    first = 8.0e9 + 3.6 * final_count_hz(250e6) - 9 * STEP_HZ
    assert pll.kept_bands(linear_parameters(first), 250e6) == [8, 9]
    assert vcodiv.search_outcomes([first + k * STEP_HZ for k in range(16)], 250e6) == {8, 9}


def test_weight_keeps_the_band_below_vmid():
    # Band 8 lies 0.45 of a step under the target, 509 or 510 (weighed 9 or 6), band 9 514 or 515
    # (2 or 3): band 9 always, though band 8 is nearer in frequency. Equal weights keep band 8 too.
    print("target 0.45 of a step above band 8")
    first = 8.0e9 + 0.55 * STEP_HZ - 9 * STEP_HZ
    frequencies = [first + k * STEP_HZ for k in range(16)]
    assert pll.kept_bands(linear_parameters(first), 250e6) == [9]
    assert vcodiv.search_outcomes(frequencies, 250e6) == {9}
    assert vcodiv.search_outcomes(frequencies, 250e6, above=1, below=1) == {8, 9}
    assert vcodiv.search_outcomes(frequencies, 250e6, above=1, below=2) == {8}


def test_half_a_count_below_keeps_the_band():
    # Band 9 reads 255 or 256, so the search ends on 8 and 9 or on 9 and 10; band 9 wins both pairs.
    print("band 9 half a count below 8 GHz")
    first = 8.0e9 - 0.5 * count_hz(250e6) - 9 * STEP_HZ
    assert pll.kept_bands(linear_parameters(first), 250e6) == [9]


def test_kept_bands_agree_with_the_vcodiv_bench():
    print("kept bands against search_outcomes, references 240 to 250 MHz in 50 kHz steps")
    for first in (7.3e9, 7.3e9 + 10e6, 7.2775e9):
        parameters = linear_parameters(first)
        frequencies = [first + k * STEP_HZ for k in range(16)]
        for reference in vcodiv.references():
            assert pll.kept_bands(parameters, reference) == sorted(vcodiv.search_outcomes(frequencies, reference))


def test_plan_targets_sit_on_middle_bands():
    print("plan bank keeps bands 5 to 10")
    kept = set()
    for reference in pll.references():
        kept.update(pll.kept_bands(PLAN, reference))
    assert kept == set(range(5, 11))


def test_kept_bands_refuse_a_falling_bank():
    print("bank falling with code")
    table = linear_parameters(7.3e9).to_dict()
    bands = table["vco"]["bands"]
    table["vco"]["bands"] = {str(15 - int(k)): v for k, v in bands.items()}
    with pytest.raises(ValueError, match="rising bank"):
        pll.kept_bands(pll.Parameters.from_dict(table), 245e6)


def test_kept_bands_refuse_a_band_without_points():
    print("search visits band 8, which has no points")
    table = PLAN.to_dict()
    del table["vco"]["bands"]["8"]
    with pytest.raises(ValueError, match="band 8"):
        pll.kept_bands(pll.Parameters.from_dict(table), 245e6)


# Parameters

def test_parameters_round_trip():
    print("plan parameters to JSON and back")
    again = pll.Parameters.from_json(PLAN.to_json())
    assert again.to_json() == PLAN.to_json()
    assert "plan values" in plan.plan_parameters.__doc__


@pytest.mark.parametrize("name, match", [("parameters_garbled.json", "not JSON"),
                                         ("parameters_missing_filter.json", "missing filter")])
def test_parameters_refuse_a_bad_file(name, match):
    print(f"refusing {name}")
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    with pytest.raises(ValueError, match=match):
        pll.Parameters.from_json(text)


def changed(path, value=None, delete=False):
    table = copy.deepcopy(PLAN.to_dict())
    *parents, last = path
    node = table
    for key in parents:
        node = node[key]
    if delete:
        del node[last]
    else:
        node[last] = value
    return json.dumps(table)


@pytest.mark.parametrize("text, match", [
    (changed(["reset_s"], delete=True), "missing reset_s"),
    (changed(["pump", "down_a"], delete=True), "missing down_a"),
    (changed(["filter", "c1_f"], "33p"), "not a number"),
    (changed(["vdd_v"], True), "not a number"),
    (changed(["lock_det", "threshold_s"], None), "not a number"),
    (changed(["pump", "vctrl_v"], [0.3, 0.9, 0.6]), "do not rise"),
    (changed(["vco", "bands", "7", "vctrl_v"], [0.3] * 13), "do not rise"),
    (changed(["pump", "up_a"], [2e-4, -2e-4, 2e-4]), "negative"),
    (changed(["pump", "up_a"], [2e-4, 2e-4]), "differ in length"),
    (changed(["divider", "codes", "2"], delete=True), "no range"),
    (changed(["filter", "c3_f"], 1e-12), "unknown c3_f"),
    (changed(["varactor"], delete=True), "missing varactor"),
    (changed(["varactor", "rb_ohm"], delete=True), "missing rb_ohm"),
    (changed(["varactor", "cm_f"], 0.0), "must be positive"),
    (changed(["varactor", "cv_f"], -1e-13), "cv_f is negative"),
    (changed(["varactor", "rb_ohm"], "5k"), "not a number"),
    ("[1, 2]", "not an object"),
    ('{"vdd_v": NaN}', "missing"),
])
def test_parameters_refuse_bad_values(text, match):
    print(f"refusing: {match}")
    with pytest.raises(ValueError, match=match):
        pll.Parameters.from_json(text)


# Loop scope: the sections that only Plant needs left out

def loop_scope_table(band=8):
    """The plan's values with one tuned band, its divider code, and no lock_det, monitor or release."""
    table = copy.deepcopy(PLAN.to_dict())
    for section in ("lock_det", "monitor", "release"):
        del table[section]
    table["vco"]["bands"] = {str(band): table["vco"]["bands"][str(band)]}
    code = str(table["divider"]["map"][band])
    table["divider"]["codes"] = {code: table["divider"]["codes"][code]}
    return table


def test_loop_scope_parameters_read_and_run_the_loop():
    print("reading parameters without lock_det, monitor and release")
    parameters = pll.Parameters.from_dict(loop_scope_table())
    assert parameters.missing_sections() == ["lock_det", "monitor", "release"]
    assert parameters.lock_threshold_s is None and parameters.monitor_low_v is None
    assert parameters.release_early_s is None and parameters.release_late_s is None
    assert set(parameters.divider_codes) == {parameters.divider_map[8]}
    document = json.loads(parameters.to_json())
    assert not {"lock_det", "monitor", "release"} & set(document)
    assert pll.Parameters.from_json(parameters.to_json()).to_dict() == document

    # Run the locked loop and the linear loop on the tuned band
    reference = 245e6
    full = pll.closed_loop(PLAN, 8, reference)
    assert pll.closed_loop(parameters, 8, reference) == full
    loop = pll.Loop(parameters, 8, reference, full["vctrl_v"])
    samples = [loop.advance(k / reference) for k in range(20)]
    assert samples[-1] == pytest.approx(full["vctrl_v"], abs=1e-3)


def test_plant_refuses_parameters_without_its_sections():
    print("refusing a Plant without lock_det, monitor and release")
    with pytest.raises(ValueError, match="lack lock_det, monitor, release"):
        pll.Plant(pll.Parameters.from_dict(loop_scope_table()), 245e6)
    table = PLAN.to_dict()
    del table["monitor"]
    with pytest.raises(ValueError, match="lack monitor$"):
        pll.Plant(pll.Parameters.from_dict(table), 245e6)


@pytest.mark.parametrize("change, match", [
    (lambda table: table["divider"]["codes"].clear(), r"bands with tuning points use codes \[2\]"),
    (lambda table: table.update(monitor={"low_v": 0.8, "high_v": 0.4}), "low_v must lie below"),
    (lambda table: table.update(release={"early_s": 1e-10}), "missing late_s"),
    (lambda table: table.update(lock_det={"threshold_s": "1n"}), "not a number"),
    (lambda table: table.update(lock_det={"threshold_s": -1e-9}), "positive"),
])
def test_loop_scope_parameters_keep_their_checks(change, match):
    print(f"refusing loop-scope parameters: {match}")
    table = loop_scope_table()
    change(table)
    with pytest.raises(ValueError, match=match):
        pll.Parameters.from_dict(table)


def test_parameters_refuse_half_a_section():
    print("refusing a monitor with one threshold")
    fields = {k: v for k, v in vars(PLAN).items() if not k.startswith("_")}
    with pytest.raises(ValueError, match="monitor_high_v absent"):
        pll.Parameters(**dict(fields, monitor_high_v=None))


def test_parameters_refuse_nan():
    print("refusing NaN")
    with pytest.raises(ValueError, match="not finite"):
        pll.Parameters.from_json(changed(["vmid_v"], float("nan")))


# Edge-by-edge loop

@pytest.mark.parametrize("sign", [1, -1])
def test_reference_step_settles(sign):
    # A reference 0.5 rad later (sign 1) needs a slower VCO, so vctrl first falls; earlier, it rises.
    reference = 245e6
    period = 1 / reference
    start = pll.closed_loop(PLAN, 8, reference)["vctrl_v"]
    loop = pll.Loop(PLAN, 8, reference, start)
    samples = []
    for k in range(250):
        if k == 10:
            loop.shift_reference(sign * 0.5 / (2 * math.pi) * period)
        samples.append(loop.advance(k * period))
    errors = [error for _, error in loop.comparisons]
    late = [k for k, error in enumerate(errors) if abs(error) > 20e-12]
    settled_s = (late[-1] - 10 + 1) * period
    print(f"step {sign:+d} x 0.5 rad: first error {errors[10] * 1e12:.1f} ps, vctrl moved "
          f"{(samples[12] - start) * 1e3:.1f} mV, within 20 ps after {settled_s * 1e6:.3f} us")
    assert errors[9] == pytest.approx(0.0, abs=1e-15)
    assert errors[10] == pytest.approx(-sign * 0.5 / (2 * math.pi) * period, rel=1e-3)
    assert sign * (samples[12] - start) < -0.01
    assert sign * (samples[11] - samples[10]) < 0
    assert 0.3e-6 < settled_s < 0.55e-6
    assert samples[-1] == pytest.approx(start, abs=2e-3)


def test_loop_reads_the_preset_c1():
    print("C1 below vctrl pulls vctrl down between pulses")
    reference = 245e6
    start = pll.closed_loop(PLAN, 8, reference)["vctrl_v"]
    level = pll.Loop(PLAN, 8, reference, start)
    sagging = pll.Loop(PLAN, 8, reference, start, c1_v=start - 0.02)
    level.advance(0.0)
    sagging.advance(0.0)
    assert level.advance(1 / reference) == pytest.approx(start, abs=1e-9)
    assert sagging.advance(1 / reference) < start - 0.009


@pytest.mark.parametrize("percent", [1.0, -1.0])
def test_held_vco_slips(percent):
    # 32 x 1.01 feedback edges a reference cycle: 4 gained over 400 cycles, or 4 lost.
    reference = 245e6
    plant = pll.Plant(PLAN, reference)
    plant.vco_held_pct = percent
    pins = running_pins(PLAN, 8)
    plant.step(pins)
    plant.step(pins)
    first = plant.feedback_count
    toggles = 0
    for _ in range(400):
        toggles += sum(1 for _, name, _ in plant.step(pins) if name == "fb_half")
    edges = plant.feedback_count - first
    print(f"VCO held {percent:+.0f}%: {edges} feedback edges in 400 reference cycles, vctrl {plant.vctrl:.3f} V")
    assert toggles == edges
    assert edges == pytest.approx(400 * (1 + percent / 100), abs=1)
    assert (plant.vctrl < 0.35) if percent > 0 else (plant.vctrl > 0.85)
    assert 0.0 <= plant.vctrl <= PLAN.vdd_v


def test_free_divider_slips_at_its_own_rate():
    # Band 5's ILFD code runs free at 7.465 GHz, 3.2% under 32 x 241 MHz.
    reference = 241e6
    plant = pll.Plant(PLAN, reference)
    pins = running_pins(PLAN, 5)
    plant.step(pins)
    plant.divider_free = True
    plant.step(pins)
    first = plant.feedback_count
    for _ in range(400):
        plant.step(pins)
    free = PLAN.divider_code(PLAN.divider_map[5]).free_hz
    wanted = 400 * free / (32 * reference)
    print(f"ILFD free at {free / 1e9:.4f} GHz: {plant.feedback_count - first} edges, {wanted:.1f} wanted")
    assert wanted < 390
    assert plant.feedback_count - first == pytest.approx(wanted, abs=1)


@pytest.mark.parametrize("trim, scale", [(0, 0.5), (7, 1.375)])
def test_pump_trim_scales_the_first_pulse(trim, scale):
    # Half the sink is fixed and each code adds an eighth, so the first pulse's charge scales.
    moves = {}
    for code in (4, trim):
        plant = pll.Plant(PLAN, 245e6)
        plant.release_phase = 15
        plant.step(running_pins(PLAN, 8, div_rst=1, hold=1, icp_trim=code))
        plant.step(running_pins(PLAN, 8, hold=1, icp_trim=code))
        plant.step(running_pins(PLAN, 8, icp_trim=code))
        moves[code] = plant.vctrl - PLAN.vmid_v
    print(f"icp_trim {trim}: first pulse moves vctrl {moves[trim] * 1e3:.3f} mV against {moves[4] * 1e3:.3f} mV")
    assert moves[4] > 0
    assert moves[trim] / moves[4] == pytest.approx(scale, rel=1e-6)


@pytest.mark.parametrize("phase, error_s, phase_ok", [(0, -1.5e-9, 0), (15, 1.5e-9, 0), (0, -0.6e-9, 1),
                                                       (15, 0.6e-9, 1)])
def test_lock_detector_sees_a_lead_and_a_lag(phase, error_s, phase_ok):
    print(f"first error {error_s * 1e9:+.1f} ns against a 1 ns threshold")
    table = PLAN.to_dict()
    table["release"] = {"early_s": -abs(error_s), "late_s": abs(error_s)}
    parameters = pll.Parameters.from_dict(table)
    plant = pll.Plant(parameters, 245e6)
    plant.release_phase = phase
    plant.step(running_pins(parameters, 8, div_rst=1, hold=1))
    events = plant.step(running_pins(parameters, 8, hold=1)) + plant.step(running_pins(parameters, 8, hold=1))
    assert plant.comparisons[0][1] == pytest.approx(error_s, abs=1e-15)
    assert plant.phase_ok == phase_ok
    assert (("phase_ok", 0) in [(name, value) for _, name, value in events]) == (not phase_ok)


def test_stopped_feedback_drops_phase_ok():
    print("feedback stopped: no fb_half and phase_ok low")
    plant = pll.Plant(PLAN, 245e6)
    pins = running_pins(PLAN, 8)
    for _ in range(20):
        plant.step(pins)
    plant.fb_stopped = True
    events = [event for _ in range(4) for event in plant.step(pins)]
    assert not [event for event in events if event[1] == "fb_half"]
    assert ("phase_ok", 0) in [(name, value) for _, name, value in events]
    assert plant.phase_ok == 0


@pytest.mark.parametrize("phase", [2, 13])
def test_release_places_the_first_edge(phase):
    reference = 245e6
    plant = pll.Plant(PLAN, reference)
    plant.release_phase = phase
    held = running_pins(PLAN, 8, div_rst=1, hold=1)
    for _ in range(5):
        plant.step(held)
    # An early first edge lands before the releasing edge, in the step that lowers div_rst
    events = plant.step(running_pins(PLAN, 8, hold=1))
    release_edge = plant.time
    events += plant.step(running_pins(PLAN, 8, hold=1)) + plant.step(running_pins(PLAN, 8, hold=1))
    first = min(time for time, name, _ in events if name == "fb_half")
    wanted = PLAN.release_early_s + phase / 15 * (PLAN.release_late_s - PLAN.release_early_s)
    print(f"release phase {phase}: first edge {(first - release_edge) * 1e12:.2f} ps after the releasing edge, "
          f"{wanted * 1e12:.2f} ps wanted")
    assert first - release_edge == pytest.approx(wanted, abs=1e-15)
    assert plant.comparisons[0] == pytest.approx((release_edge, wanted), abs=1e-15)


def test_reset_holds_fb_half_low():
    print("div_rst high drops fb_half")
    plant = pll.Plant(PLAN, 245e6)
    pins = running_pins(PLAN, 8)
    while plant.fb_half == 0:
        plant.step(pins)
    events = plant.step(running_pins(PLAN, 8, div_rst=1))
    assert (plant.time - 1 / 245e6, "fb_half", 0) in events
    assert not [event for event in plant.step(running_pins(PLAN, 8, div_rst=1)) if event[1] == "fb_half"]


@pytest.mark.parametrize("leakage", [-1e-9, 2e-9])
def test_standby_with_hold_open_keeps_vctrl(leakage):
    reference = 245e6
    parameters = linear_parameters(7.2775e9, leakage=leakage)
    plant = pll.Plant(parameters, reference)
    plant.vctrl = plant.c1_v = 0.52
    standby = running_pins(parameters, 8, en_vco=0, en_div=0, en_out=0, div_rst=1)
    cycles = 2500
    for _ in range(cycles):
        plant.step(standby)
    # C1 and C2 share the charge, and R settles to I R C1 / (C1 + C2) across it
    total = parameters.c1_f + parameters.c2_f
    wanted = leakage * cycles / reference / total
    across = leakage * parameters.resistor_ohm * parameters.c1_f / total
    print(f"standby {cycles / reference * 1e6:.1f} us at {leakage * 1e9:+.0f} nA: vctrl moved "
          f"{(plant.vctrl - 0.52) * 1e3:+.4f} mV, {(wanted + across * parameters.c1_f / total) * 1e3:+.4f} mV wanted")
    assert plant.vctrl - 0.52 == pytest.approx(wanted + parameters.c1_f / total * across, rel=1e-6)
    assert plant.c1_v - 0.52 == pytest.approx(wanted - parameters.c2_f / total * across, rel=1e-6)


def test_standby_with_hold_closed_goes_to_vmid():
    print("standby with hold closed")
    plant = pll.Plant(linear_parameters(7.2775e9, leakage=-1e-9), 245e6)
    plant.vctrl, plant.c1_v = 0.74, 0.73
    standby = running_pins(PLAN, 8, en_vco=0, en_div=0, en_out=0, div_rst=1, hold=1)
    events = plant.step(standby)
    assert plant.vctrl == plant.c1_v == PLAN.vmid_v
    plant.step(standby)
    assert plant.vctrl == PLAN.vmid_v
    assert not [event for event in events if event[1] == "fb_half"]


def test_monitor_flags_a_forced_vctrl():
    print("vctrl forced to 0.9 V and 0.3 V")
    plant = pll.Plant(PLAN, 245e6)
    pins = running_pins(PLAN, 8)
    plant.step(pins)
    plant.vctrl_forced = 0.9
    events = plant.step(pins)
    assert ("vctrl_hi", 1) in [(name, value) for _, name, value in events] and plant.vctrl_lo == 0
    plant.vctrl_forced = 0.3
    events = plant.step(pins)
    assert plant.vctrl_hi == 0 and plant.vctrl_lo == 1


def test_plant_refuses_incomplete_pins():
    print("pins without hold")
    pins = running_pins(PLAN, 8)
    del pins["hold"]
    with pytest.raises(ValueError, match="hold"):
        pll.Plant(PLAN, 245e6).step(pins)


def test_plant_locks():
    reference = 245e6
    plant = pll.Plant(PLAN, reference)
    plant.release_phase = 15
    for _ in range(4):
        plant.step(running_pins(PLAN, 8, div_rst=1, hold=1))
    plant.step(running_pins(PLAN, 8, hold=1))
    cycles = 1000
    start = time.process_time()
    for _ in range(cycles):
        events = plant.step(running_pins(PLAN, 8))
    # Report the cost only, since machines here differ by three times a thread
    cost = (time.process_time() - start) / cycles
    print(f"plant: {cost * 1e6:.1f} us of Python a reference cycle, final error {plant.phase_error_s * 1e12:.3f} ps")
    assert [name for _, name, _ in events] == ["clk_ctrl", "fb_half"]
    assert events == sorted(events, key=lambda event: event[0])
    assert abs(plant.phase_error_s) < 1e-12
    assert plant.vctrl == pytest.approx(pll.closed_loop(PLAN, 8, reference)["vctrl_v"], abs=1e-4)
    assert plant.phase_ok == 1


# Varactor branch

CV, CM, RB = 2.8e-13, 9.9e-13, 4.8e3


def two_node(current, resistor, c1, c2, t):
    """vctrl move of R + C1 with C2 across, from rest, under a constant current (the model's closed form)."""
    total = c1 + c2
    tau = resistor * c1 * c2 / total
    return current * t / total + current * resistor * (c1 / total) ** 2 * (1 - math.exp(-t / tau))


@pytest.mark.parametrize("rb, added", [(1e15, CV * CM / (CV + CM)), (1e-3, CV)])
def test_branch_reduces_to_a_capacitor_at_its_extremes(rb, added):
    print(f"Rb {rb:g} Ohm: the branch adds {added * 1e15:.1f} fF to C2")
    modes = pll.VaractorModes(10e3, 33e-12, 0.5e-12, CV, CM, rb)
    start = modes.start(0.6, 0.6, 0.0)
    for t in (1e-9, 4e-9, 20e-9):
        vctrl, c1, gate = modes.settle(205e-6, start, t)
        assert vctrl - 0.6 == pytest.approx(two_node(205e-6, 10e3, 33e-12, 0.5e-12 + added, t), rel=1e-6)
        share = CM / (CV + CM) if rb > 1 else 1.0
        assert (vctrl - gate - 0.6) == pytest.approx(share * (vctrl - 0.6), rel=1e-6)
        assert modes.move(205e-6, start, t) == pytest.approx(vctrl - gate - 0.6, rel=1e-9)


def test_vctrl_step_moves_the_frequency_by_the_coupling_share():
    print("a fast charge step on a large C2: u jumps by Cm / (Cv + Cm) and settles with Rb (Cv + Cm)")
    c2 = 1e-9
    modes = pll.VaractorModes(1e12, 33e-12, c2, CV, CM, RB)
    pulse = 1e-12
    start = modes.start(0.6, 0.6, 0.0)
    vctrl, c1, gate = modes.settle(0.1 / pulse * c2, start, pulse)
    step = vctrl - 0.6
    share = CM / (CV + CM)
    assert (vctrl - gate - 0.6) / step == pytest.approx(share, rel=2e-3)
    tau = RB * (CV + CM)
    after = modes.start(vctrl, c1, gate)
    for t in (tau, 3 * tau):
        v, _, g = modes.settle(0.0, after, t)
        assert (v - g - 0.6) / step == pytest.approx(1 - (1 - share) * math.exp(-t / tau), rel=2e-3)
    assert pll.varactor_transfer(2j * math.pi * 1e15, CV, CM, RB) == pytest.approx(share, rel=1e-6)
    assert pll.varactor_transfer(2j * math.pi * 1.0, CV, CM, RB) == pytest.approx(1.0, rel=1e-6)


def test_closed_loop_with_the_branch_by_hand():
    print("open-loop gain at 3 MHz and the -3 dB bandwidth, by hand")
    parameters = linear_parameters(7.2775e9, varactor=(CV, CM, RB))
    reference = (7.2775e9 + 7 * STEP_HZ) / 32

    # Work the gain at 3 MHz from admittances
    w = 2 * math.pi * 3e6
    series = 1 / (10e3 + 1 / (1j * w * 33e-12))
    gate = 1j * w * CM + 1 / RB
    branch = (1j * w * CV) * gate / (1j * w * CV + gate)
    impedance = 1 / (1j * w * 0.5e-12 + series + branch)
    transfer = gate / (1j * w * CV + gate)
    wanted = 205e-6 * impedance * transfer * 300e6 / (32 * 1j * w)
    got = pll.loop_gain(3e6, 205e-6, 300e6, 10e3, 33e-12, 0.5e-12, 32, CV, CM, RB)
    assert got == pytest.approx(wanted, rel=1e-9)

    # Bisect the -3 dB point of the hand gain above its peak
    def closed(f):
        w = 2 * math.pi * f
        gate = 1j * w * CM + 1 / RB
        impedance = 1 / (1j * w * 0.5e-12 + 1 / (10e3 + 1 / (1j * w * 33e-12)) + (1j * w * CV) * gate / (1j * w * CV + gate))
        gain = 205e-6 * impedance * gate / (1j * w * CV + gate) * 300e6 / (32 * 1j * w)
        return abs(gain / (1 + gain))
    low, high = 3e6, 10e6
    assert closed(low) > 1 / math.sqrt(2) > closed(high)
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if closed(middle) > 1 / math.sqrt(2) else (low, middle)
    figures = pll.closed_loop(parameters, 7, reference)
    plain = pll.closed_loop(linear_parameters(7.2775e9), 7, reference)
    print(f"with the branch {figures['bandwidth_hz'] / 1e6:.4f} MHz, {figures['peaking_db']:.3f} dB; "
          f"without {plain['bandwidth_hz'] / 1e6:.4f} MHz, {plain['peaking_db']:.3f} dB")
    assert figures["bandwidth_hz"] == pytest.approx(low, rel=1e-6)
    assert figures["bandwidth_hz"] != pytest.approx(plain["bandwidth_hz"], rel=1e-3)


def test_loop_with_a_tiny_branch_follows_the_loop_without():
    print("a branch of 1 aF leaves the step response as it was")
    tiny = linear_parameters(7.2775e9, varactor=(1e-18, 1e-15, 1e3))
    plain = linear_parameters(7.2775e9)
    reference = (7.2775e9 + 7 * STEP_HZ) / 32
    traces = []
    for parameters in (tiny, plain):
        loop = pll.Loop(parameters, 7, reference, 0.6)
        trace = []
        for k in range(60):
            if k == 5:
                loop.shift_reference(-0.5 / (2 * math.pi * reference))
            trace.append(loop.advance(k / reference))
        traces.append(trace)
    assert max(abs(a - b) for a, b in zip(*traces)) < 1e-5
    assert max(traces[1]) - 0.6 > 0.05


def test_loop_with_the_branch_rises_less_on_the_first_edge():
    print("after a 0.5 rad step the branch's load and lag lower the first edge's rise")
    reference = (7.2775e9 + 7 * STEP_HZ) / 32
    rises = []
    for varactor in ((CV, CM, RB), (0.0, 0.0, 0.0)):
        loop = pll.Loop(linear_parameters(7.2775e9, varactor=varactor), 7, reference, 0.6)
        trace = []
        for k in range(8):
            if k == 5:
                loop.shift_reference(-0.5 / (2 * math.pi * reference))
            trace.append(loop.advance(k / reference))
        rises.append(trace[6] - trace[5])
    print(f"first-edge rise {rises[0] * 1e3:.1f} mV with the branch, {rises[1] * 1e3:.1f} mV without")
    assert 0.5 * rises[1] < rises[0] < 0.95 * rises[1]
