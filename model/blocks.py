import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import clock_spacing, measure, photodiode  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.params import CODES, Params, validate  # noqa: E402
from model.pi_map import selects  # noqa: E402
from model.simulation import CORE, children_cpu, clock, clock_pair, code_sources, deck, run_all  # noqa: E402

UI = 100e-12
STEP = 2.5e-12
LOW, HIGH = 28.8e-6, 228.8e-6
EDGE = 20e-12
CHARGE = 1.602176634e-19
JUNCTION = 100e-15

# the pulse is run at a tenth of its size so that the la stays linear, then scaled back
PULSE_SCALE = 0.1
PULSE_START = 200e-12
PULSE_UI = 52

OFFSET_CODES = [0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63]
OFFSET_SETTING = 32
# three latches a deck, since eleven latches with their bias blocks in one typical deck stalled on an hbt at
# every tolerance
THRESHOLD_GROUPS = [[0, 24, 48], [8, 32, 56], [16, 40, 63]]
THRESHOLD_CODES = sorted(code for group in THRESHOLD_GROUPS for code in group)
TRIANGLE = 0.32
TRIANGLE_EDGE = 12.8e-9
DELAY_CODE = 24
# a pulse whose peak passes the static threshold by 3 mV turned the latch at slow in one timing of the
# tests and not in another, so the table starts at 10 mV
OVERDRIVES = [0.01, 0.02, 0.03, 0.05, 0.1, 0.2]
# each delay test lasts four periods of the samplers' 5 GHz clocks, so every pulse meets the same phase
DELAY_SET = 0.15e-9
DELAY_REST = 0.25e-9
DELAY_SPAN = 4 * UI
# a knot every 5 ps on the pulse costs the deck a third less than every 2.5 ps and moves no delay by 0.1 ps
DELAY_KNOT = 2 * STEP
SWEEP = 0.4
SHUNT = 294.0

SAMPLER_OFFSETS = np.arange(-20e-12, 20.1e-12, 2.5e-12)
SAMPLER_NOMINAL = -90e-12
PI_CODES = [0, 8, 16]
# one code: the cores share one decode, so the spacing moves little with the code (49.867 to 49.873 ps at
# slow over one code a quadrant)
SPACING_CODES = [4]
PI_STOP = 0.8e-9


def ports(prefix, suffix=""):
    return " ".join(f"{prefix}{bit}{suffix}" for bit in range(5, -1, -1))


# front end

def front_end(channel, photo, thr=63):
    # the latch loads the la at its top code, where a small pulse never flips it
    return [
        *CORE,
        *code_sources("off", OFFSET_SETTING),
        *code_sources("thr", thr),
        *photo,
        "xpad in vcc 0 pad_esd",
        "xtia in dummy tiap tian vbn_fe vcc 0 tia",
        "xhpf tiap tian hpfp hpfn vref 0 hpf",
        f"xla hpfp hpfn lap lan {ports('off')} vbn_fe vbp vcc vdd 0 la",
        f"xlatch lap lan hlp hln {ports('thr')} vbn_fe vbp_thr vcc vdd 0 hyst_latch",
    ]


