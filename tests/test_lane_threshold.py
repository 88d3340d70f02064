import json
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from model import measure
from model.measure import MeasureError

CASE = json.loads((Path(__file__).parent / "cases" / "dynamic_threshold.json").read_text())
UI = CASE["ui"]


def raised_cosine(time, centre):
    # cos^2 pulse of unit peak, zero beyond one half width either side
    phase = np.pi * (time - centre) / (2 * CASE["pulse_half_width"])
    return np.where(np.abs(phase) < np.pi / 2, np.cos(phase) ** 2, 0.0)


def flip_height(level):
    # a cos^2 pulse stays above level for dwell once its peak reaches level / cos^2(pi dwell / 4 w)
    return level / np.cos(np.pi * CASE["dwell"] / (4 * CASE["pulse_half_width"])) ** 2


def synthetic_lane():
    bits = np.resize(measure.prbs7(127), CASE["bits"])
    change = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    transitions, rising = change * UI, bits[change] == 1
    time = np.arange(0, CASE["bits"] * UI, 1e-12)
    value = np.zeros_like(time)
    for instant, up in zip(transitions, rising):
        peak = CASE["rising_peak"] if up else -CASE["falling_peak"]
        value += peak * raised_cosine(time, instant + CASE["pulse_delay"])
    clock = 0.15 * np.sin(np.pi * (time - CASE["clock_crossing"]) / UI)
    waves = {"time": time, "v(xlane.ckip_pi)": 1.5 + clock, "v(xlane.ckin_pi)": 1.5 - clock}
    starts = transitions + CASE["pulse_delay"] - UI / 2
    keep = starts > UI
    return waves, value, starts[keep], rising[keep]


def hysteresis_latch(time, given, inverted=False):
    # flips once the input has stayed beyond a level for the dwell time, the synthetic latch of the case
    output = np.empty_like(given)
    state, since = -1.0, None
    for index, (instant, value) in enumerate(zip(time, given)):
        beyond = value > CASE["upper_dc"] if state < 0 else value < CASE["lower_dc"]
        if not beyond:
            since = None
        elif since is None:
            since = instant
        if since is not None and instant - since >= CASE["dwell"]:
            state, since = -state, None
        output[index] = state * CASE["swing"] * (-1 if inverted else 1)
    return output


