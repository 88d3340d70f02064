import numpy as np
import pytest

from benches import lane
from model import blocks, eye, measure, netlist, photodiode, simulation
from model.measure import MeasureError


def triangle_waves(upper, lower, inverted=False):
    time = np.arange(0, 25e-9, 5e-12)
    given = np.interp(time, [0, 5e-9, 15e-9, 25e-9], [0.0, -0.3, 0.3, -0.3])
    state, output = -1.0, []
    for value in given:
        if state < 0 and value > upper:
            state = 1.0
        elif state > 0 and value < lower:
            state = -1.0
        output.append(state * 0.3 * (-1 if inverted else 1))
    output = np.array(output)
    return {"time": time, "v(inp)": given / 2, "v(inn)": -given / 2, "v(outp)": output / 2, "v(outn)": -output / 2}


def test_thresholds_of_a_known_loop():
    upper, lower = blocks.thresholds(triangle_waves(0.05, -0.04))
    assert upper == pytest.approx(0.05, abs=2e-3)
    assert lower == pytest.approx(-0.04, abs=2e-3)


def test_thresholds_of_an_inverted_latch_come_out_swapped():
    upper, lower = blocks.thresholds(triangle_waves(0.05, -0.04, inverted=True))
    assert upper < 0 < lower


def test_thresholds_without_a_flip_fail():
    waves = triangle_waves(0.5, -0.5)
    with pytest.raises(MeasureError):
        blocks.thresholds(waves)


def test_front_delay_finds_a_known_lag():
    time = np.arange(0, 3e-9, 1e-12)
    transitions = np.array([0.5e-9, 1.1e-9, 1.7e-9, 2.2e-9])
    rising = np.array([True, False, True, False])
    value = np.zeros_like(time)
    for instant, up in zip(transitions, rising):
        value += (1 if up else -1) * np.exp(-((time - instant - 63e-12) / 15e-12) ** 2)
    assert measure.front_delay(time, value, transitions, rising, 300e-12) == pytest.approx(63e-12, abs=1.5e-12)
    assert measure.front_delay(time, -value, transitions, ~rising, 300e-12) == pytest.approx(63e-12, abs=1.5e-12)


def sagging_lane(rising_delay, falling_delay):
    # Four ones and four zeros: each edge's response rises to 200 mV in 50 ps and sags back to zero by
    # 450 ps, so the latch input crosses 100 mV 27.78 ps after each edge; the latch output turns on a 10 ps
    # ramp, its delay after the input's crossing given for each direction.
    time = np.arange(0, 2001) * 1e-12
    transitions = np.arange(-1, 5) * 400e-12
    rising = np.arange(-1, 5) % 2 == 0
    value = np.zeros_like(time)
    knots, levels = [-1e-9], [1.0]
    for instant, up in zip(transitions, rising):
        sign = 1.0 if up else -1.0
        value += sign * np.interp(time - instant, [0.0, 50e-12, 450e-12], [0.0, 0.2, 0.0], left=0.0, right=0.0)
        turn = instant + 0.125 / 0.0045 * 1e-12 + (rising_delay if up else falling_delay)
        knots += [turn - 5e-12, turn + 5e-12]
        levels += [-sign, sign]
    output = np.interp(time, knots, levels)
    return time, value, output, transitions[1:], rising[1:]


@pytest.mark.parametrize("delays, worst", [((20e-12, 30e-12), 0), ((30e-12, 20e-12), 1)])
def test_hold_margin_of_a_known_sag_with_unequal_latch_delays(delays, worst):
    # The output turns 47.78 ps after a rising edge and 57.78 ps after a falling one, so its grid lies at
    # 52.78 ps. With 20 ps of rising delay and a 20 ps window the held one ends at 372.78 ps, where the input
    # has sagged to 39 mV, 139 mV above the lower threshold; the held zero ends at 362.78 ps, 144 mV under
    # the upper. Swapped delays swap the two.
    time, value, output, transitions, rising = sagging_lane(*delays)
    margin, index, at = lane.hold_margin(time, value, output, transitions, rising, transitions, (0.1, -0.1), 20e-12)
    assert margin == pytest.approx(0.139, abs=1e-6)
    assert index % 2 == worst
    assert at - transitions[index] == pytest.approx(372e-12, abs=1e-15)


