import re

import numpy as np
import pytest

from benches import pi_inl
from model import clock_spacing, measure, simulation
from model.measure import MeasureError
from model.pi_map import CODES, selects

STEP = 360.0 / CODES


def ramp(slope=STEP, offset=0.0):
    return offset + slope * np.arange(CODES)


# linearity

def test_an_ideal_ramp_has_no_error():
    inl, dnl = pi_inl.linearity(ramp(offset=123.4) % 360.0)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert dnl == pytest.approx(0.0, abs=1e-9)


def test_a_known_bow_gives_its_amplitude():
    bow = 4.0 * np.sin(2 * np.pi * np.arange(CODES) / CODES)
    inl, dnl = pi_inl.linearity((ramp(offset=300.0) + bow) % 360.0)
    assert inl == pytest.approx(4.0, abs=1e-9)
    assert dnl == pytest.approx(4.0 * 2 * np.sin(np.pi / CODES), rel=2e-3)


def test_one_code_off_is_measured_against_the_mean_line():
    phases = ramp()
    phases[10] += 3.0
    inl, dnl = pi_inl.linearity(phases)
    assert inl == pytest.approx(3.0 - 3.0 / CODES, abs=1e-9)
    assert dnl == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2.0, -5.0), (-5.0, 2.0), (5.0, -2.0), (-2.0, 5.0)])
def test_the_worst_code_wins_in_either_order(first, second):
    phases = ramp()
    phases[5] += first
    phases[40] += second
    mean = (first + second) / CODES
    inl, _ = pi_inl.linearity(phases)
    assert inl == pytest.approx(max(abs(first - mean), abs(second - mean)), abs=1e-9)


def test_a_falling_phase_is_caught():
    inl, dnl = pi_inl.linearity(ramp(slope=-STEP) % 360.0)
    assert inl > 90.0
    assert dnl == pytest.approx(2 * STEP, abs=1e-9)


def test_a_doubled_step_is_caught():
    inl, dnl = pi_inl.linearity(ramp(slope=2 * STEP) % 360.0)
    assert inl > 90.0
    assert dnl == pytest.approx(STEP, abs=1e-9)


@pytest.mark.parametrize("phases", [ramp()[:63], np.append(ramp()[:63], np.nan)])
def test_a_short_or_broken_table_fails(phases):
    with pytest.raises(MeasureError):
        pi_inl.linearity(phases)


# phases from waveforms

def clocks(delays, kicks=None, drift=0.0):
    """Input and output clocks, the output delayed by each code's delay; kicks maps a code to the number of periods
    after its select edge in which the output sits 5 ps off, and the last code's delay slides by drift a period."""
    windows = pi_inl.schedule(len(delays))
    time = np.arange(0.0, windows[-1][1], 0.25e-12)
    period = pi_inl.PERIOD
    given = np.sin(2 * np.pi * (time - simulation.UI) / period)
    lag = np.zeros_like(time)
    for code, ((start, end), delay) in enumerate(zip(windows, delays)):
        inside = (time >= start) & (time < end)
        lag[inside] = delay
        lag[inside & (time < start + (kicks or {}).get(code, 0) * period)] += 5e-12
        if code == len(delays) - 1:
            lag[inside] += drift * (time[inside] - start) / period
    output = np.sin(2 * np.pi * (time - simulation.UI - lag) / period)
    return time, given, output, windows


def test_known_delays_give_known_phases():
    delays = [40e-12, 45e-12, 140e-12, 199e-12]
    time, given, output, windows = clocks(delays)
    phases, _ = pi_inl.code_phases(time, given, output, windows)
    assert phases == pytest.approx([360.0 * delay / pi_inl.PERIOD for delay in delays], abs=0.02)


def test_an_inverted_output_reads_half_a_period_away():
    time, given, output, windows = clocks([40e-12, 45e-12])
    phases, _ = pi_inl.code_phases(time, given, -output, windows)
    assert phases == pytest.approx([72.0 + 180.0, 81.0 + 180.0], abs=0.02)


