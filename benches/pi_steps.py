import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import clock_spacing, measure, netlist, simulation  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.pi_map import CELLS, gray, selects  # noqa: E402

PERIOD = 2 * simulation.UI
CODE = PERIOD / 64
REGISTER = 800e-12
BOUNDARIES = [(15, 16), (31, 32), (47, 48), (63, 0)]
STEPS = [step for low, high in BOUNDARIES for step in ((low, high), (high, low))]

# bit k of the word moves k * SPREAD after bit 0, or (5 - k) * SPREAD, so the word is 100 ps wide either way
SPREAD = 20e-12
ORDERS = ("low_first", "high_first")
# register edge after the first bit of the word moves, through the whole word and past it both ways
PHASES = [0.0, 60e-12, 120e-12]
BIT_EDGE = 30e-12
CLOCK_EDGE = 30e-12
FIRST_EDGE = 415e-12
# a bit that misses an edge waits a register period, and the decode then settles up to 1.4 ns after the edge at slow
SLOT = 3 * REGISTER
SETTLED = 0.1

# the cores answer a select edge one to two periods late; the step is read from three periods after that
RESPONSE = 2 * PERIOD
READ = 3 * PERIOD
CAPTURE = 1.2e-9
MAX_STEP = 5e-12
DECODE_STEP = 20e-12
SLIP_LOW, SLIP_HIGH = PERIOD / 2, 3 * PERIOD / 2

DIVIDER_CLOCK = ("outcp", "outcn")
CORE_OUTPUTS = {"i": ("outip", "outin"), "q": ("outqp", "outqn")}
CORE_LOADS = [("pair", "outin", "outip"), ("pair", "outip", "outin"),
              ("pair", "outin", "outip"), ("pair", "outip", "outin"),
              ("pair", "outqn", "outqp"), ("pair", "outqp", "outqn"),
              ("pair", "outqp", "outqn"), ("pair", "outqn", "outqp"),
              ("pair", "outcn", "outcp"), ("pair", "outcp", "outcn"),
              ("pair", "outcp", "outcn"), ("pair", "outcn", "outcp")]