def synthetic_search(shapes, inverted=False, stop_early=False):
    def simulate(heights_up, heights_down):
        times, values = lane.staircase(shapes, (heights_up, heights_down), (0.2, 0.2))
        time = np.arange(0, times[-1] + 1e-13, 0.5e-12)
        given = np.interp(time, times, values)
        if stop_early:
            time, given = time[:len(time) // 2], given[:len(time) // 2]
        return lane.read_staircase(time, given, hysteresis_latch(time, given, inverted), len(heights_up))
    return simulate


def test_isolated_pulses_of_a_known_train():
    transitions = np.array([0, 1, 4, 8, 9, 13, 17, 18]) * UI
    assert measure.isolated(transitions, 3 * UI, 3 * UI).tolist() == [False, False, True, False, False, True, False, False]
    assert measure.isolated(transitions, 1 * UI, 3 * UI).tolist() == [False, True, True, False, True, True, False, False]
    with pytest.raises(MeasureError):
        measure.isolated(transitions[::-1], 3 * UI, 3 * UI)
    with pytest.raises(MeasureError):
        measure.isolated(transitions[:2], 3 * UI, 3 * UI)


def test_pulse_shape_and_width_of_a_known_pulse():
    waves, value, starts, rising = synthetic_lane()
    time = waves["time"]
    peaks = measure.pulse_peaks(time, value, starts[rising], UI)
    assert peaks - starts[rising] == pytest.approx(np.full(len(peaks), UI / 2), abs=1e-15)
    lonely = measure.isolated(starts, 3 * UI, 3 * UI)[rising]
    grid, shape = measure.pulse_shape(time, value, peaks[lonely], UI, 1.5 * UI, 5e-12)
    assert shape == pytest.approx(raised_cosine(grid, 0.0), abs=1e-3)
    assert measure.pulse_width(grid, shape) == pytest.approx(CASE["pulse_half_width"], abs=0.5e-12)
    assert measure.pulse_width(grid, shape ** 4) < 0.6 * CASE["pulse_half_width"]


def test_pulse_shape_with_no_pulse_or_a_garbled_one_fails():
    waves, value, starts, rising = synthetic_lane()
    time = waves["time"]
    with pytest.raises(MeasureError):
        measure.pulse_shape(time, value, [], UI, 1.5 * UI, 5e-12)
    with pytest.raises(MeasureError):
        measure.pulse_shape(time, value, [time[-1] - UI], UI, 1.5 * UI, 5e-12)
    garbled = value.copy()
    garbled[::7] = np.nan
    with pytest.raises(MeasureError):
        measure.pulse_shape(time, garbled, [starts[rising][5] + UI / 2], UI, 1.5 * UI, 5e-12)
    with pytest.raises(MeasureError):
        measure.pulse_width(np.arange(5.0), np.ones(5))


def test_circular_phase_across_the_wrap():
    references = np.arange(0, 20) * UI + 13e-12
    assert measure.circular_phase(references[2:] + 27e-12, references, UI) == pytest.approx(27e-12)
    late = references[2:-2] + np.where(np.arange(16) % 2, 98e-12, 2e-12)
    assert measure.circular_phase(late, references, UI) in (pytest.approx(0.0, abs=1e-14), pytest.approx(UI, abs=1e-14))
    with pytest.raises(MeasureError):
        measure.circular_phase([5e-12], references, UI)


def test_lane_pulses_give_both_shapes_and_the_clock_phase():
    waves, value, starts, rising = synthetic_lane()
    shapes, largest, phase = lane.lane_pulses(waves, waves["time"], value, starts, rising)
    for grid, shape in shapes:
        assert shape == pytest.approx(raised_cosine(grid, 0.0), abs=1e-3)
    assert largest == pytest.approx([CASE["rising_peak"], CASE["falling_peak"]], abs=1e-4)
    assert phase == pytest.approx(CASE["pulse_delay"] - CASE["clock_crossing"], abs=0.5e-12)


def test_staircase_finds_the_known_flip_heights():
    waves, value, starts, rising = synthetic_lane()
    shapes, _, _ = lane.lane_pulses(waves, waves["time"], value, starts, rising)
    found = lane.search_thresholds(synthetic_search(shapes), (CASE["upper_dc"], -CASE["lower_dc"]))
    (upper, upper_step), (lower, lower_step) = found
    assert max(upper_step, lower_step) <= lane.RESOLUTION
    assert upper == pytest.approx(flip_height(CASE["upper_dc"]), abs=lane.RESOLUTION)
    assert lower == pytest.approx(flip_height(-CASE["lower_dc"]), abs=lane.RESOLUTION)
    assert upper - CASE["upper_dc"] > 2 * lane.RESOLUTION


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_staircase_widens_a_far_guess(scale):
    waves, value, starts, rising = synthetic_lane()
    shapes, _, _ = lane.lane_pulses(waves, waves["time"], value, starts, rising)
    guesses = (scale * CASE["upper_dc"], -scale * CASE["lower_dc"])
    (upper, _), (lower, _) = lane.search_thresholds(synthetic_search(shapes), guesses, rounds=8)
    assert upper == pytest.approx(flip_height(CASE["upper_dc"]), abs=lane.RESOLUTION)
    assert lower == pytest.approx(flip_height(-CASE["lower_dc"]), abs=lane.RESOLUTION)


def test_staircase_of_an_inverted_latch_fails():
    waves, value, starts, rising = synthetic_lane()
    shapes, _, _ = lane.lane_pulses(waves, waves["time"], value, starts, rising)
    with pytest.raises(MeasureError, match="reset"):
        lane.search_thresholds(synthetic_search(shapes, inverted=True), (CASE["upper_dc"], -CASE["lower_dc"]))


def test_staircase_cut_short_fails():
    waves, value, starts, rising = synthetic_lane()
    shapes, _, _ = lane.lane_pulses(waves, waves["time"], value, starts, rising)
    with pytest.raises(MeasureError, match="stops"):
        lane.search_thresholds(synthetic_search(shapes, stop_early=True), (CASE["upper_dc"], -CASE["lower_dc"]))


def test_staircase_of_a_latch_that_never_settles_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError, match="settled"):
        lane.read_staircase(time, np.zeros_like(time), np.zeros_like(time), 2)


