import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.logic import loop
from model import lane_map

RESET_VALUES = {
    loop.CONTROL: 0, loop.OFF: 32, loop.THR: 0, loop.PI: 0, loop.THR_START: 16,
    loop.CAL_TIMEOUT: 512, loop.SEARCH_TIMEOUT: 12288,
    loop.STATUS: 0, loop.CODES: 32, loop.PI_NOW: 0, loop.WINDOW: 0, loop.ERRORS: 0, loop.FREQ: 0,
}
WIDTHS = {loop.OFF: 6, loop.THR: 6, loop.PI: 6, loop.THR_START: 6, loop.KP: 8, loop.KI: 8,
          loop.CAL_TIMEOUT: 16, loop.SEARCH_TIMEOUT: 16}


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    await ReadOnly()
    return int(dut.rdata.value)


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.we.value = 0


@cocotb.test()
async def register_map(dut):
    gains = lane_map.gains()
    cocotb.start_soon(Clock(dut.clk, loop.CLOCK_NS, unit="ns").start())
    dut.rst_n.value = 0
    dut.din.value = 0
    dut.we.value = 0
    dut.wdata.value = 0
    dut.addr.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)

    # reset values, then every unmapped address reads zero
    expected = {**RESET_VALUES, loop.KP: gains["KP_RESET"], loop.KI: gains["KI_RESET"]}
    for address, value in expected.items():
        assert await read(dut, address) == value, f"address {address:#x}"
    for address in set(range(64)) - set(expected):
        assert await read(dut, address) == 0, f"address {address:#x}"

    # read and write registers keep only their own bits
    for address, width in WIDTHS.items():
        await write(dut, address, 0xffff)
        assert await read(dut, address) == (1 << width) - 1, f"address {address:#x}"
        await write(dut, address, 0x5a5a)
        assert await read(dut, address) == 0x5a5a & ((1 << width) - 1), f"address {address:#x}"

    # restart and clear read back as zero; the overrides drive the codes
    await write(dut, loop.OFF, 7)
    await write(dut, loop.THR, 9)
    await write(dut, loop.CONTROL, 0x7f)
    assert await read(dut, loop.CONTROL) == 0x7c
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    assert int(dut.off_code.value) == 7 and int(dut.thr_code.value) == 9
    assert await read(dut, loop.CODES) == 9 << 6 | 7
