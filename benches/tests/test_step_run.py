# Step run helpers

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import loop  # noqa: E402
import step_run  # noqa: E402

PERIOD = loop.PERIOD
STEP = step_run.step_seconds(0.5)
TOLERANCE = 0.05 / (2 * math.pi) * PERIOD


def test_step_sign_and_size():
    # An advance of 0.5 rad moves the reference 318 ps earlier
    assert STEP == pytest.approx(-318.31e-12, abs=0.01e-12)
    assert step_run.step_seconds(-0.5) == pytest.approx(318.31e-12, abs=0.01e-12)
    assert step_run.step_rad(STEP) == pytest.approx(0.5)
    assert step_run.step_rad(-2 * STEP) == pytest.approx(-1.0)


def test_step_placement():
    # The step starts between the rise before the carrier and the fall ahead of it
    assert step_run.carrier_time(5) == pytest.approx(41e-9)
    assert step_run.step_at(5) == pytest.approx(38e-9)
    assert step_run.step_at(1) > loop.FIRST_COMPARISON
    with pytest.raises(ValueError):
        step_run.step_at(0)


@pytest.mark.parametrize("start", [(-0.45e-9, -0.224e-9), (0.0, 0.0), (0.129e-9, 0.0645e-9), (1.9e-9, 0.95e-9)])
@pytest.mark.parametrize("step", [STEP, -STEP, 3 * STEP, -3 * STEP, -1.9e-9, 3.9e-9])
def test_two_shift_reference(start, step):
    points, measured = step_run.step_reference(1.2, 80e-9, start, step, 5)
    print(f"start {start[0] * 1e12:.0f} ps, step {step * 1e12:.1f} ps: measured {measured * 1e12:.3f} ps")
    assert measured == pytest.approx(step, abs=1e-15)
    assert min(step_run.pulse_widths(points)) >= PERIOD / 4 - 1e-15

    # Edges before the step keep the start shift, later ones carry both
    edges = step_run.rises(points)
    assert edges[4] == pytest.approx(17e-9)
    assert edges[5] == pytest.approx(21e-9 + start[0])
    assert edges[9] == pytest.approx(37e-9 + start[0])
    assert edges[10] == pytest.approx(41e-9 + start[0] + step)
    assert edges[-1] - edges[10] == pytest.approx((len(edges) - 11) * PERIOD)

    # The fall ahead of the carrier takes half the step
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if w < v]
    assert falls[9] == pytest.approx(39e-9 + start[0] + step / 2)
    assert falls[8] == pytest.approx(35e-9 + start[0])


def test_loop_reference_is_unchanged_without_a_step():
    assert loop.reference_pwl(1.2, 60e-9, 0.2e-9, 0.1e-9) == \
        loop.reference_pwl(1.2, 60e-9, 0.2e-9, 0.1e-9, steps=[])


def test_step_out_of_range_fails():
    with pytest.raises(ValueError):
        step_run.step_reference(1.2, 80e-9, (0.0, 0.0), 4.1e-9, 5)
    with pytest.raises(ValueError):
        step_run.step_reference(1.2, 80e-9, (0.0, 0.0), -2.1e-9, 5)


def test_runt_from_two_shifts_fails():
    # Two shifts on the same fall would leave it 0.2 ns after the rise
    with pytest.raises(ValueError):
        loop.reference_pwl(1.2, 80e-9, 0.0, shift_at=18e-9, steps=[(18e-9, -1.8e-9), (18e-9, -1.8e-9)])


def test_measured_step_reads_a_runt_free_but_wrong_grid():
    points = loop.reference_pwl(1.2, 80e-9, 0.0, steps=[(38e-9, STEP), (50e-9, 0.1e-9)])
    with pytest.raises(ValueError):
        step_run.measured_step(points, 41e-9)
    with pytest.raises(ValueError):
        step_run.measured_step(points, 200e-9)


