import struct

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


def test_prbs7_period_and_recurrence():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        measure.prbs7(10, state=0)


def test_one_flipped_bit_is_one_error():
    pattern = measure.prbs7(127)
    received = np.resize(pattern, 270).copy()
    received[100] ^= 1
    offset, errors = measure.align(received, pattern)
    assert (offset, errors) == (0, 1)


def test_shifted_stream_is_found_at_its_offset():
    pattern = measure.prbs7(127)
    received = np.resize(pattern, 127 + 300)[1:271]
    assert measure.align(received, pattern) == (1, 0)
    received = np.resize(pattern, 127 + 300)[126:396]
    assert measure.align(received, pattern) == (126, 0)


def test_inverted_stream_is_all_errors():
    pattern = measure.prbs7(127)
    received = 1 - np.resize(pattern, 270)
    offset, errors = measure.align(received, pattern)
    assert errors > 100


def test_align_needs_two_periods():
    pattern = measure.prbs7(127)
    with pytest.raises(MeasureError):
        measure.align(pattern[:200], pattern)


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 10001)
    value = np.sin(2 * np.pi * 5e9 * time + 0.3)
    up = measure.crossings(time, value, 0.0, +1)
    down = measure.crossings(time, value, 0.0, -1)
    first_up = (2 * np.pi - 0.3) / (2 * np.pi * 5e9)
    first_down = (np.pi - 0.3) / (2 * np.pi * 5e9)
    assert up[0] == pytest.approx(first_up, abs=1e-14)
    assert down[0] == pytest.approx(first_down, abs=1e-14)
    assert len(up) == 5 and len(down) == 5


def test_sample_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.sample(time, time, [2e-9])


def test_setup_and_hold_known_case():
    data = [0.0, 200e-12, 400e-12]
    clock = [130e-12, 330e-12]
    setup, hold = measure.worst_setup_hold(data, clock)
    assert setup == pytest.approx(130e-12)
    assert hold == pytest.approx(70e-12)


def test_setup_and_hold_take_the_worst_in_both_orders():
    data = [0.0, 200e-12, 400e-12, 600e-12]
    early = [150e-12, 320e-12]
    late = [320e-12, 150e-12]
    for clock in (early, late):
        setup, hold = measure.worst_setup_hold(data, clock)
        assert setup == pytest.approx(120e-12)
        assert hold == pytest.approx(50e-12)


def test_setup_hold_without_edges_fails():
    with pytest.raises(MeasureError):
        measure.worst_setup_hold([], [1e-10])
    with pytest.raises(MeasureError):
        measure.worst_setup_hold([5e-10], [1e-10])


def pulse_train(heights, centre_times):
    time = np.arange(0, 2e-9, 1e-12)
    value = np.zeros_like(time)
    for height, centre in zip(heights, centre_times):
        value += height * np.exp(-((time - centre) / 15e-12) ** 2)
    return time, value


def test_pulse_margin_known_pulses():
    time, value = pulse_train([0.2, -0.15], [0.5e-9, 0.8e-9])
    margin = measure.pulse_margin(time, value, [0.45e-9, 0.75e-9], [True, False], 0.1, 150e-12)
    assert margin == pytest.approx(0.05, abs=1e-4)


def test_pulse_margin_in_both_orders():
    time, value = pulse_train([-0.3, 0.12], [0.5e-9, 0.8e-9])
    margin = measure.pulse_margin(time, value, [0.45e-9, 0.75e-9], [False, True], 0.1, 150e-12)
    assert margin == pytest.approx(0.02, abs=1e-4)


def test_pulse_of_the_wrong_sign_has_negative_margin():
    time, value = pulse_train([-0.2], [0.5e-9])
    margin = measure.pulse_margin(time, value, [0.45e-9], [True], 0.1, 150e-12)
    assert margin < -0.09


def test_pulse_margin_without_transitions_fails():
    time, value = pulse_train([0.2], [0.5e-9])
    with pytest.raises(MeasureError):
        measure.pulse_margin(time, value, [], [], 0.1, 150e-12)
    with pytest.raises(MeasureError):
        measure.pulse_margin(time, value, [5e-9], [True], 0.1, 150e-12)


