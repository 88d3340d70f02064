import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import train  # noqa: E402
from benches.logic.build import SimulationError  # noqa: E402
from model import blocks, eye  # noqa: E402
from model.judging import ideal, judge, q_min, worst  # noqa: E402
from model.judging import report as report_figures  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.params import ParamsError  # noqa: E402
from model.simulation import cpu_seconds, environment  # noqa: E402

COLD, HOT = -20.0, 85.0
NAMES = {COLD: "cold", HOT: "hot"}


def report(tag, item):
    report_figures(tag, item.logic, False)
    report_figures(f"{tag}best_", item.best, False)
    print(f"{tag}q_loss = {item.loss:.3f}")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    command = f"signoff sim signoff/lane.toml drift --corner {env['SIGNOFF_CORNER']}"

    # The corner's process and supplies at each temperature extreme, long channel. The sampler and the
    # interpolator are simulated too, because the bit-level model that the logic trains on samples with them.
    sets, paths, block_cpu = {}, {}, 0.0
    for temp in (COLD, HOT):
        measured, spent = blocks.measure_corner(env, folder / f"t{temp:+.0f}", ("long",), temp=temp,
                                                generated_by=command)
        sets[temp] = measured["long"]
        paths[temp] = folder / f"drift_{temp:+.0f}_long.json"
        sets[temp].save(paths[temp])
        block_cpu += spent
    print(f"block_cpu_s = {block_cpu:.1f}")

    # the front end at ideal codes at each extreme
    pattern = eye.prbs7()
    gains = eye.read_gains()
    front = {}
    for temp in (COLD, HOT):
        figures = ideal(sets[temp], pattern, gains)
        report_figures(f"{NAMES[temp]}_ideal_", figures, False)
        front[NAMES[temp]] = q_min(figures)
    print(f"ideal_q_min = {front[worst(front)]:.3f}")

    # the logic trained on the bit-level model at each extreme
    start = cpu_seconds()
    trained = {}
    for temp in (COLD, HOT):
        trained[temp] = train.train_seeds(paths[temp], folder / "training" / NAMES[temp], "long", f"{NAMES[temp]}_")
    print(f"training_cpu_s = {cpu_seconds() - start:.1f}")

    # those codes held at the other extreme
    worst_q = {}
    for trained_at, run_at in ((COLD, HOT), (HOT, COLD)):
        tag = f"{NAMES[trained_at]}_to_{NAMES[run_at]}_"
        codes, halted = trained[trained_at]
        judged = judge(sets[run_at], pattern, gains, codes, False) if codes else []
        for item in judged:
            report(f"{tag}seed{item.seed}_", item)
        if halted or not judged:
            continue
        by_seed = {item.seed: item for item in judged}
        seed = worst({item.seed: q_min(item.logic) for item in judged})
        print(f"{tag}q_min_seed = {seed}")
        report(tag, by_seed[seed])
        worst_q[tag] = q_min(by_seed[seed].logic)
    if len(worst_q) == 2:
        print(f"drift_q_min = {worst_q[worst(worst_q)]:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ParamsError, eye.ModelError, train.TrainingError, SimulationError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
