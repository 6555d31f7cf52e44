# Logic bench cases around the model

import os
import sys

import cocotb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import harness  # noqa: E402
import judge  # noqa: E402
from harness import pll  # noqa: E402
from model import gain_table  # noqa: E402

REFERENCE_HZ = 245e6
RATIO = 32
COUNT_TARGET = 256
COLD_LIMIT_S = 12e-6
RELOCK_LIMIT_S = 1.5e-6
LOCK_WAIT_S = 14e-6
SEARCH_START_S = 0.35e-6
# Spread the standby points over the search's 936 cycles after START, 7.64 us at 245 MHz
SEARCH_SPAN_S = 7.6e-6
FIRST_WINDOW_MIDDLE_S = (25 + 13 + 8 + 64) * 8e-9
STANDBY_LIMIT_REGISTER = 9
GAIN_REGISTER = 12
RANGE_BITS = 0x3F


def vmid_table(parameters, scale=1.0):
    """Each band's frequency at vmid."""
    return [scale * parameters.tuning(band).frequency(parameters.vmid_v) for band in range(16)]


async def powered(dut, reference_hz=REFERENCE_HZ, seed=1, setup=None):
    """Reset, then raise en; returns the closed bench and the time en rose."""
    plant = pll.Plant(harness.parameters(), reference_hz, seed=seed)
    if setup:
        setup(plant)
    bench = harness.Closed(dut, plant)
    await bench.start()

    # Write the reference range, as the user does; the search cases' references outside 240 to
    # 250 MHz take the nearest range
    nearest = min(max(reference_hz, pll.REFERENCE_LOW_HZ), pll.REFERENCE_HIGH_HZ)
    control = await bench.read(GAIN_REGISTER)
    await bench.write(GAIN_REGISTER, (control & ~RANGE_BITS) | pll.reference_range(nearest))
    dut.en.value = 1
    return bench, plant.time


async def locked(dut, checks, reference_hz=REFERENCE_HZ, seed=1):
    """Cold start to lock; records a failed check and returns None when it never locks."""
    bench, start = await powered(dut, reference_hz, seed)
    await bench.run(LOCK_WAIT_S)
    took = judge.lock_time([(s.time, s.lock) for s in bench.samples], bench.plant.comparisons, start)
    if not checks.check("locks_first", took is not None, f"{reference_hz / 1e6:.3f} MHz"):
        return None
    return bench


def lock_summary(bench, start, limit):
    took = judge.lock_time([(s.time, s.lock) for s in bench.samples], bench.plant.comparisons, start)
    text = "never" if took is None else f"{took * 1e6:.3f} us"
    return took, took is not None and took <= limit, text


def kept_band(bench, after):
    """The band held when hold first falls after a time."""
    opened = judge.first_time(bench.samples, lambda s: s.hold == 0 and s.en_cp == 1, after)
    if opened is None:
        return None
    return next(s.band for s in bench.samples if s.time >= opened)


# Cold lock and the search

def case_checks(name):
    return harness.Checks(name)


async def search_case(dut, name, reference_hz, seed):
    checks = case_checks(name)
    bench, start = await powered(dut, reference_hz, seed)
    await bench.run(LOCK_WAIT_S)
    took, ok, text = lock_summary(bench, start, COLD_LIMIT_S)
    checks.check("cold_lock", ok, text)
    band = kept_band(bench, start)
    allowed = judge.allowed_bands(vmid_table(bench.plant.parameters), RATIO * reference_hz)
    checks.check("kept_band", band in allowed, f"kept {band}, nearest or next {sorted(allowed)}")
    checks.check("no_cal_fail", all(s.cal_fail == 0 for s in bench.samples), "")


@cocotb.test()
async def logic_cold_240(dut):
    await search_case(dut, "cold_240", 240e6, 11)


@cocotb.test()
async def logic_cold_245(dut):
    await search_case(dut, "cold_245", 245e6, 12)


@cocotb.test()
async def logic_cold_250(dut):
    await search_case(dut, "cold_250", 250e6, 13)


def target_test(band, side):
    async def case(dut):
        parameters = harness.parameters()
        hertz = vmid_table(parameters)[band] * (1 + side * 0.5 / COUNT_TARGET)
        await search_case(dut, f"target_band{band}_{['low', 'on', 'high'][side + 1]}", hertz / RATIO,
                          100 + 3 * band + side)
    case.__name__ = f"logic_target_band{band}_{['low', 'on', 'high'][side + 1]}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