PORT_NODES = {"gnd": "0", "vbn": "vbn_ck"}
DECODE_PINS = [f"s{index}" for index in range(CELLS)] + ["si", "sq"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIRES = ("cparasitic",)
LOADS = ("pi_core",)
# the register flop stores the inverted bit on its master node and the bit on its slave node
STORAGE = {"m": 1, "s": 0}


def word(code):
    return gray(code)


def decode_levels(code):
    cells, invert_i, invert_q = selects(code)
    return dict(zip(DECODE_PINS, [*cells, invert_i, invert_q]))


def changed_pins(old, new):
    before, after = decode_levels(old), decode_levels(new)
    moved = [pin for pin in DECODE_PINS if before[pin] != after[pin]]
    signs = [pin for pin in moved if pin in ("si", "sq")]
    cells = [pin for pin in moved if pin not in ("si", "sq")]
    if len(signs) != 1 or len(cells) != 1:
        raise MeasureError(f"the step {old} to {new} moves {moved}, not one sign and one cell")
    return signs[0], cells[0]


def is_down(old, new):
    return new == (old - 1) % 64


def bit_delay(order, bit):
    if order not in ORDERS:
        raise MeasureError(f"unknown bit order {order!r}")
    return bit * SPREAD if order == "low_first" else (5 - bit) * SPREAD


# decode deck: every step at every order and register phase, one after another

def schedule():
    """Slots as (bit time, register edge, old code, new code, order, phase, measured)."""
    slots, code, index = [], BOUNDARIES[0][0], 1
    for low, high in BOUNDARIES:
        for order in ORDERS:
            for phase in PHASES:
                for old, new in ((low, high), (high, low)):
                    measured = True
                    if code != old:
                        edge = FIRST_EDGE + index * SLOT
                        slots.append((edge - PHASES[-1], edge, code, old, ORDERS[0], PHASES[-1], False))
                        index += 1
                    edge = FIRST_EDGE + index * SLOT
                    slots.append((edge - phase, edge, old, new, order, phase, measured))
                    index += 1
                    code = new
    return slots


def bit_sources(slots, start_code, edge=BIT_EDGE):
    lines = []
    for bit in range(6):
        changes = [(0.0, word(start_code) >> bit & 1)]
        changes += [(start + bit_delay(order, bit), word(new) >> bit & 1) for start, _, _, new, order, _, _ in slots]
        lines += simulation.logic_source(f"g{bit}", changes, edge, 100)
    return lines


def register_clock(first_edge):
    delay = first_edge % REGISTER - CLOCK_EDGE / 2
    width = REGISTER / 2 - CLOCK_EDGE
    return [f"vck ck_src 0 pulse(0 {{vdd}} {delay:.5e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.5e} {REGISTER:.5e})",
            "rck ck_src ck 100"]


def bodies(text):
    found, current = {}, None
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = [line]
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("an .ends closes no subcircuit")
            found[current].append(line)
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def cmos_copy(text, top="pi", suffix="_cmos"):
    """The subcircuit top and those under it with every device but the MOS and wire capacitors taken out."""
    library = bodies(text)
    if top not in library:
        raise MeasureError(f"the subcircuit {top} is missing")

    kept = {}

    def strip(name, load=False):
        # below the cores only the devices on a port's gate are kept, as the load that the decode drives
        load = load or name in LOADS
        if name in kept:
            return bool(kept[name])
        ports = set(library[name][0].split()[2:])
        lines = []
        for line in library[name][1:-1]:
            words = line.split()
            positional = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
            master = positional[-1] if positional else ""
            if master in MOS and (not load or positional[1] in ports):
                lines.append(line)
            elif master in WIRES and not load:
                lines.append(line)
            elif master in library and strip(master, load):
                lines.append(" ".join(word + suffix if word == master else word for word in words))
        kept[name] = lines
        return bool(lines)

    if not strip(top):
        raise MeasureError(f"{top} holds no MOS device")
    copy = []
    for name, lines in kept.items():
        if lines:
            header = library[name][0].split()
            header[1] += suffix
            copy += [" ".join(header), *lines, f".ends {name}{suffix}"]
    return copy


def pi_ports(text):
    library = netlist.subcircuits(text)
    if "pi" not in library:
        raise MeasureError("the subcircuit pi is missing")
    return library["pi"]["ports"]


def instance(ports, master):
    return f"xdut {' '.join(PORT_NODES.get(port, port) for port in ports)} {master}"


def register(text):
    """The register's flops as (instance, code bit, output node), bit 5 first."""
    library = netlist.subcircuits(text)
    for name in ("pi", "cmos_dff"):
        if name not in library:
            raise MeasureError(f"the subcircuit {name} is missing")
    ports = library["cmos_dff"]["ports"]
    flops = []
    for name, nodes, master in library["pi"]["instances"]:
        if master != "cmos_dff":
            continue
        wired = dict(zip(ports, nodes))
        if not (wired["d"].startswith("g") and wired["d"][1:].isdigit()):
            raise MeasureError(f"the register flop {name} takes {wired['d']}, not a code bit")
        flops.append((name, int(wired["d"][1:]), wired["q"]))
    if sorted(bit for _, bit, _ in flops) != list(range(6)):
        raise MeasureError(f"the register holds bits {sorted(bit for _, bit, _ in flops)}, not 0 to 5")
    return sorted(flops, key=lambda flop: -flop[1])


def preload(text, code):
    """Initial conditions that hold the register and the decode at code from the operating point on."""
    inside = " ".join(bodies(text).get("cmos_dff", []))
    for node in STORAGE:
        if f" {node} " not in f" {inside} ":
            raise MeasureError(f"cmos_dff has no storage node {node}")
    # the decode's outputs are held too, since the operating point of the cores behind a free decode failed
    levels = " ".join(f"v(xdut.{pin})={{{level}*vdd}}" for pin, level in decode_levels(code).items())
    lines = [f".ic {levels}"]
    for name, bit, _ in register(text):
        level = word(code) >> bit & 1
        values = " ".join(f"v(xdut.{name}.{node})={{{level ^ invert}*vdd}}" for node, invert in STORAGE.items())
        lines.append(f".ic {values}")
    return lines


def decode_deck(env, text, slots):
    stop = slots[-1][1] + SLOT
    body = [*cmos_copy(text), *register_clock(FIRST_EDGE), *bit_sources(slots, slots[0][2]),
            *preload(text, slots[0][2]), instance(pi_ports(text), "pi_cmos")]
    outputs = [f"v(xdut.{node})" for _, _, node in register(text)]
    saved = " ".join(["v(ck)", *outputs] + [f"v(xdut.{pin})" for pin in DECODE_PINS])
    body.append(f".save {saved}")
    control = [f"tran 2p {stop:.5e} 0 {DECODE_STEP:.0e}", f"write @name@.raw {saved}"]
    # the cores' analog devices are left out, so their nodes float; the shunt gives them a dc path
    return simulation.deck(env, "interpolator register and decode alone, quadrant steps at every bit order and "
                       "register phase", body, control, options="method=gear reltol=2e-3 rshunt=1e10")


# decode measurements

def last_settled(time, value, final, band):
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    return time[min(index + 1, len(time) - 1)]


def decode_case(time, nodes, outputs, clock_edges, window, old, new, vdd):
    """Sign and cell times, sign lag, settling after the register edge that took the step, and glitches."""
    start, end = window
    keep = (time >= start) & (time < end)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"the step {old} to {new} at {start * 1e9:.3f} ns has no samples")
    t = time[keep]
    sign, cell = changed_pins(old, new)
    before, after = decode_levels(old), decode_levels(new)
    moments, glitches, settle = {}, 0, []
    for pin in DECODE_PINS:
        value = nodes[pin][keep]
        edges = measure.crossings(t, value, vdd / 2)
        if before[pin] == after[pin]:
            glitches += len(edges)
            continue
        if len(edges) == 0 or (value[-1] > vdd / 2) != bool(after[pin]):
            raise MeasureError(f"{pin} does not make the step {old} to {new} at {start * 1e9:.3f} ns")
        glitches += len(edges) - 1
        moments[pin] = edges[-1]
        settle.append(last_settled(t, value, after[pin] * vdd, SETTLED * vdd))
    # the decode can take longer than a register period, so the edge is found from the register's outputs
    taken = [edges[0] for edges in (measure.crossings(t, value[keep], vdd / 2) for value in outputs) if len(edges)]
    if not taken:
        raise MeasureError(f"the register does not take the step {old} to {new} at {start * 1e9:.3f} ns")
    earlier = clock_edges[clock_edges <= min(taken)]
    if len(earlier) == 0 or earlier[-1] < start - REGISTER:
        raise MeasureError(f"no register edge precedes the step {old} to {new} at {start * 1e9:.3f} ns")
    capture = earlier[-1]
    return {"old": old, "new": new, "lag": moments[sign] - moments[cell], "capture": capture - start,
            "settle": max(settle) - capture, "glitches": glitches}


