# Parallel finger merge

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))

import merge_parallel  # noqa: E402

CASES = os.path.join(HERE, "..", "..", "tests", "cases")
SCRIPT = os.path.join(HERE, "..", "merge_parallel.py")


def fields(line):
    parts = line.split()
    return parts[:6], dict(p.split("=", 1) for p in parts[6:])


def test_two_fingers_become_one_device_of_m_2():
    print("two equal fingers merge, junctions averaged")
    lines = ["X1 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2u l=0.13u pre_layout=0",
             "X2 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.8p ps=5u w=2u l=0.13u pre_layout=0"]
    out, fingers, devices = merge_parallel.merge(lines)
    assert (fingers, devices) == (2, 1)
    nets, parameters = fields(out[0])
    assert nets == ["X1", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["m"] == "2"
    assert float(parameters["ad"]) == pytest.approx(0.3e-12)
    assert float(parameters["as"]) == pytest.approx(0.7e-12)
    assert float(parameters["pd"]) == pytest.approx(1.5e-6)
    assert float(parameters["ps"]) == pytest.approx(4e-6)
    assert parameters["w"] == "2u" and parameters["l"] == "0.13u" and parameters["pre_layout"] == "0"


def test_a_finger_with_drain_and_source_swapped_joins_with_its_junctions_swapped():
    print("swapped drain and source: the junctions follow the terminals")
    lines = ["X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u",
             "X2 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u"]
    out, fingers, devices = merge_parallel.merge(lines)
    assert devices == 1
    nets, parameters = fields(out[0])
    assert nets[1:4] == ["a", "g", "b"]
    assert float(parameters["ad"]) == pytest.approx(1e-12)
    assert float(parameters["as"]) == pytest.approx(3e-12)
    assert float(parameters["pd"]) == pytest.approx(4e-6)


def test_a_finger_named_source_first_is_turned_round():
    print("drain and source put in name order, junctions swapped")
    out, _, _ = merge_parallel.merge(["X1 z g a vss sg13_lv_nmos ad=1p as=2p w=1u l=0.13u"])
    nets, parameters = fields(out[0])
    assert nets[1:4] == ["a", "g", "z"]
    assert float(parameters["ad"]) == pytest.approx(2e-12)
    assert float(parameters["as"]) == pytest.approx(1e-12)


def test_other_widths_gates_bulks_and_models_stay_apart():
    print("devices that differ in w, l, gate, bulk or model are not merged")
    base = "X{} a {} b {} {} w={} l={}"
    lines = [base.format(1, "g", "vss", "sg13_lv_nmos", "2u", "0.13u"),
             base.format(2, "g", "vss", "sg13_lv_nmos", "4u", "0.13u"),
             base.format(3, "g", "vss", "sg13_lv_nmos", "2u", "0.5u"),
             base.format(4, "h", "vss", "sg13_lv_nmos", "2u", "0.13u"),
             base.format(5, "g", "vdd", "sg13_lv_nmos", "2u", "0.13u"),
             base.format(6, "g", "vss", "sg13_lv_pmos", "2u", "0.13u")]
    out, fingers, devices = merge_parallel.merge(lines)
    assert (fingers, devices) == (6, 6)
    assert all(fields(line)[1]["m"] == "1" for line in out)


def test_m_on_a_finger_counts_and_weights_its_junctions():
    print("a finger with m=3 counts three times")
    lines = ["X1 a g b vss sg13_lv_nmos ad=1p as=1p w=2u l=0.13u m=3",
             "X2 a g b vss sg13_lv_nmos ad=5p as=5p w=2u l=0.13u"]
    out, _, _ = merge_parallel.merge(lines)
    parameters = fields(out[0])[1]
    assert parameters["m"] == "4"
    assert float(parameters["ad"]) == pytest.approx(2e-12)


def test_other_lines_pass_through_in_place():
    print("capacitors, resistors and MIMs pass through")
    lines = [".subckt cell a b g vss",
             "X1 a g b vss sg13_lv_nmos w=2u l=0.13u",
             "X7 a b cap_cmim w=9u l=9u",
             "X2 a g b vss sg13_lv_nmos w=2u l=0.13u",
             "Cw0 a b 1.5e-15",
             ".ends cell"]
    out, fingers, devices = merge_parallel.merge(lines)
    assert (fingers, devices) == (2, 1)
    assert out[0] == ".subckt cell a b g vss"
    assert out[1].startswith("X1 a g b vss sg13_lv_nmos")
    assert out[2:] == ["X7 a b cap_cmim w=9u l=9u", "Cw0 a b 1.5e-15", ".ends cell"]


def test_junctions_on_some_fingers_only_fail():
    print("a junction area missing on one finger fails")
    with pytest.raises(ValueError):
        merge_parallel.merge(["X1 a g b vss sg13_lv_nmos ad=1p w=2u l=0.13u",
                              "X2 a g b vss sg13_lv_nmos w=2u l=0.13u"])


@pytest.mark.parametrize("line", ["X1 a g b vss sg13_lv_nmos ad=1q w=2u l=0.13u",
                                  "X1 a g b vss sg13_lv_nmos ad=1p w=2u l=0.13u extra",
                                  "X1 a g b vss sg13_lv_nmos l=0.13u"])
def test_garbled_mos_lines_fail(line):
    print(f"garbled line fails: {line}")
    with pytest.raises(ValueError):
        merge_parallel.merge([line, line])


def test_a_netlist_without_mos_or_with_continuations_fails():
    print("no MOS, or continuation lines, fail")
    with pytest.raises(ValueError):
        merge_parallel.merge([".subckt cell a b", "Cw0 a b 1f", ".ends cell"])
    with pytest.raises(ValueError):
        merge_parallel.merge(["X1 a g b vss sg13_lv_nmos", "+ w=2u l=0.13u"])


def test_the_script_merges_a_case_file_and_fails_on_a_missing_one(tmp_path):
    print("script: merges the case netlist; a missing file exits non-zero")
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "merge_parallel_cell.spice"), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [line for line in target.read_text().splitlines() if "sg13_lv" in line]
    assert len(lines) == 2
    counts = sorted(fields(line)[1]["m"] for line in lines)
    assert counts == ["1", "3"]
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(target)],
                             capture_output=True, text=True)
    assert missing.returncode != 0


def test_a_shorted_device_takes_its_drain_junction_on_both_sides():
    print("drain and source on one net: Magic's lumped source junction is replaced by the drain's")
    lines = ["X1 ct g ct vss sg13_lv_nmos ad=0.38p pd=2.38u as=73.4595p ps=0.77658m w=2u l=0.13u",
             "X2 ct g ct vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u"]
    out, _, devices = merge_parallel.merge(lines)
    assert devices == 1
    parameters = fields(out[0])[1]
    assert float(parameters["ad"]) == pytest.approx(0.53e-12)
    assert float(parameters["as"]) == pytest.approx(0.53e-12)
    assert float(parameters["pd"]) == pytest.approx(3.53e-6)
    assert float(parameters["ps"]) == pytest.approx(3.53e-6)


def test_a_device_between_two_nets_keeps_its_source_junction():
    print("drain and source on two nets: the source junction stays")
    out, _, _ = merge_parallel.merge(["X1 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=9p ps=20u w=2u l=0.13u"])
    parameters = fields(out[0])[1]
    assert float(parameters["as"]) == pytest.approx(9e-12)
    assert float(parameters["ps"]) == pytest.approx(20e-6)
