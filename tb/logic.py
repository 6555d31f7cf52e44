#!/usr/bin/env python3
# Logic bench

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "curlew_ctrl.sv")
RESET_BENCH = os.path.join(ROOT, "tb", "curlew_ctrl_reset_tb.sv")

# The reset test checks this many clk_ctrl edges after reset
CHECKED_EDGES = 64
RESET_LINE = re.compile(r"^reset_test edges=(\d+) unknown_bits=(\d+)\s*$")


class BenchError(Exception):
    pass


def parse_reset(text):
    """Unknown output bits from the reset test's output; refuses a missing, garbled or short run."""
    found = []
    for line in text.splitlines():
        if line.startswith("reset_test edges"):
            match = RESET_LINE.match(line)
            if not match:
                raise BenchError(f"garbled reset test line: {line!r}")
            found.append((int(match.group(1)), int(match.group(2))))
    if not found:
        raise BenchError("the reset test printed no result")
    if len(found) > 1:
        raise BenchError(f"the reset test printed {len(found)} results")
    edges, unknown = found[0]
    if edges != CHECKED_EDGES:
        raise BenchError(f"the reset test checked {edges} edges, not {CHECKED_EDGES}")
    return unknown


def tool(name):
    """Path of a tool on PATH, or an error."""
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is missing")
    return path


def run_reset_test(folder, sources=(RTL, RESET_BENCH)):
    """Compile and run the Icarus reset test in folder; returns the unknown output bits."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing {source}")
    image = os.path.join(folder, "reset_test.vvp")

    # Compile
    print("logic: compiling the reset test", flush=True)
    compiled = subprocess.run([iverilog, "-g2012", "-o", image, *sources],
                              capture_output=True, text=True)
    with open(os.path.join(folder, "reset_compile.log"), "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    # Run
    print("logic: running the reset test", flush=True)
    ran = subprocess.run([vvp, "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "reset_test.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed:\n{ran.stderr}")
    return parse_reset(ran.stdout)


def run_model_bench(folder):
    """The cocotb cases around the model on plan values; returns the failed checks."""
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    import closed_loop

    failed, passed, misses, _ = closed_loop.run("logic", "plan", os.path.join(folder, "around_model"))
    print(f"logic: {passed} checks passed, {failed} failed", flush=True)
    for miss in misses:
        print(f"logic: miss: {miss}", flush=True)
    return failed


def main(argv):
    # Find the run folder
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)

    try:
        unknown = run_reset_test(folder)
        print(f"unknown_outputs = {unknown}", flush=True)
        failures = run_model_bench(folder)
        print(f"failures = {failures}", flush=True)
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
