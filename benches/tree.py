import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, netlist, simulation  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.simulation import children_cpu  # noqa: E402

BIT = 800e-12
WORD = 8 * BIT
STATES = 8
TREES = ("a", "b")
# the second stream runs this many bits ahead of the first in the same prbs7, so that two trees out of step
# or swapped disagree with the one alignment
STREAM_SHIFT = (0, 64)
PATTERN = measure.prbs7(127)
WORDS = 2
# bits of each stream sent before t = 0 that the start state is built from
HISTORY = 48
# the ripple from a ck1g25 source edge to a ck156 edge (1.8 ns at slow) with some margin, and the time
# after the last word's edge that the run goes on for
CHAIN_DELAY = 2.2e-9
TAIL = 0.2e-9
# the longest run, from start state 0
STOP = (20 - 0.5) * BIT + CHAIN_DELAY + TAIL
# ck1g25's edges and duty cycle are taken after its first bit
SETTLE = BIT

# the converters' sources as the lane's blocks drive them: a cml_latch's 290 ohm load at 1 mA for the data,
# the cml_buf's 500 ohm load at 0.6 mA for the clock, each with its output wire
DATA_SOURCE = {"resistance": 870, "swing": 0.35, "wire": "15f"}
CLOCK_SOURCE = {"resistance": 500, "swing": 0.30, "wire": "10f"}
EDGE = 30e-12
# besides its two retiming flops and the ten trees, ck1g25 clocks the other eight retiming flops and the
# interpolators' twelve code register flops
OTHER_FLOPS = 20
LOAD_TREES = 8
# the tree's flops as (instance, d, q, clock, edge taken) and its latches as (instance, d, q, clock, level
# open), for the start state
TREE_FLOPS = [("xin", "d", "r", "ck", 0), ("xs1o", "r", "e1", "ck625", 0), ("xs1n", "r", "b1", "ck625", 1),
              ("xs2o0", "b0", "e20", "ck312", 0), ("xs2n0", "b0", "s2", "ck312", 1),
              ("xs2o1", "b1", "e21", "ck312", 0), ("xs2n1", "b1", "s3", "ck312", 1),
              *[(f"xs3o{bit}", f"s{bit}", f"e3{bit}", "ck156", 1) for bit in range(4)],
              *[(f"xs3n{bit}", f"s{bit}", f"q{bit + 4}", "ck156", 0) for bit in range(4)]]
TREE_LATCHES = [("xl1", "e1", "b0", "ck625", 1), ("xl20", "e20", "s0", "ck312", 1), ("xl21", "e21", "s1", "ck312", 1),
                *[(f"xl3{bit}", f"e3{bit}", f"q{bit}", "ck156", 0) for bit in range(4)]]
