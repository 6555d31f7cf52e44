# Directed tests of curlew_ctrl

import json
import math
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from band_table_double import CLOCK_PS, BandTableDouble, level

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import bands  # noqa: E402

# Register addresses
CONTROL = 0
STATUS = 1
BAND = 2
ICP_TRIM = 3
MAP = 4
CAL_LIMIT = 8
STANDBY_LIMIT = 9
COUNT_LOW = 10
COUNT_HIGH = 11
GAIN = 12
GAIN_OFF = 0x80

# States in the status register
IDLE, BIAS, START, SETTLE, COUNT, CAL_FAIL, PUMP, TRACK, STANDBY, WAKE = range(10)

MAP_RESET = [3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 0, 0, 0]

# Gain table, as model/gain_table.json records it: trims by reference range, bands 0 to 15
with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "gain_table.json")) as _handle:
    _TRIMS = json.load(_handle)["trims"]
TABLE = [_TRIMS[str(r)] for r in range(len(_TRIMS))]


# A search is 949 cycles; allow some spare
SEARCH_LIMIT = 1400


async def cycles(design, count=1):
    """Wait for falling edges of clk_ctrl, where the tests read and drive."""
    for _ in range(count):
        await FallingEdge(design.clk_ctrl)


def status(design):
    value = level(design.reg_rdata)
    return {"lock": value & 1, "cal_fail": (value >> 1) & 1, "cal_done": (value >> 2) & 1,
            "edge": (value >> 3) & 1, "state": value >> 4}


async def read(design, address):
    design.reg_addr.value = address
    await Timer(1, unit="ps")
    value = level(design.reg_rdata)
    design.reg_addr.value = STATUS
    await Timer(1, unit="ps")
    return value


async def write(design, address, value):
    await cycles(design)
    design.reg_addr.value = address
    design.reg_wdata.value = value
    design.reg_we.value = 1
    await cycles(design)
    design.reg_we.value = 0
    design.reg_addr.value = STATUS
    await Timer(1, unit="ps")


async def begin(design, target_band=8.0):
    """Start the clock and the double, reset, and raise en."""
    Clock(design.clk_ctrl, CLOCK_PS, unit="ps").start()
    double = BandTableDouble(design, target_band)
    design.rst_n.value = 0
    design.en.value = 0
    design.standby.value = 0
    design.phase_ok.value = 0
    design.vctrl_hi.value = 0
    design.vctrl_lo.value = 0
    design.reg_we.value = 0
    design.reg_addr.value = STATUS
    design.reg_wdata.value = 0
    await cycles(design, 4)
    cocotb.start_soon(double.run())
    design.rst_n.value = 1
    await cycles(design, 2)
    design.en.value = 1
    return double


async def wait_for(design, condition, limit, what):
    """Wait until condition holds; returns the cycles taken."""
    for taken in range(limit):
        if condition():
            return taken
        await cycles(design)
    raise AssertionError(f"{what} not seen within {limit} cycles")


async def calibrate(design):
    """Wait for the end of a search."""
    await wait_for(design, lambda: status(design)["cal_done"] or status(design)["cal_fail"], SEARCH_LIMIT,
                   "end of the search")


async def lock_up(design):
    """Calibrate, then give phase_ok until lock rises."""
    await calibrate(design)
    assert status(design)["cal_done"] == 1
    design.phase_ok.value = 1
    await wait_for(design, lambda: level(design.lock) == 1, 200, "lock")


class Visits(list):
    """A band table that records the band codes read, in order."""

    def __init__(self, frequencies):
        super().__init__(frequencies)
        self.read = []

    def __getitem__(self, code):
        self.read.append(code)
        return super().__getitem__(code)


def searched_band(double):
    """The band that the model's search keeps on the double's table."""
    return bands.search_band(double.frequencies(), double.reference_hz)


def searched_visits(double):
    """The bands that the model's search counts on the double's table, in order."""
    table = Visits(double.frequencies())
    bands.search_band(table, double.reference_hz)
    return table.read


