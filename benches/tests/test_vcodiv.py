# VCO-and-divider bench helpers

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import loop  # noqa: E402
import vcodiv  # noqa: E402

STEP = 75e6


def bank(first, step=STEP, count=16):
    return [first + k * step for k in range(count)]


# Bands the search can keep


def test_search_outcomes_hold_the_plain_search():
    print("plain search result is among the outcomes")
    frequencies = bank(7.3e9)
    for reference in vcodiv.references(step=1e6):
        assert loop.search_band(frequencies, reference) in vcodiv.search_outcomes(frequencies, reference)


def test_target_far_from_a_count_edge_keeps_one_band():
    print("target 10 MHz above band 9, every count settled")
    frequencies = bank(8.0e9 - 9 * STEP + 10e6)
    assert vcodiv.search_outcomes(frequencies, 250e6) == {9}


def test_target_half_way_keeps_the_band_below_vmid():
    # Band 5 reads 509 or 510 of 512 (weighed 9 or 6), band 6 514 or 515: band 6, which locks below
    # vmid; with equal weights 510 against 514 ties and keeps band 5 too
    print("target half way between bands 5 and 6")
    frequencies = bank(8.0e9 - 5 * STEP - STEP / 2)
    assert vcodiv.search_outcomes(frequencies, 250e6) == {6}
    assert vcodiv.search_outcomes(frequencies, 250e6, above=1, below=1) == {5, 6}


def test_count_one_above_the_floor_moves_the_choice():
    # In the final pair's 512-count window band 4 reads 511 or 512 (weighed 3 or 0) and band 5 516
    # or 517, so band 4 always wins; with band 5 at 513 or 514 the plain search keeps band 5, and an
    # extra count on band 4 alone keeps band 4.
    print("one count of error keeps the lower band too")
    per_count = loop.RATIO * 250e6 / 512
    frequencies = [7.0e9 + k * STEP for k in range(16)]
    frequencies[4] = 511.5 * per_count
    frequencies[5] = 516.5 * per_count
    frequencies[6:] = [frequencies[5] + k * STEP for k in range(1, 11)]
    frequencies[:4] = [frequencies[4] - k * STEP for k in range(4, 0, -1)]
    assert loop.search_band(frequencies, 250e6) == 4
    assert vcodiv.search_outcomes(frequencies, 250e6) == {4}
    frequencies[5] = 513.7 * per_count
    assert loop.search_band(frequencies, 250e6) == 5
    assert vcodiv.search_outcomes(frequencies, 250e6) == {4, 5}


def test_kept_bands_over_the_reference_range():
    print("bands kept from 240 to 250 MHz on a 75 MHz bank")
    frequencies = bank(7.3e9 + 10e6)
    kept = vcodiv.kept_bands(frequencies, vcodiv.references())
    # 7.68 GHz lies at band 4.93 and 8.0 GHz at band 9.2, so 5 and 9 are the ends
    assert set(kept) == set(range(5, 10))
    # Bands 5 and 6 trade at 241.33 MHz, bands 8 and 9 at 248.36 MHz, each within a count
    assert max(kept[5]) == pytest.approx(241.33e6, abs=1.2e6)
    assert min(kept[9]) == pytest.approx(248.36e6, abs=1.2e6)
    assert min(kept[5]) == 240e6 and max(kept[9]) == pytest.approx(250e6)


def test_search_refuses_an_odd_bank():
    print("bank of 12 bands")
    with pytest.raises(ValueError):
        vcodiv.search_outcomes(bank(7.3e9, count=12), 250e6)


def test_references_cover_both_ends():
    print("reference sweep ends")
    values = vcodiv.references()
    assert values[0] == 240e6 and values[-1] == pytest.approx(250e6)
    assert len(values) == 201


# Drive and margins


def test_trial_frequency_on_each_side():
    print("trial frequencies 2% beyond each end")
    low = vcodiv.trial_frequency("low", 7.8e9, 7.9e9, 2.0)
    high = vcodiv.trial_frequency("high", 7.8e9, 7.9e9, 2.0)
    assert low == pytest.approx(7.8e9 / 1.02)
    assert high == pytest.approx(7.9e9 * 1.02)
    assert vcodiv.trial_frequency("low", 7.8e9, 7.9e9, -1.0) > 7.8e9
    with pytest.raises(ValueError):
        vcodiv.trial_frequency("middle", 7.8e9, 7.9e9, 1.0)


def test_centre_margin_of_each_side():
    print("centre of a 7.8 to 8.0 GHz span")
    assert vcodiv.centre_margin("low", 7.8e9, 8.0e9) == pytest.approx(100 * (7.8 / 7.9 - 1))
    assert vcodiv.centre_margin("high", 7.8e9, 8.0e9) == pytest.approx(100 * (7.9 / 8.0 - 1))
    for side in ("low", "high"):
        margin = vcodiv.centre_margin(side, 7.8e9, 8.0e9)
        assert vcodiv.trial_frequency(side, 7.8e9, 8.0e9, margin) == pytest.approx(7.9e9)
    with pytest.raises(ValueError):
        vcodiv.centre_margin("middle", 7.8e9, 8.0e9)


