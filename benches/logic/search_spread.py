import argparse
import json
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import build, loop, unit_search  # noqa: E402

CURVES = ("typ_long", "slow_long", "fast_long", "typ_short", "slow_short")
FIRST_SEED = 100


@cocotb.test()
async def spread(dut):
    settings = loop.settings()
    cocotb.start_soon(Clock(dut.clk, 6.4, unit="ns").start())
    found = {}
    for name in settings["curves"]:
        found[name] = []
        for seed in range(FIRST_SEED, FIRST_SEED + settings["seeds"]):
            result = await unit_search.search(dut, 16, unit_search.ModelCurve(name, seed), clock=False)
            found[name].append(None if result is None else [result[0], result[3]])
    Path(settings["result"]).write_text(json.dumps(found) + "\n")


def summary(name, runs):
    curve = unit_search.ModelCurve(name, 0)
    if not runs or any(run is None for run in runs):
        raise build.SimulationError(f"{name}: a search did not finish within {unit_search.LIMIT_WORDS} words")
    codes = [code for code, _ in runs]
    words = [count for _, count in runs]
    losses = [curve.q_min[curve.best] - curve.q_min.get(code, float("-inf")) for code in codes]
    offsets = {offset: sum(code - curve.best == offset for code in codes) for offset in sorted({c - curve.best for c in codes})}
    within = sum(abs(code - curve.best) <= 1 for code in codes) / len(codes)
    balanced = sum(loss <= 0.25 for loss in losses) / len(codes)
    return (f"{name}: best code {curve.best}, codes from the best {offsets}, within one code {within:.2f}, "
            f"Q loss at most 0.25 {balanced:.2f}, worst Q loss {max(losses):.3f}, words {min(words)} to {max(words)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--folder", default=str(ROOT / "build" / "search_spread"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    result = folder / "spread.json"
    if result.exists():
        result.unlink()
    settings = {"curves": list(CURVES), "seeds": args.seeds, "result": str(result)}
    try:
        cases = build.simulate(folder, "benches.logic.search_spread", settings, toplevel="thresh_search")
        if not cases or not all(passed for _, passed in cases) or not result.is_file():
            raise build.SimulationError(f"the spread run failed; its log is in {folder}")
        runs = json.loads(result.read_text())
        for name in CURVES:
            print(summary(name, runs.get(name)))
    except build.SimulationError as error:
        print(f"search spread failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
