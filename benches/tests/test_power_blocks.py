# Power by block

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import power_blocks  # noqa: E402
from model import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
LEVELS = os.path.join(CASES, "power_levels.spice")
WAVES = os.path.join(CASES, "power_waves.txt")
GARBLED = os.path.join(CASES, "power_waves_garbled.txt")
PERIOD = power_blocks.PERIOD

TWO_BLOCKS = [("curlew_clock", "vco_core", r"xvco"), ("curlew_analog", "cp", r"xcp")]


def read_levels():
    with open(LEVELS) as handle:
        return handle.read()


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


# Supply split

def test_split_moves_each_block_onto_its_own_net():
    text = power_blocks.split_supplies(read_levels(), "curlew_clock")
    assert instance(text, "xvco")[1] == "vdd_vco_core"
    assert instance(text, "xout")[1] == "vdd_cml_buf"
    assert instance(text, "xilfd")[1] == "vdd_ilfd_core"
    assert instance(text, "xilfd_buf")[1] == "vdd_ilfd_buf"
    assert instance(text, "xdiv16")[1] == "vdd_div16"
    assert instance(text, "v_vco_core") == ["v_vco_core", "vdd", "vdd_vco_core", "0"]
    assert "xcoil_vco vco_p vco_n vco_ct coil_vco" in text
    # The other level is left as it was
    assert "xbias vdd vss en nbias bias_cgm" in text


def test_split_of_the_top_keeps_the_clock_path_and_moves_every_kit_cell():
    text = power_blocks.split_supplies(read_levels(), "curlew_analog")
    assert instance(text, "xclock")[1] == "vdd"
    # The release flop takes vdd on its data input and its supply pin
    assert instance(text, "xrun") == ["xrun", "div_run", "div_run_n", "ref_buf", "vdd_reference_path",
                                      "div_run_b", "vdd_reference_path", "vss", "sg13g2_dfrbp_1"]
    assert instance(text, "xfb")[3] == "vdd_feedback_buffers"
    assert instance(text, "xfb_clk")[3] == "vdd_halving_stages"
    assert instance(text, "xclk_ctrl")[1] == "vdd_halving_stages"
    assert instance(text, "xref_load1")[3] == "vdd_reference_path"
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("v_")]
    assert len(sources) == 9


def test_split_of_the_design_covers_every_instance():
    for level in power_blocks.LEVELS:
        with open(os.path.join(ROOT, "spice", f"{level}.spice")) as handle:
            text = power_blocks.split_supplies(handle.read(), level)
        body = text.split(f".subckt {level}")[1].split(".ends")[0]
        left = [line.split()[0] for line in body.splitlines()
                if line.startswith("x") and "vdd" in line.split()[1:-1] and line.split()[0] != "xclock"]
        assert left == []


def test_split_refuses_an_instance_of_no_block():
    text = read_levels().replace("xmon vdd", "xspare vdd vss a b spare\nxmon vdd")
    with pytest.raises(ValueError, match="xspare"):
        power_blocks.split_supplies(text, "curlew_analog")


def test_split_refuses_a_block_without_an_instance():
    text = read_levels().replace("xdiv16 vdd vss div_clk rst fb div16\n", "")
    with pytest.raises(ValueError, match="div16"):
        power_blocks.split_supplies(text, "curlew_clock")


def test_split_refuses_a_device_on_vdd_outside_the_blocks():
    text = read_levels().replace("xmon vdd", "rleak vdd vss 1meg\nxmon vdd")
    with pytest.raises(ValueError, match="rleak"):
        power_blocks.split_supplies(text, "curlew_analog")


def test_split_refuses_a_missing_level():
    text = read_levels().replace(".subckt curlew_clock", ".subckt other_clock")
    with pytest.raises(ValueError, match="0 definitions"):
        power_blocks.split_supplies(text, "curlew_clock")


def test_wave_names_follow_the_level():
    assert power_blocks.wave_name("curlew_clock", "ilfd_core") == "i(v.xana.xclock.v_ilfd_core)"
    assert power_blocks.wave_name("curlew_analog", "pfd") == "i(v.xana.v_pfd)"
    assert len(set(power_blocks.block_waves())) == len(power_blocks.BLOCKS) == 14


