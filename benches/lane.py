import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import train  # noqa: E402
from model import blocks, eye, measure, netlist, photodiode  # noqa: E402
from model.blocks import thresholds  # noqa: E402
from model.eye import edge_map  # noqa: E402
from model.measure import differential, front_delay  # noqa: E402
from model.params import ParamsError  # noqa: E402
from model.pi_map import binary  # noqa: E402
from model.simulation import REFERENCE, UI, WARMUP_UI, clock, code_sources, environment, run_ngspice, run_retried  # noqa: E402

CODE = 3.125e-12
RISE = photodiode.RISE_TIME
RAMP_TIME = 30e-9
RAMP_STOP = 600e-9
RAMP_STEPS = [0.5e-9, 0.25e-9, 0.1e-9]
SETTLE_SPAN = 50e-9
# the ramp runs gear whatever the lane runs, since trap rang itself to a halt in the clock converter
RAMP_SETTINGS = {"method": "gear", "reltol": 1e-3}
LOW, HIGH = 28.8e-6, 228.8e-6
LATENCY_UI = 30
WORD_BITS = 8
MAX_STEP = 2e-12
OUTPUT_STEP = 2e-12
METHOD = "gear"
RELTOL = 1e-3
# the latch output lags the photocurrent by one to two UI, so it holds the bit sent two UI before t = 0
FRONT_LAG_UI = 2
SWING = 0.3
PATTERN = measure.prbs7(127)
COMPOSITES = ["sampler", "sampler_half", "sampler_quarter", "div2", "demux14", "lane"]
CML_LATCHES = ("cml_latch", "cml_latch_half", "cml_latch_quarter")
# a device conducts within vbe_span of its own largest vbe, a tenth of its peak current, and one whose vbe
# never reaches vbe_floor is off
SATURATION = {"vce": 0.4, "vbe_span": 0.06, "vbe_floor": 0.5}
LANE_PORTS = (["pd_out", "ckip", "ckin", "ckqp", "ckqn", "iref"]
              + [f"{bus}{bit}" for bus in ("off", "thr", "pi") for bit in range(5, -1, -1)]
              + [f"d{bit}" for bit in range(7, -1, -1)] + ["e1", "e0", "ck1g25", "vcc", "vdd", "0"])
DIVIDERS = ("xlane.xdiv5.", "xlane.xdiv25.")
GATE_DRIVERS = ("sn", "ga", "gam", "gb", "gbm")

# power groups by instance name, a prefix and an optional number
POWER_GROUPS = {
    "front_end": ("xpad", "xtia", "xhpf", "xla", "xlatch"),
    "bias": ("xbias",),
    "interpolators": ("xpi",),
    "samplers": ("xsd", "xse"),
    "dividers": ("xdiv",),
    "demultiplexers": ("xdm",),
    "edge_retime": ("xre", "xrh", "xrq"),
    "converters": ("xcv", "xcve", "xcvck", "xckbuf"),
    "cmos_retime": ("xfd", "xfe"),
}
SUPPLY_PORTS = ("vcc", "vdd")
METERED = "lane_metered"
# the photocurrent and the reference current, about 0.6 mW, come from vcc outside the lane
POWER_TOLERANCE = 1e-3

# the dynamic threshold search puts one pulse in each slot of whole UI, so every peak meets the clocks at the
# phase that the lane's pulses meet them
SLOT = 3 * UI
PULSE_BEFORE, PULSE_AFTER = UI, 1.5 * UI
ISOLATION = 3 * UI
SEARCH_START = 0.6e-9
SEARCH_HEIGHTS = 6
SEARCH_ROUNDS = 5
RESOLUTION = 1e-3
# the test pulses lie on a 5 ps grid because every pwl point is a breakpoint that cuts the step; the lane's
# 2 ps output grid took two and a half times the cpu
SEARCH_STEP = 5e-12
SLOT_KINDS = ("reset_low", "up", "reset_high", "down")


def demux_points(instance, data, ck2, ck1):
    # hand-offs between opposite-phase latches inside a stage are a flip-flop's own inner node, not a retiming point
    inner = f"xlane.{instance}"
    return [
        (*data, *ck2), (*data, *ck2[::-1]),
        (f"{inner}.earlyp", f"{inner}.earlyn", *ck1), (f"{inner}.earlyp", f"{inner}.earlyn", *ck1[::-1]),
        (f"{inner}.latep", f"{inner}.laten", *ck1), (f"{inner}.latep", f"{inner}.laten", *ck1[::-1]),
    ]


CKI = ("xlane.ckip_pi", "xlane.ckin_pi")
CKQ = ("xlane.ckqp_pi", "xlane.ckqn_pi")
# the divider and the edge retime take cki from a follower of their own
CKI_DIVIDER = ("xlane.ckip_div", "xlane.ckin_div")
C2I, C2Q = ("xlane.c2ip", "xlane.c2in"), ("xlane.c2qp", "xlane.c2qn")
C1Q = ("xlane.c1qp", "xlane.c1qn")
CML_RETIMING = (
    demux_points("xdm0", ("xlane.d0p", "xlane.d0n"), C2Q, C1Q)
    + demux_points("xdm1", ("xlane.d1p", "xlane.d1n"), C2I, C1Q)
    + [("xlane.e0p", "xlane.e0n", *CKI_DIVIDER), ("xlane.e1p", "xlane.e1n", *CKI_DIVIDER[::-1]),
       ("xlane.r0p", "xlane.r0n", *C2Q), ("xlane.r1p", "xlane.r1n", *C2I),
       ("xlane.h0p", "xlane.h0n", *C1Q), ("xlane.h1p", "xlane.h1n", *C1Q)]
)
CMOS_RETIMING = [f"c{bit}" for bit in range(8)] + ["ce0", "ce1"]


