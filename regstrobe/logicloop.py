from collections import deque
from dataclasses import dataclass

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from model.acquisition import Controls, Plant

CTRL, DIV, DTC, DTC_LOAD, BAND, ICP, STATUS, COUNT = range(8)
EN, AUTO_CAL, RECAL, MANUAL = 1, 2, 4, 8
REF_PERIOD_PS = 20000
CONTROLS = ("bias_en", "ldo_en", "div_resetb", "div_p", "div_e", "cal_en", "cal_s0", "cal_s1", "band", "trim",
            "icp_range", "cp_en", "dtc_code")
WATCHED = ("lock", "lol", "lor", "cal_done", "cal_fail", "cp_en", "cal_en", "cal_s0", "cal_s1", "band", "trim",
           "icp_range", "bias_en", "ldo_en", "div_resetb")
OUTPUTS = tuple(dict.fromkeys(CONTROLS + WATCHED + ("dtc_load",)))
RESET_VALUES = {name: 0 for name in CONTROLS + WATCHED + ("dtc_load",)} | {"dtc_load": 8, "div_p": 0, "div_e": 1}


@dataclass
class Sample:
    """The logic's outputs just after a reference period's REF edge, or its start when REF is missing."""

    cycle: int
    time_ps: int
    reference: bool
    rdata: int
    address: int
    values: dict

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name) from None


class Loop:
    """The logic in the loop: every reference period the plant turns the logic's outputs into FB
    pulses and PHASE_OK, and the bus is driven on REF's falling edge."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.origin_ps = int(get_sim_time(unit="ps"))
        self.reference = True
        self.writes = deque()
        self.address = COUNT
        self.pending = []
        self.samples = []
        self.cycle = 0
        self.in_flight = False

    @classmethod
    async def start(cls, dut, parameters, vctrl=0.0):
        """Inputs to their idle levels and reset held for four reference cycles."""
        for name, value in (("ref_clk", 0), ("fb", 0), ("rst_n", 0), ("phase_ok", 1), ("bus_addr", COUNT),
                            ("bus_wdata", 0), ("bus_we", 0)):
            getattr(dut, name).value = value
        await Timer(1, unit="ns")
        loop = cls(dut, Plant(parameters, vctrl))
        await loop.run(4)
        return loop

    def reset(self, level):
        """rst_n to level a quarter period into the next period; returns that time in ps."""
        time = self.now_ps + REF_PERIOD_PS // 4
        self.pending = sorted(self.pending + [(time, 0, "rst_n", level)])
        return time

    @property
    def now_ps(self):
        return self.origin_ps + round(self.plant.now * 1e12)

    def write(self, address, data):
        self.writes.append((address, data))

    def outputs(self):
        return {name: int(getattr(self.dut, name).value) for name in OUTPUTS}

    async def read(self, address):
        """A register through the bus, between two REF edges; restores the COUNT address."""
        self.address = address
        await self.run(2)
        value = self.samples[-1].rdata
        self.address = COUNT
        return value

    async def period(self):
        dut = self.dut
        start_ps = self.now_ps
        await self.drive_until(start_ps)
        if self.reference:
            dut.ref_clk.value = 1

        # the outputs after REF's edge are what the plant runs on for this period
        await ReadOnly()
        values = self.outputs()
        self.samples.append(Sample(self.cycle, start_ps, self.reference, int(dut.bus_rdata.value), self.address, values))
        result = self.plant.period(Controls(**{name: values[name] for name in CONTROLS}), self.reference)

        events = list(self.pending)
        for rise, fall in result.fb:
            events += [(self.ps(rise), 1, "fb", 1), (self.ps(fall), 0, "fb", 0)]
        for time, level in result.phase_ok:
            events.append((self.ps(time), 2, "phase_ok", int(level)))
        if self.reference:
            half = start_ps + REF_PERIOD_PS // 2
            events.append((half, 3, "ref_clk", 0))
            if self.in_flight:
                self.writes.popleft()
                self.in_flight = False
            if self.writes:
                address, data = self.writes[0]
                events += [(half, 3, "bus_addr", address), (half, 3, "bus_wdata", data), (half, 3, "bus_we", 1)]
                self.in_flight = True
            else:
                events += [(half, 3, "bus_we", 0), (half, 3, "bus_addr", self.address)]
        # nothing can be written in the edge's own time step once it has been read
        self.pending = sorted((max(time, start_ps + 1), order, name, value) for time, order, name, value in events)
        self.cycle += 1
        await self.drive_until(self.now_ps)

    def ps(self, seconds):
        return self.origin_ps + round(seconds * 1e12)

    async def drive_until(self, stop_ps):
        """Apply the pin events before stop_ps in time order, and wait until stop_ps."""
        while self.pending and self.pending[0][0] < stop_ps:
            time = self.pending[0][0]
            now = int(get_sim_time(unit="ps"))
            if time > now:
                await Timer(time - now, unit="ps")
            while self.pending and self.pending[0][0] == time:
                _, _, name, value = self.pending.pop(0)
                getattr(self.dut, name).value = value
        now = int(get_sim_time(unit="ps"))
        if stop_ps > now:
            await Timer(stop_ps - now, unit="ps")

    async def run(self, cycles):
        for _ in range(cycles):
            await self.period()

    async def run_until(self, condition, limit):
        """Periods until condition(sample) holds for a sample; returns that sample or None."""
        for _ in range(limit):
            await self.period()
            if condition(self.samples[-1]):
                return self.samples[-1]
        return None

    def since(self, cycle):
        return [sample for sample in self.samples if sample.cycle >= cycle]

    def phase_errors(self, last):
        errors = self.plant.phase_errors()
        return errors[-last:, 1] if len(errors) >= last else None


async def start_loop(dut, parameters, n=16, control=EN | AUTO_CAL):
    """Reset, release and the register writes of a start: N, then CTRL. Returns the loop and the
    release time in ps."""
    loop = await Loop.start(dut, parameters)
    released = loop.reset(1)
    # the logic leaves reset on the second REF edge after the release, and a write before it is lost
    await loop.run(2)
    if n != 16:
        loop.write(DIV, n)
    loop.write(CTRL, control)
    return loop, released
