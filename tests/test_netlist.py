import pytest

from model import netlist
from model.measure import MeasureError

TEXT = """
.subckt pair inp inn outp outn tail gnd
xq1 outp inp tail gnd npn13G2 Nx=2 $ input device
xq2 outn inn tail gnd npn13G2
+ Nx=2
xr1 vcc_local outp gnd rppd w=1u l=2u
.ends pair
.subckt top a b y z vdd gnd
xp a b y z mid gnd pair
xm mid a 0 0 sg13_lv_nmos w=1u l=0.13u
.ends top
"""


def test_flatten_maps_ports_and_inner_nets():
    found = netlist.devices(TEXT, "xtop", "top", ["n1", "n2", "n3", "n4", "vdd", "0"])
    names = {name: (kind, terminals) for name, kind, terminals in found}
    assert set(names) == {"xtop.xp.xq1", "xtop.xp.xq2", "xtop.xm"}
    kind, terminals = names["xtop.xp.xq1"]
    assert kind == "npn"
    assert terminals == {"c": "n3", "b": "n1", "e": "xtop.mid", "bn": "0"}
    assert names["xtop.xp.xq2"][1]["c"] == "n4"
    assert names["xtop.xm"][1] == {"d": "xtop.mid", "g": "n1", "s": "0", "b": "0"}


def test_flatten_with_wrong_port_count_fails():
    with pytest.raises(MeasureError):
        netlist.devices(TEXT, "xtop", "top", ["n1", "n2"])


def test_flatten_of_an_unknown_subcircuit_fails():
    with pytest.raises(MeasureError):
        netlist.devices(TEXT, "xtop", "nothing", [])


def test_nested_subcircuit_keeps_the_outer_instances():
    text = """
.subckt outer a gnd
.subckt inner p gnd
xq p p gnd gnd npn13G2
.ends inner
xi a gnd inner
xm a a gnd gnd sg13_lv_nmos
.ends outer
"""
    found = netlist.devices(text, "xo", "outer", ["n", "0"])
    assert sorted(name for name, _, _ in found) == ["xo.xi.xq", "xo.xm"]


def test_a_cell_query_names_each_instance_with_its_subcircuit():
    found = netlist.devices(TEXT, "xtop", "top", ["n1", "n2", "n3", "n4", "vdd", "0"], {"pair": None})
    assert found == [("xtop.xp", "pair", {"inp": "n1", "inn": "n2", "outp": "n3", "outn": "n4", "tail": "xtop.mid", "gnd": "0"})]
