from pathlib import Path

import numpy as np

from model import measure, netlist, simulation
from model.measure import MeasureError
from model.pi_map import CELLS, selects

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 2 * simulation.UI
NOMINAL = simulation.UI / 2
# one code a quadrant, clear of the quadrant boundaries, where the idle side settles slowly
CODES = [4, 20, 36, 52]
FIRST_HOLD = 2.4e-9
HOLD = 1.6e-9
READ = 2
SELECT_EDGE = 30e-12
SELECT_RESISTANCE = 1e3
TOLERANCE = 0.5e-12
MAX_STEP = 2.5e-12
OUTPUTS = ("outip", "outin", "outqp", "outqn", "outcp", "outcn")
SAVED = ["outip", "outin", "outqp", "outqn"]
TRACK_DROP = 1.0
PAIRS = [("outip", "outin"), ("outqp", "outqn"), ("outcp", "outcn")]
PINS = [f"s{index}" for index in range(CELLS)] + ["si", "sq"]
CLOCK_INPUTS = ("ip", "in", "qp", "qn")
ANALOG = ("pi_core", "pi_follower")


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


def lane_load(lane_text, pi_text, sampler_text, div2_text, ports=("outip", "outin"), names=("outp", "outn")):
    """Clock pairs and dividers on one i interpolator output pair in the lane, as (kind, positive, negative) per load."""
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
    missing = [port for port in ports if port not in pi_ports]
    if missing:
        raise MeasureError(f"the interpolator has no port {', '.join(missing)}")
    positive, negative = (cores[0][pi_ports.index(port)] for port in ports)

    loads = []
    for instance, nodes, master in library["lane"]["instances"]:
        if master == "pi" or not {positive, negative} & set(nodes):
            continue
        if master not in ("sampler", "div2"):
            raise MeasureError(f"{instance} is a {master} on the interpolator output, which the deck does not model")
        wired = dict(zip(library[master]["ports"], nodes))
        if {wired["ckp"], wired["ckn"]} != {positive, negative}:
            raise MeasureError(f"{instance} takes the interpolator output on pins other than its clock")
        flip = wired["ckp"] == negative
        if master == "sampler":
            # the master latch takes the clock inverted, the slave straight
            loads += [("pair", not flip), ("pair", flip)]
        else:
            loads.append(("div2", flip))
    straight, crossed = names
    return [(kind, crossed if flip else straight, straight if flip else crossed) for kind, flip in loads]


def load_lines(loads):
    lines = []
    for index, (kind, positive, negative) in enumerate(loads):
        tag = f"l{index}"
        if kind == "div2":
            lines.append(f"x{tag} {positive} {negative} {tag}ip {tag}in {tag}qp {tag}qn vbn_ck vcc 0 div2")
            continue

        # collectors at the track and hold emitters' level
        lines += simulation.clock_pair(tag, positive, negative, "vbn_dig", "1f")
    return lines


def schedule(codes):
    windows, start = [], 0.0
    for index in range(len(codes)):
        end = start + (FIRST_HOLD if index == 0 else HOLD)
        windows.append((start, end))
        start = end
    return windows


def select_levels(code):
    cells, invert_i, invert_q = selects(code)
    return dict(zip(PINS, [*cells, invert_i, invert_q]))


def select_sources(windows, codes=None):
    # every select moves only where the code changes it, with a cmos edge into the cell's own gates
    codes = list(range(len(windows)) if codes is None else codes)
    starts = [start for start, _ in windows]
    levels = [select_levels(code) for code in codes]
    lines = []
    for pin in PINS:
        changes = [(start, row[pin]) for start, row in zip(starts, levels)]
        lines += simulation.logic_source(pin, changes, SELECT_EDGE, SELECT_RESISTANCE)
    return lines


