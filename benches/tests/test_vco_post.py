"""Known answers for the VCO bench's post script."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "vco_post")


def case(name):
    return os.path.join(CASES, name)


def figures_of(name, vsup=1.2):
    rows, _ = vco_post.read_table(case(name))
    return vco_post.figures(rows, vsup)


def test_known_table():
    print("checking coverage, overlap, step and gain of a known table")
    found = figures_of("good.txt")
    assert found["f_low_ghz"] == pytest.approx(7.2)
    assert found["f_high_ghz"] == pytest.approx(8.52)
    # bands 10 and 11: (8.10 - 8.08) / 0.09
    assert found["overlap_min_pct"] == pytest.approx(22.222, abs=1e-3)
    assert found["overlap_min_band"] == 10
    assert found["band_step_mean_mhz"] == pytest.approx(80.0)
    assert found["tuning_span_mean_mhz"] == pytest.approx(118.75)
    assert found["kvco_mid_mhz_per_v"] == pytest.approx(300.0)
    assert found["swing_side_max_v"] == pytest.approx(0.3)


def test_each_overlap():
    print("checking every adjacent overlap of the known table")
    rows, _ = vco_post.read_table(case("good.txt"))
    shares = vco_post.overlaps(*vco_post.band_edges(rows))
    assert shares[9] == pytest.approx(57.143, abs=1e-3)
    assert shares[10] == pytest.approx(22.222, abs=1e-3)
    assert all(share == pytest.approx(50.0) for k, share in enumerate(shares) if k not in (9, 10))


def test_worst_overlap_in_both_orders():
    print("checking that the narrow band is found early and late")
    early = figures_of("worst_early.txt")
    late = figures_of("good.txt")
    assert early["overlap_min_pct"] == pytest.approx(late["overlap_min_pct"])
    assert early["overlap_min_band"] == 2
    assert late["overlap_min_band"] == 10


def test_swapped_columns_fail():
    print("checking that a band falling with vctrl fails")
    with pytest.raises(vco_post.BenchError, match="fall as vctrl rises"):
        figures_of("swapped.txt")


def test_falling_bands_fail():
    print("checking that bands falling with the code fail")
    with pytest.raises(vco_post.BenchError, match="is not above band"):
        figures_of("falling.txt")


def test_band_that_did_not_start_fails():
    print("checking that a band with a 20 mV swing fails")
    with pytest.raises(vco_post.BenchError, match="band 7 .* did not start"):
        figures_of("dead_band.txt")


def test_missing_band_fails():
    print("checking that a band with no rows fails")
    with pytest.raises(vco_post.BenchError, match=r"bands \[7\]"):
        figures_of("missing_band.txt")


def test_table_without_end_fails():
    print("checking that a table with no end mark fails")
    with pytest.raises(vco_post.BenchError, match="no end mark"):
        vco_post.read_table(case("no_end.txt"))


def test_garbled_table_fails():
    print("checking that a garbled line fails")
    with pytest.raises(vco_post.BenchError, match="not a number"):
        vco_post.read_table(case("garbled.txt"))


def test_missing_table_fails():
    print("checking that a missing table fails")
    with pytest.raises(vco_post.BenchError, match="no table"):
        vco_post.read_table(case("absent.txt"))


def test_gain_needs_both_points():
    print("checking that the gain needs both points beside vmid")
    rows, _ = vco_post.read_table(case("good.txt"))
    rows = [row for row in rows if not (row["band"] == 8 and row["vctrl"] == 0.7)]
    with pytest.raises(vco_post.BenchError, match="two points beside vmid"):
        vco_post.gain(rows, 1.2)


def stress_inputs():
    texts = []
    for name in ("stress_cells.spice", "stress_clock.spice", "stress_deck.sp"):
        with open(case(name)) as handle:
            texts.append(handle.read())
    mapped = vco_post.net_map(*texts)
    time, nodes = vco_post.read_nodes(case("stress_nodes.txt"))
    return mapped, time, nodes


def test_net_names():
    print("checking that device terminals resolve to the waveform names")
    mapped, _, _ = stress_inputs()
    assert mapped["vco_core"][0] == ("XM1", ["v(xclock.vco_p)", "v(xclock.vco_n)", "v(xclock.xvco.tail)", "0"])
    assert mapped["cml_buf"][0] == ("XM1", ["v(clkn)", "v(xclock.xout.gp)", "0", "0"])


def test_known_stress():
    print("checking the highest pair of a known waveform")
    mapped, time, nodes = stress_inputs()
    found = vco_post.stress(mapped, time, nodes, [(time[0], time[-1])])
    volts, cell, device, pair = vco_post.worst(found)
    assert volts == pytest.approx(1.5, abs=1e-6)
    assert (cell, pair) == ("vco_core", "gb")
    buffer = max(item for item in found if item[1] == "cml_buf" and item[3] in ("gs", "gd", "gb", "ds"))
    assert buffer[0] == pytest.approx(1.3, abs=1e-6)
    gate_drain = [item for item in found if item[1] == "vco_core" and item[2] == "XM1" and item[3] == "gd"][0]
    assert gate_drain[0] == pytest.approx(0.6, abs=1e-6)


def test_stress_window():
    print("checking that the window leaves out the peak at 25 ps")
    mapped, time, nodes = stress_inputs()
    found = vco_post.stress(mapped, time, nodes, [(30e-12, 70e-12)])
    assert vco_post.worst(found)[0] == pytest.approx(1.2 + 0.3 * 0.951057, abs=1e-4)


def test_worst_in_both_orders():
    print("checking that the worst pair is picked in either order")
    items = [(1.3, "cml_buf", "XM1", "gs"), (1.5, "vco_core", "XM1", "gb"), (1.7, "vco_core", "XM1", "db")]
    assert vco_post.worst(items)[0] == 1.5
    assert vco_post.worst(items[::-1])[0] == 1.5
    assert vco_post.worst(items, ("db", "sb"))[0] == 1.7


def test_missing_waveform_fails():
    print("checking that a device with no waveform fails")
    mapped, time, nodes = stress_inputs()
    del nodes["v(xclock.xvco.tail)"]
    with pytest.raises(vco_post.BenchError, match="no waveform"):
        vco_post.stress(mapped, time, nodes, [(time[0], time[-1])])


def test_missing_waveform_file_fails():
    print("checking that a missing waveform file fails")
    with pytest.raises(vco_post.BenchError, match="no node voltages"):
        vco_post.read_nodes(case("absent_nodes.txt"))
