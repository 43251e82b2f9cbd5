"""col_bias's equations against a resistor deck, a hand sum and the cell alone, and their refusals."""
import dataclasses
import math

import pytest

from thalamsize import netlist, sizes, spice
from thalamsize.equations import EquationError, Tile, bias, post

from conftest import HAND, ROOT, SPEC, fill, kit_copy

HELD = ROOT / "design" / "bias.held.toml"
TABLES = ROOT / "build" / "tables"
ONE = (ROOT / "tests" / "cases" / "rhigh_one.sp").read_text()
CELL = (ROOT / "tests" / "cases" / "col_bias_op.sp").read_text()
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
# the hand sum leaves out MBN2's body effect and the mirrors' V_DS (6 % at tt)
TOL_HAND = 0.15
TOL_SIM = 0.05
TOL_R = 0.01


@pytest.fixture(scope="module")
def cell(corners):
    return bias.BiasCell.load(corners["tt"], HELD, TABLES)


@pytest.fixture(scope="module")
def tile(corners):
    return Tile.load(corners["tt"], HAND, SPEC, TABLES)


@pytest.fixture(scope="module")
def tt_bias(cell, tile):
    return bias.tile_bias(cell, tile)


# resistor

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_resistor_against_a_one_resistor_deck(corners, tmp_path, corner):
    """RB against the kit's rhigh alone at 50 mV, within 1 %."""
    c = corners[corner]
    rb = sizes.load(HELD)["RB"]
    pred = bias.kit_rhigh(c.res).resistance(rb.w, rb.l, rb.b, rb.ps, c.temp)
    out = spice.values(spice.run(fill(ONE, dict(res=bias.library(c.res), temp=c.temp, w=rb.w, l=rb.l, b=rb.b,
                                                ps=rb.ps, v=0.05)), tmp_path / corner))
    assert "r" in out, "the resistor deck printed no r"
    assert pred == pytest.approx(out["r"], rel=TOL_R), f"{pred:.5g} ohm predicted against {out['r']:.5g}"


def test_reference_temperature_is_the_models(tmp_path):
    """r3_cmc's own 27 C is the reference, whatever the circuit's tnom."""
    rb = sizes.load(HELD)["RB"]
    deck = fill(ONE, dict(res="res_typ", temp=27, w=rb.w, l=rb.l, b=rb.b, ps=rb.ps, v=0.05))
    deck = deck.replace(".temp 27", ".temp 27\n.options tnom=50")
    out = spice.values(spice.run(deck, tmp_path / "tnom"))
    assert out["r"] == pytest.approx(bias.kit_rhigh("typ").resistance(rb.w, rb.l, rb.b, rb.ps, 27.0), rel=1e-4)


def test_resistor_reads_the_kit():
    """The typical library's numbers, the model's width offset on top of the subcircuit's."""
    k = bias.kit_rhigh("typ")
    assert (k.rsh, k.kappa, k.dw, k.xw, k.tc1, k.tc2, k.tnom) == pytest.approx(
        (1360, 1.85, 0.04, -0.04, -2300e-6, 2.1e-6, 27.0))
    assert bias.kit_rhigh("wcs").rsh == 1700 and bias.kit_rhigh("bcs").rsh == 1020
    # by hand, 10 um, no bends, 27 C
    assert k.resistance(0.5, 10.0, 0, 0.18, 27.0) == pytest.approx(1360 * 10 / 0.42 + 2 * 80e-6 / 0.5e-6)


def test_kit_copy_reads_as_the_kit(tmp_path):
    assert bias.kit_rhigh("wcs", kit_copy(tmp_path)) == dataclasses.replace(
        bias.kit_rhigh("wcs"), source=tmp_path / "pdk" / "ihp-sg13g2" / bias.CORNER_LIB)


