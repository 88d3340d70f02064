import json
import math
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.logic.tail_table import MOST, WORD_CHANCES, tail_q

LIMIT_WORDS = 16000
EDGE_Q = 3.0

# the search's own constants
COUNT_STATE = 4
CONFIRM_STATE = 7
SETTLE_WORDS = 32
POINTS = 5
TRIES = 7
FEWEST = 8
SLOPE_MIN = 16
SLOPE_MAX = 255
SLOPE_NOMINAL = 80
SHARE_LOW = 108
SHARE_HIGH = 148
CONFIRM_STEP = 4
CONFIRM_TRIES = 2
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def tail(q):
    return 0.5 * math.erfc(q / math.sqrt(2.0))


class Curve:
    """Word errors against the code from two straight Q lines: crossings fall off upwards, misses downwards.

    Each line reaches EDGE_Q at its edge code; slopes are in Q a code."""

    def __init__(self, crossing_edge, crossing_slope, miss_edge, miss_slope, seed, stray=None):
        self.crossing_edge = crossing_edge
        self.crossing_slope = crossing_slope
        self.miss_edge = miss_edge
        self.miss_slope = miss_slope
        self.random = random.Random(seed)
        self.stray = stray or {}

    def error_rate(self, code):
        crossing = EDGE_Q + self.crossing_slope * (code - self.crossing_edge)
        miss = EDGE_Q - self.miss_slope * (code - self.miss_edge)
        clean = 1.0
        for q in (crossing, miss):
            clean *= (1.0 - tail(max(q, 0.0))) ** WORD_CHANCES
        return 1.0 - clean * (1.0 - self.stray.get(code, 0.0))

    def word_error(self, code):
        return self.random.random() < self.error_rate(code)


class ModelCurve:
    """Word errors against the code from the statistical model's expected errors at each threshold code."""

    def __init__(self, name, seed):
        record = json.loads((CASES / f"search_curve_{name}.json").read_text())
        self.chances = record["word_error_chance"]
        self.best = record["best_code"]
        self.q_min = {int(code): value for code, value in record["q_min"].items()}
        self.random = random.Random(seed)

    def error_rate(self, code):
        return self.chances[code]

    def word_error(self, code):
        return self.random.random() < self.chances[code]


# reference arithmetic, bit for bit

def side_points(counts, lower):
    """The (code, count) pairs that one side keeps, from its counts in the order measured."""
    kept, previous, flat = [], 0, False
    for tried, (code, total) in enumerate(counts):
        taken = min(max(total, 1), MOST)
        final = tried == TRIES - 1 or code == (0 if lower else 63)
        if not kept:
            if total >= FEWEST or final and (lower or code != 63 or total > 0):
                kept.append((code, taken))
                previous = taken
            if total > MOST:
                break
        elif total <= MOST and (total > previous or not flat):
            flat = taken <= previous
            kept.append((code, taken))
            previous = taken
        else:
            break
        if len(kept) == POINTS or final:
            break
    return kept


