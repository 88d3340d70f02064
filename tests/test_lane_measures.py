import numpy as np
import pytest

from benches import lane
from benches.measure import MeasureError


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
    upper, lower = lane.thresholds(triangle_waves(0.05, -0.04))
    assert upper == pytest.approx(0.05, abs=2e-3)
    assert lower == pytest.approx(-0.04, abs=2e-3)


def test_thresholds_of_an_inverted_latch_come_out_swapped():
    upper, lower = lane.thresholds(triangle_waves(0.05, -0.04, inverted=True))
    assert upper < 0 < lower


def test_thresholds_without_a_flip_fail():
    waves = triangle_waves(0.5, -0.5)
    with pytest.raises(MeasureError):
        lane.thresholds(waves)


def test_front_delay_finds_a_known_lag():
    time = np.arange(0, 3e-9, 1e-12)
    transitions = np.array([0.5e-9, 1.1e-9, 1.7e-9, 2.2e-9])
    rising = np.array([True, False, True, False])
    value = np.zeros_like(time)
    for instant, up in zip(transitions, rising):
        value += (1 if up else -1) * np.exp(-((time - instant - 63e-12) / 15e-12) ** 2)
    assert lane.front_delay(time, value, transitions, rising, 300e-12) == pytest.approx(63e-12, abs=1.5e-12)
    assert lane.front_delay(time, -value, transitions, ~rising, 300e-12) == pytest.approx(63e-12, abs=1.5e-12)


def test_edge_map_is_read_from_the_shared_table():
    after, lead = lane.edge_map()
    assert len(after) == 2 and all(0 <= bit < 7 for bit in after)
    assert lead in (0, 1, 2)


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