def single_path(double):
    """True when each count that steers the model's search lies a count or more from its threshold,
    so that the logic's counts, which read their floor or one more, take the same path."""
    visited = searched_visits(double)
    counts = [double.expected_count(band) for band in visited[:3]] + [double.expected_final_count(visited[3])]
    targets = [bands.TARGET_COUNT] * 3 + [bands.FINAL_TARGET_COUNT]
    return all((math.floor(c) < t) == (math.floor(c) + 1 < t) for c, t in zip(counts, targets))


async def calibrate_visits(design):
    """Wait for the end of a search; returns the band of each count window, in order."""
    visited = []
    previous = status(design)["state"]
    for _ in range(SEARCH_LIMIT):
        await cycles(design)
        state = status(design)["state"]
        if state == COUNT and previous != COUNT:
            visited.append(level(design.band))
        previous = state
        if status(design)["cal_done"] or status(design)["cal_fail"]:
            return visited
    raise AssertionError(f"end of the search not seen within {SEARCH_LIMIT} cycles")


async def count_register(design):
    return await read(design, COUNT_LOW) + 256 * await read(design, COUNT_HIGH)


@cocotb.test()
async def registers_reset_and_write(design):
    """Reset values of the register port, and the map followed by div_band."""
    await begin(design)
    design.en.value = 0
    design._log.info("reading reset values")
    assert await read(design, ICP_TRIM) == 4
    assert await read(design, CAL_LIMIT) == 2
    assert await read(design, STANDBY_LIMIT) == 100
    table = []
    for byte in range(4):
        value = await read(design, MAP + byte)
        table += [(value >> (2 * entry)) & 3 for entry in range(4)]
    assert table == MAP_RESET
    assert await read(design, BAND) == 8 | (MAP_RESET[8] << 4)
    assert (level(design.band), level(design.div_band)) == (8, 2)
    assert level(design.icp_trim) == TABLE[0][8]
    assert (level(design.hold), level(design.div_rst), level(design.en_cp), level(design.en_vco)) == (1, 1, 0, 0)

    # Write icp_trim with the gain table off, and band 8's map entry
    await write(design, GAIN, GAIN_OFF)
    await write(design, ICP_TRIM, 6)
    await write(design, MAP + 2, 0b11111101)
    await cycles(design, 2)
    assert level(design.icp_trim) == 6
    assert level(design.div_band) == 1


@cocotb.test()
async def search_keeps_the_weighted_band(design):
    """The search keeps the band of the weighted rule for targets across the bank, ends and middle."""
    double = await begin(design)
    kept_at = {}
    for target in (0.1, 4.1, 4.2, 7.8, 8.4, 11.9, 14.7):
        double.target_band = target
        design.en.value = 0
        await cycles(design, 4)
        design.en.value = 1
        visited = await calibrate_visits(design)
        kept = level(design.band)
        count = await count_register(design)
        design._log.info(f"target band {target}: visited {visited}, kept {kept}, last count {count}")
        assert status(design)["cal_done"] == 1 and status(design)["cal_fail"] == 0
        # Compare the bands counted where every reading takes one path
        if target != 4.1:
            assert single_path(double) and visited == searched_visits(double)
        assert bands.search_outcomes(double.frequencies(), double.reference_hz) == {kept}
        assert kept == searched_band(double)
        assert level(design.div_band) == MAP_RESET[kept]
        assert abs(count - double.expected_final_count(visited[-1])) <= 1.5
        kept_at[target] = kept

    # Keep band 9 at 8.4: band 8 is nearer in frequency, but its lock point lies above vmid
    assert kept_at[8.4] == 9 and kept_at[7.8] == 8 and kept_at[0.1] == 0 and kept_at[14.7] == 15
    # Band 4 reads 255 or 256 at 4.1, so the binary steps may take either path to it
    assert kept_at[4.1] == kept_at[4.2] == 4 and kept_at[11.9] == 12