def pulse_current():
    ramp = EDGE / 0.8
    top = LOW + PULSE_SCALE * (HIGH - LOW)
    start, stop = PULSE_START, PULSE_START + UI
    points = [(0.0, LOW), (start - ramp / 2, LOW), (start + ramp / 2, top), (stop - ramp / 2, top), (stop + ramp / 2, LOW)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def pulse_deck(env, channel, temp=None):
    photo = [f"xpd photo in vcc pd_{channel}", f"iphoto vcc photo {pulse_current()}"]
    stop = PULSE_START + PULSE_UI * UI
    control = ["tran 2.5p {:.4e} 0 2p".format(stop), "write @name@.raw v(lap) v(lan)"]
    return deck(env, f"single-bit response through pd_{channel}", front_end(channel, photo), control, temp,
                [photodiode.subcircuit_path(channel)])


def pulse_response(waves):
    time = waves["time"]
    value = measure.signal(waves, "lap") - measure.signal(waves, "lan")
    before = time < PULSE_START - 2 * EDGE
    if time[-1] < PULSE_START + (PULSE_UI - 1) * UI or before.sum() < 3:
        raise MeasureError("the pulse run is cut short")
    baseline = value[before][-1]
    if np.ptp(value[before]) > 1e-4:
        raise MeasureError(f"the latch input drifts by {1e3 * np.ptp(value[before]):.3f} mV before the pulse")
    grid = PULSE_START + np.arange(int(round((PULSE_UI - 2) * UI / STEP))) * STEP
    pulse = (np.interp(grid, time, value) - baseline) / PULSE_SCALE
    if np.max(np.abs(pulse)) < 1e-3:
        raise MeasureError("the pulse at the latch input is below 1 mV")
    return pulse


# noise

def noise_deck(env, temp=None):
    # the photodiode models are noiseless: in .noise the diode is its junction capacitance alone
    photo = [f"cpd in vcc {JUNCTION:g}", f"iphoto vcc in dc {LOW:g} ac 1"]
    control = [
        "noise v(lap,lan) iphoto dec 30 1e7 1e11",
        "setplot noise1",
        "write @name@_zero.raw onoise_spectrum inoise_spectrum",
        f"alter iphoto dc = {HIGH:g}",
        "noise v(lap,lan) iphoto dec 30 1e7 1e11",
        "setplot noise3",
        "write @name@_one.raw onoise_spectrum inoise_spectrum",
    ]
    return deck(env, "noise at the latch input", front_end("long", photo), control, temp)


def noise_figures(zero, one):
    results = {}
    for name, waves, current in (("zero", zero, LOW), ("one", one, HIGH)):
        frequency = np.real(waves.get("frequency", np.array([])))
        if frequency.size < 10:
            raise MeasureError(f"the noise run at the {name} level has no spectrum")
        output = np.abs(measure.signal(waves, "onoise_spectrum"))
        given = np.abs(measure.signal(waves, "inoise_spectrum"))
        if np.any(~np.isfinite(output)) or np.any(given <= 0):
            raise MeasureError(f"the noise spectrum at the {name} level is not finite")
        gain = output / given
        density = output ** 2 + shot_density(current) * gain ** 2
        results[name] = (frequency, density)
    return results


def shot_density(current):
    return 2.0 * CHARGE * current


def rms(frequency, density):
    return float(np.sqrt(np.trapezoid(density, frequency)))


def rice(frequency, density):
    return float(np.sqrt(np.trapezoid(frequency ** 2 * density, frequency) / np.trapezoid(density, frequency)))


# la transfer and offset

def la_deck(env, temp=None):
    body = [
        *CORE,
        *code_sources("off", OFFSET_SETTING),
        *code_sources("thr", 63),
        "vd vd 0 dc 0",
        "ep inp_src vref vd 0 0.5",
        "en inn_src vref vd 0 -0.5",
        f"rp inp_src lai_p {SHUNT:g}",
        f"rn inn_src lai_n {SHUNT:g}",
        f"xla lai_p lai_n lap lan {ports('off')} vbn_fe vbp vcc vdd 0 la",
        f"xlatch lap lan hlp hln {ports('thr')} vbn_fe vbp_thr vcc vdd 0 hyst_latch",
    ]
    control = []
    vdd = float(env["SIGNOFF_VDD"])
    for code in OFFSET_CODES:
        control += [f"alter voff{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
        control += ["op", "let d = v(lap) - v(lan)", "let c = (v(lap) + v(lan)) / 2", f"echo offset {code} $&d $&c"]
    control += [f"alter voff{bit} dc = {vdd if OFFSET_SETTING >> bit & 1 else 0:g}" for bit in range(6)]
    control += [f"dc vd {-SWEEP:g} {SWEEP:g} 0.004", "write @name@.raw v(lap) v(lan)"]
    return deck(env, "la transfer and offset against code", body, control, temp)


def offsets(log):
    table = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "offset":
            try:
                table[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise MeasureError(f"garbled offset line: {line}") from None
    if sorted(table) != OFFSET_CODES:
        raise MeasureError(f"the offset run gave codes {sorted(table)}, not {OFFSET_CODES}")
    return [table[code][0] for code in OFFSET_CODES], float(np.mean([table[code][1] for code in OFFSET_CODES]))


def la_curve(waves):
    sweep = np.real(measure.signal(waves, "v-sweep"))
    output = measure.signal(waves, "lap") - measure.signal(waves, "lan")
    if sweep.size < 20 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("the la sweep is missing or garbled")
    output = output - np.interp(0.0, sweep, output)
    slope = np.gradient(output, sweep)
    gain = float(np.interp(0.0, sweep, slope))
    if gain < 1:
        raise MeasureError(f"the la gain is {gain:.3f} at zero input")
    return list(gain * sweep), list(output), gain


# hysteresis latch

def latch_instance(name, code, drive, samplers=False):
    return [
        f"xbias{name} iref{name} vbn_fe{name} vbn_ck{name} vbn_dig{name} vbp{name} vbp_thr{name} vref{name} vcc vdd 0 bias",
        f"iref_src{name} vcc iref{name} 100u",
        f"rref{name} iref{name} 0 20k",
        f"cref{name} iref{name} 0 1p",
        *code_sources("thr", code, name),
        f"rinp{name} {drive}p inp{name} 50",
        f"rinn{name} {drive}n inn{name} 50",
        f"xhl{name} inp{name} inn{name} outp{name} outn{name} {ports('thr', name)} vbn_fe{name} vbp_thr{name} vcc vdd 0 hyst_latch",
        *(sampler_load(name) if samplers else [f"xlp{name} outp{name} 0 cparasitic c=60f",
                                              f"xln{name} outn{name} 0 cparasitic c=60f"]),
    ]


def sampler_load(name):
    # The lane's four samplers, clocked, load the latch in the delay deck. The 60 fF a side that stands in for
    # them in the static decks makes the latch markedly slower than the lane's.
    lines = []
    for sampler, (clock_p, clock_n) in enumerate((("ckip", "ckin"), ("ckin", "ckip"), ("ckqp", "ckqn"), ("ckqn", "ckqp"))):
        lines.append(f"xs{sampler}{name} outp{name} outn{name} {clock_p} {clock_n} s{sampler}p{name} s{sampler}n{name} "
                     f"vbn_dig{name} vcc 0 sampler")
    return lines


def sampler_clocks(env):
    vcc = float(env["SIGNOFF_VCC"])
    levels = (vcc - 1.15, vcc - 0.85)
    return clock("cki", "ckip", "ckin", 0.0, levels) + clock("ckq", "ckqp", "ckqn", UI / 2, levels)


def triangle_deck(env, common, temp=None, codes=THRESHOLD_CODES):
    half = TRIANGLE_EDGE
    knots = [(0, -TRIANGLE), (2e-9, -TRIANGLE), (2e-9 + half, TRIANGLE), (2e-9 + 2 * half, -TRIANGLE)]
    body = [
        f"vtp trip 0 pwl({' '.join(f'{t:.4e} {common + v / 2:.5f}' for t, v in knots)})",
        f"vtn trin 0 pwl({' '.join(f'{t:.4e} {common - v / 2:.5f}' for t, v in knots)})",
    ]
    for code in codes:
        body += latch_instance(f"c{code}", code, "tri")
    saved = " ".join(f"v(inp{n}) v(inn{n}) v(outp{n}) v(outn{n})" for n in (f"c{code}" for code in codes))
    control = ["tran 10p {:.4e} 0 10p".format(2e-9 + 2 * half), f"write @name@.raw {saved}"]
    return deck(env, "hysteresis thresholds against code", body, control, temp)


def thresholds(waves):
    time = waves["time"]
    given = measure.differential(waves, "inp", "inn")
    output = measure.differential(waves, "outp", "outn")
    # the first 5 ns set the latch low from whatever state the operating point left
    up = measure.crossings(time, output, 0.0, +1)
    down = measure.crossings(time, output, 0.0, -1)
    up, down = up[up > 5e-9], down[down > 5e-9]
    if len(up) != 1 or len(down) != 1:
        raise MeasureError(f"the latch flipped {len(up)} times up and {len(down)} times down in one triangle")
    return float(np.interp(up[0], time, given)), float(np.interp(down[0], time, given))


def latch_thresholds(waves, codes=THRESHOLD_CODES):
    upper, lower = [], []
    for code in codes:
        name = f"c{code}"
        view = {"time": waves["time"]}
        for node in ("inp", "inn", "outp", "outn"):
            view[f"v({node})"] = measure.signal(waves, f"{node}{name}")
        try:
            high, low = thresholds(view)
        except MeasureError as error:
            raise MeasureError(f"threshold code {code}: {error}") from None
        upper.append(high)
        lower.append(low)
    return upper, lower


def delay_drive(pulse, la_linear, la_actual, upper, lower):
    # Each test sets the latch from the far side and rests at zero, then drives the corner's single-bit pulse
    # through the la's curve, scaled so that its peak passes the threshold by the overdrive. A step, which
    # reaches its overdrive at once, gives a delay that falls far faster with overdrive than the lane's.
    shape = np.asarray(pulse, dtype=float)[:int(round(DELAY_SPAN / STEP)):int(round(DELAY_KNOT / STEP))]
    linear, actual = np.asarray(la_linear, dtype=float), np.asarray(la_actual, dtype=float)
    if len(linear) < 2 or linear.shape != actual.shape or np.any(np.diff(linear) <= 0):
        raise MeasureError("the la curve needs a rising input and an output for each point")

    # the la's output flattens where it limits, so its inverse takes the points where the output rises
    rising = np.concatenate([[True], np.diff(np.maximum.accumulate(actual)) > 0])
    peak = float(np.max(shape)) if len(shape) else 0.0
    if peak <= 0:
        raise MeasureError("the single-bit pulse has no positive peak")
    ramp = EDGE / 0.8
    offsets = np.arange(len(shape)) * DELAY_KNOT
    knots, marks, time = [(0.0, 0.0)], [], 0.0
    for direction in (+1, -1):
        for overdrive in OVERDRIVES:
            target = upper + overdrive if direction > 0 else lower - overdrive
            if not actual[0] < target < np.max(actual):
                raise MeasureError(f"the la cannot reach {1e3 * target:.1f} mV at the latch input")
            scale = float(np.interp(target, actual[rising], linear[rising])) / (direction * peak)
            start = time + DELAY_SET + DELAY_REST
            knots += [(time + ramp, -direction * 0.3), (time + DELAY_SET, -direction * 0.3),
                      (time + DELAY_SET + 2 * ramp, 0.0), (start - DELAY_KNOT, 0.0)]
            knots += list(zip(start + offsets, np.interp(direction * scale * shape, linear, actual)))
            marks.append((direction, overdrive, start))
            time = start + DELAY_SPAN
    return knots, marks, time


def delay_deck(env, common, pulse, la_curve, thresholds, temp=None):
    upper, lower = thresholds
    knots, marks, stop = delay_drive(pulse, *la_curve, upper, lower)
    body = [
        f"vdp stp 0 pwl({' '.join(f'{t:.5e} {common + v / 2:.6f}' for t, v in knots)})",
        f"vdn stn 0 pwl({' '.join(f'{t:.5e} {common - v / 2:.6f}' for t, v in knots)})",
        *latch_instance("d", DELAY_CODE, "st", samplers=True),
        *sampler_clocks(env),
    ]
    control = [f"tran 2.5p {stop:.5e} 0 2.5p", "write @name@.raw v(inpd) v(innd) v(outpd) v(outnd)"]
    return deck(env, "hysteresis latch delay against overdrive on lane-shaped pulses", body, control, temp,
                [ROOT / "cells" / "sampler.spice"]), marks


def latch_delays(waves, marks, upper, lower):
    # from the input's threshold crossing to the output's, against the overdrive that the input reaches within
    # a ui of its crossing, as the model reads it; each row is the mean of a rising and a falling test
    time = waves["time"]
    given = measure.signal(waves, "inpd") - measure.signal(waves, "innd")
    output = measure.signal(waves, "outpd") - measure.signal(waves, "outnd")
    found = {}
    for direction, overdrive, start in marks:
        window = (time >= start) & (time <= start + DELAY_SPAN)
        level = upper if direction > 0 else lower
        into = measure.crossings(time[window], given[window], level, direction)
        if len(into) < 1:
            raise MeasureError(f"the pulse never crossed the threshold at {1e3 * overdrive:g} mV overdrive")
        out = measure.crossings(time[window], output[window], 0.0, direction)
        out = out[out > into[0]]
        if len(out) < 1:
            raise MeasureError(f"the latch did not switch at {1e3 * overdrive:g} mV overdrive")
        after = window & (time >= into[0]) & (time <= into[0] + UI)
        reach = float(np.max(direction * (given[after] - level)))
        if abs(reach - overdrive) > 0.2 * overdrive + 1e-3:
            raise MeasureError(f"the pulse reached {1e3 * reach:.2f} mV past the threshold, not {1e3 * overdrive:g} mV")
        found.setdefault(overdrive, []).append((reach, out[0] - into[0]))
    if sorted(found) != sorted(OVERDRIVES) or any(len(rows) != 2 for rows in found.values()):
        raise MeasureError("each overdrive needs one rising and one falling test")
    table = [np.mean(found[value], axis=0) for value in sorted(found)]
    overdrives, delays = [float(row[0]) for row in table], [float(row[1]) for row in table]
    if np.any(np.diff(overdrives) <= 0):
        raise MeasureError("the overdrives reached do not rise with the overdrives set")
    return overdrives, delays


# sampler

def sampler_deck(env, temp=None):
    # every test is a pair of 5 GHz periods: a test edge, then an edge with the data low so that
    # each test starts from a low output
    period, ramp = 2 * UI, EDGE / 0.8
    tests = [("setup", SAMPLER_NOMINAL)] + [("setup", value) for value in SAMPLER_OFFSETS] \
        + [("hold", value) for value in SAMPLER_OFFSETS]
    first = 2
    knots, marks = [(0.0, 0)], []
    for index, (kind, offset) in enumerate(tests):
        edge = 12.5e-12 + (first + 2 * index) * period
        rise, fall = (edge + offset, edge + UI) if kind == "setup" else (edge - UI, edge + offset)
        knots += [(rise - ramp / 2, 0), (rise + ramp / 2, 1), (fall - ramp / 2, 1), (fall + ramp / 2, 0)]
        marks.append((kind, offset, edge))
    stop = 12.5e-12 + (first + 2 * len(tests)) * period
    vcc = float(env["SIGNOFF_VCC"])
    low, high = vcc - 0.3, vcc
    body = [
        *CORE,
        f"vdp dps 0 pwl({' '.join(f'{t:.5e} {low + v * (high - low):.4f}' for t, v in knots)})",
        f"vdn dns 0 pwl({' '.join(f'{t:.5e} {high - v * (high - low):.4f}' for t, v in knots)})",
        "rdp dps dp 50",
        "rdn dns dn 50",
        f"vckp ckps 0 pulse({vcc - 1.15:.4f} {vcc - 0.85:.4f} 0 25p 25p 75p 200p)",
        f"vckn ckns 0 pulse({vcc - 0.85:.4f} {vcc - 1.15:.4f} 0 25p 25p 75p 200p)",
        "rckp ckps ckp 50",
        "rckn ckns ckn 50",
        "xdut dp dn ckp ckn qp qn vbn_dig vcc 0 sampler",
        f"vlp lckp 0 {vcc - 0.85:.4f}",
        f"vln lckn 0 {vcc - 1.15:.4f}",
        "xload qp qn lckp lckn lqp lqn vbn_dig vcc 0 cml_latch",
    ]
    control = [f"tran 1p {stop:.5e} 0 2p", "write @name@.raw v(dp) v(dn) v(ckp) v(ckn) v(qp) v(qn)"]
    return deck(env, "sampler window and aperture", body, control, temp, [ROOT / "cells" / "sampler.spice"]), marks


def sampler_timing(waves, marks):
    time = waves["time"]
    data = measure.signal(waves, "dp") - measure.signal(waves, "dn")
    clock = measure.signal(waves, "ckp") - measure.signal(waves, "ckn")
    output = measure.signal(waves, "qp") - measure.signal(waves, "qn")
    clock_rise = measure.crossings(time, clock, 0.0, +1)
    data_rise = measure.crossings(time, data, 0.0, +1)
    data_fall = measure.crossings(time, data, 0.0, -1)
    rows = []
    for kind, _, edge in marks:
        tick = clock_rise[np.argmin(np.abs(clock_rise - edge))]
        if abs(tick - edge) > 40e-12:
            raise MeasureError("a sampler clock edge is missing")
        data_times = data_rise if kind == "setup" else data_fall
        change = data_times[np.argmin(np.abs(data_times - tick))]
        window = (time > tick) & (time < tick + 1.5 * UI)
        rises = measure.crossings(time[window], output[window], 0.0, +1)
        settled = np.interp(tick + 1.5 * UI, time, output)
        captured = settled > 0 and len(rises) > 0
        rows.append((kind, change - tick, rises[0] - tick if captured else np.inf))
    nominal = rows[0][2]
    if not np.isfinite(nominal):
        raise MeasureError("the sampler missed data set up 90 ps ahead")
    return window_from_rows(rows[1:], nominal)


def window_from_rows(rows, nominal, pushout=1.1):
    limit = pushout * nominal
    setup = sorted((offset, delay) for kind, offset, delay in rows if kind == "setup")
    hold = sorted((offset, delay) for kind, offset, delay in rows if kind == "hold")
    if len(setup) < 3 or len(hold) < 3:
        raise MeasureError("the sampler run has too few setup or hold tests")

    # setup: the latest data change that still meets the pushout; hold: the earliest
    setup_edge = crossing_offset(setup, limit)
    hold_edge = crossing_offset(hold[::-1], limit)
    setup_flip = flip_offset(setup)
    hold_flip = flip_offset(hold[::-1])
    return hold_edge - setup_edge, (setup_flip + hold_flip) / 2


def crossing_offset(rows, limit):
    for (first, first_delay), (second, second_delay) in zip(rows, rows[1:]):
        if first_delay <= limit < second_delay:
            if not np.isfinite(second_delay):
                return (first + second) / 2
            return first + (second - first) * (limit - first_delay) / (second_delay - first_delay)
    raise MeasureError("the sampler's clock-to-output never crosses its pushout limit inside the sweep")


def flip_offset(rows):
    for (first, first_delay), (second, second_delay) in zip(rows, rows[1:]):
        if np.isfinite(first_delay) and not np.isfinite(second_delay):
            return (first + second) / 2
    raise MeasureError("the sampler never stops capturing inside the sweep")


# interpolator

def clock_load(name, node_p, node_n, bias):
    # the four clock pairs that each interpolator output drives in the lane
    lines = []
    for index in range(4):
        pin_p, pin_n = (node_p, node_n) if index % 2 == 0 else (node_n, node_p)
        lines += clock_pair(f"{name}l{index}", pin_p, pin_n, bias)
    return lines


def pi_deck(env, codes, temp=None):
    vcc = float(env["SIGNOFF_VCC"])
    levels = (vcc - 0.3, vcc)
    body = [f"vtrack track 0 {vcc - 0.6:.4f}"]
    body += [line for line in clock("cki", "ckip", "ckin", 0.0, levels) if line.startswith("v")]
    body += [line for line in clock("ckq", "ckqp", "ckqn", UI / 2, levels) if line.startswith("v")]
    saved = []
    for code in codes:
        cells, invert_i, invert_q = selects(code)
        name = f"k{code}"

        # one bias block for each core, as the lane has one for its two interpolators and their loads
        body += [
            f"xbias{name} iref{name} vbn_fe{name} vbn_ck{name} vbn_dig{name} vbp{name} vbp_thr{name} vref{name} "
            "vcc vdd 0 bias",
            f"iref_src{name} vcc iref{name} 100u",
            f"rref{name} iref{name} 0 20k",
            f"cref{name} iref{name} 0 1p",
        ]
        for pin, source in (("ip", "ckip_src"), ("in", "ckin_src"), ("qp", "ckqp_src"), ("qn", "ckqn_src")):
            body.append(f"r{pin}{name} {source} {pin}{name} 50")
        for pin, value in [("si", invert_i), ("sq", invert_q)] + [(f"s{index}", bit) for index, bit in enumerate(cells)]:
            body.append(f"v{pin}{name} {pin}{name}_src 0 {'{vdd}' if value else '0'}")
            body.append(f"r{pin}{name} {pin}{name}_src {pin}{name} 1k")
        select_pins = " ".join(f"s{index}{name}" for index in range(16))
        body.append(f"xpi{name} ip{name} in{name} qp{name} qn{name} {select_pins} si{name} sq{name} "
                    f"outp{name} outn{name} lop{name} lon{name} vbn_ck{name} vcc vdd 0 pi_core")
        body += clock_load(name, f"outp{name}", f"outn{name}", f"vbn_dig{name}")
        saved += [f"v(ip{name})", f"v(in{name})", f"v(outp{name})", f"v(outn{name})"]
    control = [f"tran 2p {PI_STOP:.4e} 0 2p", f"write @name@.raw {' '.join(saved)}"]
    # the cores' operating point needs a shunt on every node to converge
    return deck(env, f"interpolator core phase at codes {codes[0]} to {codes[-1]}", body, control, temp,
                options="method=gear reltol=2e-3 rshunt=1e10")


def pi_phases(waves, codes):
    time = waves["time"]
    phases = {}
    for code in codes:
        name = f"k{code}"
        given = measure.signal(waves, f"ip{name}") - measure.signal(waves, f"in{name}")
        output = measure.signal(waves, f"outp{name}") - measure.signal(waves, f"outn{name}")
        ins = measure.crossings(time, given, 0.0, +1)
        outs = measure.crossings(time, output, 0.0, +1)
        ins, outs = ins[ins > PI_STOP - 2.5 * UI], outs[outs > PI_STOP - 2.5 * UI]
        if len(ins) < 1 or len(outs) < 1 or outs[0] < ins[0]:
            raise MeasureError(f"interpolator code {code} gives no steady clock")
        phases[code] = float(np.mod(outs[0] - ins[0], 2 * UI))
    return phases


def phase_table(phases):
    # the core is simulated at a few codes of the first quadrant; a spline fills the rest of it, and
    # every later quadrant repeats it one quarter period on, since the sign muxes rotate i and q
    measured = sorted(phases)
    if measured[0] != 0 or measured[-1] != 16 or len(measured) < 3:
        raise MeasureError(f"the interpolator was simulated at codes {measured}, not 0 to 16")
    values = [phases[measured[0]]]
    for code in measured[1:]:
        value = phases[code]
        while value < values[-1] - UI / 2:
            value += 2 * UI
        values.append(value)
    from scipy.interpolate import CubicSpline
    profile = CubicSpline(measured, values)(np.arange(16))

    # the sign muxes rotate i and q, so each later quadrant repeats the first one a quarter period on;
    # the first quadrant is scaled to a quarter period, and what the core gives from code 0 to 16
    # beside it is kept apart as the spacing error between the data and edge interpolators
    span = values[-1] - values[0]
    profile = values[0] + (profile - values[0]) * (UI / 2) / span
    table = [float(profile[position] + quadrant * UI / 2) for quadrant in range(4) for position in range(16)]
    if np.any(np.diff(table) <= 0):
        raise MeasureError("the interpolator phase does not rise with the code")
    return table


# the whole set

def log_text(folder, name):
    path = folder / f"{name}.log"
    if not path.is_file():
        raise MeasureError(f"{name}.log is missing")
    return path.read_text()


def measure_corner(env, folder, channels=("long", "short"), temp=None, timing=True, generated_by=""):
    folder = Path(folder)
    start = children_cpu()

    # front end, noise and la first: the latch decks take the la's output common mode
    jobs = [(f"pulse_{channel}", pulse_deck(env, channel, temp)) for channel in channels]
    jobs += [("noise", noise_deck(env, temp)), ("la", la_deck(env, temp))]
    run_all(folder, jobs)
    pulses = {channel: pulse_response(measure.read_raw(folder / f"pulse_{channel}.raw")) for channel in channels}
    noise = noise_figures(measure.read_raw(folder / "noise_zero.raw"), measure.read_raw(folder / "noise_one.raw"))
    offset_volts, common = offsets(log_text(folder, "la"))
    la_linear, la_actual, gain = la_curve(measure.read_raw(folder / "la.raw"))

    # latch thresholds and sampler, then the latch delay at a code near the working one and the interpolator
    jobs = [(f"triangle{index}", triangle_deck(env, common, temp, group)) for index, group in enumerate(THRESHOLD_GROUPS)]
    if timing:
        sampler_text, sampler_marks = sampler_deck(env, temp)
        jobs.append(("sampler", sampler_text))
    run_all(folder, jobs)
    table = {}
    for index, group in enumerate(THRESHOLD_GROUPS):
        found = latch_thresholds(measure.read_raw(folder / f"triangle{index}.raw"), group)
        table.update(zip(group, zip(*found)))
    upper = [table[code][0] for code in THRESHOLD_CODES]
    lower = [table[code][1] for code in THRESHOLD_CODES]
    delay_thresholds = (float(np.interp(DELAY_CODE, THRESHOLD_CODES, upper)),
                        float(np.interp(DELAY_CODE, THRESHOLD_CODES, lower)))
    jobs, delay_marks = [], {}
    for channel in channels:
        delay_text, delay_marks[channel] = delay_deck(env, common, pulses[channel], (la_linear, la_actual),
                                                      delay_thresholds, temp)
        jobs.append((f"delay_{channel}", delay_text))
    if timing:
        spacing_text, spacing_windows, _ = clock_spacing.lane_deck(env, SPACING_CODES, temp)
        jobs += [("pi", pi_deck(env, PI_CODES, temp)), ("spacing", spacing_text)]
    run_all(folder, jobs)
    delay_tables = {channel: latch_delays(measure.read_raw(folder / f"delay_{channel}.raw"), delay_marks[channel],
                                          *delay_thresholds) for channel in channels}
    if timing:
        window, aperture = sampler_timing(measure.read_raw(folder / "sampler.raw"), sampler_marks)
        measured = pi_phases(measure.read_raw(folder / "pi.raw"), PI_CODES)
        pi_phase = phase_table(measured)
        spacing_table = clock_spacing.read_spacing(folder / "spacing.raw", spacing_windows)
        spacing = [(row["rising"] + row["falling"]) / 2 for row in spacing_table]
    else:
        window, aperture, pi_phase = 1e-12, 0.0, [index * 2 * UI / CODES for index in range(CODES)]
        spacing = [UI / 2] * len(SPACING_CODES)
    cpu = children_cpu() - start

    frequency_zero, density_zero = noise["zero"]
    frequency_one, density_one = noise["one"]
    both = (density_zero + np.interp(frequency_zero, frequency_one, density_one)) / 2
    results = {}
    for channel in channels:
        overdrives, delays = delay_tables[channel]
        params = Params(
            corner=env["SIGNOFF_CORNER"], ui=UI, step=STEP, pulse=[float(value) for value in pulses[channel]],
            la_linear=[float(value) for value in la_linear], la_actual=[float(value) for value in la_actual],
            offset_codes=list(OFFSET_CODES), offset_volts=[float(value) for value in offset_volts],
            threshold_codes=list(THRESHOLD_CODES), threshold_upper=[float(value) for value in upper],
            threshold_lower=[float(value) for value in lower],
            noise_zero=rms(frequency_zero, density_zero), noise_one=rms(frequency_one, density_one),
            rice_hz=rice(frequency_zero, both),
            delay_overdrive=[float(value) for value in overdrives], delay_seconds=[float(value) for value in delays],
            sampler_window=float(window), aperture=float(aperture), pi_phase=[float(value) for value in pi_phase],
            generated_by=generated_by,
            extra={
                "channel": channel,
                "temperature": temp if temp is not None else float(os.environ.get("SIGNOFF_TEMP", "nan")),
                "la_gain": gain,
                "latch_common_mode": common,
                "pi_codes_simulated": list(PI_CODES),
                "pi_spacing_codes": list(SPACING_CODES),
                "pi_spacing": [float(value) for value in spacing],
                "timing_simulated": bool(timing),
                "block_cpu_s": cpu,
            },
        )
        results[channel] = validate(params)
    return results, cpu
