import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from model import blocks, eye
from model.measure import MeasureError, eye_width, prbs7
from model.params import Params, ParamsError, validate

ROOT = Path(__file__).resolve().parents[1]
UI = 100e-12
STEP = 2.5e-12


def make_params(rise=0.2, fall=0.2, width=UI, **changes):
    # a pulse whose rising lobe peaks at rise and falling lobe at -fall, each a triangle of one ui,
    # the falling one the next ui, as an ac-coupled front end gives for one bit
    samples = int(round(50 * UI / STEP))
    time = np.arange(samples) * STEP
    lobe = lambda start, height: height * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)
    pulse = lobe(0.0, rise) - lobe(UI, fall)
    fields = dict(
        corner="typ", ui=UI, step=STEP, pulse=list(pulse),
        la_linear=[-2.0, 2.0], la_actual=[-2.0, 2.0],
        offset_codes=[1, 63], offset_volts=[-0.1, 0.1],
        threshold_codes=[0, 63], threshold_upper=[0.0, 0.252], threshold_lower=[0.0, -0.252],
        noise_zero=5e-3, noise_one=5e-3, rice_hz=10e9,
        delay_overdrive=[0.0, 1.0], delay_seconds=[30e-12, 30e-12],
        sampler_window=6e-12, aperture=0.0, pi_phase=[index * 200e-12 / 64 for index in range(64)],
    )
    fields.update(changes)
    return validate(Params(**fields))


GAINS = {"PHASE_FRACTION": 8, "FREQ_FRACTION": 14, "KP_RESET": 32, "KI_RESET": 32, "SLEW_LIMIT": 256,
         "LATENCY_WORDS": 1}


# statistics

def test_crossing_rate_of_a_known_gaussian_process():
    rng = np.random.default_rng(3)
    rate, count, band = 1e12, 2 ** 20, 20e9
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    spectrum[frequency > band] = 0
    signal = np.fft.irfft(spectrum, count)
    signal /= signal.std()
    level = 2.0
    up = np.count_nonzero((signal[:-1] < level) & (signal[1:] >= level))

    # a flat band to B has a rice frequency of B / sqrt(3)
    density = np.where(frequency <= band, 1.0, 0.0)
    rice = blocks.rice(frequency, density)
    assert rice == pytest.approx(band / math.sqrt(3), rel=0.01)
    expected = eye.crossing_rate(rice, count / rate, level)
    assert up == pytest.approx(expected, rel=0.1)


def test_shot_noise_to_7_5_ghz_at_the_average_current():
    assert eye.shot_rms(128.8e-6, 7.5e9) == pytest.approx(0.556e-6, rel=0.02)
    frequency = np.linspace(0, 7.5e9, 1001)
    density = np.full(frequency.size, blocks.shot_density(128.8e-6))
    assert blocks.rms(frequency, density) == pytest.approx(0.556e-6, rel=0.02)


def test_noise_jitter_is_sigma_over_slope():
    assert eye.noise_jitter(1e-3, 0.5e-3 / 1e-12) == pytest.approx(2e-12, rel=1e-9)
    assert eye.noise_jitter(2e-3, 0.5e-3 / 1e-12) == pytest.approx(4e-12, rel=1e-9)
    with pytest.raises(eye.ModelError):
        eye.noise_jitter(1e-3, 0.0)


def test_q_for_ber_matches_the_tail():
    assert eye.q_for_ber(1e-12) == pytest.approx(7.034, abs=0.01)
    assert eye.tail(7.034) == pytest.approx(1e-12, rel=0.02)


# the eye

def test_a_known_pulse_gives_a_known_margin_and_eye():
    params = make_params(rise=0.2, fall=0.2)
    code = eye.Codes(offset=32, threshold=25)
    upper, lower = params.thresholds(code.threshold)
    latch = eye.analyse(params, prbs7(), code)
    assert latch.decoded
    margin, _ = eye.margins(latch, UI)
    assert margin == pytest.approx(0.2 - upper, abs=2e-4)

    # every transition has the same shape, so the output crossings sit on one grid
    assert eye.eye_width(latch, params) == pytest.approx(UI, abs=0.05e-12)
    q_miss, q_cross, _ = eye.failure_modes(latch, params)
    assert q_miss == pytest.approx((0.2 - upper) / 5e-3, rel=0.01)

    # the latch input rests at zero between pulses, and every hold ends before the next pulse leaves it
    assert q_cross == pytest.approx(-lower / 5e-3, rel=0.01)


def test_offset_and_threshold_codes_move_the_margin():
    params = make_params(rise=0.2, fall=0.2, offset_volts=[-0.1, 0.1])
    code = eye.Codes(offset=40, threshold=25)
    latch = eye.analyse(params, prbs7(), code)
    margin, _ = eye.margins(latch, UI)
    upper, _ = params.thresholds(25)

    # a positive offset helps rising pulses and costs falling ones, and the margin is the worse
    assert margin == pytest.approx(0.2 - upper - params.offset(40), abs=2e-4)


