"""The switch's equations (thalamsize.equations.switch), gate_pass_err and idd_off, against second
simulations at tt, 27 C on the committed sizes."""
import pytest

from thalamsize import equations as eq
from thalamsize import netlist, sizes
from thalamsize.equations import photo, switch

from conftest import SIZES, col_tile_op, rendered_cell, tt_tile
from test_tables import single_op


@pytest.fixture(scope="module")
def tt():
    return tt_tile(SIZES)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return rendered_cell(SIZES, tmp_path_factory.mktemp("build"))


def test_gate_pass_err_against_the_operating_point(tt, cell, tmp_path):
    """At 1 uA, the sweep's top, where the error is largest: the predicted |V_GMN3 - V_C| within
    20 % of the deck's."""
    dev = sizes.load(SIZES)
    op = col_tile_op(cell, dev, tt.cond, tt.cond["iph_max"], tmp_path / "op")
    pred = switch.gate_pass_err(tt, [photo.vc(tt, tt.cond["iph_max"])])
    assert op["gperr"] > 0
    assert pred["err"] == pytest.approx(op["gperr"], rel=0.2)


def test_gate_pass_err_is_the_worst_of_the_levels(tt):
    """The largest error over the levels, whichever order they come in."""
    lo, hi = photo.vc(tt, 1e-11), photo.vc(tt, 1e-6)
    a = switch.gate_pass_err(tt, [lo, hi])
    b = switch.gate_pass_err(tt, [hi, lo])
    assert a == b
    assert a["err"] == max(switch.gate_pass_err(tt, [v])["err"] for v in (lo, hi))


def test_gate_pass_err_refuses_a_level_off_the_supply(tt):
    with pytest.raises(eq.EquationError, match="not between 0 V and VDD"):
        switch.gate_pass_err(tt, [tt.vdd + 0.1])
    with pytest.raises(eq.EquationError, match="no V_C level"):
        switch.gate_pass_err(tt, [])


@pytest.mark.parametrize("name", ["MP6", "MN3"])
def test_each_leakage_term_against_the_device_alone(tt, name, tmp_path):
    """MP6's and MN3's off current (V_GS = 0, |V_DS| = VDD, V_BS = 0) within 10 % of the device alone."""
    d = sizes.load(SIZES)[name]
    device = netlist.MODEL[d.kind]
    pred = switch.off_current(tt, name, tt.vdd)
    # the deck takes the total width as one finger; the tables' ID/W is read at the finger width
    m = single_op(device, d.wf * d.nf, d.l, 0.0, tt.vdd, 0.0, tmp_path / "op")
    assert pred == pytest.approx(m["I"], rel=0.10)


def test_idd_off_against_the_tile_with_the_switch_off(tt, cell, tmp_path):
    """The sum against the deck's idd_off with the switch off at 1 pA, held between 0.2 and 1 of it:
    the tables lack the pMOS drains' junction leakage, so the sum reads low."""
    dev = sizes.load(SIZES)
    op = col_tile_op(cell, dev, tt.cond, 1e-12, tmp_path / "op", switch_on=False)
    pred = switch.idd_off(tt)
    assert op["idd_sum"] > 0
    assert 0.2 <= pred["idd"] / op["idd_sum"] <= 1.0