def test_edge_pairing():
    data = [[0, 0, 1, 1, 1, 0, 0, 0], [1, 1, 0, 0, 0, 1, 1, 1]]
    right = [[1, 1], [0, 0]]
    assert measure.edge_pairing_errors(data, right, [2, 3]) == 0
    wrong = [[0, 1], [1, 0]]
    assert measure.edge_pairing_errors(data, wrong, [2, 3]) == 2
    differing = [[0, 0, 1, 0, 1, 0, 0, 0]]
    assert measure.edge_pairing_errors(differing, [[1, 0]], [2, 3]) == 0
    with pytest.raises(MeasureError):
        measure.edge_pairing_errors(data, right, [7, 3])


def test_ratings_count_each_device_once():
    time = np.linspace(0, 1e-9, 101)
    waves = {
        "time": time,
        "v(c1)": np.full_like(time, 2.5), "v(e1)": np.full_like(time, 0.8),
        "v(c2)": np.full_like(time, 2.0), "v(e2)": np.full_like(time, 0.8),
        "v(d)": np.full_like(time, 1.2), "v(g)": np.full_like(time, 1.0), "v(s)": np.zeros_like(time),
        "v(b)": np.zeros_like(time), "v(g2)": np.linspace(0, 1.4, 101),
    }
    devices = [
        ("q1", "npn", {"c": "c1", "b": "g", "e": "e1", "bn": "b"}),
        ("q2", "npn", {"c": "c2", "b": "g", "e": "e2", "bn": "b"}),
        ("m1", "mos", {"d": "d", "g": "g", "s": "s", "b": "b"}),
        ("m2", "mos", {"d": "d", "g": "g2", "s": "s", "b": "b"}),
    ]
    outside = measure.ratings_outside(devices, waves, slice(None), {"npn": 1.6, "mos": 1.32})
    assert [name for name, _ in outside] == ["q1", "m2"]
    assert outside[0][1] == pytest.approx(1.7)


def test_ratings_with_a_missing_node_fail():
    waves = {"time": np.zeros(3), "v(c1)": np.zeros(3)}
    with pytest.raises(MeasureError):
        measure.ratings_outside([("q1", "npn", {"c": "c1", "e": "e1"})], waves, slice(None), {"npn": 1.6})


def write_raw(path, names, table, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    payload = b"".join(struct.pack("<d", value) for row in table for value in row)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + payload)


def test_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])
    waves = measure.read_raw(path)
    assert list(waves["v(a)"]) == [1.0, 2.0]
    assert list(measure.signal(waves, "a")) == [1.0, 2.0]
    with pytest.raises(MeasureError):
        measure.signal(waves, "b")


def test_raw_cut_short_or_garbled_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(path)
    path.write_text("Title: nothing here\n")
    with pytest.raises(MeasureError):
        measure.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0]], flags="complex")
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_edge_votes_count_both_kinds():
    data = [[0, 0, 1, 1, 1, 0, 0, 0, 1], [1, 1, 0, 0, 0, 1, 1, 1, 1]]
    # word 0: edge after 1 rises, after 4 falls; word 1: after 1 falls, after 4 rises
    assert measure.edge_votes(data, [[1, 0], [1, 1]], [1, 4]) == (1, 3)
    assert measure.edge_votes(data, [[0, 1], [0, 0]], [1, 4]) == (3, 1)
    assert measure.edge_votes(data, [[0, 1]], [2, 3]) == (0, 0)
    with pytest.raises(MeasureError):
        measure.edge_votes([[0, 1]], [[0, 0]], [1, 0])


def test_eye_width_of_a_known_spread():
    rng = np.random.default_rng(3)
    centre = 37e-12
    jitter = np.concatenate([[-6e-12, 9e-12], rng.uniform(-6e-12, 9e-12, 50)])
    crossings = centre + 100e-12 * rng.integers(0, 300, len(jitter)) + jitter
    assert measure.eye_width(crossings, 100e-12) == pytest.approx(85e-12, abs=1e-15)
    # a grid that sits across the wrap of the period
    assert measure.eye_width(crossings + 60e-12, 100e-12) == pytest.approx(85e-12, abs=1e-15)


def test_eye_width_needs_crossings():
    with pytest.raises(MeasureError):
        measure.eye_width([1e-9], 100e-12)


def test_phase_offset_of_a_known_instant():
    offsets = np.linspace(-10e-12, 10e-12, 41) + 4e-12
    late = offsets < 1e-12
    assert measure.phase_offset(offsets, late) == pytest.approx(3e-12, abs=0.3e-12)
    assert measure.phase_offset(offsets[::-1], late[::-1]) == pytest.approx(3e-12, abs=0.3e-12)
    assert measure.phase_offset(-offsets, -offsets < -1e-12) == pytest.approx(-3e-12, abs=0.3e-12)


