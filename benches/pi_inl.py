import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import clock_spacing, measure, netlist, simulation  # noqa: E402
from model.clock_spacing import PINS, lane_load  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.pi_map import CELLS, CODES  # noqa: E402

PERIOD = 2 * simulation.UI
STEP_DEG = 360.0 / CODES
# the output answers a select edge one to two periods late, so a hold reads its last two periods from the
# fourth on; where a side of the core goes idle, at each quadrant's first code, it settles more slowly
HOLD = 5 * PERIOD
QUADRANT_HOLD = 10 * PERIOD
READ = 2
TOLERANCE_DEG = 0.5
# 5 ps moved every phase by the same 0.25 degrees against a 2 ps run, within 0.03 degrees, for two thirds of the CPU;
# at 10 ps the step control failed
MAX_STEP = 5e-12
SAVED = ["ip", "in", "outp", "outn"]
INL_CORNERS = ("slow",)


def schedule(count=CODES):
    """Hold of each code from its select edge to the next one; code 0 holds from the operating point."""
    windows, start = [], 0.0
    for code in range(count):
        end = start + (QUADRANT_HOLD if code % CELLS == 0 else HOLD)
        windows.append((start, end))
        start = end
    return windows


def build_deck(env, loads, count=CODES):
    windows = schedule(count)
    stop = windows[-1][1]
    core = [f"xdut ip in qp qn {' '.join(PINS)} outp outn lop lon vbn_ck vcc vdd 0 pi_core",
            "xfollowc lop lon outcp outcn vbn_ck vcc 0 pi_follower"]
    body = clock_spacing.harness(float(env["SIGNOFF_VCC"]), windows, None, core, loads)
    saved = " ".join(f"v({node})" for node in SAVED)
    body.append(f".save {saved}")
    control = [f"tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}", f"write @name@.raw {saved}"]
    # the core's operating point needs a shunt on every node to converge, as in the model's block set
    text = simulation.deck(env, "interpolator core phase at every code", body, control,
                           includes=[ROOT / "cells" / "div2.spice"], options="method=gear reltol=2e-3 rshunt=1e10")
    return text, windows


def wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def code_phases(time, given, output, windows):
    """Settled phase of each code in degrees, and the longest settling after a select edge in seconds."""
    if time[-1] < windows[-1][1] - PERIOD / 2:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the last code's hold ends")
    ins = measure.crossings(time, given, 0.0, +1)
    outs = measure.crossings(time, output, 0.0, +1)
    if len(ins) < 2:
        raise MeasureError("the input clock does not run")
    phases, settle = [], 0.0
    for code, (start, end) in enumerate(windows):
        held = outs[(outs > max(start, ins[0])) & (outs <= end)]
        read = held > end - READ * PERIOD
        if np.count_nonzero(read) != READ:
            raise MeasureError(f"code {code} gives {np.count_nonzero(read)} output edges in its last {READ} periods")
        before = ins[np.searchsorted(ins, held) - 1]
        degrees = 360.0 * ((held - before) % PERIOD) / PERIOD

        # settled value: the circular mean over the read window; settling: the last edge outside the tolerance
        settled = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees[read]))))) % 360.0
        error = np.abs(wrap(degrees - settled))
        if np.any(error[read] > TOLERANCE_DEG):
            raise MeasureError(f"code {code} moves {np.ptp(degrees[read]):.2f} degrees over the read window")
        outside = np.nonzero(error > TOLERANCE_DEG)[0]
        if code > 0 and len(outside):
            settle = max(settle, held[outside[-1] + 1] - start)
        phases.append(float(settled))
    return phases, settle


def linearity(phases):
    """INL against the line of one code step a code through the mean error, and DNL over every step round the circle."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise MeasureError(f"linearity needs {CODES} finite phases")
    error = wrap(phases - phases[0] - STEP_DEG * np.arange(CODES))
    centred = error - error.mean()
    steps = wrap(np.roll(phases, -1) - phases)
    return float(np.max(np.abs(centred))), float(np.max(np.abs(steps - STEP_DEG)))


def main():
    env = simulation.environment()
    folder = Path(env["SIGNOFF_DIR"])
    texts = [(ROOT / "cells" / f"{name}.spice").read_text() for name in ("lane", "pi", "sampler", "div2")]
    loads = lane_load(*texts)
    divider_loads = lane_load(*texts, ports=("outcp", "outcn"), names=("outcp", "outcn"))
    spacing_text, spacing_windows, spacing_loads = clock_spacing.lane_deck(env)
    jobs = [("clock_spacing", spacing_text)]

    # the 64-code linearity run costs about 200 CPU s, and only the slow corner judges it
    linearity_run = env["SIGNOFF_CORNER"] in INL_CORNERS
    if linearity_run:
        text, windows = build_deck(env, loads + divider_loads)
        jobs.append(("pi_inl", text))

    start = simulation.children_cpu()
    simulation.run_all(folder, jobs)
    cpu = simulation.children_cpu() - start

    spacing_table = clock_spacing.read_spacing(folder / "clock_spacing.raw", spacing_windows)
    spacing, spacing_error = clock_spacing.summary(spacing_table)
    with open(folder / "clock_spacing.csv", "w") as listing:
        listing.write("code,rising_ps,falling_ps\n")
        listing.writelines(f"{code},{row['rising'] * 1e12:.3f},{row['falling'] * 1e12:.3f}\n"
                           for code, row in zip(clock_spacing.CODES, spacing_table))
    for (positive, _), group in spacing_loads.items():
        print(f"spacing_load_pairs_{positive} = {sum(kind == 'pair' for kind, _, _ in group)}")
        print(f"spacing_load_dividers_{positive} = {sum(kind == 'div2' for kind, _, _ in group)}")
    print(f"spacing_ps = {spacing * 1e12:.3f}")
    print(f"spacing_error_ps = {spacing_error * 1e12:.3f}")

    if linearity_run:
        time, waves = measure.read_transient(folder / "pi_inl.raw")
        given = measure.signal(waves, "ip") - measure.signal(waves, "in")
        output = measure.signal(waves, "outp") - measure.signal(waves, "outn")
        phases, settle = code_phases(time, given, output, windows)
        inl, dnl = linearity(phases)
        with open(folder / "pi_inl_phases.csv", "w") as table:
            table.write("code,phase_deg\n")
            table.writelines(f"{code},{phase:.4f}\n" for code, phase in enumerate(phases))
        print(f"load_pairs = {sum(kind == 'pair' for kind, _, _ in loads)}")
        print(f"load_dividers = {sum(kind == 'div2' for kind, _, _ in loads)}")
        print(f"divider_load_pairs = {sum(kind == 'pair' for kind, _, _ in divider_loads)}")
        print(f"divider_load_dividers = {sum(kind == 'div2' for kind, _, _ in divider_loads)}")
        print(f"inl_deg = {inl:.3f}")
        print(f"dnl_deg = {dnl:.3f}")
        print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pi_inl: {error}")
