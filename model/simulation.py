import os
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
UI = 100e-12
CLOCK_EDGE = 25e-12
# the lane's transient is judged from this many UI on
WARMUP_UI = 10
ENVIRONMENT = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_CORNER"]
REFERENCE = ["iref_src vcc iref 100u", "rref iref 0 20k", "cref iref 0 1p"]
CORE = ["xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias"]
SUPPLIES = ["vccsrc vcc 0 {vcc}", "vddsrc vdd 0 {vdd}"]
PARALLEL = 2
RETRIES = ["", "rshunt=1e10", "reltol=1e-3 rshunt=1e10"]


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"the bench runs under signoff, which sets {', '.join(missing)}")
    return {name: os.environ[name] for name in ENVIRONMENT}


# cpu

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    # block simulations and icarus runs are children, waited for, so their cpu is counted here
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# running ngspice

def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failures = [line for line in (done.stdout + done.stderr).split("\n")
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failures:
        raise MeasureError(f"ngspice failed on {name}: {(failures or ['exit ' + str(done.returncode)])[0]}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run_tolerant(attempts, folder, name, retried=lambda error: True):
    # attempts are (label, deck) pairs, tried in turn while a failure is one that retried accepts;
    # returns the failures before the run that finished
    failures = []
    for label, text in attempts:
        try:
            run_ngspice(text, folder, name)
        except MeasureError as error:
            if not retried(error):
                raise
            failures.append(f"{label}: {error}")
            continue
        return failures
    raise MeasureError(f"{name} failed with every tolerance: " + "; ".join(failures))


def stalled(error):
    text = str(error).lower()
    return "timestep too small" in text or "operating point" in text


def run_retried(text, folder, name):
    # the hbt self-heating node can stall the step control at one instant; a changed
    # tolerance moves the steps off it
    attempts = [(extra or "as written", text.replace("\n.option ", f"\n.option {extra} ", 1) if extra else text)
                for extra in RETRIES]
    start = children_cpu()
    failures = run_tolerant(attempts, folder, name, stalled)
    if failures:
        print(f"{name} ran with '{RETRIES[len(failures)]}' after {len(failures)} failed attempts")
    return children_cpu() - start


def run_all(folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)

    def one(job):
        name, text = job
        run_retried(text.replace("@name@", name), folder, name)
        return name

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(one, jobs))


# deck assembly

def deck(env, title, body, control, temp=None, includes=(), options="method=gear reltol=2e-3"):
    lines = [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *[f".include {path}" for path in includes],
    ]
    # the drift bench runs a corner's process and supplies at another temperature
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".option {options}", *SUPPLIES, *REFERENCE, *body,
              ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_sources(prefix, value, suffix="", ramped=False):
    lines = []
    for bit in range(6):
        level = "{vdd}" if value >> bit & 1 else "0"
        pin = f"{prefix}{bit}{suffix}"
        lines.append(f"e{pin} {pin}_src 0 ramp 0 {level}" if ramped else f"v{pin} {pin}_src 0 {level}")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    return lines


# clocks

def clock(name, positive, negative, crossing, levels):
    # the first differential crossing at 'crossing', rising on the positive side
    low, high = levels
    period = 2 * UI
    width = period / 2 - CLOCK_EDGE
    delay = crossing - CLOCK_EDGE / 2
    return [
        f"v{name}p {name}p_src 0 pulse({low} {high} {delay:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.4e} {period:.4e})",
        f"v{name}n {name}n_src 0 pulse({high} {low} {delay:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.4e} {period:.4e})",
        f"r{name}p {name}p_src {positive} 50",
        f"r{name}n {name}n_src {negative} 50",
    ]


def clock_pair(tag, positive, negative, bias, tail_capacitance=None):
    # a cml_latch's clock pair with its tail, collectors held at the track level
    lines = [
        f"xq{tag}a track {positive} tail{tag} 0 npn13G2 Nx=1",
        f"xq{tag}b track {negative} tail{tag} 0 npn13G2 Nx=1",
        f"xq{tag}t tail{tag} {bias} emit{tag} 0 npn13G2 Nx=5",
        f"xr{tag}t emit{tag} 0 0 rppd w=5u l=2u",
    ]
    if tail_capacitance:
        lines.append(f"xc{tag}t tail{tag} 0 cparasitic c={tail_capacitance}")
    return lines


def logic_source(pin, changes, edge, resistance):
    """A CMOS level on pin that starts at the first of changes, (time, level), and ramps over edge at each change."""
    level = changes[0][1]
    points = [(0.0, level)]
    for moment, new in changes[1:]:
        if new != level:
            points += [(moment, level), (moment + edge, new)]
            level = new
    text = " ".join(f"{time:.5e} {{{value}*vdd}}" for time, value in points)
    return [f"v{pin} {pin}_src 0 pwl({text})", f"r{pin} {pin}_src {pin} {resistance:g}"]