def lane_codes(env, channel, folder):
    # the corner's block simulations give the model, and the logic trains on it as the chip would
    corner = env["SIGNOFF_CORNER"]
    command = f"signoff sim signoff/lane.toml lane --corner {corner}"
    sets, block_cpu = blocks.measure_corner(env, folder / "blocks", (channel,), generated_by=command)
    params = sets[channel]
    path = folder / f"{corner}_{channel}.json"
    params.save(path)
    trained = train.train(path, folder / "training", train.TRAINING_SEED, channel)
    print(f"training_words = {trained['words']}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    return {"off": trained["off"], "thr": trained["thr"], "pi_gray": trained["pi"]}, params


def checked_codes(codes):
    for name in ("off", "thr", "pi_gray"):
        value = codes.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 64:
            raise measure.MeasureError(f"the {name} code must be an integer from 0 to 63, not {value!r}")
    return codes


def flop_input(node):
    # each output drives the data and clock input inverters of the next flop, which isolate the rest of it
    return [f"xload{node}dn {node}_di {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
            f"xload{node}dp {node}_di {node} vdd vdd sg13_lv_pmos w=1u l=0.13u",
            f"xload{node}cn {node}_cn ck1g25 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xload{node}cp {node}_cn ck1g25 vdd vdd sg13_lv_pmos w=1u l=0.13u",
            f"xload{node}wd {node}_di 0 cparasitic c=2f",
            f"xload{node}wc {node}_cn 0 cparasitic c=2f"]


def composite_path(name):
    return ROOT / "cells" / f"{name}.spice"


def solver_options(settings):
    return [f".option klu acct method={settings['method']} reltol={settings['reltol']:g}"]


def photo_lines(channel, pattern, stop, powerup):
    if powerup:
        # the ramp ends at the output that the photodiode's periodic state gives at t = 0, so the front end
        # sees no step when the transient starts the photodiode in that state
        start = photodiode.periodic_output(channel, pattern, UI, LOW, HIGH, RISE, 0.0)
        return [f"gphoto vcc photo ramp 0 {start:.6e}"]
    return ["iphoto vcc photo " + photodiode.pwl_text(photodiode.photocurrent_pwl(pattern, UI, LOW, HIGH, RISE, 0.0, stop))]


def lane_circuit(env, powerup):
    # (includes, lines) of the lane with its clocks and output loads; the transient meters its groups' supplies
    vcc = float(env["SIGNOFF_VCC"])
    low, high = vcc - 0.3, vcc
    if powerup:
        # the clocks stand at their levels of t = 0, cki and ckq low
        clocks = [f"e{name} {name}_src 0 ramp 0 {level}" for name, level in
                  (("ckip", low), ("ckin", high), ("ckqp", low), ("ckqn", high))]
        clocks += [f"r{name} {name}_src {name} 50" for name in ("ckip", "ckin", "ckqp", "ckqn")]
        subcircuit, cell = [], "lane"
    else:
        clocks = (clock("cki", "ckip", "ckin", 2 * UI, (low, high))
                  + clock("ckq", "ckqp", "ckqn", 2 * UI + UI / 2, (low, high)))
        subcircuit, _ = metered_lane(composite_path("lane").read_text())
        cell = METERED
    return ([f".include {composite_path(name)}" for name in COMPOSITES],
            [*clocks, *subcircuit, f"xlane {' '.join(LANE_PORTS)} {cell}",
             *[line for output in [f"d{bit}" for bit in range(8)] + ["e0", "e1"] for line in flop_input(output)]])


def build_deck(env, channel, codes, stop, initial, settings, powerup=False, step=RAMP_STEPS[0], circuit=lane_circuit,
               pattern=PATTERN):
    includes, body = circuit(env, powerup)
    if powerup:
        # supplies, reference, photocurrent and codes ramp up together in time
        supplies = [f"vramp ramp 0 pwl(0 0 {RAMP_TIME:.3e} 1)", "evcc vccpin 0 ramp 0 {vcc}", "evdd vddpin 0 ramp 0 {vdd}"]
        reference = ["giref vcc iref ramp 0 100u", *REFERENCE[1:]]
        analysis = [".control", f"tran {step / 5:.3e} {RAMP_STOP:.3e} 0 {step:.3e} uic", "write powerup.raw", "rusage all", ".endc"]
    else:
        supplies = ["vccsrc vccpin 0 {vcc}", "vddsrc vddpin 0 {vdd}"]
        reference = REFERENCE
        # set minbreak: with the default, the typical lane stopped at 15.6375 ns, a clock breakpoint that the
        # 2 ps steps reached 2.5e-24 s short of, and took the last step as too small
        analysis = [".option interp minbreak=1e-15", f".tran {OUTPUT_STEP:.1e} {stop:.4e} 0 {settings['max_step']:.3e}",
                    ".control", "run", "write lane.raw", "rusage all", ".endc"]
    lines = [
        f"* tomtit-lane, prbs7 through pd_{channel}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *includes,
        f".include {ROOT / 'benches' / ('pd_' + channel + '.spice')}",
        *solver_options(RAMP_SETTINGS if powerup else settings),
        *supplies,
        "rvcc vccpin vcc 20m",
        "rdd vddpin vdd 20m",
        f"xpd photo pd_out vcc pd_{channel}",
        *photo_lines(channel, pattern, stop, powerup),
        *reference,
        *code_sources("off", codes["off"], ramped=powerup),
        *code_sources("thr", codes["thr"], ramped=powerup),
        *code_sources("pi", codes["pi_gray"], ramped=powerup),
        *body,
        *[f".ic v({node})={value:.6e}" for node, value in initial.items()],
        *analysis,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_group(name):
    for group, prefixes in POWER_GROUPS.items():
        if any(re.fullmatch(re.escape(prefix) + r"\d*", name) for prefix in prefixes):
            return group
    raise measure.MeasureError(f"the lane's element {name} belongs to no power group")


def metered_lane(text, cell="lane", name=METERED):
    # A copy of the lane whose elements take vcc and vdd through a 0 V source for each group. Every element
    # keeps its name and its other nodes, so the transient's nodes are named as in the lane. Returns the lines
    # and {group: supplies metered}.
    lines = subcircuit_lines(text, cell)
    head = lines[0].split()
    missing = [port for port in SUPPLY_PORTS if port not in head[2:]]
    if missing:
        raise measure.MeasureError(f"the subcircuit {cell} has no port {missing[0]}")
    body, meters = [], {}
    for line in lines[1:]:
        words = line.split()
        group = power_group(words[0])
        used = meters.setdefault(group, [])
        used += [word for word in SUPPLY_PORTS if word in words and word not in used]
        body.append(" ".join(f"{word}_{group}" if word in SUPPLY_PORTS else word for word in words))
    sources = [f"vmeter_{supply}_{group} {supply} {supply}_{group} 0" for group, used in meters.items() for supply in used]
    return [" ".join([".subckt", name, *head[2:]]), *body, *sources, f".ends {name}"], meters


def group_power(waves, window, meters, volts, instance="xlane"):
    # watts of each group, each metered supply at its nominal level as power_mw takes it
    return {group: sum(volts[supply] * float(np.mean(measure.signal(waves, f"i(v.{instance}.vmeter_{supply}_{group})")[window]))
                       for supply in used)
            for group, used in meters.items()}


def checked_power(total, groups, tolerance=POWER_TOLERANCE):
    outside = total - sum(groups.values())
    if not abs(outside) <= tolerance:
        raise measure.MeasureError(f"the groups draw {1e3 * sum(groups.values()):.2f} mW of the supplies' "
                                   f"{1e3 * total:.2f} mW, beyond {1e3 * tolerance:g} mW apart")
    return outside


def start_bit(pattern, lag_ui):
    # the periodic pattern runs before t = 0 too, so bit -k is the pattern's bit -k modulo its period
    if lag_ui < 1:
        raise measure.MeasureError(f"a stage before t = 0 lags by at least one UI, not {lag_ui}")
    return int(np.asarray(pattern)[-lag_ui % len(pattern)])


def latch_pairs(devices, bit):
    # (positive node, negative node, state): the data latches and the hysteresis latch hold the bit,
    # the dividers one consistent state of their own
    pairs = []
    for name, kind, terminals in devices:
        if kind in CML_LATCHES:
            pairs.append((terminals["qp"], terminals["qn"], 1 if name.startswith(DIVIDERS) else bit))
        elif kind == "hyst_latch":
            pairs += [(f"{name}.corep", f"{name}.coren", bit), (f"{name}.ap", f"{name}.an", bit),
                      (terminals["outp"], terminals["outn"], bit)]
    return pairs


def flop_states(flops, powered, vdd):
    # each cmos_dff holds the level that its input has at the end of the ramp: the interpolators' code
    # registers then start on the code, and the retime flops on the data that the ramp left
    states = {}
    for name, _, terminals in flops:
        if terminals["d"] not in powered:
            raise measure.MeasureError(f"the supply ramp has no value for {terminals['d']}")
        bit = powered[terminals["d"]] > vdd / 2
        for node, level in (("di", not bit), ("m", not bit), ("mb", bit), ("k1", not bit),
                            ("s", bit), ("sb", not bit), ("k2", bit)):
            states[f"{name}.{node}"] = vdd if level else 0.0
        states[terminals["q"]] = vdd if bit else 0.0
    return states


def follows_code(node, interpolators):
    # nodes of an interpolator's decode and of its weight cells' gate drivers, outside the code register
    for name in interpolators:
        if not node.startswith(name + "."):
            continue
        inner = node[len(name) + 1:].split(".")
        if inner[0].startswith("xcore"):
            return len(inner) == 3 and inner[2] in GATE_DRIVERS
        return True
    return False


def settle_pairs(powered, pairs):
    # a latch that the sweep left balanced or in the other state is set about its own common mode
    for positive, negative, state in pairs:
        if positive not in powered or negative not in powered:
            raise measure.MeasureError(f"the supply sweep has no value for {positive} or {negative}")
        difference = (powered[positive] - powered[negative]) * (1 if state else -1)
        if difference < SWING / 3:
            middle = (powered[positive] + powered[negative]) / 2
            sign = 1 if state else -1
            powered[positive], powered[negative] = middle + sign * SWING / 2, middle - sign * SWING / 2
    return powered


def even_heating(powered, latches):
    # The ramp runs with steady light, so every data latch holds one state, and the transient's operating
    # point heats each pair on the held side alone: at slow the hysteresis latch's output pair ran 13.2 and
    # 1.2 K above ambient over the first pattern period and 5.6 and 2.5 K over the last, and the latch output's
    # crossings spread 49.9 ps in the first period against 38.8 ps in the last. Each p and n device of a data
    # latch starts at the pair's mean at the end of the ramp, as a pattern of balanced density heats it.
    # Returns the thermal nodes set.
    heated = set()
    for name, kind, _ in latches:
        if kind in CML_LATCHES and name.startswith(DIVIDERS):
            continue
        prefix = name + "."
        devices = {node[len(prefix):-2] for node in powered
                   if node.startswith(prefix) and node.endswith(".t") and "." not in node[len(prefix):-2]}
        for device in devices:
            if not device.endswith("p") or device[:-1] + "n" not in devices:
                continue
            positive, negative = f"{prefix}{device}.t", f"{prefix}{device[:-1]}n.t"
            powered[positive] = powered[negative] = (powered[positive] + powered[negative]) / 2
            heated |= {positive, negative}
    return heated


def operating_point(env, channel, codes, stop, folder, settings, circuit=lane_circuit, pattern=PATTERN):
    # newton on a dc sweep of the supplies stalls where a balanced latch in hold meets its other states and
    # where the hbt model's self-heating turns NaN; a transient ramp passes both, and a finer step is the fall-back
    failures = []
    for attempt, step in enumerate(RAMP_STEPS, start=1):
        deck = build_deck(env, channel, codes, stop, {}, settings, powerup=True, step=step, circuit=circuit, pattern=pattern)
        try:
            cpu = run_ngspice(deck, folder, "powerup")
        except measure.MeasureError as error:
            failures.append(f"step {step:g}: {error}")
            continue
        waves = measure.read_raw(folder / "powerup.raw")
        return settled_state(waves), attempt, cpu, settling(waves, SETTLE_SPAN)
    raise measure.MeasureError("no supply ramp finished: " + "; ".join(failures))


def start_state(env, channel, codes, stop, folder, settings, library, circuit=lane_circuit, pattern=PATTERN, cell="lane"):
    # .ic values of the transient: the supply ramp's end with every latch in the state of the bits sent
    # before t = 0 and the photodiode in its periodic state; returns them, the devices, and the ramp's
    # attempts, cpu and drift
    vdd = float(env["SIGNOFF_VDD"])
    latches = netlist.devices(library, "xlane", cell, LANE_PORTS, {**dict.fromkeys(CML_LATCHES), "hyst_latch": None})
    pairs = latch_pairs(latches, start_bit(pattern, FRONT_LAG_UI))

    # operating point by a supply ramp, since ngspice's own stepping fails on the whole lane
    powered, attempts, start_cpu, drift = operating_point(env, channel, codes, stop, folder, settings, circuit, pattern)
    powered = settle_pairs(powered, pairs)
    heated = even_heating(powered, latches)
    flops = netlist.devices(library, "xlane", cell, LANE_PORTS, {"cmos_dff": None})
    held = flop_states(flops, powered, vdd)

    # the ramp leaves the code registers at their power-up code and the flops start on the trained one, so the
    # decode and the gate drivers behind them take their operating point from the registers: started on the
    # ramp's code they switched at t = 0 and kicked floating stack nodes 190 mV past the supply at slow
    interpolators = [name for name, _, _ in netlist.devices(library, "xlane", cell, LANE_PORTS, {"pi": None})]
    powered = {node: value for node, value in powered.items() if not follows_code(node, interpolators)} | held

    # klu takes an .ic only on a node that a transistor stamps, not on one between resistors alone
    devices = netlist.devices(library, "xlane", cell, LANE_PORTS)
    touched = {node for _, _, terminals in devices for node in terminals.values()} | heated
    powered = {node: value for node, value in powered.items() if node in touched}
    photo = photodiode.periodic_state(channel, pattern, UI, LOW, HIGH, RISE, 0.0)
    return powered | {f"xpd.{node}": value for node, value in photo.items()}, devices, (attempts, start_cpu, drift)


def settling(waves, span):
    # the largest move of any node voltage over the ramp's last span, device-internal nodes aside
    time = waves["time"]
    if time[-1] - time[0] <= span:
        raise measure.MeasureError("the supply ramp is shorter than its settling span")
    index = int(np.searchsorted(time, time[-1] - span))
    moves = [(abs(float(value[-1] - value[index])), name) for name, value in waves.items()
             if name.startswith("v(") and "#" not in name and not name.endswith(".t)")]
    if not moves:
        raise measure.MeasureError("the supply ramp wrote no node voltage")
    return max(moves)


def settled_state(waves):
    state = {}
    for name, value in waves.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node or node in ("time", "ramp", "v-sweep") or node.endswith("_src") or node.endswith("pin"):
            continue
        if node.startswith("xpd.") or node == "photo":
            continue
        state[node] = float(value[-1])
    return state


def hold_margin(time, latch_input, latch_output, transitions, rising, starts, thresholds, window):
    # Each pulse's crossing of its threshold nearest its peak, and the latch output's turn after it, give the
    # latch delay at the run's opening pulse and the output's crossing grid; the holds are the statistical model's.
    upper, lower = thresholds
    inputs, outputs = np.zeros(len(starts)), np.zeros(len(starts))
    for side, level, direction in ((rising, upper, +1), (~rising, lower, -1)):
        peaks = starts[side] + UI / 2
        inputs[side] = measure.nearest(peaks, measure.crossings(time, latch_input, level, direction), UI)
        outputs[side] = measure.first_after(inputs[side], measure.crossings(time, latch_output, 0.0, direction), UI)
    # the last transition only closes the run before it
    openings = measure.grid_points(outputs[:-1], UI)
    lengths = np.round(np.diff(transitions) / UI)
    ends = measure.hold_ends(openings, lengths, (outputs - inputs)[:-1], UI, window)
    return measure.hold_margin(time, latch_input, starts[:-1] + UI, ends, rising[:-1], upper, lower)


def retiming(waves, time, after, vdd):
    setups, holds = [], []
    for data_p, data_n, clock_p, clock_n in CML_RETIMING:
        data_times = measure.crossings(time, differential(waves, data_p, data_n), 0.0)
        clock_times = measure.crossings(time, differential(waves, clock_p, clock_n), 0.0, +1)
        setup, hold = measure.worst_setup_hold(data_times[data_times > after], clock_times[clock_times > after])
        setups.append((setup, data_p))
        holds.append((hold, data_p))
    clock_times = measure.crossings(time, measure.signal(waves, "ck1g25"), vdd / 2, +1)
    for bit in CMOS_RETIMING:
        data_times = measure.crossings(time, measure.signal(waves, f"xlane.{bit}"), vdd / 2)
        setup, hold = measure.worst_setup_hold(data_times[data_times > after], clock_times[clock_times > after])
        setups.append((setup, bit))
        holds.append((hold, bit))
    return min(setups), min(holds)


def edge_phase(waves, time, latch_output, output_crossings):
    # e0 samples at ckq rising and e1 at ckq falling; each sampler's decision is read half a period later,
    # while its slave holds
    clock = differential(waves, *CKQ)
    offsets, late = [], []
    for sampler, direction in ((0, +1), (1, -1)):
        instants = measure.crossings(time, clock, 0.0, direction)
        instants = instants[(instants > output_crossings[0]) & (instants < time[-1] - 2 * UI)]
        decisions = measure.sample(time, differential(waves, f"xlane.e{sampler}p", f"xlane.e{sampler}n"), instants + UI + 10e-12)
        for instant, decision in zip(instants, decisions):
            nearest = output_crossings[np.argmin(np.abs(output_crossings - instant))]
            if abs(nearest - instant) > UI / 2:
                continue
            after = np.interp(nearest + UI / 2, time, latch_output) > 0
            offsets.append(nearest - instant)
            late.append(bool(decision) == after)
    return measure.phase_offset(np.array(offsets), np.array(late))


def crossing_timing(waves, time, latch_output, sent, change, start, aperture):
    # the latch output's crossings after start about their grid, split by the run that each one's transition
    # ends, and the data samplers' mean instant against the opening that the crossings leave
    rises = measure.crossings(time, latch_output, 0.0, +1)
    falls = measure.crossings(time, latch_output, 0.0, -1)
    instants = np.concatenate([rises, falls])
    order = np.argsort(instants)
    instants, rising = instants[order], np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])[order]
    inside = instants > start
    instants, rising = instants[inside], rising[inside]
    found = measure.crossing_transitions(instants, rising, change * UI, sent[change] == 1, (start, time[-1]), UI, 3 * UI)
    if found[0] == 0:
        raise measure.MeasureError("a crossing ends the first transition, whose run began before the pattern")
    lengths = change[found] - change[found - 1]
    residual = instants - measure.grid_points(instants, UI)
    groups = measure.spread_by_run(residual, lengths)
    centre = measure.opening_centre(residual, UI)

    # xsd0 samples on cki rising at its own clock pins and xsd1 on cki falling, each an aperture after its crossing
    clock = differential(waves, *CKI)
    sampled = []
    for direction in (+1, -1):
        edges = measure.crossings(time, clock, 0.0, direction)
        sampled.append(edges[(edges > instants[0]) & (edges < instants[-1])] + aperture)
    data = measure.grid_offset(np.concatenate(sampled), instants, UI)

    figures = {"crossing_count": groups["all"][2], "crossing_spread_ps": 1e12 * groups["all"][0]}
    for name in ("run1", "longer"):
        spread, mean, count = groups[name]
        figures |= {f"crossing_count_{name}": count, f"crossing_spread_{name}_ps": 1e12 * spread,
                    f"crossing_mean_{name}_ps": 1e12 * mean}
    return figures | {
        "data_instant_ps": 1e12 * data,
        "data_instant_d0_ps": 1e12 * measure.grid_offset(sampled[0], instants, UI),
        "data_instant_d1_ps": 1e12 * measure.grid_offset(sampled[1], instants, UI),
        "opening_centre_ps": 1e12 * centre,
        "data_centring_ps": 1e12 * (data - centre),
        "sampler_aperture_ps": 1e12 * aperture,
    }


