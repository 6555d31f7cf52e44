"""Known answers for the agreement replay."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import agree_replay  # noqa: E402
from model import plan, pll  # noqa: E402

REFERENCE = 250e6


def own_trace(parameters, band, vctrl, cycles=46, step_index=5):
    """Reference edges with a 0.5 rad step, and the model's own vctrl over them."""
    shift = -0.5 / (2 * math.pi * REFERENCE)
    edges = [k / REFERENCE + (shift if k >= step_index else 0.0) for k in range(cycles)]
    loop = pll.Loop(parameters, band, REFERENCE, vctrl, vctrl, 0.0)
    return edges, [loop.advance(edge) for edge in edges]


def test_replay_of_the_model_on_its_own_trace_agrees_exactly():
    print("the model against its own trace: 0%")
    parameters = plan.plan_parameters()
    edges, trace = own_trace(parameters, 8, 0.6)
    again, percent = agree_replay.replay(parameters, 8, edges, trace, 0.6, 0.0, 5)
    assert percent == pytest.approx(0.0, abs=1e-9)
    assert max(trace) - 0.6 > 0.03


def test_replay_sees_a_trace_shifted_by_a_tenth_of_its_excursion():
    print("a transistor trace 10% of its excursion above the model's reads 10%")
    parameters = plan.plan_parameters()
    edges, trace = own_trace(parameters, 8, 0.6)
    excursion = max(abs(v - trace[5]) for v in trace[6:])
    shifted = trace[:6] + [v + 0.1 * excursion / 1.1 for v in trace[6:]]
    _, percent = agree_replay.replay(parameters, 8, edges, shifted, 0.6, 0.0, 5)
    moved = max(abs(v - shifted[5]) for v in shifted[6:])
    assert percent == pytest.approx(100 * 0.1 * excursion / 1.1 / moved, rel=1e-6)


def test_read_trace_reads_the_agree_bench_csv(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("reference_s,transistor_v,model_v\n4e-09,0.61,0.62\n8e-09,0.63,0.64\n")
    edges, transistor = agree_replay.read_trace(str(path))
    assert list(edges) == [4e-09, 8e-09]
    assert list(transistor) == [0.61, 0.63]


@pytest.mark.parametrize("name, match", [("agree_trace_garbled.csv", "not numbers"),
                                         ("agree_trace_missing_column.csv", "header")])
def test_read_trace_refuses_a_bad_file(name, match):
    with pytest.raises(ValueError, match=match):
        agree_replay.read_trace(os.path.join(CASES, name))


def test_read_trace_refuses_falling_edges(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("reference_s,transistor_v,model_v\n8e-09,0.61,0.62\n4e-09,0.63,0.64\n")
    with pytest.raises(ValueError, match="do not rise"):
        agree_replay.read_trace(str(path))


def test_replay_refuses_a_short_trace():
    parameters = plan.plan_parameters()
    edges, trace = own_trace(parameters, 8, 0.6, cycles=20)
    with pytest.raises(ValueError, match="need 40"):
        agree_replay.replay(parameters, 8, edges, trace, 0.6, 0.0, 5)


def test_agreement_takes_the_largest_difference_over_the_excursion():
    print("a 100 mV excursion and differences of 12 and 7 mV read 12%, in either order")
    transistor = [0.60] * 3 + [0.70] + [0.65] * 40
    model = list(transistor)
    model[5], model[20] = transistor[5] + 0.012, transistor[20] - 0.007
    assert agree_replay.agreement_pct(transistor, model, 2) == pytest.approx(12.0)
    model[5], model[20] = transistor[5] + 0.007, transistor[20] - 0.012
    assert agree_replay.agreement_pct(transistor, model, 2) == pytest.approx(12.0)


@pytest.mark.parametrize("transistor, model, match", [
    ([0.6] + [0.7] * 40, [0.6] + [0.7] * 39, "length"),
    ([0.6] + [0.7] * 39, [0.6] + [0.7] * 39, "need 40"),
    ([0.6] + [0.7] * 39 + [math.nan], [0.6] + [0.7] * 40, "not a number"),
    ([0.6] * 41, [0.6] * 41, "did not move"),
])
def test_agreement_refuses_short_garbled_or_flat_traces(transistor, model, match):
    with pytest.raises(ValueError, match=match):
        agree_replay.agreement_pct(transistor, model, 0)


def test_write_trace_reads_back(tmp_path):
    path = tmp_path / "agree_trace.csv"
    agree_replay.write_trace(path, [21e-9, 25e-9, 29e-9], [0.6, 0.65, 0.62], [0.6, 0.66, 0.61])
    edges, transistor = agree_replay.read_trace(str(path))
    assert list(edges) == pytest.approx([21e-9, 25e-9, 29e-9])
    assert list(transistor) == pytest.approx([0.6, 0.65, 0.62])


def test_lock_figures_of_a_drifting_feedback():
    print("a feedback falling behind by 1 ps a cycle runs 250 ppm slow, 19 ps of wander")
    period = 1 / REFERENCE
    errors = [5e-12] * 10 + [k * 1e-12 for k in range(21)]
    wander, ppm, offset = agree_replay.lock_figures(errors, period)
    assert wander == pytest.approx(19e-12)
    assert ppm == pytest.approx((20 * period / (20 * period + 20e-12) - 1) * 1e6)
    assert ppm == pytest.approx(-250, rel=1e-3)
    assert offset == pytest.approx(10.5e-12)
    # Leading by more each cycle runs fast
    _, ppm, _ = agree_replay.lock_figures([-e for e in errors], period)
    assert ppm == pytest.approx(250, rel=1e-3)


def test_lock_figures_refuse_short_or_garbled_errors():
    with pytest.raises(ValueError):
        agree_replay.lock_figures([0.0] * 20, 4e-9)
    with pytest.raises(ValueError):
        agree_replay.lock_figures([0.0] * 20 + [math.nan], 4e-9)


def test_model_settles_from_its_lock_point_without_error():
    print("the plan's model from its own lock point with no phase error holds lock")
    parameters = plan.plan_parameters()
    vctrl = parameters.tuning(8).vctrl_v[len(parameters.tuning(8).vctrl_v) // 2]
    wander, ppm, offset = agree_replay.settle(parameters, 8, vctrl, rad=0.0)
    assert math.isfinite(wander) and math.isfinite(ppm)
    lagged, _, _ = agree_replay.settle(parameters, 8, vctrl)
    assert lagged > 0


def test_replay_runs_the_pump_at_the_given_trim():
    print("a trace made at trim 2 agrees only when replayed at trim 2")
    parameters = plan.plan_parameters()
    shift = -0.5 / (2 * math.pi * REFERENCE)
    edges = [k / REFERENCE + (shift if k >= 5 else 0.0) for k in range(46)]
    model = pll.Loop(parameters, 8, REFERENCE, 0.6, 0.6, 0.0, trim=2)
    trace = [model.advance(edge) for edge in edges]
    _, same = agree_replay.replay(parameters, 8, edges, trace, 0.6, 0.0, 5, trim=2)
    _, other = agree_replay.replay(parameters, 8, edges, trace, 0.6, 0.0, 5)
    assert same == pytest.approx(0.0, abs=1e-9)
    assert other > 5.0
    # The first correction after the step scales with the pump: three quarters at trim 2
    nominal = pll.Loop(parameters, 8, REFERENCE, 0.6, 0.6, 0.0)
    full = [nominal.advance(edge) for edge in edges]
    assert (trace[6] - trace[5]) / (full[6] - full[5]) == pytest.approx(0.75, rel=0.05)
