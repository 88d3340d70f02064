import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.types import LogicArray

from benches.logic import loop

OUTPUTS = ["word", "word_valid", "off_code", "thr_code", "pi_code", "rdata", "status"]
INPUTS = {"din": 80, "addr": 6, "wdata": 16, "we": 1}
ADDRESSES = 64


def unknown(handle):
    return {index for index, bit in enumerate(str(handle.value)) if bit not in "01"}


@cocotb.test()
async def reset_clears_every_output(dut):
    settings = loop.settings()
    rng = random.Random(settings["seed"])
    cocotb.start_soon(Clock(dut.clk, loop.CLOCK_NS, unit="ns").start())

    # inputs unknown, then random, while reset is held
    dut.rst_n.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    for _ in range(4):
        await RisingEdge(dut.clk)
    for _ in range(8):
        for name, width in INPUTS.items():
            getattr(dut, name).value = rng.getrandbits(width)
        await RisingEdge(dut.clk)

    # release with defined inputs and read every address
    dut.din.value = 0
    dut.we.value = 0
    dut.wdata.value = 0
    dut.addr.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    bad = {name: set() for name in OUTPUTS}
    for address in range(ADDRESSES):
        dut.addr.value = address
        await RisingEdge(dut.clk)
        await ReadOnly()
        for name in OUTPUTS:
            bad[name] |= unknown(getattr(dut, name))
        await RisingEdge(dut.clk)
    checked = sum(len(getattr(dut, name)) for name in OUTPUTS)
    loop.record(settings["folder"], "unknown_outputs", sum(len(bits) for bits in bad.values()))
    loop.record(settings["folder"], "outputs_checked", checked)
    assert not any(bad.values()), f"unknown output bits after reset: { {k: sorted(v) for k, v in bad.items() if v} }"
