import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, measure  # noqa: E402
from model.params import CODES, ParamsError  # noqa: E402

CHARGE = 1.602176634e-19
RANDOM_JITTER_UI = 0.01
TARGET_BER = 1e-12
SJ_FREQUENCY = 10e6
WORD_BITS = 128
WORD_EDGES = 32
GROUP_BITS = 8
GAIN_NAMES = ["PHASE_FRACTION", "FREQ_FRACTION", "KP_RESET", "KI_RESET", "SLEW_LIMIT", "LATENCY_WORDS"]

# the logic's threshold search counts no error over its dwell wherever both latch failure modes
# lie above this Q (a BER near 1e-6)
WINDOW_Q = 4.75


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

    # noise follows the photocurrent level: one after a rising edge, zero after a falling one
    level = np.repeat(np.tile(np.asarray(pattern, dtype=int), periods), int(round(params.ui / params.step)))
    sigma = np.where(level == 1, params.noise_one, params.noise_zero) * la_slope(params, linear)
    return time, value, sigma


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
    return lane.front_delay(latch.time, latch.value, instants, latch.rising, 3 * (latch.period / latch.bits))


def margins(latch, ui):
    delay = front_delay(latch)
    starts = latch.transitions + latch.period + delay - ui / 2
    up = measure.pulse_margin(latch.time, latch.value, starts[latch.rising], latch.rising[latch.rising], latch.upper, ui)
    down = measure.pulse_margin(latch.time, latch.value, starts[~latch.rising], latch.rising[~latch.rising],
                                -latch.lower, ui)
    return min(up, down), delay


def pulse_onset(params, share=0.1):
    pulse = params.pulse_array()
    peak = np.max(np.abs(pulse))
    return float(np.argmax(np.abs(pulse) >= share * peak) * params.step)


def failure_modes(latch, params):
    ui = params.ui
    delay = front_delay(latch)
    starts = latch.transitions + latch.period + delay - ui / 2
    q_miss = np.inf
    for start, up in zip(starts, latch.rising):
        inside = (latch.time >= start) & (latch.time <= start + ui)
        if up:
            q = (latch.value[inside] - latch.upper) / latch.sigma[inside]
            q_miss = min(q_miss, float(np.max(q)))
        else:
            q = (latch.lower - latch.value[inside]) / latch.sigma[inside]
            q_miss = min(q_miss, float(np.max(q)))

    # between pulses the latch holds its state, and noise must not reach the opposite threshold;
    # each hold runs from the end of its pulse's window until the next pulse leaves the baseline
    q_cross, crossings = np.inf, 0.0
    edges = latch.transitions + latch.period + pulse_onset(params)
    ends = np.append(edges[1:], edges[0] + latch.period)
    for start, end, up in zip(starts, ends, latch.rising):
        inside = (latch.time >= start + ui) & (latch.time < end)
        if not inside.any():
            continue
        if up:
            q = (latch.value[inside] - latch.lower) / latch.sigma[inside]
        else:
            q = (latch.upper - latch.value[inside]) / latch.sigma[inside]
        q_cross = min(q_cross, float(np.min(q)))
        crossings += float(np.sum(crossing_rate(params.rice_hz, params.step, np.clip(q, 0, None))))
    if not np.isfinite(q_miss) or not np.isfinite(q_cross):
        raise ModelError("the pattern has no pulse or no hold between pulses")
    # every pulse is given the smallest pulse's chance of missing
    misses = float(tail(q_miss)) * len(starts)
    return q_miss, q_cross, (misses + crossings) / latch.bits


def edge_timing(latch, params):
    # latch output crossings: the input's threshold crossing plus the latch delay at that pulse's overdrive
    ui = params.ui
    if not latch.decoded:
        raise ModelError("the noiseless latch does not follow the pattern")
    middle = [flip for flip in latch.flips if latch.period <= flip[0] < 2 * latch.period]
    times, slopes, sigmas = [], [], []
    for instant, direction, index in middle:
        later = latch.value[index:index + int(round(ui / params.step))]
        if direction > 0:
            overdrive = float(np.max(later)) - latch.upper
        else:
            overdrive = latch.lower - float(np.min(later))
        times.append(instant + params.latch_delay(max(overdrive, 0.0)))
        slope = abs(latch.value[index] - latch.value[index - 1]) / params.step
        slopes.append(slope)
        sigmas.append(latch.sigma[index])
    times = np.asarray(times)
    residual, fit = grid_residual(times, ui)
    return times, residual, np.asarray(slopes), np.asarray(sigmas), fit


def grid_residual(times, ui):
    # Take the grid's phase from the circular mean of all crossings, not from the first one, so that a
    # spread wider than half a UI about the first crossing does not wrap its far side into the next UI.
    times = np.asarray(times, dtype=float)
    if len(times) < 2:
        raise ModelError("a crossing grid needs at least two crossings")
    centre = np.angle(np.mean(np.exp(2j * np.pi * times / ui))) * ui / (2 * np.pi)
    grid = np.round((times - centre) / ui)
    fit = float(np.mean(times - grid * ui))
    return times - grid * ui - fit, fit


