# Flow bench parsing

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Corner reports

def test_slow_report_known_answers():
    report = flow.parse_corner_report(case("timing_slow.txt"))
    assert report["setup_slack_ns"] == pytest.approx(0.1585)
    assert report["hold_slack_ns"] == pytest.approx(0.3713)
    assert report["setup_tns_ns"] == 0.0
    assert report["hold_tns_ns"] == 0.0
    assert report["cells"] == 2470
    assert report["fill_cells"] == 12593
    assert report["area_um2"] == pytest.approx(37155.0)
    assert report["utilisation_pct"] == pytest.approx(46.0)


def test_fast_report_known_answers():
    report = flow.parse_corner_report(case("timing_fast.txt"))
    assert report["setup_slack_ns"] == pytest.approx(1.6110)
    assert report["hold_slack_ns"] == pytest.approx(0.1199)


def test_setup_and_hold_not_swapped():
    report = flow.parse_corner_report(case("timing_slow.txt"))
    assert report["setup_slack_ns"] != report["hold_slack_ns"]
    found = flow.sections(case("timing_slow.txt"))
    assert flow.parse_worst(found["setup"], "max") == pytest.approx(0.1585)
    assert flow.parse_worst(found["hold"], "min") == pytest.approx(0.3713)
    with pytest.raises(flow.FlowError):
        flow.parse_worst(found["hold"], "max")


def test_negative_slack_stays_negative():
    report = flow.parse_corner_report(case("timing_negative.txt"))
    assert report["setup_slack_ns"] == pytest.approx(-0.2414)
    assert report["hold_slack_ns"] == pytest.approx(-0.0312)
    assert report["setup_tns_ns"] == pytest.approx(-1.3310)
    assert report["hold_tns_ns"] == pytest.approx(-0.0520)


def test_missing_hold_section_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.parse_corner_report(case("timing_no_hold.txt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_corner_report(case("timing_garbled.txt"))


def test_infinite_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(case("timing_infinite.txt"))


def test_cut_report_fails():
    with pytest.raises(flow.FlowError, match="cut off"):
        flow.parse_corner_report(case("timing_cut.txt"))


def test_unconstrained_endpoints_fail():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.parse_corner_report(case("timing_unconstrained.txt"))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report("")


def test_two_worst_lines_fail():
    with pytest.raises(flow.FlowError):
        flow.parse_worst(["worst slack max 0.1", "worst slack max 0.2"], "max")


def test_wrong_kind_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_worst(["worst slack min 0.1"], "max")


def test_missing_cell_count_fails():
    with pytest.raises(flow.FlowError, match="cells"):
        flow.parse_design(["Design area 37155 um^2 46% utilization."])


def test_garbled_area_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_design(["Design area lots um^2 46% utilization.", "cells 10", "fill_cells 2"])


# Worst of the corners

def test_worst_setup_either_order():
    assert flow.worst({"slow": 0.1585, "fast": 1.611}) == (0.1585, "slow")
    assert flow.worst({"slow": 1.611, "fast": 0.1585}) == (0.1585, "fast")


def test_worst_hold_either_order():
    assert flow.worst({"fast": 0.1199, "slow": 0.3713}) == (0.1199, "fast")
    assert flow.worst({"fast": 0.3713, "slow": 0.1199}) == (0.1199, "slow")


def test_worst_keeps_a_negative_slack():
    assert flow.worst({"slow": -0.25, "fast": 0.3}) == (-0.25, "slow")
    assert flow.worst({"slow": 0.3, "fast": -0.25}) == (-0.25, "fast")


def test_worst_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({"slow": 0.2})


# Routing

def test_route_log_known_answer():
    assert flow.parse_route_log(case("route.log")) == 0


def test_route_log_takes_the_last_count():
    assert flow.parse_route_log(case("route_left.log")) == 11


def test_route_log_cut_off_fails():
    with pytest.raises(flow.FlowError, match="complete"):
        flow.parse_route_log(case("route_cut.log"))


def test_route_log_garbled_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_route_log(case("route_garbled.log"))


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_known_answers():
    assert flow.parse_antenna_report(case("route.log")) == 0
    assert flow.parse_antenna_report(case("route_antenna.log")) == 2


def test_antenna_missing_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.parse_antenna_report(case("route_no_antenna.log"))


def test_antenna_garbled_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_antenna_report("[INFO ANT-0002] Found some net violations.\n")


# The bench

def test_missing_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["flow.py", "--reuse"]) != 0
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_missing_final_database_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda name: "/usr/bin/" + name)
    (tmp_path / "Makefile").write_text("")
    monkeypatch.chdir(tmp_path)
    assert flow.main(["flow.py", "--reuse"]) != 0
    output = capsys.readouterr().out
    assert "6_final.odb" in output
    assert "route_violations" not in output


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(str(tmp_path / "5_2_route.log"))


# Final routing check

def test_final_check_known_answers():
    # Three cells of a routed database moved by 0.13 um
    assert flow.parse_drc_report(case("final_drc_three.rpt")) == 3
    assert flow.parse_drc_report(case("final_drc_clean.rpt")) == 0


def test_final_check_garbled_box_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_drc_report(case("final_drc_garbled.rpt"))


def test_final_check_violation_without_box_fails():
    with pytest.raises(flow.FlowError, match="boxes"):
        flow.parse_drc_report(case("final_drc_no_box.rpt"))


def test_final_check_stray_line_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_drc_report("Segmentation fault\n")


def test_route_violations_take_the_larger_count():
    assert flow.route_violations(11, 3, 0) == 11
    assert flow.route_violations(3, 11, 0) == 11
    assert flow.route_violations(0, 0, 2) == 2
    assert flow.route_violations(4, 1, 2) == 6
    assert flow.route_violations(0, 0, 0) == 0
