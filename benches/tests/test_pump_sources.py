# Pump offset sources

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pump_sources  # noqa: E402


def cells_text():
    with open(os.path.join(CASES, "pump_sources_cells.spice")) as handle:
        return handle.read()


@pytest.mark.parametrize("model, text, sigma", [
    ("sg13_lv_nmos", " w=1u l=1u ng=1 m=1", 3.9e-3),
    ("sg13_lv_nmos", " w=1.005u l=1u ng=1 m=16", 3.9e-3 / math.sqrt(16.08)),
    ("sg13_lv_pmos", " w=10u l=1u ng=1 m=12", 2.2e-3 / math.sqrt(120)),
    ("sg13_lv_nmos", " w=420.00n l=130.00n ng=1 ad=1.428e-13 m=1", 3.9e-3 / math.sqrt(0.42 * 0.13)),
    ("sg13_lv_pmos", " w=2u l=0.13u ng=1", 2.2e-3 / math.sqrt(0.26)),
])
def test_threshold_sigma(model, text, sigma):
    assert pump_sources.threshold_sigma(model, text) == pytest.approx(sigma, rel=1e-9)


@pytest.mark.parametrize("model, text", [("sg13_lv_nmos", " l=1u m=1"), ("sg13_lv_nmos", " w=1x l=1u"),
                                         ("sg13_hv_nmos", " w=1u l=1u"), ("sg13_lv_nmos", " w=0u l=1u")])
def test_threshold_sigma_refuses(model, text):
    with pytest.raises(ValueError):
        pump_sources.threshold_sigma(model, text)


def test_perturbed_puts_a_source_on_each_gate():
    definition = pump_sources.subckt(cells_text(), "cp")
    text, devices = pump_sources.perturbed(definition, "cp_perturbed", "cp")
    assert text.splitlines()[0] == ".subckt cp_perturbed vdd vss en up upb dn dnb vctrl ivr nbias pbias trim2 trim1 trim0"
    assert "vM18_g ivr_XM18_g ivr {dv_cp_xm18}" in text
    assert "XM18 sink ivr_XM18_g vss vss sg13_lv_nmos w=1.005u l=1u ng=1 m=16" in text
    assert "vM26_g vpup_XM26_g vpup {dv_cp_xm26}" in text
    assert "XC2 dump vss cap_cmim" in text
    assert [d[:3] for d in devices] == [("dv_cp_xm18", "cp.XM18", "sg13_lv_nmos"),
                                         ("dv_cp_xm26", "cp.XM26", "sg13_lv_pmos")]


def test_perturbed_refuses_a_cell_without_devices():
    with pytest.raises(ValueError, match="no MOS"):
        pump_sources.perturbed(pump_sources.subckt(cells_text(), "loop_filter"), "f", "f")


def test_subckt_refuses_a_missing_or_repeated_cell():
    with pytest.raises(ValueError, match="0 definitions"):
        pump_sources.subckt(cells_text(), "vco_core")
    again = cells_text() + "\n" + pump_sources.subckt(cells_text(), "cp")
    assert pump_sources.subckt(again, "cp") == pump_sources.subckt(cells_text(), "cp")
    with pytest.raises(ValueError, match="2 definitions"):
        pump_sources.subckt(again.replace("m=16\n", "m=15\n", 1), "cp")


def test_cells_copy_each_kit_instance_on_its_own():
    netlist, devices = pump_sources.cells(cells_text())
    assert "x1 qu qun ref vdd rstn vdd vss sg13g2_dfrbp_1_x1" in netlist
    assert "x2 qd qdn fb vdd rstn vdd vss sg13g2_dfrbp_1_x2" in netlist
    assert ".subckt sg13g2_dfrbp_1_x1 Q Q_N CLK D RESET_B VDD VSS" in netlist
    assert ".subckt sg13g2_buf_1_ref X A VDD VSS" in netlist and ".subckt sg13g2_buf_1_fb X A VDD VSS" in netlist
    names = [d[1] for d in devices]
    assert names == ["pfd_x1.XN0", "pfd_x1.XP0", "pfd_x2.XN0", "pfd_x2.XP0", "pfd.XM1", "cp.XM18", "cp.XM26",
                     "buf_ref.XN0", "buf_fb.XN0"]
    assert len({d[0] for d in devices}) == len(devices)


def test_deck_moves_one_parameter_a_run_and_sets_it_back():
    devices = [("dv_cp_xm18", "cp.XM18", "sg13_lv_nmos", 1e-3)]
    text = pump_sources.deck("h.spice", "c.spice", devices, [("nominal", -4e-12, None, 0.0),
                                                               ("dv_cp_xm18", -4e-12, "dv_cp_xm18", 3e-3)], 1.2, 0.57)
    assert ".param dv_cp_xm18 = 0" in text
    assert "alterparam dv_cp_xm18 = 3.000000e-03\nreset" in text
    assert text.count("alterparam dv_cp_xm18 = 0\n") == 1
    assert text.count("\ntran ") == 2
    # Three judged cycles from a quarter period before the fourth edge after the first
    assert "from=1.300000e-08 to=2.500000e-08" in text
    assert 'echo "charge nominal = $&q_cycle"' in text