@pytest.mark.parametrize("edit,drop,message", [
    (None, bias.CORNER_LIB, r"cornerRES\.lib: cannot read the kit's file"),
    (None, bias.MODEL_LIB, r"resistors_mod\.lib: cannot read the kit's file"),
    ((bias.CORNER_LIB, ".LIB res_wcs\n  .param rsh_rhigh = 1700\n", ".LIB res_wcs\n"), None,
     r"library res_wcs sets rsh_rhigh 0 times"),
    ((bias.CORNER_LIB, "rsh_rhigh = 1700", "rsh_rhigh = 17OO"), None, r"res_wcs rsh_rhigh = '17OO' is not a plain number"),
    ((bias.CORNER_LIB, ".LIB res_wcs\n", ".LIB res_worst\n"), None, r"no library res_wcs"),
    ((bias.MODEL_LIB, "+tc1=-2300e-6\n+tc2=2.1e-6\n+tc1rc", "+tc1=-2300e-6\n+tc2=2.1e-6x\n+tc1rc"), None,
     r"tc2 = '2\.1e-6x' is not a plain number"),
    ((bias.MODEL_LIB, "+kappa=1.85\n+ps=0.18e-6\n+weff=w-0.04e-6\n+leff", "+ps=0.18e-6\n+weff=w-0.04e-6\n+leff"),
     None, r"no kappa in the \.param line of subcircuit rhigh"),
    ((bias.MODEL_LIB, "+leff=(b+1)*l+(2/kappa*weff+ps)*b\n+lhead=0.86e-6\n+rzspec=80e-6",
      "+leff=(b+1)*l+(1/kappa*weff+ps)*b\n+lhead=0.86e-6\n+rzspec=80e-6"), None, r"the kit's formula changed"),
    ((bias.MODEL_LIB, "+tc1=-2300e-6\n+tc2=2.1e-6\n+tc1rc", "+tc1=-2300e-6\n+tc1w=1e-4\n+tc2=2.1e-6\n+tc1rc"), None,
     r"rmod_rhigh sets tc1w, which this module does not read"),
    ((bias.MODEL_LIB, "+xw=-0.04\n+rc=rz\n+ca=cax\n+cp=cpx\n+tc1=-2300e-6", "+rc=rz\n+ca=cax\n+cp=cpx\n+tc1=-2300e-6"),
     None, r"no xw in model rmod_rhigh"),
])
def test_kit_file_missing_or_garbled_is_refused(tmp_path, edit, drop, message):
    with pytest.raises(bias.KitResistorError, match=message):
        bias.kit_rhigh("wcs", kit_copy(tmp_path, edit, drop))


def test_tnom_from_the_r3_source_and_its_absence(tmp_path):
    """tnom from the r3_cmc source, refused without it, and taken from the card when set."""
    with pytest.raises(bias.KitResistorError, match=r"r3_cmc\.va: cannot read"):
        bias.kit_rhigh("typ", kit_copy(tmp_path / "a", drop=bias.R3_SOURCE))
    root = kit_copy(tmp_path / "b", (bias.MODEL_LIB, "+xw=-0.04\n+rc=rz", "+xw=-0.04\n+tnom=25\n+rc=rz"))
    assert bias.kit_rhigh("typ", root).tnom == 25.0


# beta multiplier

def test_running_state_closes_the_loop(cell, tt_bias):
    """MBP1's copy meets MBN1's current, and 0 < V_NR < V_NX < VBP < VDDPH."""
    b = tt_bias
    assert b["i_mbp1"] == pytest.approx(b["i_mbn1"], rel=1e-6)
    assert b["v_nr"] == pytest.approx(b["i_ref"] * b["r"], rel=1e-12)
    assert 0 < b["v_nr"] < b["v_nx"] < b["vbp"] < cell.vdd
    assert all(20 < b["gm_id"][n] < 40 for n in ("MBN1", "MBN2")), "the nMOS pair in weak inversion"