for _band in (0, 4, 8, 12, 15):
    for _side in (-1, 0, 1):
        globals()[f"logic_target_band{_band}_{['low', 'on', 'high'][_side + 1]}"] = target_test(_band, _side)


@cocotb.test()
async def logic_search_weighted(dut):
    """A target 0.45 of a step above band 8: band 8 is nearer in frequency, but the weighted
    final counts keep band 9, whose lock point lies below vmid."""
    checks = case_checks("search_weighted")
    parameters = harness.parameters()
    table = vmid_table(parameters)
    reference_hz = (table[8] + 0.45 * (table[9] - table[8])) / RATIO
    bench, start = await powered(dut, reference_hz, 7)
    await bench.run(LOCK_WAIT_S)
    took, ok, text = lock_summary(bench, start, COLD_LIMIT_S)
    checks.check("cold_lock", ok, text)
    band = kept_band(bench, start)
    checks.check("kept_band", band == 9, f"kept {band} at {reference_hz / 1e6:.3f} MHz, not 9")
    locked = [s for s in bench.samples if s.time > start + took] if took is not None else []
    vctrl = locked[-1].vctrl if locked else None
    checks.check("below_vmid", vctrl is not None and vctrl < parameters.vmid_v,
                 "no lock" if vctrl is None else f"vctrl {vctrl:.3f} V against vmid {parameters.vmid_v:.3f} V")
    checks.check("no_cal_fail", all(s.cal_fail == 0 for s in bench.samples), "")


# Calibration that can't succeed

def failing_bank(scale, name, expected_band, reference_hz):
    async def case(dut):
        checks = case_checks(name)

        def shift(plant):
            plant.bank_scale = scale

        bench, start = await powered(dut, reference_hz, 21, shift)
        await bench.run(10e-6)
        last = bench.samples[-1]
        checks.check("cal_fail", last.cal_fail == 1, f"cal_fail {last.cal_fail}")
        failed = judge.first_time(bench.samples, lambda s: s.cal_fail == 1, start)
        checks.check("hold_on_pump_off",
                     failed is not None and judge.holds_from(bench.samples, lambda s: s.hold == 1 and s.en_cp == 0,
                                                             failed, last.time), "")
        checks.check("lock_low", all(s.lock == 0 for s in bench.samples), "")
        checks.check("kept_end_band", last.band == expected_band, f"band {last.band}")
    case.__name__ = f"logic_{name}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


# Each shift is taken at the end of the reference range that it pushes past
logic_bank_slow = failing_bank(0.92, "bank_slow", 15, 250e6)
logic_bank_fast = failing_bank(1.08, "bank_fast", 0, 240e6)


# A stopped feedback clock

@cocotb.test()
async def logic_fb_stopped_from_enable(dut):
    checks = case_checks("fb_stopped_from_enable")

    def stop(plant):
        plant.fb_stopped = True

    bench, start = await powered(dut, REFERENCE_HZ, 31, stop)
    await bench.run(10e-6)
    failed = judge.first_time(bench.samples, lambda s: s.cal_fail == 1, start)
    checks.check("search_ends", failed is not None and failed - start < 9e-6,
                 "never" if failed is None else f"cal_fail at {(failed - start) * 1e6:.2f} us")
    checks.check("lock_low", all(s.lock == 0 for s in bench.samples), "")


@cocotb.test()
async def logic_fb_stopped_locked(dut):
    checks = case_checks("fb_stopped_locked")
    bench = await locked(dut, checks)
    if bench is None:
        return
    stopped = bench.plant.time
    bench.plant.fb_stopped = True
    # Allow band steps to the top, one a microsecond, and then the search
    await bench.run(20e-6)
    dropped = judge.first_time(bench.samples, lambda s: s.lock == 0, stopped)
    checks.check("lock_drops", dropped is not None and dropped - stopped < 1.5e-6,
                 "never" if dropped is None else f"{(dropped - stopped) * 1e6:.2f} us")
    checks.check("lock_stays_low", dropped is not None and judge.holds_from(bench.samples, lambda s: s.lock == 0,
                                                                          dropped, bench.plant.time), "")
    failed = judge.first_time(bench.samples, lambda s: s.cal_fail == 1, stopped)
    checks.check("no_hang", failed is not None, "cal_fail after the restarted search")


# Standby during the search

