from pathlib import Path

import pytest

from model import netlist, pi_map

CELL = Path(__file__).resolve().parents[1] / "cells" / "pi.spice"

GATES = {
    "pi_inv": lambda a: not a,
    "pi_inv_sized": lambda a: not a,
    "pi_nand2": lambda a, b: not (a and b),
    "pi_nor2": lambda a, b: not (a or b),
    "pi_oai21": lambda a1, a2, b: not ((a1 or a2) and b),
    "pi_aoi22": lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)),
    "cmos_dff": lambda d, ck: d,
}
POWER = 2


def settle(text, code):
    """Logic levels of the pi's register and decode, settled, with the gray code at its inputs."""
    body = netlist.subcircuits(text)["pi"]
    ports = body["ports"]
    word = pi_map.gray(code)
    levels = {f"g{bit}": bool((word >> bit) & 1) for bit in range(6)}
    levels["ck"] = False
    gates = []
    for name, nodes, master in body["instances"]:
        if master in ("pi_core", "pi_follower"):
            continue
        if master not in GATES:
            raise AssertionError(f"{name} is a {master}, which the decode reader does not know")
        gates.append((nodes[0], nodes[1:-POWER], GATES[master])) if master != "cmos_dff" else gates.append(
            (nodes[2], nodes[:2], GATES[master]))
    for _ in range(len(gates) + 1):
        changed = False
        for output, inputs, function in gates:
            if all(node in levels for node in inputs):
                value = bool(function(*(levels[node] for node in inputs)))
                if levels.get(output) != value:
                    levels[output] = value
                    changed = True
        if not changed:
            break
    core = next(nodes for _, nodes, master in body["instances"] if master == "pi_core")
    core_ports = netlist.subcircuits(text)["pi_core"]["ports"]
    wired = dict(zip(core_ports, core))
    names = [f"s{k}" for k in range(16)] + ["si", "sq"]
    missing = [name for name in names if wired[name] not in levels]
    if missing or ports[4:10] != ["g5", "g4", "g3", "g2", "g1", "g0"]:
        raise AssertionError(f"the decode leaves {missing} undriven")
    s = [int(levels[wired[f"s{k}"]]) for k in range(16)]
    return s, int(levels[wired["si"]]), int(levels[wired["sq"]])


@pytest.fixture(scope="module")
def text():
    return CELL.read_text()


def test_map_matches_the_decode_at_every_code(text):
    for code in range(64):
        assert pi_map.selects(code) == settle(text, code), code


def test_known_codes():
    assert pi_map.selects(0) == ([0] * 16, 0, 0)
    assert pi_map.selects(5) == ([1] * 5 + [0] * 11, 0, 0)
    assert pi_map.selects(16) == ([1] * 16, 1, 0)
    assert pi_map.selects(17) == ([1] * 15 + [0], 1, 0)
    assert pi_map.selects(32) == ([0] * 16, 1, 1)
    assert pi_map.selects(49) == ([1] * 15 + [0], 0, 1)
    assert pi_map.selects(63) == ([1] + [0] * 15, 0, 1)


def test_each_code_step_moves_one_select():
    for code in range(64):
        before, after = pi_map.selects(code), pi_map.selects((code + 1) % 64)
        moved = sum(a != b for a, b in zip(before[0], after[0]))
        signs = (before[1] != after[1]) + (before[2] != after[2])
        assert moved + signs == (2 if code % 16 == 15 else 1), code


def test_sign_turns_only_where_its_side_reaches_zero_weight():
    turns = []
    for code in range(64):
        s, si, sq = pi_map.selects(code)
        nxt = pi_map.selects((code + 1) % 64)
        if nxt[1] != si:
            turns.append(code)
            assert min(16 - sum(s), 16 - sum(nxt[0])) == 0
        if nxt[2] != sq:
            turns.append(code)
            assert min(sum(s), sum(nxt[0])) == 0
    assert turns == [15, 31, 47, 63]


def test_a_swapped_select_in_the_netlist_is_seen(text):
    garbled = text.replace("xs3 s3 nh4 nt3 nt4", "xs3 s3 nh4 nt4 nt3")
    assert garbled != text
    assert any(pi_map.selects(code) != settle(garbled, code) for code in range(64))


@pytest.mark.parametrize("code", [-1, 64, 3.0, "7", None, True])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(pi_map.CodeError):
        pi_map.selects(code)


def test_gray_code_of_known_codes():
    assert [pi_map.gray(code) for code in range(5)] == [0, 1, 3, 2, 6]
    assert pi_map.gray(20) == 30


def test_gray_code_round_trip():
    for code in range(64):
        word = pi_map.gray(code)
        assert pi_map.binary(word) == code
        assert bin(word ^ pi_map.gray((code + 1) % 64)).count("1") == 1
