# Directed tests of curlew_ctrl under Icarus

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TB = os.path.join(ROOT, "tb")
sys.path.insert(0, TB)

# A missing cocotb fails here rather than skipping.
from cocotb_tools.runner import get_results, get_runner  # noqa: E402

# Directed tests in tb/ctrl_directed.py
DIRECTED_TESTS = 21


def test_directed():
    build = os.path.join(ROOT, "build", "cocotb")
    runner = get_runner("icarus")
    runner.build(sources=[os.path.join(ROOT, "rtl", "curlew_ctrl.sv")], hdl_toplevel="curlew_ctrl",
                 build_dir=build, always=True, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel="curlew_ctrl", test_module="ctrl_directed", test_dir=build,
                          build_dir=build)
    tests, failed = get_results(results)
    assert tests == DIRECTED_TESTS
    assert failed == 0