@pytest.mark.parametrize("kicks", [{1: 1, 2: 2}, {1: 2, 2: 1}])
def test_settling_runs_to_the_first_edge_inside_the_tolerance(kicks):
    delays = [40e-12, 45e-12, 50e-12]
    time, given, output, windows = clocks(delays, kicks)
    phases, settle = pi_inl.code_phases(time, given, output, windows)
    assert phases == pytest.approx([72.0, 81.0, 90.0], abs=0.02)

    # the first unkicked edge of each code after its select edge, the slower code giving the figure
    expected = []
    period = pi_inl.PERIOD
    for code, ((start, _), delay) in list(enumerate(zip(windows, delays)))[1:]:
        edge = simulation.UI + delay
        expected.append(edge + period * np.ceil((start + kicks[code] * period - edge) / period) - start)
    assert settle == pytest.approx(max(expected), abs=0.5e-12)
    assert settle > 2 * period


def test_a_code_still_moving_in_its_read_window_fails():
    time, given, output, windows = clocks([40e-12, 45e-12], drift=1e-12)
    with pytest.raises(MeasureError, match="code 1 moves"):
        pi_inl.code_phases(time, given, output, windows)


def test_a_run_cut_short_fails():
    time, given, output, windows = clocks([40e-12, 45e-12])
    keep = time < windows[-1][0] + pi_inl.HOLD / 2
    with pytest.raises(MeasureError, match="stops"):
        pi_inl.code_phases(time[keep], given[keep], output[keep], windows)


def test_a_dead_output_fails():
    time, given, output, windows = clocks([40e-12, 45e-12])
    with pytest.raises(MeasureError, match="output edges"):
        pi_inl.code_phases(time, given, np.full_like(output, 0.1), windows)


def test_a_dead_input_fails():
    time, given, output, windows = clocks([40e-12, 45e-12])
    with pytest.raises(MeasureError, match="input clock"):
        pi_inl.code_phases(time, np.full_like(given, -0.1), output, windows)


# raw files

def write_raw(path, names, table):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_a_raw_file_is_read(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write_raw(tmp_path / "ok.raw", ["time", "v(outp)"], np.column_stack([time, np.sin(time * 1e10)]))
    read, waves = measure.read_transient(tmp_path / "ok.raw")
    assert read == pytest.approx(time)
    assert "v(outp)" in waves


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_transient(tmp_path / "pi_inl.raw")


def test_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "bad.raw").write_text("Title: nothing here\nNo. Points: 3\n")
    with pytest.raises(MeasureError):
        measure.read_transient(tmp_path / "bad.raw")


def test_a_truncated_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write_raw(tmp_path / "cut.raw", ["time", "v(outp)"], np.column_stack([time, time]))
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-80])
    with pytest.raises(MeasureError, match="cut short"):
        measure.read_transient(tmp_path / "cut.raw")


# stimulus and load

def source_level(line, instant):
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [float(word) for word in words[0::2]]
    levels = [int(re.fullmatch(r"\{(\d)\*vdd\}", word)[1]) for word in words[1::2]]
    return levels[np.searchsorted(times, instant, side="right") - 1]


def test_the_select_sources_follow_the_map_at_every_code():
    windows = pi_inl.schedule()
    lines = {line.split()[0][1:]: line for line in clock_spacing.select_sources(windows) if line.startswith("v")}
    assert sorted(lines) == sorted(pi_inl.PINS)
    for code, (start, end) in enumerate(windows):
        cells, invert_i, invert_q = selects(code)
        instant = (start + end) / 2
        assert [source_level(lines[f"s{index}"], instant) for index in range(16)] == cells, code
        assert source_level(lines["si"], instant) == invert_i, code
        assert source_level(lines["sq"], instant) == invert_q, code