def test_phase_offset_with_one_kind_of_vote_is_a_bound():
    offsets = np.linspace(20e-12, 30e-12, 11)
    assert measure.phase_offset(offsets, np.zeros(11, bool)) == pytest.approx(5e-12)
    assert measure.phase_offset(offsets, np.ones(11, bool)) == pytest.approx(-5e-12)
    with pytest.raises(MeasureError):
        measure.phase_offset([], [])


def npn(name, node):
    return (name, "npn", {"c": f"c{node}", "b": f"b{node}", "e": f"e{node}", "bn": "0"})


def saturation_waves(**traces):
    waves = {"time": np.arange(6.0)}
    for name, values in traces.items():
        waves[f"v({name})"] = np.asarray(values, dtype=float)
    return waves


def test_saturated_counts_a_device_at_full_current():
    # vbe at its peak of 0.9 V throughout, vce down to 0.35 V once
    waves = saturation_waves(c1=[1.5, 1.5, 0.95, 1.5, 1.5, 1.5], b1=[1.5] * 6, e1=[0.6] * 6)
    found = measure.saturated([npn("q1", 1)], waves, np.ones(6, bool), 0.4, 0.06, 0.5)
    assert [name for name, _, _ in found] == ["q1"]
    assert found[0][1] == pytest.approx(0.35)
    assert found[0][2] == pytest.approx(0.9)


def test_saturated_leaves_a_device_low_in_vce_only_far_below_its_peak():
    # 0.35 V of vce only while vbe is 100 mV under its 0.9 V peak, a hundredth of its current; within 60 mV
    # of the peak the same device reads 0.35 V and counts
    waves = saturation_waves(c1=[1.5, 0.95, 1.5, 1.5, 1.5, 1.5], b1=[1.5, 1.4, 1.5, 1.5, 1.5, 1.5], e1=[0.6] * 6)
    window = np.ones(6, bool)
    assert measure.saturated([npn("q1", 1)], waves, window, 0.4, 0.06, 0.5) == []
    waves["v(b1)"][1] = 1.45
    assert [name for name, _, _ in measure.saturated([npn("q1", 1)], waves, window, 0.4, 0.06, 0.5)] == ["q1"]


def test_saturated_never_counts_a_device_that_stays_off():
    # a junction capacitor with base on emitter and a device whose vbe peaks at 0.45 V
    waves = saturation_waves(c1=[0.2] * 6, b1=[0.6] * 6, e1=[0.6] * 6, c2=[0.7] * 6, b2=[1.05] * 6, e2=[0.6] * 6)
    assert measure.saturated([npn("q1", 1), npn("q2", 2)], waves, np.ones(6, bool), 0.4, 0.06, 0.5) == []


@pytest.mark.parametrize("order", [1, -1])
def test_saturated_takes_each_worst_in_either_order(order):
    # q1 dips to 0.30 and 0.38 V, q2 to 0.36 and 0.25 V, in either time order and device order
    waves = saturation_waves(c1=[1.5, 0.9, 1.5, 0.98, 1.5, 1.5][::order], b1=[1.5] * 6, e1=[0.6] * 6,
                             c2=[1.5, 0.96, 1.5, 0.85, 1.5, 1.5][::order], b2=[1.5] * 6, e2=[0.6] * 6)
    devices = [npn("q1", 1), npn("q2", 2)][::order]
    found = measure.saturated(devices, waves, np.ones(6, bool), 0.4, 0.06, 0.5)
    assert [name for name, _, _ in found] == ["q2", "q1"]
    assert [vce for _, vce, _ in found] == pytest.approx([0.25, 0.30])


def test_saturated_window_keeps_the_start_out():
    waves = saturation_waves(c1=[0.7, 1.5, 1.5, 1.5, 1.5, 1.5], b1=[1.5] * 6, e1=[0.6] * 6)
    window = waves["time"] > 0.5
    assert measure.saturated([npn("q1", 1)], waves, window, 0.4, 0.06, 0.5) == []
    with pytest.raises(MeasureError):
        measure.saturated([npn("q1", 1)], waves, np.zeros(6, bool), 0.4, 0.06, 0.5)


def test_saturated_with_a_missing_node_fails():
    waves = saturation_waves(c1=[1.5] * 6, b1=[1.5] * 6)
    with pytest.raises(MeasureError):
        measure.saturated([npn("q1", 1)], waves, np.ones(6, bool), 0.4, 0.06, 0.5)


