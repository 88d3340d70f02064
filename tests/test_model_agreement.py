import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import poisson

from model import bitlevel, eye, lane_map, pi_map
from model.params import CODES, load

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 1600
SEED = 11
LOW, HIGH = 10, 1000
# no code whose weaker mode lies above this Q expects ten errors over the run
SCREEN_Q = 4.0


def on_grid(params, codes, table):
    # the pi code and a shift of the whole phase table that put the data samples half a ui after the noiseless
    # latch output's crossing grid, where the statistical model takes them
    link = bitlevel.Link(params, table, noise=False)
    for _ in range(20):
        link.cycle(codes.offset, codes.threshold, pi_map.gray(0))
    grid = np.angle(np.mean(np.exp(2j * np.pi * link.latch.times / params.ui))) * params.ui / (2 * np.pi)
    target = grid + params.ui / 2 - params.aperture
    error = [((phase - target + params.ui / 2) % params.ui) - params.ui / 2 for phase in params.pi_phase]
    code = int(np.argmin(np.abs(error)))
    return code, dataclasses.replace(params, pi_phase=[phase - error[code] for phase in params.pi_phase])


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


def chosen(params, offset):
    # for each mode, the two codes nearest the threshold window whose expected count over the run lies
    # between LOW and HIGH, the other mode then expecting less than one
    pattern = eye.prbs7()
    bits = (CYCLES - 3) * 64
    rates = {}
    for threshold in range(CODES):
        latch = eye.analyse(params, pattern, eye.Codes(offset, threshold))
        if not latch.decoded:
            continue
        screen = eye.modes(latch, params, counts=False)
        if min(screen.q_miss, screen.q_cross) > SCREEN_Q:
            continue
        found = eye.modes(latch, params)
        rates[threshold] = (found.misses * bits / latch.bits, found.crossings * bits / latch.bits)
    misses = [code for code in sorted(rates) if LOW <= rates[code][0] <= HIGH and rates[code][1] < 1]
    crossings = [code for code in sorted(rates) if LOW <= rates[code][1] <= HIGH and rates[code][0] < 1]
    return misses[:2] + crossings[-2:], rates


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_the_two_models_count_the_same_misses_and_crossings(corner):
    params = load(ROOT / "model" / "corners" / f"{corner}_long.json")
    table = lane_map.read()
    offset = eye.offset_code(params)
    codes, rates = chosen(params, offset)
    assert len(codes) == 4, f"{corner}: codes {codes} do not give two in range for each mode"
    outside = []
    for threshold in codes:
        pair = eye.Codes(offset, threshold)
        code, aligned = on_grid(params, pair, table)
        misses, crossings, bits = counted(aligned, pair, code, table)
        for name, seen, mean in (("misses", misses, rates[threshold][0]), ("crossings", crossings, rates[threshold][1])):
            low, high = poisson.interval(0.999, mean)
            if not low <= seen <= high:
                outside.append(f"code {threshold} {name}: {seen} counted over {bits} bits, {mean:.1f} expected")
    assert not outside, f"{corner}: " + "; ".join(outside)