def test_check_step():
    step_run.check_step(STEP * 1.019, STEP)
    step_run.check_step(STEP * 0.981, STEP)
    for wrong in (STEP * 1.03, STEP * 0.97, -STEP, STEP * 2, STEP / 2):
        with pytest.raises(ValueError):
            step_run.check_step(wrong, STEP)


def test_step_index():
    edges = [21.8e-9 + k * PERIOD for k in range(12)]
    edges[5:] = [t + STEP for t in edges[5:]]
    assert step_run.step_index(edges, 41e-9 + STEP, 0.8e-9) == 5
    assert step_run.step_index(edges, 37e-9, 0.8e-9) == 4
    with pytest.raises(ValueError):
        step_run.step_index(edges, 43e-9, 0.8e-9)
    with pytest.raises(ValueError):
        step_run.step_index([], 41e-9, 0.8e-9)


def test_matched_feedback_and_a_missing_edge():
    reference = np.array([21.8e-9 + k * PERIOD for k in range(10)])
    feedback = reference + np.array([0.0, 20, -30, 40, -50, 60, 70, 80, 90, 100]) * 1e-12
    assert step_run.matched_feedback(reference, feedback) == pytest.approx(feedback, abs=1e-18)
    with pytest.raises(ValueError, match="1 of 10"):
        step_run.matched_feedback(reference, np.delete(feedback, 6))
    with pytest.raises(ValueError):
        step_run.matched_feedback(reference, [])


def test_sample_before_and_its_span():
    time = np.linspace(0, 100e-9, 10001)
    value = time * 1e7
    at = step_run.sample_before(time, value, [10e-9, 50e-9])
    assert at == pytest.approx([0.1 - 2e-4, 0.5 - 2e-4])
    with pytest.raises(ValueError):
        step_run.sample_before(time, value, [10e-9, 101e-9])


def test_excursion_of_either_sign():
    assert step_run.excursion([0.6, 0.6, 0.62, 0.65, 0.61], 1) == (pytest.approx(0.05), 2)
    assert step_run.excursion([0.6, 0.6, 0.58, 0.55, 0.59], 1) == (pytest.approx(-0.05), 2)
    assert step_run.excursion([0.5, 0.6, 0.58, 0.55, 0.69], 1) == (pytest.approx(0.09), 3)
    with pytest.raises(ValueError):
        step_run.excursion([0.6, 0.6], 1)


BEFORE = 3
AFTER = 6
DELAY = 0.8e-9
SHIFT = 0.129e-9


def synthetic_run(first_error=0.0, drop=None):
    """Waves and edges of a run whose vctrl ramps by 1 mV a ns and steps 50 mV at the step's edge."""
    source_first = loop.FIRST_COMPARISON + SHIFT
    carrier = step_run.carrier_time(BEFORE) + SHIFT + STEP
    count = BEFORE + AFTER + 1
    reference = [source_first + DELAY + k * PERIOD + (STEP if k >= BEFORE else 0.0) for k in range(-2, count)]
    feedback = [t + first_error + 0.0 for t in reference]
    if drop is not None:
        del feedback[drop + 2]
    time = np.linspace(0, reference[-1] + PERIOD / 2, 200001)
    vctrl = 0.6 + time * 1e6 + np.where(time >= reference[BEFORE + 2], 0.05, 0.0)
    data = {"time": time, "v(vctrl)": vctrl, "v(xana.xfilter.zero)": vctrl - 0.01}
    return data, reference, feedback, carrier, source_first


def test_trace_of_a_synthetic_run():
    data, reference, feedback, carrier, source_first = synthetic_run()
    result = step_run.trace(data, reference, feedback, carrier, source_first, BEFORE, AFTER, TOLERANCE)
    assert result["step_index"] == BEFORE
    assert len(result["reference_s"]) == BEFORE + AFTER + 1
    assert result["reference_s"][0] == pytest.approx(source_first + DELAY)
    assert result["delay_s"] == pytest.approx(DELAY)

    # vctrl is read just ahead of each edge, so the step's own edge still sees the value before
    expected = 0.6 + (np.asarray(result["reference_s"]) - step_run.SAMPLE_LEAD) * 1e6
    expected[BEFORE + 1:] += 0.05
    assert result["vctrl_v"] == pytest.approx(expected, abs=1e-5)
    assert result["c1_v"] == pytest.approx(expected - 0.01, abs=1e-5)
    move, cycle = step_run.excursion(result["vctrl_v"], result["step_index"])
    assert cycle == AFTER
    assert move == pytest.approx(0.05 + AFTER * PERIOD * 1e6, abs=1e-5)