def test_relative_error_against_the_measured_figure():
    assert measure.relative_error_pct(0.12, 0.10) == pytest.approx(20.0)
    assert measure.relative_error_pct(0.08, 0.10) == pytest.approx(20.0)
    assert measure.relative_error_pct(0.10, 0.12) == pytest.approx(16.667, abs=1e-3)
    assert measure.relative_error_pct(0.10, 0.05) == pytest.approx(100.0)


@pytest.mark.parametrize("predicted, measured", [(0.1, 0.0), (0.1, -0.02), (float("nan"), 0.1), (0.1, float("inf"))])
def test_relative_error_refuses_an_undefined_figure(predicted, measured):
    with pytest.raises(measure.MeasureError):
        measure.relative_error_pct(predicted, measured)


def test_grid_points_of_a_known_spread():
    # crossings 10 ps either side of a grid at 40 ps, in either order
    crossings = np.array([30e-12, 150e-12, 330e-12, 450e-12])
    for order in (crossings, crossings[::-1]):
        grid = measure.grid_points(order, 100e-12)
        assert np.allclose(np.sort(grid), [40e-12, 140e-12, 340e-12, 440e-12], atol=1e-16)
    with pytest.raises(MeasureError):
        measure.grid_points(crossings[:1], 100e-12)


def test_first_after_takes_the_next_instant_within_its_span():
    found = measure.first_after([10.0, 20.0], [5.0, 12.0, 26.0, 27.0], 8.0)
    assert list(found) == [12.0, 26.0]
    with pytest.raises(MeasureError):
        measure.first_after([10.0, 20.0], [5.0, 12.0, 26.0], 5.0)
    with pytest.raises(MeasureError):
        measure.first_after([10.0, 30.0], [5.0, 12.0, 26.0], 8.0)


def test_nearest_takes_the_closer_instant_on_either_side():
    found = measure.nearest([10.0, 20.0], [5.0, 12.0, 19.0, 27.0], 3.0)
    assert list(found) == [12.0, 19.0]
    found = measure.nearest([10.0, 20.0], [27.0, 19.0, 12.0, 5.0], 3.0)
    assert list(found) == [12.0, 19.0]
    with pytest.raises(MeasureError):
        measure.nearest([10.0, 40.0], [5.0, 12.0, 19.0, 27.0], 3.0)
    with pytest.raises(MeasureError):
        measure.nearest([10.0], [], 3.0)


def test_hold_ends_at_the_last_sample_less_half_the_window():
    # a run of three bits opening on the grid at 55 ps is last sampled at 305 ps on the latch output,
    # 275 ps at the latch input behind 30 ps of delay, and the hold ends 4 ps sooner for an 8 ps window
    ends = measure.hold_ends([55e-12, 455e-12], [3, 1], [30e-12, 20e-12], 100e-12, 8e-12)
    assert ends == pytest.approx([271e-12, 481e-12], abs=1e-16)


@pytest.mark.parametrize("lengths, delays", [([0], [30e-12]), ([1.5], [30e-12]), ([2, 3], [30e-12]),
                                             ([2], [float("nan")])])
def test_hold_ends_refuse_garbled_runs(lengths, delays):
    with pytest.raises(MeasureError):
        measure.hold_ends([55e-12] * len(lengths), lengths, delays, 100e-12, 8e-12)


def hold_wave():
    # held one from 0 to 400 ps, sagging 0.5 mV a ps from 150 mV; held zero from 400 to 800 ps, rising
    # 0.25 mV a ps from -150 mV
    time = np.arange(0, 801) * 1e-12
    value = np.where(time < 400e-12, 0.15 - 0.5e9 * time, -0.15 + 0.25e9 * (time - 400e-12))
    return time, value


def test_hold_margin_of_a_known_sag_in_both_orders():
    time, value = hold_wave()
    starts, ends = np.array([0.0, 400e-12]), np.array([200e-12, 600e-12])

    # the one falls to 50 mV, 150 mV above the lower threshold; the zero rises to -100 mV, 200 mV under the upper
    margin, index, at = measure.hold_margin(time, value, starts, ends, [True, False], 0.1, -0.1)
    assert (margin, index, at) == (pytest.approx(0.15, abs=1e-9), 0, pytest.approx(200e-12))
    margin, index, at = measure.hold_margin(time, -value, starts, ends, [False, True], 0.1, -0.1)
    assert (margin, index) == (pytest.approx(0.15, abs=1e-9), 0)

    # the zero worse once its hold runs to 760 ps: -60 mV, 160 mV under the upper threshold
    margin, index, _ = measure.hold_margin(time, value, starts, [100e-12, 760e-12], [True, False], 0.1, -0.1)
    assert (margin, index) == (pytest.approx(0.16, abs=1e-9), 1)


