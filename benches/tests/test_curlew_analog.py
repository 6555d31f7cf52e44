# Hand-written cells of curlew_analog

import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
ANALOG = os.path.join(ROOT, "spice", "curlew_analog.spice")
STAGE = os.path.join(ROOT, "build", "xschem", "tspc_div2.spice")
KEEPER = {"xm17", "xm18"}


def devices(text, cell):
    """{name: line} of the elements of one subcircuit, continuation lines joined, case folded."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith("**.subckt"):
            line = line[2:]
        elif line.startswith("**.ends"):
            line = line[2:]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    found, inside = None, False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            if inside:
                found = {}
        elif words[0] == ".ends":
            inside = False
        elif inside:
            found[words[0]] = line
    if not found:
        raise ValueError(f"no devices of {cell}")
    return found


def copy_differences(kept_text, stage_text):
    """Devices of tspc_div2_kept, keeper aside, that differ from tspc_div2's netlist."""
    kept = devices(kept_text, "tspc_div2_kept")
    stage = devices(stage_text, "tspc_div2")
    missing = KEEPER - set(kept)
    if missing:
        raise ValueError(f"keeper devices missing: {sorted(missing)}")
    names = (set(kept) - KEEPER) | set(stage)
    return sorted(n for n in names if kept.get(n) != stage.get(n))


def read(path):
    with open(path) as handle:
        return handle.read()


STAGE_CASE = """**.subckt tspc_div2 vdd vss clk rst q
XM1 rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 qb clk n4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
**.ends
"""
KEPT_CASE = """.subckt tspc_div2_kept vdd vss clk rst q
XM1 rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 qb clk n4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM17 qb q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM18 qb q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
.ends tspc_div2_kept
"""


def test_the_kept_stage_matches_the_schematic():
    print("comparing tspc_div2_kept with the tspc_div2 netlist")
    assert copy_differences(read(ANALOG), read(STAGE)) == []


def test_a_matching_copy_passes():
    assert copy_differences(KEPT_CASE, STAGE_CASE) == []


def test_a_changed_size_is_found():
    assert copy_differences(KEPT_CASE.replace("w=1.5u", "w=3u"), STAGE_CASE) == ["xm2"]


def test_swapped_nodes_are_found():
    assert copy_differences(KEPT_CASE.replace("qb clk n4", "n4 clk qb"), STAGE_CASE) == ["xm2"]


def test_a_device_missing_from_either_is_found():
    assert copy_differences(KEPT_CASE.replace("XM1 ", "* XM1 "), STAGE_CASE) == ["xm1"]
    assert copy_differences(KEPT_CASE, STAGE_CASE.replace("XM1 ", "* XM1 ")) == ["xm1"]


def test_a_missing_keeper_fails():
    with pytest.raises(ValueError):
        copy_differences(KEPT_CASE.replace("XM18 ", "* XM18 "), STAGE_CASE)


def test_a_missing_cell_fails():
    with pytest.raises(ValueError):
        copy_differences(KEPT_CASE, "")
    with pytest.raises(ValueError):
        copy_differences("", STAGE_CASE)


def test_a_missing_netlist_fails():
    with pytest.raises(OSError):
        read(os.path.join(ROOT, "build", "xschem", "no_such_cell.spice"))