def test_read_charges():
    output = "charge nominal = 1.5e-16\ncharge plus = 2e-15\nnoise\ncharge minus = -1.7e-15\n"
    assert pump_sources.read_charges(output, ["nominal", "plus", "minus"]) == {
        "nominal": 1.5e-16, "plus": 2e-15, "minus": -1.7e-15}


@pytest.mark.parametrize("output, match", [("charge nominal = 1e-16\n", "no charge"),
                                           ("charge nominal = 1e-16\ncharge plus = 1x\ncharge minus = 0\n", "plus"),
                                           ("charge nominal = nan\ncharge plus = 1\ncharge minus = 0\n", "finite"),
                                           ("charge nominal = 1\ncharge nominal = 1\ncharge plus = 1\ncharge minus = 0\n",
                                            "twice")])
def test_read_charges_refuses(output, match):
    with pytest.raises(ValueError, match=match):
        pump_sources.read_charges(output, ["nominal", "plus", "minus"])


def charges(a, b):
    """Slope 0.2 fC/ps, zero at -4 ps - 1 ps; device a moves the charge by a, b by b (fC)."""
    slope = 0.2e-15 / 1e-12
    nominal = slope * 1e-12
    return {"nominal": nominal, "minus": nominal - slope * 10e-12, "plus": nominal + slope * 10e-12,
            "dv_a": nominal + a * 1e-15, "dv_b": nominal + b * 1e-15}


DEVICES = [("dv_a", "cp.XMA", "sg13_lv_nmos", 1e-3), ("dv_b", "pfd_x1.XN0", "sg13_lv_nmos", 10e-3)]


@pytest.mark.parametrize("a, b, first", [(0.6, -1.2, "pfd_x1.XN0"), (-1.2, 0.6, "cp.XMA")])
def test_contributions_rank_the_largest_first(a, b, first):
    rows, total, zero, slope = pump_sources.contributions(charges(a, b), DEVICES, -4e-12)
    assert slope == pytest.approx(2e-4)
    assert zero == pytest.approx(-5e-12)
    assert rows[0][0] == first
    # 0.6 fC at 0.2 fC/ps is 3 ps over three sigmas, 1 ps a sigma; more charge means an earlier zero
    moved = {row[0]: row[1] for row in rows}
    assert moved["cp.XMA"] == pytest.approx(-a / 0.6)
    assert moved["pfd_x1.XN0"] == pytest.approx(-b / 0.6)
    assert total == pytest.approx(math.sqrt(5.0))


def test_contributions_refuse_a_falling_charge():
    bad = charges(0.1, 0.1)
    bad["plus"], bad["minus"] = bad["minus"], bad["plus"]
    with pytest.raises(ValueError, match="does not rise"):
        pump_sources.contributions(bad, DEVICES, -4e-12)


def test_groups_sum_by_cell_instance():
    rows = [("cp.XM18", 3.0, 1e-3), ("pfd_x1.XN0", 1.0, 1e-3), ("cp.XM19", -4.0, 1e-3), ("pfd_x2.XN0", 6.0, 1e-3)]
    assert pump_sources.groups(rows) == [("pfd_x2", 6.0), ("cp", 5.0), ("pfd_x1", 1.0)]
    assert pump_sources.groups(list(reversed(rows))) == [("pfd_x2", 6.0), ("cp", 5.0), ("pfd_x1", 1.0)]
    with pytest.raises(ValueError, match="no cell"):
        pump_sources.groups([("XM18", 1.0, 1e-3)])


def test_deck_moves_a_set_of_parameters_together():
    devices = [("dv_cp_xm48", "cp.XM48", "sg13_lv_nmos", 1e-3), ("dv_cp_xm54", "cp.XM54", "sg13_lv_pmos", 1e-3)]
    text = pump_sources.deck("h.spice", "c.spice", devices, [("together", 0.0, "dv_cp_xm48,dv_cp_xm54", 0.01)],
                             1.2, 0.57)
    assert "alterparam dv_cp_xm48 = 1.000000e-02\nalterparam dv_cp_xm54 = 1.000000e-02\nreset" in text
    assert "alterparam dv_cp_xm48 = 0\nalterparam dv_cp_xm54 = 0\n" in text


def test_cells_take_a_missing_cell_from_the_library():
    text = cells_text()
    buffer = pump_sources.subckt(text, "sg13g2_buf_1")
    netlist, devices = pump_sources.cells(text.replace(buffer, ""), buffer)
    assert ".subckt sg13g2_buf_1_fb X A VDD VSS" in netlist
    assert [d[1] for d in devices][-2:] == ["buf_ref.XN0", "buf_fb.XN0"]
    with pytest.raises(ValueError, match="0 definitions of sg13g2_buf_1"):
        pump_sources.cells(text.replace(buffer, ""))