@pytest.mark.parametrize("offset_code", [24, 40])
def test_the_margin_takes_the_smaller_pulse_in_both_orders(offset_code):
    # an offset makes the rising and falling pulses unequal against their thresholds, either way round
    params = make_params(rise=0.2, fall=0.2)
    code = eye.Codes(offset=offset_code, threshold=20)
    upper, _ = params.thresholds(20)
    shift = params.offset(offset_code)
    latch = eye.analyse(params, prbs7(), code)
    margin, _ = eye.margins(latch, UI)
    assert margin == pytest.approx(0.2 - upper - abs(shift), abs=2e-4)
    q_miss, _, _ = eye.failure_modes(latch, params)
    assert q_miss == pytest.approx((0.2 - upper - abs(shift)) / 5e-3, rel=0.01)


def test_a_threshold_above_the_pulse_leaves_the_latch_behind():
    params = make_params(rise=0.1, fall=0.1)
    latch = eye.analyse(params, prbs7(), eye.Codes(offset=32, threshold=40))
    assert not latch.decoded
    with pytest.raises(eye.ModelError):
        eye.edge_timing(latch, params)


def test_training_centres_the_threshold_in_its_window():
    params = make_params(rise=0.2, fall=0.2)
    codes, (low, high) = eye.train(params, prbs7())
    assert low < codes.threshold < high
    assert codes.threshold == round((low + high) / 2)
    assert abs(params.offset(codes.offset)) <= 0.1 / 62 + 1e-12


def test_training_without_an_error_free_window_keeps_the_best_code():
    # 25 mV of noise on a 200 mV pulse leaves Q below the window's bar at every code
    params = make_params(rise=0.2, fall=0.2, noise_zero=25e-3, noise_one=25e-3)
    scores = eye.threshold_scores(params, prbs7(), 32)
    assert scores and max(scores.values()) < eye.WINDOW_Q
    codes, window = eye.train(params, prbs7())
    assert window is None
    assert scores[codes.threshold] == max(scores.values())
    figures = eye.evaluate(params, prbs7(), codes=codes)
    assert min(figures.q_miss, figures.q_cross) == pytest.approx(max(scores.values()))


def test_the_crossing_grid_does_not_wrap_on_its_first_crossing():
    # crossings spread over 60 ps with the first at one end, where a grid anchored on the first crossing
    # wraps those beyond half a UI and finds a spread near 100 ps
    times = np.array([0.0, 1.0, 3.0, 4.0, 6.0, 9.0]) * UI + np.array([0, 20, 40, 60, 30, 10]) * 1e-12
    for order in (times, times[::-1]):
        residual, _ = eye.grid_residual(order, UI)
        assert np.ptp(residual) == pytest.approx(60e-12, abs=1e-15)
    assert UI - np.ptp(eye.grid_residual(times, UI)[0]) == pytest.approx(eye_width(times, UI), abs=1e-15)
    with pytest.raises(eye.ModelError):
        eye.grid_residual(times[:1], UI)


def test_the_window_is_the_widest_run_of_good_codes():
    good = eye.WINDOW_Q + 1
    assert eye.threshold_window({3: good, 4: good, 5: 1.0, 6: good, 7: good, 8: good}) == (6, 8)
    assert eye.threshold_window({6: good, 7: good, 8: good, 9: 1.0, 10: good}) == (6, 8)
    assert eye.threshold_window({3: 1.0, 4: 2.0}) is None


def sagging_params(**changes):
    # A step response that rises to 200 mV in 50 ps and sags linearly back to zero by 450 ps. On four ones
    # and four zeros the latch input crosses 100 mV 27.78 ps after each edge, and in each run it sags from
    # 200 mV at 50 ps after its edge to 25 mV at 400 ps, 0.5 mV a ps.
    time = np.arange(int(round(50 * UI / STEP))) * STEP
    step = lambda at: np.interp(at, [0.0, 50e-12, 450e-12], [0.0, 0.2, 0.0], left=0.0, right=0.0)
    fields = dict(pulse=list(step(time) - step(time - UI)), sampler_window=20e-12)
    fields.update(changes)
    return make_params(**fields)


SAGGING = [1, 1, 1, 1, 0, 0, 0, 0]


@pytest.mark.parametrize("offset_code", [24, 32, 40])
def test_a_hold_ends_at_its_last_sample_less_half_the_window(offset_code):
    # The output turns at 57.78 ps, 30 ps after the input, so the run's last sample is at 407.78 ps on the
    # output and 377.78 ps at the input, and the hold ends 10 ps sooner. The last step at or before it,
    # 367.5 ps, sags to 41.25 mV, 141.25 mV from the opposite threshold of 100 mV less the offset, which
    # moves the held one and the held zero in opposite directions.
    params = sagging_params()
    shift = params.offset(offset_code)
    latch = eye.analyse(params, SAGGING, eye.Codes(offset_code, 25))
    found = eye.modes(latch, params)
    assert found.hold_margin == pytest.approx(0.14125 - abs(shift), abs=1e-6)
    assert found.q_cross == pytest.approx((0.14125 - abs(shift)) / 5e-3, rel=1e-4)
    assert (found.hold_at - latch.period) % (4 * UI) == pytest.approx(367.5e-12, abs=1e-15)


