import numpy as np
import pytest

from benches import threshold_tracking
from model import measure
from model.measure import MeasureError

UI = 100e-12
BITS = measure.prbs7(127)


def pulse_waves(heights, lag=60e-12, offset=0.0):
    # one gaussian pulse a transition, each with its own peak, the first period a copy of the second
    time = np.arange(0, 2 * len(BITS) * UI, 1e-12)
    sent = np.concatenate([BITS, BITS])
    change = np.nonzero(sent[1:] != sent[:-1])[0] + 1
    value = np.full_like(time, offset)
    for index, instant in enumerate(change):
        sign = 1.0 if sent[instant] == 1 else -1.0
        height = heights(index % (len(change) // 2), sign)
        value += sign * height * np.exp(-0.5 * ((time - instant * UI - lag) / 15e-12) ** 2)
    return {"time": time, "v(lap)": value / 2, "v(lan)": -value / 2}


def test_smallest_pulse_of_equal_pulses():
    waves = pulse_waves(lambda index, sign: 0.15)
    assert threshold_tracking.smallest_pulse(waves, BITS, UI) == pytest.approx(0.15, abs=2e-3)


@pytest.mark.parametrize("small_sign", [1.0, -1.0])
def test_smallest_pulse_finds_the_low_one_of_either_sign(small_sign):
    def heights(index, sign):
        return 0.08 if (index == 7 and sign == small_sign) or (index == 8 and sign == small_sign) else 0.16
    waves = pulse_waves(heights)
    assert threshold_tracking.smallest_pulse(waves, BITS, UI) == pytest.approx(0.08, abs=3e-3)


def test_smallest_pulse_reads_an_offset():
    waves = pulse_waves(lambda index, sign: 0.15, offset=0.02)
    assert threshold_tracking.smallest_pulse(waves, BITS, UI) == pytest.approx(0.13, abs=3e-3)


def test_smallest_pulse_of_a_short_run_fails():
    waves = pulse_waves(lambda index, sign: 0.15)
    short = {name: value[: len(value) // 2 + 500] for name, value in waves.items()}
    with pytest.raises(MeasureError):
        threshold_tracking.smallest_pulse(short, BITS, UI)


def test_smallest_pulse_without_the_latch_input_fails():
    waves = pulse_waves(lambda index, sign: 0.15)
    del waves["v(lan)"]
    with pytest.raises(MeasureError):
        threshold_tracking.smallest_pulse(waves, BITS, UI)


def test_tracking_error_of_known_ratios():
    assert threshold_tracking.tracking_error_pct(100.0, 110.0, 150.0, 150.0) == pytest.approx(10.0)
    assert threshold_tracking.tracking_error_pct(100.0, 98.0, 150.0, 147.0) == pytest.approx(0.0, abs=1e-9)
    assert threshold_tracking.tracking_error_pct(110.0, 100.0, 150.0, 150.0) == pytest.approx(100 * (1 - 100 / 110))


def test_tracking_error_of_a_negative_figure_fails():
    with pytest.raises(MeasureError):
        threshold_tracking.tracking_error_pct(100.0, -5.0, 150.0, 150.0)


def test_printed_figure_reads_one_line():
    log = "noise\nthr_cold_mv = 5.5e+01\nthr_hot_mv = 6.0e+01\n"
    assert threshold_tracking.printed_figure(log, "thr_cold_mv") == pytest.approx(55.0)


@pytest.mark.parametrize("log", ["thr_hot_mv = 60\n", "thr_cold_mv = 1\nthr_cold_mv = 2\n", "thr_cold_mv = garbled\n"])
def test_printed_figure_missing_twice_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        threshold_tracking.printed_figure(log, "thr_cold_mv")