def standby_search(index, at, name=None):
    name = name or f"standby_search_{index:02d}"

    async def case(dut):
        checks = case_checks(name)
        bench, start = await powered(dut, REFERENCE_HZ, 40 + index)
        await bench.run(at)
        dut.standby.value = 1
        await bench.run(1e-6)
        dut.standby.value = 0
        exit_time = bench.plant.time
        await bench.run(LOCK_WAIT_S)
        took, ok, text = lock_summary(bench, exit_time, COLD_LIMIT_S)
        checks.check("locks_after_exit", ok, text)
        searched = judge.first_time(bench.samples, lambda s: s.hold == 1 and s.en_vco == 1, exit_time + 50e-9)
        checks.check("exit_searches", searched is not None, "hold high with the VCO on after the exit")
        band = kept_band(bench, exit_time)
        allowed = judge.allowed_bands(vmid_table(bench.plant.parameters), RATIO * REFERENCE_HZ)
        checks.check("kept_band", band in allowed, f"kept {band}, nearest or next {sorted(allowed)}")
    case.__name__ = f"logic_{name}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


for _index in range(20):
    _at = SEARCH_START_S + _index * SEARCH_SPAN_S / 19
    globals()[f"logic_standby_search_{_index:02d}"] = standby_search(_index, _at)
logic_standby_in_window = standby_search(20, FIRST_WINDOW_MIDDLE_S, "standby_in_window")


# Loss of lock

def held_case(percent):
    tag = f"{abs(percent):g}".replace(".", "p") + ("_fast" if percent > 0 else "_slow")

    async def case(dut):
        checks = case_checks(f"vco_held_{tag}")
        bench = await locked(dut, checks)
        if bench is None:
            return
        held = bench.plant.time
        bench.plant.vco_held_pct = percent
        await bench.run(10e-6)
        dropped = judge.first_time(bench.samples, lambda s: s.lock == 0, held)
        checks.check("lock_drops", dropped is not None and dropped - held < 3e-6,
                     "never" if dropped is None else f"{(dropped - held) * 1e6:.2f} us")
        checks.check("lock_stays_low", dropped is not None and judge.holds_from(
            bench.samples, lambda s: s.lock == 0, dropped, bench.plant.time), "")
        band = next(s.band for s in bench.samples if s.time >= held)
        acted = judge.first_time(bench.samples, lambda s: s.band != band or s.hold == 1 or s.cal_fail == 1, held)
        checks.check("acts", acted is not None, "band step, search restart or cal_fail")
    case.__name__ = f"logic_vco_held_{tag}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


logic_vco_held_0p3_slow = held_case(-0.3)
logic_vco_held_1_fast = held_case(1.0)
logic_vco_held_3_slow = held_case(-3.0)
logic_vco_held_6_fast = held_case(6.0)


def railed_case(high):
    tag = "high" if high else "low"

    async def case(dut):
        checks = case_checks(f"vctrl_railed_{tag}")
        bench = await locked(dut, checks)
        if bench is None:
            return
        railed = bench.plant.time
        band = bench.samples[-1].band
        bench.plant.vctrl_forced = bench.plant.parameters.vdd_v if high else 0.0
        await bench.run(4e-6)
        dropped = judge.first_time(bench.samples, lambda s: s.lock == 0, railed)
        checks.check("lock_drops", dropped is not None and dropped - railed < 0.5e-6,
                     "never" if dropped is None else f"{(dropped - railed) * 1e6:.2f} us")
        wanted = min(band + 1, 15) if high else max(band - 1, 0)
        stepped = judge.first_time(bench.samples, lambda s: s.band == wanted, railed)
        checks.check("band_step_toward_window", stepped is not None and stepped - railed < 2.5e-6,
                     f"band {band} to {wanted}: " + ("never" if stepped is None else
                                                     f"{(stepped - railed) * 1e6:.2f} us"))
    case.__name__ = f"logic_vctrl_railed_{tag}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


logic_vctrl_railed_low = railed_case(False)
logic_vctrl_railed_high = railed_case(True)


@cocotb.test()
async def logic_divider_out_of_lock(dut):
    checks = case_checks("divider_out_of_lock")
    # At 245 MHz the plan's divider runs free at exactly 32 times the reference, so take 250 MHz.
    bench = await locked(dut, checks, 250e6)
    if bench is None:
        return
    freed = bench.plant.time
    bench.plant.divider_free = True
    await bench.run(6e-6)
    dropped = judge.first_time(bench.samples, lambda s: s.lock == 0, freed)
    checks.check("lock_drops", dropped is not None and dropped - freed < 3e-6,
                 "never" if dropped is None else f"{(dropped - freed) * 1e6:.2f} us")
    checks.check("lock_stays_low", dropped is not None and judge.holds_from(
        bench.samples, lambda s: s.lock == 0, dropped, bench.plant.time), "")


# Standby after lock