def test_hold_margin_without_a_latch_flip_fails():
    time, value, output, transitions, rising = sagging_lane(20e-12, 30e-12)
    with pytest.raises(MeasureError):
        lane.hold_margin(time, value, np.full_like(time, -1.0), transitions, rising, transitions, (0.1, -0.1), 20e-12)
    with pytest.raises(MeasureError):
        lane.hold_margin(time, value, output, transitions, rising, transitions, (0.25, -0.25), 20e-12)


def test_edge_map_is_read_from_the_shared_table():
    after, lead = eye.edge_map()
    assert len(after) == 2 and all(0 <= bit < 7 for bit in after)
    assert abs(after[0] - after[1]) == 1
    assert lead in (0, 1, 2)


def test_start_bit_inside_a_run_longer_than_the_warm_up():
    # the pattern opens inside a run of ones that began 45 bits before t = 0
    run = np.ones(60, np.int8)
    pattern = np.concatenate([run[:15], [0, 1, 0, 0, 1, 1, 0], np.resize([0, 1, 1, 0], 40), run[15:]])
    assert lane.start_bit(pattern, lane.FRONT_LAG_UI) == 1
    assert lane.start_bit(1 - pattern, lane.FRONT_LAG_UI) == 0


def test_start_bit_counts_back_from_the_end():
    pattern = np.array([1, 0, 0, 1, 0, 1, 1, 0])
    assert [lane.start_bit(pattern, lag) for lag in (1, 2, 3, 4)] == [0, 1, 1, 0]
    assert lane.start_bit(pattern, 9) == 0
    with pytest.raises(MeasureError):
        lane.start_bit(pattern, 0)


def test_prbs7_opening_in_its_run_of_seven_ones_starts_high():
    pattern = np.asarray(measure.prbs7(127))
    ones = next(index for index in range(127) if np.all(np.roll(pattern, -index)[:7] == 1))
    opening = np.roll(pattern, -(ones + 3))
    assert lane.start_bit(opening, lane.FRONT_LAG_UI) == 1
    zeros = next(index for index in range(127) if np.all(np.roll(pattern, -index)[:6] == 0))
    assert lane.start_bit(np.roll(pattern, -(zeros + 3)), lane.FRONT_LAG_UI) == 0


LATCH_TEXT = """
.subckt cml_latch dp dn ckp ckn qp qn vbn vcc gnd
xr vcc qp gnd rppd w=1u l=1u
.ends cml_latch
.subckt hyst_latch inp inn outp outn vcc gnd
xr vcc outp gnd rppd w=1u l=1u
.ends hyst_latch
.subckt div2 ckp ckn qp qn vbn vcc gnd
xlatchi qn qp ckp ckn qp qn vbn vcc gnd cml_latch
.ends div2
.subckt lane a b vcc gnd
xlatch a b hlp hln vcc gnd hyst_latch
xsd0 hlp hln ck ckb d0p d0n vb vcc gnd cml_latch
xdiv5 ck ckb c2p c2n vb vcc gnd div2
.ends lane
"""


def test_latch_pairs_put_data_latches_in_the_start_state():
    latches = netlist.devices(LATCH_TEXT, "xlane", "lane", ["a", "b", "vcc", "0"], {"cml_latch": None, "hyst_latch": None})
    pairs = lane.latch_pairs(latches, 0)
    assert ("xlane.d0p", "xlane.d0n", 0) in pairs
    assert ("xlane.c2p", "xlane.c2n", 1) in pairs
    assert ("xlane.hlp", "xlane.hln", 0) in pairs
    assert ("xlane.xlatch.corep", "xlane.xlatch.coren", 0) in pairs
    assert all(state == 1 for _, _, state in lane.latch_pairs(latches, 1))


