import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError  # noqa: E402
from model import blocks, eye  # noqa: E402
from model.params import ParamsError  # noqa: E402

CHANNELS = ("long", "short")


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def report(prefix, figures):
    print(f"{prefix}q_miss = {figures.q_miss:.3f}")
    print(f"{prefix}q_cross = {figures.q_cross:.3f}")
    print(f"{prefix}q_min = {min(figures.q_miss, figures.q_cross):.3f}")
    print(f"{prefix}margin_mv = {1e3 * figures.margin:.2f}")
    print(f"{prefix}eye_width_ps = {1e12 * figures.eye_width:.2f}")
    print(f"{prefix}ber_estimate = {max(figures.ber, 1e-300):.3e}")
    print(f"{prefix}off_code = {figures.codes.offset}")
    print(f"{prefix}thr_code = {figures.codes.threshold}")
    if figures.window is None:
        print(f"{prefix}thr_window_codes = 0")
    else:
        print(f"{prefix}thr_window_low = {figures.window[0]}")
        print(f"{prefix}thr_window_high = {figures.window[1]}")
        print(f"{prefix}thr_window_codes = {figures.window[1] - figures.window[0] + 1}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-jtol", action="store_true", help="skip the jitter tolerance search")
    args = parser.parse_args()

    env = blocks.environment()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    command = f"signoff sim signoff/lane.toml model --corner {corner}"

    # block simulations; the parameter files are written before the model runs, so that a model
    # failure still leaves them for inspection
    sets, block_cpu = blocks.measure_corner(env, folder, CHANNELS, generated_by=command)
    for channel, params in sets.items():
        params.save(folder / f"{corner}_{channel}.json")
    print(f"block_cpu_s = {block_cpu:.1f}")

    gains = eye.read_gains()
    long = eye.evaluate(sets["long"], gains=gains, jtol=not args.no_jtol)
    short = eye.evaluate(sets["short"], gains=gains, jtol=False)

    print(f"jtol_uipp = {long.jtol:.4f}")
    report("", long)
    print(f"cdr_dither_codes = {long.dither_codes}")
    print(f"noise_jitter_ps = {1e12 * long.noise_jitter:.3f}")
    print(f"pi_inl_ps = {1e12 * long.inl:.3f}")
    print(f"sampler_window_ps = {1e12 * sets['long'].sampler_window:.2f}")
    print(f"noise_zero_mv = {1e3 * sets['long'].noise_zero:.3f}")
    print(f"noise_one_mv = {1e3 * sets['long'].noise_one:.3f}")
    report("short_", short)
    print(f"cpu_s = {block_cpu + own_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ParamsError, eye.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
