import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge

from model import lane_map, params as model_params, pi_map

CLOCK_NS = 6.4
CONTROL, OFF, THR, PI, THR_START, KP, KI, CAL_TIMEOUT, SEARCH_TIMEOUT = range(9)
STATUS, CODES, PI_NOW, WINDOW, ERRORS, FREQ = range(0x10, 0x16)
RESET, CAL, SEARCH, TRACK, NO_SIGNAL, HALT = range(6)
STATE_NAMES = ["reset", "cal", "search", "track", "no_signal", "halt"]
CLEAR = 1 << 1
PRBS31 = 1 << 2
OFF_FALLING = 1 << 3


def falling_offset(parameters):
    return parameters.offset_volts[-1] < parameters.offset_volts[0]


class Loop:
    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.words = 0
        self.cycles = 0
        self.trace = []
        self.control = 0

    async def start(self, control=0, clock=True):
        dut = self.dut
        if clock:
            cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
        dut.rst_n.value = 0
        dut.din.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.we.value = 0
        for _ in range(4):
            await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.clk)
        if falling_offset(self.link.params):
            control |= OFF_FALLING
        self.control = control
        if control:
            await self.write(CONTROL, control)

    async def clear(self):
        await self.write(CONTROL, self.control | CLEAR)

    async def write(self, address, value):
        dut = self.dut
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await self.cycle()
        dut.we.value = 0
        dut.addr.value = STATUS

    async def read(self, address):
        dut = self.dut
        dut.addr.value = address
        await self.cycle()
        await ReadOnly()
        value = int(dut.rdata.value)
        await RisingEdge(dut.clk)
        self._drive()
        self.dut.addr.value = STATUS
        return value

    def _drive(self):
        dut = self.dut
        din = self.link.cycle(int(dut.off_code.value), int(dut.thr_code.value), int(dut.pi_code.value))
        dut.din.value = din
        self.cycles += 1

    async def cycle(self):
        await RisingEdge(self.dut.clk)
        self._drive()

    def status(self):
        value = int(self.dut.rdata.value)
        return {"state": value & 7, "failed": value >> 3 & 1, "failed_step": value >> 4 & 7,
                "lost": value >> 8 & 1, "in_step": value >> 9 & 1}

    async def run(self, words, until=None):
        """Run up to `words` words; stop early once until(status) holds. Return the status."""
        for _ in range(words):
            await self.cycle()
            await self.cycle()
            self.words += 1
            state = self.status()
            self.trace.append((self.words, int(self.dut.off_code.value), int(self.dut.thr_code.value),
                               pi_map.binary(int(self.dut.pi_code.value)), state["state"]))
            if until is not None and until(state):
                return state
        return self.status()


def load_params(path):
    return model_params.load(path)


def settings():
    raw = os.environ.get("LOGIC_SETTINGS")
    if not raw:
        raise RuntimeError("LOGIC_SETTINGS is not set")
    return json.loads(raw)


def record(folder, name, value):
    path = Path(folder) / "figures.json"
    figures = json.loads(path.read_text()) if path.is_file() else {}
    figures[name] = value
    path.write_text(json.dumps(figures, indent=1) + "\n")


def table():
    return lane_map.read()
