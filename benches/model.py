import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import train  # noqa: E402
from benches.logic.build import SimulationError  # noqa: E402
from model import blocks, eye  # noqa: E402
from model.judging import checked, ideal, judge, q_min, report, worst  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.params import ParamsError  # noqa: E402
from model.simulation import cpu_seconds, environment  # noqa: E402

CHANNELS = ("long", "short")
PREFIXES = {"long": "", "short": "short_"}


def balance(losses):
    # the largest loss of Q against the best code over the channels
    return float(losses[worst(losses, largest=True)])


def report_timing(prefix, figures):
    run1_spread, run1_mean = figures.crossings_run1
    longer_spread, longer_mean = figures.crossings_longer
    values = {
        "crossing_spread_ps": figures.residual_pp,
        "crossing_spread_run1_ps": run1_spread,
        "crossing_mean_run1_ps": run1_mean,
        "crossing_spread_longer_ps": longer_spread,
        "crossing_mean_longer_ps": longer_mean,
        "sample_instant_ps": figures.sample_instant,
        "opening_centre_ps": figures.opening_centre,
        "sample_centring_ps": figures.sample_instant - figures.opening_centre,
        "random_jitter_ps": figures.random_jitter,
        "noise_jitter_ps": figures.noise_jitter,
        "pi_inl_ps": figures.inl,
    }
    for name, value in values.items():
        print(f"{prefix}{name} = {1e12 * checked(value, name):.3f}")
    print(f"{prefix}dither_codes = {figures.dither_codes}")


def report_channel(prefix, judged, jtol, complete=True, timing=False):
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
    if timing:
        report_timing(prefix, by_seed[seed].logic)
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

    env = environment()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    command = f"signoff sim signoff/lane.toml model --corner {corner}"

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
        trained[channel] = train.train_seeds(paths[channel], folder / "training", channel, PREFIXES[channel])
    print(f"training_cpu_s = {cpu_seconds() - start:.1f}")

    long_jtol = not args.no_jtol
    judged = {}
    for channel in CHANNELS:
        codes = trained[channel][0]
        judged[channel] = judge(sets[channel], pattern, gains, codes, long_jtol and channel == "long") if codes else []

    losses = {"long": report_channel(PREFIXES["long"], judged["long"], long_jtol, not trained["long"][1], True)}
    print(f"sampler_window_ps = {1e12 * sets['long'].sampler_window:.2f}")
    print(f"noise_zero_mv = {1e3 * sets['long'].noise_zero:.3f}")
    print(f"noise_one_mv = {1e3 * sets['long'].noise_one:.3f}")

    # a trained data-to-edge offset, which the lane's single interpolator code cannot give, at the codes of the
    # worst jitter tolerance
    if long_jtol and judged["long"] and not trained["long"][1]:
        by_seed = {item.seed: item for item in judged["long"]}
        seed = worst({item.seed: item.logic.jtol for item in judged["long"]})
        found = eye.centred(sets["long"], pattern, gains, by_seed[seed].logic.codes)
        if found is None:
            print("# no centring offset: the data phase stayed error-free on one side over the codes stepped")
        else:
            print(f"centring_offset_codes = {found[0]}")
            print(f"centred_sample_centring_ps = {1e12 * found[1]:.3f}")
            print(f"centred_jtol_uipp = {found[2]:.4f}")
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