@cocotb.test()
async def search_timing_and_release(design):
    """Cold start sequence: bias wait, start, search length and the release of the pump."""
    await begin(design, 8.1)
    taken = await wait_for(design, lambda: level(design.en_vco) == 1, 60, "en_vco")
    design._log.info(f"en_vco after {taken} cycles")
    assert (level(design.hold), level(design.en_cp), level(design.div_rst)) == (1, 0, 0)
    searched = await wait_for(design, lambda: level(design.en_cp) == 1, SEARCH_LIMIT, "en_cp")
    design._log.info(f"search took {searched} cycles")
    assert searched == 13 + 3 * (8 + 128) + 2 * (8 + 256)
    assert (level(design.div_rst), level(design.hold)) == (1, 1)
    dumped = await wait_for(design, lambda: level(design.div_rst) == 0, 40, "release")
    assert dumped == 12
    assert level(design.hold) == 0 and level(design.en_cp) == 1
    assert level(design.band) == 8


@cocotb.test()
async def cal_fail_slow_end(design):
    """A bank too slow everywhere ends on band 15 with cal_fail; a restart clears it."""
    double = await begin(design, 16.5)
    await calibrate(design)
    assert status(design)["cal_fail"] == 1 and level(design.cal_fail) == 1
    assert level(design.band) == 15
    await cycles(design, 300)
    assert (level(design.cal_fail), level(design.hold), level(design.en_cp), level(design.lock)) == (1, 1, 0, 0)
    assert status(design)["cal_done"] == 0

    # Restart with the bank in range
    double.target_band = 10.1
    await write(design, CONTROL, 1)
    await cycles(design, 2)
    assert level(design.cal_fail) == 0
    await calibrate(design)
    assert status(design)["cal_done"] == 1 and level(design.band) == 10


@cocotb.test()
async def cal_fail_fast_end(design):
    """A bank too fast everywhere ends on band 0 with cal_fail; an en toggle clears it."""
    double = await begin(design, -1.5)
    await calibrate(design)
    assert level(design.cal_fail) == 1 and level(design.band) == 0
    assert (level(design.hold), level(design.en_cp)) == (1, 0)
    design.en.value = 0
    await cycles(design, 4)
    assert level(design.cal_fail) == 0 and level(design.band) == 8 and level(design.en_vco) == 0

    # Stay within the limit at the top end
    double.target_band = 15.1
    design.en.value = 1
    await calibrate(design)
    assert level(design.cal_fail) == 0 and level(design.band) == 15 and status(design)["cal_done"] == 1


@cocotb.test()
async def feedback_stopped_from_enable(design):
    """With fb_half stopped the search still ends, counting zero, and sets cal_fail."""
    double = await begin(design)
    double.stopped = True
    await calibrate(design)
    assert level(design.cal_fail) == 1 and level(design.band) == 15
    assert await count_register(design) == 0
    assert double.toggles == 0


@cocotb.test()
async def standby_inside_a_count(design):
    """Standby inside a count window aborts the search, clears cal_done, and the exit searches."""
    double = await begin(design, 5.1)
    await wait_for(design, lambda: status(design)["state"] == COUNT, 400, "first count")
    await cycles(design, 136 + 60)
    assert status(design)["state"] == COUNT
    design.standby.value = 1
    await cycles(design, 3)
    assert status(design)["state"] == STANDBY
    assert status(design)["cal_done"] == 0
    assert (level(design.en_vco), level(design.en_div), level(design.en_out), level(design.div_rst)) == (0, 0, 0, 1)
    await cycles(design, 50)
    design.standby.value = 0
    await wait_for(design, lambda: status(design)["state"] == SETTLE, 40, "search after the exit")
    await calibrate(design)
    assert status(design)["cal_done"] == 1 and level(design.band) == searched_band(double)


