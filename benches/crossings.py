#!/usr/bin/env python3
# Crossings runs and their record

import json
import os
import resource
import subprocess
import sys
import time

CONFIG = "benches/crossings.toml"
TABLE = os.path.join("spec", "table.md")


def parse_name(name):
    """(bench, corner, duty) of a run named BENCH.CORNER or BENCH.CORNER.PERCENT."""
    parts = name.split(".")
    if len(parts) not in (2, 3) or not all(parts):
        raise ValueError(f"run {name!r} is not BENCH.CORNER or BENCH.CORNER.PERCENT")
    duty = None
    if len(parts) == 3:
        if not parts[2].isdigit() or not 25 <= int(parts[2]) <= 75:
            raise ValueError(f"run {name!r}: duty {parts[2]!r} is not a percentage from 25 to 75")
        duty = int(parts[2]) / 100
    return parts[0], parts[1], duty


def command(name, folder, config=CONFIG):
    """signoff sim's command line for one run."""
    bench, corner, duty = parse_name(name)
    line = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "--out", os.path.join(folder, name)]
    if duty is not None:
        line += ["--at", f"duty={duty:g}"]
    return line


def run(name, folder):
    """Run one bench at one corner; record its exit status and CPU time, whatever the outcome."""
    line = command(name, folder)
    os.makedirs(folder, exist_ok=True)
    print(f"crossings: {name} started", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.call(line, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {
        "name": name,
        "command": " ".join(line),
        "status": status,
        "cpu_s": round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1),
        "wall_s": round(time.time() - started, 1),
    }
    with open(os.path.join(folder, f"{name}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"crossings: {name} ended with status {status} in {record['cpu_s']:.0f} s of CPU", flush=True)


def read_table(path):
    """[(row, limit, worst, unit, status)] of signoff's spec table; a line it can't read raises ValueError."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise ValueError(f"{path}: no spec table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unread line {line!r}")
        rows.append((cells[0], cells[1], cells[2], cells[3], cells[7]))
    return rows


def verdict(record, rows):
    """(outcome, detail) of one run: met, missed, ran (no row) or not run.

    A run that exited non-zero with no missed row, a row not measured, or a status that is
    neither met nor missed counts as not run.
    """
    if record is None:
        return "not run", "no record"
    missed = [f"{worst} {unit} ({limit})" for _, limit, worst, unit, status in rows if status.startswith("missed")]
    unread = [status for *_, status in rows if not status.startswith(("met", "missed"))]
    if unread:
        return "not run", f"{len(unread)} of {len(rows)} rows {unread[0]}"
    if record.get("status") == 0 and not rows:
        return "ran", "no row"
    if record.get("status") == 0 and not missed:
        return "met", f"{len(rows)} rows met"
    if record.get("status") == 1 and missed:
        return "missed", "; ".join(missed)
    return "not run", f"exit status {record.get('status')}"


def outcome(name, folder):
    """verdict of one run from its record and table."""
    try:
        with open(os.path.join(folder, f"{name}.json")) as handle:
            record = json.load(handle)
    except (OSError, ValueError):
        return "not run", "no record", None
    try:
        rows = read_table(os.path.join(folder, name, TABLE))
    except (OSError, ValueError) as error:
        if record.get("status") == 0:
            return "not run", f"no table ({error})", record
        rows = []
    result, detail = verdict(record, rows)
    return result, detail, record


def report(names, folder):
    """Print and write every run's outcome; return the names that could not run."""
    lines = ["| Run | Outcome | Rows | CPU here (s) |", "|---|---|---|---|"]
    failed = []
    for name in names:
        result, detail, record = outcome(name, folder)
        cpu = f"{record['cpu_s']:.0f}" if record else ""
        lines.append(f"| {name} | {result} | {detail} | {cpu} |")
        if result == "not run":
            failed.append(name)
    text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "summary.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return failed


def main(argv):
    if len(argv) < 3 or argv[0] not in ("run", "report"):
        print("usage: crossings.py run|report FOLDER NAME...", file=sys.stderr)
        return 2
    mode, folder, names = argv[0], argv[1], argv[2:]
    for name in names:
        parse_name(name)
    if mode == "run":
        for name in names:
            run(name, folder)
        return 0
    failed = report(names, folder)
    missed = [name for name in names if outcome(name, folder)[0] == "missed"]
    if missed:
        print(f"crossings: rows missed in {', '.join(missed)}")
    if failed:
        print(f"crossings: could not run {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
