"""Closed-loop driver for the logic bench."""

import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

PERIOD_PS = 20000
HALF_PS = PERIOD_PS // 2
WINDOW_PS = 256 * PERIOD_PS
DIV_HIGH_PS = 2000
P_READ_PS = 100


class Sample:
    """Logic outputs and plant state at the end of one reference cycle."""

    __slots__ = ("time", "sel", "locked", "trusted", "ref_lost", "cal_fail", "hold",
                 "preset", "band", "state", "freq", "vd", "p_sum", "div_edges")


def read_int(handle):
    """Return a signal's value, or None when any bit is x or z."""
    try:
        return int(handle.value)
    except ValueError:
        return None


class Loop:
    """Drive ref and div into the logic from the plant, one reference cycle at a time."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.ref_mode = "run"
        self.first_missing_rise = None
        self.phase = 0.0
        self.phase_time = 0
        self.freq = 0.0
        self.p = 16
        self.div_count = 0
        self.div_times = []
        self.record_div = False
        self.record_p = False
        self.p_log = []
        self.ref_lost_time = None
        self.unknown = set()
        self.trace = []
        self.now = 0
        self.p_sum = 0

    async def wait_until(self, time_ps):
        target = int(round(time_ps))
        if target > self.now:
            await Timer(target - self.now, unit="ps")
            self.now = target

    def read(self, name):
        value = read_int(getattr(self.dut, name))
        if value is None:
            self.unknown.add(name)
            return 0
        return value

    def sample_inputs(self):
        plant = self.plant
        plant.band = self.read("band")
        plant.preset = self.read("preset")
        plant.hold = bool(self.read("hold"))
        plant.icp_code = self.read("icp")
        plant.enabled = bool(self.read("en"))

    def advance_phase(self, time_ps):
        self.phase += self.freq * (time_ps - self.phase_time) * 1e-12
        self.phase_time = time_ps

    def schedule_div(self):
        if self.freq <= 0:
            return math.inf
        return self.phase_time + (self.p - self.phase) / self.freq * 1e12

    def record(self, time_ps):
        dut = self.dut
        sample = Sample()
        sample.time = time_ps
        sample.sel = self.read("sel")
        sample.locked = self.read("locked")
        sample.trusted = self.read("trusted")
        sample.ref_lost = self.read("ref_lost")
        sample.cal_fail = self.read("cal_fail")
        sample.hold = self.read("hold")
        sample.preset = self.read("preset")
        sample.band = self.read("band")
        state = read_int(dut.start_up.state)
        sample.state = -1 if state is None else state
        sample.freq = self.freq
        sample.vd = self.plant.vd
        sample.p_sum = self.p_sum
        sample.div_edges = self.div_count
        self.trace.append(sample)

    async def run(self):
        dut = self.dut
        self.now = get_sim_time("ps")
        self.phase_time = self.now
        dut.ref_clk.value = 0
        dut.div.value = 0
        cycle_start = self.now
        div_fall = None
        p_read = None
        div_due = math.inf

        while True:
            # Start the cycle
            mode = self.ref_mode
            self.sample_inputs()
            self.advance_phase(cycle_start)
            self.freq = self.plant.cycle_hz()
            if p_read is None:
                div_due = self.schedule_div()
            if mode == "run" or mode == "high":
                dut.ref_clk.value = 1
            if mode != "run" and self.first_missing_rise is None:
                self.first_missing_rise = cycle_start + (PERIOD_PS if mode == "high" else 0)
            fall = cycle_start + HALF_PS if mode == "run" else None
            cycle_end = cycle_start + PERIOD_PS
            first_offset = None

            # Play the cycle's edges in time order
            while True:
                events = []
                if fall is not None:
                    events.append((fall, 0))
                if div_fall is not None and div_fall < cycle_end:
                    events.append((div_fall, 1))
                if p_read is not None and p_read < cycle_end:
                    events.append((p_read, 2))
                if div_due < cycle_end:
                    events.append((div_due, 3))
                if not events:
                    break
                time, kind = min(events)
                await self.wait_until(time)
                if kind == 0:
                    dut.ref_clk.value = 0
                    fall = None
                elif kind == 1:
                    dut.div.value = 0
                    div_fall = None
                elif kind == 2:
                    self.p = self.read("p")
                    self.p_sum += self.p
                    if self.record_p:
                        self.p_log.append(self.p)
                    if self.ref_lost_time is None and self.read("ref_lost"):
                        self.ref_lost_time = time
                    self.advance_phase(time)
                    p_read = None
                    div_due = self.schedule_div()
                else:
                    dut.div.value = 1
                    self.div_count += 1
                    if self.record_div:
                        self.div_times.append(time)
                    if first_offset is None:
                        first_offset = (time - cycle_start) * 1e-12
                    self.phase = 0.0
                    self.phase_time = time
                    div_due = math.inf
                    div_fall = time + DIV_HIGH_PS
                    p_read = time + P_READ_PS

            # Close the cycle
            await self.wait_until(cycle_end)
            self.advance_phase(cycle_end)
            if mode == "run":
                self.plant.end_cycle(first_offset)
            else:
                self.plant.idle_cycle()
            self.record(cycle_end)
            cycle_start = cycle_end
