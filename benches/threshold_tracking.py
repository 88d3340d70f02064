import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.measure import front_delay  # noqa: E402

UI = 100e-12
PATTERN = measure.prbs7(127)
TOLERANCE_PCT = 5.0


def smallest_pulse(waves, bits=PATTERN, ui=UI):
    # the second period of the pattern is measured, the first is warm-up
    time = waves["time"]
    latch_input = measure.signal(waves, "v(lap)") - measure.signal(waves, "v(lan)")
    sent = np.concatenate([bits, bits])
    change = np.nonzero(sent[1:] != sent[:-1])[0] + 1
    change = change[change >= len(bits)]
    if len(change) == 0:
        raise measure.MeasureError("the pattern has no transition in its measured period")
    transitions = change * ui
    rising = sent[change] == 1
    if time[-1] < transitions[-1] + ui:
        raise measure.MeasureError(f"the run stops at {time[-1]:g} s, before the last pulse")
    delay = front_delay(time, latch_input, transitions, rising, 3 * ui)
    return measure.pulse_margin(time, latch_input, transitions + delay - ui / 2, rising, 0.0, ui)


def printed_figure(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"the deck printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"the deck printed {name} as {found[0]}") from None


def tracking_error_pct(thr_cold, thr_hot, pulse_cold, pulse_hot):
    if min(thr_cold, thr_hot, pulse_cold, pulse_hot) <= 0:
        raise measure.MeasureError("a threshold or pulse is not positive")
    return 100.0 * abs((thr_hot / thr_cold) / (pulse_hot / pulse_cold) - 1.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    thr_cold = printed_figure(log, "thr_cold_mv")
    thr_hot = printed_figure(log, "thr_hot_mv")
    pulse_cold = 1e3 * smallest_pulse(measure.read_raw(folder / "frontend_cold.raw"))
    pulse_hot = 1e3 * smallest_pulse(measure.read_raw(folder / "frontend_hot.raw"))
    print(f"pulse_cold_mv = {pulse_cold:.2f}")
    print(f"pulse_hot_mv = {pulse_hot:.2f}")
    print(f"pulse_ratio = {pulse_hot / pulse_cold:.4f}")
    print(f"thr_tracking_error_pct = {tracking_error_pct(thr_cold, thr_hot, pulse_cold, pulse_hot):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"threshold tracking failed: {error}", file=sys.stderr)
        sys.exit(1)
