# ILFD range bench helpers

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import ilfd_range  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.14
STEP = 1e-12


def square(hertz, stop=10e-9, vdd=VDD):
    """CMOS-like output of hertz, sampled every picosecond."""
    time = np.arange(0, stop, STEP)
    return time, 0.5 * vdd * (1 + np.tanh(4 * np.sin(2 * math.pi * hertz * time)))


def sharp_edge(edge):
    """Lock verdict of a divider locked up to edge % from the centre."""
    return lambda offset: offset <= edge


# Free-running frequency


def test_free_frequency_reads_a_clean_clock():
    print("3.9 GHz clock read to 1e-4")
    time, volts = square(3.9e9)
    assert ilfd_range.free_frequency(time, volts, VDD) == pytest.approx(3.9e9, rel=1e-4)


def test_free_frequency_tells_half_the_rate():
    print("1.95 GHz clock read as 1.95 GHz, not 3.9 GHz")
    time, volts = square(1.95e9)
    hertz = ilfd_range.free_frequency(time, volts, VDD, cycles=6)
    assert hertz == pytest.approx(1.95e9, rel=1e-4)


def test_free_frequency_reads_only_the_last_window():
    print("a clock that changes rate at 5 ns is read at its late rate")
    time = np.arange(0, 10e-9, STEP)
    angle = np.where(time < 5e-9, 2 * math.pi * 3.0e9 * time,
                     2 * math.pi * 3.0e9 * 5e-9 + 2 * math.pi * 4.0e9 * (time - 5e-9))
    volts = 0.5 * VDD * (1 + np.tanh(4 * np.sin(angle)))
    assert ilfd_range.free_frequency(time, volts, VDD) == pytest.approx(4.0e9, rel=1e-3)


def test_free_frequency_refuses_a_dead_divider():
    print("flat output fails")
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError, match="does not run free"):
        ilfd_range.free_frequency(time, np.full_like(time, 0.5), VDD)


def test_free_frequency_refuses_a_small_swing():
    print("a 0.1 V swing about mid-supply crosses no hysteresis and fails")
    time = np.arange(0, 10e-9, STEP)
    volts = 0.5 * VDD + 0.1 * np.sin(2 * math.pi * 3.9e9 * time)
    with pytest.raises(ValueError, match="does not run free"):
        ilfd_range.free_frequency(time, volts, VDD)


def test_free_frequency_refuses_uneven_periods():
    print("a clock whose period jumps by 20% fails")
    time = np.arange(0, 10e-9, STEP)
    angle = 2 * math.pi * 3.9e9 * time + 0.4 * np.sin(2 * math.pi * 0.5e9 * time)
    volts = 0.5 * VDD * (1 + np.tanh(4 * np.sin(angle)))
    with pytest.raises(ValueError, match="spread"):
        ilfd_range.free_frequency(time, volts, VDD)


def test_free_frequency_refuses_garbled_waves():
    print("non-finite sample, unequal lengths and no supply fail")
    time, volts = square(3.9e9)
    broken = volts.copy()
    broken[len(broken) - 100] = np.nan
    with pytest.raises(ValueError):
        ilfd_range.free_frequency(time, broken, VDD)
    with pytest.raises(ValueError):
        ilfd_range.free_frequency(time, volts[:-1], VDD)
    with pytest.raises(ValueError):
        ilfd_range.free_frequency(time, volts, float("nan"))


# Edge guesses


def test_offset_guess_without_codes_takes_the_default():
    print("no code found yet: the default")
    assert ilfd_range.offset_guess({}, 0, 5.0) == 5.0


def test_offset_guess_from_one_code_repeats_it():
    print("one code found: its offset")
    assert ilfd_range.offset_guess({0: 6.4}, 1, 5.0) == 6.4


