from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.logic import loop

QUIET_WORDS = 200


@cocotb.test()
async def vote_to_code(dut):
    """Cycles from the clock edge that takes a word's last din to pi_code showing its vote."""
    settings = loop.settings()
    cocotb.start_soon(Clock(dut.clk, loop.CLOCK_NS, unit="ns").start())
    dut.rst_n.value = 0
    dut.din.value = 0
    dut.addr.value = loop.STATUS
    dut.we.value = 0
    dut.wdata.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1

    # quiet words carry no vote; wait for the cdr to run
    for _ in range(2 * QUIET_WORDS):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.rdata.value) & 7 == loop.SEARCH:
            break
    assert int(dut.rdata.value) & 7 == loop.SEARCH, "the sequencer never reached the search"
    # wait for the edge before the one that takes a word's first half
    await RisingEdge(dut.clk)
    await ReadOnly()
    if int(dut.deser.second.value):
        await RisingEdge(dut.clk)
        await ReadOnly()
    start = int(dut.pi_code.value)

    # one word whose every kept edge equals the bit after it, so every vote is late
    table = loop.table()
    data = sum(1 << (8 * k + j) for j in range(8) for k in range(8) if k % 2)
    edges = sum(((after + 1) % 2) << (64 + 8 * m + j) for m, after in enumerate(table.edge_after) for j in range(8))
    await FallingEdge(dut.clk)
    dut.din.value = data | edges
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    dut.din.value = 0
    cycles = 0
    while cycles < 16:
        await ReadOnly()
        if int(dut.pi_code.value) != start:
            break
        await RisingEdge(dut.clk)
        cycles += 1
    assert cycles < 16, "the late word never moved pi_code"
    Path(settings["folder"], "latency_cycles").write_text(f"{cycles}\n")