@cocotb.test()
async def standby_after_lock(design):
    """Standby after lock keeps the codes and hold low; the exit releases without a search."""
    await begin(design, 11.1)
    await write(design, GAIN, GAIN_OFF)
    await write(design, ICP_TRIM, 5)
    await lock_up(design)
    codes = (level(design.band), level(design.div_band), level(design.icp_trim))
    design.standby.value = 1
    await cycles(design, 3)
    assert level(design.lock) == 0
    assert (level(design.hold), level(design.en_cp), level(design.div_rst)) == (0, 1, 1)
    assert (level(design.en_vco), level(design.en_div), level(design.en_out)) == (0, 0, 0)
    await cycles(design, 200)
    assert level(design.hold) == 0
    assert (level(design.band), level(design.div_band), level(design.icp_trim)) == codes
    assert status(design)["cal_done"] == 1

    # Exit: enables, 13 cycles, 12 cycles of dumped pump, then release with hold low
    design.standby.value = 0
    await wait_for(design, lambda: level(design.en_vco) == 1, 4, "enables on exit")
    seen = set()
    released = None
    for taken in range(40):
        seen.add(status(design)["state"])
        if level(design.div_rst) == 0:
            released = taken
            break
        assert level(design.hold) == 0 and level(design.en_cp) == 1
        await cycles(design)
    design._log.info(f"released {released} cycles after the enables")
    assert released == 14
    assert SETTLE not in seen and COUNT not in seen
    assert level(design.hold) == 0
    assert (level(design.band), level(design.div_band), level(design.icp_trim)) == codes
    await wait_for(design, lambda: level(design.lock) == 1, 60, "lock after the exit")


@cocotb.test()
async def standby_limit_closes_hold(design):
    """A standby longer than the limit closes hold; the exit opens it at the release."""
    await begin(design, 6.0)
    await write(design, STANDBY_LIMIT, 2)
    await lock_up(design)
    design.standby.value = 1
    await wait_for(design, lambda: status(design)["state"] == STANDBY, 4, "standby")
    closed = await wait_for(design, lambda: level(design.hold) == 1, 400, "hold")
    design._log.info(f"hold closed {closed} cycles into standby")
    assert 2 * 125 - 2 <= closed <= 2 * 125 + 2
    design.standby.value = 0
    await wait_for(design, lambda: level(design.en_vco) == 1, 4, "enables on exit")
    await wait_for(design, lambda: level(design.div_rst) == 0, 30, "release")
    assert level(design.hold) == 0
    assert status(design)["state"] == TRACK


@cocotb.test()
async def lock_lost_by_phase_ok(design):
    """Three failing cycles in eight keep lock, four drop it, and the search restarts after 1 us."""
    await begin(design, 9.0)
    await lock_up(design)
    for pattern in ([0, 1, 0, 1, 1, 1, 0, 1] * 4):
        design.phase_ok.value = pattern
        await cycles(design)
    design.phase_ok.value = 1
    await cycles(design, 4)
    assert level(design.lock) == 1
    for pattern in [0, 1, 0, 1, 0, 1, 0, 1]:
        design.phase_ok.value = pattern
        await cycles(design)
    await cycles(design, 3)
    assert level(design.lock) == 0

    # Restart the search with vctrl inside the window
    design.phase_ok.value = 0
    taken = await wait_for(design, lambda: status(design)["state"] == START, 200, "search restart")
    design._log.info(f"search restarted {taken} cycles after the drop")
    assert 110 <= taken <= 130
    assert level(design.hold) == 1 and level(design.en_cp) == 0 and status(design)["cal_done"] == 0


@cocotb.test()
async def lock_lost_by_slip(design):
    """A feedback 1% fast, then 1% slow, with phase_ok still high drops lock by the slip monitor."""
    double = await begin(design, 9.0)
    for error in (0.01, -0.01):
        await lock_up(design)
        await cycles(design, 200)
        assert level(design.lock) == 1
        double.locked_error = error
        taken = await wait_for(design, lambda: level(design.lock) == 0, 400, "slip drop")
        design._log.info(f"lock dropped {taken} cycles after a {error:+.0%} error")
        await cycles(design, 100)
        assert level(design.lock) == 0
        # Search again from a fresh start
        double.locked_error = 0.0
        design.phase_ok.value = 0
        design.en.value = 0
        await cycles(design, 4)
        design.en.value = 1


