import numpy as np
import pytest

from benches import lane
from model import measure
from model.simulation import UI, run_ngspice
from tests.test_offset import typical_env

# the trained codes of the typical lane
CODES = {"off": 32, "thr": 26, "pi_gray": 0}
RUN_UI = 45
SETTINGS = {"max_step": lane.MAX_STEP, "method": lane.METHOD, "reltol": lane.RELTOL}
# half the latch's threshold at the trained code (about 98 mV at typ), so that a start pulse can neither flip
# the latch alone nor take half the margin of the pattern's first pulse
START_TOLERANCE = 50e-3
# a run of ones from t = 0, longer than the lane's warm-up and latency, after 19 zeros; the photodiode's
# output at t = 0 lies 18 uA above the mean photocurrent, and prbs7's 37 uA above it
OPENING_RUN = np.array([1] * RUN_UI + [0] * 19, np.int8)
PATTERNS = {"opening_run": OPENING_RUN, "prbs7": lane.PATTERN}


def front_text():
    # the lane's front end and bias, cut from the lane itself so that it follows the lane's netlist
    lines = lane.subcircuit_lines(lane.composite_path("lane").read_text(), "lane")
    kept = [line for line in lines[1:] if lane.power_group(line.split()[0]) in ("front_end", "bias")]
    return [" ".join([".subckt", "front", *lines[0].split()[2:]]), *kept, ".ends front"]


def front_circuit(env, powerup):
    return [], [*front_text(), f"xlane {' '.join(lane.LANE_PORTS)} front"]


def started_front(tmp_path, monkeypatch, pattern, stop):
    env = typical_env(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    library = (tmp_path / "cells.spice").read_text() + "\n".join(front_text()) + "\n"
    initial, _, _ = lane.start_state(env, "long", CODES, stop, tmp_path, SETTINGS, library, front_circuit, pattern, "front")
    deck = lane.build_deck(env, "long", CODES, stop, initial, SETTINGS, circuit=front_circuit, pattern=pattern)
    run_ngspice(deck, tmp_path, "lane")
    waves = measure.read_raw(tmp_path / "lane.raw")
    if waves["time"][-1] < stop * 0.999:
        pytest.fail(f"the front end stopped at {waves['time'][-1]:g} s of {stop:g} s")
    return waves


@pytest.fixture(scope="module")
def started(tmp_path_factory):
    # each pattern's front end over two periods, the second a reference in the periodic state
    runs = {}

    def run(name):
        if name not in runs:
            pattern = PATTERNS[name]
            with pytest.MonkeyPatch.context() as monkeypatch:
                runs[name] = started_front(tmp_path_factory.mktemp(name), monkeypatch, pattern,
                                           (2 * len(pattern) + 2) * UI)
        return runs[name]
    return run


@pytest.mark.parametrize("name", list(PATTERNS))
def test_first_ui_at_the_latch_input_repeats_one_period_later(started, name):
    # The front end forgets its start within a few UI, so one period later it runs in its periodic state
    # whatever its start; the reference is the same transistors on the same stimulus, with no model error.
    pattern, waves = PATTERNS[name], started(name)
    time = waves["time"]
    latch_input = measure.differential(waves, "xlane.lap", "xlane.lan")
    first = np.linspace(0, UI, 101)
    start = np.interp(first, time, latch_input)
    periodic = np.interp(first + len(pattern) * UI, time, latch_input)
    second = np.interp(first + 2 * len(pattern) * UI, time, latch_input)
    assert np.max(np.abs(second - periodic)) < START_TOLERANCE / 10
    assert np.max(np.abs(start - periodic)) < START_TOLERANCE


def test_opening_run_reaches_the_latch_output(started):
    # the latch starts low, rises on the run's first pulse, holds the run and falls on the transition after it
    waves = started("opening_run")
    time = waves["time"]
    output = measure.differential(waves, "xlane.hlp", "xlane.hln")
    assert output[0] < -lane.SWING / 3
    span = time <= (RUN_UI + 3) * UI
    rising = measure.crossings(time[span], output[span], 0.0, +1)
    falling = measure.crossings(time[span], output[span], 0.0, -1)
    assert len(rising) == 1 and 0 < rising[0] < 3 * UI
    assert len(falling) == 1 and RUN_UI * UI < falling[0] < (RUN_UI + 3) * UI
