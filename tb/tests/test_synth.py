# Synthesis script checks

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "rtl", "synth.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "logic")


def synthesise(tmp_path, source):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is missing")
    environment = dict(os.environ, SYNTH_SOURCE=source, SYNTH_FOLDER=str(tmp_path))
    return subprocess.run(["yosys", "-q", "-c", SCRIPT], capture_output=True, text=True,
                          env=environment)


def test_latch_fails(tmp_path):
    run = synthesise(tmp_path, os.path.join(CASES, "latch", "curlew_ctrl.sv"))
    assert run.returncode != 0
    assert "t:$dlatch" in run.stdout + run.stderr
    assert "cells =" not in run.stdout


def test_missing_source_fails(tmp_path):
    run = synthesise(tmp_path, os.path.join(CASES, "absent.sv"))
    assert run.returncode != 0
    assert "missing" in run.stdout


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    run = synthesise(tmp_path, os.path.join(ROOT, "rtl", "curlew_ctrl.sv"))
    assert run.returncode != 0


def test_control_logic_maps(tmp_path):
    run = synthesise(tmp_path, os.path.join(ROOT, "rtl", "curlew_ctrl.sv"))
    assert run.returncode == 0, run.stdout + run.stderr
    cells = int(re.search(r"^synth: cells = (\d+)$", run.stdout, re.M).group(1))
    assert cells > 500
    netlist = open(tmp_path / "curlew_ctrl.v").read()
    assert "sg13g2_dfrbpq_1" in netlist
