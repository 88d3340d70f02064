import argparse
import json
import os
import resource
import sys
from pathlib import Path

# one thread each: benches run side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import build  # noqa: E402

CORNERS = ROOT / "model" / "corners"
SEED = 1
CASES = ["lock_long", "lock_short", "dark_frozen_low", "dark_frozen_high", "loss_of_signal", "pi_dither", "lock_ppm"]


def parameter_files():
    chosen = {}
    for channel, corner in (("long", "typ_long"), ("short", "fast_short")):
        path = CORNERS / f"{corner}.json"
        if not path.is_file():
            raise SystemExit(f"logic bench failed: {path} is missing; make params writes it")
        chosen[channel] = path
    return chosen


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(folder):
    path = Path(folder) / "figures.json"
    return json.loads(path.read_text()) if path.is_file() else {}


def run_logic(folder):
    files = parameter_files()
    settings = {"params_long": str(files["long"]), "params_short": str(files["short"]),
                "seed": SEED, "folder": str(folder)}
    for channel, path in files.items():
        print(f"# {channel} channel parameters: {path.relative_to(ROOT)}")
    cases = dict(build.simulate(folder, "benches.logic.cases", settings, seed=SEED))
    found = figures(folder)

    # a case that never reported counts as a miss
    names = CASES + [name for name in cases if name not in CASES]
    misses = [name for name in names if not cases.get(name, False)]
    for name in misses:
        print(f"# miss: {name}")
    print(f"failures = {len(misses)}")
    print(f"tests = {len(names)}")
    # a figure whose case failed before measuring is left out, so its row fails as unmeasured
    for name in ("lock_ppm", "pi_pp_codes"):
        if name in found:
            print(f"{name} = {found[name]}")
        else:
            print(f"# no {name}: its case did not measure it")


def plot_trace(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = figures(folder)
    if "trace_long" not in found:
        raise build.SimulationError("the long-channel case left no trace to plot")
    words, off, thr, pi, state = zip(*found["trace_long"])
    source = Path(found["params_long"]).name
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.step(words, off, where="post", label="off_code")
    axis.step(words, thr, where="post", label="thr_code")
    axis.step(words, pi, where="post", label="pi_code (binary)")
    tracking = [word for word, value in zip(words, state) if value == 3]
    if tracking:
        axis.axvline(tracking[0], color="grey", linestyle=":", label="tracking")
    axis.set_xlabel("words")
    axis.set_ylabel("code")
    axis.set_ylim(0, 64)
    axis.set_title(f"RTL training on the bit-level model ({source})", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)


def run_reset(folder):
    cases = build.simulate(folder, "benches.logic.reset_test", {"seed": SEED, "folder": str(folder)}, seed=SEED)
    found = figures(folder)
    if not cases or "outputs_checked" not in found:
        raise build.SimulationError("the reset test checked no output")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    print(f"outputs_checked = {found['outputs_checked']}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["logic", "reset"])
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="write the long-channel training trace to this image")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"logic_{args.bench}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stale = folder / "figures.json"
    if stale.exists():
        stale.unlink()
    try:
        if args.bench == "logic":
            run_logic(folder)
            if args.plot:
                plot_trace(folder, args.plot)
        else:
            run_reset(folder)
    except build.SimulationError as error:
        print(f"# {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
