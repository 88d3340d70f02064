import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

LIMIT_WORDS = 3000


async def search(dut, start_code, lower, upper):
    """Run thresh_search against a checker that is clean only for lower <= code <= upper."""
    cocotb.start_soon(Clock(dut.clk, 6.4, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.checked.value = 0
    dut.word_error.value = 0
    dut.thr_start.value = start_code
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(LIMIT_WORDS):
        await FallingEdge(dut.clk)
        code = int(dut.thr_code.value)
        dut.word_error.value = int(not lower <= code <= upper)
        dut.checked.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            return int(dut.thr_code.value), int(dut.lower.value), int(dut.upper.value)
        await FallingEdge(dut.clk)
        dut.checked.value = 0
        await RisingEdge(dut.clk)
    return None


@cocotb.test()
async def window_to_top(dut):
    assert await search(dut, 20, 11, 63) == (37, 11, 63)


@cocotb.test()
async def window_from_zero(dut):
    assert await search(dut, 5, 0, 18) == (9, 0, 18)


@cocotb.test()
async def window_inside(dut):
    assert await search(dut, 16, 9, 26) == (17, 9, 26)


@cocotb.test()
async def window_above_start(dut):
    assert await search(dut, 16, 30, 40) == (35, 30, 40)


@cocotb.test()
async def window_below_start_by_wrap(dut):
    assert await search(dut, 40, 3, 20) == (11, 3, 20)


@cocotb.test()
async def no_window(dut):
    assert await search(dut, 16, 70, 80) is None
