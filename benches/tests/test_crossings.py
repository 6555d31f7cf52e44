# Crossings runs and their record

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import crossings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| divider_margin | at least 1.5 | 4.2 | % | slow_cold | 4.2 | 4.2 | met on the schematic |\n"
MISSED = "| stress | at most 1.6 | 1.71 | V | fast_hot | 1.71 | 1.71 | missed on the schematic |\n"
UNMEASURED = "| standby_exit | at most 0.5 |  | rad |  |  |  | not measured |\n"


def write_run(folder, name, status, table=None):
    with open(folder / f"{name}.json", "w") as handle:
        json.dump({"name": name, "status": status, "cpu_s": 12.5}, handle)
    if table is not None:
        (folder / name / "spec").mkdir(parents=True)
        (folder / name / "spec" / "table.md").write_text(table)


def test_parse_name_reads_bench_corner_and_duty():
    assert crossings.parse_name("vco.slow_cold") == ("vco", "slow_cold", None)
    assert crossings.parse_name("lock_det.typ.40") == ("lock_det", "typ", pytest.approx(0.4))
    assert crossings.parse_name("standby.typ.60") == ("standby", "typ", pytest.approx(0.6))


@pytest.mark.parametrize("name", ["vco", "vco.", ".typ", "lock_det.typ.4x", "lock_det.typ.90", "a.b.40.1"])
def test_parse_name_refuses_garbled_names(name):
    with pytest.raises(ValueError):
        crossings.parse_name(name)


def test_command_sets_the_duty_only_when_named():
    line = crossings.command("lock_det.typ.40", "out")
    assert line[:6] == ["signoff", "sim", "benches/crossings.toml", "lock_det", "--corner", "typ"]
    assert line[-2:] == ["--at", "duty=0.4"]
    assert "--at" not in crossings.command("lock_det.fast_hot", "out")
    assert crossings.command("pump.fast_hot", "out")[-2:] == ["--out", os.path.join("out", "pump.fast_hot")]


def test_read_table_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + MET + MISSED)
    assert crossings.read_table(path) == [("divider_margin", "at least 1.5", "4.2", "%", "met on the schematic"),
                                          ("stress", "at most 1.6", "1.71", "V", "missed on the schematic")]


@pytest.mark.parametrize("text", ["", "no table here\n", HEADER + "| a | b |\n"])
def test_read_table_refuses_garbled_tables(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(ValueError):
        crossings.read_table(path)


def test_verdict_met_missed_and_not_run():
    met = [("divider_margin", "at least 1.5", "4.2", "%", "met on the schematic")]
    missed = [("stress", "at most 1.6", "1.71", "V", "missed on the schematic")]
    assert crossings.verdict({"status": 0}, met)[0] == "met"
    assert crossings.verdict({"status": 0}, [])[0] == "ran"
    assert crossings.verdict({"status": 1}, met + missed) == ("missed", "1.71 V (at most 1.6)")
    assert crossings.verdict({"status": 1}, missed + met) == ("missed", "1.71 V (at most 1.6)")
    # A crash with no missed row, an unmeasured row, a config error or no record is not a run
    assert crossings.verdict({"status": 1}, met)[0] == "not run"
    assert crossings.verdict({"status": 1}, [])[0] == "not run"
    unmeasured = ("standby_exit", "at most 0.5", "", "rad", "not measured")
    assert crossings.verdict({"status": 1}, missed + [unmeasured]) == ("not run", "1 of 2 rows not measured")
    assert crossings.verdict({"status": 2}, [])[0] == "not run"
    assert crossings.verdict({"status": 0}, [("x", "at least 1", "1", "", "something else")])[0] == "not run"
    assert crossings.verdict(None, [])[0] == "not run"


def test_report_lists_runs_that_could_not_run(tmp_path, capsys):
    write_run(tmp_path, "vcodiv.slow_cold", 0, HEADER + MET)
    write_run(tmp_path, "vcodiv.fast_hot", 1, HEADER + MISSED)
    write_run(tmp_path, "standby.fast_hot", 1, HEADER + UNMEASURED)
    write_run(tmp_path, "bias.fast_hot", 0, HEADER)
    write_run(tmp_path, "pfd.fast_hot", 0)
    names = ["vcodiv.slow_cold", "vcodiv.fast_hot", "standby.fast_hot", "bias.fast_hot", "pfd.fast_hot",
             "vco.fast_hot"]
    failed = crossings.report(names, str(tmp_path))
    assert failed == ["standby.fast_hot", "pfd.fast_hot", "vco.fast_hot"]
    summary = (tmp_path / "summary.md").read_text()
    assert "| vcodiv.fast_hot | missed | 1.71 V (at most 1.6) | 12 |" in summary
    assert "| bias.fast_hot | ran | no row | 12 |" in summary


def test_main_exits_non_zero_only_for_a_run_that_could_not_run(tmp_path, capsys):
    write_run(tmp_path, "vcodiv.fast_hot", 1, HEADER + MISSED)
    assert crossings.main(["report", str(tmp_path), "vcodiv.fast_hot"]) == 0
    assert "rows missed in vcodiv.fast_hot" in capsys.readouterr().out
    write_run(tmp_path, "pump.fast_hot", 1, HEADER)
    assert crossings.main(["report", str(tmp_path), "vcodiv.fast_hot", "pump.fast_hot"]) == 1
    assert "could not run pump.fast_hot" in capsys.readouterr().out
    assert crossings.main(["report"]) == 2


def test_run_records_a_failed_command(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "command", lambda name, folder: ["sh", "-c", "echo broken; exit 3"])
    crossings.run("pfd.slow_cold", str(tmp_path))
    record = json.loads((tmp_path / "pfd.slow_cold.json").read_text())
    assert record["status"] == 3
    assert (tmp_path / "pfd.slow_cold.log").read_text() == "broken\n"
    assert crossings.outcome("pfd.slow_cold", str(tmp_path))[0] == "not run"