def decode_cases(time, nodes, outputs, clock, slots, vdd):
    clock_edges = measure.crossings(time, clock, vdd / 2, +1)
    results = []
    for number, (start, _, old, new, order, phase, measured) in enumerate(slots):
        if not measured:
            continue
        end = slots[number + 1][0] if number + 1 < len(slots) else time[-1]
        case = decode_case(time, nodes, outputs, clock_edges, (start, end), old, new, vdd)
        results.append({**case, "order": order, "phase": phase})
    if not results:
        raise MeasureError("the schedule holds no measured step")
    return results


def unfavourable(case):
    """How long the decode holds the wrong order: a late sign on a down step, an early one on an up step."""
    return case["lag"] if is_down(case["old"], case["new"]) else -case["lag"]


def worst_cases(results):
    worst = {}
    for case in results:
        step = (case["old"], case["new"])
        if step not in worst or unfavourable(case) > unfavourable(worst[step]):
            worst[step] = case
    missing = [step for step in STEPS if step not in worst]
    if missing:
        raise MeasureError(f"the decode run holds no case of the steps {missing}")
    return [worst[step] for step in STEPS]


def read_decode(path, flops):
    time, waves = measure.read_transient(path)
    nodes = {pin: measure.signal(waves, f"xdut.{pin}") for pin in DECODE_PINS}
    outputs = [measure.signal(waves, f"xdut.{node}") for _, _, node in flops]
    return time, nodes, outputs, measure.signal(waves, "ck")


# analog deck: the whole interpolator at one step's worst case, started from the old code