def test_tank_resistance_known_answer():
    print("VCO half-tank resistance at 7.84 GHz")
    assert vcodiv.tank_resistance(7.84e9) == pytest.approx(10 * 2 * math.pi * 7.84e9 * 0.66e-9 / 2)
    assert vcodiv.tank_resistance(7.84e9) == pytest.approx(162.5, abs=0.5)


def test_side_swing_takes_the_smaller_side():
    print("swing of unequal sides, both orders")
    time = np.linspace(0, 1e-9, 1001)
    big = 1.2 + 0.4 * np.sin(2 * math.pi * 8e9 * time)
    small = 1.2 - 0.3 * np.sin(2 * math.pi * 8e9 * time)
    for first, second in ((big, small), (small, big)):
        swing, middle = vcodiv.side_swing(time, first, second, 0.0, 1e-9)
        assert swing == pytest.approx(0.3, abs=1e-3)
        assert middle == pytest.approx(1.2, abs=2e-3)


def test_side_swing_refuses_an_empty_window():
    print("swing window outside the data")
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        vcodiv.side_swing(time, time, time, 2e-9, 3e-9)


# Margin search


FLOOR = 0.8


def truth(margins):
    calls = []

    def is_locked(key, margin):
        calls.append((key, margin))
        return margin <= margins[key]

    return is_locked, calls


@pytest.mark.parametrize("order", [0, 1])
def test_margin_search_finds_the_worst_in_both_orders(order):
    print(f"worst of 3.1% and 1.2%, order {order}")
    margins = {"a": 3.1, "b": 1.2}
    is_locked, _ = truth(margins)
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    for key in (["a", "b"] if order == 0 else ["b", "a"]):
        search.add(key)
    assert search.where == "b"
    assert 1.2 - 0.5 <= search.worst <= 1.2


def test_margin_search_skips_a_better_side_in_one_run():
    print("a better side costs one run")
    is_locked, calls = truth({"a": 1.0, "b": 4.0})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("a")
    before = len(calls)
    search.add("b")
    assert len(calls) == before + 1
    assert search.where == "a"


@pytest.mark.parametrize("order", [0, 1])
def test_margin_search_reads_a_negative_margin(order):
    print(f"span passes the lock edge by 0.3%, order {order}")
    is_locked, _ = truth({"a": 3.0, "b": -0.3})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    for key in (["a", "b"] if order == 0 else ["b", "a"]):
        search.add(key)
    assert search.where == "b"
    assert -0.3 - 0.1 <= search.worst <= -0.3


def test_margin_search_never_passes_the_span_centre():
    # The divider locks only between -0.5% and +1% of the low end; a trial past the centre would
    # meet the far edge, so the floor stops it
    print("trials stay between the span end and its centre")
    calls = []

    def is_locked(key, margin):
        calls.append(margin)
        return -0.5 <= margin <= 1.0 if key == "a" else margin <= 2.0

    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("b")
    search.add("a")
    assert min(calls) >= -FLOOR
    assert search.where == "a" and search.worst == pytest.approx(1.0, abs=0.15)


def test_margin_search_stops_at_its_limits():
    print("locked at the top, unlocked at the floor")
    is_locked, _ = truth({"a": 20.0})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("a")
    assert search.worst == vcodiv.MARGIN_TOP
    is_locked, _ = truth({"a": -20.0})
    search = vcodiv.MarginSearch(is_locked, lambda key: -FLOOR)
    search.add("a")
    assert search.worst == -FLOOR


# Settled swing


def tank(amplitude, middle=1.1, stop=8.5e-9, hertz=8e9):
    """Both tank nodes, amplitude a function of time; 400 samples a nanosecond."""
    time = np.linspace(0, stop, int(stop * 400e9) + 1)
    peak = amplitude(time)
    wave = np.sin(2 * math.pi * hertz * time)
    return time, middle + peak * wave, middle - peak * wave


def test_settled_swing_known_answer():
    print("steady 0.256 V a side about 1.10 V")
    time, positive, negative = tank(lambda t: np.full_like(t, 0.256))
    swing, middle, change = vcodiv.settled_swing(time, positive, negative)
    assert swing == pytest.approx(0.256, abs=1e-3)
    assert middle == pytest.approx(1.1, abs=2e-3)
    assert abs(change) < 1e-3


@pytest.mark.parametrize("order", [0, 1])
def test_settled_swing_takes_the_smaller_side_in_both_orders(order):
    print(f"sides of 0.30 and 0.22 V, order {order}")
    time = np.linspace(0, 8.5e-9, 3401)
    wave = np.sin(2 * math.pi * 8e9 * time)
    sides = [1.1 + 0.30 * wave, 1.1 - 0.22 * wave]
    if order:
        sides.reverse()
    swing, _, _ = vcodiv.settled_swing(time, *sides)
    assert swing == pytest.approx(0.22, abs=1e-3)