# Block powers

def test_known_averages():
    names = power_blocks.block_waves(TWO_BLOCKS) + ["i(vdd)"]
    data = measure.read_wrdata(WAVES, names)
    powers = power_blocks.block_powers(data, 1.2, 0.0, 4e-9, TWO_BLOCKS)
    assert powers["vco_core"] == pytest.approx(4.2e-3, rel=1e-9)
    assert powers["cp"] == pytest.approx(0.12e-3, rel=1e-9)
    # Half the window holds one ramp of cp's two
    assert power_blocks.block_powers(data, 1.2, 0.0, 2e-9, TWO_BLOCKS)["cp"] == pytest.approx(0.12e-3, rel=1e-9)
    supply = measure.average_power(data["time"], -data["i(vdd)"], 1.2, 0.0, 4e-9)
    assert power_blocks.check_sum(powers, supply) == pytest.approx(4.32e-3, rel=1e-9)


def test_missing_block_fails():
    names = power_blocks.block_waves(TWO_BLOCKS)
    data = measure.read_wrdata(WAVES, names)
    del data[names[1]]
    with pytest.raises(ValueError, match="cp"):
        power_blocks.block_powers(data, 1.2, 0.0, 4e-9, TWO_BLOCKS)
    # A block the file lacks fails at the read
    with pytest.raises(ValueError, match="no vector"):
        measure.read_wrdata(WAVES, power_blocks.block_waves())


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(GARBLED, power_blocks.block_waves(TWO_BLOCKS))


def test_reversed_current_fails():
    data = measure.read_wrdata(WAVES, power_blocks.block_waves(TWO_BLOCKS))
    data["i(v.xana.v_cp)"] = -data["i(v.xana.v_cp)"]
    with pytest.raises(ValueError, match="negative"):
        power_blocks.block_powers(data, 1.2, 0.0, 4e-9, TWO_BLOCKS)


# Sums

def test_sum_against_the_supply_and_the_loop_total():
    powers = {"vco_core": 4.2e-3, "cp": 0.12e-3}
    assert power_blocks.check_sum(powers, 4.32e-3, 4.35e-3) == pytest.approx(4.32e-3)
    # A block counted twice or left out misses the supply
    with pytest.raises(ValueError, match="supply"):
        power_blocks.check_sum(powers, 4.32e-3 + 0.12e-3)
    with pytest.raises(ValueError, match="supply"):
        power_blocks.check_sum({"vco_core": 4.2e-3}, 4.32e-3)
    # Half or twice the loop bench's total fails
    with pytest.raises(ValueError, match="loop bench"):
        power_blocks.check_sum(powers, 4.32e-3, 2 * 4.32e-3)
    with pytest.raises(ValueError, match="loop bench"):
        power_blocks.check_sum(powers, 4.32e-3, 4.32e-3 / 2)
    with pytest.raises(ValueError, match="not a power"):
        power_blocks.check_sum(powers, 0.0)


# Averaging window

def test_window_of_whole_cycles_after_settling():
    edges = 21.1e-9 + PERIOD * np.arange(14)
    start, stop = power_blocks.cycle_windows(edges, 21.1e-9, settle=4, cycles=8)
    assert start == pytest.approx(21.1e-9 + 4 * PERIOD)
    assert stop == pytest.approx(21.1e-9 + 12 * PERIOD)
    # Edges before the first comparison don't count
    earlier = np.concatenate([[13.1e-9, 17.1e-9], edges])
    assert power_blocks.cycle_windows(earlier, 21.1e-9, settle=4, cycles=8) == (start, stop)


def test_window_fails_on_a_short_run_or_a_missing_edge():
    edges = 21.1e-9 + PERIOD * np.arange(12)
    with pytest.raises(ValueError, match="need 13"):
        power_blocks.cycle_windows(edges, 21.1e-9, settle=4, cycles=8)
    gap = np.delete(21.1e-9 + PERIOD * np.arange(15), 7)
    with pytest.raises(ValueError, match="period"):
        power_blocks.cycle_windows(gap, 21.1e-9, settle=4, cycles=8)
