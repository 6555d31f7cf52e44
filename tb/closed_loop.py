# Logic around the model under cocotb

import json
import os
import sys
import xml.etree.ElementTree as tree

TB = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TB)
sys.path.insert(0, TB)

import judge  # noqa: E402

SOURCES = [os.path.join(ROOT, "rtl", "curlew_ctrl.sv")]
TOP = "curlew_ctrl"
MODULE = "around_model"


def crashed_tests(path):
    """Names of cocotb tests that failed or errored, from its results file."""
    if not os.path.exists(path):
        raise ValueError(f"no cocotb results file {path}")
    root = tree.parse(path).getroot()
    cases = root.findall(".//testcase")
    if not cases:
        raise ValueError(f"cocotb ran no test ({path})")
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


def read_figures(path):
    """Model figures as dicts, one a line."""
    if not os.path.exists(path):
        return []
    figures = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.strip():
                try:
                    figures.append(json.loads(line))
                except json.JSONDecodeError as error:
                    raise ValueError(f"figure line {number} of {path} is garbled: {error}") from None
    return figures


def run(suite, parameters, folder):
    """Build curlew_ctrl, run one suite of cases, and return (failed, passed, misses, figures)."""
    from cocotb_tools.runner import get_runner

    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    checks = os.path.join(folder, f"{suite}_checks.txt")
    figures = os.path.join(folder, f"{suite}_figures.jsonl")
    results = os.path.join(folder, f"{suite}_results.xml")
    for path in (checks, figures, results):
        if os.path.exists(path):
            os.remove(path)

    # Build and run under Icarus
    print(f"logic: building {TOP} for the {suite} cases", file=sys.stderr, flush=True)
    runner = get_runner("icarus")
    build = os.path.join(folder, "sim_build")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=os.path.join(folder, "build.log"))
    environment = {
        "CURLEW_PARAMETERS": parameters,
        "CURLEW_CHECKS": checks,
        "CURLEW_FIGURES": figures,
        "PYTHONPATH": os.pathsep.join([TB, ROOT, os.environ.get("PYTHONPATH", "")]),
    }
    print(f"logic: running the {suite} cases", file=sys.stderr, flush=True)
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                test_filter=rf"(^|\.){suite}_", extra_env=environment, seed=1, results_xml=results,
                log_file=os.path.join(folder, f"{suite}.log"))

    # Count failed checks and crashed cases
    lines = open(checks).readlines() if os.path.exists(checks) else []
    crashed = crashed_tests(results)
    failed, passed, misses = judge.count_failures(lines) if lines else (0, 0, [])
    misses += [f"{name} crashed" for name in crashed]
    if not lines and not crashed:
        raise ValueError(f"the {suite} cases recorded no check")
    return failed + len(crashed), passed, misses, read_figures(figures)
