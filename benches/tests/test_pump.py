# Detector-and-pump bench helpers

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import pump  # noqa: E402
from model import measure  # noqa: E402

VDD = 1.2
T = pump.PERIOD


def square(t, first, period=T, edge=40e-12, vdd=VDD):
    """A square clock with straight edges, rising at first + k period."""
    phase = np.mod(t - first, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = vdd * (rising - falling)
    return np.where(t < first, 0.0, wave)


def run_data(offset=10e-12, up=200e-6, down=200e-6, up_width=0.5e-9, down_width=0.45e-9, ripple=1e-3,
             dump=2e-3, cycles=pump.CYCLES, drop=None):
    """Waves of one pump run: pulses of known charge after each reference edge, a ripple and a dump offset."""
    stop = pump.FIRST_EDGE + cycles * T
    t = np.linspace(0, stop, int(stop / 2e-12) + 1)
    ref = square(t, pump.FIRST_EDGE)
    fb = square(t, pump.FIRST_EDGE + offset)
    phase = np.mod(t - pump.FIRST_EDGE - 0.3e-9, T)
    after = t > pump.FIRST_EDGE
    current = after * (up * (phase < up_width) - down * (phase < down_width))
    vctrl = 0.47 + ripple * np.sin(2 * math.pi * t / T + 0.4)
    # Steering nodes dip by 30 mV (source) and 60 mV (sink) while the switches change over
    dip = (phase < 50e-12) & after
    data = {"time": t, "v(ref)": ref, "v(fb)": fb, "i(v_charge)": current, "v(vctrl)": vctrl,
            "v(xcp.dump)": vctrl + dump, "v(xcp.source)": 0.66 - 0.03 * dip, "v(xcp.sink)": 0.43 - 0.06 * dip}
    if drop:
        del data[drop]
    return data


def test_offset_names():
    assert pump.offset_name(-25e-12) == "m25"
    assert pump.offset_name(0.0) == "0"
    assert pump.offset_name(25e-12) == "p25"


def test_edge_offset_reads_a_later_feedback_as_positive():
    reference = [2e-9 + k * T for k in range(10)]
    assert pump.edge_offset(reference, [r + 12e-12 for r in reference], 10e-12, 10) == pytest.approx(12e-12)
    assert pump.edge_offset(reference, [r - 12e-12 for r in reference], -10e-12, 10) == pytest.approx(-12e-12)


def test_edge_offset_refuses_a_missing_edge():
    reference = [2e-9 + k * T for k in range(10)]
    with pytest.raises(ValueError):
        pump.edge_offset(reference, [r + 10e-12 for r in reference[:-1]], 10e-12, 10)
    with pytest.raises(ValueError):
        pump.edge_offset(reference[:-1], [r + 10e-12 for r in reference[:-1]], 10e-12, 10)


def test_edge_offset_refuses_a_wandering_or_wrong_offset():
    reference = [2e-9 + k * T for k in range(10)]
    wander = [r + 10e-12 + (2e-12 if k == 5 else 0) for k, r in enumerate(reference)]
    with pytest.raises(ValueError):
        pump.edge_offset(reference, wander, 10e-12, 10)
    with pytest.raises(ValueError):
        pump.edge_offset(reference, [r - 10e-12 for r in reference], 10e-12, 10)


def test_judge_run_known_charge_ripple_and_dump():
    # 200 uA for 0.5 ns up and 0.45 ns down nets +10 fC a cycle
    result = pump.judge_run(run_data(), 10e-12, VDD / 2)
    assert result["offset"] == pytest.approx(10e-12, abs=0.05e-12)
    assert result["charge"] == pytest.approx(10e-15, rel=1e-2)
    assert result["first"] == pytest.approx(10e-15, rel=1e-2)
    assert result["spread"] == pytest.approx(0, abs=0.05e-15)
    assert result["ripple"] == pytest.approx(1e-3, rel=1e-3)
    assert result["dump_standby"] == pytest.approx(2e-3, rel=1e-6)
    assert result["dump_return"] == pytest.approx(0, abs=1e-9)
    assert result["source_swing"] == pytest.approx(0.03, rel=1e-9)
    assert result["sink_swing"] == pytest.approx(0.06, rel=1e-9)


def test_judge_run_factor_of_two():
    result = pump.judge_run(run_data(up=400e-6, down=400e-6, ripple=2e-3), 10e-12, VDD / 2)
    assert result["charge"] == pytest.approx(20e-15, rel=1e-2)
    assert result["ripple"] == pytest.approx(2e-3, rel=1e-3)


def test_judge_run_sign_of_a_longer_down_pulse():
    result = pump.judge_run(run_data(up_width=0.45e-9, down_width=0.5e-9), 10e-12, VDD / 2)
    assert result["charge"] == pytest.approx(-10e-15, rel=1e-2)


def test_judge_run_refuses_a_missing_waveform():
    for name in pump.WAVES:
        with pytest.raises(KeyError):
            pump.judge_run(run_data(drop=name), 10e-12, VDD / 2)


def test_judge_run_refuses_a_short_run():
    with pytest.raises(ValueError):
        pump.judge_run(run_data(cycles=pump.CYCLES - 2), 10e-12, VDD / 2)


def test_judge_run_refuses_a_garbled_wave():
    data = run_data()
    data["v(vctrl)"][500] = np.nan
    with pytest.raises(ValueError):
        pump.judge_run(data, 10e-12, VDD / 2)


def test_wave_file_missing_a_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    names = [n for n in pump.WAVES if n != "v(xcp.dump)"]
    rows = ["time " + " ".join(names)] + [f"{k * 1e-12} " + " ".join("0.5" for _ in names) for k in range(4)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path), pump.WAVES)