@pytest.mark.parametrize("start, end", [(0.290, 0.256), (0.200, 0.256)])
def test_settled_swing_refuses_a_swing_still_moving(start, end):
    # The finding's case: 0.29 V after a full-tail start, 0.256 V once the control has settled
    print(f"swing moving from {start} to {end} V over the run")
    time, positive, negative = tank(lambda t: start + (end - start) * t / 8.5e-9)
    with pytest.raises(ValueError, match="not settled"):
        vcodiv.settled_swing(time, positive, negative)


def test_settled_swing_tolerance_edge():
    # Windows of 2 ns: 2 mV a nanosecond moves them 4 mV apart, settled; 3 mV a nanosecond, 6 mV: not
    print("slow drifts either side of the 5 mV tolerance")
    assert vcodiv.SETTLE_WINDOW == pytest.approx(2e-9) and vcodiv.SETTLE_TOLERANCE == pytest.approx(5e-3)
    time, positive, negative = tank(lambda t: 0.25 + 2e6 * t, stop=10e-9)
    swing, _, change = vcodiv.settled_swing(time, positive, negative)
    assert change == pytest.approx(4e-3, abs=0.3e-3)
    assert swing == pytest.approx(0.25 + 2e6 * 10e-9, abs=1e-3)
    time, positive, negative = tank(lambda t: 0.25 - 3e6 * t, stop=10e-9)
    with pytest.raises(ValueError, match="not settled"):
        vcodiv.settled_swing(time, positive, negative)


def test_settled_swing_refuses_a_garbled_wave():
    print("a NaN in the last window, a short side, a run too short")
    time, positive, negative = tank(lambda t: np.full_like(t, 0.25))
    broken = positive.copy()
    broken[-5] = float("nan")
    with pytest.raises(ValueError, match="non-finite"):
        vcodiv.settled_swing(time, broken, negative)
    with pytest.raises(ValueError, match="length"):
        vcodiv.settled_swing(time, positive[:-3], negative)
    time, positive, negative = tank(lambda t: np.full_like(t, 0.25), stop=3.5e-9)
    with pytest.raises(ValueError, match="too short"):
        vcodiv.settled_swing(time, positive, negative)


# Decks of VCO runs


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.26")
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    return vcodiv.Bench()


PRESET = {"xclock.xvco.tg": 0.6489, "xclock.xvco.pk": 0.7012, "ivr_vco": 0.6620}


def test_probe_deck_presets_the_tail_gate(bench):
    print("probe deck at 1.26 V")
    deck = bench.clock_deck([("probe_b8", 8, 0.63)], ["v(xclock.vco_p)"], "probe")
    offset, slope = vcodiv.TAIL_GATE_PRESET
    assert (f".ic v(xclock.vco_p)=1.2800 v(xclock.vco_n)=1.2400 v(xclock.xvco.tg)={offset + slope * 1.26:.4f}"
            in deck)
    assert "i_kick_vco xclock.vco_p xclock.vco_n pulse(0 0 " in deck
    assert f"tran 1p {vcodiv.PROBE_STOP} 0" in deck
    assert "alter v_vctrl = 0.63" in deck


def test_settled_deck_takes_the_probe_state(bench):
    print("settled deck preset to a probe's last nanosecond")
    deck = bench.clock_deck([("run_b15", 15, 0.88)], ["v(xclock.vco_p)"], "settled", PRESET)
    assert (".ic v(xclock.vco_p)=1.2800 v(xclock.vco_n)=1.2400 v(xclock.xvco.tg)=0.6489 v(xclock.xvco.pk)=0.7012 "
            "v(ivr_vco)=0.6620") in deck
    assert f"tran 1p {vcodiv.SETTLED_STOP} 0" in deck
    assert "alter v_vctrl = 0.88" in deck


def test_settled_deck_refuses_a_missing_preset(bench):
    print("settled deck without a preset, with one net short, and a start with one")
    with pytest.raises(ValueError):
        bench.clock_deck([("run_b15", 15, 0.88)], ["v(xclock.vco_p)"], "settled")
    short = dict(PRESET)
    del short["ivr_vco"]
    with pytest.raises(ValueError, match="ivr_vco"):
        bench.clock_deck([("run_b15", 15, 0.88)], ["v(xclock.vco_p)"], "settled", short)
    with pytest.raises(ValueError):
        bench.clock_deck([("start_b15", 15, 0.88)], ["v(xclock.vco_p)"], "start", PRESET)


