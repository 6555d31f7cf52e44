# Directed tests of curlew_ctrl

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from band_table_double import CLOCK_PS, BandTableDouble, level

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

# States in the status register
IDLE, BIAS, START, SETTLE, COUNT, CAL_FAIL, PUMP, TRACK, STANDBY, WAKE = range(10)

MAP_RESET = [3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 0, 0, 0]

# A search is about 860 cycles; allow some spare
SEARCH_LIMIT = 1200


async def cycles(dut, count=1):
    """Wait for falling edges of clk_ctrl, where the tests read and drive."""
    for _ in range(count):
        await FallingEdge(dut.clk_ctrl)


def status(dut):
    value = level(dut.reg_rdata)
    return {"lock": value & 1, "cal_fail": (value >> 1) & 1, "cal_done": (value >> 2) & 1,
            "state": value >> 4}


async def read(dut, address):
    dut.reg_addr.value = address
    await Timer(1, unit="ps")
    value = level(dut.reg_rdata)
    dut.reg_addr.value = STATUS
    await Timer(1, unit="ps")
    return value


async def write(dut, address, value):
    await cycles(dut)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await cycles(dut)
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS
    await Timer(1, unit="ps")


async def begin(dut, target_band=8.0):
    """Start the clock and the double, reset, and raise en."""
    Clock(dut.clk_ctrl, CLOCK_PS, unit="ps").start()
    double = BandTableDouble(dut, target_band)
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.standby.value = 0
    dut.phase_ok.value = 0
    dut.vctrl_hi.value = 0
    dut.vctrl_lo.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS
    dut.reg_wdata.value = 0
    await cycles(dut, 4)
    cocotb.start_soon(double.run())
    dut.rst_n.value = 1
    await cycles(dut, 2)
    dut.en.value = 1
    return double


async def wait_for(dut, condition, limit, what):
    """Wait until condition holds; returns the cycles taken."""
    for taken in range(limit):
        if condition():
            return taken
        await cycles(dut)
    raise AssertionError(f"{what} not seen within {limit} cycles")


async def calibrate(dut):
    """Wait for the end of a search."""
    await wait_for(dut, lambda: status(dut)["cal_done"] or status(dut)["cal_fail"], SEARCH_LIMIT,
                   "end of the search")


async def lock_up(dut):
    """Calibrate, then give phase_ok until lock rises."""
    await calibrate(dut)
    assert status(dut)["cal_done"] == 1
    dut.phase_ok.value = 1
    await wait_for(dut, lambda: level(dut.lock) == 1, 200, "lock")


def nearest_band(double):
    return min(range(16), key=lambda band: abs(double.expected_count(band) - 256))


async def count_register(dut):
    return await read(dut, COUNT_LOW) + 256 * await read(dut, COUNT_HIGH)


@cocotb.test()
async def registers_reset_and_write(dut):
    """Reset values of the register port, and the map followed by div_band."""
    await begin(dut)
    dut.en.value = 0
    dut._log.info("reading reset values")
    assert await read(dut, ICP_TRIM) == 4
    assert await read(dut, CAL_LIMIT) == 2
    assert await read(dut, STANDBY_LIMIT) == 100
    table = []
    for byte in range(4):
        value = await read(dut, MAP + byte)
        table += [(value >> (2 * entry)) & 3 for entry in range(4)]
    assert table == MAP_RESET
    assert await read(dut, BAND) == 8 | (MAP_RESET[8] << 4)
    assert (level(dut.band), level(dut.div_band), level(dut.icp_trim)) == (8, 2, 4)
    assert (level(dut.hold), level(dut.div_rst), level(dut.en_cp), level(dut.en_vco)) == (1, 1, 0, 0)

    # Write icp_trim and band 8's map entry
    await write(dut, ICP_TRIM, 6)
    await write(dut, MAP + 2, 0b11111101)
    await cycles(dut, 2)
    assert level(dut.icp_trim) == 6
    assert level(dut.div_band) == 1


