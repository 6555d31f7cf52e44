"""Device stress tests."""

import numpy as np
import pytest

from model import stress

CELL = """* test cell
.subckt pair vdd vss a b bias
XM1 a b tail vss sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
XM2 vdd a b vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XR1 tail vss vss rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
.subckt wrapper vdd vss a b
xp vdd vss a b 0 pair
.ends
"""
TOP = """* test top
xw vdd 0 n1 n2 wrapper
"""
TIME = np.linspace(0, 1e-9, 11)


def parsed(cells=("pair",), text=CELL + TOP):
    subcircuits, top = stress.parse(text)
    return stress.devices(subcircuits, top, cells)


def ramp(peak_at, peak, base=0.0):
    """A wave at base with one peak at sample peak_at."""
    value = np.full_like(TIME, base)
    value[peak_at] = peak
    return value


def waves(**nets):
    result = {"time": TIME}
    result.update({k.replace("_", "."): v for k, v in nets.items()})
    return result


def test_nets_follow_the_hierarchy():
    print("hierarchical nets of two devices")
    found = {d.name: d for d in parsed()}
    assert set(found) == {"xw.xp.xm1", "xw.xp.xm2"}
    assert found["xw.xp.xm1"].nets == {"d": "n1", "g": "n2", "s": "xw.xp.tail", "b": "0"}
    assert found["xw.xp.xm2"].nets == {"d": "vdd", "g": "n1", "s": "n2", "b": "vdd"}
    assert stress.nets(found.values()) == ["n1", "n2", "vdd", "xw.xp.tail"]


def nmos_only():
    return [d for d in parsed() if d.name == "xw.xp.xm1"]


# Each pair picked in turn, the runner-up unequal, in both orders

@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("pair, expected", [("gd", 1.5), ("ds", 1.3), ("gs", 1.45), ("gb", 1.7)])
def test_each_pair_is_picked(pair, expected, order):
    print(f"worst pair {pair}, order {order}")
    first, second = (2, 7) if order == 0 else (7, 2)
    drain = np.zeros_like(TIME)
    gate = np.zeros_like(TIME)
    source = np.zeros_like(TIME)
    if pair == "gd":
        gate += ramp(first, 1.3)
        drain += ramp(first, -0.2) + ramp(second, 1.2)
    elif pair == "ds":
        drain += ramp(first, 1.1)
        source += ramp(first, -0.2)
        gate += ramp(second, 0.9)
    elif pair == "gs":
        gate += ramp(first, 1.25) + ramp(second, 1.0)
        drain += ramp(first, 1.0)
        source += ramp(first, -0.2)
    else:
        # Lift drain and source with the gate so only the bulk sees it all
        gate += ramp(first, 1.7) + ramp(second, 1.2)
        drain += ramp(first, 1.0)
        source += ramp(first, 1.0)
    volts, device, found_pair, when = stress.worst(nmos_only(), waves(n1=drain, n2=gate, xw_xp_tail=source))
    assert volts == pytest.approx(expected)
    assert found_pair == pair
    assert device.name == "xw.xp.xm1"
    assert when == pytest.approx(TIME[first])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_device_in_both_orders(order):
    print(f"two devices, order {order}")
    found = parsed()
    if order:
        found = list(reversed(found))
    # xm2 sees vdd - n1 = 1.55 V gate to drain; xm1 sees n2 - n1 = 1.4 V
    result = stress.worst(found, waves(n1=ramp(3, -0.35), n2=ramp(3, 1.05), vdd=np.full_like(TIME, 1.2),
                                       xw_xp_tail=np.zeros_like(TIME)))
    assert result[0] == pytest.approx(1.55)
    assert result[1].name == "xw.xp.xm2"
    assert result[2] == "gd"


def test_swapped_drain_and_source_give_the_same_voltage():
    print("drain and source swapped in the netlist")
    swapped = CELL.replace("XM1 a b tail vss", "XM1 tail b a vss")
    found = [d for d in parsed(text=swapped + TOP) if d.name == "xw.xp.xm1"]
    gate = ramp(4, 1.3)
    drain = ramp(8, 1.1)
    source = ramp(4, -0.2)
    straight = stress.worst(nmos_only(), waves(n1=drain, n2=gate, xw_xp_tail=source))
    turned = stress.worst(found, waves(n1=drain, n2=gate, xw_xp_tail=source))
    assert straight[0] == pytest.approx(1.5) and turned[0] == pytest.approx(1.5)
    assert {straight[2], turned[2]} == {"gs", "gd"}


def test_cells_outside_the_list_are_left_out():
    print("devices of other cells")
    other = CELL.replace(".subckt pair", ".subckt other").replace("xp vdd vss a b 0 pair", "xp vdd vss a b 0 other")
    text = CELL + other.replace(".subckt wrapper", ".subckt wrapper_other") + TOP + "xo vdd 0 n3 n4 wrapper_other\n"
    names = sorted(d.name for d in parsed(cells=("pair",), text=text))
    assert names == ["xw.xp.xm1", "xw.xp.xm2"]
    with pytest.raises(ValueError, match="no MOS device found in wrapper"):
        parsed(cells=("wrapper", "pair"))


