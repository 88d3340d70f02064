import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import erfc, log_ndtr, logsumexp, ndtr, ndtri, ndtri_exp
from scipy.stats import qmc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lane_map, measure  # noqa: E402
from model.params import CODES, ParamsError  # noqa: E402

CHARGE = 1.602176634e-19
RANDOM_JITTER_UI = 0.01
TARGET_BER = 1e-12
SJ_FREQUENCY = 10e6
WORD_BITS = 128
WORD_EDGES = 32
GROUP_BITS = 8

# the logic's threshold search counts no error over its dwell wherever both latch failure modes
# lie above this Q (a BER near 1e-6)
WINDOW_Q = 4.75

# Expected counts integrate the noise's correlation wherever a pulse's or a hold's single tightest bound lies
# below COUNTED_Q. Samples whose bound exceeds IRRELEVANT_Q give the noise no chance to matter.
COUNTED_Q = 5.0
IRRELEVANT_Q = 6.0
SOBOL_POINTS = 1024
NUGGET = 1e-6

# a centring reference steps the data phase out until a count of 8 words shows errors, near a BER of 1e-3
CENTRING_BER = 1e-3
CENTRING_CODES = 16


class ModelError(ValueError):
    pass


# statistics

def tail(q):
    return 0.5 * erfc(np.asarray(q, dtype=float) / math.sqrt(2.0))


def crossing_rate(rice_hz, ui, q):
    # expected crossings of a level q sigma away, per ui, for a stationary gaussian process
    return rice_hz * ui * np.exp(-np.asarray(q, dtype=float) ** 2 / 2.0)


def shot_rms(current, bandwidth):
    return math.sqrt(2.0 * CHARGE * current * bandwidth)


def noise_jitter(sigma_volts, slope):
    if slope <= 0:
        raise ModelError(f"a crossing slope of {slope:g} V/s carries no timing")
    return sigma_volts / slope


def q_for_ber(ber):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if tail(middle) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# waveform

def prbs7():
    return measure.prbs7(127)


def waveform(params, pattern, periods=3):
    # the pattern repeats, so the single-bit responses are summed as a circular convolution; the
    # path is ac coupled, so the sum carries no dc and the mean left by the cut tail is removed
    pattern = np.asarray(pattern, dtype=int)
    per_ui = params.ui / params.step
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ModelError(f"the step {params.step:g} s does not divide the ui {params.ui:g} s")
    per_ui = int(round(per_ui))
    length = len(pattern) * per_ui
    pulse = params.pulse_array()
    folded = np.zeros(length)
    np.add.at(folded, np.arange(len(pulse)) % length, pulse)
    impulses = np.zeros(length)
    impulses[np.nonzero(pattern)[0] * per_ui] = 1.0
    linear = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), length)
    linear -= linear.mean()
    linear = np.tile(linear, periods)
    time = np.arange(linear.size) * params.step
    return time, linear


def la_slope(params, linear):
    curve_x = np.asarray(params.la_linear)
    curve_y = np.asarray(params.la_actual)
    slope = np.gradient(curve_y, curve_x)
    return np.clip(np.interp(linear, curve_x, slope), 0.0, None)


@dataclass
class Codes:
    offset: int
    threshold: int


@dataclass
class Latch:
    time: np.ndarray
    value: np.ndarray
    sigma: np.ndarray
    flips: list
    transitions: np.ndarray
    rising: np.ndarray
    upper: float
    lower: float
    period: float
    bits: int
    decoded: bool


def latch_input(params, pattern, code, periods=3):
    time, linear = waveform(params, pattern, periods)
    value = params.compress(linear) + params.offset(code.offset)

    # The noise level follows the bit whose pulse peaks in each ui, as in the bit-level model. It is scaled by
    # the la curve's slope, since a .noise run of the front end with its la driven to 243 mV of output gave
    # 0.885 of the noise at zero drive against a slope of 0.878 there.
    per_ui = int(round(params.ui / params.step))
    level = np.repeat(np.roll(np.tile(np.asarray(pattern, dtype=int), periods), peak_ui(params)), per_ui)
    sigma = np.where(level == 1, params.noise_one, params.noise_zero) * la_slope(params, linear)
    return time, value, sigma