def test_settle_pairs_keeps_a_settled_latch_and_sets_a_balanced_one():
    powered = {"ap": 2.5, "an": 2.2, "bp": 2.35, "bn": 2.35, "cp": 2.5, "cn": 2.2}
    settled = lane.settle_pairs(dict(powered), [("ap", "an", 1), ("bp", "bn", 0), ("cp", "cn", 0)])
    assert (settled["ap"], settled["an"]) == (2.5, 2.2)
    assert settled["bp"] < settled["bn"] and settled["bp"] + settled["bn"] == pytest.approx(4.7)
    assert settled["cp"] < settled["cn"]
    with pytest.raises(MeasureError):
        lane.settle_pairs({"ap": 2.5}, [("ap", "an", 1)])


def test_even_heating_starts_data_latch_pairs_at_their_mean():
    latches = netlist.devices(LATCH_TEXT, "xlane", "lane", ["a", "b", "vcc", "0"], {"cml_latch": None, "hyst_latch": None})
    powered = {"xlane.xlatch.xqap.t": 13.2, "xlane.xlatch.xqan.t": 1.2, "xlane.xlatch.xqta.t": 2.5,
               "xlane.xsd0.xqhp.t": 1.0, "xlane.xsd0.xqhn.t": 4.0, "xlane.xsd0.xqt.t": 3.0,
               "xlane.xdiv5.xlatchi.xqhp.t": 6.0, "xlane.xdiv5.xlatchi.xqhn.t": 2.0, "xlane.hlp": 2.3}
    even = dict(powered)
    heated = lane.even_heating(even, latches)
    assert heated == {"xlane.xlatch.xqap.t", "xlane.xlatch.xqan.t", "xlane.xsd0.xqhp.t", "xlane.xsd0.xqhn.t"}
    assert even["xlane.xlatch.xqap.t"] == even["xlane.xlatch.xqan.t"] == pytest.approx(7.2)
    assert even["xlane.xsd0.xqhp.t"] == even["xlane.xsd0.xqhn.t"] == pytest.approx(2.5)
    assert even["xlane.xlatch.xqta.t"] == 2.5 and even["xlane.xsd0.xqt.t"] == 3.0
    assert (even["xlane.xdiv5.xlatchi.xqhp.t"], even["xlane.xdiv5.xlatchi.xqhn.t"]) == (6.0, 2.0)
    assert even["xlane.hlp"] == 2.3


def test_codes_come_in_range():
    assert lane.checked_codes({"off": 0, "thr": 63, "pi_gray": 33}) == {"off": 0, "thr": 63, "pi_gray": 33}
    with pytest.raises(MeasureError):
        lane.checked_codes({"off": 32, "thr": 64, "pi_gray": 3})
    with pytest.raises(MeasureError):
        lane.checked_codes({"off": 32, "thr": 16})
    with pytest.raises(MeasureError):
        lane.checked_codes({"off": True, "thr": 16, "pi_gray": 3})


def test_clock_crosses_at_the_given_instant():
    line = simulation.clock("cki", "ckip", "ckin", 2 * simulation.UI, (2.2, 2.5))[0]
    values = [float(word.rstrip(")")) for word in line.split("pulse(")[1].split()]
    low, high, delay, rise = values[:4]
    assert delay + rise / 2 == pytest.approx(2 * simulation.UI)
    assert (low, high) == (2.2, 2.5)


def test_extraction_flag():
    schematic = (lane.ROOT / "cells" / "tia.spice").read_text()
    assert not lane.is_extracted("* cells\n" + schematic, "tia")
    stripped = "\n".join(line.split(" $ ")[0].replace("Nx=", "nx=") for line in schematic.split("\n") if not line.startswith("*"))
    assert not lane.is_extracted(stripped, "tia")
    assert lane.is_extracted("* cells\n.subckt tia inp inn outp outn vbn vcc gnd\n.ends tia\n", "tia")
    with pytest.raises(MeasureError):
        lane.is_extracted("* no tia here\n", "tia")