def test_against_the_hand_sum(cell, tt_bias):
    """I = n U_T ln(K) / R, n from MBN1's gm/ID at the running state."""
    hand = bias.hand_current(cell, tt_bias)
    assert hand > 0
    assert tt_bias["i_ref"] == pytest.approx(hand, rel=TOL_HAND), \
        f"{tt_bias['i_ref']:.4g} A predicted against {hand:.4g} A by hand"


def test_against_a_second_simulation(cell, tile, tt_bias, tmp_path):
    """Against col_bias alone with 16 MB1 loads at a tile's V_C (tests/cases/col_bias_op.sp, tt)."""
    c = cell.corner
    values = dict(mos=MOS[c.process], res=bias.library(c.res), temp=c.temp, vdd=c.vdd, vc=f"{tt_bias['vc']:.6f}")
    for name, d in list(cell.dev.items()) + [("MB1", tile.dev["MB1"])]:
        if d.kind == "rhigh":
            values.update(rb_w=f"{d.w:g}", rb_l=f"{d.l:g}", rb_b=d.b, rb_ps=f"{d.ps:g}")
        else:
            key = name.lower()
            values.update({f"w_{key}": f"{d.w_total:g}", f"l_{key}": f"{d.l:g}", f"ng_{key}": d.nf})
    out = spice.values(spice.run(fill(CELL, values), tmp_path / "cell"))
    for key in ("ibias", "iref", "vbp", "vnc"):
        assert key in out, f"the cell deck printed no {key}"
    assert out["vnc"] > c.vdd - 0.1, "the start-up's NC is not at VDDPH: the injector is still on"
    assert tt_bias["i_mb1"] == pytest.approx(out["ibias"], rel=TOL_SIM)
    assert tt_bias["i_ref"] == pytest.approx(out["iref"], rel=TOL_SIM)
    assert tt_bias["vbp"] == pytest.approx(out["vbp"], abs=0.01)


def test_bias_falls_as_rb_grows(corners, tile):
    c = bias.BiasCell.load(corners["tt"], HELD, TABLES)
    rb = c.dev["RB"]
    got = []
    for l in (rb.l, 2 * rb.l):
        c.dev["RB"] = dataclasses.replace(rb, l=l)
        got.append(bias.tile_bias(c, tile)["i_mb1"])
    assert got[1] < got[0]