def test_hold_margin_skips_a_run_too_short_to_hold():
    time, value = hold_wave()
    margin, index, _ = measure.hold_margin(time, value, [0.0, 400e-12], [200e-12, 390e-12], [True, False], 0.1, -0.1)
    assert (margin, index) == (pytest.approx(0.15, abs=1e-9), 0)


@pytest.mark.parametrize("change", ["no_hold", "outside", "inverted", "short_list"])
def test_hold_margin_refuses_a_missing_or_garbled_input(change):
    time, value = hold_wave()
    starts, ends, holding, upper, lower = [0.0, 400e-12], [200e-12, 600e-12], [True, False], 0.1, -0.1
    if change == "no_hold":
        ends = [-1e-12, 300e-12]
    elif change == "outside":
        ends = [200e-12, 900e-12]
    elif change == "inverted":
        upper, lower = -0.1, 0.1
    else:
        holding = [True]
    with pytest.raises(MeasureError):
        measure.hold_margin(time, value, starts, ends, holding, upper, lower)


# solver counts

RUSAGE = """Total elapsed time (seconds) = 0.061 
Total iterations = 20131
Transient iterations = 20128
Transient timepoints = 10065
Accepted timepoints = 10060
Rejected timepoints = 5
Transient iterations for the last time point = 0
"""


def test_solver_counts_read_each_count_by_its_label():
    counts = measure.solver_counts(RUSAGE)
    assert counts == {"iterations": 20128, "timepoints": 10065, "accepted": 10060, "rejected": 5}


def test_solver_counts_fail_on_a_missing_count():
    with pytest.raises(MeasureError):
        measure.solver_counts(RUSAGE.replace("Accepted timepoints = 10060\n", ""))


def test_solver_counts_fail_on_a_garbled_count():
    with pytest.raises(MeasureError):
        measure.solver_counts(RUSAGE.replace("= 20128", "= 2.0e4"))


def test_solver_counts_fail_on_two_analyses():
    with pytest.raises(MeasureError):
        measure.solver_counts(RUSAGE + "Transient iterations = 300\n")


def test_solver_counts_fail_when_points_outnumber_iterations():
    with pytest.raises(MeasureError):
        measure.solver_counts(RUSAGE.replace("Transient timepoints = 10065", "Transient timepoints = 30000"))


def test_solver_counts_fail_on_an_empty_log():
    with pytest.raises(MeasureError):
        measure.solver_counts("")


def paired_lane(lag=150e-12, late=20e-12):
    # the photocurrent's transitions of a PRBS7 stretch and crossings lag after each, those ending a one-ui run
    # late later; crossings before 1 ns are left out
    sent = np.resize(measure.prbs7(127), 60)
    change = np.nonzero(sent[1:] != sent[:-1])[0] + 1
    transitions = change * 100e-12
    lengths = np.diff(np.concatenate([[0], change]))
    crossings = transitions + lag + np.where(lengths == 1, late, 0.0)
    inside = (crossings > 1e-9) & (crossings < 5.5e-9)
    return crossings, sent[change] == 1, transitions, inside


def test_crossing_transitions_pair_each_crossing_with_its_own_transition():
    crossings, rising, transitions, inside = paired_lane()
    found = measure.crossing_transitions(crossings[inside], rising[inside], transitions, rising, (1e-9, 5.5e-9), 100e-12, 300e-12)
    assert list(found) == list(np.nonzero(inside)[0])

    # a lag beyond two ui still pairs each crossing with its own transition
    late = paired_lane(lag=250e-12)
    found = measure.crossing_transitions(late[0][late[3]], late[1][late[3]], late[2], late[1], (1e-9, 5.5e-9), 100e-12, 300e-12)
    assert list(found) == list(np.nonzero(late[3])[0])


@pytest.mark.parametrize("change", ["inverted", "lost_pair", "extra_pair", "lost_start", "lost_end", "outside", "short_list",
                                    "too_late"])
