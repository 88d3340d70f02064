import numpy as np
import pytest

from benches import pi_steps
from model.measure import MeasureError, crossings

STEP = 2e-12
CODE = pi_steps.CODE
DECODE = 1.2e-9


def codes_over_time(events, time):
    code = np.full_like(time, pi_steps.BOUNDARIES[0][0], dtype=float)
    level = float(pi_steps.BOUNDARIES[0][0])
    previous = pi_steps.BOUNDARIES[0][0]
    for start, target, direction in events:
        level += direction if direction is not None else (target - previous) % 64
        previous = target
        code[time >= start + DECODE] = level
    return code


def waves(overshoot=None, slip_after=None, dips=(), flip=False):
    events = pi_steps.schedule()
    time = np.arange(0.0, events[-1][0] + pi_steps.HOLD, STEP)
    # the phase slews over 300 ps, as the core's summing nodes do, so no step adds an output edge
    code = codes_over_time(events, time)
    width = int(300e-12 / STEP)
    code = np.convolve(np.pad(code, (width, 0), mode="edge"), np.ones(width) / width, mode="valid")[:len(time)]
    delay = 20e-12 + code * CODE * (-1 if flip else 1)
    if overshoot is not None:
        start = events[overshoot][0] + DECODE
        delay[(time > start - 300e-12) & (time < start - 100e-12)] += 3 * CODE
    reference = np.sin(2 * np.pi * time / pi_steps.PERIOD)
    output = np.sin(2 * np.pi * (time - delay) / pi_steps.PERIOD)
    # the divider toggles 30 ps after each rising output crossing
    toggles = crossings(time, output, 0.0, 1) + 30e-12
    count = np.searchsorted(toggles, time).astype(float)
    if slip_after is not None:
        count[time > events[slip_after][0] + DECODE] += 1
    divided = np.where(np.mod(count, 2) == 0, 0.3, -0.3)
    probe = np.full_like(time, 200e-6)
    for number, share in dips:
        start = events[number][0] + DECODE
        probe[(time > start) & (time < start + 1e-9)] *= 1 - share
    bias = np.full_like(time, 0.9)
    return time, reference, output, divided, probe, bias


def write(tmp_path, table):
    path = tmp_path / pi_steps.WAVES
    np.savetxt(path, np.column_stack(table), fmt="%.6e")
    return path


def test_schedule_crosses_every_boundary_both_ways_at_every_clock_offset():
    measured = [(start, code, direction) for start, code, direction in pi_steps.schedule() if direction]
    assert len(measured) == 2 * len(pi_steps.BOUNDARIES) * len(pi_steps.CLOCK_OFFSETS)
    for low, high in pi_steps.BOUNDARIES:
        assert sum(1 for _, code, direction in measured if code == high and direction == 1) == 5
        assert sum(1 for _, code, direction in measured if code == low and direction == -1) == 5
    edges = {round(((pi_steps.FIRST_EDGE - start) % pi_steps.REGISTER) * 1e12) % 800 for start, _, _ in measured}
    assert edges == {0, 25, 50, 75, 100}


def test_deck_is_the_one_the_schedule_writes():
    assert pi_steps.DECK.read_text() == pi_steps.deck()


def test_clean_steps_give_no_error_droop_or_slip(tmp_path):
    figures = pi_steps.measure(write(tmp_path, waves()))
    assert figures["step_error_codes"] < 0.2
    assert figures["droop_pct"] < 0.5
    assert figures["divider_slips"] == 0
    assert figures["steps_measured"] == 40


def test_an_excursion_of_three_codes_reads_about_three(tmp_path):
    figures = pi_steps.measure(write(tmp_path, waves(overshoot=5)))
    assert 2.5 < figures["step_error_codes"] < 3.5


def test_steps_the_wrong_way_read_two_codes(tmp_path):
    figures = pi_steps.measure(write(tmp_path, waves(flip=True)))
    assert 1.8 < figures["step_error_codes"] < 2.2


@pytest.mark.parametrize("dips", [((3, 0.04), (20, 0.10)), ((3, 0.10), (20, 0.04))])
def test_droop_is_the_worst_dip_in_either_order(tmp_path, dips):
    figures = pi_steps.measure(write(tmp_path, waves(dips=dips)))
    assert 9.0 < figures["droop_pct"] < 10.5


def test_one_slip_is_counted_once(tmp_path):
    figures = pi_steps.measure(write(tmp_path, waves(slip_after=12)))
    assert figures["divider_slips"] == 1


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pi_steps.measure(tmp_path / "none.txt")


def test_a_cut_table_fails(tmp_path):
    time, *rest = waves()
    keep = time < 20e-9
    with pytest.raises(MeasureError):
        pi_steps.measure(write(tmp_path, [time[keep]] + [column[keep] for column in rest]))


def test_a_flat_output_fails(tmp_path):
    table = list(waves())
    table[2] = np.zeros_like(table[2])
    with pytest.raises(MeasureError):
        pi_steps.measure(write(tmp_path, table))


def test_the_command_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pi_steps", "measure"])
    assert pi_steps.main() == 1