async def relock(dut, checks, standby_s, limit_us=None, reference_hz=REFERENCE_HZ, phase=0, bench=None):
    """One standby of standby_s and its exit; returns (bench, relock time or None)."""
    if bench is None:
        bench = await locked(dut, checks, reference_hz)
        if bench is None:
            return None, None
        if limit_us is not None:
            await bench.write(STANDBY_LIMIT_REGISTER, limit_us)
        await bench.run(1e-6)
    band = bench.samples[-1].band
    bench.plant.release_phase = phase
    entered = bench.plant.time
    dut.standby.value = 1
    await bench.run(standby_s)
    dut.standby.value = 0
    exit_time = bench.plant.time
    await bench.run(3e-6)
    took = judge.lock_time([(s.time, s.lock) for s in bench.samples], bench.plant.comparisons, exit_time)
    checks.check("band_kept", all(s.band == band for s in bench.since(entered)), f"band {band}")
    return bench, took


@cocotb.test()
async def logic_standby_short(dut):
    checks = case_checks("standby_short")
    bench, took = await relock(dut, checks, 5e-6)
    if bench is None:
        return
    checks.check("relock", took is not None and took <= RELOCK_LIMIT_S,
                 "never" if took is None else f"{took * 1e6:.3f} us")


@cocotb.test()
async def logic_standby_long(dut):
    checks = case_checks("standby_long")
    bench, took = await relock(dut, checks, 4e-6, limit_us=2)
    if bench is None:
        return
    closed = [s for s in bench.samples if s.en_vco == 0 and s.hold == 1]
    checks.check("hold_closes", bool(closed), "hold high after the standby limit")
    checks.check("relock", took is not None and took <= RELOCK_LIMIT_S,
                 "never" if took is None else f"{took * 1e6:.3f} us")


# Temperature drift after lock

STATUS_REGISTER = 1
EDGE_BIT = 3
DRIFT_SPAN_S = 200e-6
DRIFT_STEPS = 200
# Worst band drift over 50 C at the lock points, from the drift bench (doc/notes/lock_window.md)
DRIFT_PCT = 0.19
# References of the plan's highest and lowest lock points that the search keeps on every count reading:
# 0.652 V on band 9, 0.453 V on band 10
HIGH_LOCK_HZ = 249.0e6
LOW_LOCK_HZ = 249.5e6
# The plan's lock points stay well inside the thresholds, so these moves stand for a lock point
# at the transistor search's residual drifting over the whole range: past the threshold (0.846 V),
# then 0.3% further, past the band's end.
EDGE_PCT = 0.7
UNFIT_PCT = 1.0


async def drift(bench, percent, span_s=DRIFT_SPAN_S, steps=DRIFT_STEPS):
    """Move the band's frequency by percent, in equal steps over span_s."""
    start = bench.plant.bank_scale
    for k in range(1, steps + 1):
        bench.plant.bank_scale = start * (1 + percent / 100 * k / steps)
        await bench.run(span_s / steps)


def crossed(bench, start):
    """True when vctrl passed a monitor threshold after start."""
    p = bench.plant.parameters
    return any(s.vctrl > p.monitor_high_v or s.vctrl < p.monitor_low_v for s in bench.since(start))


async def edge_flag(bench):
    return (await bench.read(STATUS_REGISTER) >> EDGE_BIT) & 1


def drift_case(name, reference_hz, percent, seed):
    """Drift the band after lock over 200 us: lock stays high, the band stays, bit 3 flags a threshold passed."""
    async def case(dut):
        checks = case_checks(name)
        bench = await locked(dut, checks, reference_hz, seed)
        if bench is None:
            return
        await bench.run(1e-6)
        start = bench.plant.time
        band = bench.samples[-1].band
        lock_v = bench.plant.vctrl
        await drift(bench, percent)
        after = bench.since(start)
        checks.check("lock_stays_high", all(s.lock == 1 for s in after),
                     f"band {band}, vctrl {lock_v:.3f} to {bench.plant.vctrl:.3f} V over {DRIFT_SPAN_S * 1e6:.0f} us")
        checks.check("band_kept", all(s.band == band for s in after), f"band {band}")
        edge, past = await edge_flag(bench), crossed(bench, start)
        checks.check("edge_flag", edge == int(past), f"status bit 3 = {edge}, vctrl past a threshold: {past}")
        if abs(percent) >= EDGE_PCT:
            checks.check("reaches_the_edge", past, f"vctrl {bench.plant.vctrl:.3f} V")
    case.__name__ = f"logic_{name}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