LANE = """
.subckt lane ckip ckin ckqp ckqn vcc vdd gnd
xpi ckip ckin ckqp ckqn p5 p4 p3 p2 p1 p0 ck ckip_pi ckin_pi ckqp_pi ckqn_pi ckip_div ckin_div vbn vcc vdd gnd pi
xsd0 hp hn ckip_pi ckin_pi d0p d0n vbn vcc gnd sampler
xsd1 hp hn ckin_pi ckip_pi d1p d1n vbn vcc gnd sampler
xse0 hp hn ckqp_pi ckqn_pi e0p e0n vbn vcc gnd sampler
xdiv ckip_div ckin_div a b c d vbn vcc gnd div2
xre1 e1p e1n ckin_div ckip_div r1p r1n vbn vcc gnd sampler
.ends lane
"""
PI = ".subckt pi ip in qp qn g5 g4 g3 g2 g1 g0 ck outip outin outqp outqn outcp outcn vbn vcc vdd gnd\n.ends pi\n"
SAMPLER = ".subckt sampler dp dn ckp ckn qp qn vbn vcc gnd\n.ends sampler\n"
DIV2 = ".subckt div2 ckp ckn qip qin qqp qqn vbn vcc gnd\n.ends div2\n"


def test_the_load_is_what_the_i_interpolator_drives():
    loads = pi_inl.lane_load(LANE, PI, SAMPLER, DIV2)
    assert loads == [("pair", "outn", "outp"), ("pair", "outp", "outn"),
                     ("pair", "outp", "outn"), ("pair", "outn", "outp")]


def test_the_divider_and_retime_load_the_second_follower():
    loads = pi_inl.lane_load(LANE, PI, SAMPLER, DIV2, ports=("outcp", "outcn"), names=("outcp", "outcn"))
    assert loads == [("div2", "outcp", "outcn"), ("pair", "outcp", "outcn"), ("pair", "outcn", "outcp")]


def test_an_interpolator_without_the_second_follower_fails():
    text = PI.replace(" outcp outcn", "")
    with pytest.raises(MeasureError, match="outcp"):
        pi_inl.lane_load(LANE, text, SAMPLER, DIV2, ports=("outcp", "outcn"))


def test_an_unknown_load_fails():
    text = LANE.replace(".ends lane", "xbuf ckip_pi ckin_pi bp bn vbn vcc gnd cml_buf\n.ends lane")
    with pytest.raises(MeasureError, match="cml_buf"):
        pi_inl.lane_load(text, PI, SAMPLER, DIV2)


def test_a_lane_without_the_i_interpolator_fails():
    with pytest.raises(MeasureError, match="interpolators"):
        pi_inl.lane_load(LANE.replace("xpi ckip", "xpi ckqp"), PI, SAMPLER, DIV2)


def clock_value(line, instant):
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    times, values = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    repeat = float(re.search(r"r=(\S+)", line)[1])
    if instant > times[-1]:
        instant = repeat + (instant - repeat) % (times[-1] - repeat)
    return np.interp(instant, times, values)


def test_the_clocks_start_balanced_and_cross_in_quadrature():
    lines = clock_spacing.clock("cki", "ip", "in", 100e-12, (2.0, 2.3)) + clock_spacing.clock("ckq", "qp", "qn", 150e-12, (2.0, 2.3))
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert [line.split()[1:3] for line in lines if line.startswith("r")] == [
        ["ckip_src", "ip"], ["ckin_src", "in"], ["ckqp_src", "qp"], ["ckqn_src", "qn"]]
    assert all(line.split()[-1] == "50" for line in lines if line.startswith("r"))
    time = np.arange(0.0, 2e-9, 0.5e-12)
    for name, crossing in (("cki", 100e-12), ("ckq", 150e-12)):
        wave = np.array([clock_value(sources[f"v{name}p"], t) - clock_value(sources[f"v{name}n"], t) for t in time])
        assert wave[0] == pytest.approx(0.0)
        rising = time[1:][(wave[1:] > 0) & (wave[:-1] <= 0)]
        assert rising == pytest.approx(crossing + pi_inl.PERIOD * np.arange(len(rising)), abs=1e-12)
        assert len(rising) == 10
        assert wave.max() == pytest.approx(0.3) and wave.min() == pytest.approx(-0.3)
