import json
from pathlib import Path

import cocotb

from benches.logic import loop
from model import bitlevel


@cocotb.test()
async def train(dut):
    settings = loop.settings()
    parameters = loop.load_params(settings["params"])
    link = bitlevel.Link(parameters, loop.table(), pattern=settings.get("pattern", "prbs7"), seed=settings["seed"])
    bench = loop.Loop(dut, link)
    await bench.start()
    state = await bench.run(settings["words"], until=lambda s: s["state"] in (loop.TRACK, loop.HALT))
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