def test_bracket_in_either_order_of_heights():
    heights = [0.06, 0.07, 0.08]
    results = [(0.059, False), (0.069, False), (0.079, True)]
    assert lane.bracket(heights, results) == ((0.07, 0.069), (0.08, 0.079))
    assert lane.bracket(heights[::-1], results[::-1]) == ((0.07, 0.069), (0.08, 0.079))
    assert lane.bracket(heights, [(0.059, True)] * 3) == (None, (0.06, 0.059))
    assert lane.bracket(heights, [(0.059, False)] * 3) == ((0.08, 0.059), None)
    assert lane.bracket(heights, [(0.059, True), (0.069, False), (0.079, True)]) == ((0.07, 0.069), (0.06, 0.059))
    with pytest.raises(MeasureError):
        lane.bracket(heights, results[:2])


def test_search_of_a_latch_whose_flip_height_wanders_takes_the_highest_pulse_left():
    # the flip height alternates 1.5 mV about 60 mV from one transient to the next, and peaks equal heights
    runs = []

    def wandering(heights_up, heights_down):
        level = 0.060 + (0.0015 if len(runs) % 2 else -0.0015)
        runs.append(level)
        return ([(height, height > level) for height in heights_up], [(height, height > level) for height in heights_down])

    (upper, upper_band), (lower, lower_band) = lane.search_thresholds(wandering, (0.060, 0.060))
    for threshold, band in ((upper, upper_band), (lower, lower_band)):
        assert 0.0585 <= threshold <= 0.0615 + 1e-9
        assert threshold >= max(runs) - lane.RESOLUTION
        assert band <= 0.003 + 1e-9


def test_search_that_flips_at_zero_or_never_closes_fails():
    def always(heights_up, heights_down):
        return [(height, True) for height in heights_up], [(height, True) for height in heights_down]

    with pytest.raises(MeasureError, match="zero"):
        lane.search_thresholds(always, (0.005, 0.005))

    def never(heights_up, heights_down):
        return [(height, False) for height in heights_up], [(height, False) for height in heights_down]

    with pytest.raises(MeasureError, match="rounds"):
        lane.search_thresholds(never, (0.06, 0.05))


def test_worst_margin_picks_the_worse_polarity_in_both_orders():
    time = np.arange(0, 2e-9, 1e-12)
    starts = np.array([0.3e-9, 0.8e-9, 1.3e-9])
    rising = np.array([True, False, True])
    heights = {True: [0.15, 0.11], False: [-0.12]}

    def train(up, down):
        value = np.zeros_like(time)
        value += up[0] * raised_cosine(time, starts[0] + UI / 2)
        value += down[0] * raised_cosine(time, starts[1] + UI / 2)
        value += up[1] * raised_cosine(time, starts[2] + UI / 2)
        return value

    value = train(heights[True], heights[False])
    assert lane.worst_margin(time, value, starts, rising, (0.06, -0.05)) == pytest.approx(0.05, abs=1e-4)
    assert lane.worst_margin(time, value, starts, rising, (0.02, -0.09)) == pytest.approx(0.03, abs=1e-4)
    swapped = train([0.15, 0.16], [-0.08])
    assert lane.worst_margin(time, swapped, starts, rising, (0.06, -0.05)) == pytest.approx(0.03, abs=1e-4)
    with pytest.raises(MeasureError):
        lane.worst_margin(time, value, starts, rising, (-0.05, 0.06))
    with pytest.raises(MeasureError):
        lane.worst_margin(time, value, starts[:0], rising[:0], (0.06, -0.05))


def test_dynamic_deck_loads_the_latch_with_four_samplers():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    pulses = (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 0.1, 0.0]))
    deck = lane.dynamic_deck(env, {"thr": 24}, 1.45, (0.23e-9, (1.31, 1.63)), pulses)
    lines = deck.split("\n")
    samplers = [line for line in lines if line.endswith(" sampler")]
    assert len(samplers) == 4 and all(line.split()[1:3] == ["outp", "outn"] for line in samplers)
    assert "rinp inp_src inp 50" in lines and "rinn inn_src inn 50" in lines
    assert "vthr3 thr3_src 0 {vdd}" in lines and "vthr4 thr4_src 0 {vdd}" in lines and "vthr0 thr0_src 0 0" in lines
    assert "1.000000e-09 1.500000e+00" in deck and "1.000000e-09 1.400000e+00" in deck