def analog_deck(env, text, case):
    vcc = float(env["SIGNOFF_VCC"])
    levels = (vcc - 0.3, vcc)
    old, new = case["old"], case["new"]
    start = CAPTURE - case["capture"]
    stop = CAPTURE + case["settle"] + RESPONSE + READ
    slot = [(start, CAPTURE, old, new, case["order"], case["phase"], True)]
    sign, cell = changed_pins(old, new)
    loads = [("div2", *DIVIDER_CLOCK), *CORE_LOADS]
    body = [
        *simulation.CORE,
        *clock_spacing.clock("cki", "ip", "in", simulation.UI, levels),
        *clock_spacing.clock("ckq", "qp", "qn", simulation.UI + simulation.UI / 2, levels),
        *register_clock(CAPTURE),
        *bit_sources(slot, old),
        *preload(text, old),
        instance(pi_ports(text), "pi"),
        f"vtrack track 0 {vcc - clock_spacing.TRACK_DROP:.4f}",
        *clock_spacing.load_lines(loads),
        "* one unit tail on the clock bias line, its current read across its emitter resistor",
        "xqprobe probe_c vbn_ck probe_e 0 npn13G2 Nx=1",
        "xrprobe probe_e 0 0 rppd w=1u l=2u",
        "xrprobe_load vcc probe_c 0 rppd w=0.5u l=9.4u",
    ]
    nodes = ["ip", "in", *[node for pair in CORE_OUTPUTS.values() for node in pair], "l0ip", "l0in", "probe_e",
             "vbn_ck", f"xdut.{sign}", f"xdut.{cell}"]
    saved = " ".join(f"v({node})" for node in nodes)
    body.append(f".save {saved}")
    control = [f"tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}", f"write @name@.raw {saved}"]
    deck_text = simulation.deck(env, f"interpolator step {old} to {new} from a preloaded register", body, control,
                            includes=[ROOT / "cells" / "div2.spice"], options="method=gear reltol=2e-3 rshunt=1e10")
    return deck_text, stop


# analog measurements

