import re

import numpy as np
import pytest

from model.measure import MeasureError
from model import clock_spacing
from model.pi_map import selects

PERIOD = clock_spacing.PERIOD
CODES = [4, 11, 20]


def clocks(delays, skew=0.0, step=0.25e-12):
    """Data clock from the first crossing at 100 ps, the edge clock after it by each window's delay, its rising
    crossings a further skew later and its falling ones a skew earlier."""
    windows = clock_spacing.schedule(CODES[:len(delays)])
    time = np.arange(0.0, windows[-1][1], step)
    lag = np.zeros_like(time)
    for (start, end), delay in zip(windows, delays):
        lag[(time >= start) & (time < end)] = delay
    data = np.sin(2 * np.pi * (time - 100e-12) / PERIOD)
    phase = 2 * np.pi * (time - 100e-12 - lag) / PERIOD
    edge = np.sin(phase) - np.sin(2 * np.pi * skew / PERIOD)
    return time, data, edge, windows


# spacing from waveforms

def test_known_spacings_are_read_in_every_window():
    delays = [50e-12, 47e-12, 53.5e-12]
    time, data, edge, windows = clocks(delays)
    table = clock_spacing.spacings(time, data, edge, windows)
    assert [row["rising"] for row in table] == pytest.approx(delays, abs=0.02e-12)
    assert [row["falling"] for row in table] == pytest.approx(delays, abs=0.02e-12)


def test_half_the_spacing_is_not_taken_for_the_spacing():
    time, data, edge, windows = clocks([25e-12, 25e-12, 25e-12])
    mean, worst = clock_spacing.summary(clock_spacing.spacings(time, data, edge, windows))
    assert mean == pytest.approx(25e-12, abs=0.02e-12)
    assert worst == pytest.approx(-25e-12, abs=0.02e-12)


def test_swapped_clocks_give_the_opposite_sign():
    time, data, edge, windows = clocks([50e-12, 47e-12, 53.5e-12])
    table = clock_spacing.spacings(time, edge, data, windows)
    assert [row["rising"] for row in table] == pytest.approx([-50e-12, -47e-12, -53.5e-12], abs=0.02e-12)
    mean, worst = clock_spacing.summary(table)
    assert mean == pytest.approx(-50.1667e-12, abs=0.02e-12)
    assert worst == pytest.approx(-103.5e-12, abs=0.02e-12)


def test_an_offset_edge_clock_splits_its_rising_and_falling_spacing():
    time, data, edge, windows = clocks([50e-12, 50e-12, 50e-12], skew=2e-12)
    table = clock_spacing.spacings(time, data, edge, windows)
    assert [row["rising"] for row in table] == pytest.approx([52e-12] * 3, abs=0.02e-12)
    assert [row["falling"] for row in table] == pytest.approx([48e-12] * 3, abs=0.02e-12)


def test_a_dead_edge_clock_fails():
    time, data, edge, windows = clocks([50e-12, 50e-12])
    with pytest.raises(MeasureError, match="crossings"):
        clock_spacing.spacings(time, data, np.full_like(edge, 0.2), windows)


def test_a_dead_data_clock_fails():
    time, data, edge, windows = clocks([50e-12, 50e-12])
    with pytest.raises(MeasureError, match="crossings"):
        clock_spacing.spacings(time, np.full_like(data, -0.2), edge, windows)


def test_an_edge_clock_that_stops_inside_a_window_fails():
    time, data, edge, windows = clocks([50e-12, 50e-12])
    edge[time > windows[-1][1] - 0.5e-9] = 0.3
    with pytest.raises(MeasureError):
        clock_spacing.spacings(time, data, edge, windows)


def test_a_spacing_still_moving_in_its_read_window_fails():
    time, data, edge, windows = clocks([50e-12, 50e-12])
    drift = np.where(time > windows[-1][0], (time - windows[-1][0]) / PERIOD * 1e-12, 0.0)
    edge = np.sin(2 * np.pi * (time - 150e-12 - drift) / PERIOD)
    with pytest.raises(MeasureError, match="moves"):
        clock_spacing.spacings(time, data, edge, windows)


def test_a_data_clock_that_stops_before_the_end_of_a_window_fails():
    time, data, edge, windows = clocks([50e-12, 50e-12])
    data[time > windows[-1][1] - 0.5e-9] = 0.3
    with pytest.raises(MeasureError, match="crossings"):
        clock_spacing.spacings(time, data, edge, windows)