@cocotb.test()
async def search_keeps_nearest_band(dut):
    """The search keeps the nearest band for targets across the bank, ends and middle."""
    double = await begin(dut)
    for target in (0.3, 4.2, 7.8, 8.4, 12.0, 14.7):
        double.target_band = target
        dut.en.value = 0
        await cycles(dut, 4)
        dut.en.value = 1
        await calibrate(dut)
        kept = level(dut.band)
        count = await count_register(dut)
        dut._log.info(f"target band {target}: kept {kept}, last count {count}")
        assert status(dut)["cal_done"] == 1 and status(dut)["cal_fail"] == 0
        assert kept == nearest_band(double)
        assert level(dut.div_band) == MAP_RESET[kept]
        assert abs(count - double.expected_count(kept if kept == 15 else min(kept + 1, 15))) <= 1.5 \
            or abs(count - double.expected_count(kept)) <= 1.5


@cocotb.test()
async def search_timing_and_release(dut):
    """Cold start sequence: bias wait, start, search length and the release of the pump."""
    await begin(dut, 8.2)
    taken = await wait_for(dut, lambda: level(dut.en_vco) == 1, 60, "en_vco")
    dut._log.info(f"en_vco after {taken} cycles")
    assert (level(dut.hold), level(dut.en_cp), level(dut.div_rst)) == (1, 0, 0)
    searched = await wait_for(dut, lambda: level(dut.en_cp) == 1, SEARCH_LIMIT, "en_cp")
    dut._log.info(f"search took {searched} cycles")
    assert searched == 13 + 6 * (8 + 128)
    assert (level(dut.div_rst), level(dut.hold)) == (1, 1)
    dumped = await wait_for(dut, lambda: level(dut.div_rst) == 0, 40, "release")
    assert dumped == 12
    assert level(dut.hold) == 0 and level(dut.en_cp) == 1
    assert level(dut.band) == 8


@cocotb.test()
async def cal_fail_slow_end(dut):
    """A bank too slow everywhere ends on band 15 with cal_fail; a restart clears it."""
    double = await begin(dut, 16.5)
    await calibrate(dut)
    assert status(dut)["cal_fail"] == 1 and level(dut.cal_fail) == 1
    assert level(dut.band) == 15
    await cycles(dut, 300)
    assert (level(dut.cal_fail), level(dut.hold), level(dut.en_cp), level(dut.lock)) == (1, 1, 0, 0)
    assert status(dut)["cal_done"] == 0

    # Restart with the bank in range
    double.target_band = 10.1
    await write(dut, CONTROL, 1)
    await cycles(dut, 2)
    assert level(dut.cal_fail) == 0
    await calibrate(dut)
    assert status(dut)["cal_done"] == 1 and level(dut.band) == 10


@cocotb.test()
async def cal_fail_fast_end(dut):
    """A bank too fast everywhere ends on band 0 with cal_fail; an en toggle clears it."""
    double = await begin(dut, -1.5)
    await calibrate(dut)
    assert level(dut.cal_fail) == 1 and level(dut.band) == 0
    assert (level(dut.hold), level(dut.en_cp)) == (1, 0)
    dut.en.value = 0
    await cycles(dut, 4)
    assert level(dut.cal_fail) == 0 and level(dut.band) == 8 and level(dut.en_vco) == 0

    # Stay within the limit at the top end
    double.target_band = 15.1
    dut.en.value = 1
    await calibrate(dut)
    assert level(dut.cal_fail) == 0 and level(dut.band) == 15 and status(dut)["cal_done"] == 1


@cocotb.test()
async def feedback_stopped_from_enable(dut):
    """With fb_half stopped the search still ends, counting zero, and sets cal_fail."""
    double = await begin(dut)
    double.stopped = True
    await calibrate(dut)
    assert level(dut.cal_fail) == 1 and level(dut.band) == 15
    assert await count_register(dut) == 0
    assert double.toggles == 0