def test_offset_guess_extends_the_line():
    print("codes 0 and 1 at 6.4 and 6.1%: code 3 at 5.5%, code 2 between two found codes")
    assert ilfd_range.offset_guess({0: 6.4, 1: 6.1}, 3, 5.0) == pytest.approx(5.5)
    assert ilfd_range.offset_guess({1: 6.1, 0: 6.4}, 3, 5.0) == pytest.approx(5.5)
    assert ilfd_range.offset_guess({0: 6.4, 1: 6.1, 3: 5.0}, 2, 5.0) == pytest.approx(5.55)


def test_offset_guess_refuses_a_garbled_offset():
    print("a non-finite or negative offset fails")
    with pytest.raises(ValueError):
        ilfd_range.offset_guess({0: float("nan")}, 1, 5.0)
    with pytest.raises(ValueError):
        ilfd_range.offset_guess({0: -1.0}, 1, 5.0)


# Edge search


def test_edge_search_from_inside_walks_out():
    print("edge at 6.3% from a guess of 5% by 1%: locked 6.25, free 6.375, six trials")
    inside, outside, trials = ilfd_range.edge_search(sharp_edge(6.3), 5.0, 1.0)
    assert (inside, outside, trials) == (6.25, 6.375, 6)


def test_edge_search_from_outside_walks_in():
    print("edge at 6.3% from a guess of 8% by 1%")
    inside, outside, trials = ilfd_range.edge_search(sharp_edge(6.3), 8.0, 1.0)
    assert inside <= 6.3 < outside
    assert outside - inside <= ilfd_range.RESOLUTION_PCT
    assert trials == 6


def test_edge_search_with_a_close_guess_costs_three_trials():
    print("edge at 6.3% from a guess of 6.2% by 0.25%")
    inside, outside, trials = ilfd_range.edge_search(sharp_edge(6.3), 6.2, 0.25)
    assert inside <= 6.3 < outside and outside - inside <= 0.125
    assert trials == 3


def test_edge_search_finds_a_wide_edge():
    print("edge at 14.2% from 5% by 1%: the step doubles")
    inside, outside, _ = ilfd_range.edge_search(sharp_edge(14.2), 5.0, 1.0)
    assert 14.2 - 0.125 <= inside <= 14.2 < outside <= 14.2 + 0.125


def test_edge_search_finds_a_narrow_edge():
    print("edge at 0.3% from 5% by 1%: walks in to it")
    inside, outside, _ = ilfd_range.edge_search(sharp_edge(0.3), 5.0, 1.0)
    assert inside <= 0.3 < outside and outside - inside <= 0.125


def test_edge_search_refuses_a_swapped_verdict():
    print("a verdict locked outside and free inside fails at the centre")
    with pytest.raises(ValueError, match="no lock at the centre"):
        ilfd_range.edge_search(lambda offset: offset >= 6.3, 5.0, 1.0)


def test_edge_search_refuses_no_lock_at_all():
    print("a divider that never locks fails")
    with pytest.raises(ValueError, match="no lock at the centre"):
        ilfd_range.edge_search(lambda offset: False, 5.0, 1.0)


def test_edge_search_refuses_a_lock_everywhere():
    print("a divider locked up to the top of the search fails")
    with pytest.raises(ValueError, match="top of the search"):
        ilfd_range.edge_search(lambda offset: True, 5.0, 1.0)


def test_edge_search_refuses_a_bad_start():
    print("no step, or a guess past the top, fails")
    with pytest.raises(ValueError):
        ilfd_range.edge_search(sharp_edge(6.3), 5.0, 0.0)
    with pytest.raises(ValueError):
        ilfd_range.edge_search(sharp_edge(6.3), 40.0, 1.0)


# Edge frequencies and the narrowest code


def test_edge_frequency_sides():
    print("6% below and above 8 GHz")
    assert ilfd_range.edge_frequency("low", 8e9, 6.0) == pytest.approx(7.52e9)
    assert ilfd_range.edge_frequency("high", 8e9, 6.0) == pytest.approx(8.48e9)
    with pytest.raises(ValueError):
        ilfd_range.edge_frequency("middle", 8e9, 6.0)
    with pytest.raises(ValueError):
        ilfd_range.edge_frequency("low", float("nan"), 6.0)


