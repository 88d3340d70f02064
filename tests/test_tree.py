from pathlib import Path

import numpy as np
import pytest

from benches import tree
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 2e-12
EDGE = 60e-12
CLOCK_DELAY = 0.3e-9
LAUNCH = 0.25e-9
COUNT = int(np.ceil(tree.STOP / tree.BIT)) + 1


def cells(names=("cmos_dff", "div8", "tree18")):
    return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def ramp(time, edges, levels):
    # a waveform that moves linearly over EDGE to each new level, starting at each edge time
    value = np.full_like(time, float(levels[0]))
    for instant, before, after in zip(edges, levels[:-1], levels[1:]):
        share = np.clip((time - instant) / EDGE, 0.0, 1.0)
        value = np.where(time >= instant, before + (after - before) * share, value)
    return VDD * value


def synthetic(state, lag=10, launch=LAUNCH, shift_b=0, order=None, tree_current=0.3e-3, chain_current=0.4e-3):
    # the chain as an up-counter on ck rising, the trees as the sent streams delayed by lag whole bits,
    # each word released on ck156 falling and read at the rising edge after it
    time = np.arange(0.0, tree.STOP + 0.5e-9, STEP)
    ck_edges = np.arange(tree.BIT / 2, time[-1], tree.BIT / 2)
    waves = {"time": time, "ck1g25": ramp(time, ck_edges, [0] + [(index + 1) % 2 for index in range(len(ck_edges))])}
    rising = ck_edges[::2] + CLOCK_DELAY
    counts = [state] + [(state + index + 1) % 8 for index in range(len(rising))]
    for bit, name in enumerate(("ck625", "ck312", "ck156")):
        waves[name] = ramp(time, rising, [count >> bit & 1 for count in counts])
    ck156 = [count >> 2 & 1 for count in counts]
    up = [rising[index] for index in range(len(rising)) if ck156[index + 1] and not ck156[index]]
    down = [rising[index] for index in range(len(rising)) if ck156[index] and not ck156[index + 1]]
    order = list(range(8)) if order is None else order
    for name, shift, extra in (("a", 0, 0), ("b", 64, shift_b)):
        sent = tree.stream(shift, COUNT + 64 + tree.HISTORY, -tree.HISTORY)
        launches, words = [], []
        for fall in down:
            later = [edge for edge in up if edge > fall]
            sample = later[0] if later else fall + 3.2e-9
            slot = int(np.floor(sample / tree.BIT + 1e-9))
            first = slot - lag - 7 - extra
            word = [int(sent[tree.HISTORY + first + index]) for index in range(8)]
            launches.append(fall + launch)
            words.append([word[index] for index in order])
        for bit in range(8):
            waves[f"q{name}{bit}"] = ramp(time, launches, [0] + [word[bit] for word in words])
    waves["i(vidd_tree)"] = np.full_like(time, tree_current)
    waves["i(vidd_div)"] = np.full_like(time, chain_current)
    return waves


def run(state=0, **options):
    return tree.measure_run(synthetic(state, **options), state, VDD)


@pytest.mark.parametrize("state", range(8))
def test_a_correct_pair_of_trees_has_no_errors(state):
    figures = run(state)
    assert figures["errors"] == 0
    assert figures["bits"] == 8 * tree.WORDS * 2
    assert figures["lag"] == 10


def test_output_times_count_from_the_rising_edge_before():
    # outputs released 0.25 ns after ck156 falls lie 3.2 ns plus 0.25 ns after the rising edge before it,
    # the edge itself taken at its 50 % point, half an edge into the ramp
    figures = run(0)
    expected = 3.2e-9 + LAUNCH - EDGE / 2 + EDGE / 2
    assert figures["first"] == pytest.approx(expected, abs=5e-12)
    assert figures["last"] == pytest.approx(expected, abs=5e-12)


def test_a_rising_edge_launch_shows_in_the_output_times():
    figures = run(0, launch=-3.2e-9 + 0.2e-9)
    assert figures["first"] < 0.5e-9


def test_tree_out_of_step_by_one_bit_counts_errors():
    figures = run(3, shift_b=1)
    assert figures["errors"] >= 4