def peak_ui(params):
    per_ui = int(round(params.ui / params.step))
    return int(np.argmax(np.abs(params.pulse_array())) // per_ui)


def run_latch(time, value, upper, lower):
    # a continuous-time latch with a decision-dependent threshold; the start state is the one it
    # would hold at the end of the waveform, found by a first pass
    state = 0
    for _ in range(2):
        flips = []
        for index in range(1, len(value)):
            if state == 0 and value[index] > upper >= value[index - 1]:
                share = (upper - value[index - 1]) / (value[index] - value[index - 1])
                flips.append((time[index - 1] + share * (time[index] - time[index - 1]), +1, index))
                state = 1
            elif state == 1 and value[index] < lower <= value[index - 1]:
                share = (lower - value[index - 1]) / (value[index] - value[index - 1])
                flips.append((time[index - 1] + share * (time[index] - time[index - 1]), -1, index))
                state = 0
    return flips


def analyse(params, pattern, code, periods=3):
    pattern = np.asarray(pattern, dtype=int)
    time, value, sigma = latch_input(params, pattern, code, periods)
    upper, lower = params.thresholds(code.threshold)
    flips = run_latch(time, value, upper, lower)
    period = len(pattern) * params.ui
    change = np.nonzero(np.roll(pattern, 1) != pattern)[0]
    transitions = change * params.ui
    rising = pattern[change] == 1
    middle = [flip for flip in flips if period <= flip[0] < 2 * period]
    decoded = len(middle) == len(change) and len(change) > 0
    return Latch(time, value, sigma, flips, transitions, rising, upper, lower, period, len(pattern), decoded)


def front_delay(latch):
    instants = latch.transitions + latch.period
    return measure.front_delay(latch.time, latch.value, instants, latch.rising, 3 * (latch.period / latch.bits))


def margins(latch, ui):
    delay = front_delay(latch)
    starts = latch.transitions + latch.period + delay - ui / 2
    up = measure.pulse_margin(latch.time, latch.value, starts[latch.rising], latch.rising[latch.rising], latch.upper, ui)
    down = measure.pulse_margin(latch.time, latch.value, starts[~latch.rising], latch.rising[~latch.rising],
                                -latch.lower, ui)
    return min(up, down), delay


@dataclass
class Edges:
    crossing: np.ndarray
    overdrive: np.ndarray
    delay: np.ndarray
    output: np.ndarray
    opening: np.ndarray
    slope: np.ndarray
    sigma: np.ndarray


def output_edges(latch, params, delay=None):
    # The flip that each transition of the middle period causes, in the order of the transitions: the flip of
    # its direction nearest its pulse's peak. The front end lags by more than a ui, so the first flip after a
    # transition can be the one before it.
    if not latch.decoded:
        raise ModelError("the noiseless latch does not follow the pattern")
    per_ui = int(round(params.ui / params.step))
    flip_times = np.array([flip[0] for flip in latch.flips])
    directions = np.array([flip[1] for flip in latch.flips])
    peaks = latch.transitions + latch.period + (front_delay(latch) if delay is None else delay)
    place = np.zeros(len(peaks), dtype=int)
    for side, direction in ((latch.rising, +1), (~latch.rising, -1)):
        candidates = np.nonzero(directions == direction)[0]
        try:
            found = measure.nearest(peaks[side], flip_times[candidates], params.ui)
        except measure.MeasureError as error:
            raise ModelError(f"a pulse has no latch flip near its peak: {error}") from None
        place[side] = candidates[np.searchsorted(flip_times[candidates], found)]
    crossing, overdrive, slope, sigma = [], [], [], []
    for index in place:
        instant, direction, sample = latch.flips[index]
        later = latch.value[sample:sample + per_ui]
        excess = float(np.max(later)) - latch.upper if direction > 0 else latch.lower - float(np.min(later))
        crossing.append(instant)
        overdrive.append(max(excess, 0.0))
        slope.append(abs(latch.value[sample] - latch.value[sample - 1]) / params.step)
        sigma.append(latch.sigma[sample])
    crossing, overdrive = np.array(crossing), np.array(overdrive)
    delay = np.interp(overdrive, params.delay_overdrive, params.delay_seconds)
    output = crossing + delay
    try:
        opening = measure.grid_points(output, params.ui)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return Edges(crossing, overdrive, delay, output, opening, np.array(slope), np.array(sigma))


def run_lengths(latch):
    ui = latch.period / latch.bits
    change = np.round(latch.transitions / ui).astype(int)
    return np.diff(np.append(change, change[0] + latch.bits))


@dataclass
class Modes:
    q_miss: float
    q_cross: float
    misses: float
    crossings: float
    hold_margin: float
    hold_at: float


def in_time(time, signed, bounds, first, deadline, per_ui, params):
    # The samples from first on at which a crossing turns the latch output by the deadline, the latch delay
    # taken at the overdrive that the pulse reaches within a ui of the crossing, as times and bounds on the
    # unit noise. A crossing first seen at a sample lies between it and the sample before, so half a step
    # before it is taken, as in the bit-level model. Where a run of such samples ends, the instant at which
    # the output meets the deadline is added, its bound interpolated.
    last = int(np.searchsorted(time, deadline, side="right"))
    if last <= first:
        raise ModelError(f"the deadline at {deadline:g} s comes before its pulse at {time[first]:g} s")
    index = np.arange(first, last + 1)
    step = time[1] - time[0]
    reach = sliding_window_view(signed[first:last + per_ui], per_ui).max(axis=1)
    outputs = time[index] - step / 2 + np.interp(reach - signed[index], params.delay_overdrive, params.delay_seconds)
    inside = outputs <= deadline
    cuts = np.nonzero(inside[:-1] & ~inside[1:])[0]
    share = (deadline - outputs[cuts]) / (outputs[cuts + 1] - outputs[cuts])
    times = np.concatenate([time[index[:-1]][inside[:-1]], time[index[cuts]] + share * step])
    limits = np.concatenate([bounds[index[:-1]][inside[:-1]],
                             bounds[index[cuts]] + share * (bounds[index[cuts] + 1] - bounds[index[cuts]])])
    return times, limits


def correlation(rice_hz, lags):
    # a gaussian spectrum of rms frequency rice_hz, as the bit-level model's noise
    return np.exp(-(2 * np.pi * rice_hz * np.asarray(lags)) ** 2 / 2)


@lru_cache(maxsize=None)
def sobol_set(dimension, points):
    return qmc.Sobol(dimension, seed=1).random(points)


def below_all(bounds, times, rice_hz, points=SOBOL_POINTS):
    # The chance that the unit noise stays at or below every bound, by separation of variables over a
    # scrambled Sobol set (Genz's method). The tightest bounds go first, which keeps the variance small.
    order = np.argsort(bounds)
    bounds, times = np.asarray(bounds, dtype=float)[order], np.asarray(times, dtype=float)[order]
    matrix = correlation(rice_hz, times[:, None] - times[None, :]) + NUGGET * np.eye(len(times))
    factor = np.linalg.cholesky(matrix)
    uniform = sobol_set(len(bounds), points)
    drawn = np.zeros((points, len(bounds)))
    chance = np.ones(points)
    for index in range(len(bounds)):
        share = ndtr((bounds[index] - drawn[:, :index] @ factor[index, :index]) / factor[index, index])
        chance *= share
        drawn[:, index] = ndtri(np.clip(uniform[:, index] * share, 1e-300, 1.0 - 1e-16))
    return float(np.mean(chance))


def miss_chance(bounds, times, rice_hz):
    # a pulse misses if the noise stays at or below the bound at every sample where a crossing is in time
    bounds, times = np.asarray(bounds, dtype=float), np.asarray(times, dtype=float)
    if len(bounds) == 0:
        return 1.0
    if float(np.min(bounds)) > IRRELEVANT_Q:
        return float(tail(-np.min(bounds)))
    keep = bounds <= IRRELEVANT_Q
    return below_all(bounds[keep], times[keep], rice_hz)


def chance_q(chance):
    return float(-ndtri(np.clip(chance, 1e-300, 1.0)))


def modes(latch, params, counts=True, instants=None):
    # Each run is sampled at instants from its grid point: half a ui without a loop, else each instant that
    # the locked loop visits. A mode's chance is that of its worst pulse or hold at each instant, weighted by
    # the share of words that the loop spends there, and its Q is the Q of that mean chance.
    times, weights = (np.array([params.ui / 2]), np.ones(1)) if instants is None else checked_instants(instants)
    found = [modes_at(latch, params, counts, time) for time in times]
    if len(found) == 1:
        return found[0]
    logs = np.log(weights)
    q_miss = mean_q(logs, [item.q_miss for item in found])
    q_cross = mean_q(logs, [item.q_cross for item in found])
    misses = float(np.dot(weights, [item.misses for item in found]))
    crossings = float(np.dot(weights, [item.crossings for item in found]))
    tightest = min(found, key=lambda item: item.hold_margin)
    return Modes(q_miss, q_cross, misses, crossings, tightest.hold_margin, tightest.hold_at)


def mean_q(logs, qs):
    # in logs, so that a Q beyond 37 keeps its value
    return float(-ndtri_exp(logsumexp(logs + log_ndtr(-np.asarray(qs, dtype=float)))))


def checked_instants(instants):
    times, weights = (np.asarray(part, dtype=float) for part in instants)
    if times.ndim != 1 or len(times) == 0 or weights.shape != times.shape:
        raise ModelError("sampling instants need one weight each")
    if not (np.isfinite(times).all() and np.isfinite(weights).all()) or np.any(weights <= 0):
        raise ModelError("sampling instants and their weights must be finite, the weights positive")
    if abs(float(np.sum(weights)) - 1.0) > 1e-9:
        raise ModelError(f"the weights of the sampling instants add up to {float(np.sum(weights)):g}, not 1")
    return times, weights


def modes_at(latch, params, counts, instant):
    # A miss: the pulse fails to turn the latch output by the run's first data sampling instant. A crossing:
    # noise takes the latch input to the opposite threshold during a hold. Holds end at the last sampling
    # instant of the run less half the sampler window (measure.hold_ends), in the lane alike.
    ui, window = params.ui, params.sampler_window
    per_ui = int(round(ui / params.step))
    delay = front_delay(latch)
    edges = output_edges(latch, params, delay)
    lengths = run_lengths(latch)
    starts = latch.transitions + latch.period + delay - ui / 2
    samples = edges.opening + instant

    # a pulse may turn the latch from the end of the hold before it, where a crossing only moves its edge, or
    # from its own window's start if that comes first
    ends = measure.hold_ends(edges.opening + instant - ui / 2, lengths, edges.delay, ui, window)
    opens = np.roll(ends, 1)
    opens[0] -= latch.period
    opens = np.minimum(opens, starts)

    # each pulse's bounds on the unit noise at the samples where its crossing is in time, against the
    # opening and the close of the sampler window
    cases = []
    for index, up in enumerate(latch.rising):
        signed = latch.value if up else -latch.value
        threshold = latch.upper if up else -latch.lower
        first = int(np.searchsorted(latch.time, opens[index]))
        bounds = (threshold - signed) / latch.sigma
        sides = []
        for deadline in (samples[index] - window / 2, samples[index] + window / 2):
            times, limits = in_time(latch.time, signed, bounds, first, deadline, per_ui, params)
            sides.append((limits, times))
        cases.append(sides)

    # A pulse's single tightest bound gives it a Q no higher than the integral does, so pulses are integrated
    # in the order of that bound until it passes the lowest Q found, and the rest keep the bound. For counts,
    # every pulse whose bound lies below COUNTED_Q is integrated. Pulses of one shape are integrated once.
    single = [np.array([-np.min(sides[side][0]) if len(sides[side][0]) else -np.inf for sides in cases])
              for side in (0, 1)]
    chances = [np.array(tail(bound), dtype=float) for bound in single]
    single, pulse_q, known, best = single[0], single[0].copy(), {}, np.inf
    for index in np.argsort(single):
        if single[index] >= best and not (counts and single[index] < COUNTED_Q):
            break
        for side, (bounds, times) in enumerate(cases[index][:2 if counts else 1]):
            shape = np.round((times - times[0]) * 1e15).tobytes() if len(times) else b""
            key = (side, np.round(bounds, 9).tobytes(), shape)
            if key not in known:
                known[key] = miss_chance(bounds, times, params.rice_hz)
            chances[side][index] = known[key]
        pulse_q[index] = chance_q(chances[0][index])
        best = min(best, pulse_q[index])

    # a flip inside the sampler window resolves either way
    misses = 0.5 * float(np.sum(chances[0]) + np.sum(chances[1]))
    pulse_q = list(pulse_q)

    firsts = samples - edges.delay - window / 2
    holds = starts + ui
    hold_q, crossings = [], 0.0
    for start, end, first, up in zip(holds, ends, firsts, latch.rising):
        inside = (latch.time >= start) & (latch.time <= end)
        if not inside.any():
            continue
        distance = latch.value[inside] - latch.lower if up else latch.upper - latch.value[inside]
        q = distance / latch.sigma[inside]
        hold_q.append(float(np.min(q)))

        # A crossing before the first sampling instant takes the run's first bit, as a miss does. Where the hold
        # comes near the threshold, the chance of a first crossing is integrated over the noise's correlation,
        # since clustered crossings of the stationary rate take the latch over only once.
        early = latch.time[inside] < first
        if counts and hold_q[-1] < COUNTED_Q:
            times = latch.time[inside]
            keep = q <= IRRELEVANT_Q
            total = 1.0 - below_all(q[keep], times[keep], params.rice_hz)
            keep &= early
            before = 1.0 - below_all(q[keep], times[keep], params.rice_hz) if keep.any() else 0.0
            misses += before
            crossings += max(total - before, 0.0)
        else:
            rate = crossing_rate(params.rice_hz, params.step, np.clip(q, 0, None))
            misses += float(np.sum(rate[early]))
            crossings += float(np.sum(rate[~early]))
    if not pulse_q or not hold_q:
        raise ModelError("the pattern has no pulse or no hold between pulses")
    try:
        margin, _, at = measure.hold_margin(latch.time, latch.value, holds, ends, latch.rising, latch.upper, latch.lower)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return Modes(float(np.min(pulse_q)), float(np.min(hold_q)), misses, crossings, margin, at)


def failure_modes(latch, params):
    found = modes(latch, params)
    return found.q_miss, found.q_cross, (found.misses + found.crossings) / latch.bits


def edge_timing(latch, params):
    # latch output crossings: the input's threshold crossing plus the latch delay at that pulse's overdrive
    edges = output_edges(latch, params)
    residual, fit = grid_residual(edges.output, params.ui)
    return edges.output, residual, edges.slope, edges.sigma, fit


def grid_residual(times, ui):
    # each crossing less the grid instant nearest it, and the grid instant nearest the first crossing
    times = np.asarray(times, dtype=float)
    try:
        points = measure.grid_points(times, ui)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return times - points, float(points[0])


def eye_width(latch, params):
    _, residual, _, _, _ = edge_timing(latch, params)
    return params.ui - float(np.ptp(residual))


# training

def offset_code(params):
    codes = np.arange(CODES)
    values = np.array([params.offset(code) for code in codes])
    return int(codes[np.argmin(np.abs(values))])


def threshold_scores(params, pattern, offset, gains=None):
    # each code judged at the instants that its own locked loop visits, where gains are given
    scores = {}
    for code in range(CODES):
        latch = analyse(params, pattern, Codes(offset, code))
        if not latch.decoded:
            continue

        # a code at which a pulse's flip cannot be told from its neighbour's is no code to work at
        try:
            instants = None
            if gains is not None:
                instants = loop_instants(latch, params, pattern, gains)
            found = modes(latch, params, counts=False, instants=instants)
        except ModelError:
            continue
        scores[code] = min(found.q_miss, found.q_cross)
    return scores


def threshold_window(scores):
    good = [code for code in sorted(scores) if scores[code] >= WINDOW_Q]
    if not good:
        return None

    # the widest run of good codes; the range ends count as its edges
    runs, current = [], [good[0]]
    for code in good[1:]:
        if code == current[-1] + 1:
            current.append(code)
        else:
            runs.append(current)
            current = [code]
    runs.append(current)
    run = max(runs, key=len)
    return run[0], run[-1]


def train(params, pattern, gains=None):
    offset = offset_code(params)
    scores = threshold_scores(params, pattern, offset, gains)
    if not scores:
        raise ModelError("no threshold code lets the noiseless latch follow the pattern")
    window = threshold_window(scores)

    # Take the code of the best Q where no code is error-free, so that the failing Q is still reported.
    if window is None:
        return Codes(offset, max(scores, key=lambda code: (scores[code], -code))), None
    low, high = window
    return Codes(offset, int(round((low + high) / 2))), window


# cdr

def read_gains(path=lane_map.GAINS_PATH):
    try:
        gains = lane_map.gains(path)
    except lane_map.LaneMapError as error:
        raise ModelError(f"the model reads the cdr gains from {path}: {error}") from None
    if gains["PHASE_FRACTION"] > gains["FREQ_FRACTION"]:
        raise ModelError("the frequency register must carry at least the phase accumulator's fraction bits")
    return gains


def edge_map():
    try:
        table = lane_map.read()
    except lane_map.LaneMapError as error:
        raise measure.MeasureError(str(error)) from None
    return list(table.edge_after), table.lead


@dataclass
class Timing:
    residual: np.ndarray
    sigma: np.ndarray
    window: float
    inl: float
    ui: float


def clock_spacing(params):
    # the data to edge clock spacing at each code, measured on the two cores with the lane's loads at a few
    # codes and interpolated round the circle of codes
    codes = params.extra.get("pi_spacing_codes")
    if codes is None:
        return np.full(CODES, params.ui / 2)
    values = params.extra["pi_spacing"]
    if len(values) != len(codes) or len(codes) < 1:
        raise ParamsError("the clock spacing needs one value for each of its codes")
    return np.interp(np.arange(CODES), codes, values, period=CODES)


def timing_model(latch, params):
    _, residual, slopes, sigmas, _ = edge_timing(latch, params)
    random = RANDOM_JITTER_UI * params.ui
    noise = np.array([noise_jitter(sigma, slope) for sigma, slope in zip(sigmas, slopes)])
    sigma = np.sqrt(random ** 2 + noise ** 2)

    # the edge clock is not exactly half a ui after the data clock
    inl = float(np.max(np.abs(clock_spacing(params) - params.ui / 2)))
    return Timing(residual, sigma, params.sampler_window, inl, params.ui), noise


def bit_errors(timing, pattern, sample):
    # probability that bit n is taken wrong when sampled 'sample' after its ideal start: its leading
    # edge arrives after the sampler window opens, or its trailing edge before the window closes
    return bit_errors_at(timing, pattern, np.arange(len(pattern)), sample)


def bathtub(timing, pattern, samples, sj_amplitude=0.0, phases=64):
    result = []
    angles = np.linspace(0, 2 * np.pi, phases, endpoint=False)
    for sample in samples:
        offsets = sj_amplitude * np.sin(angles) if sj_amplitude > 0 else np.zeros(1)
        result.append(float(np.mean([np.mean(bit_errors(timing, pattern, sample - offset)) for offset in offsets])))
    return np.array(result)


@dataclass
class Loop:
    codes: np.ndarray
    samples: np.ndarray
    dither_codes: int


def locked_instants(loop):
    # the data sampling instants that the loop visits after lock, from the grid, and the share of words at each
    start = len(loop.codes) // 3
    codes = np.asarray(loop.codes[start:])
    samples = np.asarray(loop.samples[start:], dtype=float)
    if len(codes) == 0 or samples.shape[0] != len(codes):
        raise ModelError("the loop ran no locked word with a sampling instant")
    _, first, counts = np.unique(codes, return_index=True, return_counts=True)
    return samples.reshape(len(codes), -1).mean(axis=1)[first], counts / len(codes)


def loop_instants(latch, params, pattern, gains):
    # the locked instants of the loop without sinusoidal jitter on the latch's own timing
    timing, _ = timing_model(latch, params)
    return locked_instants(run_cdr(params, timing, pattern, gains, 0.0))


def run_cdr(params, timing, pattern, gains, sj_amplitude, words=1200, seed=7, edge_after=None, data_offset=0.0):
    # bang-bang loop on a fractional phase accumulator, one update a word from the word's kept edges;
    # positions are taken from the start of each bit, the data clock starting mid-bit and data_offset after it
    pattern = np.asarray(pattern, dtype=int)
    ui = params.ui
    if edge_after is None:
        edge_after, _ = edge_map()
    rng = np.random.default_rng(seed)
    count = len(pattern)
    change = np.roll(pattern, 1) != pattern
    residual = np.zeros(count)
    sigma = np.zeros(count)
    residual[change] = timing.residual
    sigma[change] = timing.sigma

    table = np.asarray(params.pi_phase)
    spacings = clock_spacing(params)

    def phase(code):
        turns, index = divmod(code, CODES)
        return table[index] + turns * 2 * ui

    first = CODES // 2
    phase_unit = 2 ** gains["PHASE_FRACTION"]
    accumulator = first * phase_unit + phase_unit // 2
    frequency = 0
    shift = gains["FREQ_FRACTION"] - gains["PHASE_FRACTION"]
    latency = max(1, gains["LATENCY_WORDS"])
    pending = [accumulator] * latency
    kept = np.array([GROUP_BITS * group + after for group in range(WORD_BITS // GROUP_BITS) for after in edge_after])
    omega = 2 * np.pi * SJ_FREQUENCY
    codes, samples = [], []
    for word in range(words):
        code = pending.pop(0) // phase_unit
        sample = phase(code) - phase(first) + ui / 2
        spacing = spacings[code % CODES]
        bit_index = word * WORD_BITS + np.arange(WORD_BITS)
        jitter = sj_amplitude * np.sin(omega * bit_index * ui)
        samples.append(sample + data_offset - jitter)
        codes.append(code)

        # a late vote, the edge sampled after the transition, lowers the code
        boundary = (word * WORD_BITS + kept + 1) % count
        present = change[boundary]
        arrival = residual[boundary] + jitter[kept] + rng.standard_normal(len(kept)) * sigma[boundary]
        edge = sample + spacing - ui
        late = np.count_nonzero(present & (edge > arrival))
        early = np.count_nonzero(present & (edge <= arrival))
        vote = int(np.sign(early - late))
        frequency += gains["KI_RESET"] * vote
        step = (frequency >> shift) + gains["KP_RESET"] * vote
        accumulator += max(-gains["SLEW_LIMIT"], min(gains["SLEW_LIMIT"], step))
        pending.append(accumulator)
    codes = np.array(codes)
    return Loop(codes, np.array(samples), int(np.ptp(codes[len(codes) // 3:])))


def loop_ber(timing, pattern, loop):
    count = len(pattern)
    start = len(loop.samples) // 3
    errors = []
    for word in range(start, len(loop.samples)):
        index = (word * WORD_BITS + np.arange(WORD_BITS)) % count
        errors.append(np.mean(bit_errors_at(timing, pattern, index, loop.samples[word])))
    return float(np.mean(errors))


def bit_errors_at(timing, pattern, index, samples):
    pattern = np.asarray(pattern, dtype=int)
    count = len(pattern)
    change = np.roll(pattern, 1) != pattern
    residual = np.zeros(count)
    sigma = np.ones(count)
    residual[change] = timing.residual
    sigma[change] = timing.sigma
    half = timing.window / 2
    following = (index + 1) % count
    lead = np.where(change[index], tail((samples - half - residual[index]) / sigma[index]), 0.0)
    trail = np.where(change[following], tail((timing.ui + residual[following] - samples - half) / sigma[following]), 0.0)
    return lead + trail


def jitter_tolerance(params, timing, pattern, gains, amplitude_ber, words=1200, data_offset=0.0):
    def ber(amplitude):
        loop = run_cdr(params, timing, pattern, gains, amplitude, words, data_offset=data_offset)
        return loop_ber(timing, pattern, loop) + amplitude_ber

    if ber(0.0) > TARGET_BER:
        return 0.0
    low, high = 0.0, params.ui
    for _ in range(14):
        middle = (low + high) / 2
        if ber(middle) <= TARGET_BER:
            low = middle
        else:
            high = middle
    return 2 * low / params.ui


def centring(params, timing, pattern, gains, detected=CENTRING_BER, span=CENTRING_CODES):
    # A data-to-edge offset in whole interpolator codes, found as a trained centring reference would find it:
    # the data phase steps out from the loop's own until the loop's timing errors reach the detected rate on
    # each side, and the offset is taken midway, rounded toward the loop's own phase. Returns the offset in
    # codes, or None where either side stays clean within the span.
    step = 2 * params.ui / CODES
    failing = []
    for direction in (-1, +1):
        found = None
        for codes in range(1, span + 1):
            loop = run_cdr(params, timing, pattern, gains, 0.0, data_offset=direction * codes * step)
            if loop_ber(timing, pattern, loop) >= detected:
                found = direction * codes
                break
        failing.append(found)
    if None in failing:
        return None
    return int(np.fix((failing[0] + failing[1]) / 2))


def centred(params, pattern, gains, codes):
    # (offset in codes, data instant less the opening's centre, jitter tolerance) with a centring reference
    latch = analyse(params, pattern, codes)
    if not latch.decoded:
        raise ModelError(f"the noiseless latch does not follow the pattern at threshold code {codes.threshold}")
    timing, _ = timing_model(latch, params)
    offset = centring(params, timing, pattern, gains)
    if offset is None:
        return None
    data_offset = offset * 2 * params.ui / CODES
    loop = run_cdr(params, timing, pattern, gains, 0.0, data_offset=data_offset)
    instants = locked_instants(loop)
    found = modes(latch, params, instants=instants)
    amplitude_ber = (found.misses + found.crossings) / latch.bits
    tolerance = jitter_tolerance(params, timing, pattern, gains, amplitude_ber, data_offset=data_offset)
    return offset, float(np.dot(*instants)) - opening_centre(timing), tolerance


# the whole model at one corner and channel

@dataclass
class Figures:
    codes: Codes
    window: tuple
    q_miss: float
    q_cross: float
    margin: float
    eye_width: float
    ber: float
    jtol: float
    dither_codes: int
    noise_jitter: float
    inl: float
    residual_pp: float
    hold_margin: float = float("nan")
    misses: float = float("nan")
    crossings: float = float("nan")
    sample_instant: float = float("nan")
    opening_centre: float = float("nan")
    random_jitter: float = float("nan")
    crossings_run1: tuple = (float("nan"), float("nan"))
    crossings_longer: tuple = (float("nan"), float("nan"))


def evaluate(params, pattern=None, gains=None, codes=None, jtol=True):
    pattern = prbs7() if pattern is None else np.asarray(pattern, dtype=int)
    if codes is None:
        codes, window = train(params, pattern, gains)
    else:
        window = (codes.threshold, codes.threshold)
    latch = analyse(params, pattern, codes)
    if not latch.decoded:
        raise ModelError(f"the noiseless latch does not follow the pattern at threshold code {codes.threshold}")
    margin, _ = margins(latch, params.ui)
    timing, noise = timing_model(latch, params)
    width = params.ui - float(np.ptp(timing.residual))
    loop, instants, instant = None, None, float("nan")
    if gains is not None:
        loop = run_cdr(params, timing, pattern, gains, 0.0)
        instants = locked_instants(loop)
        instant = float(np.dot(*instants))
    found = modes(latch, params, instants=instants)
    amplitude_ber = (found.misses + found.crossings) / latch.bits
    tolerance, dither, ber = 0.0, 0, amplitude_ber
    if loop is not None:
        ber = loop_ber(timing, pattern, loop) + amplitude_ber
        dither = loop.dither_codes

        # the amplitude modes stay at the instants of the loop without sinusoidal jitter
        if jtol:
            tolerance = jitter_tolerance(params, timing, pattern, gains, amplitude_ber)
    run1, longer = crossing_split(timing.residual, np.roll(run_lengths(latch), 1))
    return Figures(codes, window, found.q_miss, found.q_cross, margin, width, ber, tolerance, dither,
                   float(np.max(noise)), timing.inl, float(np.ptp(timing.residual)),
                   found.hold_margin, found.misses / latch.bits, found.crossings / latch.bits,
                   instant, opening_centre(timing), RANDOM_JITTER_UI * params.ui, run1, longer)


def opening_centre(timing):
    # the lane's own measure, so that the model and the lane take one centre
    try:
        return measure.opening_centre(timing.residual, timing.ui)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def crossing_split(residual, ended):
    # the spread and mean of the crossings that end a one-ui run, and of those that end a longer one; a
    # pattern without one of them leaves its pair unknown
    residual, ended = np.asarray(residual, dtype=float), np.asarray(ended)
    if residual.shape != ended.shape or not np.isfinite(residual).all() or np.any(ended < 1):
        raise ModelError("each crossing needs a finite residual and the length of the run that it ends")
    groups = []
    for chosen in (ended == 1, ended > 1):
        found = (float(np.ptp(residual[chosen])), float(np.mean(residual[chosen]))) if chosen.any() else None
        groups.append(found or (float("nan"), float("nan")))
    return groups


def load_checked(path):
    from model.params import load
    try:
        return load(path)
    except ParamsError as error:
        raise ModelError(str(error)) from None


# bathtub plot

def plot_bathtub(params, path, source, gains=None, sj_uipp=0.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pattern = prbs7()
    codes, _ = train(params, pattern)
    latch = analyse(params, pattern, codes)
    timing, _ = timing_model(latch, params)
    _, _, amplitude_ber = failure_modes(latch, params)
    samples = np.linspace(0.0, params.ui, 201)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for amplitude, label in ((0.0, "no SJ"), (sj_uipp / 2 * params.ui, f"{sj_uipp:g} UIpp SJ at 10 MHz, untracked")):
        curve = bathtub(timing, pattern, samples, amplitude) + amplitude_ber
        axes.semilogy(samples / params.ui, np.clip(curve, 1e-30, 1), label=label)
    axes.axhline(TARGET_BER, color="grey", lw=0.8, ls="--")
    axes.set_ylim(1e-24, 1)
    axes.set_xlabel("sampling instant (UI from the bit's start)")
    axes.set_ylabel("estimated BER")
    axes.set_title(f"model bathtub, {params.corner} corner, {params.extra.get('channel', '')} channel", fontsize=9)
    axes.text(0.02, 0.02, f"from {source}", transform=axes.transAxes, fontsize=6, color="grey")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m model.eye")
    parser.add_argument("params", help="a parameter file, model/corners/CORNER_CHANNEL.json")
    parser.add_argument("--bathtub", help="write the bathtub plot here")
    args = parser.parse_args(argv)
    params = load_checked(args.params)
    figures = evaluate(params, gains=read_gains())
    print(f"thr_code = {figures.codes.threshold}, window {figures.window}, off_code = {figures.codes.offset}")
    print(f"q_miss = {figures.q_miss:.3f}, q_cross = {figures.q_cross:.3f}, margin_mv = {1e3 * figures.margin:.2f}")
    print(f"eye_width_ps = {1e12 * figures.eye_width:.2f}, ber_estimate = {figures.ber:.3e}, jtol_uipp = {figures.jtol:.4f}")
    print(f"hold_margin_mv = {1e3 * figures.hold_margin:.2f}, misses = {figures.misses:.3e}, crossings = {figures.crossings:.3e}")
    print(f"sample_instant_ps = {1e12 * figures.sample_instant:.2f}, opening_centre_ps = {1e12 * figures.opening_centre:.2f}")
    if args.bathtub:
        plot_bathtub(params, args.bathtub, args.params)
    return 0


if __name__ == "__main__":
    sys.exit(main())