def test_missing_net_fails():
    print("missing waveform")
    with pytest.raises(ValueError, match="xw.xp.tail"):
        stress.worst(nmos_only(), waves(n1=ramp(1, 1.0), n2=ramp(1, 1.0)))


def test_short_or_nonfinite_wave_fails():
    print("short and non-finite waveforms")
    bad = ramp(1, 1.0)
    bad[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        stress.worst(nmos_only(), waves(n1=bad, n2=ramp(1, 1.0), xw_xp_tail=ramp(1, 0.0)))
    with pytest.raises(ValueError, match="finite"):
        stress.worst(nmos_only(), waves(n1=bad[:4], n2=ramp(1, 1.0), xw_xp_tail=ramp(1, 0.0)))


@pytest.mark.parametrize("text, message", [
    (".subckt pair a b\nXM1 a b a b sg13_lv_nmos w=1u\n", "no .ends"),
    (".ends\n", "without a .subckt"),
    ("+ w=1u\n", "continuation"),
    (".subckt pair a b\n.subckt inner c\n.ends\n.ends\n", "opens inside"),
    (".subckt pair a b\nXM1 a b sg13_lv_nmos w=1u\n.ends\nx1 n1 n2 pair\n", "2 terminals"),
    (".subckt pair a b\nXM1 a b a b sg13_lv_nmos w=1u\n.ends\nx1 n1 pair\n", "ports"),
])
def test_garbled_netlist_fails(text, message):
    print(f"garbled netlist: {message}")
    with pytest.raises(ValueError, match=message):
        subcircuits, top = stress.parse(text)
        stress.devices(subcircuits, top, ["pair"])


def test_missing_file_fails(tmp_path):
    print("missing netlist file")
    with pytest.raises(ValueError, match="no netlist"):
        stress.read([str(tmp_path / "absent.spice")])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_by_cell_keeps_each_cell(order):
    print(f"worst of each cell, order {order}")
    other = CELL.replace(".subckt pair", ".subckt other").replace("xp vdd vss a b 0 pair", "xp vdd vss a b 0 other")
    text = CELL + other.replace(".subckt wrapper", ".subckt wrapper_other") + TOP + "xo vdd 0 n3 n4 wrapper_other\n"
    found = parsed(cells=("pair", "other"), text=text)
    if order:
        found = list(reversed(found))
    flat = np.zeros_like(TIME)
    result = stress.worst_by_cell(found, waves(n1=flat, n2=ramp(2, 1.3), n3=flat, n4=ramp(5, 1.1),
                                               vdd=np.full_like(TIME, 1.2), xw_xp_tail=flat, xo_xp_tail=flat))
    assert set(result) == {"pair", "other"}
    assert result["pair"][0] == pytest.approx(1.3) and result["pair"][1].name.startswith("xw.")
    assert result["other"][0] == pytest.approx(1.2) and result["other"][1].name.startswith("xo.")


# Worst over the bands that a start can run


def readings(values):
    return {band: (volts, f"device_{band}", "gb", 1e-9) for band, volts in values.items()}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_bands_in_both_orders(order):
    print(f"band 12 at 1.59 V against band 15 at 1.57 V, order {order}")
    values = {band: 1.40 + 0.01 * band for band in range(16)}
    values[12], values[15] = 1.59, 1.57
    items = list(values.items())
    if order:
        items.reverse()
    band, reading = stress.worst_over_bands(readings(dict(items)), range(16))
    assert band == 12
    assert reading[0] == pytest.approx(1.59)
    assert reading[1] == "device_12"


def test_worst_over_bands_fails_on_a_missing_band():
    print("band 9 has no reading")
    values = {band: 1.5 for band in range(16) if band != 9}
    with pytest.raises(ValueError, match="band 9"):
        stress.worst_over_bands(readings(values), range(16))


def test_worst_over_bands_fails_on_a_band_not_run():
    print("band 16 has a reading but was not run")
    values = {band: 1.5 for band in range(17)}
    with pytest.raises(ValueError, match="band 16"):
        stress.worst_over_bands(readings(values), range(16))


@pytest.mark.parametrize("volts", [float("nan"), float("inf"), -0.1, "1.5"])
def test_worst_over_bands_fails_on_a_garbled_reading(volts):
    print(f"band 3 reads {volts!r}")
    values = {band: 1.5 for band in range(16)}
    values[3] = volts
    with pytest.raises(ValueError, match="band 3"):
        stress.worst_over_bands(readings(values), range(16))


def test_worst_over_bands_fails_with_no_bands():
    print("no bands asked for")
    with pytest.raises(ValueError):
        stress.worst_over_bands({}, [])
