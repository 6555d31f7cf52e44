#!/usr/bin/env python3
# Flow bench

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "curlew_ctrl.sdc")
REPORT_TCL = os.path.join(ROOT, "flow", "report.tcl")
DRC_TCL = os.path.join(ROOT, "flow", "drc.tcl")
WORK = os.path.join("build", "flow")
DESIGN = os.path.join("ihp-sg13g2", "curlew_ctrl", "base")

# Stages of the stock flow, in order
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# Corners and their Liberty, as in flow/config.mk
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST_LINE = re.compile(r"^worst slack (max|min) " + NUMBER + r"\s*$")
TNS_LINE = re.compile(r"^tns (max|min) " + NUMBER + r"\s*$")
AREA_LINE = re.compile(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.\s*$")
COUNT_LINE = re.compile(r"^(cells|fill_cells) (\d+)\s*$")
VIOLATION_LINE = re.compile(r"Number of violations = (\S+?)\.?\s*$")
ANTENNA_LINE = re.compile(r"Found (\S+) net violations\.?\s*$")
ROUTE_DONE = "Complete detail routing"
BOX_LINE = re.compile(r"^bbox = \(" + NUMBER + ", " + NUMBER + r"\) - \(" + NUMBER + ", " + NUMBER + r"\) on Layer \S+$")


class FlowError(Exception):
    pass


def sections(text):
    """Split a corner report at its '== NAME' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section {name!r} twice in the report")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def section(found, name):
    """Lines of one section; a missing one fails."""
    if name not in found:
        raise FlowError(f"no section {name!r} in the report")
    return found[name]


def parse_worst(lines, kind):
    """The worst slack of kind max or min from report_worst_slack's line."""
    values = []
    for line in lines:
        if line.startswith("worst slack"):
            match = WORST_LINE.match(line.strip())
            if not match or match.group(1) != kind:
                raise FlowError(f"garbled worst slack line: {line!r}")
            values.append(float(match.group(2)))
    if len(values) != 1:
        raise FlowError(f"{len(values)} worst slack lines of kind {kind}, not one")
    return values[0]


def parse_tns(lines, kind):
    """The total negative slack of kind max or min."""
    values = []
    for line in lines:
        if line.startswith("tns"):
            match = TNS_LINE.match(line.strip())
            if not match or match.group(1) != kind:
                raise FlowError(f"garbled tns line: {line!r}")
            values.append(float(match.group(2)))
    if len(values) != 1:
        raise FlowError(f"{len(values)} tns lines of kind {kind}, not one")
    return values[0]


def parse_design(lines):
    """Area, utilisation, cells and fill cells from the design section."""
    design = {}
    for line in lines:
        line = line.strip()
        if line.startswith("Design area"):
            match = AREA_LINE.match(line)
            if not match:
                raise FlowError(f"garbled area line: {line!r}")
            design["area_um2"] = float(match.group(1))
            design["utilisation_pct"] = float(match.group(2))
        elif line.startswith("cells") or line.startswith("fill_cells"):
            match = COUNT_LINE.match(line)
            if not match:
                raise FlowError(f"garbled count line: {line!r}")
            design[match.group(1)] = int(match.group(2))
    for key in ("area_um2", "cells", "fill_cells"):
        if key not in design:
            raise FlowError(f"no {key} in the design section")
    if design["cells"] <= 0:
        raise FlowError("the design section counts no cells")
    return design


def parse_check_setup(lines):
    """Refuse what check_setup found: unconstrained endpoints, unclocked registers, loops."""
    found = [line.strip() for line in lines if line.strip()]
    if found:
        raise FlowError("check_setup found: " + "; ".join(found[:5]))


def parse_corner_report(text):
    """Figures of one corner's report from flow/report.tcl."""
    found = sections(text)
    if "end" not in found:
        raise FlowError("the report is cut off before its end")
    parse_check_setup(section(found, "check_setup"))
    report = {
        "setup_slack_ns": parse_worst(section(found, "setup"), "max"),
        "setup_tns_ns": parse_tns(section(found, "setup"), "max"),
        "hold_slack_ns": parse_worst(section(found, "hold"), "min"),
        "hold_tns_ns": parse_tns(section(found, "hold"), "min"),
    }
    report.update(parse_design(section(found, "design")))
    return report


def worst(by_corner, corners=tuple(LIBERTY)):
    """The least value over every corner, and the corner that gives it."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise FlowError(f"no figure at {', '.join(missing)}")
    corner = min(corners, key=lambda name: by_corner[name])
    return by_corner[corner], corner


def parse_route_log(text):
    """Violations left by the detailed router: its last count, once routing completed."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATION_LINE.search(line)
            if not match or not match.group(1).isdigit():
                raise FlowError(f"garbled violation line: {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router's log counts no violations")
    if ROUTE_DONE not in text:
        raise FlowError("the router's log does not complete")
    return counts[-1]


def parse_antenna_report(text):
    """Nets that break the antenna rule after routing: the last check's count."""
    counts = []
    for line in text.splitlines():
        if "net violations" in line:
            match = ANTENNA_LINE.search(line)
            if not match or not match.group(1).isdigit():
                raise FlowError(f"garbled antenna line: {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router's log counts no antenna violations")
    return counts[-1]


def parse_drc_report(text):
    """Violations in a check_drc report: one 'violation type' with its box each."""
    kinds = 0
    boxes = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            kinds += 1
        elif stripped.startswith("bbox ="):
            if not BOX_LINE.match(stripped):
                raise FlowError(f"garbled box line: {line!r}")
            boxes += 1
        elif not stripped.startswith("srcs:"):
            raise FlowError(f"garbled violation line: {line!r}")
    if kinds != boxes:
        raise FlowError(f"{kinds} violations but {boxes} boxes in the check's report")
    return kinds


def route_violations(router, final, antenna):
    """Violations left: the larger count of the same wires, and the antenna nets."""
    return max(router, final) + antenna


def read(path):
    """Text of a flow file; a missing one fails."""
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def child_cpu():
    """CPU seconds of every finished child so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    """Tools and folders that the flow needs."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is missing")
    makefile = os.path.join(os.environ["FLOW_HOME"], "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"missing {makefile}")
    return makefile


def run_flow(makefile, work, cores):
    """Run each stage of the stock flow in work, logging to work/flow.log."""
    env = dict(os.environ, NUM_CORES=str(cores), WORK_HOME=os.path.abspath(work))
    # Clear the last run
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(work, kind), ignore_errors=True)
    with open(os.path.join(work, "flow.log"), "w") as log:
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            started = time.time()
            ran = subprocess.run(["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", stage],
                                 cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
            print(f"flow: {stage} took {time.time() - started:.0f} s", flush=True)
            if ran.returncode != 0:
                raise FlowError(f"the flow's {stage} failed; see {work}/flow.log")


def report_corner(work, corner):
    """Time 6_final.odb with one corner's Liberty alone; returns its figures."""
    results = os.path.join(work, "results", DESIGN)
    odb = os.path.join(results, "6_final.odb")
    if not os.path.isfile(odb):
        raise FlowError(f"missing {odb}")
    liberty = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                           LIBERTY[corner])
    rcx = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "rcx_patterns.rules")
    env = dict(os.environ, CURLEW_LIBERTY=liberty, CURLEW_ODB=os.path.abspath(odb),
               CURLEW_SDC=SDC, CURLEW_RCX=rcx, CURLEW_CORNER=corner)
    print(f"flow: timing 6_final.odb at {corner}", flush=True)
    ran = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", REPORT_TCL],
                         cwd=work, env=env, capture_output=True, text=True)
    path = os.path.join(work, f"timing_{corner}.txt")
    with open(path, "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise FlowError(f"timing at {corner} failed; see {path}")
    return parse_corner_report(ran.stdout)


def check_final(work):
    """Check the routing of 6_final.odb afresh; returns the violations found."""
    odb = os.path.join(work, "results", DESIGN, "6_final.odb")
    path = os.path.join(work, "final_drc.rpt")
    env = dict(os.environ, CURLEW_ODB=os.path.abspath(odb), CURLEW_DRC=os.path.abspath(path))
    print("flow: checking the routing of 6_final.odb", flush=True)
    ran = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", DRC_TCL],
                         cwd=work, env=env, capture_output=True, text=True)
    with open(os.path.join(work, "final_drc.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "drc: done" not in ran.stdout:
        raise FlowError(f"the final routing check failed; see {work}/final_drc.log")
    return parse_drc_report(read(path))


def main(argv):
    parser = argparse.ArgumentParser(description="Run the stock flow on curlew_ctrl and judge it.")
    parser.add_argument("--reuse", action="store_true", help="judge the last run without running the flow")
    arguments = parser.parse_args(argv[1:])
    try:
        makefile = environment()
        cores = int(os.environ.get("NUM_CORES", "2"))
        os.makedirs(WORK, exist_ok=True)
        cpu_start = child_cpu()
        wall_start = time.time()

        # Run the flow
        if not arguments.reuse:
            run_flow(makefile, WORK, cores)

        # Time each corner alone
        corners = {corner: report_corner(WORK, corner) for corner in LIBERTY}

        # Count what routing left
        logs = os.path.join(WORK, "logs", DESIGN)
        router = parse_route_log(read(os.path.join(logs, "5_2_route.log")))
        antenna = parse_antenna_report(read(os.path.join(logs, "5_2_route.log")))
        final = check_final(WORK)
    except (FlowError, ValueError) as error:
        print(f"flow: {error}", flush=True)
        return 1

    # Print the figures
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        print(f"setup_tns_{corner}_ns = {figures['setup_tns_ns']:.4f}")
        print(f"hold_tns_{corner}_ns = {figures['hold_tns_ns']:.4f}")
    setup, setup_corner = worst({name: figures["setup_slack_ns"] for name, figures in corners.items()})
    hold, hold_corner = worst({name: figures["hold_slack_ns"] for name, figures in corners.items()})
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    # Both counts see the same wires; the final check sees the fill cells too.
    print(f"router_violations = {router}")
    print(f"final_drc_violations = {final}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {route_violations(router, final, antenna)}")
    design = corners["slow"]
    print(f"cells = {design['cells']}")
    print(f"fill_cells = {design['fill_cells']}")
    print(f"area_um2 = {design['area_um2']:.1f}")
    print(f"cpu_s = {child_cpu() - cpu_start:.1f}")
    print(f"wall_s = {time.time() - wall_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