# A band slows as the die warms, so vctrl rises; it speeds up as the die cools
logic_drift_after_lock_high = drift_case("drift_after_lock_high", HIGH_LOCK_HZ, -DRIFT_PCT, 61)
logic_drift_after_lock_low = drift_case("drift_after_lock_low", LOW_LOCK_HZ, DRIFT_PCT, 62)
logic_drift_to_the_edge = drift_case("drift_to_the_edge", HIGH_LOCK_HZ, -EDGE_PCT, 63)


def exit_unfit_case(name, seed, flagged):
    """A standby exit whose band no longer fits: flagged at the edge before standby, or moved in it."""
    async def case(dut):
        checks = case_checks(name)
        bench = await locked(dut, checks, HIGH_LOCK_HZ, seed)
        if bench is None:
            return
        await bench.run(1e-6)
        if flagged:
            await drift(bench, -EDGE_PCT, 20e-6, 20)
            edge = await edge_flag(bench)
            checks.check("edge_flag_before_standby", edge == 1, f"status bit 3 = {edge}")
        dut.standby.value = 1
        await bench.run(1e-6)
        # Move the band by the rest of the range while the die is in standby
        bench.plant.bank_scale *= 1 - (UNFIT_PCT - (EDGE_PCT if flagged else 0)) / 100
        await bench.run(1e-6)
        dut.standby.value = 0
        exit_time = bench.plant.time
        await bench.run(LOCK_WAIT_S)
        took, ok, text = lock_summary(bench, exit_time, COLD_LIMIT_S)
        checks.check("locks_after_exit", ok, text)
        if flagged:
            searched = judge.first_time(bench.samples, lambda s: s.hold == 1 and s.en_vco == 1, exit_time + 50e-9)
            checks.check("exit_searches", searched is not None, "hold high with the VCO on after the exit")
        table = vmid_table(bench.plant.parameters, bench.plant.bank_scale)
        allowed = judge.allowed_bands(table, RATIO * HIGH_LOCK_HZ)
        last = bench.samples[-1]
        inside = took is not None and not crossed(bench, exit_time + took)
        checks.check("fitting_band", last.band in allowed and inside,
                     f"band {last.band}, nearest or next {sorted(allowed)}, vctrl {last.vctrl:.3f} V")
    case.__name__ = f"logic_{name}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


logic_exit_after_edge = exit_unfit_case("exit_after_edge", 64, True)
logic_exit_moved_in_standby = exit_unfit_case("exit_moved_in_standby", 65, False)


# Model rows: cold lock and relock

def model_cold(reference_hz):
    async def case(dut):
        checks = case_checks(f"model_cold_{reference_hz / 1e6:.0f}")
        bench, start = await powered(dut, reference_hz, 7)
        await bench.run(LOCK_WAIT_S + 2e-6)
        took, ok, text = lock_summary(bench, start, COLD_LIMIT_S)
        checks.check("locks", took is not None, text)
        harness.figure("cold_lock_us", took * 1e6 if took is not None else None, reference_mhz=reference_hz / 1e6)

        # Check the pump's trim against the logic's table at reset
        band = bench.samples[-1].band
        expected = gain_table.rtl_table().trim(band, pll.reference_range(reference_hz))
        trim = int(dut.icp_trim.value)
        checks.check("icp_trim_from_table", trim == expected, f"band {band}: icp_trim {trim}, table {expected}")
    case.__name__ = f"model_cold_{reference_hz / 1e6:.0f}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


model_cold_240 = model_cold(240e6)
model_cold_245 = model_cold(245e6)
model_cold_250 = model_cold(250e6)


def model_relock(reference_hz, long_path):
    path = "long" if long_path else "short"

    async def case(dut):
        checks = case_checks(f"model_relock_{path}_{reference_hz / 1e6:.0f}")
        bench = None
        for phase in range(16):
            # The short path sits just under the standby limit, so vctrl droops the most it can.
            standby_s = 2e-6 if long_path else 99e-6
            limit = 1 if long_path else None
            bench, took = await relock(dut, checks, standby_s, limit if bench is None else None,
                                       reference_hz, phase, bench)
            if bench is None:
                return
            harness.figure("relock_us", took * 1e6 if took is not None else None, path=path,
                           reference_mhz=reference_hz / 1e6, phase=phase)
    case.__name__ = f"model_relock_{path}_{reference_hz / 1e6:.0f}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


# The short path's 99 us standbys cost most of the model cases, so it runs at 250 MHz alone.
model_relock_long_240 = model_relock(240e6, True)
model_relock_short_250 = model_relock(250e6, False)
model_relock_long_250 = model_relock(250e6, True)