def core_lines(pi_text):
    """The interpolator's cores and followers as the pi subcircuit wires them, with its selects left to sources."""
    library = netlist.subcircuits(pi_text)
    if "pi" not in library:
        raise MeasureError("the subcircuit pi is missing")
    settings, inside = {}, False
    for line in netlist.logical_lines(pi_text):
        words = line.split()
        inside = (words[1] == "pi") if words[0] == ".subckt" else inside and words[0] != ".ends"
        if inside and words[0].startswith("x"):
            settings[words[0]] = [word for word in words[1:] if "=" in word]
    ports = library["pi"]["ports"]
    names = {port: port for port in (*CLOCK_INPUTS, *OUTPUTS, "vcc", "vdd")} | {"vbn": "vbn_ck", "gnd": "0"}
    missing = [port for port in names if port not in ports]
    if missing:
        raise MeasureError(f"the interpolator has no port {', '.join(missing)}")
    # the second core takes a bias block of its own, since with one for both cores and the samplers the
    # operating point failed at slow; the copies are equal, so the spacing is not moved
    lines, cores = [], 0
    for instance, nodes, master in library["pi"]["instances"]:
        if master not in ANALOG:
            continue
        wired = dict(names)
        if master == "pi_core":
            cores += 1
            if cores > 1:
                wired["vbn"] = f"vbn_ck_{instance}"
                lines += [f"xbias_{instance} iref_{instance} vbn_fe_{instance} vbn_ck_{instance} vbn_dig_{instance} "
                          f"vbp_{instance} vbp_thr_{instance} vref_{instance} vcc vdd 0 bias",
                          f"iref_src_{instance} vcc iref_{instance} 100u",
                          f"rref_{instance} iref_{instance} 0 20k",
                          f"cref_{instance} iref_{instance} 0 1p"]
        lines.append(" ".join([instance, *(wired.get(node, node) for node in nodes), master, *settings[instance]]))
    if cores != 2:
        raise MeasureError("the interpolator does not hold two cores")
    selected = {node for line in lines if line.split()[-1] == "pi_core" for node in line.split()[1:-1]}
    if not set(PINS) <= selected:
        raise MeasureError("the cores do not take every select")
    return lines


def harness(vcc, windows, codes, cores, loads):
    """Bias, quadrature clocks at L0, select sources and clock loads round the given interpolator lines."""
    levels = (vcc - 0.3, vcc)
    return [
        *simulation.CORE,
        *clock("cki", "ip", "in", simulation.UI, levels),
        *clock("ckq", "qp", "qn", simulation.UI + NOMINAL, levels),
        *select_sources(windows, codes),
        *cores,
        f"vtrack track 0 {vcc - TRACK_DROP:.4f}",
        *load_lines(loads),
    ]


def build_deck(env, cores, loads, codes=CODES, temp=None):
    windows = schedule(codes)
    stop = windows[-1][1]
    body = harness(float(env["SIGNOFF_VCC"]), windows, codes, cores, loads)
    saved = " ".join(f"v({node})" for node in SAVED)
    body.append(f".save {saved}")
    control = [f"tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}", f"write @name@.raw {saved}"]
    includes = [ROOT / "cells" / "div2.spice"]
    # the cores' operating point needs a shunt on every node to converge, as in the model's block set
    text = simulation.deck(env, "data to edge clock spacing through the interpolator", body, control, temp,
                           includes=includes, options="method=gear reltol=2e-3 rshunt=1e10")
    return text, windows


def spacings(time, data, edge, windows):
    """Delay from each data clock crossing to the edge clock's nearest like crossing, by code and direction."""
    if time[-1] < windows[-1][1] - PERIOD / 2:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the last code's hold ends")
    directions = {name: (measure.crossings(time, data, 0.0, direction), measure.crossings(time, edge, 0.0, direction))
                  for direction, name in ((+1, "rising"), (-1, "falling"))}
    table = []
    for index, (start, end) in enumerate(windows):
        row = {}
        for name, (given, found) in directions.items():
            given = given[(given > start) & (given <= end - PERIOD / 2)][-READ:]
            if len(given) != READ or given[-1] <= end - 1.5 * PERIOD or len(found) == 0:
                raise MeasureError(f"window {index} gives {len(given)} {name} data clock crossings and "
                                   f"{len(found)} edge clock crossings")
            nearest = found[np.argmin(np.abs(found[None, :] - given[:, None]), axis=1)]
            delay = nearest - given
            if np.any(np.abs(delay) > PERIOD / 4 + NOMINAL):
                raise MeasureError(f"window {index} has no {name} edge clock crossing near the data clock's")
            if np.ptp(delay) > TOLERANCE:
                raise MeasureError(f"window {index} moves {np.ptp(delay) * 1e12:.2f} ps over its read periods")
            row[name] = float(np.mean(delay))
        table.append(row)
    return table


def summary(table):
    """Mean spacing, and the deviation from the nominal half UI of largest magnitude, with its sign."""
    values = np.array([row[name] for row in table for name in ("rising", "falling")], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the spacing needs finite values")
    errors = values - NOMINAL
    return float(np.mean(values)), float(errors[np.argmax(np.abs(errors))])


def lane_deck(env, codes=CODES, temp=None):
    """The deck with the lane's loads, its read windows, and the loads on each output pair."""
    texts = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("lane", "pi", "sampler", "div2")]
    loads = {pair: lane_load(*texts, ports=pair, names=pair) for pair in PAIRS}
    text, windows = build_deck(env, core_lines(texts[1]), [load for group in loads.values() for load in group], codes, temp)
    return text, windows, loads


def read_spacing(path, windows):
    time, waves = measure.read_transient(path)
    data = measure.signal(waves, "outip") - measure.signal(waves, "outin")
    edge = measure.signal(waves, "outqp") - measure.signal(waves, "outqn")
    return spacings(time, data, edge, windows)