def test_wave_file_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    rows = ["time " + " ".join(pump.WAVES)] + [f"{k * 1e-12} " + " ".join("0.5" for _ in pump.WAVES) for k in range(4)]
    rows[2] = rows[2].replace("0.5", "x.5", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path), pump.WAVES)


def test_kvco_central_known_slope():
    points = [(0.6, 8.05e9), (0.41, 7.98e9), (0.49, 8.01e9), (0.45, 8.0e9)]
    assert pump.kvco_central(points, 0.45) == pytest.approx(0.03e9 / 0.08)


def test_kvco_central_falling_tuning_is_negative():
    points = [(0.41, 8.01e9), (0.49, 7.98e9)]
    assert pump.kvco_central(points, 0.45) == pytest.approx(-0.03e9 / 0.08)


def test_kvco_central_refuses_missing_points():
    with pytest.raises(ValueError):
        pump.kvco_central([(0.41, 8.01e9), (0.6, 8.05e9)], 0.45)


def test_next_run_done_on_a_run_at_the_zero():
    # 0.2 fC a ps; the zero at -1 ps is within 2 ps of the 0 ps run
    found, index = pump.next_run([-40e-12, 0.0, 40e-12], [-7.8e-15, 0.2e-15, 8.2e-15])
    assert found == pytest.approx(-1e-12, rel=1e-6)
    assert index == 1


def test_next_run_asks_for_the_zero_when_no_run_is_on_it():
    found, offset = pump.next_run([-40e-12, 0.0, 40e-12], [-6e-15, 2e-15, 10e-15])
    assert found is None
    assert offset == pytest.approx(-10e-12, rel=1e-6)


def test_next_run_goes_past_an_unbracketed_zero_on_either_side():
    # All charges positive: the zero lies below -40 ps
    found, offset = pump.next_run([-40e-12, 0.0, 40e-12], [0.4e-15, 8.4e-15, 16.4e-15])
    assert found is None
    assert offset == pytest.approx(-44e-12, rel=1e-6)
    # All negative: the zero lies above +40 ps
    found, offset = pump.next_run([-40e-12, 0.0, 40e-12], [-16.4e-15, -8.4e-15, -0.4e-15])
    assert found is None
    assert offset == pytest.approx(44e-12, rel=1e-6)


