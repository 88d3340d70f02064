import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.pi_map import binary, gray  # noqa: E402
from model.simulation import REFERENCE, children_cpu, code_sources, environment, run_tolerant  # noqa: E402

CODES = 64
START = 32
TRIAL_SAMPLES = 512
# dark noise at the latch input, as the model has it at typ (10.1 mV rms); the nearer code of a pair wins at any
# noise that keeps both counts off 0 and 512, so this only sets how sharp the counts are
DARK_NOISE = 10e-3
# the test source sweeps this far either side of minus the la's output at the found code
SWEEP = 0.06
SWEEP_STEP = 0.5e-3
# newton from scratch stalls in some samples, where the npn13G2 model's self-heating turns nan and the latch's
# feedback emitters float at threshold code 0; a 10 GOhm shunt on every node or a looser tolerance moves off it
RETRIES = ["", "rshunt=1e10", "reltol=1e-3 rshunt=1e10"]
# a comparator at threshold code 0 switches at one input; more than this between the two directions is hysteresis
HYSTERESIS_LIMIT = 0.5e-3
SAMPLER_LOAD = "60f"
SAVED = "v(latp) v(lan) v(lap) v(hlp) v(hln)"


def search(ones, falling):
    # as offset_cal: from code 32, most significant bit first, each trial bit dropped where the latch reads one
    # against the polarity; then the other code of the pair about zero is tried, and the code whose count lies
    # nearer half is kept, the lower one on a tie
    half = TRIAL_SAMPLES / 2
    code = START
    for index in range(5, 0, -1):
        if (ones(code) > half) != falling:
            code &= ~(1 << index)
        code |= 1 << (index - 1)

    count = ones(code)
    held, held_distance = code, abs(count - half)
    if (count > half) != falling:
        trial = code - 1
    elif code < CODES - 1:
        trial = code + 1
    else:
        return code
    distance = abs(ones(trial) - half)
    if distance > held_distance or (distance == held_distance and trial > held):
        return held
    return trial


def densities(la, out, noise=DARK_NOISE):
    # expected ones in a trial at every code: the latch input against the trip point where the code run's
    # latch output crosses zero, under gaussian dark noise
    trip = measure.crossings(la, out, 0.0)
    if len(trip) > 1:
        raise MeasureError(f"the latch decision changes {len(trip)} times across the offset codes, not once")
    if not len(trip):
        return np.where(out > 0, float(TRIAL_SAMPLES), 0.0)
    return TRIAL_SAMPLES * ndtr((la - trip[0]) / noise)


def code_generator():
    # one swept source steps the code in gray order, so that each code's operating point starts from the last
    # one's and only one DAC switch moves between them: in binary order newton failed on the step from 31 to 32
    lines = []
    for bit in range(6):
        low = f"(floor((v(step) + 0.5) / {1 << bit}) - 2 * floor((v(step) + 0.5) / {2 << bit}))"
        high = f"(floor((v(step) + 0.5) / {2 << bit}) - 2 * floor((v(step) + 0.5) / {4 << bit}))"
        lines.append(f"boff{bit} off{bit}_src 0 v = v(vdd) * ({low} + {high} - 2 * {low} * {high})")
        lines.append(f"roff{bit} off{bit}_src off{bit} 1k")
    return lines


def circuit(env, code, inject=0.0):
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'pd_long.spice'}",
        "vccsrc vcc 0 {vcc}",
        "vddsrc vdd 0 {vdd}",
        *REFERENCE,
        "xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias",
        f"vstep step 0 {binary(code)}",
        *code_generator(),
        *code_sources("thr", 0),

        # dark front end
        "iphoto vcc photo 0",
        "xpd photo in vcc pd_long",
        "xpad in vcc 0 pad_esd",
        "xtia in dummy tiap tian vbn_fe vcc 0 tia",
        "xhpf tiap tian hpfp hpfn vref 0 hpf",
        "xla hpfp hpfn lap lan off5 off4 off3 off2 off1 off0 vbn_fe vbp vcc vdd 0 la",
    ]

    # test source in series with the latch input, and a known offset in front of it for the tests
    if inject:
        lines += [f"vinject lapi lap {inject:.6g}", "vtest latp lapi 0"]
    else:
        lines.append("vtest latp lap 0")
    lines.append("xlatch latp lan hlp hln thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vcc vdd 0 hyst_latch")

    # the samplers as the model's latch decks load it: an operating point with a tracking sampler input on
    # the latch output failed, from scratch and from a supply ramp's last state
    lines += [f"xloadp hlp 0 cparasitic c={SAMPLER_LOAD}", f"xloadn hln 0 cparasitic c={SAMPLER_LOAD}"]
    return lines


def codes_deck(env, inject=0.0):
    control = [".control", "set num_threads=1", f"dc vstep 0 {CODES - 1} 1", "write codes.raw", ".endc"]
    return "\n".join(["* offset trim, latch decision at every offset code", *circuit(env, 0, inject),
                      *control, ".end"]) + "\n"


def nodesets(waves, code):
    # the code run's solution at the found code starts the sweeps, whose first points are each a fresh operating point
    lines = []
    for name, value in waves.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in ("vcc", "vdd", "step", "latp", "lapi") or node.endswith("_src"):
            continue
        lines.append(f".nodeset v({node})={value[code]:.6e}")
    if len(lines) < 20:
        raise MeasureError(f"the code run wrote {len(lines)} node voltages")
    return lines