def test_a_solve_that_cannot_close(corners, monkeypatch):
    """K = 1/2 has no running state, and two iterations do not close."""
    # K = 1 still runs, at 9.7 nA, since MBP1's and MBN2's larger V_DS lift the pair's ratio above 1
    c = bias.BiasCell.load(corners["tt"], HELD, TABLES)
    c.dev["MBN2"] = dataclasses.replace(c.dev["MBN2"], nf=c.dev["MBN1"].nf // 2)
    with pytest.raises(EquationError, match="has no running state"):
        bias.operating_point(c)
    c = bias.BiasCell.load(corners["tt"], HELD, TABLES)
    monkeypatch.setattr(bias, "MAXITER", 2)
    with pytest.raises(EquationError, match="running state did not close"):
        bias.operating_point(c)


def test_a_cell_without_its_resistor_is_refused(corners):
    c = bias.BiasCell.load(corners["tt"], HELD, TABLES)
    del c.dev["RB"]
    with pytest.raises(EquationError, match="no rhigh RB"):
        bias.operating_point(c)


def test_tile_without_a_bias_is_refused(corners):
    from thalamsize.equations import photo
    t = Tile.load(corners["tt"], HAND, SPEC, TABLES)
    with pytest.raises(EquationError, match="bias current None is not a positive current"):
        photo.vc(t, 1e-12)
    t.bias = -1e-9
    with pytest.raises(EquationError, match="is not a positive current"):
        photo.vc(t, 1e-12)


# post script, bias mode

def figure(lines, name):
    found = [v for n, v in lines if n == name]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return found[0]


def test_bias_error_just_inside_and_just_past_20_percent(tt_bias):
    pred = 1e9 * tt_bias["i_mb1"]
    inside = figure(post.bias_lines(tt_bias, {"ibias_na": pred / 1.1999}), "ibias_pred_err_pct")
    past = figure(post.bias_lines(tt_bias, {"ibias_na": pred / 1.2001}), "ibias_pred_err_pct")
    assert 19.98 < inside < 20.0 < past < 20.02
    assert figure(post.bias_lines(tt_bias, {"ibias_na": pred}), "ibias_pred_na") == pytest.approx(pred)


@pytest.mark.parametrize("sim,message", [({"vbp_v": 2.5}, "printed no 'ibias_na"),
                                         ({"ibias_na": float("nan")}, "not a finite number"),
                                         ({"ibias_na": 0.0}, "zero")])
def test_bias_error_refuses_missing_or_garbled(tt_bias, sim, message):
    with pytest.raises(post.PostError, match=message):
        post.bias_lines(tt_bias, sim)


def test_post_bias_command(tmp_path, capsys, monkeypatch):
    """The command as signoff runs it at tt; a garbled figure exits 2."""
    monkeypatch.chdir(ROOT)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
           "SIGNOFF_DIR": str(tmp_path)}
    args = ["bias", "--sizes", str(HAND), "--bias-sizes", str(HELD)]
    (tmp_path / "run.log").write_text("ibias_na = 40.0\nvbp_v = 2.5\n")
    assert post.main(args, env) == 0
    out = capsys.readouterr().out
    assert "ibias_pred_na = " in out and "ibias_pred_err_pct = " in out
    (tmp_path / "run.log").write_text("ibias_na = 4.0.0\n")
    assert post.main(args, env) == 2
    cap = capsys.readouterr()
    assert "printed no 'ibias_na" in cap.err and "=" not in cap.out


def test_post_bias_when_the_bench_withholds_ibias_na(tmp_path, capsys, monkeypatch):
    """The bench's own line for a transient that did not end at the operating point: the predictions
    print and the error figure does not, so bias_agree fails by absence; a log without ibias_na and
    without that line still exits 2."""
    monkeypatch.chdir(ROOT)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
           "SIGNOFF_DIR": str(tmp_path)}
    args = ["bias", "--sizes", str(HAND), "--bias-sizes", str(HELD)]
    line = "bias bench: the transient ends more than 10 % from the operating point, no ibias_na"
    assert post.WITHHELD in line
    (tmp_path / "run.log").write_text(f"{line}\nidd_bias_na = 0.002\nvbp_v = 3.1\n")
    assert post.main(args, env) == 0
    cap = capsys.readouterr()
    assert "ibias_pred_na = " in cap.out and "ibias_pred_err_pct" not in cap.out
    assert "withheld ibias_na" in cap.err
    (tmp_path / "run.log").write_text("idd_bias_na = 0.002\nvbp_v = 3.1\n")
    assert post.main(args, env) == 2
    (tmp_path / "run.log").write_text(f"{line}\nibias_na = 40.0\n")
    assert post.main(args, env) == 0
    assert "ibias_pred_err_pct = " in capsys.readouterr().out


def test_post_refuses_a_bias_cell_whose_mirror_is_not_mb1(tmp_path, capsys):
    text = HELD.read_text()
    block = text.index("[device.MBP2]")
    p = tmp_path / "bias.toml"
    p.write_text(text[:block] + text[block:].replace("l = 4.0", "l = 3.0", 1))
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
           "SIGNOFF_DIR": str(tmp_path)}
    (tmp_path / "run.log").write_text("ibias_na = 40.0\n")
    assert post.main(["bias", "--sizes", str(HAND), "--bias-sizes", str(p), "--spec", str(SPEC),
                      "--tables", str(TABLES)], env) == 2
    err = capsys.readouterr().err
    assert "MBP2" in err and "MB1" in err and str(HAND) in err