def test_both_trees_late_by_one_bit_share_another_alignment():
    figures = run(3, lag=11)
    assert figures["errors"] == 0
    assert figures["lag"] == 11


def test_outputs_in_reverse_order_count_errors():
    assert run(0, order=list(range(7, -1, -1)))["errors"] >= 4


def test_two_outputs_swapped_count_errors():
    order = [1, 0, 2, 3, 4, 5, 6, 7]
    assert run(0, order=order)["errors"] >= 1


def test_power_takes_one_tree_and_a_tenth_of_the_chain():
    assert run(0)["power"] == pytest.approx(VDD * (0.3e-3 + 0.4e-3 / 10), rel=1e-6)
    assert run(0, tree_current=0.6e-3, chain_current=0.1e-3)["power"] == pytest.approx(VDD * 0.61e-3, rel=1e-6)


def test_power_averages_whole_ck156_periods():
    waves = synthetic(0)
    time = waves["time"]
    waves["i(vidd_tree)"] = 0.3e-3 + 0.2e-3 * np.sin(2 * np.pi * time / tree.WORD)
    edges = tree.rising_edges(time, waves["ck156"], VDD, tree.SETTLE)
    assert tree.tree_power(time, waves, edges, VDD) == pytest.approx(VDD * 0.34e-3, rel=2e-3)


def test_a_supply_that_draws_nothing_fails():
    with pytest.raises(MeasureError):
        run(0, chain_current=0.0)


def test_a_missing_output_fails():
    waves = synthetic(0)
    del waves["qb5"]
    with pytest.raises(MeasureError):
        tree.measure_run(waves, 0, VDD)


def test_a_run_cut_short_fails():
    waves = synthetic(0)
    keep = waves["time"] < tree.STOP / 2
    with pytest.raises(MeasureError):
        tree.measure_run({name: value[keep] for name, value in waves.items()}, 0, VDD)


def test_a_chain_in_another_state_fails():
    with pytest.raises(MeasureError, match="state 5, not 2"):
        tree.measure_run(synthetic(5), 2, VDD)


def test_a_chain_at_the_wrong_rate_fails():
    waves = synthetic(0)
    waves["ck156"] = waves["ck312"]
    with pytest.raises(MeasureError):
        tree.measure_run(waves, 0, VDD)


def test_stuck_outputs_count_errors():
    waves = synthetic(0)
    for bit in range(8):
        waves[f"qa{bit}"] = np.zeros_like(waves["time"])
    assert tree.measure_run(waves, 0, VDD)["errors"] > 0


def test_alignment_rejects_words_of_the_wrong_shape():
    sent = {"a": tree.stream(0, 60), "b": tree.stream(64, 60)}
    with pytest.raises(MeasureError):
        tree.shared_alignment({"a": np.zeros((2, 8)), "b": np.zeros((2, 7))}, sent, [20e-9, 26.4e-9])
    with pytest.raises(MeasureError):
        tree.shared_alignment({"a": np.zeros((2, 8))}, sent, [20e-9, 26.4e-9])


def combined(**changes):
    runs = [{"errors": 0, "bits": 32, "lag": 10, "power": 1e-3, "first": 3.4e-9, "last": 3.6e-9,
             "rise": 100e-12, "fall": 90e-12, "duty": 0.49, "outside": {}} for _ in range(tree.STATES)]
    for index, values in changes.items():
        runs[int(index)].update(values)
    return tree.combine(runs)


def test_combine_picks_the_worst_of_each_in_both_orders():
    for low, high in ((0, 7), (7, 0)):
        figures = combined(**{str(low): {"power": 2e-3, "first": 3.3e-9, "duty": 0.46},
                              str(high): {"power": 0.5e-3, "last": 3.7e-9, "duty": 0.53, "errors": 0}})
        assert figures["power"] == 2e-3
        assert figures["first"] == 3.3e-9
        assert figures["last"] == 3.7e-9
        assert figures["duty"] == 0.46
    assert combined(**{"2": {"errors": 3}, "5": {"errors": 1}})["errors"] == 4
    for low, high in ((1, 6), (6, 1)):
        figures = combined(**{str(low): {"outside": {"xtreea.xs1o.xm1n": 1.35}},
                              str(high): {"outside": {"xtreea.xs1o.xm1n": 1.41, "xdiv.xf625.xt1p": 1.33}}})
        assert figures["outside"] == {"xtreea.xs1o.xm1n": 1.41, "xdiv.xf625.xt1p": 1.33}
    assert combined()["bits"] == 8 * 32