TREE_PORTS = ["d", "ck", "ck625", "ck312", "ck156", *[f"q{bit}" for bit in reversed(range(8))], "vdd", "gnd"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAILS = ("vdd", "gnd")
# the lane's start-up window for its ratings count
STARTUP = 0.2e-9
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def si(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not found:
        raise MeasureError(f"'{text}' is not a number with an si prefix")
    return float(found[1]) * SI.get(found[2], 1.0)


def library(text):
    cells, current = {}, None
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            cells[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current["lines"].append(words)
    return cells


def flat_devices(text, cell):
    # (path, model, nodes, parameters) of every kit device under cell, inner nets named by their path
    cells = library(text)
    if cell not in cells:
        raise MeasureError(f"the subcircuit {cell} is not defined")
    found = []

    def walk(path, name, nodes):
        body = cells[name]
        if len(nodes) != len(body["ports"]):
            raise MeasureError(f"{path or name} gives {len(nodes)} nodes to {name}, which has {len(body['ports'])} ports")
        mapping = dict(zip(body["ports"], nodes))
        for words in body["lines"]:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            master, connections = positional[-1], positional[:-1]
            inner = f"{path}.{words[0]}" if path else words[0]
            resolved = [mapping.get(node, f"{path}.{node}" if path else node) for node in connections]
            if master in cells:
                walk(inner, master, resolved)
            else:
                if any("{" in word for word in parameters):
                    raise MeasureError(f"{inner} takes a parameter from its subcircuit, which this flattening cannot resolve")
                found.append((inner, master, resolved, parameters))

    walk("", cell, cells[cell]["ports"])
    return found


def inverter_outputs(devices, inputs, rails=RAILS):
    # nets driven by a device whose gate is on one of inputs and whose other side is a rail
    outputs = set()
    for _, master, nodes, _ in devices:
        if master in MOS and nodes[1] in inputs:
            for output, supply in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                if supply in rails and output not in rails:
                    outputs.add(output)
    return outputs


def clock_inputs(devices, pins, rails=RAILS):
    # the stages that a cell's clock pins see: each inverter on a pin with its own output net, and every
    # device gated by those nets with its other terminals tied to its bulk, so their gates load the first stage
    first = inverter_outputs(devices, pins, rails)
    kept = []
    for name, master, nodes, parameters in devices:
        if master in MOS and nodes[1] in pins:
            kept.append((name, master, [node if node in pins | first or node in rails else nodes[3] for node in nodes], parameters))
        elif master in MOS and nodes[1] in first:
            kept.append((name, master, [node if index == 1 else nodes[3] for index, node in enumerate(nodes)], parameters))
        elif master == "cparasitic" and nodes[0] in first and nodes[1] in rails:
            kept.append((name, master, nodes, parameters))
    if not any(master in MOS and nodes[1] in pins for _, master, nodes, _ in kept):
        raise MeasureError(f"no device has its gate on {', '.join(sorted(pins))}")
    return kept


def scaled(devices, count, nets, prefix):
    # count identical copies in parallel as one copy with count times each device
    lines = []
    for name, master, nodes, parameters in devices:
        values = dict(parameter.split("=", 1) for parameter in parameters)
        if master in MOS:
            values["m"] = f"{int(si(values.get('m', '1'))) * count}"
        elif master == "cparasitic":
            values["c"] = f"{si(values['c']) * count:.4g}"
        else:
            raise MeasureError(f"the clock load holds a {master}, which it cannot scale")
        renamed = [nets.get(node, f"{prefix}_{node}".replace(".", "_")) for node in nodes]
        text = " ".join(f"{key}={value}" for key, value in values.items())
        lines.append(f"x{prefix}_{name.replace('.', '_')} {' '.join(renamed)} {master} {text}")
    return lines


def clock_loads(text):
    # eight more trees on div8's lines and ck1g25, and twenty more flops on ck1g25
    tree = clock_inputs(flat_devices(text, "tree18"), {"ck", "ck625", "ck312", "ck156"})
    flop = clock_inputs(flat_devices(text, "cmos_dff"), {"ck"})
    tree_nets = {"ck": "ck1g25", "ck625": "ck625", "ck312": "ck312", "ck156": "ck156", "vdd": "vdd_load", "gnd": "0"}
    flop_nets = {"ck": "ck1g25", "vdd": "vdd_load", "gnd": "0"}
    return scaled(tree, LOAD_TREES, tree_nets, "trees") + scaled(flop, OTHER_FLOPS, flop_nets, "flops")


def clock_edge(levels, clocks, clock, level):
    # flops on this edge take their inputs together, then every open latch follows its input
    clocks[clock] = level
    levels.update({q: levels[d] for _, d, q, name, edge in TREE_FLOPS if name == clock and edge == level})
    for _, d, q, name, open_level in TREE_LATCHES:
        if clocks[name] == open_level:
            levels[q] = levels[d]


def tree_start(history, state):
    # the bits sent before t = 0 replayed through the retiming flop and the tree with the chain counting
    # up to state on ck rising: the retiming flop and the chain move on ck rising, the input flop on ck falling
    count = (state - len(history)) % 8
    clocks = {"ck": 0, "ck625": count & 1, "ck312": count >> 1 & 1, "ck156": count >> 2 & 1}
    levels = dict.fromkeys(["d"] + [q for _, _, q, _, _ in TREE_FLOPS + TREE_LATCHES], 0)
    for bit in history:
        clocks["ck"] = 1
        levels["d"] = int(bit)
        count = (count + 1) % 8
        for index, name in enumerate(("ck625", "ck312", "ck156")):
            level = count >> index & 1
            clock_edge(levels, clocks, name, level)
            if level:
                break
        clock_edge(levels, clocks, "ck", 0)
    return levels, clocks


def tree_nodes(levels, clocks, instance, ports):
    # node levels of one tree. A flop's master follows its input while its clock is on the level before its
    # edge and holds its output after it, and its slave holds the complement of its output; a latch's inner
    # node follows its output.
    nodes = {}

    def net(name):
        return ports.get(name, f"{instance}.{name}")

    for flop, d, q, clock, edge in TREE_FLOPS:
        master = levels[q] if clocks[clock] == edge else levels[d]
        path = f"{instance}.{flop}"
        nodes |= {f"{path}.m": master, f"{path}.mb": not master, f"{path}.k1": master, f"{path}.s": not levels[q],
                  f"{path}.sb": levels[q], f"{path}.k2": not levels[q], net(q): levels[q]}
    for latch, _, q, _, _ in TREE_LATCHES:
        path = f"{instance}.{latch}"
        nodes |= {f"{path}.x": levels[q], f"{path}.xb": not levels[q], f"{path}.k": levels[q], net(q): levels[q]}
    return nodes


def retiming_nodes(instance, output, held, incoming):
    # a cmos_dff with its clock low: the master follows the incoming bit, the slave holds the last one
    return {f"{instance}.di": not incoming, f"{instance}.m": not incoming, f"{instance}.mb": incoming,
            f"{instance}.k1": not incoming, f"{instance}.s": held, f"{instance}.sb": not held,
            f"{instance}.k2": held, output: held}


def start_levels(text, state, vdd):
    # the chain in its start state, every flop and latch of both trees and both retiming flops holding
    # what the bits each stream sent before t = 0 leave in them
    check_tree(text)
    initial = chain_state(chain_flops(text), state, vdd)
    for tree, shift in zip(TREES, STREAM_SHIFT):
        levels, clocks = tree_start(stream(shift, HISTORY, -HISTORY), state)
        ports = {"d": f"d{tree}", **{f"q{bit}": f"q{tree}{bit}" for bit in range(8)}}
        nodes = tree_nodes(levels, clocks, f"xtree{tree}", ports)
        nodes |= retiming_nodes(f"xf{tree}", f"d{tree}", levels["d"], int(stream(shift, 1)[0]))
        initial |= {node: vdd if level else 0.0 for node, level in nodes.items()}
    return initial


def blocks():
    # the deck's converters, retiming flops, chain and trees as (instance, subcircuit, nodes, parameters)
    return [("xcva", "cml2cmos", ["dap", "dan", "ca", "vbn_dig", "vcc", "vdd", "0"], ""),
            ("xcvb", "cml2cmos", ["dbp", "dbn", "cb", "vbn_dig", "vcc", "vdd", "0"], ""),
            ("xcvck", "cml2cmos", ["ckp", "ckn", "ck1g25", "vbn_dig", "vcc", "vdd", "0"], " wire=100f drive=6"),
            ("xfa", "cmos_dff", ["ca", "ck1g25", "da", "vdd", "0"], ""),
            ("xfb", "cmos_dff", ["cb", "ck1g25", "db", "vdd", "0"], ""),
            ("xdiv", "div8", ["ck1g25", "ck625", "ck312", "ck156", "vdd_div", "0"], ""),
            ("xtreea", "tree18", ["da", "ck1g25", "ck625", "ck312", "ck156", *reversed(outputs("a")), "vdd_tree", "0"], ""),
            ("xtreeb", "tree18", ["db", "ck1g25", "ck625", "ck312", "ck156", *reversed(outputs("b")), "vdd", "0"], "")]


def block_lines(names):
    return [f"{instance} {' '.join(nodes)} {cell}{parameters}"
            for instance, cell, nodes, parameters in blocks() if instance in names]


def rated_devices(text):
    # every sg13_lv device of the simulated blocks with its terminal nets
    wanted = {master: netlist.KIT_DEVICES[master] for master in MOS}
    found = []
    for instance, cell, nodes, _ in blocks():
        found += netlist.devices(text, instance, cell, nodes, wanted)
    return found


def rated_nodes(devices):
    return sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"})


def ratings(devices, waves):
    # devices beyond their ratings after the start-up, each with the largest voltage across two terminals
    window = waves["time"] > STARTUP
    return dict(measure.ratings_outside(devices, waves, window, measure.RATINGS))


def check_tree(text):
    # the replay's table against the netlist's data nets; clocks are left to the simulation
    found = {name.split(".")[-1]: (terminals["d"], terminals["q"])
             for name, _, terminals in netlist.devices(text, "xt", "tree18", TREE_PORTS,
                                                       {"tree_flop": None, "tree_latch": None})}
    for instance, d, q, _, _ in TREE_FLOPS + TREE_LATCHES:
        if found.get(instance) != (f"xt.{d}" if d != "d" else "d", f"xt.{q}" if not q.startswith("q") else q):
            raise MeasureError(f"tree18's {instance} is not a stage from {d} to {q}")
    if len(found) != len(TREE_FLOPS) + len(TREE_LATCHES):
        raise MeasureError(f"tree18 holds {len(found)} flops and latches, not {len(TREE_FLOPS) + len(TREE_LATCHES)}")


def chain_flops(text):
    # div8's toggle flops in chain order: the first on ck, each next one on the toggle net of the one before
    _, _, nodes, _ = next(block for block in blocks() if block[0] == "xdiv")
    flops = netlist.devices(text, "xdiv", "div8", nodes, {"cmos_dff": None})
    order, clock = [], "ck1g25"
    for _ in range(3):
        following = [(name, terminals) for name, _, terminals in flops if terminals["ck"] == clock]
        if len(following) != 1:
            raise MeasureError(f"div8 has {len(following)} flops on {clock}, not one")
        name, terminals = following[0]
        order.append((name, terminals))
        clock = terminals["d"]
    if len(flops) != 3:
        raise MeasureError(f"div8 holds {len(flops)} flops, not a chain of three")
    return order


def chain_state(flops, state, vdd):
    # each flop's output is bit k of the state; its master holds the next state while its clock is low
    # and the present one (through the slave) while its clock is high. ck1g25 starts low.
    levels = {}
    clock_high = False
    for index, (name, terminals) in enumerate(flops):
        bit = bool(state >> index & 1)
        master = bit if not clock_high else not bit
        for node, level in (("m", master), ("mb", not master), ("k1", master), ("s", bit), ("sb", not bit),
                            ("k2", bit), ("di", bit)):
            levels[f"{name}.{node}"] = level
        levels[terminals["q"]] = bit
        levels[terminals["d"]] = not bit
        clock_high = not bit
    return {node: vdd if level else 0.0 for node, level in levels.items()}


def stream(shift, count, first=0):
    # bits first to first + count - 1 of a stream, bit 0 the one sent from t = 0
    return np.take(PATTERN, np.arange(first, first + count) + shift, mode="wrap")


def cml_pwl(bits, swing):
    # differential pair about vcc, bit k from k * BIT, crossing at the middle of each edge
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            instant = index * BIT
            points += [(instant - EDGE / 2, bits[index - 1]), (instant + EDGE / 2, bits[index])]
    positive = " ".join(f"{time:.5e} {0.0 if bit else -swing:g}" for time, bit in points)
    negative = " ".join(f"{time:.5e} {-swing if bit else 0.0:g}" for time, bit in points)
    return positive, negative


def sources(count):
    lines = []
    for tree, shift in zip(TREES, STREAM_SHIFT):
        positive, negative = cml_pwl(stream(shift, count), DATA_SOURCE["swing"])
        lines += [f"vd{tree}p d{tree}p_src vcc pwl({positive})", f"vd{tree}n d{tree}n_src vcc pwl({negative})",
                  f"rd{tree}p d{tree}p_src d{tree}p {DATA_SOURCE['resistance']}",
                  f"rd{tree}n d{tree}n_src d{tree}n {DATA_SOURCE['resistance']}",
                  f"xwd{tree}p d{tree}p 0 cparasitic c={DATA_SOURCE['wire']}",
                  f"xwd{tree}n d{tree}n 0 cparasitic c={DATA_SOURCE['wire']}"]

    # clock rising through its crossing in the middle of every bit, low at t = 0
    swing, width = CLOCK_SOURCE["swing"], BIT / 2 - EDGE
    start = BIT / 2 - EDGE / 2
    lines += [f"vckp ckp_src vcc pulse({-swing:g} 0 {start:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {BIT:.4e})",
              f"vckn ckn_src vcc pulse(0 {-swing:g} {start:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {BIT:.4e})",
              f"rckp ckp_src ckp {CLOCK_SOURCE['resistance']}", f"rckn ckn_src ckn {CLOCK_SOURCE['resistance']}",
              f"xwckp ckp 0 cparasitic c={CLOCK_SOURCE['wire']}", f"xwckn ckn 0 cparasitic c={CLOCK_SOURCE['wire']}"]
    return lines


def outputs(tree):
    return [f"q{tree}{bit}" for bit in range(8)]


def read_edges(state):
    # ck1g25's source rises at (k - 0.5) BIT for k = 1, 2, ... and the chain counts up from state, so ck156
    # falls on the count to 0 and rises on the count to 4; the words are read at the rising edges after
    # the first fall, so the tree has launched each of them
    fall = next(k for k in range(1, 9) if (state + k) % 8 == 0)
    return [fall + 4 + 8 * word for word in range(WORDS)]


def run_stop(state):
    return (read_edges(state)[-1] - 0.5) * BIT + CHAIN_DELAY + TAIL


def build_deck(env, text, state):
    vdd = float(env["SIGNOFF_VDD"])
    stop = run_stop(state)
    initial = start_levels(text, state, vdd)
    count = int(np.ceil(stop / BIT)) + 1
    saved = ["ck1g25", "ck625", "ck312", "ck156", *outputs("a"), *outputs("b"), "i(vidd_tree)", "i(vidd_div)"]
    saved += [node for node in rated_nodes(rated_devices(text)) if node not in saved]
    lines = [
        f"* tree bench, div8 start state {state}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        # the direct operating-point attempt fails at typ and slow and gmin stepping finds the point, so the
        # run starts with gmin stepping. vntol and abstol moved no crossing by more than 0.1 ps.
        ".option method=gear reltol=2e-3 vntol=1e-4 abstol=1e-10 noopiter",
        "vccsrc vcc 0 {vcc}",
        "vddsrc vdd 0 {vdd}",
        "vidd_tree vdd vdd_tree 0",
        "vidd_div vdd vdd_div 0",
        "vidd_load vdd vdd_load 0",
        *simulation.REFERENCE,
        "xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias",
        *sources(count),

        # converters and retiming flops as in the lane
        *block_lines({"xcva", "xcvb", "xcvck", "xfa", "xfb"}),

        # the shared chain and two trees
        *block_lines({"xdiv", "xtreea", "xtreeb"}),

        # loads: the logic's din pins as small inverters, its clock root as an inverter with the 17 fF input
        # of the kit's sg13g2_buf_16, the clock inputs of eight more trees and twenty more flops
        *[f"xpin{node}{kind} pin{node} {node} {rail} {rail} {model} w={width} l=0.13u"
          for node in outputs("a") + outputs("b")
          for kind, rail, model, width in (("n", "0", "sg13_lv_nmos", "0.5u"), ("p", "vdd", "sg13_lv_pmos", "1u"))],
        "xrootn root ck156 0 0 sg13_lv_nmos w=3u l=0.13u",
        "xrootp root ck156 vdd vdd sg13_lv_pmos w=6u l=0.13u",
        *clock_loads(text),

        *[f".ic v({node})={value:.4g}" for node, value in initial.items()],
        f".tran 20p {stop:.4e}",
        ".control",
        "set num_threads=1",
        "run",
        f"write state{state}.raw {' '.join(saved)}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising_edges(time, clock, vdd, after):
    edges = measure.crossings(time, clock, vdd / 2, +1)
    return edges[edges > after]


def read_words(time, waves, tree, instants, vdd):
    # one row a word, q0 first
    return np.array([measure.sample(time, measure.signal(waves, node), instants, vdd / 2) for node in outputs(tree)]).T


def shared_alignment(received, sent, instants):
    # lag: whole bits from the bit being sent at the sampling instant back to the word's newest bit (q7);
    # one lag for every tree, so a tree out of step with the others counts its bits as errors
    slots = np.floor(np.asarray(instants) / BIT + 1e-9).astype(int)
    if len(slots) == 0 or set(received) != set(sent):
        raise MeasureError("the alignment needs words and a sent stream for every tree")
    for tree, words in received.items():
        if np.shape(words) != (len(slots), 8):
            raise MeasureError(f"tree {tree} gives words of shape {np.shape(words)}, not {len(slots)} by 8")
    best = None
    for lag in range(0, int(slots.min()) - 6):
        errors = 0
        for tree, words in received.items():
            expected = np.array([sent[tree][slot - lag - 7:slot - lag + 1] for slot in slots])
            errors += int(np.count_nonzero(expected != np.asarray(words)))
        if best is None or errors < best[1]:
            best = (lag, errors)
    if best is None:
        raise MeasureError("the words were read before a whole word had been sent")
    return best


def output_times(time, waves, nodes, edges, vdd):
    # each output crossing after the first edge, less the rising edge of ck156 before it
    delays = []
    for node in nodes:
        crossings = measure.crossings(time, measure.signal(waves, node), vdd / 2)
        crossings = crossings[crossings > edges[0]]
        place = np.searchsorted(edges, crossings) - 1
        delays += list(crossings - edges[place])
    if not delays:
        raise MeasureError("no tree output changed after the first ck156 edge")
    return min(delays), max(delays)


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError("the power window holds no waveform")
    window = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(window, time, current)
    return float(np.trapezoid(values, window) / (stop - start))


def tree_power(time, waves, edges, vdd):
    # one tree and a tenth of the chain, over whole ck156 periods
    if len(edges) < 2:
        raise MeasureError("the power window needs two ck156 edges")
    tree = mean_current(time, measure.signal(waves, "i(vidd_tree)"), edges[0], edges[-1])
    chain = mean_current(time, measure.signal(waves, "i(vidd_div)"), edges[0], edges[-1])
    if tree <= 0 or chain <= 0:
        raise MeasureError(f"the tree draws {tree:g} A and the chain {chain:g} A, not both positive")
    return vdd * (tree + chain / 10)


def edge_times(time, value, vdd, after):
    # mean 20 to 80 % rise and fall times of a clock after a given time
    low, high = 0.2 * vdd, 0.8 * vdd
    result = []
    for direction, first, second in ((+1, low, high), (-1, high, low)):
        starts = measure.crossings(time, value, first, direction)
        starts = starts[starts > after]
        ends = measure.crossings(time, value, second, direction)
        spans = []
        for start in starts:
            later = ends[ends > start]
            if len(later):
                spans.append(later[0] - start)
        if not spans:
            raise MeasureError("the clock makes no full edge in the window")
        result.append(float(np.mean(spans)))
    return tuple(result)


def duty(time, value, vdd, after):
    rising = measure.crossings(time, value, vdd / 2, +1)
    rising = rising[rising > after]
    falling = measure.crossings(time, value, vdd / 2, -1)
    highs = [falling[falling > edge][0] - edge for edge in rising[:-1] if np.any(falling > edge)]
    if len(rising) < 2 or not highs:
        raise MeasureError("the clock has too few edges for a duty cycle")
    return float(np.mean(highs) / np.mean(np.diff(rising)))


def check_start(time, waves, state, vdd):
    # the clocks at t = 0 show the state set, and ck156 runs at an eighth of ck1g25
    levels = [measure.signal(waves, node)[0] > vdd / 2 for node in ("ck625", "ck312", "ck156")]
    found = sum(int(level) << index for index, level in enumerate(levels))
    if found != state:
        raise MeasureError(f"div8 started in state {found}, not {state}")
    if measure.signal(waves, "ck1g25")[0] > vdd / 2:
        raise MeasureError("ck1g25 is high at t = 0, where the start state assumes it low")
    clock = measure.signal(waves, "ck156")
    periods = np.concatenate([np.diff(measure.crossings(time, clock, vdd / 2, direction)) for direction in (+1, -1)])
    if len(periods) < 2 or np.any(np.abs(periods / WORD - 1) > 0.02):
        raise MeasureError(f"ck156 does not run at a period of {WORD * 1e9:.1f} ns")


def measure_run(waves, state, vdd):
    time = waves["time"]
    stop = run_stop(state)
    if time[-1] < stop * 0.999:
        raise MeasureError(f"the run stopped at {time[-1]:g} s of {stop:g} s")
    check_start(time, waves, state, vdd)
    clock = measure.signal(waves, "ck156")
    falls = measure.crossings(time, clock, vdd / 2, -1)
    if len(falls) == 0:
        raise MeasureError("ck156 never falls")
    instants = rising_edges(time, clock, vdd, falls[0])[:WORDS]
    if len(instants) < WORDS:
        raise MeasureError(f"only {len(instants)} of {WORDS} words were clocked out")

    # the sent streams from bit -HISTORY, so the instants move on by as many bits
    received = {tree: read_words(time, waves, tree, instants, vdd) for tree in TREES}
    count = int(np.ceil(stop / BIT)) + 1 + HISTORY
    sent = {tree: stream(shift, count, -HISTORY) for tree, shift in zip(TREES, STREAM_SHIFT)}
    lag, errors = shared_alignment(received, sent, instants + HISTORY * BIT)

    first, last = output_times(time, waves, outputs("a") + outputs("b"), rising_edges(time, clock, vdd, 0.0), vdd)
    rise, fall = edge_times(time, measure.signal(waves, "ck1g25"), vdd, SETTLE)
    return {"errors": errors, "bits": 8 * WORDS * len(TREES), "lag": lag,
            "power": tree_power(time, waves, instants, vdd), "first": first, "last": last, "rise": rise,
            "fall": fall, "duty": duty(time, measure.signal(waves, "ck1g25"), vdd, SETTLE)}


def combine(runs):
    # a run with errors ends the bench early, since the row has failed and more states only cost time
    if not runs or (len(runs) < STATES and runs[-1]["errors"] == 0):
        raise MeasureError(f"{len(runs)} start states were run, not {STATES}")
    outside = {}
    for run in runs:
        for name, worst in run["outside"].items():
            outside[name] = max(worst, outside.get(name, worst))
    return {
        "errors": sum(run["errors"] for run in runs),
        "bits": sum(run["bits"] for run in runs),
        "power": max(run["power"] for run in runs),
        "first": min(run["first"] for run in runs),
        "last": max(run["last"] for run in runs),
        "lags": [run["lag"] for run in runs],
        "rise": max(run["rise"] for run in runs),
        "fall": max(run["fall"] for run in runs),
        "duty": max((run["duty"] for run in runs), key=lambda value: abs(value - 0.5)),
        "states": len(runs),
        "outside": outside,
    }


def main():
    env = simulation.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    devices = rated_devices(text)
    start = children_cpu()
    runs = []
    for state in range(STATES):
        simulation.run_ngspice(build_deck(env, text, state), folder, f"state{state}")
        waves = measure.read_raw(folder / f"state{state}.raw")
        run = measure_run(waves, state, vdd) | {"outside": ratings(devices, waves)}
        print(f"state {state}: errors {run['errors']} of {run['bits']}, lag {run['lag']} bits, "
              f"{len(run['outside'])} devices beyond their ratings")
        runs.append(run)
        if run["errors"]:
            print(f"stopped after start state {state}, which has errors")
            break
    figures = combine(runs)
    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"power_mw = {1e3 * figures['power']:.3f}")
    print(f"out_first_ns = {1e9 * figures['first']:.3f}")
    print(f"out_last_ns = {1e9 * figures['last']:.3f}")
    print(f"states = {figures['states']}")
    print(f"ck1g25_rise_ps = {1e12 * figures['rise']:.1f}")
    print(f"ck1g25_fall_ps = {1e12 * figures['fall']:.1f}")
    print(f"ck1g25_duty_pct = {100 * figures['duty']:.1f}")
    print(f"ratings_outside = {len(figures['outside'])}")
    print(f"rated_devices = {len(devices)}")
    print(f"cpu_s = {children_cpu() - start:.1f}")
    for name, worst in sorted(figures["outside"].items(), key=lambda item: -item[1])[:20]:
        print(f"outside rating: {name} at {worst:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"tree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
