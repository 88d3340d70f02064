import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, measure  # noqa: E402


def pulses(waves, threshold, path):
    time = waves["time"]
    value = lane.differential(waves, "xlane.lap", "xlane.lan")
    start = lane.WARMUP_UI * lane.UI
    window = (time >= start) & (time <= start + 40 * lane.UI)
    figure, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot((time[window] - start) * 1e9, value[window] * 1e3, linewidth=0.8)
    for level in threshold:
        axis.axhline(level * 1e3, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("latch input (mV)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def eye(waves, path):
    time = waves["time"]
    value = lane.differential(waves, "xlane.hlp", "xlane.hln")
    start = lane.WARMUP_UI * lane.UI
    step = 1e-12
    grid = np.arange(start, time[-1] - 2 * lane.UI, step)
    sampled = np.interp(grid, time, value)
    span = int(round(2 * lane.UI / step))
    traces = sampled[:len(sampled) // span * span].reshape(-1, span)
    figure, axis = plt.subplots(figsize=(4, 3), dpi=100)
    axis.plot(np.arange(span) * step * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("latch output (mV)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the lane bench, with lane.raw and threshold.raw")
    args = parser.parse_args()
    waves = measure.read_raw(args.folder / "lane.raw")
    threshold = lane.thresholds(measure.read_raw(args.folder / "threshold.raw"))
    pulses(waves, threshold, ROOT / "doc" / "lane_pulses.png")
    eye(waves, ROOT / "doc" / "lane_eye.png")


if __name__ == "__main__":
    main()
