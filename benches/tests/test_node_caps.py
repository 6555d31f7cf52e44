# Extracted node capacitance

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import node_caps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "node_caps.py")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Values

def test_values_with_and_without_suffix():
    assert node_caps.value("2.5e-15") == pytest.approx(2.5e-15)
    assert node_caps.value("4f") == pytest.approx(4e-15)
    assert node_caps.value("3P") == pytest.approx(3e-12)


def test_garbled_value_fails():
    with pytest.raises(RuntimeError, match="garbled"):
        node_caps.value("1e-1x")


# Sums

def test_node_totals_and_ground():
    pairs = node_caps.parse(read_case("node_caps.spice"))
    # a: 1 + 0.5 to b, 2.5 to vss; b: 1.5 to a, 4 to vss
    assert node_caps.node(pairs, "a") == pytest.approx((4.0, 2.5))
    assert node_caps.node(pairs, "b") == pytest.approx((5.5, 4.0))


def test_mismatch_keeps_its_sign_both_ways():
    pairs = node_caps.parse(read_case("node_caps.spice"))
    assert node_caps.mismatch(pairs, "a", "b") == pytest.approx((-1.5, -200 * 1.5 / 9.5))
    assert node_caps.mismatch(pairs, "b", "a") == pytest.approx((1.5, 200 * 1.5 / 9.5))


def test_missing_node_fails():
    pairs = node_caps.parse(read_case("node_caps.spice"))
    with pytest.raises(RuntimeError, match="no capacitance"):
        node_caps.node(pairs, "outp")


# Broken netlists

def test_garbled_capacitor_fails():
    with pytest.raises(RuntimeError, match="garbled"):
        node_caps.parse(read_case("node_caps_garbled.spice"))


def test_short_capacitor_line_fails():
    with pytest.raises(RuntimeError, match="garbled capacitor"):
        node_caps.parse(read_case("node_caps_short.spice"))


def test_netlist_without_capacitors_fails():
    with pytest.raises(RuntimeError, match="no wiring capacitors"):
        node_caps.parse(read_case("node_caps_none.spice"))


def test_command_fails_on_missing_file():
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "absent.spice"), "a"],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stdout


def test_command_prints_the_table():
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "node_caps.spice"), "a", "b"],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "a               4.00       2.50" in run.stdout
    assert "b               5.50       4.00" in run.stdout
