import subprocess
import sys

import numpy as np
import pytest

from benches import pi_steps
from model.measure import MeasureError

STEP = 1e-12
CODE = pi_steps.CODE
PERIOD = pi_steps.PERIOD
VDD = 1.2

CELLS_TEXT = """
.subckt cmos_dff d ck q vdd gnd
xdn di d gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xt1n di ck m gnd sg13_lv_nmos w=0.5u l=0.13u
xm1n mb m gnd gnd sg13_lv_nmos w=1u l=0.13u
xt2n mb ck s gnd sg13_lv_nmos w=0.5u l=0.13u
xqn q s gnd gnd sg13_lv_nmos w=1u l=0.13u
xwire q gnd cparasitic c=10f
.ends cmos_dff
.subckt pi_cell a b vbn s vdd gnd units=1
xsnn sn s gnd gnd sg13_lv_nmos w={units*1e-6} l=0.13u
xgbn gb sn gnd gnd sg13_lv_nmos w={units*2e-6} l=0.13u
xma a gb tail gnd sg13_lv_nmos w={units*16e-6} l=0.13u
xq tail vbn emitter gnd npn13G2 Nx={units}
xr emitter gnd gnd rppd w=1u l=2u
.ends pi_cell
.subckt pi_core ip in s0 si outp outn vbn vcc vdd gnd
xw0 ci cq vbn s0 vdd gnd pi_cell
xsi cia cib vbn si vdd gnd pi_cell units=5
xqi1 outp ip ci gnd npn13G2 Nx=2
xcw outp gnd cparasitic c=30f
.ends pi_core
.subckt pi ip in g5 g4 g3 g2 g1 g0 ck outip outin outcp outcn vbn vcc vdd gnd
xrg5 g5 ck r5 vdd gnd cmos_dff
xrg4 g4 ck r4 vdd gnd cmos_dff
xrg3 g3 ck r3 vdd gnd cmos_dff
xrg2 g2 ck r2 vdd gnd cmos_dff
xrg1 g1 ck r1 vdd gnd cmos_dff
xrg0 g0 ck r0 vdd gnd cmos_dff
xs0 s0 r4 vdd gnd pi_inv
xsi si r5 vdd gnd pi_inv
xcore ip in s0 si outip outin vbn vcc vdd gnd pi_core
.ends pi
.subckt pi_inv y a vdd gnd
xmn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pi_inv
"""


# schedule and decode deck

def test_every_boundary_is_stepped_both_ways_at_every_order_and_phase():
    slots = pi_steps.schedule()
    measured = [(old, new, order, phase) for _, _, old, new, order, phase, kept in slots if kept]
    assert len(measured) == len(set(measured)) == len(pi_steps.STEPS) * len(pi_steps.ORDERS) * len(pi_steps.PHASES)
    for old, new in pi_steps.STEPS:
        for order in pi_steps.ORDERS:
            assert {phase for o, n, r, phase in measured if (o, n, r) == (old, new, order)} == set(pi_steps.PHASES)
    assert {(0, 63), (63, 0), (16, 15), (15, 16)} <= set(pi_steps.STEPS)


def test_slots_chain_codes_and_leave_the_decode_a_slot_each():
    slots = pi_steps.schedule()
    code = slots[0][2]
    for start, edge, old, new, _, phase, _ in slots:
        assert old == code
        assert edge - start == pytest.approx(phase)
        code = new
    edges = np.array([slot[1] for slot in slots])
    assert np.allclose(np.diff(edges), pi_steps.SLOT)
    assert pi_steps.SLOT >= 3 * pi_steps.REGISTER


def test_every_step_moves_one_cell_and_one_sign_of_the_right_core():
    assert pi_steps.changed_pins(15, 16) == ("si", "s15")
    assert pi_steps.changed_pins(16, 15) == ("si", "s15")
    assert pi_steps.changed_pins(31, 32) == ("sq", "s0")
    assert pi_steps.changed_pins(0, 63) == ("sq", "s0")
    with pytest.raises(MeasureError):
        pi_steps.changed_pins(5, 6)


def test_steps_down_are_told_from_steps_up():
    assert pi_steps.is_down(16, 15) and pi_steps.is_down(0, 63)
    assert not pi_steps.is_down(15, 16) and not pi_steps.is_down(63, 0)


def test_bits_are_skewed_100_ps_either_way():
    assert [pi_steps.bit_delay("low_first", bit) for bit in (0, 5)] == [0.0, pytest.approx(100e-12)]
    assert [pi_steps.bit_delay("high_first", bit) for bit in (0, 5)] == [pytest.approx(100e-12), 0.0]
    with pytest.raises(MeasureError):
        pi_steps.bit_delay("sideways", 0)