def test_combine_needs_every_state_unless_the_last_had_errors():
    runs = [{"errors": 0, "bits": 32, "lag": 10, "power": 1e-3, "first": 3.4e-9, "last": 3.6e-9,
             "rise": 1e-10, "fall": 1e-10, "duty": 0.5, "outside": {}} for _ in range(3)]
    with pytest.raises(MeasureError):
        tree.combine(runs)
    runs[-1]["errors"] = 2
    assert tree.combine(runs)["states"] == 3
    with pytest.raises(MeasureError):
        tree.combine([])


def test_edge_times_and_duty_of_a_known_clock():
    time = np.arange(0.0, 8e-9, 1e-12)
    edges = np.arange(0.4e-9, 8e-9, 0.4e-9)
    value = ramp(time, edges, [0] + [(index + 1) % 2 for index in range(len(edges))])
    rise, fall = tree.edge_times(time, value, VDD, 1e-9)
    assert rise == pytest.approx(0.6 * EDGE, abs=2e-12)
    assert fall == pytest.approx(0.6 * EDGE, abs=2e-12)
    assert tree.duty(time, value, VDD, 1e-9) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasureError):
        tree.edge_times(time, np.zeros_like(time), VDD, 1e-9)


def test_cml_source_levels_and_edges():
    positive, negative = tree.cml_pwl([0, 1, 1, 0], 0.29)
    points = [float(word) for word in positive.split()]
    assert points[:2] == [0.0, -0.29]
    assert points[2:6] == pytest.approx([tree.BIT - tree.EDGE / 2, -0.29, tree.BIT + tree.EDGE / 2, 0.0])
    assert [float(word) for word in negative.split()][1] == 0.0
    assert len(points) == 2 * 5


def test_chain_flops_follow_the_toggle_nets():
    order = tree.chain_flops(cells())
    assert [name for name, _ in order] == ["xdiv.xf625", "xdiv.xf312", "xdiv.xf156"]
    assert order[1][1]["ck"] == order[0][1]["d"]


def test_chain_state_sets_outputs_and_masters():
    flops = tree.chain_flops(cells())
    levels = tree.chain_state(flops, 0b101, VDD)
    assert levels["xdiv.q625"] == VDD and levels["xdiv.q312"] == 0.0 and levels["xdiv.q156"] == VDD
    # ck low: the first master already holds the next state; the second flop's clock is the first one's
    # toggle net, low here, the third one's clock is high
    assert levels["xdiv.xf625.m"] == VDD
    assert levels["xdiv.xf312.m"] == 0.0
    assert levels["xdiv.xf156.m"] == 0.0
    assert levels["xdiv.t625"] == 0.0


def test_a_chain_of_two_flops_fails():
    text = cells().replace("xf156 t156 t312 q156 vdd gnd cmos_dff", "")
    with pytest.raises(MeasureError):
        tree.chain_flops(text)


def test_clock_inputs_of_a_flop():
    devices = tree.flat_devices(cells(), "cmos_dff")
    kept = {name: nodes for name, _, nodes, _ in tree.clock_inputs(devices, {"ck"})}
    assert kept["xckn1"] == ["cn", "ck", "gnd", "gnd"]
    assert kept["xf2p"] == ["vdd", "ck", "vdd", "vdd"]
    assert kept["xt1n"] == ["gnd", "cn", "gnd", "gnd"]
    assert "xdn" not in kept and "xqn" not in kept
    with pytest.raises(MeasureError):
        tree.clock_inputs(devices, {"nothing"})


