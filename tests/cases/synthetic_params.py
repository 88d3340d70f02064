import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402

UI = 100e-12
STEP = 2.5e-12
SPAN_UI = 48


def pulse(peak, width, tail, delay=120e-12):
    time = np.arange(SPAN_UI * round(UI / STEP)) * STEP
    sigma = width / (2.0 * math.sqrt(2.0 * math.log(2.0)))

    def edge(start):
        shape = peak * np.exp(-(time - start) ** 2 / (2 * sigma**2))
        decay = np.where(time > start, tail * np.exp(-(time - start) / 300e-12), 0.0)
        return shape + decay

    return edge(delay) - edge(delay + UI)


def synthetic(channel):
    codes = list(range(64))
    if channel == "long":
        linear_peak, limit = 0.150, 0.6
    else:
        linear_peak, limit = 0.600, 0.45
    linear = np.linspace(-1.5, 1.5, 61)
    return Params(
        corner=f"synthetic_{channel}",
        ui=UI,
        step=STEP,
        pulse=[float(v) for v in pulse(linear_peak, 30e-12, 0.006)],
        la_linear=[float(v) for v in linear],
        la_actual=[float(v) for v in limit * np.tanh(linear / limit)],
        offset_codes=[0, 63],
        offset_volts=[-0.180 + 0.013, -0.180 + 0.013 + 63 * 0.0058],
        threshold_codes=codes,
        threshold_upper=[0.005 * code for code in codes],
        threshold_lower=[-0.005 * code for code in codes],
        noise_zero=0.008,
        noise_one=0.008,
        rice_hz=6e9,
        delay_overdrive=[0.001, 0.01, 0.05, 0.2, 0.5],
        delay_seconds=[40e-12, 30e-12, 22e-12, 16e-12, 14e-12],
        sampler_window=8e-12,
        aperture=5e-12,
        pi_phase=[60e-12 + 3.125e-12 * code for code in codes],
        generated_by="python tests/cases/synthetic_params.py",
        extra={"about": "synthetic parameter set for the logic bench until the per-corner files exist"},
    )


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args()
    for channel in ("long", "short"):
        synthetic(channel).save(Path(args.folder) / f"synthetic_{channel}.json")


if __name__ == "__main__":
    main()
