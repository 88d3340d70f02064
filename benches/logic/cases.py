import cocotb

from benches.logic import loop
from model import bitlevel

TRAIN_WORDS = 12000
CHECK_WORDS = 256
DARK_WORDS = 14000
LOS_WORDS = 64
DITHER_WORDS = 256
PPM_STEPS = (100, 200, 300)
PPM_RESOLUTION = 25


def setting(name):
    return loop.settings()[name]


def new_link(channel="long", **options):
    parameters = loop.load_params(setting(f"params_{channel}"))
    return bitlevel.Link(parameters, loop.table(), seed=setting("seed"), **options)


async def locks(bench):
    """Train to tracking, then hold CHECK_WORDS words with no error; return (locked, why)."""
    state = await bench.run(TRAIN_WORDS, until=lambda s: s["state"] in (loop.TRACK, loop.HALT))
    if state["state"] != loop.TRACK:
        return False, f"ended in {loop.STATE_NAMES[state['state']]} after {bench.words} words"
    await bench.clear()
    state = await bench.run(CHECK_WORDS)
    errors = await bench.read(loop.ERRORS)
    if state["state"] != loop.TRACK or errors:
        return False, f"{errors} errors in {CHECK_WORDS} words, state {loop.STATE_NAMES[state['state']]}"
    return True, f"tracking after {bench.words - CHECK_WORDS} words"


@cocotb.test()
async def lock_long(dut):
    bench = loop.Loop(dut, new_link("long"))
    await bench.start()
    locked, why = await locks(bench)
    loop.record(setting("folder"), "trace_long", bench.trace)
    loop.record(setting("folder"), "params_long", setting("params_long"))
    assert locked, why
    dut._log.info("long channel: %s", why)


@cocotb.test()
async def lock_short(dut):
    bench = loop.Loop(dut, new_link("short"))
    await bench.start()
    locked, why = await locks(bench)
    loop.record(setting("folder"), "trace_short", bench.trace)
    assert locked, why
    dut._log.info("short channel: %s", why)


async def dark(dut, frozen):
    bench = loop.Loop(dut, new_link("long", pattern="dark", freeze=frozen))
    await bench.start()
    state = await bench.run(DARK_WORDS, until=lambda s: s["state"] == loop.HALT)
    visited = {row[4] for row in bench.trace}
    assert loop.SEARCH in visited, "offset calibration never completed"
    assert state["state"] == loop.HALT, f"still in {loop.STATE_NAMES[state['state']]} after {bench.words} words"
    assert state["failed"] and state["failed_step"] == loop.SEARCH, f"status {state}"


@cocotb.test()
async def dark_frozen_low(dut):
    await dark(dut, 0)


@cocotb.test()
async def dark_frozen_high(dut):
    await dark(dut, 1)


@cocotb.test()
async def loss_of_signal(dut):
    link = new_link("long")
    bench = loop.Loop(dut, link)
    await bench.start()
    locked, why = await locks(bench)
    assert locked, why
    link.set_pattern("dark")
    state = await bench.run(LOS_WORDS, until=lambda s: s["state"] != loop.TRACK)
    assert state["state"] == loop.NO_SIGNAL and state["lost"], f"status {state} after the light went dark"
    link.set_pattern("prbs7")
    state = await bench.run(TRAIN_WORDS, until=lambda s: s["state"] in (loop.TRACK, loop.HALT))
    assert state["state"] == loop.TRACK, f"status {state} after the light came back"


@cocotb.test()
async def pi_dither(dut):
    bench = loop.Loop(dut, new_link("long", noise=False))
    await bench.start()
    locked, why = await locks(bench)
    assert locked, why
    start = len(bench.trace)
    await bench.run(DITHER_WORDS)
    codes = [row[3] for row in bench.trace[start:]]
    unwrapped = [codes[0]]
    for code in codes[1:]:
        unwrapped.append(unwrapped[-1] + (code - unwrapped[-1] + 32) % 64 - 32)
    spread = max(unwrapped) - min(unwrapped)
    loop.record(setting("folder"), "pi_pp_codes", spread)
    dut._log.info("pi_code peak to peak %d codes over %d words", spread, DITHER_WORDS)


async def locks_at(dut, ppm, first):
    bench = loop.Loop(dut, new_link("long", ppm=ppm))
    await bench.start(clock=first)
    locked, why = await locks(bench)
    dut._log.info("%+d ppm: %s", ppm, why)
    return locked


@cocotb.test()
async def lock_ppm(dut):
    first = True
    best = 0
    failing = None
    for ppm in PPM_STEPS:
        both = True
        for sign in (1, -1):
            both = both and await locks_at(dut, sign * ppm, first)
            first = False
            if not both:
                break
        if not both:
            failing = ppm
            break
        best = ppm
    while failing is not None and failing - best > PPM_RESOLUTION:
        middle = (best + failing) // 2
        both = await locks_at(dut, middle, False) and await locks_at(dut, -middle, False)
        if both:
            best = middle
        else:
            failing = middle
    loop.record(setting("folder"), "lock_ppm", best)
