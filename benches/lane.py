import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure, netlist  # noqa: E402
from model import photodiode  # noqa: E402

UI = 100e-12
RISE = 16e-12
RAMP_START = 0.02
RAMP_STEPS = [0.005, 0.004, 0.003, 0.006, 0.0025]
LOW, HIGH = 28.8e-6, 228.8e-6
WARMUP_UI = 10
LATENCY_UI = 30
WORD_BITS = 8
PATTERN = measure.prbs7(127)
COMPOSITES = ["sampler", "div2", "demux14", "lane"]
LIMITS = {"npn": 1.6, "mos": 1.32}
REFERENCE = ["iref_src vcc iref 100u", "rref iref 0 20k", "cref iref 0 1p"]
LANE_PORTS = (["pd_out", "ckip", "ckin", "ckqp", "ckqn", "iref"]
              + [f"{bus}{bit}" for bus in ("off", "thr", "pi") for bit in range(5, -1, -1)]
              + [f"d{bit}" for bit in range(7, -1, -1)] + ["e1", "e0", "ck1g25", "vcc", "vdd", "0"])


def demux_points(instance, data, ck2, ck1):
    # hand-offs between opposite-phase latches inside a stage are a flip-flop's own inner node, not a retiming point
    inner = f"xlane.{instance}"
    return [
        (*data, *ck2), (*data, *ck2[::-1]),
        (f"{inner}.earlyp", f"{inner}.earlyn", *ck1), (f"{inner}.earlyp", f"{inner}.earlyn", *ck1[::-1]),
        (f"{inner}.latep", f"{inner}.laten", *ck1), (f"{inner}.latep", f"{inner}.laten", *ck1[::-1]),
    ]


CML_RETIMING = (
    demux_points("xdm0", ("xlane.d0p", "xlane.d0n"), ("xlane.c2qp", "xlane.c2qn"), ("xlane.c1qp", "xlane.c1qn"))
    + demux_points("xdm1", ("xlane.d1p", "xlane.d1n"), ("xlane.c2ip", "xlane.c2in"), ("xlane.c1qp", "xlane.c1qn"))
    + [("xlane.e0p", "xlane.e0n", "xlane.delay4p", "xlane.delay4n"), ("xlane.e1p", "xlane.e1n", "xlane.delay4p", "xlane.delay4n")]
)
CMOS_RETIMING = [f"c{bit}" for bit in range(8)] + ["ce0", "ce1"]


def edge_map():
    text = (ROOT / "rtl" / "lane_map.svh").read_text()
    found = re.search(r"EDGE_AFTER\s*\[2\]\s*=\s*'\{\s*(\d+)\s*,\s*(\d+)\s*\}", text)
    lead = re.search(r"EDGE_WORD_LEAD\s*=\s*(\d+)\s*;", text)
    if not found or not lead:
        raise measure.MeasureError("rtl/lane_map.svh has no EDGE_AFTER table or EDGE_WORD_LEAD")
    return [int(found[1]), int(found[2])], int(lead[1])


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"the bench runs under signoff, which sets {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def codes():
    table = tomllib.loads((ROOT / "benches" / "lane_codes.toml").read_text())
    for name in ("off", "thr", "pi"):
        if not isinstance(table.get(name), int) or not 0 <= table[name] < 64:
            raise measure.MeasureError(f"benches/lane_codes.toml needs {name} as a code from 0 to 63")
    return table


def code_sources(prefix, value, gray=False, ramped=False):
    if gray:
        value ^= value >> 1
    lines = []
    for bit in range(6):
        level = "{vdd}" if value >> bit & 1 else "0"
        source = f"e{prefix}{bit} {prefix}{bit}_src 0 ramp 0 {level}" if ramped else f"v{prefix}{bit} {prefix}{bit}_src 0 {level}"
        lines.append(source)
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return lines