def test_settled_state_drops_sources_and_inner_device_nodes():
    waves = {"time": np.array([0.0, 1.0]), "v(xlane.a)": np.array([0.1, 0.2]), "v(ckip_src)": np.array([1.0, 1.0]),
             "v(xpd.s1)": np.array([3.0, 3.0]), "v(q.x#base)": np.array([0.7, 0.7]), "i(vccsrc)": np.array([1.0, 1.0])}
    assert lane.settled_state(waves) == {"xlane.a": 0.2}


def test_settling_finds_the_node_still_moving():
    time = np.linspace(0, 600e-9, 601)
    waves = {"time": time, "v(a)": 1 - np.exp(-time / 20e-9), "v(b)": 1 - np.exp(-time / 200e-9),
             "v(q.x.t)": time * 1e6, "v(q#c)": time * 1e6}
    move, name = lane.settling(waves, 50e-9)
    assert name == "v(b)"
    assert move == pytest.approx(np.exp(-550 / 200) - np.exp(-3), rel=0.05)
    with pytest.raises(MeasureError):
        lane.settling(waves, 1e-6)
    with pytest.raises(MeasureError):
        lane.settling({"time": time, "v(q.x.t)": time}, 50e-9)


def test_flop_states_follow_the_input_level():
    flops = [("xlane.xfd0", "cmos_dff", {"d": "c0", "ck": "ck1g25", "q": "d0"}),
             ("xlane.xpi.xrg5", "cmos_dff", {"d": "pi5", "ck": "ck1g25", "q": "xlane.xpi.r5"})]
    states = lane.flop_states(flops, {"c0": 1.1, "pi5": 0.02}, 1.2)
    assert states["d0"] == 1.2 and states["xlane.xfd0.mb"] == 1.2 and states["xlane.xfd0.m"] == 0.0
    assert states["xlane.xpi.r5"] == 0.0 and states["xlane.xpi.xrg5.s"] == 0.0 and states["xlane.xpi.xrg5.sb"] == 1.2
    with pytest.raises(MeasureError):
        lane.flop_states(flops, {"c0": 1.1}, 1.2)


def test_follows_code_takes_the_decode_and_gate_drivers_only():
    interpolators = ["xlane.xpi"]
    for node in ["xlane.xpi.s6", "xlane.xpi.xs6.pmid", "xlane.xpi.nh4", "xlane.xpi.xcorei.xsi.gam",
                 "xlane.xpi.xcoreq.xw3.ga", "xlane.xpi.r5", "xlane.xpi.xrg5.m"]:
        assert lane.follows_code(node, interpolators), node
    for node in ["xlane.xpi.xcorei.xw3.tail", "xlane.xpi.xcoreq.sp", "xlane.xpi.xcorei.xsi", "xlane.xpii.s6",
                 "xlane.xfd0.m", "xlane.xp.s6", "ck1g25"]:
        assert not lane.follows_code(node, interpolators), node
    assert not lane.follows_code("xlane.xpi.s6", [])


SPLIT_TEXT = """
.subckt one vcc gnd
r1 vcc gnd 1k
.ends one
.subckt two vcc vdd gnd
r1 vcc gnd 1k
r2 vdd gnd 2k
.ends two
.subckt half vdd gnd
r1 vdd gnd 500
.ends half
.subckt lane in vcc vdd gnd
xbias vcc vdd gnd two
xtia vcc gnd one
xlatch vcc
+ gnd one
xsd0 vcc gnd one
xfd0 vdd gnd half
.ends lane
"""


def test_power_groups_follow_the_instance_names():
    assert [lane.power_group(name) for name in ("xla", "xlatch", "xre2", "xrq1", "xcve1", "xcvck", "xdiv25", "xfe0")] == [
        "front_end", "front_end", "edge_retime", "edge_retime", "converters", "converters", "dividers", "cmos_retime"]
    for name in ("xckfollow", "xrefbuf", "xsd0a", "cdecouple"):
        with pytest.raises(MeasureError, match=name):
            lane.power_group(name)