def test_control_state_known_answer():
    print("mean over the last nanosecond of a settling gate")
    time = np.linspace(0, 6.5e-9, 651)
    waves = {"time": time, "xclock.xvco.tg": 0.649 + 0.02 * np.exp(-time / 1e-9),
             "xclock.xvco.pk": np.full_like(time, 0.70), "ivr_vco": np.where(time > 5.5e-9, 0.662, 0.60)}
    state = vcodiv.control_state(waves)
    assert state["xclock.xvco.tg"] == pytest.approx(0.649 + 0.02 * np.exp(-6.0), abs=2e-4)
    assert state["xclock.xvco.pk"] == pytest.approx(0.70)
    assert state["ivr_vco"] == pytest.approx(0.662, abs=1e-3)


def test_control_state_refuses_a_missing_or_garbled_net():
    print("no pk wave, a NaN in the gate's last nanosecond")
    time = np.linspace(0, 6.5e-9, 651)
    waves = {"time": time, "xclock.xvco.tg": np.full_like(time, 0.65), "ivr_vco": np.full_like(time, 0.66)}
    with pytest.raises(ValueError, match="xclock.xvco.pk"):
        vcodiv.control_state(waves)
    waves["xclock.xvco.pk"] = np.full_like(time, 0.70)
    waves["xclock.xvco.tg"][-3] = float("nan")
    with pytest.raises(ValueError, match="xclock.xvco.tg"):
        vcodiv.control_state(waves)


def test_start_deck_keeps_the_full_tail(bench):
    print("full-tail start deck")
    deck = bench.clock_deck([("start_b15", 15, 0.88)], ["v(xclock.vco_p)"], "start")
    assert ".ic" not in deck
    assert f"i_kick_vco xclock.vco_p xclock.vco_n pulse(0 {vcodiv.START_KICK:.4g} " in deck
    assert "let start_until = 5e-09\nstop when time > $&start_until\ntran 1p 1.2e-08 0 4e-12" in deck
    assert "start_b15: the tank still rises" in deck
    assert f"v_en_rf en_rf_drive 0 {bench.vdd}" in deck


def test_start_transient_known_lines():
    print("pause at 5 ns, judge the last 1 ns at 0.9 mV, go on to 12 ns")
    lines = vcodiv.start_transient("start_b3").splitlines()
    assert lines[0] == "let start_until = 5e-09"
    assert lines[2] == "tran 1p 1.2e-08 0 4e-12"
    assert "  let start_from = start_until - 1e-09" in lines
    assert "  meas tran start_late_n max v(xclock.vco_n) from=$&start_from to=$&start_until" in lines
    assert "  meas tran start_early_p max v(xclock.vco_p) from=0 to=$&start_from" in lines
    judge = [line for line in lines if line.startswith("  if ")]
    assert judge == ["  if (start_late_p > start_early_p + 0.0009 | start_late_n > start_early_n + 0.0009) "
                     "& start_until < 1.15e-08"]
    assert "    let start_until = start_until + 1e-09" in lines
    assert lines[-1] == "delete all"


def test_start_transient_refuses_a_misfit():
    print("first check after the last, a zero step, a tail longer than the first pause")
    with pytest.raises(ValueError):
        vcodiv.start_transient("x", first=12e-9, last=5e-9)
    with pytest.raises(ValueError):
        vcodiv.start_transient("x", check=0)
    with pytest.raises(ValueError):
        vcodiv.start_transient("x", tail=6e-9)


def test_deck_refuses_an_unknown_kind(bench):
    print("deck of kind warm")
    with pytest.raises(ValueError):
        bench.clock_deck([("run_b1", 1, 0.6)], ["v(xclock.vco_p)"], "warm")


def fake_starts(bench, peaks, drop=None, rising=(), never=(), stopped_rising=()):
    """Replace the clock path by waves whose gate peaks at peaks[band].

    A rising band's start goes on to 9 ns and flattens there; a band in never still grows at 12 ns;
    a band in stopped_rising ends at 5 ns with its tank still growing.
    """
    device = vcodiv.stress.Device("xclock.xvco.xm2", "sg13_lv_nmos", "vco_core",
                                  {"d": "n", "g": "p", "s": "t", "b": "0"})
    calls = []

    def clock_runs(name, runs, mode="settled"):
        calls.append((name, mode, [band for _, band, _ in runs]))
        results = {}
        for run, band, vctrl in runs:
            assert vctrl == pytest.approx(bench.vmid + vcodiv.CONTROL_SPAN)
            stop = 9e-9 if band in rising else 12e-9 if band in never else vcodiv.START_STOP
            time = np.linspace(0, stop, 181)
            if band in never or band in stopped_rising:
                envelope = time / stop
            else:
                envelope = np.minimum(time / (0.6 * stop), 1.0)
            waves = {"time": time, "n": np.full_like(time, 0.5), "t": np.full_like(time, 0.3),
                     "p": np.full_like(time, 1.0),
                     "xclock.vco_p": 1.1 + 0.3 * envelope, "xclock.vco_n": 1.1 + 0.3 * envelope}
            waves["p"][140] = peaks[band]
            if band == drop:
                del waves["p"]
            results[run] = {"hertz": 8e9, "waves": ([device], waves)}
        return results

    bench.clock_runs = clock_runs
    return calls


