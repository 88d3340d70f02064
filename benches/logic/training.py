import json
from pathlib import Path

import cocotb

from benches.logic import loop
from model import bitlevel


@cocotb.test()
async def train(dut):
    settings = loop.settings()
    parameters = loop.load_params(settings["params"])
    link = bitlevel.Link(parameters, loop.table(), pattern="dark", seed=settings["seed"])
    bench = loop.Loop(dut, link)
    await bench.start()

    # the offset calibration runs dark, and the link partner's light comes on once it is done
    calibrating = (loop.RESET, loop.CAL)
    state = await bench.run(settings["words"], until=lambda s: s["state"] not in calibrating)
    if state["state"] not in calibrating:
        link.set_pattern(settings.get("pattern", "prbs7"))
        state = await bench.run(settings["words"] - bench.words, until=lambda s: s["state"] in (loop.TRACK, loop.HALT))
    result = {
        "tracking": state["state"] == loop.TRACK,
        "state": loop.STATE_NAMES[state["state"]],
        "off": int(dut.off_code.value),
        "thr": int(dut.thr_code.value),
        "pi": int(dut.pi_code.value),
        "words": bench.words,
        "trace": bench.trace,
    }
    Path(settings["result"]).write_text(json.dumps(result) + "\n")
    assert result["tracking"], f"the sequencer ended in {result['state']} after {bench.words} words"
