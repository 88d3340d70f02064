import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError  # noqa: E402
from model import blocks, eye  # noqa: E402
from model.params import ParamsError  # noqa: E402

COLD, HOT = -20.0, 85.0


def main():
    env = blocks.environment()
    folder = Path(env["SIGNOFF_DIR"])
    command = f"signoff sim signoff/lane.toml drift --corner {env['SIGNOFF_CORNER']}"

    # the corner's process and supplies at each temperature extreme, long channel
    sets, cpu = {}, 0.0
    for temp in (COLD, HOT):
        measured, spent = blocks.measure_corner(env, folder / f"t{temp:+.0f}", ("long",), temp=temp, timing=False,
                                                generated_by=command)
        sets[temp] = measured["long"]
        sets[temp].save(folder / f"drift_{temp:+.0f}_long.json")
        cpu += spent

    # codes trained at one extreme, the latch run at the other
    pattern = eye.prbs7()
    worst = []
    for trained, run in ((COLD, HOT), (HOT, COLD)):
        codes, window = eye.train(sets[trained], pattern)
        figures = eye.evaluate(sets[run], pattern, codes=codes)
        tag = f"{'cold' if trained == COLD else 'hot'}_to_{'hot' if run == HOT else 'cold'}"
        print(f"{tag}_thr_code = {codes.threshold}")
        print(f"{tag}_off_code = {codes.offset}")
        print(f"{tag}_q_miss = {figures.q_miss:.3f}")
        print(f"{tag}_q_cross = {figures.q_cross:.3f}")
        print(f"{tag}_margin_mv = {1e3 * figures.margin:.2f}")
        worst.append(min(figures.q_miss, figures.q_cross))
    print(f"drift_q_min = {min(worst):.3f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu + usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ParamsError, eye.ModelError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