@pytest.mark.parametrize("order", [0, 1])
def test_start_stress_reads_every_band(bench, order):
    print(f"sixteen full-tail starts, band 12 highest, order {order}")
    peaks = {band: 1.50 + 0.005 * (band if order == 0 else 15 - band) for band in range(16)}
    peaks[12] = 1.599
    calls = fake_starts(bench, peaks)
    starts = bench.start_stress()
    assert sorted(starts) == list(range(16))
    assert calls == [("start", "start", list(range(16)))]
    band, reading = vcodiv.stress.worst_over_bands(starts, range(16))
    assert band == 12 and reading[0] == pytest.approx(1.599) and reading[2] == "gb"
    assert starts[0][0] == pytest.approx(peaks[0])
    assert bench.starts_longer == 0


def test_start_stress_reads_a_band_that_went_on(bench):
    print("band 0 still rose at 5 ns and went on to 9 ns in the same deck")
    peaks = {band: 1.5 for band in range(16)}
    peaks[0] = 1.55
    calls = fake_starts(bench, peaks, rising=(0,))
    starts = bench.start_stress()
    assert calls == [("start", "start", list(range(16)))]
    assert starts[0][0] == pytest.approx(1.55)
    assert bench.starts_longer == 1


def test_start_stress_fails_on_a_band_that_never_stops_rising(bench):
    print("band 0 still rises at 12 ns")
    fake_starts(bench, {band: 1.5 for band in range(16)}, never=(0,))
    with pytest.raises(ValueError, match="band 0 still rises"):
        bench.start_stress()


def test_start_stress_fails_on_a_start_that_ended_rising(bench):
    print("band 4's start ended at 5 ns with its tank still rising")
    fake_starts(bench, {band: 1.5 for band in range(16)}, stopped_rising=(4,))
    with pytest.raises(ValueError, match="start_b4: the start ended at 5.00 ns"):
        bench.start_stress()


def test_start_stress_fails_on_a_missing_wave(bench):
    print("band 7's gate wave is missing")
    fake_starts(bench, {band: 1.5 for band in range(16)}, drop=7)
    with pytest.raises(ValueError, match="no waveform"):
        bench.start_stress()


# Whether a start has reached its peak


def start_tank(envelope, stop=5e-9):
    time = np.linspace(0, stop, 2001)
    wave = np.sin(2 * math.pi * 8e9 * time)
    peak = envelope(time)
    return time, 1.1 + peak * wave, 1.1 - peak * wave


def test_still_rising_known_answers():
    print("growing, overshooting and flat starts")
    time, positive, negative = start_tank(lambda t: 0.5 * t / 5e-9)
    assert vcodiv.still_rising(time, positive, negative)
    time, positive, negative = start_tank(lambda t: 0.49 * np.exp(-((t - 1.8e-9) / 1e-9) ** 2) + 0.25)
    assert not vcodiv.still_rising(time, positive, negative)
    time, positive, negative = start_tank(lambda t: np.minimum(t / 2e-9, 1.0) * 0.3)
    assert not vcodiv.still_rising(time, positive, negative)


@pytest.mark.parametrize("order", [0, 1])
def test_still_rising_reads_either_node(order):
    print(f"only one node still rises, order {order}")
    time, flat, _ = start_tank(lambda t: np.full_like(t, 0.3))
    rising = 1.1 + 0.3 * t_ramp(time)
    sides = (flat, rising) if order == 0 else (rising, flat)
    assert vcodiv.still_rising(time, *sides)


def t_ramp(time):
    return time / time[-1]


def test_still_rising_refuses_a_garbled_wave():
    print("a NaN, a short side, a run shorter than its tail")
    time, positive, negative = start_tank(lambda t: np.full_like(t, 0.3))
    broken = positive.copy()
    broken[10] = float("nan")
    with pytest.raises(ValueError):
        vcodiv.still_rising(time, broken, negative)
    with pytest.raises(ValueError):
        vcodiv.still_rising(time, positive[:-1], negative)
    with pytest.raises(ValueError):
        vcodiv.still_rising(time[:5] * 1e-3, positive[:5], negative[:5])


# Drive for the ILFD sweep


def end(swing, hertz=7.9e9, middle=1.1):
    return {"swing": swing, "hertz": hertz, "middle": middle, "vctrl": 0.35}


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_drive_in_both_orders(order):
    print(f"bands 11 and 13, the smallest swing 0.221 V on band 13's low end, order {order}")
    spans = {11: [end(0.240), end(0.251)], 13: [end(0.221), end(0.262)]}
    if order:
        spans = dict(reversed(list(spans.items())))
        spans[13].reverse()
    band, found = vcodiv.smallest_drive(spans)
    assert band == 13 and found["swing"] == pytest.approx(0.221)