def test_crossing_transitions_refuse_a_mismatch(change):
    crossings, rising, transitions, inside = paired_lane()
    chosen, directions, window, span = crossings[inside], rising[inside], (1e-9, 5.5e-9), 300e-12
    if change == "inverted":
        directions = ~directions
    elif change == "lost_pair":
        chosen, directions = np.delete(chosen, [10, 11]), np.delete(directions, [10, 11])
    elif change == "extra_pair":
        chosen = np.sort(np.concatenate([chosen, chosen[10] + [3e-12, 6e-12]]))
        directions = np.insert(directions, 11, [not directions[10], directions[10]])
    elif change == "lost_start":
        chosen, directions = chosen[2:], directions[2:]
    elif change == "lost_end":
        chosen, directions = chosen[:-2], directions[:-2]
    elif change == "outside":
        window = (2e-9, 5.5e-9)
    elif change == "short_list":
        directions = directions[1:]
    else:
        span = 160e-12
    with pytest.raises(MeasureError):
        measure.crossing_transitions(chosen, directions, transitions, rising, window, 100e-12, span)


def test_spread_by_run_splits_the_one_ui_runs_from_the_longer():
    residuals = np.array([-18.5, 11.5, -11.7, 19.0, -15.0]) * 1e-12
    lengths = np.array([3, 1, 2, 1, 1])
    for order in (np.arange(5), np.arange(5)[::-1]):
        found = measure.spread_by_run(residuals[order], lengths[order])
        assert found["all"] == (pytest.approx(37.5e-12), pytest.approx(-14.7e-12 / 5), 5)
        assert found["run1"] == (pytest.approx(34e-12), pytest.approx(15.5e-12 / 3), 3)
        assert found["longer"] == (pytest.approx(6.8e-12), pytest.approx(-15.1e-12), 2)


@pytest.mark.parametrize("change", ["zero_run", "half_run", "no_longer", "nan", "short_list", "one"])
def test_spread_by_run_refuses_a_missing_or_garbled_input(change):
    residuals, lengths = np.array([-10e-12, 12e-12, 4e-12]), np.array([2, 1, 4])
    if change == "zero_run":
        lengths[0] = 0
    elif change == "half_run":
        lengths = np.array([2, 1.5, 4])
    elif change == "no_longer":
        lengths = np.array([1, 1, 1])
    elif change == "nan":
        residuals[2] = np.nan
    elif change == "short_list":
        lengths = lengths[:2]
    else:
        residuals, lengths = residuals[:1], lengths[:1]
    with pytest.raises(MeasureError):
        measure.spread_by_run(residuals, lengths)


def test_grid_offset_of_known_instants():
    # crossings 10 ps either side of a grid at 40 ps; instants 58 ps after it, and straddling a grid point
    crossings = np.array([30e-12, 150e-12, 330e-12, 450e-12])
    instants = np.array([98e-12, 298e-12, 598e-12])
    assert measure.grid_offset(instants, crossings, 100e-12) == pytest.approx(58e-12, abs=1e-16)
    assert measure.grid_offset(instants[::-1], crossings[::-1], 100e-12) == pytest.approx(58e-12, abs=1e-16)
    assert measure.grid_offset([137e-12, 247e-12], crossings, 100e-12) == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("instants, crossings", [([], [30e-12, 150e-12]), ([np.nan], [30e-12, 150e-12]),
                                                 ([98e-12], [30e-12])])
def test_grid_offset_refuses_a_missing_input(instants, crossings):
    with pytest.raises(MeasureError):
        measure.grid_offset(instants, crossings, 100e-12)


def test_opening_centre_lies_midway_between_the_latest_and_the_next_earliest():
    residuals = np.array([-18.5, 11.5, -11.7, 19.0]) * 1e-12
    for order in (residuals, residuals[::-1]):
        assert measure.opening_centre(order, 100e-12) == pytest.approx(50.25e-12, abs=1e-16)
    assert measure.opening_centre([-19e-12, 11.5e-12], 100e-12) == pytest.approx(46.25e-12, abs=1e-16)
    assert measure.opening_centre([4e-12, 8e-12], 200e-12) == pytest.approx(106e-12, abs=1e-16)


@pytest.mark.parametrize("residuals", [[10e-12], [np.nan, 10e-12], [-50e-12, 50e-12]])
def test_opening_centre_refuses_one_crossing_or_a_closed_opening(residuals):
    with pytest.raises(MeasureError):
        measure.opening_centre(residuals, 100e-12)