@cocotb.test()
async def standby_inside_a_count(dut):
    """Standby inside a count window aborts the search, clears cal_done, and the exit searches."""
    double = await begin(dut, 5.2)
    await wait_for(dut, lambda: status(dut)["state"] == COUNT, 400, "first count")
    await cycles(dut, 136 + 60)
    assert status(dut)["state"] == COUNT
    dut.standby.value = 1
    await cycles(dut, 3)
    assert status(dut)["state"] == STANDBY
    assert status(dut)["cal_done"] == 0
    assert (level(dut.en_vco), level(dut.en_div), level(dut.en_out), level(dut.div_rst)) == (0, 0, 0, 1)
    await cycles(dut, 50)
    dut.standby.value = 0
    await wait_for(dut, lambda: status(dut)["state"] == SETTLE, 40, "search after the exit")
    await calibrate(dut)
    assert status(dut)["cal_done"] == 1 and level(dut.band) == nearest_band(double)


@cocotb.test()
async def standby_after_lock(dut):
    """Standby after lock keeps the codes and hold low; the exit releases without a search."""
    await begin(dut, 11.1)
    await write(dut, ICP_TRIM, 5)
    await lock_up(dut)
    codes = (level(dut.band), level(dut.div_band), level(dut.icp_trim))
    dut.standby.value = 1
    await cycles(dut, 3)
    assert level(dut.lock) == 0
    assert (level(dut.hold), level(dut.en_cp), level(dut.div_rst)) == (0, 1, 1)
    assert (level(dut.en_vco), level(dut.en_div), level(dut.en_out)) == (0, 0, 0)
    await cycles(dut, 200)
    assert level(dut.hold) == 0
    assert (level(dut.band), level(dut.div_band), level(dut.icp_trim)) == codes
    assert status(dut)["cal_done"] == 1

    # Exit: enables, 13 cycles, 12 cycles of dumped pump, then release with hold low
    dut.standby.value = 0
    await wait_for(dut, lambda: level(dut.en_vco) == 1, 4, "enables on exit")
    seen = set()
    released = None
    for taken in range(40):
        seen.add(status(dut)["state"])
        if level(dut.div_rst) == 0:
            released = taken
            break
        assert level(dut.hold) == 0 and level(dut.en_cp) == 1
        await cycles(dut)
    dut._log.info(f"released {released} cycles after the enables")
    assert released == 25
    assert SETTLE not in seen and COUNT not in seen
    assert level(dut.hold) == 0
    assert (level(dut.band), level(dut.div_band), level(dut.icp_trim)) == codes
    await wait_for(dut, lambda: level(dut.lock) == 1, 60, "lock after the exit")


@cocotb.test()
async def standby_limit_closes_hold(dut):
    """A standby longer than the limit closes hold; the exit opens it at the release."""
    await begin(dut, 6.0)
    await write(dut, STANDBY_LIMIT, 2)
    await lock_up(dut)
    dut.standby.value = 1
    await wait_for(dut, lambda: status(dut)["state"] == STANDBY, 4, "standby")
    closed = await wait_for(dut, lambda: level(dut.hold) == 1, 400, "hold")
    dut._log.info(f"hold closed {closed} cycles into standby")
    assert 2 * 125 - 2 <= closed <= 2 * 125 + 2
    dut.standby.value = 0
    await wait_for(dut, lambda: level(dut.en_vco) == 1, 4, "enables on exit")
    await wait_for(dut, lambda: level(dut.div_rst) == 0, 30, "release")
    assert level(dut.hold) == 0
    assert status(dut)["state"] == TRACK


@cocotb.test()
async def lock_lost_by_phase_ok(dut):
    """Three failing cycles in eight keep lock, four drop it, and the search restarts after 1 us."""
    await begin(dut, 9.0)
    await lock_up(dut)
    for pattern in ([0, 1, 0, 1, 1, 1, 0, 1] * 4):
        dut.phase_ok.value = pattern
        await cycles(dut)
    dut.phase_ok.value = 1
    await cycles(dut, 4)
    assert level(dut.lock) == 1
    for pattern in [0, 1, 0, 1, 0, 1, 0, 1]:
        dut.phase_ok.value = pattern
        await cycles(dut)
    await cycles(dut, 3)
    assert level(dut.lock) == 0

    # Restart the search with vctrl inside the window
    dut.phase_ok.value = 0
    taken = await wait_for(dut, lambda: status(dut)["state"] == START, 200, "search restart")
    dut._log.info(f"search restarted {taken} cycles after the drop")
    assert 110 <= taken <= 130
    assert level(dut.hold) == 1 and level(dut.en_cp) == 0 and status(dut)["cal_done"] == 0