def slow_edges():
    return {0: (7.544e9, 8.552e9), 1: (7.305e9, 8.229e9), 2: (6.978e9, 7.935e9), 3: (6.777e9, 7.671e9)}


def test_narrowest_picks_the_smallest_range():
    print("code 1 at 11.9% is the narrowest")
    code, pct = ilfd_range.narrowest(slow_edges())
    assert code == 1
    assert pct == pytest.approx(100 * (8.229 - 7.305) / ((8.229 + 7.305) / 2), rel=1e-9)
    assert pct == pytest.approx(11.90, abs=0.01)


def test_narrowest_in_both_orders():
    print("the narrowest is found whether it comes first or last")
    edges = slow_edges()
    edges[3] = (7.0e9, 7.7e9)
    assert ilfd_range.narrowest(edges)[0] == 3
    edges = slow_edges()
    edges[0] = (7.6e9, 8.3e9)
    assert ilfd_range.narrowest(edges)[0] == 0
    assert ilfd_range.narrowest(dict(reversed(list(edges.items()))))[0] == 0


def test_narrowest_refuses_a_missing_code():
    print("three codes of four fail")
    edges = slow_edges()
    del edges[2]
    with pytest.raises(ValueError, match="code 2"):
        ilfd_range.narrowest(edges)


def test_narrowest_refuses_garbled_edges():
    print("swapped, non-finite or single edges fail")
    for bad in ((8.229e9, 7.305e9), (7.305e9, float("nan")), (7.305e9,)):
        edges = slow_edges()
        edges[1] = bad
        with pytest.raises(ValueError):
            ilfd_range.narrowest(edges)


# Cell library


def test_subcircuit_opens_an_xschem_netlist():
    print("xschem's commented head and end become a subcircuit")
    with open(os.path.join(CASES, "ilfd_range_cell.spice")) as handle:
        text = ilfd_range.subcircuit(handle.read(), "pair")
    lines = text.splitlines()
    assert lines[0] == ".subckt pair vdd vss in out"
    assert lines[-1] == ".ends pair"
    assert sum(line.startswith("XM") for line in lines) == 2
    assert ".end" not in lines


def test_subcircuit_refuses_a_garbled_netlist():
    print("a netlist without its end, or of another cell, fails")
    with open(os.path.join(CASES, "ilfd_range_cell_garbled.spice")) as handle:
        garbled = handle.read()
    with pytest.raises(ValueError):
        ilfd_range.subcircuit(garbled, "pair")
    with open(os.path.join(CASES, "ilfd_range_cell.spice")) as handle:
        clean = handle.read()
    with pytest.raises(ValueError):
        ilfd_range.subcircuit(clean, "other")


def test_cell_library_joins_blocks_and_core(tmp_path):
    print("a block's schematic and the core's netlist join into one library")
    with open(os.path.join(CASES, "ilfd_range_cell.spice")) as handle:
        (tmp_path / "pair.spice").write_text(handle.read())
    core = tmp_path / "core.spice"
    core.write_text(".subckt ilfd_core a b\n.ends ilfd_core\n")
    lines = ilfd_range.cell_library(str(core), blocks=("pair",), folder=str(tmp_path)).splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt pair vdd vss in out",
                                                                      ".subckt ilfd_core a b"]


def test_cell_library_refuses_a_core_netlist_without_the_core(tmp_path):
    print("a core netlist without ilfd_core, or a missing block, fails")
    with open(os.path.join(CASES, "ilfd_range_cell.spice")) as handle:
        (tmp_path / "pair.spice").write_text(handle.read())
    core = tmp_path / "core.spice"
    core.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError, match="no ilfd_core"):
        ilfd_range.cell_library(str(core), blocks=("pair",), folder=str(tmp_path))
    with pytest.raises(ValueError, match="no schematic netlist"):
        ilfd_range.cell_library(str(core), blocks=("absent",), folder=str(tmp_path))


def test_bench_exits_non_zero_outside_signoff():
    print("the bench without its signoff settings exits non-zero")
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ilfd_range.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "range_min_pct" not in result.stdout