def test_smallest_drive_fails_on_a_missing_end_or_swing():
    print("a band with one end, a band without a swing, no bands")
    with pytest.raises(ValueError, match="span ends"):
        vcodiv.smallest_drive({11: [end(0.24)]})
    broken = end(0.24)
    del broken["swing"]
    with pytest.raises(ValueError, match="settled swing"):
        vcodiv.smallest_drive({11: [end(0.24), broken]})
    with pytest.raises(ValueError, match="settled swing"):
        vcodiv.smallest_drive({11: [end(0.24), end(float("nan"))]})
    with pytest.raises(ValueError):
        vcodiv.smallest_drive({})


# Bound of the margin row


def test_row_bound_known_answer(tmp_path):
    print("divider_margin at 1.5 beside another row")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "stress"\nmax = 1.6\n\n[[spec]]\nname = "divider_margin"\nmin = 1.5\n')
    assert vcodiv.row_bound(path=str(path)) == pytest.approx(1.5)
    assert vcodiv.row_bound() == pytest.approx(1.5)


def test_row_bound_refuses_a_missing_or_garbled_row(tmp_path):
    print("no row, two rows, a max only, a string")
    path = tmp_path / "limits.toml"
    for text in ('[[spec]]\nname = "stress"\nmax = 1.6\n',
                 '[[spec]]\nname = "divider_margin"\nmin = 1.5\n[[spec]]\nname = "divider_margin"\nmin = 2\n',
                 '[[spec]]\nname = "divider_margin"\nmax = 1.5\n',
                 '[[spec]]\nname = "divider_margin"\nmin = "1.5"\n'):
        path.write_text(text)
        with pytest.raises(ValueError):
            vcodiv.row_bound(path=str(path))
    path.write_text("[[spec]\nname = ")
    with pytest.raises(Exception):
        vcodiv.row_bound(path=str(path))


# Clock path without the last three halving stages


CLOCK = """* Curlew clock path

.subckt curlew_clock vdd vss en_vco en_div en_out vctrl rst fb
xvco vdd vss en_vco vctrl vco_p vco_n vco_core
xilfd_buf vdd vss en_div ilfd_p ilfd_n div_clk ilfd_buf
xdiv16 vdd vss div_clk rst fb div16
.ends curlew_clock
"""


def test_clock_head_keeps_the_first_stage(tmp_path):
    print("curlew_clock with a div16 call becomes clock_head with one tspc_div2")
    path = tmp_path / "clock.spice"
    path.write_text(CLOCK)
    text = vcodiv.clock_head(str(path))
    assert ".subckt clock_head vdd vss en_vco en_div en_out vctrl rst fb" in text
    assert "xdiv1 vdd vss div_clk rst fb tspc_div2" in text
    assert "div16" not in text and "curlew_clock" not in text.split("\n", 1)[1]
    assert "xvco vdd vss en_vco vctrl vco_p vco_n vco_core" in text
    assert text.rstrip().endswith(".ends clock_head")


def test_clock_head_of_the_project_parses():
    print("the project's curlew_clock: every stress cell, one halving stage")
    subcircuits, calls = vcodiv.stress.parse(vcodiv.clock_head())
    inner = subcircuits["clock_head"][1]
    assert [c for c in inner if c[2] == "tspc_div2"] == [("xdiv1", ["vdd", "vss", "div_clk", "rst", "fb"], "tspc_div2")]
    assert {c[2] for c in inner} >= set(vcodiv.CELLS)
    assert not [c for c in inner if c[2] == "div16"]


@pytest.mark.parametrize("change", ["no call", "two calls", "no subcircuit", "short call", "second subcircuit"])
def test_clock_head_refuses_a_garbled_clock_path(tmp_path, change):
    print(f"clock path with {change}")
    text = {"no call": CLOCK.replace("xdiv16 vdd vss div_clk rst fb div16\n", ""),
            "two calls": CLOCK.replace("xdiv16", "xdiv16 vdd vss div_clk rst q0 div16\nxdiv16b"),
            "no subcircuit": CLOCK.replace(".subckt curlew_clock", ".subckt clock_path"),
            "short call": CLOCK.replace("rst fb div16", "fb div16"),
            "second subcircuit": CLOCK + ".subckt spare a b\n.ends spare\n"}[change]
    path = tmp_path / "clock.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        vcodiv.clock_head(str(path))
    with pytest.raises(OSError):
        vcodiv.clock_head(str(tmp_path / "none.spice"))


def test_clock_deck_holds_the_short_path(bench):
    print("a probe deck defines clock_head and includes no div16")
    deck = bench.clock_deck([("probe_b8", 8, 0.63)], ["v(xclock.vco_p)"], "probe")
    assert ".subckt clock_head" in deck and "xdiv1 vdd vss div_clk rst fb tspc_div2" in deck
    assert "div16" not in deck and "curlew_clock.spice" not in deck
    assert deck.count("xclock vdd 0 en_rf") == 1 and "fb clock_head" in deck