def test_trace_refuses_a_missing_feedback_edge():
    data, reference, feedback, carrier, source_first = synthetic_run(drop=BEFORE + 2)
    with pytest.raises(ValueError, match="no feedback edge"):
        step_run.trace(data, reference, feedback, carrier, source_first, BEFORE, AFTER, TOLERANCE)


@pytest.mark.parametrize("error", [40e-12, -40e-12, 318e-12])
def test_trace_refuses_a_first_error(error):
    data, reference, feedback, carrier, source_first = synthetic_run(first_error=error)
    with pytest.raises(ValueError, match="first comparison"):
        step_run.trace(data, reference, feedback, carrier, source_first, BEFORE, AFTER, TOLERANCE)


def test_trace_takes_a_small_first_error():
    data, reference, feedback, carrier, source_first = synthetic_run(first_error=-30e-12)
    result = step_run.trace(data, reference, feedback, carrier, source_first, BEFORE, AFTER, TOLERANCE)
    assert result["first_error_s"] == pytest.approx(-30e-12)


def test_trace_refuses_a_step_on_another_edge():
    data, reference, feedback, carrier, source_first = synthetic_run()
    with pytest.raises(ValueError):
        step_run.trace(data, reference, feedback, carrier - PERIOD, source_first, BEFORE, AFTER, TOLERANCE)


def test_trace_refuses_a_short_run():
    data, reference, feedback, carrier, source_first = synthetic_run()
    with pytest.raises(ValueError, match="need"):
        step_run.trace(data, reference[:-1], feedback, carrier, source_first, BEFORE, AFTER, TOLERANCE)


def test_write_trace(tmp_path):
    result = {"reference_s": [21.9e-9, 25.9e-9], "vctrl_v": [0.61, 0.62], "c1_v": [0.6, 0.605]}
    path = tmp_path / "step_trace.csv"
    step_run.write_trace(path, result)
    lines = path.read_text().splitlines()
    assert lines[0] == "reference_s,vctrl_v,c1_v"
    assert [float(x) for x in lines[2].split(",")] == pytest.approx([25.9e-9, 0.62, 0.605])


class Simulated(step_run.StepRun):
    """A step run whose simulator writes a given wave file, or none."""

    def __init__(self, folder, text):
        self.header = self.netlist = "none"
        self.folder = str(folder)
        self.vdd = 1.2
        self.vmid = 0.6
        self.plan = None
        self.made = None
        self.text = text

    def simulate(self, name, text, folder=None):
        if self.text is not None:
            with open(os.path.join(folder, "wave.txt"), "w") as handle:
                handle.write(self.text)
        return ""


HEADER = "time v(xana.ref_int) v(xana.fb_int) v(vctrl) i(vdd) v(xana.xfilter.zero) v(clkp) v(clkn)\n"


@pytest.mark.parametrize("text", [
    None,
    "",
    HEADER,
    HEADER + "0 0 0 0.6 0 0.6 1.2 1.2\n1e-12 0 0 0.6 0 0.6 nope 1.2\n",
    HEADER.replace(" v(xana.xfilter.zero)", "") + "0 0 0 0.6 0 1.2 1.2\n1e-12 0 0 0.6 0 1.2 1.2\n",
    HEADER + "0 0 0 0.6 0 0.6 1.2 1.2\n2e-12 0 0 0.6 0 0.6 1.2 1.2\n1e-12 0 0 0.6 0 0.6 1.2 1.2\n",
])
def test_missing_or_garbled_wave_file_fails(tmp_path, text):
    bench = Simulated(tmp_path, text)
    with pytest.raises(ValueError) as error:
        bench.run_step(12, 0.586, 5, 40)
    print(f"refused: {error.value}")


