# Logic bench parsing and runs

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases", "logic")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_count():
    assert logic.parse_reset(case("reset_three.txt")) == 3


def test_zero_count():
    assert logic.parse_reset("reset_test edges=64 unknown_bits=0\n") == 0


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(case("reset_garbled.txt"))


def test_missing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(case("reset_missing.txt"))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("")


def test_short_run_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(case("reset_short.txt"))


def test_two_results_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_test edges=64 unknown_bits=0\nreset_test edges=64 unknown_bits=0\n")


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["logic.py", str(tmp_path / "run")]) != 0
    assert "unknown_outputs" not in capsys.readouterr().out


def test_failed_compile_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_reset_test(str(tmp_path), (os.path.join(CASES, "broken.sv"), logic.RESET_BENCH))


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_reset_test(str(tmp_path), (os.path.join(CASES, "absent.sv"), logic.RESET_BENCH))


def test_reset_run_has_no_unknowns(tmp_path):
    assert logic.run_reset_test(str(tmp_path)) == 0


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py"]) == 2
