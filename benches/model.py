import argparse
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, train  # noqa: E402
from benches.logic.build import SimulationError  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from model import blocks, eye  # noqa: E402
from model.params import CODES, ParamsError  # noqa: E402

CHANNELS = ("long", "short")
PREFIXES = {"long": "", "short": "short_"}
# the lane's own training seed is among them, so the lane's codes are judged here too
SEEDS = (1, 2, 3)


@dataclass
class Judged:
    seed: int
    logic: eye.Figures
    best: eye.Figures
    loss: float


def cpu_seconds():
    # block simulations and icarus runs are children, waited for, so their cpu is counted here
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def q_min(figures):
    return min(figures.q_miss, figures.q_cross)


def checked(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise eye.ModelError(f"{what} is {value!r}, not a number")
    return float(value)


def best_code(scores):
    # the code whose smaller Q is largest; a tie goes to the lower code, because a higher threshold
    # costs latch delay
    if not scores:
        raise eye.ModelError("no threshold code lets the noiseless latch follow the pattern")
    for code, score in scores.items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise eye.ModelError(f"threshold code {code!r} is not an integer")
        checked(score, f"Q at threshold code {code}")
    return max(scores, key=lambda code: (scores[code], -code))


def worst(values, largest=False):
    # the key of the worst value, the smallest unless told otherwise; a tie goes to the first key
    if not values:
        raise eye.ModelError("no figures to take the worst of")
    numbers = {key: checked(value, f"the figure for {key}") for key, value in values.items()}
    pick = max if largest else min
    return pick(numbers, key=lambda key: numbers[key])


def logic_codes(trained):
    for name in ("off", "thr"):
        value = trained.get(name) if isinstance(trained, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
            raise train.TrainingError(f"the training returned {name} = {value!r}, not a code")
    return eye.Codes(trained["off"], trained["thr"])


def judge(params, pattern, gains, trained, jtol):
    """Figures at each seed's logic codes and at the best threshold code for the same offset code."""
    if not trained:
        raise eye.ModelError("no trained codes to judge")
    scores, figures, judged = {}, {}, []

    def evaluated(codes):
        key = (codes.offset, codes.threshold)
        if key not in figures:
            figures[key] = eye.evaluate(params, pattern, gains=gains, codes=codes, jtol=jtol)
        return figures[key]

    for seed, codes in trained.items():
        if codes.offset not in scores:
            scores[codes.offset] = eye.threshold_scores(params, pattern, codes.offset)
        code = best_code(scores[codes.offset])
        logic = evaluated(codes)
        best = evaluated(eye.Codes(codes.offset, code))
        judged.append(Judged(seed, logic, best, q_min(best) - q_min(logic)))
    return judged


def ideal(params, pattern, gains):
    """Figures at the zero-offset code and the best threshold code for it, with no search of the logic's."""
    offset = eye.offset_code(params)
    codes = eye.Codes(offset, best_code(eye.threshold_scores(params, pattern, offset)))
    return eye.evaluate(params, pattern, gains=gains, codes=codes, jtol=False)


def balance(losses):
    # the largest loss of Q against the best code over the channels
    return float(losses[worst(losses, largest=True)])


def report(prefix, figures, jtol):
    print(f"{prefix}off_code = {figures.codes.offset}")
    print(f"{prefix}thr_code = {figures.codes.threshold}")
    print(f"{prefix}q_miss = {figures.q_miss:.3f}")
    print(f"{prefix}q_cross = {figures.q_cross:.3f}")
    print(f"{prefix}q_min = {q_min(figures):.3f}")
    print(f"{prefix}margin_mv = {1e3 * figures.margin:.2f}")
    print(f"{prefix}eye_width_ps = {1e12 * figures.eye_width:.2f}")
    print(f"{prefix}ber_estimate = {max(figures.ber, 1e-300):.3e}")
    if jtol:
        print(f"{prefix}jtol_uipp = {figures.jtol:.4f}")


def train_seeds(path, folder, channel, prefix):
    # a seed whose training ends short of tracking has no codes, and the figures judged over the seeds
    # go unprinted, so that their rows fail
    trained, halted = {}, []
    for seed in SEEDS:
        try:
            result = train.train(path, folder / f"{channel}_seed{seed}", seed, channel)
        except train.NotTracking as error:
            print(f"seed {seed}: {error}", file=sys.stderr)
            halted.append(seed)
            continue
        trained[seed] = logic_codes(result)
        print(f"{prefix}seed{seed}_training_words = {result['words']}")
    print(f"{prefix}training_halts = {len(halted)}")
    return trained, halted


def report_channel(prefix, judged, jtol, complete=True):
    for item in judged:
        report(f"{prefix}seed{item.seed}_", item.logic, jtol)
        report(f"{prefix}seed{item.seed}_best_", item.best, jtol)
        print(f"{prefix}seed{item.seed}_q_loss = {item.loss:.3f}")
    if not complete or not judged:
        return None

    # each judged figure is the worst seed's
    by_seed = {item.seed: item for item in judged}
    seed = worst({item.seed: q_min(item.logic) for item in judged})
    print(f"{prefix}q_min_seed = {seed}")
    report(prefix, by_seed[seed].logic, False)
    seed = worst({item.seed: q_min(item.best) for item in judged})
    print(f"{prefix}best_seed = {seed}")
    report(f"{prefix}best_", by_seed[seed].best, False)
    if jtol:
        seed = worst({item.seed: item.logic.jtol for item in judged})
        print(f"{prefix}jtol_seed = {seed}")
        print(f"{prefix}jtol_uipp = {by_seed[seed].logic.jtol:.4f}")
        print(f"{prefix}best_jtol_uipp = {by_seed[seed].best.jtol:.4f}")
    seed = worst({item.seed: item.loss for item in judged}, largest=True)
    print(f"{prefix}q_loss_seed = {seed}")
    print(f"{prefix}q_loss = {by_seed[seed].loss:.3f}")
    return by_seed[seed].loss


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-jtol", action="store_true", help="skip the jitter tolerance search")
    args = parser.parse_args()

    env = blocks.environment()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    command = f"signoff sim signoff/lane.toml model --corner {corner}"
    if lane.TRAINING_SEED not in SEEDS:
        raise eye.ModelError(f"the lane's training seed {lane.TRAINING_SEED} is not among the seeds {SEEDS}")

    # block simulations; the parameter files are written before the model runs, so that a model
    # failure still leaves them for inspection
    sets, block_cpu = blocks.measure_corner(env, folder, CHANNELS, generated_by=command)
    paths = {}
    for channel, params in sets.items():
        paths[channel] = folder / f"{corner}_{channel}.json"
        params.save(paths[channel])
    print(f"block_cpu_s = {block_cpu:.1f}")

    # the front end at ideal codes, which no training moves
    pattern = eye.prbs7()
    gains = eye.read_gains()
    for channel in CHANNELS:
        report(f"{PREFIXES[channel]}ideal_", ideal(sets[channel], pattern, gains), False)

    # the logic trained on the bit-level model, as in the lane bench
    start = cpu_seconds()
    trained = {}
    for channel in CHANNELS:
        trained[channel] = train_seeds(paths[channel], folder / "training", channel, PREFIXES[channel])
    print(f"training_cpu_s = {cpu_seconds() - start:.1f}")

    long_jtol = not args.no_jtol
    judged = {}
    for channel in CHANNELS:
        codes = trained[channel][0]
        judged[channel] = judge(sets[channel], pattern, gains, codes, long_jtol and channel == "long") if codes else []

    losses = {"long": report_channel(PREFIXES["long"], judged["long"], long_jtol, not trained["long"][1])}
    held = [item.logic for item in judged["long"] if item.seed == lane.TRAINING_SEED]
    if held:
        print(f"cdr_dither_codes = {held[0].dither_codes}")
        print(f"noise_jitter_ps = {1e12 * held[0].noise_jitter:.3f}")
        print(f"pi_inl_ps = {1e12 * held[0].inl:.3f}")
    print(f"sampler_window_ps = {1e12 * sets['long'].sampler_window:.2f}")
    print(f"noise_zero_mv = {1e3 * sets['long'].noise_zero:.3f}")
    print(f"noise_one_mv = {1e3 * sets['long'].noise_one:.3f}")
    losses["short"] = report_channel(PREFIXES["short"], judged["short"], False, not trained["short"][1])
    if None not in losses.values():
        print(f"balance_q_loss = {balance(losses):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ParamsError, eye.ModelError, train.TrainingError, SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