def test_a_run_cut_short_fails():
    time, data, edge, windows = clocks([50e-12, 50e-12])
    keep = time < windows[-1][0] + 0.5e-9
    with pytest.raises(MeasureError, match="stops"):
        clock_spacing.spacings(time[keep], data[keep], edge[keep], windows)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        clock_spacing.read_spacing(tmp_path / "clock_spacing.raw", clock_spacing.schedule(CODES))


# summary

@pytest.mark.parametrize("first, second, worst", [(47e-12, 55e-12, 5e-12), (55e-12, 47e-12, 5e-12),
                                                   (53e-12, 44e-12, -6e-12), (44e-12, 53e-12, -6e-12)])
def test_the_worst_deviation_keeps_its_sign_in_either_order(first, second, worst):
    table = [{"rising": first, "falling": 50e-12}, {"rising": 50e-12, "falling": second}]
    mean, found = clock_spacing.summary(table)
    assert mean == pytest.approx((first + second + 100e-12) / 4)
    assert found == pytest.approx(worst)


@pytest.mark.parametrize("table", [[], [{"rising": np.nan, "falling": 50e-12}]])
def test_an_empty_or_broken_table_fails(table):
    with pytest.raises(MeasureError):
        clock_spacing.summary(table)


# deck

PI = """
.subckt pi ip in qp qn g5 g4 g3 g2 g1 g0 ck outip outin outqp outqn outcp outcn vbn vcc vdd gnd
xrg5 g5 ck r5 vdd gnd cmos_dff
xcorei ip in qp qn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq outip outin lip lin vbn vcc vdd gnd pi_core
xcoreq qp qn in ip s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq outqp outqn lqp lqn vbn vcc vdd gnd pi_core
xfollowc lip lin outcp outcn vbn vcc gnd pi_follower
xfollowq lqp lqn dqp dqn vbn vcc gnd pi_follower units=1
.ends pi
"""


def test_the_cores_are_wired_as_in_the_interpolator():
    lines = clock_spacing.core_lines(PI)
    cores = {line.split()[0]: line.split() for line in lines if line.endswith(" pi_core")}
    assert cores["xcorei"][1:5] == ["ip", "in", "qp", "qn"] and cores["xcorei"][-5] == "vbn_ck"
    assert cores["xcoreq"][1:5] == ["qp", "qn", "in", "ip"] and cores["xcoreq"][-5] == "vbn_ck_xcoreq"
    assert cores["xcorei"][-2] == "0"
    assert any(line.startswith("xbias_xcoreq ") and " vbn_ck_xcoreq " in line for line in lines)
    assert "xfollowc lip lin outcp outcn vbn_ck vcc 0 pi_follower" in lines
    assert "xfollowq lqp lqn dqp dqn vbn_ck vcc 0 pi_follower units=1" in lines
    assert not any("cmos_dff" in line for line in lines)


def test_an_interpolator_with_one_core_fails():
    with pytest.raises(MeasureError, match="two cores"):
        clock_spacing.core_lines("\n".join(line for line in PI.split("\n") if not line.startswith("xcoreq")))


def test_an_interpolator_without_the_divider_output_fails():
    with pytest.raises(MeasureError, match="outcp"):
        clock_spacing.core_lines(PI.replace(" outcp outcn vbn vcc", " vbn vcc"))


def test_cores_that_miss_a_select_fail():
    with pytest.raises(MeasureError, match="select"):
        clock_spacing.core_lines(PI.replace(" s15 si", " s14 si"))


def source_level(line, instant):
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [float(word) for word in words[0::2]]
    levels = [int(re.fullmatch(r"\{(\d)\*vdd\}", word)[1]) for word in words[1::2]]
    return levels[np.searchsorted(times, instant, side="right") - 1]


def test_the_select_sources_hold_each_spacing_code():
    windows = clock_spacing.schedule(clock_spacing.CODES)
    lines = {line.split()[0][1:]: line for line in clock_spacing.select_sources(windows, clock_spacing.CODES)
             if line.startswith("v")}
    for code, (start, end) in zip(clock_spacing.CODES, windows):
        cells, invert_i, invert_q = selects(code)
        instant = (start + end) / 2
        assert [source_level(lines[f"s{index}"], instant) for index in range(16)] == cells, code
        assert (source_level(lines["si"], instant), source_level(lines["sq"], instant)) == (invert_i, invert_q), code


def test_the_spacing_codes_cover_every_quadrant():
    assert sorted({code // 16 for code in clock_spacing.CODES}) == [0, 1, 2, 3]