def test_only_the_bit_that_changes_moves_at_its_skewed_time():
    slot = (1e-9, 1.06e-9, 15, 16, "low_first", 60e-12, True)
    lines = pi_steps.bit_sources([slot], 15)
    bit4 = next(line for line in lines if line.startswith("vg4 "))
    assert "1.08000e-09 {0*vdd}" in bit4 and "1.11000e-09 {1*vdd}" in bit4
    assert all(line.count("{") == 1 for line in lines if line.startswith("vg") and not line.startswith("vg4 "))


def test_the_cmos_copy_keeps_the_decode_and_the_cells_gate_load_only():
    lines = pi_steps.cmos_copy(CELLS_TEXT)
    text = "\n".join(lines)
    assert "npn13g2" not in text and "rppd" not in text
    cell = text.split(".subckt pi_cell_cmos", 1)[1].split(".ends", 1)[0]
    assert "xsnn" in cell and "xgbn" not in cell and "xma" not in cell
    core = text.split(".subckt pi_core_cmos", 1)[1].split(".ends", 1)[0]
    assert "pi_cell_cmos" in core and "cparasitic" not in core
    top = text.split(".subckt pi_cmos", 1)[1].split(".ends", 1)[0]
    assert "xrg4 g4 ck r4 vdd gnd cmos_dff_cmos" in top and "pi_core_cmos" in top
    with pytest.raises(MeasureError):
        pi_steps.cmos_copy(CELLS_TEXT, top="missing")


def test_the_register_is_preloaded_with_the_old_word():
    lines = pi_steps.preload(CELLS_TEXT, 16)
    assert len(lines) == 7
    assert "v(xdut.s15)={1*vdd}" in lines[0] and "v(xdut.si)={1*vdd}" in lines[0] and "v(xdut.sq)={0*vdd}" in lines[0]
    # gray(16) = 011000: bits 4 and 3 high, the master holding the inverted bit
    assert ".ic v(xdut.xrg4.m)={0*vdd} v(xdut.xrg4.s)={1*vdd}" in lines
    assert ".ic v(xdut.xrg5.m)={1*vdd} v(xdut.xrg5.s)={0*vdd}" in lines


def test_a_register_without_every_bit_fails():
    with pytest.raises(MeasureError):
        pi_steps.preload(CELLS_TEXT.replace("xrg2 g2 ck r2 vdd gnd cmos_dff\n", ""), 16)
    with pytest.raises(MeasureError):
        pi_steps.preload(CELLS_TEXT.replace(" s gnd", " t gnd").replace(" s ", " t "), 16)


def test_the_instance_follows_the_ports_of_pi():
    ports = ["ip", "in", "g5", "g0", "ck", "outip", "outin", "outcp", "outcn", "vbn", "vcc", "vdd", "gnd"]
    assert pi_steps.instance(ports, "pi") == "xdut ip in g5 g0 ck outip outin outcp outcn vbn_ck vcc vdd 0 pi"


