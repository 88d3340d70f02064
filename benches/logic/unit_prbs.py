import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge

from model import bitlevel


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 6.4, unit="ns").start())
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1


def words_of(bits):
    return [int("".join(str(int(b)) for b in bits[i:i + 128][::-1]), 2) for i in range(0, len(bits) - 127, 128)]


async def check_words(dut, words, prbs31):
    """Feed words to prbs_check and return (word_error, in_step) after each."""
    dut.prbs31.value = int(prbs31)
    dut.clear.value = 0
    seen = []
    for word in words:
        dut.word.value = word
        dut.valid.value = 1
        await RisingEdge(dut.clk)
        dut.valid.value = 0
        await RisingEdge(dut.clk)
        await ReadOnly()
        flags = int(dut.word_error.value), int(dut.in_step.value), int(dut.no_transition.value)

        # the running count follows the flags by a clock
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append((flags[0], flags[1], int(dut.error_count.value), flags[2]))
        await RisingEdge(dut.clk)
    return seen


@cocotb.test()
async def all_zero_words(dut):
    await start(dut)
    seen = await check_words(dut, [0] * 8, prbs31=False)
    assert all(error == 1 and step == 0 and quiet == 1 for error, step, _, quiet in seen), seen


@cocotb.test()
async def all_one_words(dut):
    await start(dut)
    seen = await check_words(dut, [(1 << 128) - 1] * 8, prbs31=True)
    assert all(error == 1 and step == 0 for error, step, _, _ in seen), seen


@cocotb.test()
async def prbs31_in_step(dut):
    await start(dut)
    words = words_of(bitlevel.prbs("prbs31", 128 * 12, seed=3))
    seen = await check_words(dut, words, prbs31=True)
    assert seen[0][0] == 1, "the first word has no history and must count as errored"
    assert all(error == 0 for error, _, _, _ in seen[1:]), seen
    assert seen[-1][1] == 1, "the checker never came into step"
    before = seen[-1][2]

    # one flipped bit gives exactly three errors through the recurrence
    tail = words_of(bitlevel.prbs("prbs31", 128 * 16, seed=3))[12:16]
    tail[1] ^= 1 << 40
    seen = await check_words(dut, tail, prbs31=True)
    assert seen[-1][2] - before == 3, seen


@cocotb.test()
async def prbs7_refused_as_prbs31(dut):
    await start(dut)
    words = words_of(bitlevel.prbs("prbs7", 128 * 6, seed=3))
    assert all(error == 0 for error, _, _, _ in (await check_words(dut, words, prbs31=False))[1:])
    assert all(error == 1 for error, _, _, _ in (await check_words(dut, words, prbs31=True))[1:])
