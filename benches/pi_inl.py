import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, netlist, simulation  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.pi_map import CELLS, CODES, selects  # noqa: E402
from model.simulation import clock_pair  # noqa: E402

PERIOD = 2 * simulation.UI
STEP_DEG = 360.0 / CODES
# the output answers a select edge one to two periods late, so a hold reads its last two periods from the
# fourth on; where a side of the core goes idle, at each quadrant's first code, it settles more slowly
HOLD = 5 * PERIOD
QUADRANT_HOLD = 10 * PERIOD
READ = 2
SELECT_EDGE = 30e-12
SELECT_RESISTANCE = 1e3
TOLERANCE_DEG = 0.5
# 5 ps moved every phase by the same 0.25 degrees against a 2 ps run, within 0.03 degrees, for two thirds of the CPU;
# at 10 ps the step control failed
MAX_STEP = 5e-12
TRACK_DROP = 1.0
SAVED = ["ip", "in", "outp", "outn"]
PINS = [f"s{index}" for index in range(CELLS)] + ["si", "sq"]


def schedule(count=CODES):
    """Hold of each code from its select edge to the next one; code 0 holds from the operating point."""
    windows, start = [], 0.0
    for code in range(count):
        end = start + (QUADRANT_HOLD if code % CELLS == 0 else HOLD)
        windows.append((start, end))
        start = end
    return windows


def clock(name, positive, negative, crossing, levels):
    # each side starts at the middle level and leaves it at the first rising crossing, so that the operating
    # point splits every pair's current as the running clock does on average; a clock held at one side left
    # the two devices of a pair 12 K apart in self-heating, and the phase then drifted 7 degrees with a 7 ns
    # time constant
    low, high = levels
    middle = (low + high) / 2
    edge = simulation.CLOCK_EDGE
    times = [0.0, crossing, crossing + edge / 2, crossing + PERIOD / 2 - edge / 2, crossing + PERIOD / 2 + edge / 2,
             crossing + PERIOD - edge / 2, crossing + PERIOD + edge / 2]
    lines = []
    for side, node, values in (("p", positive, [middle, middle, high, high, low, low, high]),
                               ("n", negative, [middle, middle, low, low, high, high, low])):
        points = " ".join(f"{time:.5e} {value:.4f}" for time, value in zip(times, values))
        lines += [f"v{name}{side} {name}{side}_src 0 pwl({points}) r={times[2]:.5e}",
                  f"r{name}{side} {name}{side}_src {node} 50"]
    return lines


def select_levels(code):
    cells, invert_i, invert_q = selects(code)
    return dict(zip(PINS, [*cells, invert_i, invert_q]))


def select_sources(windows):
    # every select moves only where the code changes it, with a cmos edge into the cell's own gates
    lines = []
    starts = [start for start, _ in windows]
    codes = range(len(starts))
    levels = [select_levels(code) for code in codes]
    for pin in PINS:
        level = levels[0][pin]
        points = [(0.0, level)]
        for code in codes[1:]:
            new = levels[code][pin]
            if new != level:
                points += [(starts[code], level), (starts[code] + SELECT_EDGE, new)]
                level = new
        text = " ".join(f"{time:.5e} {{{value}*vdd}}" for time, value in points)
        lines += [f"v{pin} {pin}_src 0 pwl({text})", f"r{pin} {pin}_src {pin} {SELECT_RESISTANCE:g}"]
    return lines


