import math
from dataclasses import dataclass

from model import eye


@dataclass
class Judged:
    seed: int
    logic: eye.Figures
    best: eye.Figures
    loss: float


def q_min(figures):
    return min(figures.q_miss, figures.q_cross)


def checked(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise eye.ModelError(f"{what} is {value!r}, not a number")
    return float(value)


def best_code(scores):
    # the code whose smaller Q is largest; a tie goes to the lower code, because a higher threshold
    # costs latch delay
    if not scores:
        raise eye.ModelError("no threshold code lets the noiseless latch follow the pattern")
    for code, score in scores.items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise eye.ModelError(f"threshold code {code!r} is not an integer")
        checked(score, f"Q at threshold code {code}")
    return max(scores, key=lambda code: (scores[code], -code))


def worst(values, largest=False):
    # the key of the worst value, the smallest unless told otherwise; a tie goes to the first key
    if not values:
        raise eye.ModelError("no figures to take the worst of")
    numbers = {key: checked(value, f"the figure for {key}") for key, value in values.items()}
    pick = max if largest else min
    return pick(numbers, key=lambda key: numbers[key])


def judge(params, pattern, gains, trained, jtol):
    """Figures at each seed's logic codes and at the best threshold code for the same offset code."""
    if not trained:
        raise eye.ModelError("no trained codes to judge")
    scores, figures, judged = {}, {}, []

    def evaluated(codes):
        key = (codes.offset, codes.threshold)
        if key not in figures:
            figures[key] = eye.evaluate(params, pattern, gains=gains, codes=codes, jtol=jtol)
        return figures[key]

    for seed, codes in trained.items():
        if codes.offset not in scores:
            scores[codes.offset] = eye.threshold_scores(params, pattern, codes.offset, gains)
        code = best_code(scores[codes.offset])
        logic = evaluated(codes)
        best = evaluated(eye.Codes(codes.offset, code))
        judged.append(Judged(seed, logic, best, q_min(best) - q_min(logic)))
    return judged


def ideal(params, pattern, gains):
    """Figures at the zero-offset code and the best threshold code for it, with no search of the logic's."""
    offset = eye.offset_code(params)
    codes = eye.Codes(offset, best_code(eye.threshold_scores(params, pattern, offset, gains)))
    return eye.evaluate(params, pattern, gains=gains, codes=codes, jtol=False)


def report(prefix, figures, jtol):
    print(f"{prefix}off_code = {figures.codes.offset}")
    print(f"{prefix}thr_code = {figures.codes.threshold}")
    print(f"{prefix}q_miss = {figures.q_miss:.3f}")
    print(f"{prefix}q_cross = {figures.q_cross:.3f}")
    print(f"{prefix}q_min = {q_min(figures):.3f}")
    print(f"{prefix}margin_mv = {1e3 * figures.margin:.2f}")
    print(f"{prefix}eye_width_ps = {1e12 * figures.eye_width:.2f}")
    print(f"{prefix}ber_estimate = {max(figures.ber, 1e-300):.3e}")
    if jtol:
        print(f"{prefix}jtol_uipp = {figures.jtol:.4f}")