def latch_alone(codes, positive, negative):
    # the hysteresis latch at the lane's threshold code on its own bias, driven through 50 Ohm a side
    return [
        "vccsrc vcc 0 {vcc}",
        "vddsrc vdd 0 {vdd}",
        *REFERENCE,
        "xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias",
        *code_sources("thr", codes["thr"]),
        f"vinp inp_src 0 {positive}",
        f"vinn inn_src 0 {negative}",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "xhl inp inn outp outn thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vcc vdd 0 hyst_latch",
    ]


def threshold_deck(env, codes, common):
    lines = [
        "* hysteresis threshold at the lane's code",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *latch_alone(codes, f"pwl(0 {common} 5n {common - 0.15} 15n {common + 0.15} 25n {common - 0.15})",
                     f"pwl(0 {common} 5n {common + 0.15} 15n {common - 0.15} 25n {common + 0.15})"),
        ".tran 5p 25n",
        ".control",
        "run",
        "write threshold.raw v(inp) v(inn) v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def staircase(shapes, heights, resets, start=SEARCH_START):
    # each height takes four slots: a reset low, a rising test pulse, a reset high, a falling test pulse
    (grid_up, up), (grid_down, down) = shapes
    if len(heights[0]) != len(heights[1]):
        raise measure.MeasureError("both polarities need the same number of heights")
    if min(grid_up[0], grid_down[0]) < -PULSE_BEFORE or max(grid_up[-1], grid_down[-1]) >= SLOT - PULSE_BEFORE:
        raise measure.MeasureError("a pulse shape is wider than its slot")
    times, values = [np.array([0.0])], [np.array([0.0])]
    slot = 0
    for height_up, height_down in zip(*heights):
        for grid, shape, amplitude in ((grid_down, down, -resets[1]), (grid_up, up, height_up),
                                       (grid_up, up, resets[0]), (grid_down, down, -height_down)):
            times.append(start + slot * SLOT + PULSE_BEFORE + grid)
            values.append(amplitude * shape)
            slot += 1
    times.append(np.array([start + slot * SLOT]))
    values.append(np.array([0.0]))
    return np.concatenate(times), np.concatenate(values)


def read_staircase(time, given, output, count, start=SEARCH_START):
    # (peak, flipped) of every test pulse of each polarity; a reset that leaves the latch in the wrong state,
    # as an inverted latch does, fails
    results = ([], [])
    for k in range(count):
        for index, kind in enumerate(SLOT_KINDS):
            begin = start + (len(SLOT_KINDS) * k + index) * SLOT
            end = begin + SLOT
            if end > time[-1] + SEARCH_STEP / 2:
                raise measure.MeasureError(f"the staircase stops at {time[-1]:g} s, before its slot ending at {end:g} s")
            state = float(np.interp(end - SEARCH_STEP, time, output))
            if abs(state) < SWING / 6:
                raise measure.MeasureError(f"the latch has not settled at the end of the {kind} slot at {begin:g} s")
            high = state > 0
            if (kind == "reset_low" and high) or (kind == "reset_high" and not high):
                raise measure.MeasureError(f"the {kind} pulse at {begin:g} s left the latch {'high' if high else 'low'}")
            inside = (time >= begin) & (time <= end)
            if kind == "up":
                results[0].append((float(given[inside].max()), high))
            elif kind == "down":
                results[1].append((float(-given[inside].min()), not high))
    return results


def bracket(heights, results):
    # the highest test pulse that left the latch and the lowest that flipped it, as (height, peak); the two may
    # cross where the flip height varies from one transient to the next
    if len(heights) != len(results) or len(heights) == 0:
        raise measure.MeasureError("every height needs one result")
    kept = [(result[0], height) for height, result in zip(heights, results) if not result[1]]
    flipped = [(result[0], height) for height, result in zip(heights, results) if result[1]]
    below = max(kept) if kept else None
    above = min(flipped) if flipped else None
    return (below and (below[1], below[0])), (above and (above[1], above[0]))


def search_thresholds(simulate, guesses, count=SEARCH_HEIGHTS, resolution=RESOLUTION, rounds=SEARCH_ROUNDS):
    # the smallest peak that flips the latch, upward from low and downward from high, as magnitudes with
    # the width of the band between the last peak that left it and the first that flipped it
    spans = [(guess - 0.009, guess + 0.015) for guess in guesses]
    seen = [([], []), ([], [])]
    found = [None, None]
    for _ in range(rounds):
        heights = [np.linspace(low, high, count) for low, high in spans]
        results = simulate(*heights)
        for side in (0, 1):
            if found[side] is not None:
                continue
            if len(results[side]) != len(heights[side]):
                raise measure.MeasureError("every height needs one result")
            seen[side][0].extend(heights[side])
            seen[side][1].extend(results[side])
            low, high = spans[side]
            below, above = bracket(*seen[side])
            if below is None:
                if low <= 0:
                    raise measure.MeasureError("the latch flips on a pulse of zero height")
                spans[side] = (max(low - 2 * (high - low), 0.0), low)
            elif above is None:
                spans[side] = (high, high + 2 * (high - low))
            else:
                (height_low, peak_low), (height_high, peak_high) = below, above

                # Take the highest peak that left the latch where it lies above one that flipped it: the
                # flip height then varies between transients by more than the resolution.
                if peak_high - peak_low <= resolution:
                    threshold = peak_low if peak_low >= peak_high else (peak_low + peak_high) / 2
                    found[side] = (threshold, abs(peak_high - peak_low))
                spans[side] = (min(height_low, height_high), max(height_low, height_high))
        if None not in found:
            return found
    raise measure.MeasureError(f"the threshold search did not reach {1e3 * resolution:g} mV in {rounds} rounds")


def lane_pulses(waves, time, latch_input, starts, rising):
    # mean isolated pulse of each sign, its largest peak and the phase of the peaks after a cki crossing
    lonely = measure.isolated(starts, ISOLATION, ISOLATION)
    shapes, largest, peaks = [], [], []
    for sign, side in ((1.0, rising), (-1.0, ~rising)):
        instants = measure.pulse_peaks(time, sign * latch_input, starts[side], UI)
        peaks.append(instants)
        shapes.append(measure.pulse_shape(time, sign * latch_input, instants[lonely[side]], PULSE_BEFORE, PULSE_AFTER, SEARCH_STEP))
        largest.append(float(np.max(sign * np.interp(instants, time, latch_input))))
    crossings = measure.crossings(time, differential(waves, *CKI), 0.0)
    phase = measure.circular_phase(np.concatenate(peaks), crossings, UI)
    return shapes, largest, phase


def dynamic_deck(env, codes, common, clocks, pulses):
    crossing, levels = clocks
    time, value = pulses
    positive = photodiode.pwl_text(zip(time, common + value / 2))
    negative = photodiode.pwl_text(zip(time, common - value / 2))
    lines = [
        "* hysteresis threshold at the lane's code, lane-shaped pulses",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {composite_path('sampler')}",
        f".option method={METHOD} reltol={RELTOL:g}",
        *latch_alone(codes, positive, negative),
        "xsd0 outp outn ckip ckin d0p d0n vbn_dig vcc 0 sampler",
        "xsd1 outp outn ckin ckip d1p d1n vbn_dig vcc 0 sampler",
        "xse0 outp outn ckqp ckqn e0p e0n vbn_dig vcc 0 sampler",
        "xse1 outp outn ckqn ckqp e1p e1n vbn_dig vcc 0 sampler",
        *clock("cki", "ckip", "ckin", crossing, levels),
        *clock("ckq", "ckqp", "ckqn", crossing + UI / 2, levels),
        f".tran {SEARCH_STEP:.1e} {time[-1]:.4e} 0 {SEARCH_STEP:.1e}",
        ".control",
        "run",
        "write dynamic.raw v(inp) v(inn) v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dynamic_thresholds(env, codes, common, static, waves, latch_input, starts, rising, folder):
    shapes, largest, phase = lane_pulses(waves, waves["time"], latch_input, starts, rising)
    window = waves["time"] > WARMUP_UI * UI
    levels = tuple(float(level) for level in np.percentile(measure.signal(waves, CKI[0])[window], [2, 98]))
    crossing = (SEARCH_START + PULSE_BEFORE - phase) % UI + 2 * UI
    guesses = (static[0], -static[1])
    resets = tuple(max(2 * guess, peak) for guess, peak in zip(guesses, largest))
    spent = [0.0, 0]

    def simulate(heights_up, heights_down):
        pulses = staircase(shapes, (heights_up, heights_down), resets)
        spent[0] += run_retried(dynamic_deck(env, codes, common, (crossing, levels), pulses), folder,
                                f"dynamic{spent[1]}")
        spent[1] += 1
        search = measure.read_raw(folder / "dynamic.raw")
        given = differential(search, "inp", "inn")
        output = differential(search, "outp", "outn")
        return read_staircase(search["time"], given, output, len(heights_up))

    (upper, upper_step), (lower, lower_step) = search_thresholds(simulate, guesses)
    widths = [measure.pulse_width(*shape) for shape in shapes]
    return {"upper": upper, "lower": -lower, "resolution": max(upper_step, lower_step), "widths": widths,
            "phase": phase, "cpu": spent[0], "runs": spent[1]}


def worst_margin(time, latch_input, starts, rising, thresholds):
    # rising pulses against the upper threshold, falling ones against the lower, the worse of the two
    upper, lower = thresholds
    if not upper > lower:
        raise measure.MeasureError(f"the upper threshold {upper:g} V is not above the lower {lower:g} V")
    margin_up = measure.pulse_margin(time, latch_input, starts[rising], rising[rising], upper, UI)
    margin_down = measure.pulse_margin(time, latch_input, starts[~rising], rising[~rising], -lower, UI)
    return min(margin_up, margin_down)


def subcircuit_lines(text, cell):
    lines = netlist.logical_lines(text)
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
    end = next(index for index in range(start, len(lines)) if lines[index].split()[0] == ".ends")
    return [" ".join(line.split()) for line in lines[start:end]]


def is_extracted(netlist_text, cell):
    schematic = (ROOT / "cells" / f"{cell}.spice").read_text()
    return subcircuit_lines(netlist_text, cell) != subcircuit_lines(schematic, cell)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=["long", "short"], required=True)
    parser.add_argument("--words", type=int, default=32)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step in seconds")
    parser.add_argument("--method", choices=["trap", "gear"], default=METHOD)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    return parser.parse_args()


def main():
    args = arguments()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    codes, params = lane_codes(env, args.channel, folder)
    codes = checked_codes(codes)
    settings = {"max_step": args.max_step, "method": args.method, "reltol": args.reltol}

    # stimulus
    pattern = PATTERN
    total_ui = WARMUP_UI + LATENCY_UI + WORD_BITS * args.words
    sent = np.resize(pattern, total_ui + 16)
    stop = total_ui * UI

    # every latch and the hysteresis latch in the state of the bits sent before t = 0
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    library = netlist_text + "".join(composite_path(name).read_text() for name in COMPOSITES)
    initial, devices, powerup = start_state(env, args.channel, codes, stop, folder, settings, library)

    # transistor lane
    cpu = run_ngspice(build_deck(env, args.channel, codes, stop, initial, settings), folder, "lane")
    counts = measure.solver_counts((folder / "lane.log").read_text())
    waves = measure.read_raw(folder / "lane.raw")
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise measure.MeasureError(f"the lane stopped at {time[-1]:g} s of {stop:g} s")
    margin, width, hold, instant = report(args, env, codes, waves, sent, total_ui, folder, devices, (cpu, counts),
                                          powerup, params)

    # the model at the same codes, noiseless, against the transistors
    predicted = eye.evaluate(params, codes=eye.Codes(codes["off"], codes["thr"]))
    print(f"model_margin_mv = {1e3 * predicted.margin:.2f}")
    print(f"model_eye_width_ps = {1e12 * predicted.eye_width:.2f}")
    print(f"margin_error_pct = {measure.relative_error_pct(predicted.margin, margin):.2f}")
    print(f"eye_width_error_pct = {measure.relative_error_pct(predicted.eye_width, width):.2f}")
    print(f"model_hold_margin_mv = {1e3 * predicted.hold_margin:.2f}")
    print(f"hold_margin_error_pct = {measure.relative_error_pct(predicted.hold_margin, hold):.2f}")

    # the model's loop at the same codes, where its data samplers settle against the lane's
    looped = eye.evaluate(params, gains=eye.read_gains(), codes=eye.Codes(codes["off"], codes["thr"]), jtol=False)
    print(f"model_data_instant_ps = {1e12 * looped.sample_instant:.2f}")
    print(f"data_instant_error_ps = {1e12 * (looped.sample_instant - instant):.2f}")


def report(args, env, codes, waves, sent, total_ui, folder, devices, effort, powerup, params):
    time = waves["time"]
    vdd = float(env["SIGNOFF_VDD"])
    pattern = PATTERN

    # words at the cmos flops
    clock = measure.signal(waves, "ck1g25")
    falling = measure.crossings(time, clock, vdd / 2, -1)
    falling = falling[falling > (WARMUP_UI + LATENCY_UI) * UI][:args.words]
    if len(falling) < args.words:
        raise measure.MeasureError(f"only {len(falling)} of {args.words} words were clocked out")
    data = np.array([measure.sample(time, measure.signal(waves, f"d{bit}"), falling, vdd / 2) for bit in range(WORD_BITS)]).T
    edges = np.array([measure.sample(time, measure.signal(waves, f"e{bit}"), falling, vdd / 2) for bit in range(2)]).T
    offset, errors = measure.align(data.reshape(-1), pattern, minimum=min(2 * len(pattern), 2 * WORD_BITS))

    # edge pairing and votes of the kept edges
    after, lead = edge_map()
    aligned = np.resize(np.roll(pattern, -offset), data.size + 1)
    words = [aligned[index * WORD_BITS:(index + 1) * WORD_BITS + 1] for index in range(lead, args.words)]
    pairing = measure.edge_pairing_errors(words, edges[:args.words - lead], after)
    early, late = measure.edge_votes(words, edges[:args.words - lead], after)

    # pulse margin at the latch input
    latch_input = differential(waves, "xlane.lap", "xlane.lan")
    change = np.nonzero(sent[1:total_ui] != sent[:total_ui - 1])[0] + 1
    transitions = change * UI
    rising = sent[change] == 1
    keep = transitions > WARMUP_UI * UI
    delay = front_delay(time, latch_input, transitions[keep], rising[keep], 3 * UI)
    common = float(np.mean((measure.signal(waves, "xlane.lap") + measure.signal(waves, "xlane.lan"))[time > WARMUP_UI * UI]) / 2)
    run_ngspice(threshold_deck(env, codes, common), folder, "threshold")
    upper, lower = thresholds(measure.read_raw(folder / "threshold.raw"))
    starts = transitions[keep] + delay - UI / 2
    margin = worst_margin(time, latch_input, starts, rising[keep], (upper, lower))

    # the same against the threshold that lane-shaped pulses meet
    dynamic = dynamic_thresholds(env, codes, common, (upper, lower), waves, latch_input, starts, rising[keep], folder)
    pulse_margin = worst_margin(time, latch_input, starts, rising[keep], (dynamic["upper"], dynamic["lower"]))

    # latch output crossings: eye width and the edge samplers' phase
    start = WARMUP_UI * UI
    latch_output = differential(waves, "xlane.hlp", "xlane.hln")
    output_crossings = measure.crossings(time, latch_output, 0.0)
    output_crossings = output_crossings[output_crossings > start]
    width = measure.eye_width(output_crossings, UI)
    phase = edge_phase(waves, time, latch_output, output_crossings)
    timing = crossing_timing(waves, time, latch_output, sent, change, start, params.aperture)

    # the smallest distance to the opposite threshold while the latch holds, up to each run's last sample
    hold_distance, _, hold_instant = hold_margin(time, latch_input, latch_output, transitions[keep], rising[keep],
                                                 starts, (upper, lower), params.sampler_window)

    # timing, power, ratings
    (setup, setup_at), (hold, hold_at) = retiming(waves, time, start, vdd)
    window = time > start
    volts = {"vcc": float(env["SIGNOFF_VCC"]), "vdd": vdd}
    power = -(volts["vcc"] * np.mean(measure.signal(waves, "i(vccsrc)")[window])
              + vdd * np.mean(measure.signal(waves, "i(vddsrc)")[window]))
    groups = group_power(waves, window, metered_lane(composite_path("lane").read_text())[1], volts)
    power_outside = checked_power(power, groups)
    outside = measure.ratings_outside(devices, waves, time > 0.2e-9, measure.RATINGS)
    saturated = measure.saturated(devices, waves, window, SATURATION["vce"], SATURATION["vbe_span"], SATURATION["vbe_floor"])

    # the latch input as the transient starts
    first = time <= UI
    start_peak = latch_input[first][np.argmax(np.abs(latch_input[first]))]

    print(f"off_code = {codes['off']}")
    print(f"thr_code = {codes['thr']}")
    print(f"pi_code = {binary(codes['pi_gray'])}")
    print(f"errors = {errors}")
    print(f"bits = {data.size}")
    print(f"pulse_margin_mv = {1e3 * pulse_margin:.2f}")
    print(f"margin_mv = {1e3 * margin:.2f}")
    print(f"hold_margin_mv = {1e3 * hold_distance:.2f}")
    print(f"eye_width_ps = {1e12 * width:.2f}")
    print(f"threshold_dynamic_upper_mv = {1e3 * dynamic['upper']:.2f}")
    print(f"threshold_dynamic_lower_mv = {1e3 * dynamic['lower']:.2f}")
    print(f"threshold_upper_mv = {1e3 * upper:.2f}")
    print(f"threshold_lower_mv = {1e3 * lower:.2f}")
    print(f"threshold_resolution_mv = {1e3 * dynamic['resolution']:.2f}")
    print(f"test_pulse_rising_width_ps = {1e12 * dynamic['widths'][0]:.2f}")
    print(f"test_pulse_falling_width_ps = {1e12 * dynamic['widths'][1]:.2f}")
    print(f"test_pulse_clock_phase_ps = {1e12 * dynamic['phase']:.2f}")
    print(f"threshold_search_runs = {dynamic['runs']}")
    print(f"threshold_search_cpu_s = {dynamic['cpu']:.1f}")
    print(f"power_mw = {1e3 * power:.2f}")
    for group, watts in groups.items():
        print(f"power_{group}_mw = {1e3 * watts:.2f}")
    print(f"power_outside_mw = {1e3 * power_outside:.2f}")
    print(f"retime_setup_ps = {1e12 * setup:.2f}")
    print(f"retime_hold_ps = {1e12 * hold:.2f}")
    print(f"edge_pairing_errors = {pairing}")
    print(f"early_votes = {early}")
    print(f"late_votes = {late}")
    print(f"edge_phase_codes = {phase / CODE:.2f}")
    for name, value in timing.items():
        print(f"{name} = {value:.2f}" if name.endswith("_ps") else f"{name} = {value}")
    print(f"ratings_outside = {len(outside)}")
    print(f"saturated = {len(saturated)}")
    print(f"tia_extracted = {int(is_extracted(Path(env['SIGNOFF_NETLIST']).read_text(), 'tia'))}")
    attempts, start_cpu, (drift, drift_node) = powerup
    print(f"start_attempts = {attempts}")
    print(f"start_cpu_s = {start_cpu:.1f}")
    print(f"start_drift_mv = {1e3 * drift:.2f}")
    print(f"start_photocurrent_ua = {1e6 * photodiode.periodic_output(args.channel, pattern, UI, LOW, HIGH, RISE, 0.0):.2f}")
    print(f"start_latch_input_mv = {1e3 * latch_input[0]:.2f}")
    print(f"start_first_ui_peak_mv = {1e3 * start_peak:.2f}")
    cpu, counts = effort
    print(f"iterations_per_ui = {counts['iterations'] / total_ui:.1f}")
    print(f"accepted_points_per_ui = {counts['accepted'] / total_ui:.1f}")
    print(f"rejected_points = {counts['rejected']}")
    print(f"cpu_s_per_ui = {cpu / total_ui:.2f}")
    print(f"worst setup at {setup_at}, worst hold at {hold_at}, largest drift at the end of the ramp on {drift_node}")
    print(f"smallest hold distance at {1e9 * hold_instant:.4f} ns")
    for name, worst in outside[:20]:
        print(f"outside rating: {name} at {worst:.3f} V")
    for name, vce, vbe in saturated[:40]:
        print(f"saturated: {name} at {vce:.3f} V vce, largest vbe {vbe:.3f} V")
    return margin, width, hold_distance, timing["data_instant_ps"] * 1e-12


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ParamsError, eye.ModelError, train.TrainingError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
