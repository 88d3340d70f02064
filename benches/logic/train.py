import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import build  # noqa: E402
from model import eye, params as model_params  # noqa: E402

CHANNELS = ("long", "short")
WORD_LIMIT = 12000
# the lane trains once, on the first of the seeds that the model and drift benches judge
TRAINING_SEED = 1
SEEDS = (1, 2, 3)


class TrainingError(RuntimeError):
    pass


class NotTracking(TrainingError):
    # the logic ran to its end and the sequencer stopped short of tracking, a result rather than a failed run
    pass


def train(params_path, folder, seed, channel):
    """Run the logic around the bit-level model until the sequencer tracks; return the codes it holds."""
    if channel not in CHANNELS:
        raise TrainingError(f"channel {channel!r} is not one of {CHANNELS}")
    params_path = Path(params_path).resolve()
    model_params.load(params_path)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"training_{channel}.json"
    if result_path.exists():
        result_path.unlink()
    settings = {"params": str(params_path), "seed": int(seed), "words": WORD_LIMIT, "result": str(result_path)}
    try:
        build.simulate(folder, "benches.logic.training", settings, seed=seed)
    except RuntimeError as error:
        # the cocotb runner raises a bare RuntimeError when iverilog or vvp exits non-zero
        raise TrainingError(f"the RTL did not build or run in Icarus ({error}); its logs are in {folder}") from None
    if not result_path.is_file():
        raise TrainingError(f"training on {params_path.name} wrote no result")
    result = json.loads(result_path.read_text())
    if not result["tracking"]:
        raise NotTracking(f"training on {params_path.name} ended in {result['state']} after {result['words']} words")
    return {key: result[key] for key in ("off", "thr", "pi", "words", "trace")}


def logic_codes(trained):
    for name in ("off", "thr"):
        value = trained.get(name) if isinstance(trained, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < model_params.CODES:
            raise TrainingError(f"the training returned {name} = {value!r}, not a code")
    return eye.Codes(trained["off"], trained["thr"])


def train_seeds(path, folder, channel, prefix):
    # a seed whose training ends short of tracking has no codes, and the figures judged over the seeds
    # go unprinted, so that their rows fail
    trained, halted = {}, []
    for seed in SEEDS:
        try:
            result = train(path, folder / f"{channel}_seed{seed}", seed, channel)
        except NotTracking as error:
            print(f"seed {seed}: {error}", file=sys.stderr)
            halted.append(seed)
            continue
        trained[seed] = logic_codes(result)
        print(f"{prefix}seed{seed}_training_words = {result['words']}")
    print(f"{prefix}training_halts = {len(halted)}")
    return trained, halted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--folder", default="build/train")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--channel", default="long")
    args = parser.parse_args()
    try:
        result = train(args.params, args.folder, args.seed, args.channel)
    except (TrainingError, model_params.ParamsError, build.SimulationError) as error:
        print(f"training failed: {error}", file=sys.stderr)
        return 1
    for name in ("off", "thr", "pi", "words"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