@cocotb.test()
async def slip_monitor_quiet_in_lock(design):
    """A feedback at exactly twice clk_ctrl keeps lock over 20 slip windows."""
    await begin(design, 3.0)
    await lock_up(design)
    for _ in range(20 * 64):
        await cycles(design)
        assert level(design.lock) == 1


@cocotb.test()
async def band_steps_toward_the_window(design):
    """After 1 us unlocked with vctrl high the band steps up, with vctrl low down."""
    await begin(design, 7.0)
    await lock_up(design)
    assert level(design.band) == 7
    design.vctrl_hi.value = 1
    design.phase_ok.value = 0
    await wait_for(design, lambda: level(design.lock) == 0, 8, "drop on phase_ok")
    taken = await wait_for(design, lambda: level(design.band) == 8, 200, "band step up")
    assert 120 <= taken <= 130
    assert level(design.div_band) == MAP_RESET[8] and status(design)["state"] == TRACK
    design.vctrl_hi.value = 0
    design.vctrl_lo.value = 1
    await wait_for(design, lambda: level(design.band) == 7, 200, "band step down")
    assert level(design.div_band) == MAP_RESET[7] and status(design)["state"] == TRACK
    design.vctrl_lo.value = 0
    design.phase_ok.value = 1
    await wait_for(design, lambda: level(design.lock) == 1, 100, "lock after the step")


@cocotb.test()
async def locked_loop_keeps_its_band_at_the_edge(design):
    """A locked loop past either threshold keeps lock and band for 3 us and flags status bit 3."""
    await begin(design, 10.0)
    await lock_up(design)
    band = level(design.band)
    assert status(design)["edge"] == 0
    for flag in (design.vctrl_hi, design.vctrl_lo):
        flag.value = 1
        await cycles(design, 4)
        assert status(design)["edge"] == 1
        for _ in range(3 * 125):
            await cycles(design)
            assert level(design.lock) == 1 and level(design.band) == band
            assert status(design)["state"] == TRACK
        flag.value = 0
        await cycles(design, 4)
        # The flag stays set until the band is searched again
        assert status(design)["edge"] == 1 and level(design.lock) == 1
    design._log.info("lock and band kept at both edges, status bit 3 set")


@cocotb.test()
async def lock_waits_inside_the_window(design):
    """Lock does not rise with vctrl past a threshold, and the edge flag stays clear while unlocked."""
    await begin(design, 5.0)
    await calibrate(design)
    design.vctrl_lo.value = 1
    design.phase_ok.value = 1
    for _ in range(60):
        await cycles(design)
        assert level(design.lock) == 0 and status(design)["edge"] == 0
    design.vctrl_lo.value = 0
    await wait_for(design, lambda: level(design.lock) == 1, 60, "lock inside the window")


@cocotb.test()
async def standby_exit_searches_after_an_edge(design):
    """A standby exit with status bit 3 set searches again and keeps the nearest band; without it, no search."""
    double = await begin(design, 11.1)
    await lock_up(design)
    design.vctrl_hi.value = 1
    await cycles(design, 4)
    assert status(design)["edge"] == 1 and level(design.lock) == 1

    # Warm the die in standby: the band's target moves up a band
    design.standby.value = 1
    await cycles(design, 50)
    assert status(design)["edge"] == 1 and status(design)["cal_done"] == 1
    double.target_band = 12.1
    design.vctrl_hi.value = 0
    design.phase_ok.value = 0
    design.standby.value = 0
    await wait_for(design, lambda: status(design)["state"] == START, 4, "search on exit")
    assert status(design)["edge"] == 0 and level(design.hold) == 1 and level(design.en_vco) == 1
    await wait_for(design, lambda: status(design)["cal_done"] == 0, 20, "cal_done cleared")
    taken = await wait_for(design, lambda: status(design)["cal_done"] == 1, SEARCH_LIMIT, "end of the search")
    design._log.info(f"the exit's search took {taken} cycles")
    assert level(design.band) == searched_band(double) == 12
    design.phase_ok.value = 1
    await wait_for(design, lambda: level(design.lock) == 1, 60, "lock after the search")

    # A second standby with the flag clear wakes without a search
    design.standby.value = 1
    await cycles(design, 50)
    design.standby.value = 0
    for _ in range(60):
        assert status(design)["state"] not in (START, SETTLE, COUNT)
        await cycles(design)
    assert level(design.band) == 12