def eye_width(latch, params):
    _, residual, _, _, _ = edge_timing(latch, params)
    return params.ui - float(np.ptp(residual))


# training

def offset_code(params):
    codes = np.arange(CODES)
    values = np.array([params.offset(code) for code in codes])
    return int(codes[np.argmin(np.abs(values))])


def threshold_scores(params, pattern, offset):
    scores = {}
    for code in range(CODES):
        latch = analyse(params, pattern, Codes(offset, code))
        if latch.decoded:
            scores[code] = min(failure_modes(latch, params)[:2])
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


def train(params, pattern):
    offset = offset_code(params)
    scores = threshold_scores(params, pattern, offset)
    if not scores:
        raise ModelError("no threshold code lets the noiseless latch follow the pattern")
    window = threshold_window(scores)

    # Take the code of the best Q where no code is error-free, so that the failing Q is still reported.
    if window is None:
        return Codes(offset, max(scores, key=lambda code: (scores[code], -code))), None
    low, high = window
    return Codes(offset, int(round((low + high) / 2))), window


# cdr

def read_gains(path=ROOT / "rtl" / "cdr_gains.svh"):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the model reads the cdr gains from it")
    text = path.read_text()
    gains = {}
    for name in GAIN_NAMES:
        found = re.findall(rf"localparam\s+(?:int\s+)?(?:unsigned\s+)?(?:\[[^\]]*\]\s*)?{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise ModelError(f"{path} states {name} {len(found)} times, not once")
        gains[name] = int(found[0])
    if gains["PHASE_FRACTION"] > gains["FREQ_FRACTION"]:
        raise ModelError("the frequency register must carry at least the phase accumulator's fraction bits")
    return gains


@dataclass
class Timing:
    residual: np.ndarray
    sigma: np.ndarray
    window: float
    inl: float
    ui: float


def clock_spacing(params):
    table = np.asarray(params.pi_phase)
    spacing = np.array([table[(code + 16) % CODES] - table[code] + (2 * params.ui if code + 16 >= CODES else 0.0)
                        for code in range(CODES)])
    return spacing + params.extra.get("pi_quadrant", params.ui / 2) - params.ui / 2


def timing_model(latch, params):
    _, residual, slopes, sigmas, _ = edge_timing(latch, params)
    random = RANDOM_JITTER_UI * params.ui
    noise = np.array([noise_jitter(sigma, slope) for sigma, slope in zip(sigmas, slopes)])
    sigma = np.sqrt(random ** 2 + noise ** 2)

    # the edge clock sits at code k + 16 and the data clock at k; their distance is not ui/2 exactly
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


def run_cdr(params, timing, pattern, gains, sj_amplitude, words=1200, seed=7, edge_after=None):
    # bang-bang loop on a fractional phase accumulator, one update a word from the word's kept edges;
    # positions are taken from the start of each bit, the data clock starting mid-bit
    pattern = np.asarray(pattern, dtype=int)
    ui = params.ui
    if edge_after is None:
        edge_after, _ = lane.edge_map()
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
        samples.append(sample - jitter)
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


def jitter_tolerance(params, timing, pattern, gains, amplitude_ber, words=1200):
    def ber(amplitude):
        loop = run_cdr(params, timing, pattern, gains, amplitude, words)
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


def evaluate(params, pattern=None, gains=None, codes=None, jtol=True):
    pattern = prbs7() if pattern is None else np.asarray(pattern, dtype=int)
    if codes is None:
        codes, window = train(params, pattern)
    else:
        window = (codes.threshold, codes.threshold)
    latch = analyse(params, pattern, codes)
    if not latch.decoded:
        raise ModelError(f"the noiseless latch does not follow the pattern at threshold code {codes.threshold}")
    q_miss, q_cross, amplitude_ber = failure_modes(latch, params)
    margin, _ = margins(latch, params.ui)
    timing, noise = timing_model(latch, params)
    width = params.ui - float(np.ptp(timing.residual))
    tolerance, dither, ber = 0.0, 0, amplitude_ber
    if gains is not None:
        loop = run_cdr(params, timing, pattern, gains, 0.0)
        ber = loop_ber(timing, pattern, loop) + amplitude_ber
        dither = loop.dither_codes
        if jtol:
            tolerance = jitter_tolerance(params, timing, pattern, gains, amplitude_ber)
    return Figures(codes, window, q_miss, q_cross, margin, width, ber, tolerance, dither,
                   float(np.max(noise)), timing.inl, float(np.ptp(timing.residual)))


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
    if args.bathtub:
        plot_bathtub(params, args.bathtub, args.params)
    return 0


if __name__ == "__main__":
    sys.exit(main())
