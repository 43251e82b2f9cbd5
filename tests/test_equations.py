"""The equation layer against hand sums and second simulations, and its post script."""
import math

import numpy as np
import pytest

from thalamsize import equations as eq
from thalamsize import handcalc, sizes, specification, tables
from thalamsize.equations import photo, post, supply

from conftest import ROOT, HAND, SPEC, col_tile_op, rendered_cell, tt_tile

TABLES = ROOT / "build" / "tables"
# bias cell at its held sizes
BIAS_CELL = ROOT / "design" / "bias.held.toml"


@pytest.fixture(scope="module")
def tt():
    return tt_tile(HAND)


@pytest.fixture(scope="module")
def tt_slopes(tt):
    return photo.slopes(tt)


@pytest.fixture(scope="module")
def tt_idd(tt):
    return supply.idd_on(tt)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return rendered_cell(HAND, tmp_path_factory.mktemp("build"))


# corners

def test_corners_are_the_specifications():
    c = eq.read_corners(SPEC)
    assert len(c) == 11
    assert c["tt"] == eq.Corner("tt", "tt", 3.3, 27.0)
    assert c["ss_cold"] == eq.Corner("ss_cold", "ss", 2.97, -40.0, "wcs")
    assert c["ff_hot"].res == "bcs" and c["sf_cold"].res == "typ"


def test_corner_placed_and_refused():
    assert eq.place_corner("ff_hot", "ff", "3.63", "85", SPEC).name == "ff_hot"
    assert eq.place_corner("tt", "tt", 3.3 + 5e-7, 27, SPEC).vdd == 3.3  # within the 1 uV it reads to
    cases = [
        (("tt_warm", "tt", 3.3, 27), "not one of the specification's"),
        (("tt", "ss", 3.3, 27), "the run says ss"),
        (("tt", "tt", 3.3 + 2e-6, 27), "the run says tt, 3.3"),  # just past
        (("tt", "tt", 3.3, 85), "85 C"),
        ((None, "tt", 3.3, 27), "SIGNOFF_CORNER is not set"),
        (("tt", "tt", "3,3", 27), "cannot be read"),
    ]
    for args, msg in cases:
        with pytest.raises(eq.EquationError, match=msg):
            eq.place_corner(*args, SPEC)


def test_corner_from_env():
    env = {"SIGNOFF_CORNER": "sf_cold", "SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "-40"}
    assert eq.corner_from_env(env, SPEC) == eq.Corner("sf_cold", "sf", 3.3, -40.0, "typ")
    with pytest.raises(eq.EquationError, match="cannot be read"):
        eq.corner_from_env(dict(env, SIGNOFF_TEMP=""), SPEC)


def test_missing_or_garbled_limits(tmp_path):
    """A missing limits file, a garbled corner and a table that names none."""
    from thalamsize.specification import SpecError
    spec = tmp_path / "spec" / "column.toml"
    spec.parent.mkdir()
    spec.write_text(SPEC.read_text().replace('limits = "signoff/column.limits.toml"', 'limits = "signoff/none.toml"'))
    with pytest.raises(SpecError, match=r"signoff/none\.toml: no such limits file"):
        eq.read_corners(spec)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "none.toml").write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(SpecError, match="lacks a name, process, vdd or temp"):
        eq.read_corners(spec)
    spec.write_text("[conditions]\n")
    with pytest.raises(SpecError, match="no limits"):
        eq.read_corners(spec)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        eq.Tile.load(eq.read_corners(SPEC)["tt"], HAND, SPEC, tmp_path)


# log law

def test_slope_against_n_ut_ln10_by_hand(tt, tt_slopes):
    """The 100 pA to 1 nA decade against n kT/q ln 10 with the hand n at MF1's V_SB, within 10 %."""
    k = tt_slopes["iph"].index(pytest.approx(1e-10))
    vpd = photo.state(tt, 1e-10)["vpd"]
    hand = handcalc.vc_slope_mv_per_decade(vpd, 27.0)
    pred = tt_slopes["slope_mv"][k]
    assert pred > 0 and hand > 0, "V_C rises with I_PH (the sense)"
    assert pred == pytest.approx(hand, rel=0.10), f"{pred:.1f} mV/decade against {hand:.1f} by hand"
    assert 1 / (tt_slopes["gm_id_mf1"][k] * handcalc.thermal_voltage(27.0)) == pytest.approx(
        handcalc.slope_factor(vpd), rel=0.10)


