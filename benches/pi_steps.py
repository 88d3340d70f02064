import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasureError, crossings
from model.pi_map import gray

DECK = Path(__file__).resolve().parent / "pi_steps.sp"
WAVES = "pi_steps.txt"

PERIOD = 200e-12
CODE = PERIOD / 64
REGISTER = 800e-12
FIRST_EDGE = 415e-12
SKEW = 20e-12
EDGE = 30e-12
HOLD = 3 * REGISTER
WARMUP = 5 * REGISTER
BOUNDARIES = [(15, 16), (31, 32), (47, 48), (63, 0)]
CLOCK_OFFSETS = [0.0, 25e-12, 50e-12, 75e-12, 100e-12]
SETTLED = 600e-12
SMOOTH = PERIOD


def schedule():
    """Code events: (time of the first bit change, code, measured step or None)."""
    events = []
    time = WARMUP
    code = BOUNDARIES[0][0]
    for low, high in BOUNDARIES:
        if code != low:
            events.append((time, low, None))
            time += HOLD
            code = low
        for offset in CLOCK_OFFSETS:
            for target in (high, low):
                # the register edge sits offset after the first bit of the skewed word changes
                edge = FIRST_EDGE + REGISTER * np.ceil((time - FIRST_EDGE) / REGISTER)
                start = edge - offset
                events.append((start, target, 1 if target == (code + 1) % 64 else -1))
                time = start + HOLD
                code = target
    return events


def bit_source(bit, events, start_code):
    level = (gray(start_code) >> bit) & 1
    points = [(0.0, level)]
    for start, code, _ in events:
        new = (gray(code) >> bit) & 1
        if new != level:
            edge = start + bit * SKEW
            points += [(edge, level), (edge + EDGE, new)]
            level = new
    text = " ".join(f"{time * 1e12:.1f}p {{{value}*vdd}}" for time, value in points)
    return f"vg{bit} gs{bit} 0 pwl({text})\nrg{bit} gs{bit} g{bit} 100"


def deck():
    events = schedule()
    stop = events[-1][0] + HOLD
    start_code = BOUNDARIES[0][0]
    sources = "\n".join(bit_source(bit, events, start_code) for bit in range(5, -1, -1))
    template = (Path(__file__).resolve().parent / "pi_steps.template").read_text()
    return template.replace("@SOURCES@", sources).replace("@STOP@", f"{stop * 1e9:.3f}n")


def read_waves(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < 100:
        raise MeasureError(f"{path} does not hold the five waveforms of the bench")
    return tuple(table[:, column] for column in range(6))


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def output_phases(time, reference, output):
    """Phase of each rising output crossing after the last rising reference crossing, unwrapped."""
    ref = crossings(time, reference, 0.0, 1)
    out = crossings(time, output, 0.0, 1)
    if len(ref) < 4 or len(out) < 4:
        raise MeasureError("the bench clock or the interpolator output does not toggle")
    index = np.searchsorted(ref, out) - 1
    keep = index >= 0
    out, index = out[keep], index[keep]
    phase = np.unwrap((out - ref[index]) / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD
    return out, phase


def step_errors(out, phase, events):
    """Worst excursion of each measured step outside the segment from no move to its ideal move, in codes."""
    worst = []
    for number, (start, _, direction) in enumerate(events):
        if direction is None:
            continue
        end = events[number + 1][0] if number + 1 < len(events) else out[-1] + 1e-12
        before = phase[(out > start - SETTLED) & (out <= start)]
        inside = phase[(out > start) & (out <= end)]
        after = phase[(out > end - SETTLED) & (out <= end)]
        if len(before) < 2 or len(inside) < 4 or len(after) < 2:
            raise MeasureError(f"the step at {start * 1e9:.3f} ns has too few output edges")
        ideal = direction * CODE
        moves = inside - before.mean()
        low, high = min(0.0, ideal), max(0.0, ideal)
        outside = np.maximum(low - moves, moves - high).clip(min=0.0)
        settled = abs(after.mean() - before.mean() - ideal)
        worst.append(max(outside.max(), settled) / CODE)
    if not worst:
        raise MeasureError("the schedule holds no measured step")
    return worst


def droop_pct(time, current, start):
    """Worst fall of the probe tail's current, averaged over one bench clock period, below its level before start."""
    grid = np.arange(time[0], time[-1], PERIOD / 40)
    level = np.interp(grid, time, current)
    width = 40
    smooth = np.convolve(level, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(smooth)]
    quiet = smooth[(centre > start - 2 * REGISTER) & (centre < start)]
    if len(quiet) < 10 or quiet.mean() <= 0:
        raise MeasureError("the probe tail carries no current before the first step")
    reference = quiet.mean()
    return float((reference - smooth[centre >= start].min()) / reference * 100)


def divider_slips(time, reference, divided, out, phase, events):
    """Events across which the divider's rising edges move by about half its period against the output's phase."""
    div = crossings(time, divided, 0.0, 1)
    ref = crossings(time, reference, 0.0, 1)
    if len(div) < 4:
        raise MeasureError("the divider output does not toggle")
    slips = 0
    for number, (start, _, _) in enumerate(events):
        end = events[number + 1][0] if number + 1 < len(events) else time[-1]
        positions = []
        for low, high in ((start - SETTLED, start), (end - SETTLED, end)):
            edges = div[(div > low) & (div <= high)]
            settled = phase[(out > low) & (out <= high)]
            if len(edges) == 0 or len(settled) == 0:
                raise MeasureError(f"no divider edge is settled around {start * 1e9:.3f} ns")
            offsets = wrap(edges - ref[0] - settled.mean(), 2 * PERIOD)
            if np.ptp(offsets) > PERIOD / 2:
                slips += 1
            positions.append(offsets.mean())
        if abs(wrap(positions[1] - positions[0], 2 * PERIOD)) > PERIOD / 2:
            slips += 1
    return slips


def measure(path):
    time, reference, output, divided, probe, _ = read_waves(path)
    events = schedule()
    out, phase = output_phases(time, reference, output)
    errors = step_errors(out, phase, events)
    return {
        "droop_pct": droop_pct(time, probe, events[0][0]),
        "step_error_codes": max(errors),
        "divider_slips": divider_slips(time, reference, divided, out, phase, events),
        "steps_measured": len(errors),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["deck", "measure"])
    arguments = parser.parse_args()
    if arguments.action == "deck":
        DECK.write_text(deck())
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder / WAVES)
    except MeasureError as error:
        print(f"pi_steps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
