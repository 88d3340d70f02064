import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.blocks import thresholds  # noqa: E402
from model.simulation import UI, WARMUP_UI  # noqa: E402


def pulses(waves, threshold, path):
    time = waves["time"]
    value = measure.differential(waves, "xlane.lap", "xlane.lan")
    start = WARMUP_UI * UI
    window = (time >= start) & (time <= start + 40 * UI)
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
    value = measure.differential(waves, "xlane.hlp", "xlane.hln")
    start = WARMUP_UI * UI
    step = 1e-12
    grid = np.arange(start, time[-1] - 2 * UI, step)
    sampled = np.interp(grid, time, value)
    span = int(round(2 * UI / step))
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
    threshold = thresholds(measure.read_raw(args.folder / "threshold.raw"))
    pulses(waves, threshold, ROOT / "doc" / "lane_pulses.png")
    eye(waves, ROOT / "doc" / "lane_eye.png")


if __name__ == "__main__":
    main()
