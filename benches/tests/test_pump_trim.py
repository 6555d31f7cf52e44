# Pump trim bench

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import pump_trim  # noqa: E402


def lines(currents):
    """Deck lines for {code: (up, dn)} at vmid, with the ends of the sweep 1% apart."""
    text = ["Circuit: * Pump current at each trim code"]
    for code, (up, dn) in currents.items():
        text.append(f"trim {code} up_ua {up * 1.01:.6f} {up:.6f} {up * 0.99:.6f}")
        text.append(f"trim {code} dn_ua {dn * 0.99:.6f} {dn:.6f} {dn * 1.01:.6f}")
    return "\n".join(text) + "\n"


def counted(nominal=200.0, errors=None):
    """Up and down currents that follow the finger count, each code off by errors[code] percent."""
    errors = errors or {}
    return {k: (nominal * (4 + k) / 8 * (1 + errors.get(k, 0) / 100),) * 2 for k in range(8)}


@pytest.mark.parametrize("code, scale", [(0, 0.5), (2, 0.75), (4, 1.0), (7, 1.375)])
def test_finger_scale(code, scale):
    assert pump_trim.finger_scale(code) == scale


@pytest.mark.parametrize("code", [-1, 8, 3.0, True])
def test_finger_scale_refuses(code):
    with pytest.raises(ValueError, match="icp_trim"):
        pump_trim.finger_scale(code)


def test_read_currents():
    print("reading a deck's eight codes")
    found = pump_trim.read_currents(lines(counted()))
    assert sorted(found) == list(range(8))
    assert found[2]["up"] == pytest.approx((151.5, 150.0, 148.5))
    assert found[2]["dn"] == pytest.approx((148.5, 150.0, 151.5))


def test_read_currents_refuses_a_missing_code():
    text = "\n".join(l for l in lines(counted()).splitlines() if not l.startswith("trim 5 dn_ua"))
    with pytest.raises(ValueError, match="no dn current at trim 5"):
        pump_trim.read_currents(text)


def test_read_currents_refuses_a_garbled_line():
    text = lines(counted()).replace("trim 3 up_ua 176.75", "trim 3 up_ua 1x6.75")
    assert "1x6.75" in text
    with pytest.raises(ValueError, match="trim 3 up"):
        pump_trim.read_currents(text)


@pytest.mark.parametrize("value", ["nan", "-150.0", "0"])
def test_read_currents_refuses_a_current_that_is_not_positive(value):
    text = lines(counted()).replace("trim 6 up_ua 252.500000", f"trim 6 up_ua {value}")
    assert value in text
    with pytest.raises(ValueError, match="trim 6 up"):
        pump_trim.read_currents(text)


def test_read_currents_refuses_a_repeated_line():
    text = lines(counted()) + "trim 1 up_ua 126.25 125.0 123.75\n"
    with pytest.raises(ValueError, match="twice"):
        pump_trim.read_currents(text)


def test_read_currents_refuses_an_empty_log():
    with pytest.raises(ValueError, match="no up current at trim 0"):
        pump_trim.read_currents("ngspice stopped\n")


def test_figures_of_an_exact_finger_count():
    result = pump_trim.figures(pump_trim.read_currents(lines(counted())))
    assert result["icp_ua_0"] == pytest.approx(100.0)
    assert result["icp_ua_7"] == pytest.approx(275.0)
    assert result["scale_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # The sweep's ends sit 1% above and below in opposite senses: 2% apart
    assert result["mismatch_pct"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("errors, worst, code", [({0: 1.2, 7: -0.7}, 1.2, 0), ({0: 0.7, 7: -1.2}, 1.2, 7),
                                                  ({2: -3.0, 6: 2.0}, 3.0, 2), ({2: 2.0, 6: -3.0}, 3.0, 6)])
def test_figures_take_the_worst_code(errors, worst, code):
    print(f"codes off by {errors}")
    result = pump_trim.figures(pump_trim.read_currents(lines(counted(errors=errors))))
    assert result["scale_error_pct"] == pytest.approx(worst, rel=1e-5)
    assert result["scale_error_code"] == code
    for k, error in errors.items():
        assert result[f"scale_error_pct_{k}"] == pytest.approx(error, rel=1e-5)


def test_figures_take_the_nominal_code_as_reference():
    print("a nominal code 10% high makes every other code read low")
    result = pump_trim.figures(pump_trim.read_currents(lines(counted(errors={4: 10.0}))))
    assert result["scale_error_pct_4"] == pytest.approx(0.0, abs=1e-9)
    assert result["scale_error_pct_0"] == pytest.approx(100 / 1.1 - 100, rel=1e-5)


@pytest.mark.parametrize("first, second, code", [((210.0, 190.0), (200.0, 200.0), 4), ((200.0, 200.0), (210.0, 190.0), 5)])
def test_figures_take_the_worst_mismatch(first, second, code):
    currents = counted()
    scale = [pump_trim.finger_scale(k) for k in (4, 5)]
    currents[4] = tuple(c * scale[0] / 1.0 for c in first)
    currents[5] = tuple(c * scale[1] for c in second)
    text = "\n".join(f"trim {k} up_ua {u} {u} {u}\ntrim {k} dn_ua {d} {d} {d}" for k, (u, d) in currents.items())
    result = pump_trim.figures(pump_trim.read_currents(text))
    assert result["mismatch_pct"] == pytest.approx(10.0)
    assert result["mismatch_code"] == code


def test_deck_sets_each_code_once():
    text = pump_trim.deck("header.spice", "cells.spice", 1.2)
    assert text.count("\ndc vsweep") == 8
    assert "alter v_trim2 dc = 1.2\nalter v_trim1 dc = 0\nalter v_trim0 dc = 1.2" in text
    assert "alter v_trim2 dc = 0\nalter v_trim1 dc = 1.2\nalter v_trim0 dc = 1.2" in text
    assert 'echo "trim 6 up_ua' in text and 'echo "trim 6 dn_ua' in text
