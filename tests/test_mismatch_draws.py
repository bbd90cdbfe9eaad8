import math

import numpy as np
import pytest

import mismatch_draws

NETLIST = """* two cells as xschem and Magic write them
.subckt bias_gen vdd vss vref
XM1 pg vref tail vss sg13_hv_nmos w=20u l=2u ng=2 m=1
XR1 fb mid vss rsil w=0.5e-6
+ l=75.3e-6 m=1 b=9
XC2 pg vss cparasitic C=4f
.ends
.subckt ring vdd_int vss pbias
X0 vdd_int pbias s2_p vdd_int sg13_lv_pmos ad=0.95p w=5u l=2u
X1 s0 vss cap_cmim l=7.2u w=7.2u
C5 s0 vss 2f
.ends
"""

BLOCKS = {"xbias": "bias_gen", "xring": "ring"}


class FakeSession:
    def __init__(self, values):
        self.values, self.last = values, None

    def command(self, text):
        self.last = text.split("=", 1)[1].strip()

    def vector(self, name):
        assert name == "drawn_value"
        return np.array([self.values[self.last]])


def test_finds_every_kit_device_that_draws():
    assert mismatch_draws.kit_devices(NETLIST, "bias_gen") == [("xm1", "sg13_hv_nmos"), ("xr1", "rsil")]
    assert mismatch_draws.kit_devices(NETLIST, "ring") == [("x0", "sg13_lv_pmos"), ("x1", "cap_cmim")]


def test_names_reach_the_device_inside_the_kit_subcircuit():
    names = mismatch_draws.draw_names(NETLIST, BLOCKS)
    assert names == [
        "@n.xdut.xbias.xm1.nsg13_hv_nmos[delvto]", "@n.xdut.xbias.xm1.nsg13_hv_nmos[factuo]",
        "@n.xdut.xbias.xr1.nr1[nsmm_rsh]", "@n.xdut.xbias.xr1.nr1[nsmm_w]", "@n.xdut.xbias.xr1.nr1[nsmm_l]",
        "@n.xdut.xring.x0.nsg13_lv_pmos[delvto]", "@n.xdut.xring.x0.nsg13_lv_pmos[factuo]",
        "@c.xdut.xring.x1.c1[scale]",
    ]


def test_a_missing_or_empty_cell_fails():
    with pytest.raises(mismatch_draws.DrawError, match="no subcircuit ldo"):
        mismatch_draws.draw_names(NETLIST, {"xldo": "ldo"})
    with pytest.raises(mismatch_draws.DrawError, match="no kit device"):
        mismatch_draws.draw_names(".subckt ldo a b\nC1 a b 1f\n.ends\n", {"xldo": "ldo"})
    with pytest.raises(mismatch_draws.DrawError, match="no subcircuit name"):
        mismatch_draws.kit_devices(".subckt ldo a b\nX1 w=1u\n.ends\n", "ldo")


def test_reads_each_draw():
    names = mismatch_draws.draw_names(NETLIST, BLOCKS)
    values = {name: 0.001 * index for index, name in enumerate(names)}
    assert mismatch_draws.read_draws(FakeSession(values), names) == values


def test_a_draw_that_is_not_a_number_fails():
    name = "@c.xdut.xring.x1.c1[scale]"
    with pytest.raises(mismatch_draws.DrawError):
        mismatch_draws.read_draws(FakeSession({name: math.nan}), [name])


def test_equal_draws_pass():
    draws = {"@a[delvto]": 0.002, "@b[delvto]": -0.001}
    mismatch_draws.same_draws(draws, dict(draws), "both")


@pytest.mark.parametrize("swap", [False, True])
def test_one_differing_draw_fails_in_either_order(swap):
    first = {"@a[delvto]": 0.002, "@b[delvto]": -0.001}
    second = {"@a[delvto]": 0.002, "@b[delvto]": -0.0010001}
    if swap:
        first, second = second, first
    with pytest.raises(mismatch_draws.DrawError, match="1 of 2 draws differ, first b"):
        mismatch_draws.same_draws(first, second, "both")


def test_a_draw_read_once_only_fails():
    with pytest.raises(mismatch_draws.DrawError):
        mismatch_draws.same_draws({"@a[delvto]": 0.0}, {"@a[delvto]": 0.0, "@b[delvto]": 0.0}, "both")
    with pytest.raises(mismatch_draws.DrawError, match="no draw"):
        mismatch_draws.same_draws({}, {}, "both")