def test_the_miss_mode_carries_the_latch_delay_against_overdrive():
    # Noise of 100 MHz holds its value over a pulse. With 30 ps of delay at every overdrive the pulse only has
    # to cross: 100 mV of margin, Q 20. With the delay falling from 80 ps at no overdrive to 20 ps at 100 mV, a
    # shift of the input by d volts turns the output at 47.78 ps - 822.2 d ps. It must turn by the first
    # sample, 50 ps after the 47.78 ps grid, less 10 ps, and a crossing first seen at a sample lies half a
    # step of 2.5 ps before it, so d reaches -50.17 mV, Q 10.03.
    params = sagging_params(rice_hz=1e8)
    assert eye.modes(eye.analyse(params, SAGGING, eye.Codes(32, 25)), params).q_miss == pytest.approx(20.0, rel=2e-3)
    params = sagging_params(rice_hz=1e8, delay_overdrive=[0.0, 0.1], delay_seconds=[80e-12, 20e-12])
    found = eye.modes(eye.analyse(params, SAGGING, eye.Codes(32, 25)), params)
    assert found.q_miss == pytest.approx(0.05017 / 5e-3, rel=5e-3)


@pytest.mark.parametrize("shift, q_miss, hold", [(+8e-12, 11.980, 0.1375), (-8e-12, 8.088, 0.14625)])
def test_a_later_sampling_instant_gives_the_pulse_more_time_and_the_hold_less(shift, q_miss, hold):
    # Moving the sample by x ps moves the miss's deadline with it, so the shift d that the pulse can stand
    # grows to (41.25 + x) / 822.2 V (as above), Q 11.98 at +8 ps and 8.09 at -8 ps. The hold ends x ps later
    # on a sag of 0.5 mV a ps, read at the last step at or before its end: 137.5 mV at +8 ps, 146.25 at -8.
    params = sagging_params(rice_hz=1e8, delay_overdrive=[0.0, 0.1], delay_seconds=[80e-12, 20e-12])
    latch = eye.analyse(params, SAGGING, eye.Codes(32, 25))
    found = eye.modes(latch, params, instants=([UI / 2 + shift], [1.0]))
    assert found.q_miss == pytest.approx(q_miss, rel=2e-3)
    assert found.hold_margin == pytest.approx(hold, abs=1e-6)
    assert found.q_cross == pytest.approx(hold / 5e-3, rel=1e-4)
    centred = eye.modes(latch, params)
    assert centred.q_miss == pytest.approx(eye.modes(latch, params, instants=([UI / 2], [1.0])).q_miss)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_the_modes_weigh_each_instant_by_the_loop_s_dwell(order):
    # a quarter of the words at -8 ps and three quarters at +8 ps: the chances 3.0e-16 and 2.3e-33 of the
    # misses at the two instants average to 7.5e-17, Q 8.26, and the holds' to Q 27.51
    params = sagging_params(rice_hz=1e8, delay_overdrive=[0.0, 0.1], delay_seconds=[80e-12, 20e-12])
    latch = eye.analyse(params, SAGGING, eye.Codes(32, 25))
    instants = (np.array([UI / 2 - 8e-12, UI / 2 + 8e-12])[order], np.array([0.25, 0.75])[order])
    found = eye.modes(latch, params, instants=instants)
    early = eye.modes(latch, params, instants=([UI / 2 - 8e-12], [1.0]))
    late = eye.modes(latch, params, instants=([UI / 2 + 8e-12], [1.0]))
    assert found.q_miss == pytest.approx(-ndtri(0.25 * ndtr(-8.088) + 0.75 * ndtr(-11.980)), abs=5e-3)
    assert found.q_miss == pytest.approx(8.255, abs=5e-3)
    assert found.q_cross == pytest.approx(27.51, abs=0.01)
    assert found.misses == pytest.approx(0.25 * early.misses + 0.75 * late.misses, rel=1e-9)
    assert found.hold_margin == pytest.approx(late.hold_margin)


@pytest.mark.parametrize("instants", [([], []), ([50e-12], [0.5]), ([50e-12, 52e-12], [1.0]),
                                      ([50e-12, 52e-12], [1.2, -0.2]), ([float("nan")], [1.0])])
def test_garbled_sampling_instants_fail(instants):
    params = sagging_params()
    latch = eye.analyse(params, SAGGING, eye.Codes(32, 25))
    with pytest.raises(eye.ModelError):
        eye.modes(latch, params, instants=instants)