# Order of the sides


def test_side_order_takes_the_map_edges_first():
    print("bands 11 to 15 and 4 to 9 against the map")
    order = vcodiv.side_order([11, 12, 13, 14, 15])
    assert order[:3] == [(13, "low"), (12, "high"), (15, "high")]
    assert sorted(order) == sorted((b, s) for b in range(11, 16) for s in ("low", "high"))
    order = vcodiv.side_order([9, 8, 7, 6, 5, 4])
    assert order[:3] == [(6, "low"), (5, "high"), (9, "high")]
    assert len(order) == 12 and len(set(order)) == 12


def test_side_order_takes_the_kept_ends_next():
    print("bands 11 to 15 and 4 to 9: the lowest kept band's low side comes fourth")
    assert vcodiv.side_order([11, 12, 13, 14, 15])[3] == (11, "low")
    assert vcodiv.side_order([4, 5, 6, 7, 8, 9])[3] == (4, "low")
    order = vcodiv.side_order([7, 8])
    assert order[:2] == [(7, "low"), (8, "high")] and len(order) == 4


def test_side_order_refuses_no_band_or_a_band_off_the_map():
    print("no band, band 16")
    with pytest.raises(ValueError):
        vcodiv.side_order([])
    with pytest.raises(ValueError):
        vcodiv.side_order([14, 16])


# Whole run against a faked clock path and divider


def fake_run(bench, margins, kept=(11, 12, 13)):
    """Stub every simulation: the divider locks at a side while margin <= margins[(band, side)]."""
    log = {"spans": [], "trials": 0, "starts": 0, "rest": 0}
    device = vcodiv.stress.Device("xclock.xvco.xm2", "sg13_lv_nmos", "vco_core",
                                  {"d": "n", "g": "p", "s": "t", "b": "0"})

    def search():
        return {band: [240e6] for band in kept}, {}

    def span(band):
        log["spans"].append(band)
        hertz = 7.9e9 + 0.06e9 * (band - 12)
        return [{"hertz": hertz - 0.03e9, "swing": 0.24, "middle": 1.1, "locked": True, "vctrl": 0.38},
                {"hertz": hertz + 0.03e9, "swing": 0.25, "middle": 1.1, "locked": True, "vctrl": 0.88}], []

    def divider_locked(name, divider_band, hertz, swing, middle):
        log["trials"] += 1
        band, side = int(name.split("_")[1][1:]), name.split("_")[2]
        ends = span(band)[0]
        log["spans"].pop()
        edge = ends[0]["hertz"] if side == "low" else ends[1]["hertz"]
        margin = 100 * (edge / hertz - 1) if side == "low" else 100 * (hertz / edge - 1)
        return margin <= margins[(band, side)]

    def start_stress():
        log["starts"] += 1
        for cell in vcodiv.CELLS:
            bench.stress[cell] = (1.4, device, "gb", "start_b15")
        return {band: (1.4 + 0.001 * band, device, "gb", 1e-9) for band in range(16)}

    def clock_runs(name, runs, mode="settled", preset=None):
        log["rest"] += 1
        return {name: {"waves": ([device], {})}}

    bench.search, bench.span, bench.divider_locked = search, span, divider_locked
    bench.start_stress, bench.clock_runs = start_stress, clock_runs
    bench.note_stress = lambda found, waves, run: None
    bench.cpu = lambda: 0.0
    return log


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


@pytest.mark.parametrize("order", [0, 1])
def test_run_stops_under_the_bound_without_stress(bench, capsys, order):
    print(f"band 13 low at 0.6% (order {order}): stop after one band, no stress figure")
    margins = {(b, s): 5.0 for b in (11, 12, 13) for s in ("low", "high")}
    margins[(13, "low") if order == 0 else (12, "high")] = 0.6
    log = fake_run(bench, margins)
    bench.run()
    figures = printed(capsys)
    assert figures["margin_pct"] < 1.5
    assert figures["margin_pct"] == pytest.approx(0.6, abs=0.26)
    assert figures["margin_band"] == (13 if order == 0 else 12)
    assert figures["margin_side_high"] == order
    assert figures["bands_measured"] == (1 if order == 0 else 2) and figures["bands_kept"] == 3
    assert log["starts"] == 0 and log["rest"] == 0
    assert not any(name.startswith("stress") for name in figures)


def test_run_passing_measures_every_band_and_stress(bench, capsys):
    print("every side at 2.5% or more: every band, the starts and the start from rest")
    margins = {(b, s): 2.5 + 0.5 * (b - 11) + (1 if s == "high" else 0) for b in (11, 12, 13) for s in ("low", "high")}
    log = fake_run(bench, margins)
    bench.run()
    figures = printed(capsys)
    assert 2.5 - 0.5 <= figures["margin_pct"] <= 2.5
    assert figures["margin_band"] == 11 and figures["margin_side_high"] == 0
    assert figures["bands_measured"] == 3 and sorted(log["spans"]) == [11, 12, 13]
    assert log["starts"] == 1 and log["rest"] == 1
    assert figures["stress_v"] == pytest.approx(1.4) and figures["stress_start_band"] == 15


