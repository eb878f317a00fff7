import heapq
import itertools

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import Controls

PERIOD_PS = 6400
# clk_ref4 edges fall on the reference's falling edge, half a period from the feedback edges
CLOCK_OFFSET_PS = 3200
# The model gives the flag at the end of a period, but lock_window sets it at the detector edge.
# It is driven 1 ns after the reference edge so that the next clk_ref4 edge sees it.
FLAG_DELAY_PS = 1000
PCLK_NS = 25

CONTROL = 0x0
STATUS = 0x4

ENABLE = 1 << 0
STANDBY = 1 << 1
WAKE = 1 << 2
OVERRIDE = 1 << 3

STATE_SEARCH = 3
STATE_TRACK = 5
STATE_STANDBY = 6
STATE_FAIL = 8

WATCHED = ("lock", "vco_en", "cp_en", "hold", "park", "div_release", "cal", "track_hold")


def status_fields(word):
    return {
        "state": word & 0xF,
        "band": (word >> 4) & 0xF,
        "lock": (word >> 8) & 1,
        "cal_fail": (word >> 9) & 1,
        "lost": (word >> 10) & 1,
    }


class Harness:
    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.events = []
        self.order = itertools.count()
        self.edges = {name: [] for name in WATCHED}
        self.last = None
        self.periods = 0
        self.shift_ps = 0

    # start and reset
    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "tap_i", "tap_q", "lock_flag",
                     "clk_ref4"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start())
        cocotb.start_soon(self.drive())
        for name in WATCHED:
            cocotb.start_soon(self.watch(name))
        await Timer(200, unit="ns")
        dut.rst_n.value = 1
        await Timer(200, unit="ns")

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await Edge(signal)
            self.edges[name].append((get_sim_time("ns"), int(signal.value)))

    def controls(self):
        dut = self.dut
        return Controls(
            band=int(dut.band.value),
            vco_en=bool(int(dut.vco_en.value)),
            cp_en=bool(int(dut.cp_en.value)),
            hold=bool(int(dut.hold.value)),
            park=bool(int(dut.park.value)),
            cal=bool(int(dut.cal.value)),
            release=bool(int(dut.div_release.value)),
            clear=bool(int(dut.clear.value)),
            track_hold=bool(int(dut.track_hold.value)),
        )

    def push(self, time_ps, name, level):
        heapq.heappush(self.events, (time_ps, next(self.order), name, level))

    # one model period per reference edge
    async def drive(self):
        dut = self.dut
        now = int(get_sim_time("ps"))
        edge = now + PERIOD_PS
        for index in itertools.count():
            while self.events and self.events[0][0] < edge:
                time_ps, _, name, level = heapq.heappop(self.events)
                if time_ps > now:
                    await Timer(time_ps - now, unit="ps")
                    now = time_ps
                if name == "i":
                    dut.tap_i.value = level
                elif name == "q":
                    dut.tap_q.value = level
                elif name == "flag":
                    dut.lock_flag.value = level
                else:
                    dut.clk_ref4.value = level
            await Timer(edge - now, unit="ps")
            now = edge

            # the model lengthens this period by a reference jump, and clk_ref4 follows the reference
            shift_ps = self.shift_ps
            self.shift_ps = 0
            period = self.loop.period(self.controls())
            self.last = period
            self.periods += 1
            self.push(edge + FLAG_DELAY_PS, "flag", int(bool(period.lock_flag)))
            for seconds, name, level in period.tap_edges:
                self.push(edge + max(0, round(seconds * 1e12)), name, int(level))
            if index % 2 == 0:
                self.push(edge + CLOCK_OFFSET_PS, "clock", int(index % 4 == 0))
            edge += PERIOD_PS + shift_ps

    def shift_reference(self, seconds):
        self.loop.shift_reference(seconds)
        self.shift_ps += round(seconds * 1e12)

    # register port
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        written = get_sim_time("ns")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return written

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        word = int(dut.prdata.value)
        ready = int(dut.pready.value)
        error = int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return word, ready, error

    async def status(self):
        word, _, _ = await self.read(STATUS)
        return status_fields(word)

    async def wait_for(self, name, level, timeout_ns):
        """Wait for an output to reach a level. Return the time it did, or None."""
        signal = getattr(self.dut, name)
        deadline = get_sim_time("ns") + timeout_ns
        while int(signal.value) != level:
            left = deadline - get_sim_time("ns")
            if left <= 0:
                return None
            await First(Edge(signal), Timer(left, unit="ns", round_mode="round"))
        return get_sim_time("ns")

    async def wait_status(self, check, timeout_ns, step_ns=1000):
        """Poll the status register until check(fields) holds. Return the fields, or None."""
        deadline = get_sim_time("ns") + timeout_ns
        while True:
            fields = await self.status()
            if check(fields):
                return fields
            if get_sim_time("ns") >= deadline:
                return None
            await Timer(step_ns, unit="ns")

    def falls_after(self, name, time_ns):
        return [time for time, level in self.edges[name] if time > time_ns and level == 0]

    def rises_after(self, name, time_ns):
        return [time for time, level in self.edges[name] if time > time_ns and level == 1]