def test_the_locked_instants_are_the_codes_visited_after_lock():
    # the first third of the words is the loop's pull-in
    codes = np.array([40] * 30 + [34] * 15 + [35] * 40 + [36] * 5)
    samples = np.repeat((50e-12 + (codes - 35) * 3e-12)[:, None], 4, axis=1)
    for order in (slice(None), slice(None, None, -1)):
        loop = eye.Loop(codes[order], samples[order], 2)
        instants, weights = eye.locked_instants(loop)
        table = dict(zip(np.round(instants * 1e12, 6), weights))
        if order == slice(None):
            assert table == pytest.approx({47.0: 0.25, 50.0: 40 / 60, 53.0: 5 / 60})
        assert sum(weights) == pytest.approx(1.0)
    with pytest.raises(eye.ModelError):
        eye.locked_instants(eye.Loop(np.array([35]), np.zeros((0, 4)), 0))


@pytest.mark.parametrize("quadrant", [46e-12, 54e-12])
def test_the_loop_carries_its_instant_into_the_miss_mode(quadrant, monkeypatch):
    # A clock spacing off half a ui moves the locked data instant the other way (see the spacing test below),
    # here 4 ps, so the miss mode is judged 4 ps later or sooner: Q 10.8 or 8.6 against 10.03 centred.
    monkeypatch.setattr(eye, "edge_map", lambda: ([3, 7], 1))
    params = sagging_params(rice_hz=1e8, delay_overdrive=[0.0, 0.1], delay_seconds=[80e-12, 20e-12],
                            extra={"pi_spacing_codes": [4, 36], "pi_spacing": [quadrant, quadrant]})
    figures = eye.evaluate(params, SAGGING, gains=GAINS, codes=eye.Codes(32, 25), jtol=False)
    shift = UI / 2 - quadrant
    assert figures.sample_instant == pytest.approx(UI / 2 + shift, abs=1.5e-12)
    assert figures.opening_centre == pytest.approx(UI / 2, abs=0.1e-12)
    expected = (41.25 + 1e12 * shift) / 822.2 / 5e-3
    assert figures.q_miss == pytest.approx(expected, abs=0.5)
    assert (figures.q_miss - 10.03) * np.sign(shift) > 0.4

    # the same figure from the modes at the loop's instants
    latch = eye.analyse(params, SAGGING, eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    instants = eye.locked_instants(eye.run_cdr(params, timing, SAGGING, GAINS, 0.0))
    assert figures.q_miss == pytest.approx(eye.modes(latch, params, instants=instants).q_miss)
    assert figures.sample_instant == pytest.approx(float(np.dot(*instants)))


def test_without_a_loop_the_figures_leave_the_instant_unknown():
    params = make_params()
    figures = eye.evaluate(params, prbs7(), codes=eye.Codes(32, 25))
    assert math.isnan(figures.sample_instant)
    assert figures.random_jitter == pytest.approx(1e-12)


def test_the_crossing_split_by_the_run_each_crossing_ends():
    residual = np.array([-14.0, 12.0, -12.0, 18.0, -18.0, 11.5]) * 1e-12
    ended = np.array([2, 1, 3, 1, 5, 1])
    for order in (slice(None), slice(None, None, -1)):
        run1, longer = eye.crossing_split(residual[order], ended[order])
        assert run1 == pytest.approx((6.5e-12, 41.5e-12 / 3))
        assert longer == pytest.approx((6e-12, -44e-12 / 3))
    run1, longer = eye.crossing_split(residual[ended > 1], ended[ended > 1])
    assert all(math.isnan(value) for value in run1)
    with pytest.raises(eye.ModelError):
        eye.crossing_split(residual, ended[:-1])
    with pytest.raises(eye.ModelError):
        eye.crossing_split(residual, np.where(ended == 5, 0, ended))


def test_each_crossing_is_split_by_the_run_that_it_ends():
    # the run that a transition ends counted from the pattern itself: from the transition before it
    params = make_params(rise=0.2, fall=0.2, width=1.6 * UI)
    pattern = prbs7()
    figures = eye.evaluate(params, pattern, codes=eye.Codes(32, 25))
    latch = eye.analyse(params, pattern, eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    changes = np.nonzero(np.roll(pattern, 1) != pattern)[0]
    ended = np.diff(np.append(changes[-1] - len(pattern), changes))
    run1, longer = timing.residual[ended == 1], timing.residual[ended > 1]
    assert figures.crossings_run1 == pytest.approx((np.ptp(run1), np.mean(run1)))
    assert figures.crossings_longer == pytest.approx((np.ptp(longer), np.mean(longer)))

    # lobes 1.6 ui wide still pull against a transition one ui after the last, which crosses 10 ps later
    assert figures.crossings_run1 == pytest.approx((0.0, 5e-12), abs=0.05e-12)
    assert figures.crossings_longer == pytest.approx((0.0, -5e-12), abs=0.05e-12)


def test_faster_noise_gives_a_pulse_more_chances_to_cross():
    # the sag keeps the pulse within 2 sigma of its peak for 20 ps, over which 10 GHz noise decorrelates
    frozen = eye.modes(eye.analyse(sagging_params(rice_hz=1e8), SAGGING, eye.Codes(32, 25)), sagging_params(rice_hz=1e8))
    params = sagging_params(rice_hz=10e9)
    fast = eye.modes(eye.analyse(params, SAGGING, eye.Codes(32, 25)), params)
    assert fast.q_miss > frozen.q_miss + 2


def test_the_model_and_the_lane_read_the_same_hold():
    from benches import lane

    params = sagging_params(delay_overdrive=[0.0, 0.1], delay_seconds=[80e-12, 20e-12])
    pattern = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    latch = eye.analyse(params, pattern, eye.Codes(36, 8))
    found = eye.modes(latch, params)

    # a latch output that turns where the model's does, on ramps of 10 ps that put its crossings exactly there,
    # read as the lane reads its transistor waveform
    edges = eye.output_edges(latch, params)
    knots, levels = [], []
    for shift in (-latch.period, 0.0, latch.period):
        for instant, up in zip(edges.output + shift, latch.rising):
            knots += [instant - 5e-12, instant + 5e-12]
            levels += [-1.0, 1.0] if up else [1.0, -1.0]
    output = np.interp(latch.time, knots, levels)
    transitions = latch.transitions + latch.period
    transitions = np.append(transitions, transitions[0] + latch.period)
    rising = np.append(latch.rising, latch.rising[0])
    starts = transitions + eye.front_delay(latch) - UI / 2
    margin, _, at = lane.hold_margin(latch.time, latch.value, output, transitions, rising, starts,
                                     (latch.upper, latch.lower), params.sampler_window)
    assert margin == pytest.approx(found.hold_margin, abs=1e-9)
    assert at == pytest.approx(found.hold_at, abs=1e-15)


def test_crossings_count_a_hold_near_the_opposite_threshold():
    # a hold that sags to within 3 sigma of the opposite threshold fails often
    params = make_params(rise=0.2, fall=0.2)
    wide = eye.failure_modes(eye.analyse(params, prbs7(), eye.Codes(32, 20)), params)
    narrow = eye.failure_modes(eye.analyse(params, prbs7(), eye.Codes(32, 2)), params)
    assert narrow[1] < wide[1]
    assert narrow[2] > wide[2]


# timing and the loop

def test_bit_errors_grow_toward_the_edges_of_the_eye():
    params = make_params()
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    samples = np.array([5e-12, 50e-12, 95e-12])
    curve = eye.bathtub(timing, prbs7(), samples)
    assert curve[1] < 1e-12
    assert curve[0] > 1e-6 and curve[2] > 1e-6


def test_the_loop_settles_mid_eye_and_dithers_little():
    params = make_params()
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    loop = eye.run_cdr(params, timing, prbs7(), GAINS, 0.0, words=600, edge_after=[1, 0])
    settled = loop.samples[200:, 0]
    assert np.median(settled) == pytest.approx(UI / 2, abs=6e-12)
    assert loop.dither_codes <= 3


def test_jitter_tolerance_falls_with_more_random_jitter(monkeypatch):
    params = make_params()
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    monkeypatch.setattr(eye, "edge_map", lambda: ([1, 0], 1))
    clean = eye.jitter_tolerance(params, timing, prbs7(), GAINS, 0.0, words=300)
    timing.sigma = timing.sigma * 3
    noisy = eye.jitter_tolerance(params, timing, prbs7(), GAINS, 0.0, words=300)
    assert 0.2 < clean < 1.0
    assert noisy < clean


# inputs that must fail

def test_missing_gains_fail(tmp_path):
    with pytest.raises(eye.ModelError):
        eye.read_gains(tmp_path / "cdr_gains.svh")


def test_gains_missing_a_name_fail(tmp_path):
    path = tmp_path / "cdr_gains.svh"
    path.write_text("localparam int PHASE_FRACTION = 8;\nlocalparam int KP_RESET = 32;\n")
    with pytest.raises(eye.ModelError):
        eye.read_gains(path)


def test_gains_are_read_by_name(tmp_path):
    path = tmp_path / "cdr_gains.svh"
    path.write_text("\n".join(f"localparam int {name} = {value};" for name, value in reversed(GAINS.items())))
    assert eye.read_gains(path) == GAINS


def test_a_garbled_offset_line_fails():
    log = "\n".join(f"offset {code} 0.001 1.4" for code in blocks.OFFSET_CODES)
    assert len(blocks.offsets(log)[0]) == len(blocks.OFFSET_CODES)
    with pytest.raises(MeasureError):
        blocks.offsets(log.replace("offset 16 0.001", "offset 16 nan0.001x"))
    with pytest.raises(MeasureError):
        blocks.offsets("\n".join(log.split("\n")[1:]))


def test_the_threshold_table_places_a_code_to_one_step():
    codes = blocks.THRESHOLD_CODES
    assert len(codes) >= 8 and codes[0] == 0 and codes[-1] == 63
    assert max(np.diff(codes)) <= 8
    assert sorted(code for group in blocks.THRESHOLD_GROUPS for code in group) == codes

    # each deck holds its own group's latches alone
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    for group in blocks.THRESHOLD_GROUPS:
        text = blocks.triangle_deck(env, 1.4, codes=group)
        found = sorted(int(line.split()[0][4:]) for line in text.splitlines() if line.startswith("xhlc"))
        assert found == sorted(group)


def test_thresholds_of_a_missing_code_fail():
    time = np.arange(0, 25e-9, 5e-12)
    given = np.interp(time, [0, 5e-9, 15e-9, 25e-9], [0.0, -0.3, 0.3, -0.3])
    output = np.where((time > 9e-9) & (time < 21e-9), 0.15, -0.15)
    waves = {"time": time, "v(inpc8)": given / 2, "v(innc8)": -given / 2, "v(outpc8)": output, "v(outnc8)": -output}
    upper, lower = blocks.latch_thresholds(waves, [8])
    assert upper[0] == pytest.approx(float(np.interp(9e-9, time, given)), abs=1e-3)
    assert lower[0] == pytest.approx(float(np.interp(21e-9, time, given)), abs=1e-3)
    with pytest.raises(MeasureError):
        blocks.latch_thresholds(waves, [8, 16])


def delay_inputs():
    # a single-bit pulse of 200 mV peak at 100 ps with a smaller lobe the other way, through an la that
    # limits at 400 mV and is flat beyond
    time = np.arange(int(round(6 * UI / STEP))) * STEP
    pulse = 0.2 * np.exp(-((time - 100e-12) / 35e-12) ** 2) - 0.15 * np.exp(-((time - 200e-12) / 35e-12) ** 2)
    linear = np.linspace(-3.0, 3.0, 601)
    actual = np.clip(0.42 * np.tanh(linear / 0.42), -0.4, 0.4)
    return pulse, linear, actual


@pytest.mark.parametrize("upper, lower", [(0.09, -0.08), (0.08, -0.09)])
def test_the_delay_drive_peaks_at_each_overdrive_past_its_threshold(upper, lower):
    pulse, linear, actual = delay_inputs()
    knots, marks, stop = blocks.delay_drive(pulse, linear, actual, upper, lower)
    times, values = np.array(knots).T
    assert np.all(np.diff(times) > 0) and stop > times[-1]
    assert [(direction, overdrive) for direction, overdrive, _ in marks] == \
        [(+1, value) for value in blocks.OVERDRIVES] + [(-1, value) for value in blocks.OVERDRIVES]
    for direction, overdrive, start in marks:
        test = (times >= start) & (times < start + blocks.DELAY_SPAN)
        peak = np.max(direction * values[test])
        assert peak == pytest.approx((upper if direction > 0 else -lower) + overdrive, abs=1e-4)

        # the latch is set from the far side and rests at zero before the pulse
        assert np.interp(start - blocks.DELAY_REST - 10e-12, times, values) == pytest.approx(-0.3 * direction)
        assert np.interp(start - blocks.DELAY_REST / 2, times, values) == 0.0


def test_the_delay_deck_loads_the_latch_with_the_lane_s_four_clocked_samplers():
    pulse, linear, actual = delay_inputs()
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VCC": "2.5"}
    text, marks = blocks.delay_deck(env, 1.4, pulse, (linear, actual), (0.09, -0.08))
    lines = text.splitlines()
    samplers = [line.split() for line in lines if line.endswith(" sampler")]
    assert len(samplers) == 4 and all(words[1:3] == ["outpd", "outnd"] for words in samplers)
    assert sorted(tuple(words[3:5]) for words in samplers) == \
        [("ckin", "ckip"), ("ckip", "ckin"), ("ckqn", "ckqp"), ("ckqp", "ckqn")]
    assert not [line for line in lines if "c=60f" in line]
    assert any(line.startswith(".include") and line.endswith("sampler.spice") for line in lines)
    assert len(marks) == 2 * len(blocks.OVERDRIVES)

    # every test lasts a whole number of the clocks' periods
    starts = np.array([start for _, _, start in marks])
    assert np.allclose(np.diff(starts) / (2 * UI), np.round(np.diff(starts) / (2 * UI)), atol=1e-9)


def test_a_delay_drive_past_the_la_s_reach_fails():
    pulse, linear, actual = delay_inputs()
    with pytest.raises(MeasureError):
        blocks.delay_drive(pulse, linear, actual, 0.25, -0.08)
    with pytest.raises(MeasureError):
        blocks.delay_drive(-np.abs(pulse), linear, actual, 0.09, -0.08)


def known_latch(knots, marks, upper, lower, delay, turn=+1):
    # an ideal latch whose output turns 'delay(overdrive, direction)' after each pulse crosses its threshold
    time = np.arange(0.0, knots[-1][0] + 50e-12, 0.5e-12)
    given = np.interp(time, *np.array(knots).T)
    output = np.zeros_like(time)
    state = -1.0
    changes = []
    for direction, overdrive, start in marks:
        window = (time >= start) & (time <= start + blocks.DELAY_SPAN)
        level = upper if direction > 0 else lower
        into = measure_crossings(time[window], given[window], level, direction)[0]
        changes.append((start - 0.2e-9, -direction * turn))
        changes.append((into + delay(overdrive, direction), direction * turn))
    for moment, value in changes:
        output[time >= moment] = value
    output = np.convolve(output, np.ones(11) / 11, mode="same") * 0.3
    return {"time": time, "v(inpd)": given / 2, "v(innd)": -given / 2, "v(outpd)": output / 2, "v(outnd)": -output / 2}


def measure_crossings(time, value, level, direction):
    from model.measure import crossings
    return crossings(time, value, level, direction)


def test_latch_delays_of_a_known_latch():
    # 30 ps at 100 mV and 10 ps more each e-fold below, rising 2 ps slower than falling
    pulse, linear, actual = delay_inputs()
    upper, lower = 0.09, -0.08
    knots, marks, _ = blocks.delay_drive(pulse, linear, actual, upper, lower)
    delay = lambda overdrive, direction: 30e-12 + 10e-12 * np.log(0.1 / overdrive) + direction * 1e-12
    overdrives, delays = blocks.latch_delays(known_latch(knots, marks, upper, lower, delay), marks, upper, lower)
    assert overdrives == pytest.approx(blocks.OVERDRIVES, abs=0.2e-3)
    assert delays == pytest.approx([delay(value, 0) for value in blocks.OVERDRIVES], abs=0.3e-12)


def test_latch_delays_of_a_latch_that_turns_the_wrong_way_or_not_at_all_fail():
    pulse, linear, actual = delay_inputs()
    upper, lower = 0.09, -0.08
    knots, marks, _ = blocks.delay_drive(pulse, linear, actual, upper, lower)
    delay = lambda overdrive, direction: 40e-12
    with pytest.raises(MeasureError, match="did not switch at 10 mV"):
        blocks.latch_delays(known_latch(knots, marks, upper, lower, delay, turn=-1), marks, upper, lower)
    never = lambda overdrive, direction: 1e-9 if overdrive < 0.015 else 40e-12
    with pytest.raises(MeasureError, match="did not switch at 10 mV"):
        blocks.latch_delays(known_latch(knots, marks, upper, lower, never), marks, upper, lower)

    # a pulse that falls short of its overdrive, as a loaded input would
    waves = known_latch(knots, marks, upper, lower, delay)
    with pytest.raises(MeasureError, match="reached 6.00 mV past the threshold, not 10 mV"):
        blocks.latch_delays(waves, marks, upper + 0.004, lower - 0.004)
    with pytest.raises(MeasureError, match="never crossed"):
        blocks.latch_delays(waves, marks, upper + 0.015, lower - 0.015)
    with pytest.raises(MeasureError):
        blocks.latch_delays(waves, marks[:-1], upper, lower)


def test_a_cut_pulse_run_fails():
    time = np.arange(0, 1e-9, 1e-12)
    waves = {"time": time, "v(lap)": np.zeros_like(time), "v(lan)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        blocks.pulse_response(waves)


def test_a_noise_run_without_spectrum_fails():
    empty = {"frequency": np.array([]), "onoise_spectrum": np.array([]), "inoise_spectrum": np.array([])}
    with pytest.raises(MeasureError):
        blocks.noise_figures(empty, empty)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(eye.ModelError):
        eye.load_checked(tmp_path / "typ_long.json")


# block measurements with known answers

def sampler_rows(setup_edge, hold_edge, nominal=10e-12):
    rows = []
    for offset in np.arange(-20e-12, 20.1e-12, 2.5e-12):
        # clock-to-output grows as the data change nears the aperture at zero
        for kind, edge, sign in (("setup", setup_edge, -1), ("hold", hold_edge, +1)):
            distance = sign * offset
            if distance <= 0:
                delay = np.inf
            else:
                delay = nominal * (1 + 0.1 * max(0.0, (edge - distance)) / 1e-12 + 0.1) if distance < edge \
                    else nominal * (1 + 0.1 * (edge / distance) ** 8)
            rows.append((kind, offset, delay))
    return rows


@pytest.mark.parametrize("setup_edge,hold_edge", [(4e-12, 7e-12), (7e-12, 4e-12)])
def test_sampler_window_of_known_edges(setup_edge, hold_edge):
    window, aperture = blocks.window_from_rows(sampler_rows(setup_edge, hold_edge), 10e-12)
    assert window == pytest.approx(setup_edge + hold_edge, abs=1.5e-12)
    assert aperture == pytest.approx(0.0, abs=1.5e-12)


def test_a_sampler_that_never_flips_fails():
    rows = [("setup", offset, 10e-12) for offset in np.arange(-20e-12, 20e-12, 2.5e-12)]
    rows += [("hold", offset, 10e-12) for offset in np.arange(-20e-12, 20e-12, 2.5e-12)]
    with pytest.raises(MeasureError):
        blocks.window_from_rows(rows, 10e-12)


def test_phase_table_rotates_each_quadrant():
    phases = {0: 60e-12, 4: 72e-12, 8: 85e-12, 12: 98e-12, 16: 110e-12}
    table = blocks.phase_table(phases)
    assert len(table) == 64
    assert table[16] == pytest.approx(table[0] + 50e-12)
    assert table[32] == pytest.approx(table[0] + 100e-12)
    assert table[4] == pytest.approx(72e-12)
    assert table[15] < table[16]
    assert all(later > earlier for earlier, later in zip(table, table[1:]))


def test_phase_table_unwraps_across_the_period():
    phases = {0: 190e-12, 4: 3e-12, 8: 15e-12, 12: 28e-12, 16: 40e-12}
    table = blocks.phase_table(phases)
    assert table[4] == pytest.approx(190e-12 + 13e-12 * 50 / 50)


def test_phase_table_scales_a_long_quadrant_to_a_quarter_period():
    phases = {0: 60e-12, 8: 88e-12, 16: 114e-12}
    table = blocks.phase_table(phases)
    assert table[8] == pytest.approx(60e-12 + 28e-12 * 50 / 54)
    assert all(later > earlier for earlier, later in zip(table, table[1:]))


def test_phase_table_needs_both_ends_of_the_quadrant():
    with pytest.raises(MeasureError):
        blocks.phase_table({0: 60e-12, 4: 72e-12, 8: 85e-12})


@pytest.mark.parametrize("quadrant", [46e-12, 54e-12])
def test_the_clock_spacing_error_moves_the_data_clock_either_way(quadrant):
    params = make_params(extra={"pi_spacing_codes": [4, 36], "pi_spacing": [quadrant, quadrant]})
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    assert timing.inl == pytest.approx(4e-12, abs=1e-15)
    loop = eye.run_cdr(params, timing, prbs7(), GAINS, 0.0, words=600, edge_after=[1, 0])
    centre = np.median(loop.samples[200:, 0])
    assert centre == pytest.approx(UI / 2 - (quadrant - UI / 2), abs=4e-12)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("channel", ["long", "short"])
def test_the_committed_parameter_files_still_run(corner, channel):
    from model.params import load

    params = load(ROOT / "model" / "corners" / f"{corner}_{channel}.json")
    pattern = prbs7()
    offset = eye.offset_code(params)
    latch = eye.analyse(params, pattern, eye.Codes(offset, 32))
    assert latch.decoded
    found = eye.modes(latch, params, counts=False)
    assert 0 < found.hold_margin < 0.5
    assert np.isfinite(found.q_cross) and found.q_miss > 0


def test_the_clock_spacing_is_interpolated_round_the_circle_of_codes():
    params = make_params(extra={"pi_spacing_codes": [4, 20, 36, 52], "pi_spacing": [48e-12, 50e-12, 52e-12, 50e-12]})
    spacing = eye.clock_spacing(params)
    assert spacing[4] == pytest.approx(48e-12) and spacing[36] == pytest.approx(52e-12)
    assert spacing[12] == pytest.approx(49e-12) and spacing[60] == pytest.approx(49e-12)
    assert spacing[0] == pytest.approx(48.5e-12)


def test_a_clock_spacing_without_its_codes_fails():
    params = make_params(extra={"pi_spacing_codes": [4, 20], "pi_spacing": [48e-12]})
    with pytest.raises(ParamsError):
        eye.clock_spacing(params)


# centring reference

def test_the_data_offset_moves_only_the_data_instants():
    params = make_params()
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    plain = eye.run_cdr(params, timing, prbs7(), GAINS, 0.0, words=300, edge_after=[1, 0])
    moved = eye.run_cdr(params, timing, prbs7(), GAINS, 0.0, words=300, edge_after=[1, 0], data_offset=-6e-12)
    assert np.array_equal(plain.codes, moved.codes)
    assert np.allclose(moved.samples - plain.samples, -6e-12, rtol=0, atol=1e-18)


@pytest.mark.parametrize("quadrant, sign", [(46e-12, -1), (54e-12, +1)])
def test_the_centring_offset_undoes_a_loop_parked_off_centre(monkeypatch, quadrant, sign):
    params = make_params(extra={"pi_spacing_codes": [4, 36], "pi_spacing": [quadrant, quadrant]})
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    monkeypatch.setattr(eye, "edge_map", lambda: ([1, 0], 1))
    parked = float(np.dot(*eye.locked_instants(eye.run_cdr(params, timing, prbs7(), GAINS, 0.0))))
    offset = eye.centring(params, timing, prbs7(), GAINS)
    step = 2 * UI / 64
    centred = parked + offset * step
    assert np.sign(offset) == sign
    assert abs(centred - eye.opening_centre(timing)) < abs(parked - eye.opening_centre(timing))
    assert abs(centred - eye.opening_centre(timing)) < step


def test_the_centring_offset_is_none_where_a_side_stays_clean(monkeypatch):
    params = make_params()
    latch = eye.analyse(params, prbs7(), eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    monkeypatch.setattr(eye, "edge_map", lambda: ([1, 0], 1))
    assert eye.centring(params, timing, prbs7(), GAINS, span=2) is None