def test_the_step_deck_starts_at_the_old_code_and_clocks_the_divider_from_the_i_core():
    env = {"SIGNOFF_VCC": "2.5", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    step = {"old": 16, "new": 15, "order": "low_first", "phase": 60e-12, "capture": 0.86e-9, "settle": 1.1e-9}
    text, stop = pi_steps.analog_deck(env, CELLS_TEXT, step)
    assert stop == pytest.approx(pi_steps.CAPTURE + 1.1e-9 + pi_steps.RESPONSE + pi_steps.READ)
    assert "xdut ip in g5 g4 g3 g2 g1 g0 ck outip outin outcp outcn vbn_ck vcc vdd 0 pi" in text
    assert "xl0 outcp outcn l0ip l0in l0qp l0qn vbn_ck vcc 0 div2" in text
    assert ".ic v(xdut.xrg4.m)={0*vdd} v(xdut.xrg4.s)={1*vdd}" in text
    assert "vck ck_src 0 pulse(0 {vdd} 3.85000e-10" in text


# decode measurements

def edge(time, at, rising, width=40e-12):
    share = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def decode_waves(old, new, sign_at, cell_at, glitch=None, window=(0.0, 3e-9)):
    time = np.arange(window[0], window[1], STEP)
    before, after = pi_steps.decode_levels(old), pi_steps.decode_levels(new)
    sign, cell = pi_steps.changed_pins(old, new)
    nodes = {}
    for pin in pi_steps.DECODE_PINS:
        if pin in (sign, cell):
            nodes[pin] = edge(time, sign_at if pin == sign else cell_at, bool(after[pin]))
        else:
            nodes[pin] = np.full_like(time, VDD * before[pin])
    if glitch is not None:
        nodes[glitch][(time > 1.5e-9) & (time < 1.6e-9)] = VDD - nodes[glitch][0]
    # the register takes the step at the edge at 1.0 ns
    outputs = [np.full_like(time, 0.0), edge(time, 1.3e-9, True)]
    clock_edges = np.array([0.2e-9, 1.0e-9, 1.8e-9, 2.6e-9])
    return time, nodes, outputs, clock_edges


@pytest.mark.parametrize("old, new", [(16, 15), (31, 32)])
def test_a_late_sign_reads_its_lag_and_the_settling_after_the_register_edge(old, new):
    time, nodes, outputs, clocks = decode_waves(old, new, sign_at=1.45e-9, cell_at=1.40e-9)
    case = pi_steps.decode_case(time, nodes, outputs, clocks, (0.5e-9, 2.9e-9), old, new, VDD)
    assert case["lag"] == pytest.approx(50e-12, abs=1e-12)
    assert case["settle"] == pytest.approx(1.45e-9 + 16e-12 - 1.0e-9, abs=3e-12)
    assert case["capture"] == pytest.approx(0.5e-9)
    assert case["glitches"] == 0


def test_an_early_sign_reads_a_negative_lag():
    time, nodes, outputs, clocks = decode_waves(16, 15, sign_at=1.30e-9, cell_at=1.40e-9)
    case = pi_steps.decode_case(time, nodes, outputs, clocks, (0.5e-9, 2.9e-9), 16, 15, VDD)
    assert case["lag"] == pytest.approx(-100e-12, abs=1e-12)


def test_a_select_that_pulses_is_a_glitch():
    time, nodes, outputs, clocks = decode_waves(16, 15, 1.30e-9, 1.40e-9, glitch="s3")
    case = pi_steps.decode_case(time, nodes, outputs, clocks, (0.5e-9, 2.9e-9), 16, 15, VDD)
    assert case["glitches"] == 2


def test_a_decode_that_does_not_step_fails():
    time, nodes, outputs, clocks = decode_waves(16, 15, 1.30e-9, 1.40e-9)
    nodes["s15"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        pi_steps.decode_case(time, nodes, outputs, clocks, (0.5e-9, 2.9e-9), 16, 15, VDD)


def test_a_step_with_no_register_edge_before_it_fails():
    time, nodes, outputs, _ = decode_waves(16, 15, 1.30e-9, 1.40e-9)
    with pytest.raises(MeasureError):
        pi_steps.decode_case(time, nodes, outputs, np.array([2.6e-9]), (0.5e-9, 2.9e-9), 16, 15, VDD)
    with pytest.raises(MeasureError):
        pi_steps.decode_case(time, nodes, outputs[:1], np.array([1.0e-9]), (0.5e-9, 2.9e-9), 16, 15, VDD)


def test_a_decode_slower_than_a_register_period_is_timed_from_the_edge_that_took_it():
    time, nodes, outputs, clocks = decode_waves(16, 15, sign_at=1.85e-9, cell_at=1.90e-9)
    case = pi_steps.decode_case(time, nodes, outputs, clocks, (0.5e-9, 2.9e-9), 16, 15, VDD)
    assert case["settle"] == pytest.approx(1.90e-9 + 16e-12 - 1.0e-9, abs=3e-12)


def case(old, new, lag):
    return {"old": old, "new": new, "lag": lag, "capture": 0.9e-9, "settle": 0.7e-9, "glitches": 0}


@pytest.mark.parametrize("lags", [(-30e-12, 20e-12), (20e-12, -30e-12)])
def test_the_worst_case_is_the_latest_sign_down_and_the_earliest_up(lags):
    results = [case(old, new, 0.0) for old, new in pi_steps.STEPS]
    results += [case(16, 15, lag) for lag in lags] + [case(15, 16, lag) for lag in lags]
    worst = {(item["old"], item["new"]): item for item in pi_steps.worst_cases(results)}
    assert worst[(16, 15)]["lag"] == pytest.approx(20e-12)
    assert worst[(15, 16)]["lag"] == pytest.approx(-30e-12)
    assert list(worst) == pi_steps.STEPS


def test_a_missing_step_fails():
    with pytest.raises(MeasureError):
        pi_steps.worst_cases([case(old, new, 0.0) for old, new in pi_steps.STEPS[:-1]])


# analog measurements

CAPTURE = 1.2e-9
STOP = 2.6e-9


def phase_run(path_codes, direction=1):
    """Output phase after the capture follows path_codes, one value an output period, in codes."""
    time = np.arange(0.0, STOP + 50e-12, STEP)
    delay = np.full_like(time, 20e-12)
    for index, value in enumerate(path_codes):
        delay[time > CAPTURE + 100e-12 + index * PERIOD] = 20e-12 + value * CODE
    delay[time > CAPTURE + 100e-12 + len(path_codes) * PERIOD] = 20e-12 + direction * CODE
    reference = np.sin(2 * np.pi * time / PERIOD)
    output = np.sin(2 * np.pi * (time - delay) / PERIOD)
    return time, reference, output


def error_of(path_codes, direction=1, settle_to=None):
    time, reference, output = phase_run(path_codes, direction if settle_to is None else settle_to)
    out, phase = pi_steps.output_phases(time, reference, output)
    return pi_steps.step_error(out, phase, CAPTURE, STOP, direction)


def test_a_clean_step_has_no_error():
    assert error_of([0.5]) < 0.05
    assert error_of([-0.5], direction=-1) < 0.05


def test_a_one_code_excursion_the_wrong_way_reads_two_codes():
    assert error_of([1.0], direction=-1) == pytest.approx(2.0, abs=0.05)
    assert error_of([-1.0], direction=1) == pytest.approx(2.0, abs=0.05)


def test_an_overshoot_reads_its_distance_from_the_ideal_step():
    assert error_of([4.0]) == pytest.approx(3.0, abs=0.05)
    assert error_of([2.5]) == pytest.approx(1.5, abs=0.05)


def test_a_step_that_settles_the_wrong_way_reads_two_codes():
    assert error_of([], direction=1, settle_to=-1) == pytest.approx(2.0, abs=0.05)


def test_a_step_without_edges_fails():
    time, reference, output = phase_run([])
    out, phase = pi_steps.output_phases(time, reference, output)
    with pytest.raises(MeasureError):
        pi_steps.step_error(out, phase, CAPTURE, CAPTURE + 100e-12, 1)


def test_a_flat_output_fails():
    time, reference, _ = phase_run([])
    with pytest.raises(MeasureError):
        pi_steps.output_phases(time, reference, np.zeros_like(time))


def probe(dips):
    time = np.arange(0.0, STOP, STEP)
    value = np.full_like(time, 0.2)
    for start, share in dips:
        value[(time > start) & (time < start + 400e-12)] *= 1 - share
    return time, value


@pytest.mark.parametrize("dips", [((1.4e-9, 0.04), (2.0e-9, 0.10)), ((1.4e-9, 0.10), (2.0e-9, 0.04))])
def test_droop_is_the_worst_dip_in_either_order(dips):
    time, value = probe(dips)
    assert pi_steps.droop_pct(time, value, CAPTURE, STOP) == pytest.approx(10.0, abs=0.2)


def test_a_dip_before_the_step_is_not_droop():
    time, value = probe([(0.2e-9, 0.5)])
    assert pi_steps.droop_pct(time, value, CAPTURE, STOP) == pytest.approx(0.0, abs=1e-9)


def test_a_dead_probe_fails():
    time, value = probe([])
    with pytest.raises(MeasureError):
        pi_steps.droop_pct(time, np.zeros_like(value), CAPTURE, STOP)


def divided(skip=None, extra=None):
    time = np.arange(0.0, STOP, STEP)
    toggles = list(np.arange(130e-12, STOP, PERIOD))
    if skip is not None:
        toggles = [moment for moment in toggles if abs(moment - skip) > 1e-12]
    if extra is not None:
        toggles = sorted(toggles + [extra])
    count = np.searchsorted(np.array(toggles), time)
    return time, np.where(count % 2 == 0, 0.3, -0.3), toggles


def test_a_steady_divider_has_no_slip():
    time, value, _ = divided()
    assert pi_steps.divider_slips(time, value, 0.6e-9) == 0


def test_a_missed_toggle_is_one_slip():
    time, value, toggles = divided()
    time, value, _ = divided(skip=toggles[9])
    assert pi_steps.divider_slips(time, value, 0.6e-9) == 1


def test_an_extra_toggle_is_one_slip():
    time, value, toggles = divided()
    time, value, _ = divided(extra=toggles[9] + 60e-12)
    assert pi_steps.divider_slips(time, value, 0.6e-9) == 1


def test_a_stopped_divider_fails():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasureError):
        pi_steps.divider_slips(time, np.full_like(time, 0.3), 0.6e-9)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError):
        pi_steps.read_analog(tmp_path / "none.raw")
    (tmp_path / "garbled.raw").write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        pi_steps.read_decode(tmp_path / "garbled.raw", pi_steps.register(CELLS_TEXT))


def test_the_bench_fails_outside_signoff():
    done = subprocess.run([sys.executable, str(pi_steps.ROOT / "benches" / "pi_steps.py")],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "signoff" in done.stderr



def test_the_register_is_read_from_the_netlist():
    flops = pi_steps.register(CELLS_TEXT)
    assert flops[0] == ("xrg5", 5, "r5") and flops[-1] == ("xrg0", 0, "r0")