def clock(name, positive, negative, delay, levels):
    low, high = levels
    period, edge = 2 * UI, 25e-12
    width = period / 2 - edge
    return [
        f"v{name}p {name}p_src 0 pulse({low} {high} {delay:.4e} {edge:.1e} {edge:.1e} {width:.4e} {period:.4e})",
        f"v{name}n {name}n_src 0 pulse({high} {low} {delay:.4e} {edge:.1e} {edge:.1e} {width:.4e} {period:.4e})",
        f"r{name}p {name}p_src {positive} 50",
        f"r{name}n {name}n_src {negative} 50",
    ]


def build_deck(env, channel, table, stop, initial, powerup=False, step=RAMP_STEPS[0]):
    vcc = float(env["SIGNOFF_VCC"])
    low, high = vcc - 0.3, vcc
    if powerup:
        supplies = ["vramp ramp 0 0", "evcc vccpin 0 ramp 0 {vcc}", "evdd vddpin 0 ramp 0 {vdd}"]
        reference = ["giref vcc iref ramp 0 100u", *REFERENCE[1:]]
        photo = [f"gphoto vcc photo ramp 0 {(LOW + HIGH) / 2:.4e}"]
        clocks = [f"e{name} {name}_src 0 ramp 0 {level}" for name, level in
                  (("ckip", high), ("ckin", low), ("ckqp", high), ("ckqn", low))]
        clocks += [f"r{name} {name}_src {name} 50" for name in ("ckip", "ckin", "ckqp", "ckqn")]
        analysis = [".control", f"dc vramp {RAMP_START} 1 {step}", "write powerup.raw"]
    else:
        supplies = ["vccsrc vccpin 0 {vcc}", "vddsrc vddpin 0 {vdd}"]
        reference = REFERENCE
        photo = ["iphoto vcc photo " + photodiode.pwl_text(photodiode.photocurrent_pwl(PATTERN, UI, LOW, HIGH, RISE, 0.0, stop))]
        clocks = clock("cki", "ckip", "ckin", 0.0, (low, high)) + clock("ckq", "ckqp", "ckqn", UI / 2, (low, high))
        analysis = [".option interp", f".tran 2p {stop:.4e} 0 1p", ".control", "run", "write lane.raw"]
    lines = [
        f"* tomtit-lane, prbs7 through pd_{channel}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *[f".include {ROOT / 'cells' / (name + '.spice')}" for name in COMPOSITES],
        f".include {ROOT / 'benches' / ('pd_' + channel + '.spice')}",
        ".option klu",
        *supplies,
        "rvcc vccpin vcc 20m",
        "rdd vddpin vdd 20m",
        f"xpd photo pd_out vcc pd_{channel}",
        *photo,
        *reference,
        *code_sources("off", table["off"], ramped=powerup),
        *code_sources("thr", table["thr"], ramped=powerup),
        *code_sources("pi", table["pi"], gray=True, ramped=powerup),
        *clocks,
        f"xlane {' '.join(LANE_PORTS)} lane",
        *[f"xload{bit} d{bit} ck1g25 q{bit} vdd 0 cmos_dff" for bit in range(8)],
        *[f"xloade{bit} e{bit} ck1g25 qe{bit} vdd 0 cmos_dff" for bit in range(2)],
        *[f".ic v({node})={value:.6e}" for node, value in initial.items()],
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(env, channel, table, stop, folder):
    # newton can land on a balanced latch's unstable branch, so a failed sweep is retried with other steps
    failures = []
    for step in RAMP_STEPS:
        try:
            run_ngspice(build_deck(env, channel, table, stop, {}, powerup=True, step=step), folder, "powerup")
        except measure.MeasureError as error:
            failures.append(f"step {step}: {error}")
            continue
        print(f"supply sweep converged with steps of {step}")
        return settled_state(measure.read_raw(folder / "powerup.raw"))
    raise measure.MeasureError("no supply sweep converged: " + "; ".join(failures))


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


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failures = [line for line in (done.stdout + done.stderr).split("\n")
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failures:
        raise measure.MeasureError(f"ngspice failed on {name}: {(failures or ['exit ' + str(done.returncode)])[0]}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def front_delay(time, value, transitions, rising, span):
    lags = np.arange(0.0, span, 1e-12)
    scores = [sum((1 if up else -1) * np.interp(instant + lag, time, value) for instant, up in zip(transitions, rising))
              for lag in lags]
    return lags[int(np.argmax(scores))]


def differential(waves, positive, negative):
    return measure.signal(waves, positive) - measure.signal(waves, negative)


def retiming(waves, time, after, vdd):
    setups, holds = [], []
    for data_p, data_n, clock_p, clock_n in CML_RETIMING:
        data_times = measure.crossings(time, differential(waves, data_p, data_n), 0.0)
        clock_times = measure.crossings(time, differential(waves, clock_p, clock_n), 0.0, +1)
        setup, hold = measure.worst_setup_hold(data_times[data_times > after], clock_times[clock_times > after])
        setups.append(setup)
        holds.append(hold)
    clock_times = measure.crossings(time, measure.signal(waves, "ck1g25"), vdd / 2, +1)
    for bit in CMOS_RETIMING:
        data_times = measure.crossings(time, measure.signal(waves, f"xlane.{bit}"), vdd / 2)
        setup, hold = measure.worst_setup_hold(data_times[data_times > after], clock_times[clock_times > after])
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def threshold_deck(env, table, common):
    vcc = float(env["SIGNOFF_VCC"])
    lines = [
        "* hysteresis threshold at the lane's code",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vccsrc vcc 0 {vcc}",
        "vddsrc vdd 0 {vdd}",
        *REFERENCE,
        "xbias iref vbn_fe vbn_ck vbn_dig vbp vref vcc vdd 0 bias",
        *code_sources("thr", table["thr"]),
        f"vinp inp_src 0 pwl(0 {common} 5n {common - 0.15} 15n {common + 0.15} 25n {common - 0.15})",
        f"vinn inn_src 0 pwl(0 {common} 5n {common + 0.15} 15n {common - 0.15} 25n {common + 0.15})",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "xhl inp inn outp outn thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp vcc vdd 0 hyst_latch",
        ".tran 5p 25n",
        ".control",
        "run",
        "write threshold.raw v(inp) v(inn) v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def thresholds(waves):
    time = waves["time"]
    given = differential(waves, "inp", "inn")
    output = differential(waves, "outp", "outn")
    # the first 5 ns set the latch low from whatever state the operating point left
    up = measure.crossings(time, output, 0.0, +1)
    down = measure.crossings(time, output, 0.0, -1)
    up, down = up[up > 5e-9], down[down > 5e-9]
    if len(up) != 1 or len(down) != 1:
        raise measure.MeasureError(f"the latch flipped {len(up)} times up and {len(down)} times down in one triangle")
    return float(np.interp(up[0], time, given)), float(np.interp(down[0], time, given))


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=["long", "short"], required=True)
    parser.add_argument("--words", type=int, default=32)
    args = parser.parse_args()

    env = environment()
    table = codes()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # stimulus
    pattern = PATTERN
    total_ui = WARMUP_UI + LATENCY_UI + WORD_BITS * args.words
    sent = np.resize(pattern, total_ui + 16)
    initial = {f"xpd.{node}": value for node, value in photodiode.periodic_state(args.channel, PATTERN, UI, LOW, HIGH, RISE, 0.0).items()}
    stop = total_ui * UI

    # operating point by a supply sweep, since ngspice's own stepping fails on the whole lane
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    library = netlist_text + "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in COMPOSITES)
    powered = operating_point(env, args.channel, table, stop, folder)

    # klu takes an .ic only on a node that a transistor stamps, not on one between resistors alone
    devices = netlist.devices(library, "xlane", "lane", LANE_PORTS)
    touched = {node for _, _, terminals in devices for node in terminals.values()}
    powered = {node: value for node, value in powered.items() if node in touched}

    # the sweep leaves every latch balanced, so start each one from a definite state
    for _, _, terminals in netlist.devices(library, "xlane", "lane", LANE_PORTS, {"cml_latch": None}):
        middle = (powered[terminals["qp"]] + powered[terminals["qn"]]) / 2
        powered[terminals["qp"]], powered[terminals["qn"]] = middle + 0.15, middle - 0.15
    initial = powered | initial

    # transistor lane
    cpu = run_ngspice(build_deck(env, args.channel, table, stop, initial), folder, "lane")
    waves = measure.read_raw(folder / "lane.raw")
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise measure.MeasureError(f"the lane stopped at {time[-1]:g} s of {stop:g} s")

    # words at the cmos flops
    clock = measure.signal(waves, "ck1g25")
    falling = measure.crossings(time, clock, vdd / 2, -1)
    falling = falling[falling > (WARMUP_UI + LATENCY_UI) * UI][:args.words]
    if len(falling) < args.words:
        raise measure.MeasureError(f"only {len(falling)} of {args.words} words were clocked out")
    data = np.array([measure.sample(time, measure.signal(waves, f"d{bit}"), falling, vdd / 2) for bit in range(WORD_BITS)]).T
    edges = np.array([measure.sample(time, measure.signal(waves, f"e{bit}"), falling, vdd / 2) for bit in range(2)]).T
    offset, errors = measure.align(data.reshape(-1), pattern)

    # edge pairing
    after, lead = edge_map()
    aligned = np.resize(np.roll(pattern, -offset), data.size + 1)
    words = [aligned[index * WORD_BITS:(index + 1) * WORD_BITS + 1] for index in range(lead, args.words)]
    pairing = measure.edge_pairing_errors(words, edges[:args.words - lead], after)

    # pulse margin at the latch input
    latch_input = differential(waves, "xlane.lap", "xlane.lan")
    change = np.nonzero(sent[1:total_ui] != sent[:total_ui - 1])[0] + 1
    transitions = change * UI
    rising = sent[change] == 1
    keep = transitions > WARMUP_UI * UI
    delay = front_delay(time, latch_input, transitions[keep], rising[keep], 3 * UI)
    common = float(np.mean((measure.signal(waves, "xlane.lap") + measure.signal(waves, "xlane.lan"))[time > WARMUP_UI * UI]) / 2)
    run_ngspice(threshold_deck(env, table, common), folder, "threshold")
    upper, lower = thresholds(measure.read_raw(folder / "threshold.raw"))
    margin_up = measure.pulse_margin(time, latch_input, transitions[keep & rising] + delay - UI / 2,
                                     rising[keep & rising], upper, UI)
    margin_down = measure.pulse_margin(time, latch_input, transitions[keep & ~rising] + delay - UI / 2,
                                       rising[keep & ~rising], -lower, UI)

    # timing, power, ratings
    setup, hold = retiming(waves, time, WARMUP_UI * UI, vdd)
    window = time > WARMUP_UI * UI
    power = -(float(env["SIGNOFF_VCC"]) * np.mean(measure.signal(waves, "i(vccsrc)")[window])
              + vdd * np.mean(measure.signal(waves, "i(vddsrc)")[window]))
    outside = measure.ratings_outside(devices, waves, time > 0.2e-9, LIMITS)

    print(f"errors = {errors}")
    print(f"bits = {data.size}")
    print(f"pulse_margin_mv = {1e3 * min(margin_up, margin_down):.2f}")
    print(f"threshold_upper_mv = {1e3 * upper:.2f}")
    print(f"threshold_lower_mv = {1e3 * lower:.2f}")
    print(f"power_mw = {1e3 * power:.2f}")
    print(f"retime_setup_ps = {1e12 * setup:.2f}")
    print(f"retime_hold_ps = {1e12 * hold:.2f}")
    print(f"edge_pairing_errors = {pairing}")
    print(f"ratings_outside = {len(outside)}")
    print(f"tia_extracted = {int(is_extracted(netlist_text, 'tia'))}")
    print(f"cpu_s_per_ui = {cpu / total_ui:.2f}")
    for name, worst in outside[:20]:
        print(f"outside rating: {name} at {worst:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