def test_clock_loads_scale_by_the_number_of_copies():
    lines = tree.clock_loads(cells())
    first = next(line for line in lines if line.startswith("xtrees_xi156a_n "))
    assert first.split()[1:3] == ["trees_c156b", "ck156"]
    assert "m=8" in first
    assert any(line.startswith("xflops_xckn1 ") and "m=20" in line for line in lines)


def replay(state, history):
    levels, clocks = tree.tree_start(np.array(history), state)
    return levels, clocks


def test_the_replay_ends_in_the_start_state_with_ck_low():
    for state in range(8):
        _, clocks = replay(state, tree.stream(0, 40))
        assert clocks == {"ck": 0, "ck625": state & 1, "ck312": state >> 1 & 1, "ck156": state >> 2 & 1}


def test_the_replay_puts_the_last_word_on_the_outputs_oldest_first():
    # in state 0 ck156 has just fallen on the ck rising edge that took bit -1. The first stage took bits
    # -4 and -3 as its last pair, the second stage bits -8 to -5 as its last four, and the word released
    # is the four before them with those four, bits -12 to -5, q0 the oldest
    def outputs(bit):
        levels, _ = tree.tree_start(np.arange(40) == 40 + bit, 0)
        return [levels[f"q{index}"] for index in range(8)]

    assert outputs(-12) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert outputs(-10) == [0, 0, 1, 0, 0, 0, 0, 0]
    assert outputs(-5) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert not any(outputs(-4)) and not any(outputs(-13))
    levels, _ = tree.tree_start(np.arange(40) == 40 - 1, 0)
    assert levels["r"] == 1 and levels["d"] == 1 and not levels["b1"]
    levels, _ = tree.tree_start(np.arange(40) == 40 - 3, 0)
    assert levels["b1"] == 1 and levels["e21"] == 1 and not levels["b0"]


def test_a_replay_forgets_what_came_before_its_window():
    ones = tree.tree_start(np.ones(40), 5)[0]
    assert all(ones.values())
    first = tree.tree_start(np.concatenate([np.ones(20), tree.stream(0, 40)]), 5)[0]
    second = tree.tree_start(np.concatenate([np.zeros(20), tree.stream(0, 40)]), 5)[0]
    assert first == second


def test_tree_nodes_follow_each_clock():
    levels, clocks = tree.tree_start(tree.stream(0, 40), 2)
    nodes = tree.tree_nodes(levels, clocks, "xt", {"d": "da", "q0": "qa0"})
    # ck625 low: the rising-edge flop xs1n has its master open on r, the late flop xs1o holds e1
    assert nodes["xt.xs1n.m"] == levels["r"] and nodes["xt.xs1n.mb"] == (not levels["r"])
    assert nodes["xt.xs1o.m"] == levels["e1"] and nodes["xt.xs1o.k1"] == levels["e1"]
    assert nodes["xt.xs1o.s"] == (not levels["e1"]) and nodes["xt.xs1o.sb"] == levels["e1"]
    assert nodes["xt.xs1o.k2"] == (not levels["e1"]) and nodes["xt.e1"] == levels["e1"]
    assert nodes["xt.xl30.x"] == levels["q0"] and nodes["xt.xl30.xb"] == (not levels["q0"])
    assert nodes["xt.xl30.k"] == levels["q0"] and nodes["qa0"] == levels["q0"]
    assert "xt.q0" not in nodes


def test_retiming_nodes_hold_the_last_bit_and_follow_the_next():
    nodes = tree.retiming_nodes("xfa", "da", 1, 0)
    assert nodes["xfa.s"] == 1 and nodes["da"] == 1 and nodes["xfa.m"] == 1 and nodes["xfa.mb"] == 0


def test_start_levels_name_only_nets_of_the_cells():
    text = cells(("cml2cmos", "cmos_dff", "div8", "tree18"))
    nets = set(tree.rated_nodes(tree.rated_devices(text)))
    for state in (0, 5):
        levels = tree.start_levels(text, state, VDD)
        assert set(levels) <= nets
        assert {f"xtreeb.xs3n{bit}.m" for bit in range(4)} <= set(levels)


def rated(text=None):
    return tree.rated_devices(text or cells(("cml2cmos", "cmos_dff", "div8", "tree18")))


