"""Hand sums of the design notes (section "Hand sizing") against ngspice on the rendered schematic."""
import numpy as np
import pytest

from thalamsize import handcalc, netlist, sizes, specification, spice

from conftest import ROOT, HAND, SPEC, col_tile_op

BIAS_SIZES = ROOT / "design" / "bias.sizes.toml"

TOL = 0.25   # a factor of 2 or a swapped sense fails
VDD_TT = 3.3
TEMP = 27.0
# signoff's header at tt
HEADER = f""".lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerRES.lib res_typ
.option gmin=1e-15
.temp {TEMP:g}
.param vdd={VDD_TT}
"""


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(HAND, SPEC, out, bias_sizes=BIAS_SIZES)
    cond = specification.load(SPEC).conditions
    return {
        "out": out,
        "dev": sizes.load(HAND),
        "cond": cond,
        "sweep": specification.iph_sweep(cond),
        "cell": (out / "cells" / "col_tile.spice").read_text() + (out / "cells" / "col_bias.spice").read_text(),
    }


def run_bench(design, name, folder):
    title, body = (design["out"] / "benches" / f"{name}.sp").read_text().split("\n", 1)
    out = spice.run(f"{title}\n{HEADER}{design['cell']}\n{body}", folder)
    return spice.values(out)


@pytest.fixture(scope="module")
def photo(design, tmp_path_factory):
    return run_bench(design, "photo", tmp_path_factory.mktemp("photo"))


@pytest.fixture(scope="module")
def switch(design, tmp_path_factory):
    return run_bench(design, "switch", tmp_path_factory.mktemp("switch"))


def decade_vc(design, photo):
    """[(index, V_C)] at each whole decade of the sweep, from the photo bench's vc_<I>_v figures."""
    found = []
    for k, name in design["sweep"]["decades"]:
        key = f"vc_{name}_v"
        if key not in photo:
            raise AssertionError(f"the photo bench printed no {key}")
        found.append((k, photo[key]))
    return found


@pytest.fixture(scope="module")
def cell_bias():
    """The current (A) through col_bias's diode MBP2 at tt, which the operating-point deck copies."""
    from thalamsize.equations import bias, read_corners

    cell = bias.BiasCell.load(read_corners(SPEC)["tt"], BIAS_SIZES, ROOT / "build" / "tables")
    return bias.operating_point(cell)["i_ref"]


def op_at(design, iph, folder, ibias):
    return col_tile_op(design["cell"], design["dev"], design["cond"], iph, folder, VDD_TT, ibias=ibias)


def within(sim, hand):
    return abs(sim - hand) <= TOL * abs(hand)


def test_vc_slope_sense_and_size(design, photo, cell_bias):
    """Every judged decade: V_C rises (the sense of the hand sum, + n kT/q ln 10) by the hand slope."""
    vpd = handcalc.photoreceptor_vpd(cell_bias, handcalc.w_over_l(design["dev"]["MA1"]), TEMP)
    hand = handcalc.vc_slope_mv_per_decade(vpd, TEMP)
    assert hand > 0
    sw = design["sweep"]
    vc = dict(decade_vc(design, photo))
    judged = [k for k in vc if sw["first"] <= k < sw["last"]]
    assert len(judged) == (sw["last"] - sw["first"]) // sw["ppd"] == 4
    for k in judged:
        signed = 1000 * (vc[k + sw["ppd"]] - vc[k])
        assert signed > 0, f"V_C falls over the decade from sweep point {k}: {signed:.1f} mV (hand sum: rises)"
        assert within(signed, hand), f"decade from sweep point {k}: {signed:.1f} mV against {hand:.1f} mV by hand"
    assert within(photo["vc_slope_min_mv"], hand)
    assert within(photo["vc_slope_max_mv"], hand)
    assert photo["vc_monotonic"] == 1


def test_mn3_current_at_highest_vc(design, photo, cell_bias, tmp_path):
    """The highest V_C is at the bright end (the sense), and MN3 there carries its square-law current."""
    vc = decade_vc(design, photo)
    k_max, vc_max = max(vc, key=lambda kv: kv[1])
    assert k_max == design["sweep"]["points"] - 1, "the highest V_C is not at the brightest I_PH"
    op = op_at(design, design["cond"]["iph_max"], tmp_path / "op", cell_bias)
    assert abs(op["vc"] - vc_max) < 1e-3
    assert abs(op["vgmn3"] - op["vc"]) < 5e-3
    hand = handcalc.mn3_current(op["vgmn3"], design["dev"])
    assert op["i_mn3"] > 0
    assert within(op["i_mn3"], hand), f"MN3: {op['i_mn3']:.3e} A in ngspice, {hand:.3e} A by the square law"


def test_supply_current_on(design, photo, switch, cell_bias, tmp_path):
    """Current into VDD with the switch on = (1 + 2 mirror copies) x MN3's current, at the highest V_C."""
    assert handcalc.mirror_copies(design["dev"]) == pytest.approx(3.0)
    op = op_at(design, design["cond"]["iph_max"], tmp_path / "op", cell_bias)
    hand = handcalc.supply_current_on(op["vgmn3"], design["dev"])
    assert within(op["idd"], hand), f"I_VDD: {op['idd']:.3e} A in ngspice, {hand:.3e} A by hand"
    assert "idd_on_ua" in switch, "the switch bench printed no idd_on_ua"
    assert within(switch["idd_on_ua"] * 1e-6, hand), f"idd_on {switch['idd_on_ua']} uA against {hand * 1e6:.3f} uA by hand"


def test_square_law_refuses_below_threshold():
    with pytest.raises(handcalc.HandCalcError, match="not a square-law point"):
        handcalc.square_law_current_n(handcalc.VT_N + 0.05, 1.0)
    assert handcalc.square_law_current_n(handcalc.VT_N + 0.11, 1.0) > 0


def test_square_law_constants(tmp_path):
    """KP and V_T of handcalc are what tests/cases/mos_square_law.sp fits at tt, 27 C (its docstring)."""
    deck = (ROOT / "tests" / "cases" / "mos_square_law.sp").read_text()
    for key, value in dict(process="tt", temp=TEMP, vdd_less_2=VDD_TT - 2, vdd=VDD_TT).items():
        deck = deck.replace("{" + key + "}", f"{value:g}" if isinstance(value, float) else value)
    out = spice.run(deck, tmp_path / "sq")
    rows = np.array([[float(x) for x in line.split()[1:4]] for line in out.splitlines() if line.startswith("sq ")])
    assert rows.shape == (41, 3), "the square-law deck printed no sweep"
    vgs = rows[:, 0]
    for col, wl, lo, hi, kp, vt in ((1, 0.5 / 8, 1.1, 1.6, handcalc.KP_N, handcalc.VT_N),
                                   (2, 3.0 / 3, 1.2, 1.8, handcalc.KP_P, handcalc.VT_P)):
        pick = (vgs > lo - 1e-9) & (vgs < hi + 1e-9)
        slope, cut = np.polyfit(vgs[pick], np.sqrt(rows[pick, col]), 1)
        assert 2 * slope ** 2 / wl == pytest.approx(kp, rel=0.02)
        assert -cut / slope == pytest.approx(vt, abs=0.005)