@cocotb.test()
async def edge_flag_cleared_by_a_band_step(design):
    """Lock lost at the edge steps the band after 1 us and clears status bit 3."""
    await begin(design, 4.0)
    await lock_up(design)
    design.vctrl_lo.value = 1
    await cycles(design, 4)
    assert status(design)["edge"] == 1
    design.phase_ok.value = 0
    await wait_for(design, lambda: level(design.band) == 3, 200, "band step down")
    assert status(design)["edge"] == 0
    design.vctrl_lo.value = 0
    design.phase_ok.value = 1
    await wait_for(design, lambda: level(design.lock) == 1, 100, "lock after the step")
    assert status(design)["edge"] == 0


@cocotb.test()
async def standby_at_twenty_points_of_the_search(design):
    """Standby anywhere in the search leaves no trial code: every exit searches to the nearest band."""
    double = await begin(design, 12.1)
    for point in range(20):
        design.en.value = 0
        await cycles(design, 4)
        design.en.value = 1
        enter = 40 + point * 40
        await cycles(design, enter)
        assert status(design)["cal_done"] == 0
        design.standby.value = 1
        await cycles(design, 30)
        assert status(design)["state"] == STANDBY and status(design)["cal_done"] == 0
        design.standby.value = 0
        await calibrate(design)
        assert status(design)["cal_done"] == 1 and level(design.band) == searched_band(double)
    design._log.info("standby at 20 points of the search: every exit kept the nearest band")


@cocotb.test()
async def en_falling_in_the_search(design):
    """en falling in the search turns everything off; en rising starts a cold start."""
    double = await begin(design, 2.4)
    await wait_for(design, lambda: status(design)["state"] == COUNT, 400, "first count")
    await cycles(design, 300)
    design.en.value = 0
    await cycles(design, 3)
    assert status(design)["state"] == IDLE and status(design)["cal_done"] == 0
    assert (level(design.en_vco), level(design.en_cp), level(design.hold), level(design.div_rst)) == (0, 0, 1, 1)
    assert level(design.band) == 8 and level(design.div_band) == MAP_RESET[8]
    design.en.value = 1
    taken = await wait_for(design, lambda: level(design.en_vco) == 1, 60, "en_vco")
    assert 26 <= taken <= 30
    await calibrate(design)
    assert level(design.band) == searched_band(double) == 3


def gain_table_case(target):
    async def case(design):
        """icp_trim from the gain table by the reference range written and the band kept."""
        await begin(design, target)
        assert await read(design, GAIN) == 0
        await lock_up(design)
        band = level(design.band)
        assert band == round(target)
        assert level(design.icp_trim) == TABLE[0][band]

        # Write each range, as the user does
        for range_code in (63, 19, 8, 50, 33, 0):
            await write(design, GAIN, range_code)
            await cycles(design, 2)
            design._log.info(f"band {band}, range {range_code}: icp_trim {TABLE[range_code][band]}")
            assert level(design.icp_trim) == TABLE[range_code][band]
            assert await read(design, GAIN) == range_code
            assert level(design.lock) == 1

        # Hand the pump to register 3, and back
        manual = 5 if TABLE[40][band] != 5 else 6
        await write(design, ICP_TRIM, manual)
        await write(design, GAIN, GAIN_OFF | 40)
        await cycles(design, 2)
        assert level(design.icp_trim) == manual
        assert await read(design, GAIN) == GAIN_OFF | 40
        await write(design, GAIN, 40)
        await cycles(design, 2)
        assert level(design.icp_trim) == TABLE[40][band]
    case.__name__ = f"gain_table_band{round(target)}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


gain_table_band8 = gain_table_case(8.0)
gain_table_band11 = gain_table_case(11.1)