def output_phases(time, reference, output):
    """Delay of every rising output crossing after the last rising reference crossing, unwrapped."""
    ref = measure.crossings(time, reference, 0.0, 1)
    out = measure.crossings(time, output, 0.0, 1)
    if len(ref) < 4 or len(out) < 4:
        raise MeasureError("the input clock or the interpolator output does not toggle")
    index = np.searchsorted(ref, out) - 1
    keep = index >= 0
    out, index = out[keep], index[keep]
    phase = np.unwrap((out - ref[index]) / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD
    return out, phase


def step_error(out, phase, capture, stop, direction):
    """Worst distance, in codes, between the move that the output shows and the ideal one-code move, at every
    edge from the first that has moved half a code on, and at the settled phase."""
    before = phase[(out > capture - READ) & (out <= capture)]
    inside = phase[(out > capture) & (out <= stop)]
    after = phase[(out > stop - READ) & (out <= stop)]
    if len(before) < 2 or len(after) < 2 or len(inside) < 4:
        raise MeasureError(f"the step at {capture * 1e9:.3f} ns has too few output edges")
    ideal = direction * CODE
    moves = inside - before.mean()
    # a move the wrong way counts as a step of that size, so a one-code excursion the wrong way reads two codes
    started = np.nonzero(np.abs(moves) > CODE / 2)[0]
    moving = moves[started[0]:] if len(started) else moves[:0]
    worst = np.abs(moving - ideal).max(initial=0.0)
    settled = abs(after.mean() - before.mean() - ideal)
    return float(max(worst, settled) / CODE)


def droop_pct(time, probe, capture, stop):
    """Worst fall of the probe tail's current, averaged over one input period, below its level before the step."""
    grid = np.arange(time[0], time[-1], PERIOD / 40)
    level = np.interp(grid, time, probe)
    width = 40
    smooth = np.convolve(level, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(smooth)]
    quiet = smooth[(centre > capture - READ) & (centre <= capture)]
    if len(quiet) < 10 or quiet.mean() <= 0:
        raise MeasureError("the probe tail carries no current before the step")
    reference = quiet.mean()
    after = smooth[(centre > capture) & (centre <= stop)]
    if len(after) == 0:
        raise MeasureError("the run ends at the step")
    return float(max(0.0, (reference - after.min()) / reference * 100))


def divider_slips(time, divided, start):
    """Runs of divider half periods outside half to one and a half input periods, from start on."""
    edges = measure.crossings(time, divided, 0.0)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise MeasureError("the divider output does not toggle")
    halves = np.diff(edges)
    wrong = (halves < SLIP_LOW) | (halves > SLIP_HIGH)
    return int(np.count_nonzero(wrong[1:] & ~wrong[:-1]) + int(wrong[0]))


def read_analog(path):
    time, waves = measure.read_transient(path)
    reference = measure.signal(waves, "ip") - measure.signal(waves, "in")
    outputs = {core: measure.signal(waves, positive) - measure.signal(waves, negative)
               for core, (positive, negative) in CORE_OUTPUTS.items()}
    divided = measure.signal(waves, "l0ip") - measure.signal(waves, "l0in")
    return time, reference, outputs, divided, measure.signal(waves, "probe_e"), waves


def check_preload(waves, old, vdd):
    for pin, level in decode_levels(old).items():
        key = f"xdut.{pin}"
        if f"v({key})" in waves and (waves[f"v({key})"][0] > vdd / 2) != bool(level):
            raise MeasureError(f"{pin} starts at the wrong level for code {old}: the register was not preloaded")


def analog_figures(path, case, stop, vdd):
    time, reference, outputs, divided, probe, waves = read_analog(path)
    if time[-1] < stop - PERIOD / 2:
        raise MeasureError(f"{Path(path).name} stops at {time[-1]:g} s, before the step is read")
    check_preload(waves, case["old"], vdd)
    direction = -1 if is_down(case["old"], case["new"]) else 1
    errors = {}
    for core, output in outputs.items():
        out, phase = output_phases(time, reference, output)
        errors[core] = step_error(out, phase, CAPTURE, stop, direction)
    return {"error": max(errors.values()), "errors": errors,
            "droop": droop_pct(time, probe, CAPTURE, stop),
            "slips": divider_slips(time, divided, CAPTURE - READ)}


def step_name(old, new):
    return f"{old}_{new}"


def decode_figures(decode):
    figures = {}
    for old, new in STEPS:
        step = [item for item in decode if (item["old"], item["new"]) == (old, new)]
        figures[f"settle_ps_{step_name(old, new)}"] = max(item["settle"] for item in step) * 1e12
        figures[f"sign_lag_ps_{step_name(old, new)}"] = max(item["lag"] for item in step) * 1e12
        figures[f"sign_lead_ps_{step_name(old, new)}"] = -min(item["lag"] for item in step) * 1e12
    figures["decode_settle_ps"] = max(item["settle"] for item in decode) * 1e12
    figures["sign_lag_ps"] = max(item["lag"] for item in decode) * 1e12
    figures["decode_glitches"] = sum(item["glitches"] for item in decode)
    figures["decode_cases"] = len(decode)
    return figures


def step_figures(analog):
    figures = {f"error_codes_{name}": item["error"] for name, item in analog.items()}
    figures["droop_pct"] = max(item["droop"] for item in analog.values())
    figures["step_error_codes"] = max(item["error"] for item in analog.values())
    figures["divider_slips"] = sum(item["slips"] for item in analog.values())
    figures["steps_measured"] = len(analog)
    return figures


def write_table(path, decode):
    with open(path, "w") as table:
        table.write("old,new,order,phase_ps,capture_ps,settle_ps,sign_lag_ps,glitches\n")
        for item in decode:
            table.write(f"{item['old']},{item['new']},{item['order']},{item['phase'] * 1e12:.0f},"
                        f"{item['capture'] * 1e12:.1f},{item['settle'] * 1e12:.1f},{item['lag'] * 1e12:.1f},"
                        f"{item['glitches']}\n")


def main():
    env = simulation.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    start = simulation.children_cpu()

    slots = schedule()
    simulation.run_all(folder, [("pi_steps_decode", decode_deck(env, text, slots))])
    time, nodes, outputs, clock = read_decode(folder / "pi_steps_decode.raw", register(text))
    decode = decode_cases(time, nodes, outputs, clock, slots, vdd)
    write_table(folder / "pi_steps_decode.csv", decode)
    worst = worst_cases(decode)

    figures = decode_figures(decode)

    # PI_STEPS_DECODE_ONLY=1 stops after the decode deck, to check the order at other corners
    if os.environ.get("PI_STEPS_DECODE_ONLY") != "1":
        jobs, stops = [], {}
        for case in worst:
            name = step_name(case["old"], case["new"])
            deck_text, stops[name] = analog_deck(env, text, case)
            jobs.append((f"pi_steps_{name}", deck_text))
        simulation.run_all(folder, jobs)
        analog = {}
        for case in worst:
            name = step_name(case["old"], case["new"])
            analog[name] = analog_figures(folder / f"pi_steps_{name}.raw", case, stops[name], vdd)
        figures |= step_figures(analog)
    figures["cpu_s"] = simulation.children_cpu() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pi_steps: {error}")