def lane_load(lane_text, pi_text, sampler_text, div2_text):
    """Clock pairs and dividers on the i interpolator's output in the lane, as (kind, positive, negative) per load."""
    library = {}
    for text in (lane_text, pi_text, sampler_text, div2_text):
        library |= netlist.subcircuits(text)
    for name in ("lane", "pi", "sampler", "div2"):
        if name not in library:
            raise MeasureError(f"the subcircuit {name} is missing")
    pi_ports = library["pi"]["ports"]
    cores = [nodes for _, nodes, master in library["lane"]["instances"]
             if master == "pi" and nodes[pi_ports.index("ip")] == "ckip"]
    if len(cores) != 1:
        raise MeasureError(f"the lane has {len(cores)} interpolators on ckip, not one")
    positive, negative = cores[0][pi_ports.index("outip")], cores[0][pi_ports.index("outin")]

    loads = []
    for instance, nodes, master in library["lane"]["instances"]:
        if master == "pi" or not {positive, negative} & set(nodes):
            continue
        if master not in ("sampler", "div2"):
            raise MeasureError(f"{instance} is a {master} on the interpolator output, which the bench does not model")
        wired = dict(zip(library[master]["ports"], nodes))
        if {wired["ckp"], wired["ckn"]} != {positive, negative}:
            raise MeasureError(f"{instance} takes the interpolator output on pins other than its clock")
        flip = wired["ckp"] == negative
        if master == "sampler":
            # the master latch takes the clock inverted, the slave straight
            loads += [("pair", not flip), ("pair", flip)]
        else:
            loads.append(("div2", flip))
    return [(kind, "outn" if flip else "outp", "outp" if flip else "outn") for kind, flip in loads]


def load_lines(loads):
    lines = []
    for index, (kind, positive, negative) in enumerate(loads):
        tag = f"l{index}"
        if kind == "div2":
            lines.append(f"x{tag} {positive} {negative} {tag}ip {tag}in {tag}qp {tag}qn vbn_ck vcc 0 div2")
            continue

        # collectors at the track and hold emitters' level
        lines += clock_pair(tag, positive, negative, "vbn_dig", "1f")
    return lines


def build_deck(env, loads, count=CODES):
    vcc = float(env["SIGNOFF_VCC"])
    levels = (vcc - 0.3, vcc)
    windows = schedule(count)
    stop = windows[-1][1]
    body = [
        *simulation.CORE,
        *clock("cki", "ip", "in", simulation.UI, levels),
        *clock("ckq", "qp", "qn", simulation.UI + simulation.UI / 2, levels),
        *select_sources(windows),
        f"xdut ip in qp qn {' '.join(PINS)} outp outn vbn_ck vcc vdd 0 pi_core",
        f"vtrack track 0 {vcc - TRACK_DROP:.4f}",
        *load_lines(loads),
    ]
    saved = " ".join(f"v({node})" for node in SAVED)
    body.append(f".save {saved}")
    control = [f"tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}", f"write @name@.raw {saved}"]
    # the core's operating point needs a shunt on every node to converge, as in the model's block set
    text = simulation.deck(env, "interpolator core phase at every code", body, control,
                           includes=[ROOT / "cells" / "div2.spice"], options="method=gear reltol=2e-3 rshunt=1e10")
    return text, windows


def read_waves(path):
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing")
    waves = measure.read_raw(path)
    time = waves["time"]
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} holds no transient")
    return time, waves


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
    text, windows = build_deck(env, loads)

    start = simulation.children_cpu()
    simulation.run_all(folder, [("pi_inl", text)])
    cpu = simulation.children_cpu() - start

    time, waves = read_waves(folder / "pi_inl.raw")
    given = measure.signal(waves, "ip") - measure.signal(waves, "in")
    output = measure.signal(waves, "outp") - measure.signal(waves, "outn")
    phases, settle = code_phases(time, given, output, windows)
    inl, dnl = linearity(phases)
    with open(folder / "pi_inl_phases.csv", "w") as table:
        table.write("code,phase_deg\n")
        table.writelines(f"{code},{phase:.4f}\n" for code, phase in enumerate(phases))

    print(f"load_pairs = {sum(kind == 'pair' for kind, _, _ in loads)}")
    print(f"load_dividers = {sum(kind == 'div2' for kind, _, _ in loads)}")
    print(f"inl_deg = {inl:.3f}")
    print(f"dnl_deg = {dnl:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pi_inl: {error}")