def quiet_waves(devices, length=200):
    # every node at a rail for 2 ns: a high node at VDD, the rest at 0
    time = np.linspace(0.0, 2e-9, length)
    waves = {"time": time}
    for node in tree.rated_nodes(devices):
        waves[node] = np.full_like(time, VDD if node.startswith("vdd") else 0.0)
    return waves


def test_rated_devices_cover_every_block_of_the_deck():
    devices = rated()
    found = {name.split(".")[0] for name, _, _ in devices}
    assert found == {"xcva", "xcvb", "xcvck", "xfa", "xfb", "xdiv", "xtreea", "xtreeb"}
    assert all(kind == "mos" for _, kind, _ in devices)
    per_tree = sum(master in tree.MOS for _, master, _, _ in tree.flat_devices(cells(), "tree18"))
    assert sum(name.startswith("xtreea.") for name, _, _ in devices) == per_tree
    terminals = {name: nodes for name, _, nodes in devices}
    assert terminals["xtreeb.xs1o.xt1n"] == {"d": "xtreeb.r", "g": "xtreeb.c625", "s": "xtreeb.xs1o.m", "b": "0"}
    assert terminals["xtreea.xs3n0.xqp"]["d"] == "qa4"


def test_ratings_count_a_kicked_stack_node_and_not_a_clean_run():
    devices = rated()
    waves = quiet_waves(devices)
    assert tree.ratings(devices, waves) == {}

    # m kicked to 1.44 V: its tgates, keeper tgate and inverter gates see it against gnd or a low node
    kicked = dict(waves)
    kicked["xtreea.xs1o.m"] = np.where(waves["time"] > 1e-9, 1.44, 0.0)
    outside = tree.ratings(devices, kicked)
    assert set(outside) == {f"xtreea.xs1o.{name}" for name in ("xt1n", "xt1p", "xm1n", "xm1p", "xf1n", "xf1p")}
    assert outside["xtreea.xs1o.xm1n"] == pytest.approx(1.44)

    # a node below ground counts against vdd as well
    kicked = dict(waves)
    kicked["xtreeb.xl30.x"] = np.where(waves["time"] > 1e-9, -0.2, 0.0)
    outside = tree.ratings(devices, kicked)
    assert outside["xtreeb.xl30.xbp"] == pytest.approx(1.2 + 0.2)
    assert "xtreeb.xl30.xbn" not in outside


def test_ratings_leave_out_the_start_up():
    devices = rated()
    waves = quiet_waves(devices)
    waves["xdiv.xf625.m"] = np.where(waves["time"] < 0.1e-9, 1.5, 0.0)
    assert tree.ratings(devices, waves) == {}
    waves["xdiv.xf625.m"] = np.where(waves["time"] < 0.3e-9, 1.5, 0.0)
    assert "xdiv.xf625.xm1n" in tree.ratings(devices, waves)


def test_ratings_fail_on_a_missing_node():
    devices = rated()
    waves = quiet_waves(devices)
    del waves["xtreeb.xs2n1.sb"]
    with pytest.raises(MeasureError):
        tree.ratings(devices, waves)


def test_check_tree_accepts_the_cell_and_rejects_a_stage_on_another_net():
    tree.check_tree(cells())
    with pytest.raises(MeasureError, match="xs1n"):
        tree.check_tree(cells().replace("xs1n r c625 c625b b1", "xs1n e1 c625 c625b b1"))
    with pytest.raises(MeasureError):
        tree.check_tree(cells().replace("xl33 e33 c156b c156 q3 vdd gnd tree_latch", ""))


def test_read_edges_follow_the_first_ck156_fall():
    assert tree.read_edges(0) == [12, 20]
    assert tree.read_edges(7) == [5, 13]
    assert tree.run_stop(0) == pytest.approx(tree.STOP)
    assert max(tree.run_stop(state) for state in range(8)) == pytest.approx(tree.STOP)


def test_si_values():
    assert tree.si("0.13u") == pytest.approx(0.13e-6)
    assert tree.si("100f") == pytest.approx(1e-13)
    assert tree.si("8") == 8
    with pytest.raises(MeasureError):
        tree.si("wide")