def test_top_decade_shows_moderate_inversion(tt_slopes):
    """MF1 nears moderate inversion at 100 nA: its gm/ID falls and the top decade is the steepest."""
    s, g = tt_slopes["slope_mv"], tt_slopes["gm_id_mf1"]
    assert len(s) == 4
    assert s[-1] == max(s) and s[-1] > s[-2]
    assert g[-1] < g[0]


def test_vc_refuses_a_non_current(tt):
    for bad in (0.0, -1e-9, float("nan"), "1n"):
        with pytest.raises(eq.EquationError, match="not a positive current"):
            photo.state(tt, bad)


# MN3, mirrors and supply

def test_idd_on_against_a_second_simulation(tt, tt_idd, cell, tmp_path):
    """Against the col_tile operating point at 1 uA, tt, 27 C."""
    dev = sizes.load(HAND)
    op = col_tile_op(cell, dev, tt.cond, tt.cond["iph_max"], tmp_path / "op")
    assert tt_idd["vc"] == pytest.approx(op["vc"], abs=5e-3)
    assert tt_idd["i_mn3"] == pytest.approx(op["i_mn3"], rel=0.03)
    assert tt_idd["idd"] == pytest.approx(op["idd"], rel=0.03)


def test_mirror_copies_against_w_over_l_by_hand(tt_idd):
    """Three equal mirror devices draw about three MN3 currents, each copy within 3 % of 1."""
    dev = sizes.load(HAND)
    assert tt_idd["copies"] == pytest.approx(handcalc.mirror_copies(dev), rel=0.03)
    for r in ("r_mp2", "r_mp3", "r_mn2"):
        assert tt_idd[r] == pytest.approx(1.0, abs=0.03)


def test_flat_field_error_against_a_second_simulation(tt, cell, tmp_path):
    """The mirrors' flat-field output at 1 pA against the operating-point deck's BUS current."""
    dev = sizes.load(HAND)
    pred = supply.flat_error(tt, 1e-12)
    op = col_tile_op(cell, dev, tt.cond, 1e-12, tmp_path / "op")
    assert op["iout"] < 0 and pred["i_out"] < 0, "MN2 sinks more than MP3 sources (MN2's V_DS is the larger)"
    # a difference of two currents 3 % apart, so 25 % of it is 0.7 % of either
    assert pred["i_out"] == pytest.approx(op["iout"], rel=0.25)


def test_flat_sigma_against_a_tile_monte_carlo(tt, cell, tmp_path):
    """The flat output's sigma at 1 pA against a 300-sample Monte Carlo of the tile, within 20 %."""
    from thalamsize import spice
    from thalamsize.equations import mismatch

    dev = sizes.load(HAND)
    d = dev["MB1"]
    deck = (ROOT / "tests" / "cases" / "col_tile_mc.sp").read_text()
    for key, value in dict(cell=cell, vdd=3.3, iph=1e-12, ibias=tt.bias, vref=tt.cond["vref"],
                           wb=f"{d.w_total:g}", lb=f"{d.l:g}", ngb=d.nf).items():
        deck = deck.replace("{" + key + "}", str(value))
    out = spice.values(spice.run(deck, tmp_path / "mc"))
    assert out.get("samples") == 300, "the Monte Carlo deck did not run its 300 samples"
    pred = mismatch.flat_sigma(tt, supply.flat_error(tt, 1e-12))
    assert pred["sigma"] == pytest.approx(out["sigma_iout"], rel=0.20), \
        f"{pred['sigma']:.3e} A predicted against {out['sigma_iout']:.3e} A in 300 samples"


# post script

def photo_sim(pred, scale=None):
    """Simulated V_C lines made from a prediction, each decade's slope divided by scale[k]."""
    scale = scale or [1.0] * len(pred["slope_mv"])
    vc = [pred["vc"][0]]
    for s, f in zip(pred["slope_mv"], scale):
        vc.append(vc[-1] + s / f / 1000)
    return {f"vc_{specification.current_name(i)}_v": v for i, v in zip(pred["iph"], vc)}