def test_metered_lane_keeps_every_instance_and_meters_each_group():
    lines, meters = lane.metered_lane(SPLIT_TEXT)
    assert lines[0] == ".subckt lane_metered in vcc vdd gnd"
    assert lines[-1] == ".ends lane_metered"
    assert "xlatch vcc_front_end gnd one" in lines
    assert "xbias vcc_bias vdd_bias gnd two" in lines
    assert meters == {"bias": ["vcc", "vdd"], "front_end": ["vcc"], "samplers": ["vcc"], "cmos_retime": ["vdd"]}
    assert "vmeter_vdd_cmos_retime vdd vdd_cmos_retime 0" in lines
    assert not any(line.startswith("vmeter_vcc_cmos_retime") for line in lines)


def test_metered_lane_fails_on_an_unknown_instance_or_a_missing_supply():
    with pytest.raises(MeasureError, match="xckfollow"):
        lane.metered_lane(SPLIT_TEXT.replace("xsd0 vcc gnd one", "xckfollow vcc gnd one"))
    with pytest.raises(MeasureError, match="vdd"):
        lane.metered_lane(SPLIT_TEXT.replace(".subckt lane in vcc vdd gnd", ".subckt lane in vcc vdd2 gnd"))
    with pytest.raises(MeasureError):
        lane.metered_lane(SPLIT_TEXT, cell="nolane")


@pytest.fixture(scope="module")
def split_run(tmp_path_factory):
    # 2.5 V and 1.2 V across known resistors: bias 6.25 + 0.72 mW, front end 12.5, samplers 6.25, cmos retime 2.88
    folder = tmp_path_factory.mktemp("split")
    lines, meters = lane.metered_lane(SPLIT_TEXT)
    deck = "\n".join(["* power split", SPLIT_TEXT, *lines, "vccsrc vcc 0 2.5", "vddsrc vdd 0 1.2", "rin in 0 1k",
                      "xlane in vcc vdd 0 lane_metered", ".tran 0.1n 1n", ".control", "run", "write split.raw", ".endc",
                      ".end"]) + "\n"
    simulation.run_ngspice(deck, folder, "split")
    return measure.read_raw(folder / "split.raw"), meters


def test_group_power_of_known_loads(split_run):
    waves, meters = split_run
    window = waves["time"] > 0
    groups = lane.group_power(waves, window, meters, {"vcc": 2.5, "vdd": 1.2})
    expected = {"bias": 6.97e-3, "front_end": 12.5e-3, "samplers": 6.25e-3, "cmos_retime": 2.88e-3}
    assert groups == pytest.approx(expected, rel=1e-6)
    total = -(2.5 * np.mean(waves["i(vccsrc)"][window]) + 1.2 * np.mean(waves["i(vddsrc)"][window]))
    assert lane.checked_power(total, groups) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale", [2.0, -1.0, 0.0])
def test_power_check_fails_on_a_garbled_current(split_run, scale):
    waves, meters = split_run
    window = waves["time"] > 0
    total = -(2.5 * np.mean(waves["i(vccsrc)"][window]) + 1.2 * np.mean(waves["i(vddsrc)"][window]))
    garbled = dict(waves)
    garbled["i(v.xlane.vmeter_vcc_samplers)"] = scale * waves["i(v.xlane.vmeter_vcc_samplers)"]
    with pytest.raises(MeasureError):
        lane.checked_power(total, lane.group_power(garbled, window, meters, {"vcc": 2.5, "vdd": 1.2}))
    del garbled["i(v.xlane.vmeter_vcc_samplers)"]
    with pytest.raises(MeasureError):
        lane.group_power(garbled, window, meters, {"vcc": 2.5, "vdd": 1.2})


def test_ramp_ends_at_the_photodiode_output_of_t_0():
    # prbs7 opens on a falling edge, where the long channel puts out 166.05 uA, not the mean 128.8 uA
    (line,) = lane.photo_lines("long", lane.PATTERN, 1e-9, powerup=True)
    words = line.split()
    assert words[:5] == ["gphoto", "vcc", "photo", "ramp", "0"]
    assert float(words[5]) == pytest.approx(photodiode.periodic_output("long", lane.PATTERN, lane.UI, lane.LOW, lane.HIGH,
                                                                       lane.RISE, 0.0), rel=1e-6)
    assert float(words[5]) == pytest.approx(166.05e-6, abs=0.01e-6)
    (line,) = lane.photo_lines("long", lane.PATTERN, 1e-9, powerup=False)
    assert line.startswith("iphoto vcc photo pwl(0.000000e+00 1.288000e-04 ")