def test_next_run_takes_the_nearest_run_after_a_bracketing_run():
    offsets = [-40e-12, 0.0, 40e-12, -41e-12, -44e-12]
    charges = [0.4e-15, 8.4e-15, 16.4e-15, 0.2e-15, -0.6e-15]
    found, index = pump.next_run(offsets, charges)
    assert found == pytest.approx(-42e-12, rel=1e-6)
    assert index == 3


def test_next_run_refuses_swapped_or_garbled_charges():
    with pytest.raises(ValueError):
        pump.next_run([-40e-12, 0.0, 40e-12], [16.4e-15, 8.4e-15, 0.4e-15])
    with pytest.raises(ValueError):
        pump.next_run([-40e-12, 0.0, 40e-12], [-8e-15, float("nan"), 8e-15])
    with pytest.raises(ValueError):
        pump.next_run([0.0], [1e-15])


def test_window_lines_count_the_asked_cycles():
    lines = pump.window_lines(2, ("short", 3.5e-9, 1, 10))
    assert "meas tran a_2_short when tank=0 rise=1 td=3.5000e-09" in lines
    assert "meas tran b_2_short when tank=0 rise=11 td=3.5000e-09" in lines
    assert "let f_2_short = 10 / (b_2_short - a_2_short)" in lines
    assert 'echo "point 2 short = $&f_2_short"' in lines


def test_probe_points_known_readings_in_any_order():
    output = "\n".join([
        "Circuit: * curlew vco probe",
        "point 1 short = 7.95E+09",
        "point 0 loop = 8.00990E+09",
        "point 1 loop = 7.94E+09",
        "point 0 short = 8.0101E+09",
        "point 3 = 1e9",
    ])
    points = pump.probe_points(output, 2, ["loop", "short"])
    assert points["loop"] == [8.0099e9, 7.94e9]
    assert points["short"] == [8.0101e9, 7.95e9]


def test_probe_points_refuse_missing_repeated_or_garbled_readings():
    good = ["point 0 short = 8.0E+09", "point 1 short = 7.9E+09"]
    with pytest.raises(ValueError):
        pump.probe_points(good[0], 2, ["short"])
    with pytest.raises(ValueError):
        pump.probe_points("\n".join(good), 2, ["short", "loop"])
    with pytest.raises(ValueError):
        pump.probe_points("\n".join(good + ["point 1 short = 7.9E+09"]), 2, ["short"])
    for garbled in ("nan", "-7.9E+09", "0", "7.9x+09"):
        with pytest.raises(ValueError):
            pump.probe_points("\n".join([good[0], f"point 1 short = {garbled}"]), 2, ["short"])


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(sys, "argv", ["pump.py"])
    return pump.Bench()


def test_oscillator_deck_keeps_the_loop_circuit_and_runs_each_setting(bench):
    deck = bench.oscillator_deck([(12, 0.6), (3, 0.45)])
    circuit = pump.loop.Bench.oscillator_deck(bench, [])
    assert deck.startswith(circuit.split(".control")[0])
    assert deck.count(".endc") == 1
    assert deck.count(f"tran 1p {pump.PROBE_STOP:.4e} 0 4e-12") == 2
    # Band 12 is 1100 and band 3 is 0011
    first, second = deck.split(".control")[1].split("reset")[:2]
    assert "alter v_band3 = 1.2" in first and "alter v_band0 = 0.0" in first and "alter v_vctrl = 0.6" in first
    assert "alter v_band3 = 0.0" in second and "alter v_band0 = 1.2" in second and "alter v_vctrl = 0.45" in second
    assert 'echo "point 0 short' in first and 'echo "point 1 short' in second