def test_flat_wave_file_fails(tmp_path):
    # Waves that hold still have no reference edge to release on
    rows = "".join(f"{k * 1e-10:.6e} 0 0 0.6 0 0.6 1.2 1.2\n" for k in range(300))
    bench = Simulated(tmp_path, HEADER + rows)
    with pytest.raises(ValueError):
        bench.run_step(12, 0.586, 5, 40)


def square(edges, stop, step=10e-12, ramp=40e-12):
    """Time grid and a square wave rising at each edge, high for half a period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + ramp, 1.2), (edge + PERIOD / 2, 1.2), (edge + PERIOD / 2 + ramp, 0.0)]
    time = np.arange(0.0, stop, step)
    times, values = zip(*points)
    return time, np.interp(time, times, values)


class Synthetic(step_run.StepRun):
    """A step run on a made-up loop whose feedback keeps the release's grid.

    The PFD sees the deck's reference DELAY late. The feedback runs at the reference rate from
    17.92 ns, shifted by offset in the stepped run, with edge drop (counted from the first
    comparison) left out; wave None writes no file for the stepped run.
    """

    def __init__(self, folder, offset=0.0, drop=None, wave=True):
        Simulated.__init__(self, folder, None)
        self.offset = offset
        self.drop = drop
        self.wave = wave

    def simulate(self, name, text, folder=None):
        stop = float(text.split("\ntran 1p ")[1].split()[0])
        pwl = [float(x) for x in text.split("v_ref ref_drive 0 pwl(")[1].split(")")[0].split()]
        points = list(zip(pwl[0::2], pwl[1::2]))
        reference = [t + DELAY for t in step_run.rises(points)]
        feedback = [17.92e-9 + k * PERIOD for k in range(int(stop / PERIOD))]
        if name == "step":
            if not self.wave:
                return ""
            feedback = [t + self.offset for t in feedback]
            if self.drop is not None:
                del feedback[self.drop + 1]
        time, ref_int = square(reference, stop)
        _, fb_int = square(feedback, stop)
        vctrl = 0.6 + np.interp(time, reference, np.arange(len(reference)) * 1e-3)
        columns = [time, ref_int, fb_int, vctrl, np.zeros_like(time), vctrl - 0.01, ref_int, 1.2 - ref_int]
        np.savetxt(os.path.join(folder, "wave.txt"), np.column_stack(columns), fmt="%.12e",
                   header=HEADER.strip(), comments="")
        return ""


def test_synthetic_run(tmp_path):
    result = Synthetic(tmp_path).run_step(12, 0.586, 5, 40)
    assert result["step_index"] == 5
    assert result["step_s"] == pytest.approx(STEP, abs=1e-15)
    assert len(result["reference_s"]) == 46
    assert result["first_error_s"] == pytest.approx(0.0, abs=15e-12)
    assert result["delay_s"] == pytest.approx(DELAY + loop.EDGE / 2, abs=15e-12)

    # The feedback keeps its grid, so it lags by the step from the step on
    lags = np.asarray(result["feedback_s"]) - np.asarray(result["reference_s"])
    assert lags[:5] == pytest.approx(np.zeros(5), abs=15e-12)
    assert lags[5:] == pytest.approx(np.full(41, -STEP), abs=15e-12)

    # Each sample sees the edges before it, one millivolt an edge
    assert np.diff(result["vctrl_v"]) == pytest.approx(np.full(45, 1e-3), abs=1e-5)
    assert np.asarray(result["c1_v"]) == pytest.approx(np.asarray(result["vctrl_v"]) - 0.01, abs=1e-9)


def test_synthetic_run_with_a_missing_feedback_edge(tmp_path):
    with pytest.raises(ValueError, match="no feedback edge"):
        Synthetic(tmp_path, drop=30).run_step(12, 0.586, 5, 40)


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_synthetic_run_off_zero_at_the_first_comparison(tmp_path, offset):
    with pytest.raises(ValueError, match="first comparison"):
        Synthetic(tmp_path, offset=offset).run_step(12, 0.586, 5, 40)


def test_synthetic_run_without_its_wave_file(tmp_path):
    with pytest.raises(ValueError, match="no wrdata file"):
        Synthetic(tmp_path, wave=False).run_step(12, 0.586, 5, 40)


def test_release_run_reaches_the_second_feedback_edge():
    # The second feedback edge after the release came at up to 22.42 ns (slow)
    assert step_run.RELEASE_RUN >= 22.42e-9 + 1e-9
    assert step_run.RELEASE_RUN < loop.RELEASE_RUN
    assert step_run.BEFORE_CYCLES >= 1 and step_run.AFTER_CYCLES == 40


def test_synthetic_run_with_a_retarding_step(tmp_path):
    result = Synthetic(tmp_path).run_step(12, 0.586, 3, 10, rad=-0.5)
    assert result["step_index"] == 3
    assert result["step_s"] == pytest.approx(-STEP, abs=1e-15)
    lags = np.asarray(result["feedback_s"]) - np.asarray(result["reference_s"])
    assert lags[3:] == pytest.approx(np.full(11, STEP), abs=15e-12)


def test_synthetic_run_refuses_a_step_off_its_size(tmp_path, monkeypatch):
    # The deck's reference is checked before the stepped run starts
    ran = []
    bench = Synthetic(tmp_path)
    simulate = bench.simulate
    bench.simulate = lambda name, text, folder=None: ran.append(name) or simulate(name, text, folder)
    monkeypatch.setattr(step_run, "measured_step", lambda points, carrier, **_: STEP * 1.03)
    with pytest.raises(ValueError, match="step"):
        bench.run_step(12, 0.586, 5, 40)
    assert ran == ["step_release"]


def test_synthetic_run_refuses_a_step_out_of_range(tmp_path):
    with pytest.raises(ValueError, match="outside"):
        Synthetic(tmp_path).run_step(12, 0.586, 5, 40, rad=4.0)


# Two-run form: the correction, the count and the comparison

LAGS = np.array([332, 310, 290, 270, 250, 235, 220, 210, 200, 198, 196]) * 1e-12


def corrected(lags=LAGS, rise=0.117, before=2):
    """Reference and feedback edges with the given lags from the step on, vctrl rising by rise."""
    reference = 21e-9 + np.arange(before + len(lags)) * PERIOD
    lag = np.concatenate([np.zeros(before), lags])
    vctrl = 0.59 + np.concatenate([np.zeros(before), np.linspace(0, rise, len(lags))])
    return reference, reference + lag, vctrl


def test_step_correction_of_a_lag():
    print("a 332 ps lag falls to 196 ps and vctrl rises 117 mV")
    reference, feedback, vctrl = corrected()
    lag, removed, moved = step_run.step_correction(reference, feedback, vctrl, 2, STEP, 1)
    assert lag == pytest.approx(332e-12)
    assert removed == pytest.approx(136e-12)
    assert moved == pytest.approx(0.117)


def test_step_correction_with_a_falling_tuning():
    reference, feedback, vctrl = corrected(rise=-0.117)
    _, _, moved = step_run.step_correction(reference, feedback, vctrl, 2, STEP, -1)
    assert moved == pytest.approx(0.117)


@pytest.mark.parametrize("lags, rise, sign, match", [
    (LAGS, -0.117, 1, "wrong way"),
    (LAGS, 0.117, -1, "wrong way"),
    (LAGS[::-1] + 140e-12, 0.117, 1, "wrong way"),
    (-LAGS, 0.117, 1, "lag"),
    (LAGS * 0.4, 0.117, 1, "lag"),
])
def test_step_correction_of_the_wrong_sign_fails(lags, rise, sign, match):
    print(f"refused: lag {lags[0] * 1e12:.0f} to {lags[-1] * 1e12:.0f} ps, vctrl {rise * 1e3:+.0f} mV, Kvco sign {sign}")
    reference, feedback, vctrl = corrected(lags, rise)
    with pytest.raises(ValueError, match=match):
        step_run.step_correction(reference, feedback, vctrl, 2, STEP, sign)


def test_step_correction_refuses_short_or_garbled_input():
    reference, feedback, vctrl = corrected()
    with pytest.raises(ValueError, match="fewer"):
        step_run.step_correction(reference, feedback, vctrl, 5, STEP, 1)
    with pytest.raises(ValueError, match="length"):
        step_run.step_correction(reference, feedback[:-1], vctrl, 2, STEP, 1)
    with pytest.raises(ValueError, match="not a step"):
        step_run.step_correction(reference, feedback, vctrl, 2, 0.0, 1)
    garbled = vctrl.copy()
    garbled[-1] = math.nan
    with pytest.raises(ValueError):
        step_run.step_correction(reference, feedback, garbled, 2, STEP, 1)


def stepped_result(ratio=32, lags=LAGS, rise=0.117, before=2, after=40, current=10e-3):
    """A made-up step run: reference edges, lagging feedback, vctrl rising by rise over the run after the
    step, and a VCO ratio cycles a feedback cycle."""
    count = before + after + 1
    tail = np.concatenate([lags, np.full(count - before - len(lags), lags[-1])])
    reference, feedback, vctrl = corrected(tail, rise, before)
    time = np.arange(0, reference[-1] + PERIOD, 4e-12)
    # Run the VCO ratio cycles a feedback cycle, in step with the feedback edges
    edges = np.concatenate([[feedback[0] - 10 * PERIOD], feedback, [feedback[-1] + 10 * PERIOD]])
    cycles = np.concatenate([[-10.0], np.arange(len(feedback)), [len(feedback) + 9.0]])
    phase = 2 * np.pi * ratio * np.interp(time, edges, cycles)
    swing = 0.4 + 0.1 * (time > reference[-8])
    waves = {"time": time, "v(clkp)": 0.9 + swing / 2 * np.sin(phase), "v(clkn)": 0.9 - swing / 2 * np.sin(phase),
             "i(vdd)": np.full_like(time, -current)}
    return {"waves": waves, "reference_s": reference, "feedback_s": feedback, "vctrl_v": vctrl,
            "c1_v": vctrl, "step_index": before, "step_s": STEP, "delay_s": 0.9e-9}


def test_step_figures_of_a_made_up_run():
    print("42 cycles at 32 VCO cycles each, 10 mA from 1.2 V, 0.4 then 0.5 V swing")
    parameters = step_run.pll.Parameters.from_json(json_of_plan())
    figures = step_run.step_figures(stepped_result(), parameters, 8, 3e8, 1.2)
    assert figures["step_vco_cycles"] == 32 * 42
    assert figures["power_mw"] == pytest.approx(12.0)
    assert figures["swing_vppd"] == pytest.approx(0.8, abs=2e-3)
    assert figures["step_lag_ps"] == pytest.approx(332)
    assert figures["step_vctrl_moved_mv"] == pytest.approx(117 * 10 / 40)
    assert figures["step_lag_removed_ps"] == pytest.approx(136)
    assert figures["vctrl_error_pct"] > 0
    assert len(figures["model_v"]) == 43


@pytest.mark.parametrize("ratio", [16, 31, 64])
def test_step_figures_refuse_a_wrong_count(ratio):
    print(f"a VCO at {ratio} times the reference is refused")
    parameters = step_run.pll.Parameters.from_json(json_of_plan())
    with pytest.raises(ValueError, match="VCO cycles"):
        step_run.step_figures(stepped_result(ratio), parameters, 8, 3e8, 1.2)


def test_step_figures_refuse_a_wrong_correction():
    parameters = step_run.pll.Parameters.from_json(json_of_plan())
    with pytest.raises(ValueError, match="wrong way"):
        step_run.step_figures(stepped_result(rise=-0.117), parameters, 8, 3e8, 1.2)
    with pytest.raises(ValueError, match="no sign"):
        step_run.step_figures(stepped_result(), parameters, 8, 0.0, 1.2)


def test_step_figures_refuse_a_missing_wave():
    parameters = step_run.pll.Parameters.from_json(json_of_plan())
    result = stepped_result()
    del result["waves"]["v(clkn)"]
    with pytest.raises(KeyError):
        step_run.step_figures(result, parameters, 8, 3e8, 1.2)


def json_of_plan():
    from model import plan
    return plan.plan_parameters().to_json()


def test_behavioural_path_from_the_plan():
    parameters = step_run.pll.Parameters.from_json(json_of_plan())
    table, branch = step_run.behavioural_path(parameters, 8)
    tuning = parameters.tuning(8)
    assert table[0][0] == pytest.approx(tuning.vctrl_v[0])
    assert table[-1][0] == pytest.approx(tuning.vctrl_v[-1])
    middle = len(table) // 2
    assert table[middle][1] == pytest.approx(tuning.frequency(table[middle][0]))
    assert branch == (parameters.cv_f, parameters.cm_f, parameters.rb_ohm) or parameters.cv_f == 0


def test_two_run_prints_each_figure_from_its_run(tmp_path, monkeypatch, capsys):
    print("the two-run bench on a made-up fit, settling run and step run")
    text = json_of_plan()
    bench = step_run.TwoRun.__new__(step_run.TwoRun)
    Simulated.__init__(bench, tmp_path, None)
    monkeypatch.setattr(step_run.fit, "measure", lambda b, fitted, scope: fitted.update(
        {"band_250": 8, "vctrl_preset_v": 0.6}) or text)
    settled = {"wander_ps": 3.3, "freq_error_ppm": 40.3, "freq_offset_ppm": -40.3, "static_offset_ps": -20.8,
               "settle_first_error_ps": 318.0, "vctrl_final_v": 0.468, "copy_rise_ps": 611.8, "copy_fall_ps": 625.9}
    monkeypatch.setattr(bench, "settle", lambda band, vctrl, path: (None, None, None, settled))
    monkeypatch.setattr(bench, "run_step", lambda band, vctrl: stepped_result())
    bench.run()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["wander_ps"]) == pytest.approx(3.3)
    assert float(printed["freq_error_ppm"]) == pytest.approx(40.3)
    assert float(printed["power_mw"]) == pytest.approx(12.0)
    assert float(printed["swing_vppd"]) == pytest.approx(0.8, abs=2e-3)
    assert float(printed["step_vco_cycles"]) == 32 * 42
    assert float(printed["settle_static_offset_ps"]) == pytest.approx(-20.8)
    assert float(printed["settle_copy_rise_ps"]) == pytest.approx(611.8)
    assert float(printed["settle_copy_fall_ps"]) == pytest.approx(625.9)
    assert float(printed["band"]) == 8 and float(printed["vctrl_preset_v"]) == pytest.approx(0.6)
    for name in ("vctrl_error_pct", "fit_cpu_s", "runs_cpu_s", "settle_wall_s", "step_wall_s", "cpu_s", "settle_step_ps"):
        assert name in printed
    assert (tmp_path / "agree_trace.csv").exists() and (tmp_path / "parameters.json").exists()


def test_two_run_fails_on_a_wrong_correction(tmp_path, monkeypatch):
    bench = step_run.TwoRun.__new__(step_run.TwoRun)
    Simulated.__init__(bench, tmp_path, None)
    monkeypatch.setattr(step_run.fit, "measure", lambda b, fitted, scope: fitted.update(
        {"band_250": 8, "vctrl_preset_v": 0.6}) or json_of_plan())
    monkeypatch.setattr(bench, "settle", lambda band, vctrl, path: (None, None, None, {}))
    monkeypatch.setattr(bench, "run_step", lambda band, vctrl: stepped_result(rise=-0.117))
    with pytest.raises(ValueError, match="wrong way"):
        bench.run()
