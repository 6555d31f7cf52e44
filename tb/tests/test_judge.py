# Logic bench judging tests

import collections
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import closed_loop  # noqa: E402
import judge  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "tests", "cases")
NS = 1e-9


def samples(times_ns, locks):
    return [(t * NS, lock) for t, lock in zip(times_ns, locks)]


def test_lock_time_takes_the_later_of_lock_and_settling():
    held = samples(range(0, 100, 10), [0, 0, 0, 1, 1, 1, 1, 1, 1, 1])
    errors = [(t * NS, e) for t, e in [(5, 300e-12), (25, 50e-12), (45, 30e-12), (55, 10e-12), (75, 5e-12)]]
    assert judge.lock_time(held, errors, 0.0) == pytest.approx(55 * NS)


def test_lock_time_when_settling_comes_first():
    held = samples(range(0, 100, 10), [0, 0, 0, 0, 0, 0, 1, 1, 1, 1])
    errors = [(t * NS, e) for t, e in [(5, 30e-12), (15, 10e-12), (35, 5e-12)]]
    assert judge.lock_time(held, errors, 0.0) == pytest.approx(60 * NS)


def test_lock_time_counts_from_start():
    held = samples(range(0, 100, 10), [0, 0, 0, 1, 1, 1, 1, 1, 1, 1])
    errors = [(t * NS, 1e-12) for t in (25, 35, 45)]
    assert judge.lock_time(held, errors, 20 * NS) == pytest.approx(10 * NS)


def test_lock_time_none_when_lock_falls_at_the_end():
    held = samples(range(0, 50, 10), [0, 1, 1, 1, 0])
    errors = [(t * NS, 1e-12) for t in (15, 25)]
    assert judge.lock_time(held, errors, 0.0) is None


def test_lock_time_none_when_the_error_is_large_at_the_end():
    held = samples(range(0, 50, 10), [0, 1, 1, 1, 1])
    errors = [(15 * NS, 1e-12), (35 * NS, -25e-12)]
    assert judge.lock_time(held, errors, 0.0) is None


def test_lock_time_sees_a_lag_as_well_as_a_lead():
    held = samples(range(0, 60, 10), [1, 1, 1, 1, 1, 1])
    for sign in (1, -1):
        errors = [(15 * NS, sign * 21e-12), (25 * NS, 0.0), (45 * NS, 0.0)]
        assert judge.lock_time(held, errors, 0.0) == pytest.approx(25 * NS)


def test_lock_time_refuses_an_empty_span():
    with pytest.raises(ValueError):
        judge.lock_time([], [], 0.0, 0.0)
    with pytest.raises(ValueError):
        judge.lock_time(samples([100], [1]), [], 0.0, 50 * NS)


def test_allowed_bands_nearest_and_next_in_both_orders():
    rising = [7.0e9 + 0.1e9 * k for k in range(16)]
    assert judge.allowed_bands(rising, 7.52e9) == {5, 6}
    assert judge.allowed_bands(rising, 7.58e9) == {5, 6}
    assert judge.allowed_bands(list(reversed(rising)), 7.52e9) == {9, 10}


def test_allowed_bands_at_the_ends():
    rising = [7.0e9 + 0.1e9 * k for k in range(16)]
    assert judge.allowed_bands(rising, 6.0e9) == {0, 1}
    assert judge.allowed_bands(rising, 9.0e9) == {14, 15}


def test_allowed_bands_refuses_garbage():
    with pytest.raises(ValueError):
        judge.allowed_bands([7e9, float("nan")], 7e9)
    with pytest.raises(ValueError):
        judge.allowed_bands([7e9], 7e9)


Row = collections.namedtuple("Row", ["time", "lock"])


def test_first_time_and_holds_from():
    rows = [Row(t * NS, lock) for t, lock in [(0, 0), (10, 1), (20, 1), (30, 0)]]
    assert judge.first_time(rows, lambda r: r.lock == 1) == pytest.approx(10 * NS)
    assert judge.first_time(rows, lambda r: r.lock == 0, 5 * NS) == pytest.approx(30 * NS)
    assert judge.first_time(rows, lambda r: r.lock == 2) is None
    assert judge.holds_from(rows, lambda r: r.lock == 1, 10 * NS, 20 * NS)
    assert not judge.holds_from(rows, lambda r: r.lock == 1, 10 * NS, 30 * NS)
    assert not judge.holds_from(rows, lambda r: r.lock == 1, 40 * NS, 50 * NS)


def test_count_failures_known_answer():
    lines = open(os.path.join(CASES, "logic_checks.txt")).readlines()
    failed, passed, misses = judge.count_failures(lines)
    assert (failed, passed) == (2, 3)
    assert misses == ["bank_slow cal_fail cal_fail 0", "vco_held_0p3_slow lock_drops never"]


def test_count_failures_refuses_garbled_and_empty():
    with pytest.raises(ValueError):
        judge.count_failures(open(os.path.join(CASES, "logic_checks_garbled.txt")).readlines())
    with pytest.raises(ValueError):
        judge.count_failures([])


def test_crashed_tests_from_results():
    assert closed_loop.crashed_tests(os.path.join(CASES, "logic_results.xml")) == ["logic_bank_fast"]


def test_crashed_tests_refuses_missing_and_empty(tmp_path):
    with pytest.raises(ValueError):
        closed_loop.crashed_tests(str(tmp_path / "none.xml"))
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='x'/></testsuites>")
    with pytest.raises(ValueError):
        closed_loop.crashed_tests(str(empty))


def test_read_figures_refuses_a_garbled_line(tmp_path):
    good = tmp_path / "good.jsonl"
    good.write_text('{"figure": "relock_us", "value": 0.9}\n\n')
    assert closed_loop.read_figures(str(good)) == [{"figure": "relock_us", "value": 0.9}]
    bad = tmp_path / "bad.jsonl"
    bad.write_text('{"figure": "relock_us", "value": 0.9\n')
    with pytest.raises(ValueError):
        closed_loop.read_figures(str(bad))
