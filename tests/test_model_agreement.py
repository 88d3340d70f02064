import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import poisson

from model import bitlevel, eye, lane_map, measure, pi_map
from model.params import CODES, load

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 1600
SEED = 11
LOW, HIGH = 10, 1000
# no code whose weaker mode lies above this Q expects ten errors over the run
SCREEN_Q = 4.0

# The two models interpolate the same crossings on the same step and differ in how the ac coupling's mean is
# removed, which widened the bit-level spread by 0.11 to 0.25 ps at the window's edges and centre at every
# corner; 0.5 ps still fails a 1 ps rms jitter on the noiseless crossings.
SPREAD_TOLERANCE = 0.5e-12
SPREAD_CYCLES = 40


def on_grid(params, codes, table, instant):
    # the pi code and a shift of the whole phase table that put the data samples at the given instant after the
    # noiseless latch output's crossing grid, where the statistical model's loop takes them
    link = bitlevel.Link(params, table, noise=False)
    for _ in range(20):
        link.cycle(codes.offset, codes.threshold, pi_map.gray(0))
    grid = measure.grid_points(link.latch.times, params.ui)[0]
    target = grid + instant - params.aperture
    error = [((phase - target + params.ui / 2) % params.ui) - params.ui / 2 for phase in params.pi_phase]
    code = int(np.argmin(np.abs(error)))
    return code, dataclasses.replace(params, pi_phase=[phase - error[code] for phase in params.pi_phase])


def loop_instant(params, latch, gains):
    # the mean data sampling instant of the statistical model's locked loop, from the grid
    return float(np.dot(*eye.loop_instants(latch, params, eye.prbs7(), gains)))


def counted(params, codes, code, table):
    # error bursts of the bit-level model, those that start on a run's first bit apart from the rest
    link = bitlevel.Link(params, table, noise=True, seed=SEED)
    gray = pi_map.gray(code)
    words = [link.cycle(codes.offset, codes.threshold, gray) for _ in range(CYCLES)]
    data = np.concatenate([bitlevel.unpack(word)[0] for word in words[link.delay_cycles:]])[16:]
    sent = link.sent_bits()
    lags = [lag for lag in range(-3, 4) if 16 - lag + len(data) <= len(sent)]
    lag = min(lags, key=lambda lag: np.count_nonzero(data != sent[16 - lag:16 - lag + len(data)]))
    expected, before = sent[16 - lag:16 - lag + len(data)], sent[15 - lag:15 - lag + len(data)]
    wrong = data != expected
    starts = wrong & ~np.concatenate([[False], wrong[:-1]])
    opening = expected != before
    return int(np.count_nonzero(starts & opening)), int(np.count_nonzero(starts & ~opening)), len(data)


def chosen(params, offset, gains):
    # for each mode, the two codes nearest the threshold window whose expected count over the run lies
    # between LOW and HIGH, the other mode then expecting less than one, all at each code's loop instant
    pattern = eye.prbs7()
    bits = (CYCLES - 3) * 64
    rates, instants = {}, {}
    for threshold in range(CODES):
        latch = eye.analyse(params, pattern, eye.Codes(offset, threshold))
        if not latch.decoded:
            continue
        instant = loop_instant(params, latch, gains)
        single = (np.array([instant]), np.ones(1))
        screen = eye.modes(latch, params, counts=False, instants=single)
        if min(screen.q_miss, screen.q_cross) > SCREEN_Q:
            continue
        found = eye.modes(latch, params, instants=single)
        rates[threshold] = (found.misses * bits / latch.bits, found.crossings * bits / latch.bits)
        instants[threshold] = instant
    misses = [code for code in sorted(rates) if LOW <= rates[code][0] <= HIGH and rates[code][1] < 1]
    crossings = [code for code in sorted(rates) if LOW <= rates[code][1] <= HIGH and rates[code][0] < 1]
    return misses[:2] + crossings[-2:], rates, instants


# At slow the loop sits 11 to 12 ps late, where the lowest codes also err on a run's last bit when the next
# crossing comes early, and the bit-level count takes those timing errors as crossings.
SLOW_TIMING = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "slow, codes 3 and 4 at the loop's 61.9 and 61.3 ps: 79 crossings counted over 102256 bits at code 3 against "
    "41.6 expected (upper bound 64), 28 at code 4 against 17.1 (bound 32), 68 to 82 and 28 to 36 over seeds 11 "
    "to 14; the statistical timing model puts 12.5 and 4.7 timing errors on those bits, while the bit-level "
    "model's earliest crossings have a heavier early tail than a gaussian of their own rms (0.1 % quantile "
    "-17.2 ps against -13.3 ps at code 3)"))


@pytest.mark.parametrize("corner", ["typ", pytest.param("slow", marks=SLOW_TIMING), "fast"])
def test_the_two_models_count_the_same_misses_and_crossings(corner):
    params = load(ROOT / "model" / "corners" / f"{corner}_long.json")
    table = lane_map.read()
    offset = eye.offset_code(params)
    codes, rates, instants = chosen(params, offset, eye.read_gains())
    assert len(codes) == 4, f"{corner}: codes {codes} do not give two in range for each mode"
    outside = []
    for threshold in codes:
        pair = eye.Codes(offset, threshold)
        code, aligned = on_grid(params, pair, table, instants[threshold])
        misses, crossings, bits = counted(aligned, pair, code, table)
        for name, seen, mean in (("misses", misses, rates[threshold][0]), ("crossings", crossings, rates[threshold][1])):
            low, high = poisson.interval(0.999, mean)
            if not low <= seen <= high:
                outside.append(f"code {threshold} {name}: {seen} counted over {bits} bits, {mean:.1f} expected")
    assert not outside, f"{corner}: " + "; ".join(outside)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_the_bit_level_latch_carries_the_crossing_spread(corner):
    params = load(ROOT / "model" / "corners" / f"{corner}_long.json")
    table = lane_map.read()
    pattern = eye.prbs7()
    trained, window = eye.train(params, pattern)
    assert window is not None, f"{corner}: the model finds no threshold window"
    for threshold in (window[0], trained.threshold, window[1]):
        link = bitlevel.Link(params, table, noise=False)
        times = np.zeros(0)
        for _ in range(SPREAD_CYCLES):
            link.cycle(trained.offset, threshold, pi_map.gray(0))
            times = np.union1d(times, link.latch.times)
        spread = float(np.ptp(times - measure.grid_points(times, params.ui)))
        expected = eye.evaluate(params, pattern, codes=eye.Codes(trained.offset, threshold), jtol=False).residual_pp
        assert abs(spread - expected) <= SPREAD_TOLERANCE, (
            f"{corner}, code {threshold}: bit-level crossings spread {spread * 1e12:.2f} ps, "
            f"the statistical model's {expected * 1e12:.2f} ps")