def figure(lines, name):
    found = [v for n, v in lines if n == name]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return found[0]


@pytest.mark.parametrize("scale,worst", [([1.25, 1.0, 1.0, 1.1], 25.0), ([1.1, 1.0, 1.0, 1.25], 25.0)])
def test_slope_error_is_the_worst_decade(tt, tt_slopes, scale, worst):
    """Decades 20 % and 9.1 % under the prediction, in both orders, read 25 %."""
    lines = post.photo_lines(tt, photo_sim(tt_slopes, scale), tt_slopes)
    assert figure(lines, "slope_pred_err_pct") == pytest.approx(worst, rel=1e-6)
    assert figure(lines, "slope_err_100pa_pct") == pytest.approx(0.0, abs=1e-6)


def test_slope_error_sense_and_limit(tt, tt_slopes):
    """A falling V_C reads about 200 %, a slope 1/1.2001 of the prediction just past 20 %."""
    sim = photo_sim(tt_slopes, [-1.0] * 4)
    assert figure(post.photo_lines(tt, sim, tt_slopes), "slope_pred_err_pct") == pytest.approx(200.0, rel=1e-6)
    sim = photo_sim(tt_slopes, [1.0, 1.2001, 1.0, 1.0])
    e = figure(post.photo_lines(tt, sim, tt_slopes), "slope_pred_err_pct")
    assert 20.0 < e < 20.02


def test_slope_error_refuses_missing_garbled_zero(tt, tt_slopes):
    sim = photo_sim(tt_slopes)
    del sim["vc_1na_v"]
    with pytest.raises(post.PostError, match="vc_1na_v"):
        post.photo_lines(tt, sim, tt_slopes)
    sim = photo_sim(tt_slopes)
    sim["vc_10pa_v"] = float("nan")
    with pytest.raises(post.PostError, match="not a finite number"):
        post.photo_lines(tt, sim, tt_slopes)
    sim = photo_sim(tt_slopes)
    sim["vc_100pa_v"] = sim["vc_10pa_v"]
    with pytest.raises(post.PostError, match="zero"):
        post.photo_lines(tt, sim, tt_slopes)


def test_idd_error(tt, tt_idd):
    pred_ua = 1e6 * tt_idd["idd"]
    lines = post.switch_lines(tt, {"idd_on_ua": pred_ua / 1.2001}, tt_idd)
    assert 20.0 < figure(lines, "idd_pred_err_pct") < 20.02
    assert figure(lines, "idd_on_pred_ua") == pytest.approx(pred_ua)
    with pytest.raises(post.PostError, match="idd_on_ua"):
        post.switch_lines(tt, {"idd_off_na": 1.0}, tt_idd)


@pytest.mark.parametrize("errors,name", [({"a": 3.0, "b": 7.0}, "b"), ({"a": 7.0, "b": 3.0}, "a")])
def test_worst_both_orders(errors, name):
    assert post.worst(errors) == (name, 7.0)


def test_worst_of_nothing_fails():
    with pytest.raises(post.PostError, match="no decade"):
        post.worst({})


def env_for(run_dir, corner="tt", process="tt", vdd="3.3", temp="27"):
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return env