@cocotb.test()
async def lock_lost_by_slip(dut):
    """A feedback 1% fast with phase_ok still high drops lock by the slip monitor."""
    double = await begin(dut, 9.0)
    await lock_up(dut)
    await cycles(dut, 200)
    assert level(dut.lock) == 1
    double.locked_error = 0.01
    taken = await wait_for(dut, lambda: level(dut.lock) == 0, 400, "slip drop")
    dut._log.info(f"lock dropped {taken} cycles after the 1% error")
    await cycles(dut, 100)
    assert level(dut.lock) == 0


@cocotb.test()
async def slip_monitor_quiet_in_lock(dut):
    """A feedback at exactly twice clk_ctrl keeps lock over 20 slip windows."""
    await begin(dut, 3.0)
    await lock_up(dut)
    for _ in range(20 * 64):
        await cycles(dut)
        assert level(dut.lock) == 1


@cocotb.test()
async def band_steps_toward_the_window(dut):
    """After 1 us unlocked with vctrl high the band steps up, with vctrl low down."""
    await begin(dut, 7.0)
    await lock_up(dut)
    assert level(dut.band) == 7
    dut.vctrl_hi.value = 1
    await wait_for(dut, lambda: level(dut.lock) == 0, 4, "drop on vctrl_hi")
    taken = await wait_for(dut, lambda: level(dut.band) == 8, 200, "band step up")
    assert 120 <= taken <= 130
    assert level(dut.div_band) == MAP_RESET[8] and status(dut)["state"] == TRACK
    dut.vctrl_hi.value = 0
    dut.vctrl_lo.value = 1
    await wait_for(dut, lambda: level(dut.band) == 7, 200, "band step down")
    assert level(dut.div_band) == MAP_RESET[7] and status(dut)["state"] == TRACK
    dut.vctrl_lo.value = 0
    await wait_for(dut, lambda: level(dut.lock) == 1, 100, "lock after the step")


@cocotb.test()
async def standby_at_twenty_points_of_the_search(dut):
    """Standby anywhere in the search leaves no trial code: every exit searches to the nearest band."""
    double = await begin(dut, 12.3)
    for point in range(20):
        dut.en.value = 0
        await cycles(dut, 4)
        dut.en.value = 1
        enter = 40 + point * 40
        await cycles(dut, enter)
        assert status(dut)["cal_done"] == 0
        dut.standby.value = 1
        await cycles(dut, 30)
        assert status(dut)["state"] == STANDBY and status(dut)["cal_done"] == 0
        dut.standby.value = 0
        await calibrate(dut)
        assert status(dut)["cal_done"] == 1 and level(dut.band) == nearest_band(double)
    dut._log.info("standby at 20 points of the search: every exit kept the nearest band")


@cocotb.test()
async def en_falling_in_the_search(dut):
    """en falling in the search turns everything off; en rising starts a cold start."""
    await begin(dut, 2.4)
    await wait_for(dut, lambda: status(dut)["state"] == COUNT, 400, "first count")
    await cycles(dut, 300)
    dut.en.value = 0
    await cycles(dut, 3)
    assert status(dut)["state"] == IDLE and status(dut)["cal_done"] == 0
    assert (level(dut.en_vco), level(dut.en_cp), level(dut.hold), level(dut.div_rst)) == (0, 0, 1, 1)
    assert level(dut.band) == 8 and level(dut.div_band) == MAP_RESET[8]
    dut.en.value = 1
    taken = await wait_for(dut, lambda: level(dut.en_vco) == 1, 60, "en_vco")
    assert 26 <= taken <= 30
    await calibrate(dut)
    assert level(dut.band) == 2