def line(points, lower):
    # least-squares fall of Q a code outward, in 1/256 of Q; none from a single point or from fewer than POINTS
    # points that reach the range end
    count = len(points)
    q = [tail_q(taken) for _, taken in points]
    total = sum(q)
    moment = sum(index * value for index, value in enumerate(q))
    slope = None
    if count >= 2 and (count == POINTS or points[-1][0] != (0 if lower else 63)):
        fall = max(48 * (count - 1) * total - 96 * moment, 0)
        slope = min(max(fall // (count * (count * count - 1)), SLOPE_MIN), SLOPE_MAX)
    mean = 8 * total // count
    centroid = 2 * points[0][0] - (count - 1) if lower else 2 * points[0][0] + count - 1
    return count, slope, mean, centroid


def meeting_code(lower_counts, upper_counts):
    upper_points = side_points(upper_counts, lower=False)
    if not upper_points:
        return 63
    _, slope0, mean0, centroid0 = line(side_points(lower_counts, lower=True), lower=True)
    _, slope1, mean1, centroid1 = line(upper_points, lower=False)
    if slope0 is None and slope1 is None:
        slope0 = slope1 = SLOPE_NOMINAL
    elif slope0 is None:
        slope0 = slope1
    elif slope1 is None:
        slope1 = slope0

    # the upper side's share of the closing slope, bounded
    closing = slope0 + slope1
    for bound, outside in ((SHARE_HIGH, 256 * slope1 > SHARE_HIGH * closing),
                           (SHARE_LOW, 256 * slope1 < SHARE_LOW * closing)):
        if outside:
            slope1 = bound * closing >> 8
            slope0 = min(closing - slope1, SLOPE_MAX)
            break
    closing = slope0 + slope1

    # the gap walked a quarter code at a time, as the search does
    gap = 4 * (mean1 - mean0)
    position = 2 * centroid0
    while position < 2 * centroid1:
        gap += 2 * slope1
        position += 2
    gap -= closing >> 1
    position = 2 * centroid0
    while gap >= 0 and position < 2 * centroid1:
        gap -= closing
        position += 1
    return (position + 2) >> 2


def confirmed_code(chosen, pairs):
    """The code after the counts either side of the chosen one, given as (low count, high count) pairs."""
    for moves, (low, high) in enumerate(pairs):
        if moves < CONFIRM_TRIES and low and not high and chosen != 63:
            chosen += 1
        elif moves < CONFIRM_TRIES and high and not low and chosen != 0:
            chosen -= 1
        else:
            return chosen
    raise AssertionError(f"the confirming counts {pairs} end without a verdict")


def reference_code(lower_counts, upper_counts, confirming):
    chosen = meeting_code(lower_counts, upper_counts)
    if chosen == 63 and not side_points(upper_counts, lower=False):
        return chosen
    return confirmed_code(chosen, confirming)


async def search(dut, start_code, curve, slip=False, clock=True):
    """Run thresh_search against the curve's checker, every word errored through the first count if slip.

    Return (code, lower, upper, words, counts) or None, counts holding each side's runs of (code, errored
    words) pairs under False (upper) and True (lower), and the confirming counts in order under "confirm"."""
    if clock:
        cocotb.start_soon(Clock(dut.clk, 6.4, unit="ns").start())
    else:
        await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.checked.value = 0
    dut.word_error.value = 0
    dut.thr_start.value = start_code
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    counts = {False: [], True: [], "confirm": []}
    for words in range(LIMIT_WORDS):
        await FallingEdge(dut.clk)
        code = int(dut.thr_code.value)
        state = int(dut.state.value)
        counting = state == COUNT_STATE
        first_count = counting and len(counts[False]) == 1 and len(counts[False][0]) == 1
        error = curve.word_error(code) or (slip and first_count)
        dut.word_error.value = int(error)
        dut.checked.value = 1
        dwell = int(dut.words.value)
        if counting:
            runs = counts[bool(int(dut.going_down.value))]
            if dwell == 0 and int(dut.tried.value) == 0:
                runs.append([])
            if dwell == 0:
                runs[-1].append([code, 0])
            if dwell >= SETTLE_WORDS:
                runs[-1][-1][1] += int(error)
        elif state == CONFIRM_STATE:
            if dwell == 0:
                counts["confirm"].append([code, 0])
            if dwell >= SETTLE_WORDS:
                counts["confirm"][-1][1] += int(error)
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            return int(dut.thr_code.value), int(dut.lower.value), int(dut.upper.value), words + 1, counts
        await FallingEdge(dut.clk)
        dut.checked.value = 0
        await RisingEdge(dut.clk)
    return None


async def balanced(dut, start_code, curve, expected, tolerance, slip=False, upper_runs=1):
    found = await search(dut, start_code, curve, slip)
    assert found is not None, "the search never finished"
    code, lower, upper, words, counts = found
    dut._log.info("code %d, window %d to %d, %d words, counts %s", code, lower, upper, words, counts)
    assert len(counts[False]) == upper_runs, f"{len(counts[False])} runs of upper counts"

    # a side that was walked again keeps only its last run of counts
    confirming = counts["confirm"]
    pairs = [(low[1], high[1]) for low, high in zip(confirming[0::2], confirming[1::2])]
    reference = reference_code(counts[True][-1], counts[False][-1], pairs)
    assert code == reference, f"code {code} against the reference arithmetic's {reference}"
    assert abs(code - expected) <= tolerance, f"code {code}, expected {expected}"
    assert lower <= upper


async def model_balanced(dut, name, seed):
    # within one code of the statistical model's best code for the offset code the logic holds
    curve = ModelCurve(name, seed)
    await balanced(dut, 16, curve, expected=curve.best, tolerance=1)


@cocotb.test()
async def window_inside(dut):
    # equal slopes meet half way, at 18
    await balanced(dut, 16, Curve(9, 0.36, 27, 0.36, seed=1), expected=18, tolerance=1)


@cocotb.test()
async def window_inside_after_slip(dut):
    # every word of the first upper count errs, as after a cdr slip, so that side is walked again
    await balanced(dut, 16, Curve(9, 0.36, 27, 0.36, seed=1), expected=18, tolerance=1, slip=True, upper_runs=2)


@cocotb.test()
async def window_inside_stray_errors(dut):
    # A tenth of the words err at code 20 alone, which stops the upward walk there. The count fades
    # again at code 21, so the walk goes on to the misses, and equal slopes meet at (9 + 35) / 2 = 22.
    curve = Curve(9, 0.36, 35, 0.36, seed=11, stray={20: 0.1})
    await balanced(dut, 16, curve, expected=22, tolerance=1, upper_runs=2)


@cocotb.test()
async def window_inside_steep_misses(dut):
    # Slopes of 0.2 and 0.5 meet at (0.2 * 10 + 0.5 * 38) / 0.7 = 30, above the middle at 24. The shallow
    # side's slope from counts of 128 words is good to about 0.05 of Q a code, and each 0.05 moves the
    # code by 1.4.
    await balanced(dut, 20, Curve(10, 0.2, 38, 0.5, seed=2), expected=30, tolerance=3)


@cocotb.test()
async def window_inside_steep_crossings(dut):
    # the same slopes the other way round meet at (0.5 * 10 + 0.2 * 38) / 0.7 = 18
    await balanced(dut, 20, Curve(10, 0.5, 38, 0.2, seed=3), expected=18, tolerance=3)


@cocotb.test()
async def window_inside_confirm_moves_down(dut):
    # Equal slopes meet at 18, where a twentieth of the words err at code 22 alone. The count there, 4 codes
    # above, moves the code down to 17, and the pair either side of 17 is clean.
    curve = Curve(9, 0.36, 27, 0.36, seed=12, stray={22: 0.05})
    found = await search(dut, 16, curve)
    assert found is not None, "the search never finished"
    code, _, _, _, counts = found
    pairs = [(low[1], high[1]) for low, high in zip(counts["confirm"][0::2], counts["confirm"][1::2])]
    dut._log.info("code %d, confirming counts %s", code, counts["confirm"])
    assert code == reference_code(counts[True][-1], counts[False][-1], pairs)
    assert [entry[0] for entry in counts["confirm"]] == [14, 22, 13, 21], counts["confirm"]
    assert code == 17


@cocotb.test()
async def window_inside_near_slopes(dut):
    # Slopes of 0.34 and 0.38 lie within the slope resolution, so both are taken as 0.36 and the code
    # lands near the middle, 23.5, where the lines meet at 24.31.
    await balanced(dut, 16, Curve(9, 0.34, 38, 0.38, seed=4), expected=24, tolerance=1)


@cocotb.test()
async def window_to_top(dut):
    # no miss shows at code 63 (its Q there is 7.3), so the code goes to the top
    await balanced(dut, 20, Curve(11, 0.36, 75, 0.36, seed=5), expected=63, tolerance=0)


@cocotb.test()
async def window_clipped_at_top(dut):
    # misses show only at codes 62 and 63, too few for a slope, so the crossing slope serves both
    # sides and the lines meet at (51 + 63) / 2 = 57
    await balanced(dut, 40, Curve(51, 0.36, 63, 0.36, seed=6), expected=57, tolerance=1)


@cocotb.test()
async def window_from_zero(dut):
    # No crossing shows at code 0 (its Q there is 7.3), so code 0 is taken at the Q of one errored word
    # in 128, 3.67, and the miss line meets it where 3.67 + 0.36 x = 3 - 0.36 (x - 18), at 8.07.
    await balanced(dut, 5, Curve(-12, 0.36, 18, 0.36, seed=7), expected=8, tolerance=1)


@cocotb.test()
async def window_above_start(dut):
    # the start code fails, so the search probes 8 codes up; equal slopes meet at 35
    await balanced(dut, 16, Curve(28, 0.36, 42, 0.36, seed=8), expected=35, tolerance=1)


@cocotb.test()
async def window_below_start_by_wrap(dut):
    # probes from 40 wrap past 63 to code 0; equal slopes meet at 12
    await balanced(dut, 40, Curve(2, 0.36, 22, 0.36, seed=9), expected=12, tolerance=1)


@cocotb.test()
async def no_window(dut):
    # both modes fail at every code, so the search never finishes
    assert await search(dut, 16, Curve(80, 0.36, -20, 0.36, seed=10)) is None


@cocotb.test()
async def model_typical_long(dut):
    await model_balanced(dut, "typ_long", seed=21)


@cocotb.test()
async def model_slow_long(dut):
    await model_balanced(dut, "slow_long", seed=22)


@cocotb.test()
async def model_typical_short(dut):
    # the short channel's misses stay far below one in a word up to code 63, so the window is clipped there
    await model_balanced(dut, "typ_short", seed=23)


@cocotb.test()
async def model_slow_short(dut):
    await model_balanced(dut, "slow_short", seed=24)


@cocotb.test()
async def model_fast_long(dut):
    await model_balanced(dut, "fast_long", seed=25)
