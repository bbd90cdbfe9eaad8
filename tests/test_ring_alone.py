import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_alone

NETLIST = """* ring, extracted by Magic
.subckt ring vdd_int vss pbias nbias en clk clk_trim
X0 s1 s0 s1_p vdd_int sg13_lv_pmos w=2.5u l=0.26u
X4 s0 vss cap_cmim l=7.6u w=7.6u
Cw1 s0 vss 10f
Cw2 s1 s0 2.5e-15
Cw3 vdd_int s1
+ 1.5f
C4 s1 s1 7f
.ends
"""


def test_sums_every_capacitor_on_a_node():
    totals = ring_alone.node_capacitance(NETLIST, ["s0", "s1"])
    assert totals["s0"] == pytest.approx(12.5e-15)
    assert totals["s1"] == pytest.approx(4.0e-15)


def test_device_instances_are_not_wiring():
    totals = ring_alone.node_capacitance(NETLIST, ["s0"])
    assert totals["s0"] < 20e-15


def test_spice_suffixes():
    assert ring_alone.spice_value("2.5f") == pytest.approx(2.5e-15)
    assert ring_alone.spice_value("3MEG") == pytest.approx(3e6)
    assert ring_alone.spice_value("1e-12") == pytest.approx(1e-12)
    assert ring_alone.spice_value("4m") == pytest.approx(4e-3)


def test_spread_is_the_same_in_either_order():
    assert ring_alone.spread_pct([20.0, 24.0, 22.0]) == pytest.approx(100 * 4 / 22)
    assert ring_alone.spread_pct([24.0, 22.0, 20.0]) == pytest.approx(100 * 4 / 22)


def test_a_node_without_capacitance_fails():
    with pytest.raises(ring_alone.BenchError, match="s4"):
        ring_alone.node_capacitance(NETLIST, ["s0", "s4"])


def test_a_garbled_value_fails():
    with pytest.raises(ring_alone.BenchError):
        ring_alone.node_capacitance("Cw1 s0 vss 1x0f\n", ["s0"])
    with pytest.raises(ring_alone.BenchError):
        ring_alone.node_capacitance("Cw1 s0 vss\n", ["s0"])


def test_an_empty_netlist_fails():
    with pytest.raises(ring_alone.BenchError):
        ring_alone.node_capacitance("", ["s0"])
