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