def test_post_main_prints_and_fails_plainly(tt_idd, tmp_path, capsys, monkeypatch):
    """The command as signoff runs it, and each input it refuses with exit 2."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(supply, "idd_on", lambda tile: tt_idd)
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(f"noise\nidd_on_ua = {1e6 * tt_idd['idd'] / 1.1:.9g}\n")
    assert post.main(["switch", "--bias-sizes", str(BIAS_CELL)], env_for(run)) == 0
    out = capsys.readouterr().out
    assert "idd_pred_err_pct = 10" in out and "idd_on_pred_ua = " in out
    bad = [
        (env_for(None), "SIGNOFF_DIR is not set"),
        (env_for(tmp_path / "none"), "no such file"),
        (env_for(run, corner="tt_warm"), "not one of"),
        (env_for(run, vdd="2.97"), "the run says tt, 2.97 V"),
    ]
    for env, msg in bad:
        assert post.main(["switch", "--bias-sizes", str(BIAS_CELL)], env) == 2
        cap = capsys.readouterr()
        assert msg in cap.err and "=" not in cap.out
    assert post.main(["switch", "--bias-sizes", str(BIAS_CELL), "--tables", str(tmp_path)], env_for(run)) == 2
    assert "no such table" in capsys.readouterr().err
    (run / "run.log").write_text("idd_on_ua = 4.6.5\n")
    assert post.main(["switch", "--bias-sizes", str(BIAS_CELL)], env_for(run)) == 2
    assert "printed no 'idd_on_ua" in capsys.readouterr().err


# thalamsize agree

def fake_runs(root, slope_err, idd_err, skip=None):
    """A signoff spec folder of every corner, 75 mV a decade and 5 uA, with the given errors."""
    names = ["10pa", "100pa", "1na", "10na", "100na"]
    for c in eq.read_corners(SPEC):
        if c == skip:
            continue
        p, s = root / "photo" / c, root / "switch" / c
        p.mkdir(parents=True)
        s.mkdir(parents=True)
        p.joinpath("run.log").write_text("".join(f"vc_{n}_v = {1.0 + 0.075 * k}\n" for k, n in enumerate(names)))
        p.joinpath("post.log").write_text("".join(f"slope_pred_{n}_mv = 75.5\n" for n in names[:-1])
                                          + f"slope_pred_err_pct = {slope_err.get(c, 0.5)}\n")
        s.joinpath("run.log").write_text("idd_on_ua = 5.0\n")
        s.joinpath("post.log").write_text(f"idd_on_pred_ua = 5.01\nidd_pred_err_pct = {idd_err.get(c, 0.2)}\n")


@pytest.mark.parametrize("a,b", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_agree_table_and_its_worst(tmp_path, a, b):
    from thalamsize.equations import agree
    fake_runs(tmp_path, {a: 3.0, b: 1.0}, {b: 2.0, a: 0.7})
    text = agree.table(tmp_path, SPEC)
    rows = [r for r in text.splitlines() if r.startswith("| ") and not r.startswith("| corner")]
    assert len(rows) == 11
    assert "| tt | 75.50 to 75.50 | 75.00 to 75.00 |" in text
    assert f"slope_pred_err_pct 3.00 % ({a}), idd_pred_err_pct 2.00 % ({b})" in text


def test_agree_refuses_a_missing_corner_or_figure(tmp_path, capsys):
    from thalamsize.equations import agree
    fake_runs(tmp_path / "a", {}, {}, skip="sf_hot")
    assert agree.main(["--runs", str(tmp_path / "a"), "--spec", str(SPEC)]) == 2
    assert "sf_hot" in capsys.readouterr().err
    fake_runs(tmp_path / "b", {}, {})
    (tmp_path / "b" / "switch" / "tt" / "post.log").write_text("idd_on_pred_ua = 5.01\n")
    assert agree.main(["--runs", str(tmp_path / "b"), "--spec", str(SPEC)]) == 2
    assert "idd_pred_err_pct" in capsys.readouterr().err


# thalamsize predict

def test_predict_command_at_tt(tmp_path, capsys):
    """The whole command at tt, and an unknown corner refused."""
    import json

    from thalamsize.equations import report
    js = tmp_path / "p.json"
    assert report.main(["--corner", "tt", "--json", str(js), "--jobs", "1", "--bias-sizes", str(BIAS_CELL)]) == 0
    data = json.loads(js.read_text())
    assert data["generated_by"] == "thalamsize predict"
    (c,) = data["corners"]
    assert c["corner"] == "tt" and len(c["photo"]["slope_mv"]) == 4
    assert set(c["edge"]) == {f"{n}_{k}" for n in ("10pa", "100pa", "1ua") for k in ("drawn", "fault")}
    assert c["mc"]["step"] == 1e-10 and c["mc"]["dark_over_edge"] > 0
    assert c["res"] == "typ" and 15e-9 < c["bias"]["i_mb1"] < 120e-9
    assert c["tile_bias"] == c["bias"]["i_ref"], "the tile is predicted at the bias the cell gives"
    out = capsys.readouterr().out
    assert "| tt | 74." in out and "edge ratio 100pa" in out and "I_ref (nA)" in out
    assert report.main(["--corner", "tt_warm", "--json", str(js)]) == 2
    assert "tt_warm" in capsys.readouterr().err