def sweep_deck(env, code, center, nodeset, inject=0.0):
    low, high = round((center - SWEEP) * 1e4) / 1e4, round((center + SWEEP) * 1e4) / 1e4
    control = [
        ".control", "set num_threads=1",
        f"dc vtest {low:g} {high:g} {SWEEP_STEP:g}", f"write up.raw {SAVED}",
        f"dc vtest {high:g} {low:g} {-SWEEP_STEP:g}", f"write down.raw {SAVED}",
        ".endc",
    ]
    return "\n".join([f"* offset trim, latch input sweep at offset code {code}", *circuit(env, code, inject),
                      *nodeset, *control, ".end"]) + "\n"


def code_table(waves):
    sweep = np.real(measure.signal(waves, "v-sweep"))
    whole = np.abs(sweep - np.round(sweep)) < 1e-6
    if np.any(np.diff(sweep) <= 0) or not np.array_equal(np.round(sweep[whole]), np.arange(CODES)):
        raise MeasureError(f"the code run holds {int(whole.sum())} whole codes, not codes 0 to {CODES - 1}")
    order = np.argsort([gray(index) for index in range(CODES)])
    la = (measure.signal(waves, "lap") - measure.signal(waves, "lan"))[whole][order]
    out = (measure.signal(waves, "hlp") - measure.signal(waves, "hln"))[whole][order]
    if not np.all(np.isfinite(la)) or not np.all(np.isfinite(out)):
        raise MeasureError("the code run holds values that are not finite")
    return la, out


def falling_dac(la):
    # the polarity bit, set as the logic bench sets it from the offset against code
    if la[-1] == la[0]:
        raise MeasureError("the offset DAC gives the same output at codes 0 and 63")
    return bool(la[-1] < la[0])


def switching_point(waves, direction):
    sweep = np.real(measure.signal(waves, "v-sweep"))
    out = measure.signal(waves, "hlp") - measure.signal(waves, "hln")
    given = measure.signal(waves, "latp") - measure.signal(waves, "lan")
    if sweep.size < 10 or np.any(np.diff(sweep) * direction <= 0):
        raise MeasureError("the latch input sweep is missing or garbled")
    if direction < 0:
        sweep, out, given = sweep[::-1], out[::-1], given[::-1]
    found = measure.crossings(sweep, out, 0.0)
    if len(found) != 1:
        raise MeasureError(f"the latch output changes sign {len(found)} times across the sweep, not once")
    if out[-1] <= out[0]:
        raise MeasureError("the latch output falls as its input rises")
    return float(found[0]), float(np.interp(found[0], sweep, given))


def residual(up, down):
    # the offset that the trimmed front end leaves at the latch input is minus the test voltage that cancels it
    (rise, trip_up), (fall, trip_down) = switching_point(up, +1), switching_point(down, -1)
    return {
        "residual_signed_mv": -1e3 * (rise + fall) / 2,
        "residual_mv": 1e3 * max(abs(rise), abs(fall)),
        "hysteresis_mv": 1e3 * (rise - fall),
        "latch_trip_mv": 1e3 * (trip_up + trip_down) / 2,
    }


def simulate(deck, folder, name):
    attempts = [(extra or "as written", deck.replace("\n.control", f"\n.option {extra}\n.control", 1) if extra else deck)
                for extra in RETRIES]
    return len(run_tolerant(attempts, folder, name))


def trim(env, folder, inject=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = children_cpu()

    retries = simulate(codes_deck(env, inject), folder, "codes")
    waves = measure.read_raw(folder / "codes.raw")
    la, out = code_table(waves)
    falling = falling_dac(la)
    ones = densities(la, out)
    code = search(lambda trial: float(ones[trial]), falling)

    start_state = nodesets(waves, binary(code))
    retries += simulate(sweep_deck(env, code, -(la[code] + inject), start_state, inject), folder, "sweep")
    figures = residual(measure.read_raw(folder / "up.raw"), measure.read_raw(folder / "down.raw"))
    figures.update({
        "offset_code": code,
        "falling": int(falling),
        "dac_lsb_mv": 1e3 * abs(la[-1] - la[0]) / (CODES - 1),
        "dac_code0_mv": 1e3 * la[0],
        "dac_code63_mv": 1e3 * la[-1],
        "la_offset_mv": 1e3 * la[code],
        "decision_changes": int(np.count_nonzero(np.diff(out > 0))),
        "retries": retries,
        "cpu_s": children_cpu() - start,
    })
    return figures


def report(figures):
    print(f"offset_code = {figures['offset_code']}")
    print(f"residual_mv = {figures['residual_mv']:.3f}")
    print(f"residual_signed_mv = {figures['residual_signed_mv']:.3f}")
    print(f"hysteresis_mv = {figures['hysteresis_mv']:.4f}")
    print(f"latch_trip_mv = {figures['latch_trip_mv']:.3f}")
    print(f"la_offset_mv = {figures['la_offset_mv']:.3f}")
    print(f"dac_lsb_mv = {figures['dac_lsb_mv']:.3f}")
    print(f"dac_code0_mv = {figures['dac_code0_mv']:.2f}")
    print(f"dac_code63_mv = {figures['dac_code63_mv']:.2f}")
    print(f"falling = {figures['falling']}")
    print(f"decision_changes = {figures['decision_changes']}")
    print(f"retries = {figures['retries']}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")


def main():
    env = environment()
    figures = trim(env, Path(env["SIGNOFF_DIR"]))
    report(figures)
    if abs(figures["hysteresis_mv"]) > 1e3 * HYSTERESIS_LIMIT:
        raise MeasureError(f"the latch shows {figures['hysteresis_mv']:.3f} mV of hysteresis at threshold code 0")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
