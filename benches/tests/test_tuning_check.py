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


def test_step_list_orders_and_refuses():
    assert tuning_check.step_list("5e-13,4e-12,1e-12") == [4e-12, 1e-12, 5e-13]
    for text in ("", "4e-12,0", "4e-12,-1e-12", "1e-9", "4ps"):
        with pytest.raises(ValueError):
            tuning_check.step_list(text)


def test_step_readings_take_each_run_to_one_tank():
    # Band 9 held at 0.53 V for 20 ns in the fit's tank deck at fast_hot_high (ff, 1.26 V, 125 C,
    # commit c33eb86): the last window read 7.943791 GHz at a 4 ps step and 7.969706 GHz at 0.5 ps,
    # 0.33% apart; taken back they agree within 30 ppm.
    readings = tuning_check.step_readings([4e-12, 0.5e-12], [7.943791e9, 7.969706e9])
    (_, read_coarse, tank_coarse), (_, read_fine, tank_fine) = readings
    print(f"read {read_coarse / 1e9:.6f} and {read_fine / 1e9:.6f} GHz, tank {tank_coarse / 1e9:.6f} and "
          f"{tank_fine / 1e9:.6f} GHz")
    assert read_fine / read_coarse - 1 == pytest.approx(3.26e-3, rel=0.01)
    assert tank_coarse == pytest.approx(tank_fine, rel=3e-5)
    assert tank_coarse > tank_fine > read_fine
    with pytest.raises(ValueError, match="2 steps but 1"):
        tuning_check.step_readings([4e-12, 0.5e-12], [7.9e9])
