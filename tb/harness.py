# Logic closed around the model

import collections
import json
import os
import sys

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import pll  # noqa: E402
from model.plan import plan_parameters  # noqa: E402

PINS = ["band", "div_band", "icp_trim", "en_vco", "en_div", "en_cp", "en_out", "div_rst", "hold"]
STATUS = ["lock", "cal_fail"]
RESET_PERIODS = 4

Sample = collections.namedtuple("Sample", ["time", "lock", "cal_fail", "band", "div_band", "hold", "en_cp",
                                           "div_rst", "en_vco", "vctrl", "error"])


class Unknown(Exception):
    """An output of the logic was X or Z where the analog side reads it."""


def parameters():
    """The loop to close around: the plan's values or a fitted corner's JSON, as the run says."""
    source = os.environ.get("CURLEW_PARAMETERS")
    if not source:
        raise ValueError("CURLEW_PARAMETERS is not set: give 'plan' or a parameters.json path")
    if source == "plan":
        return plan_parameters()
    with open(source) as handle:
        return pll.Parameters.from_json(handle.read())


class Checks:
    """Check lines appended to the file that the bench counts."""

    def __init__(self, case):
        self.case = case
        self.path = os.environ.get("CURLEW_CHECKS")
        if not self.path:
            raise ValueError("CURLEW_CHECKS is not set")

    def check(self, name, ok, detail=""):
        word = "PASS" if ok else "FAIL"
        with open(self.path, "a") as handle:
            handle.write(f"{word} {self.case} {name} {detail}\n")
        print(f"logic: {word} {self.case} {name} {detail}", file=sys.stderr, flush=True)
        return ok


def figure(name, value, **where):
    """Append one model figure for the bench to collect."""
    path = os.environ.get("CURLEW_FIGURES")
    if not path:
        raise ValueError("CURLEW_FIGURES is not set")
    with open(path, "a") as handle:
        handle.write(json.dumps({"figure": name, "value": value, **where}) + "\n")


class Closed:
    """curlew_ctrl and the Plant, stepped one reference period at a time."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.samples = []
        # Each case starts its plant at zero, later in simulated time than the case before
        self.offset_ps = get_sim_time("ps") + 1000

    def pins(self):
        found = {}
        for name in PINS + STATUS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise Unknown(f"{name} is {value} at {self.plant.time * 1e6:.4f} us")
            found[name] = int(value)
        return found

    async def wait_until(self, time_s):
        target = self.offset_ps + round(time_s * 1e12)
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, unit="ps")

    async def period(self):
        found = self.pins()
        pins = {name: found[name] for name in PINS}
        events = self.plant.step(pins)
        for time_s, name, value in events:
            await self.wait_until(time_s)
            getattr(self.dut, name).value = int(value)
        self.samples.append(Sample(self.plant.time, found["lock"], found["cal_fail"], found["band"],
                                   found["div_band"], found["hold"], found["en_cp"], found["div_rst"],
                                   found["en_vco"], self.plant.vctrl, self.plant.phase_error_s))
        await self.wait_until(self.plant.time)

    async def run(self, seconds):
        stop = self.plant.time + seconds
        while self.plant.time < stop - 1e-15:
            await self.period()

    async def start(self):
        """Reset the logic with the analog side running, then release it."""
        dut = self.dut
        for name, value in (("rst_n", 0), ("en", 0), ("standby", 0), ("reg_we", 0), ("reg_addr", 0),
                            ("reg_wdata", 0), ("clk_ctrl", 0), ("fb_half", 0), ("phase_ok", 0),
                            ("vctrl_hi", 0), ("vctrl_lo", 0)):
            getattr(dut, name).value = value
        await self.wait_until(0.0)
        for _ in range(RESET_PERIODS):
            await self.period()
        dut.rst_n.value = 1
        await self.period()

    async def write(self, address, data):
        """Write a register over one rising clk_ctrl edge (two reference periods)."""
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await self.period()
        await self.period()
        self.dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.period()
        await self.period()
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise Unknown(f"reg_rdata is {value} at address {address}")
        return int(value)

    def since(self, start):
        return [s for s in self.samples if s.time >= start]