@pytest.mark.parametrize("missed", [["low_b13"], ["high_b13"], ["low_b13", "high_b13"]])
def test_run_reads_a_dead_divider_only_when_both_ends_miss(bench, capsys, missed):
    print(f"first band misses {', '.join(missed)}, and its centre does not lock")
    margins = {(b, s): -5.0 for b in (11, 12, 13) for s in ("low", "high")}
    log = fake_run(bench, margins)
    span = bench.span

    def span_missing(band):
        ends, _ = span(band)
        return ends, list(missed)

    def divider_locked(name, divider_band, hertz, swing, middle):
        if name.startswith("centre_"):
            log["trials"] += 1
            return False
        return locked(name, divider_band, hertz, swing, middle)

    locked = bench.divider_locked
    bench.span, bench.divider_locked = span_missing, divider_locked
    bench.run()
    figures = printed(capsys)
    if len(missed) == 2:
        assert figures["margin_pct"] == vcodiv.NO_LOCK_PCT and log["trials"] == 1
    else:
        # Seek the edge no further in than the span's centre, and stop under the bound
        assert figures["margin_pct"] == pytest.approx(vcodiv.centre_margin("low", 7.9e9 + 0.06e9 - 0.03e9,
                                                                          7.9e9 + 0.06e9 + 0.03e9), abs=1e-5)
        assert figures["margin_band"] == 13 and log["trials"] == 2
    assert log["spans"] == [13] and log["starts"] == 0


def test_run_fails_on_a_missing_bound(bench, monkeypatch, tmp_path):
    print("no limits file: the run stops before any simulation")
    monkeypatch.setattr(vcodiv, "LIMITS", str(tmp_path / "none.toml"))
    monkeypatch.setattr(vcodiv.row_bound, "__defaults__", (vcodiv.MARGIN_ROW, str(tmp_path / "none.toml")))
    log = fake_run(bench, {})
    with pytest.raises(OSError):
        bench.run()
    assert log["spans"] == [] and log["trials"] == 0


# Guess of an unprobed band


def test_band_guess_known_answers():
    print("one probed band, two on either side, two below")
    assert vcodiv.band_guess({8: 7.9e9}, 10) == pytest.approx(7.9e9 * 1.008 ** 2)
    assert vcodiv.band_guess({8: 7.9e9}, 6) == pytest.approx(7.9e9 / 1.008 ** 2)
    assert vcodiv.band_guess({8: 7.9e9, 12: 8.2e9}, 10) == pytest.approx(8.05e9)
    assert vcodiv.band_guess({12: 8.2e9, 8: 7.9e9, 0: 7.0e9}, 14) == pytest.approx(8.35e9)
    assert vcodiv.band_guess({8: 7.9e9, 4: 7.6e9, 12: 8.2e9}, 5) == pytest.approx(7.675e9)


def test_band_guess_refuses_nothing_or_a_garbled_probe():
    print("no probe, a NaN, a string")
    with pytest.raises(ValueError):
        vcodiv.band_guess({}, 3)
    with pytest.raises(ValueError):
        vcodiv.band_guess({8: float("nan")}, 3)
    with pytest.raises(ValueError):
        vcodiv.band_guess({8: 7.9e9, 12: "8.2e9"}, 3)


@pytest.mark.parametrize("first, step", [(6.8933e9, 0.0105), (7.25e9, 0.0085), (7.41e9, 0.0075)])
def test_search_keeps_what_a_whole_bank_keeps(bench, first, step):
    print(f"bank from {first / 1e9:.3f} GHz by {step:.2%}: the kept bands of the whole bank, fewer probes")
    frequencies = [first * (1 + step) ** k for k in range(16)]
    decks = []

    def clock_runs(name, runs, mode="settled", preset=None):
        assert mode == "probe"
        decks.append([band for _, band, _ in runs])
        time = np.linspace(0, vcodiv.PROBE_STOP, 451)
        state = {net: np.full_like(time, 0.6) for net in vcodiv.PRESET_NETS}
        return {run: {"hertz": frequencies[band], "waves": ([], dict(state, time=time))} for run, band, _ in runs}

    bench.clock_runs = clock_runs
    kept, measured = bench.search()
    whole = vcodiv.kept_bands(frequencies, vcodiv.references())
    assert kept == whole
    assert decks[0] == [8]
    probed = [band for deck in decks for band in deck]
    assert len(probed) == len(set(probed)) and len(probed) <= 10
    assert set(kept) <= set(measured) and set(bench.presets) == set(measured)