def test_frequencies_read_the_short_window(bench, monkeypatch):
    def simulate(name, text, folder=None):
        assert f"tran 1p {pump.PROBE_STOP:.4e}" in text and "rise=56" not in text
        return "point 0 short = 8.01E+09\npoint 1 short = 7.99E+09\n"
    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.frequencies("tuning", [(12, 0.45), (12, 0.75)]) == [8.01e9, 7.99e9]


def test_compare_windows_reads_both_windows_on_the_long_run(bench, monkeypatch, capsys):
    bench.compare = True

    def simulate(name, text, folder=None):
        assert "tran 1p 8.5000e-09" in text and "rise=56" in text and "rise=9 td=3.5000e-09" in text
        return "\n".join([
            "point 0 loop = 7.96E+09", "point 0 short = 7.962E+09",
            "point 1 loop = 8.04E+09", "point 1 short = 8.046E+09",
            "point 2 loop = 8.0E+09", "point 2 short = 8.0E+09"])
    monkeypatch.setattr(bench, "simulate", simulate)
    settings = [(12, 0.56), (12, 0.64), (12, 0.6)]
    short = bench.frequencies("gain", settings)
    assert short == [7.962e9, 8.046e9, 8.0e9]

    # Kvco over the loop window is 1 GHz/V; over the short one 1.05 GHz/V
    points = list(zip([s[1] for s in settings], short))
    bench.compare_windows(12, points, 0.6, 0.6, 1.05e9)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["kvco_loop_window_mhz_per_v"]) == pytest.approx(1000)
    assert float(figures["kvco_difference_pct"]) == pytest.approx(5)
    assert float(figures["probe_difference_worst_pct"]) == pytest.approx(0.006 / 8.04 * 100, rel=1e-3)


def test_line_vctrl_known_answer_either_side():
    # 300 MHz/V through 8.03 GHz at 0.6 V: 8 GHz at 0.5 V
    assert pump.line_vctrl([(0.6, 8.03e9), (0.45, 7.985e9)]) == pytest.approx(0.5)
    assert pump.line_vctrl([(0.45, 7.985e9), (0.6, 8.03e9)]) == pytest.approx(0.5)
    assert pump.line_vctrl([(0.6, 7.97e9), (0.75, 8.015e9)]) == pytest.approx(0.7)


def test_line_vctrl_refuses_falling_or_garbled_tuning():
    with pytest.raises(ValueError):
        pump.line_vctrl([(0.45, 8.03e9), (0.6, 7.985e9)])
    with pytest.raises(ValueError):
        pump.line_vctrl([(0.45, float("nan")), (0.6, 7.985e9)])


def fake_runs(zero, slope=0.19e-15 / 1e-12, bend=0.0, skew=0.0):
    """pump_runs stand-in: net charge slope (offset - zero) + bend offset^2, and a log of the runs."""
    log = []

    def pump_runs(vctrl, offsets, tag):
        results = []
        for offset in offsets:
            measured = offset + skew
            log.append((tag, measured))
            results.append({"offset": measured, "charge": slope * (measured - zero) + bend * measured ** 2,
                            "spread": 0.1e-15, "first": 0.3e-15, "ripple": 1e-3 * (1 + abs(measured) / 1e-11),
                            "dump_standby": 2e-3, "dump_return": 1e-3, "source_swing": 0.09, "sink_swing": 0.12})
        return results
    return pump_runs, log


