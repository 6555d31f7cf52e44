# Tuning check tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import tuning_check  # noqa: E402

NS = 1e-9


def test_windows_end_before_the_run():
    print("placing the held run's windows")
    windows = tuning_check.check_windows(40 * NS)
    assert len(windows) == 17
    assert windows[0] == pytest.approx((5 * NS, 7 * NS))
    assert windows[-1][1] == pytest.approx(39 * NS)
    assert all(b[0] == pytest.approx(a[1]) for a, b in zip(windows, windows[1:]))


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_reading_of_a_creeping_run(sign):
    print(f"reading a run that creeps {'down' if sign > 0 else 'up'} to 7.99425 GHz")
    values = [7.99425e9 + sign * 10e6 * 0.7 ** k for k in range(13)]
    final, lowest, last = tuning_check.settled_reading(values)
    assert final == pytest.approx(7.99425e9, rel=1e-9)
    assert lowest == min(values) and last == values[-1]


@pytest.mark.parametrize("values, match", [([8e9] * 4, "need 5"),
                                           ([8e9, 8.01e9, 8.02e9, 8.03e9, 8.04e9], "not settling"),
                                           ([8e9, float("nan"), 8e9, 8e9, 8e9], "not finite")])
def test_settled_reading_refuses(values, match):
    print(f"refusing windows {values}")
    with pytest.raises(ValueError, match=match):
        tuning_check.settled_reading(values)


def test_arguments_are_needed(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["tuning_check.py", "--band=15"])
    assert tuning_check.argument("band") == "15"
    with pytest.raises(ValueError, match="--vctrl"):
        tuning_check.argument("vctrl")