def timed_lane(skew):
    # PRBS7 whose output crosses 150 ps after each transition on a 10 ps ramp, 20 ps later where the transition
    # ends a one-ui run; cki crosses rising at 37 ps and every 200 ps after, falling 100 ps plus skew later
    ui = simulation.UI
    sent = np.resize(measure.prbs7(127), 90)
    change = np.nonzero(sent[1:] != sent[:-1])[0] + 1
    lengths = np.diff(np.concatenate([[0], change]))
    turns = change * ui + 150e-12 + np.where(lengths == 1, 20e-12, 0.0)
    knots, levels = [0.0], [1.0 if sent[0] else -1.0]
    for turn, up in zip(turns, sent[change] == 1):
        knots += [turn - 5e-12, turn + 5e-12]
        levels += [-1.0 if up else 1.0, 1.0 if up else -1.0]
    time = np.arange(0, 90 * ui, 0.5e-12)
    rises = 37e-12 + np.arange(-1, 46) * 2 * ui
    falls = rises + ui + skew
    clock_knots = np.column_stack([rises, (rises + falls) / 2, falls, (falls + rises + 2 * ui) / 2]).ravel()
    clock = np.interp(time, clock_knots, np.tile([0.0, 0.2, 0.0, -0.2], len(rises)))
    waves = {"time": time, "v(xlane.ckip_pi)": clock / 2, "v(xlane.ckin_pi)": -clock / 2}
    return waves, np.interp(time, knots, levels), sent, change, lengths


def test_crossing_timing_of_a_known_split_and_clock():
    # The grid lies 150 ps plus 20 ps times the share f of one-ui runs after the transitions, so the late
    # crossings sit 20 (1 - f) ps after it and the rest 20 f ps before, and the opening's centre lies 60 - 20 f
    # ps after it. The d0 sampler takes cki rising, 37 ps plus a 3 ps aperture, 90 - 20 f ps after the grid,
    # and d1 takes the falling crossing 4 ps of skew later, so the data instant sits 32 ps after the centre.
    waves, output, sent, change, lengths = timed_lane(4e-12)
    start = 10 * simulation.UI
    figures = lane.crossing_timing(waves, waves["time"], output, sent, change, start, 3e-12)
    crossed = (change * simulation.UI + 150e-12 > start) & (change * simulation.UI + 170e-12 < waves["time"][-1])
    share = np.mean(lengths[crossed] == 1)
    assert figures["crossing_count"] == np.count_nonzero(crossed)
    assert figures["crossing_count_run1"] == np.count_nonzero(lengths[crossed] == 1)
    assert figures["crossing_spread_ps"] == pytest.approx(20, abs=0.01)
    assert figures["crossing_spread_run1_ps"] == pytest.approx(0, abs=0.01)
    assert figures["crossing_mean_run1_ps"] == pytest.approx(20 * (1 - share), abs=0.01)
    assert figures["crossing_mean_longer_ps"] == pytest.approx(-20 * share, abs=0.01)
    assert figures["opening_centre_ps"] == pytest.approx(60 - 20 * share, abs=0.01)
    assert figures["data_instant_d0_ps"] == pytest.approx(90 - 20 * share, abs=0.01)
    assert figures["data_instant_d1_ps"] == pytest.approx(94 - 20 * share, abs=0.01)
    assert figures["data_centring_ps"] == pytest.approx(32, abs=0.05)


def test_crossing_timing_fails_on_an_inverted_output():
    waves, output, sent, change, _ = timed_lane(0.0)
    with pytest.raises(MeasureError):
        lane.crossing_timing(waves, waves["time"], -output, sent, change, 10 * simulation.UI, 3e-12)