def run_figures(bench, monkeypatch, capsys, runs):
    def tuning():
        bench.cpu.update({"band8": 6.0, "band12": 5.5, "tuning": 7.5, "gain": 14.0})
        return 12, 0.57, 349e6

    def pump_runs(vctrl, offsets, tag):
        bench.cpu[tag] = 20.0 * len(offsets)
        return runs(vctrl, offsets, tag)
    monkeypatch.setattr(bench, "tuning", tuning)
    monkeypatch.setattr(bench, "pump_runs", pump_runs)
    bench.run()
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_run_takes_two_offsets_and_one_run_at_the_zero(bench, monkeypatch, capsys):
    runs, log = fake_runs(-3.85e-12)
    figures = run_figures(bench, monkeypatch, capsys, runs)
    assert [tag for tag, _ in log] == ["offsets", "offsets", "zero0"]
    assert log[2][1] == pytest.approx(-3.85e-12)
    assert figures["zero_offset_ps"] == pytest.approx(-3.85, abs=1e-6)
    assert figures["spe_ps"] == pytest.approx(3.85, abs=1e-6)
    assert figures["icp_ua"] == pytest.approx(190)
    # The ripple is read on the run at the zero, not on either offset
    assert figures["ripple_mv"] == pytest.approx(1.385)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(349e6 * 1.385e-3 / 250e6 / 2))


def test_run_splits_the_cpu_between_probes_and_pump(bench, monkeypatch, capsys):
    runs, log = fake_runs(-3.85e-12)
    figures = run_figures(bench, monkeypatch, capsys, runs)
    assert figures["probe_cpu_s"] == pytest.approx(33.0)
    assert figures["pump_cpu_s"] == pytest.approx(60.0)


def test_cpu_split_known_answer_in_any_order():
    cpu = {"band8": 6.0, "offsets": 40.0, "gain": 14.0, "zero0": 20.0, "zero1": 19.0}
    assert pump.cpu_split(cpu) == pytest.approx((20.0, 79.0))
    assert pump.cpu_split(dict(reversed(list(cpu.items())))) == pytest.approx((20.0, 79.0))


def test_cpu_split_refuses_a_missing_part_or_garbled_time():
    with pytest.raises(ValueError):
        pump.cpu_split({})
    with pytest.raises(ValueError):
        pump.cpu_split({"band8": 6.0, "gain": 14.0})
    with pytest.raises(ValueError):
        pump.cpu_split({"offsets": 40.0})
    for garbled in (float("nan"), -1.0):
        with pytest.raises(ValueError):
            pump.cpu_split({"band8": garbled, "offsets": 40.0})


def test_run_skips_the_zero_run_when_an_offset_sits_on_it(bench, monkeypatch, capsys):
    runs, log = fake_runs(39e-12)
    figures = run_figures(bench, monkeypatch, capsys, runs)
    assert len(log) == 2
    assert figures["zero_offset_ps"] == pytest.approx(39, abs=1e-6)


def test_run_adds_runs_until_one_sits_on_a_bent_zero(bench, monkeypatch, capsys):
    # A bent charge puts the chord's zero more than 2 ps off, and a skew at the inputs is taken out
    runs, log = fake_runs(20e-12, bend=0.001e-15 / 1e-24, skew=0.5e-12)
    figures = run_figures(bench, monkeypatch, capsys, runs)
    assert len(log) >= 4
    # The bent charge's zero lies at 18.25 ps; interpolation between runs 2 ps apart or less misses it by little
    zero = figures["zero_offset_ps"]
    assert zero == pytest.approx(18.25, abs=0.1)
    assert figures["input_skew_ps"] == pytest.approx(0.5)
    assert min(abs(o - zero * 1e-12) for _, o in log) <= pump.ZERO_TOLERANCE


def test_run_fails_when_no_run_reaches_the_zero(bench, monkeypatch, capsys):
    # A charge that jumps by 20 fC at its zero keeps the interpolated zero away from every run
    runs, log = fake_runs(20e-12)

    def jumping(vctrl, offsets, tag):
        results = runs(vctrl, offsets, tag)
        for result in results:
            result["charge"] += math.copysign(10e-15, result["charge"])
        return results
    with pytest.raises(ValueError, match="no run within"):
        run_figures(bench, monkeypatch, capsys, jumping)
    assert len(log) == 2 + pump.ZERO_RUNS
