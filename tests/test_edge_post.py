"""The edge bench's post script, and the 100 pA edge at tt read three ways."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from thalamsize import spice
from thalamsize.equations import EquationError, link, photo, post, read_corners, supply

from conftest import ROOT, SIZES, SPEC, kit_header, sim_ladder

BIAS_SIZES = ROOT / "design" / "bias.sizes.toml"
TABLES = ROOT / "build" / "tables"
VREF = 1.0
# a made-up converter: 100 kohm, V_BUS 0.2 mV above VREF
IV = {"zt": 1e5, "offset_sys_v": 2e-4}
# three readings of the same edge agree this closely (relative)
AGREE = 0.15


@pytest.fixture(scope="module")
def tt():
    tile, _ = post.predicted_tile(read_corners(SPEC)["tt"], SIZES, SPEC, TABLES, BIAS_SIZES)
    assert tile.cond["vref"] == VREF
    return tile


def hand_currents():
    """Currents into the bus (A): dark flat 10 nA, bright flat -20 nA, pixel 7 -100 nA, pixel 8 120 nA,
    and 500 nA at the pixels edge_ratio reads neither as flat nor as peak."""
    i = np.full(16, 5e-7)
    i[[1, 2, 3, 4, 5]] = 1e-8
    i[[10, 11, 12, 13, 14]] = -2e-8
    i[7], i[8] = -1e-7, 1.2e-7
    return i


# by hand: VREF + 0.2 mV - 100 kohm I
HAND_VOUT = {7: 1.0102, 8: 0.9882, 3: 0.9992, 12: 1.0022, 0: 0.9502}
# 11.8 mV over 2.2 mV
HAND_RATIO = 0.0118 / 0.0022


# XS levels (V): 0.8 V dark, 1.1 V bright, 50 mV apart across the boundary with the link on
HAND_XS = [0.8] * 7 + [0.9, 0.95] + [1.1] * 7


def hand_pred():
    off = {"i_out": [1e-8] * 8 + [-2e-8] * 8, "v_xs": [0.8] * 8 + [1.1] * 8}
    return {"10p": {"i_out": hand_currents(), "v_xs": HAND_XS}, "100p": {"i_out": hand_currents(), "v_xs": HAND_XS},
            "1u": {"refused": "made up"}, "1u_off": off}


def sim_ratios(right, left, base="100p"):
    return {f"edge_ratio_{base}_right": right, f"edge_ratio_{base}_left": left,
            f"edge_ratio_{base}": min(right, left)}


def hand_sim(ratio=5.0):
    return {**sim_ratios(ratio, ratio, "10p"), **sim_ratios(ratio, ratio)}


def figure(lines, name):
    found = [v for n, v in lines if n == name]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return found[0]


def log_of(sim: dict) -> str:
    return "".join(f"{k} = {v!r}\n" for k, v in sim.items())


def env_for(run_dir):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return env


def post_run(run_dir, capsys, argv=("edge",)):
    code = post.main(list(argv), env_for(run_dir))
    cap = capsys.readouterr()
    return code, spice.values(cap.out), cap.err


# predicted output

def test_vout_against_a_hand_sum(tt):
    lines = post.edge_lines(tt, IV, hand_sim(), hand_pred())
    for k, v in HAND_VOUT.items():
        assert figure(lines, f"dev_pred_100p_right_{k}_mv") == pytest.approx(1000 * (v - VREF), abs=1e-9)
    # a current into the bus pulls V_OUT below VREF
    assert figure(lines, "dev_pred_100p_right_8_mv") < 0 < figure(lines, "dev_pred_100p_right_7_mv")
    # the offset is in the ratio: 6 without it
    assert figure(lines, "edge_ratio_100p_pred") == pytest.approx(HAND_RATIO, rel=1e-12)
    assert figure(lines, "edge_ratio_100p_pred_err_pct") == pytest.approx(100 * (HAND_RATIO / 5 - 1), rel=1e-9)
    assert not [n for n, _ in lines if "1u" in n and "1u_off" not in n]


def test_link_off_prediction(tt):
    """With the link off each half sits at its own flat output: no edge (a ratio of 1 by construction),
    the full step between the halves' XS levels, and no error figure, since the bench forms no worse
    direction there."""
    lines = post.edge_lines(tt, IV, hand_sim(), hand_pred())
    assert figure(lines, "edge_ratio_1u_off_pred") == pytest.approx(1.0, rel=1e-12)
    assert figure(lines, "xs_step_pred_1u_off_mv") == pytest.approx(300.0, rel=1e-12)
    assert figure(lines, "xs_step_pred_100p_mv") == pytest.approx(50.0, rel=1e-12)
    # dark 10 nA: 0.2 - 1.0 mV; bright -20 nA: 0.2 + 2.0 mV
    assert figure(lines, "dev_pred_1u_off_right_3_mv") == pytest.approx(-0.8, abs=1e-9)
    assert figure(lines, "dev_pred_1u_off_left_3_mv") == pytest.approx(2.2, abs=1e-9)
    assert not [n for n, _ in lines if n.startswith("edge_ratio_1u_off_pred_err")]


def test_left_is_the_mirror_image(tt):
    lines = post.edge_lines(tt, IV, hand_sim(), hand_pred())
    right = [figure(lines, f"dev_pred_100p_right_{k}_mv") for k in range(16)]
    left = [figure(lines, f"dev_pred_100p_left_{k}_mv") for k in range(16)]
    assert left == right[::-1]
    assert left[7] == pytest.approx(1000 * (HAND_VOUT[8] - VREF))
    assert left[8] == pytest.approx(1000 * (HAND_VOUT[7] - VREF))
    assert left[15] == pytest.approx(1000 * (HAND_VOUT[0] - VREF))


def test_ladder_with_its_halves_swapped_is_the_mirror_image(tt):
    """The premise of the left prediction: the chain, one neighbour at each end, is symmetric."""
    flat = supply.flat_error(tt, tt.cond["edge_background"])
    m_b = supply.mn3(tt, photo.vc(tt, 1e-10))
    i = np.array([flat["i_mn3"]] * 8 + [m_b["i"]] * 8)
    v = np.array([flat["v_sg"]] * 8 + [m_b["v_sg"]] * 8)
    right = link.solve_array(tt, i, v)["i_out"]
    left = link.solve_array(tt, i[::-1], v[::-1])["i_out"]
    assert np.max(np.abs(left - right[::-1])) <= 1e-6 * np.max(np.abs(right))
    assert np.max(np.abs(left - right)) > 0.1 * np.max(np.abs(right))


@pytest.mark.parametrize("factor,past", [(1.2001, True), (1.1999, False)])
@pytest.mark.parametrize("worse", ["right", "left"])
def test_error_is_formed_against_the_worse_direction(tt, factor, past, worse):
    """The worse direction 1/1.2001 and 1/1.1999 of the prediction, the other equal to it."""
    low, high = HAND_RATIO / factor, HAND_RATIO
    sim = {**sim_ratios(5.0, 5.0, "10p"), **(sim_ratios(low, high) if worse == "right" else sim_ratios(high, low))}
    e = figure(post.edge_lines(tt, IV, sim, hand_pred()), "edge_ratio_100p_pred_err_pct")
    assert (20.0 < e < 20.02) if past else (19.98 < e < 20.0)


def test_worse_direction_must_be_the_lower(tt):
    sim = hand_sim()
    sim["edge_ratio_100p_left"] = 4.0
    with pytest.raises(post.PostError, match="not the lower"):
        post.edge_lines(tt, IV, sim, hand_pred())


@pytest.mark.parametrize("key,value,msg", [("zt", 0.0, "not above zero"), ("zt", float("nan"), "'zt'"),
                                           ("offset_sys_v", None, "'offset_sys_v'")])
def test_converter_prediction_refused(tt, key, value, msg):
    with pytest.raises(post.PostError, match=msg):
        post.edge_lines(tt, dict(IV, **{key: value}), hand_sim(), hand_pred())


# the command

@pytest.fixture
def fast(monkeypatch):
    """The command from the project's root with the made-up converter in place of iv.predict."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(post, "iv_prediction", lambda corner, args: dict(IV))


def test_refused_step_prints_the_others(tt, fast, tmp_path, capsys, monkeypatch):
    real = link.edge_prediction
    bright_1u = supply.mn3(tt, photo.vc(tt, 1e-6))["i"]

    def refuse_1u(tile, i_d, v_d, i_b, v_b, **kw):
        if math.isclose(i_b, bright_1u, rel_tol=1e-9):
            raise EquationError("made-up refusal")
        return real(tile, i_d, v_d, i_b, v_b, **kw)

    monkeypatch.setattr(link, "edge_prediction", refuse_1u)
    (tmp_path / "run.log").write_text(log_of(hand_sim(6.0)))
    code, figs, err = post_run(tmp_path, capsys)
    assert code == 0
    assert err.strip().splitlines() == ["post edge: no prediction for 1u: made-up refusal"]
    for base in ("10p", "100p"):
        assert f"edge_ratio_{base}_pred" in figs and f"edge_ratio_{base}_pred_err_pct" in figs
        assert all(f"dev_pred_{base}_{s}_{k}_mv" in figs for s in ("right", "left") for k in range(16))
    assert not [n for n in figs if "1u" in n and "1u_off" not in n]
    assert len(figs) == 2 * (3 + 32) + (2 + 32)


@pytest.mark.parametrize("edit,msg", [
    (lambda s: s.pop("edge_ratio_100p_left"), "printed no 'edge_ratio_100p_left = number' line"),
    (lambda s: s.update(edge_ratio_10p="6.1.2"), "printed no 'edge_ratio_10p = number' line"),
    (lambda s: s.update(edge_ratio_100p="1e999"), "edge_ratio_100p = inf is not a finite number"),
])
def test_missing_garbled_or_infinite_figure(fast, tmp_path, capsys, edit, msg):
    sim = hand_sim(6.0)
    edit(sim)
    (tmp_path / "run.log").write_text(log_of(sim).replace("'", ""))
    code, figs, err = post_run(tmp_path, capsys)
    assert code == 2 and not figs
    assert msg in err and err.startswith("post edge: no prediction figures")


def test_no_run_no_tables_no_converter(fast, tmp_path, capsys, monkeypatch):
    assert post_run(tmp_path, capsys)[::2] == (2, f"post edge: no prediction figures: {tmp_path / 'run.log'}: no such file\n")
    code, figs, err = post_run(None, capsys)
    assert code == 2 and not figs and "SIGNOFF_DIR is not set" in err
    (tmp_path / "run.log").write_text(log_of(hand_sim(6.0)))
    code, figs, err = post_run(tmp_path, capsys, ("edge", "--tables", str(tmp_path)))
    assert code == 2 and not figs and "no such table" in err

    def fails(corner, args):
        raise EquationError("tt: the converter is refused")

    monkeypatch.setattr(post, "iv_prediction", fails)
    code, figs, err = post_run(tmp_path, capsys)
    assert code == 2 and not figs and "the converter is refused" in err


# the 100 pA edge at tt three ways

def array_run(rendered, folder) -> str:
    """The rendered edge bench on the rendered col_array16 and its cells at tt; returns ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text("\n".join((rendered / "cells" / f"{c}.spice").read_text()
                               for c in ("col_array16", "col_tile", "col_bias", "col_iv")))
    title, body = (rendered / "benches" / "edge.sp").read_text().split("\n", 1)
    return spice.run(f"{title}\n{kit_header(read_corners(SPEC)['tt'])}.include {cells}\n{body}", folder / "array")


def test_edge_100p_three_ways_at_tt(tt, rendered, tmp_path, capsys, monkeypatch):
    assert (tt.corner.process, tt.corner.vdd, tt.corner.temp, tt.corner.res) == ("tt", 3.3, 27.0, "typ")
    flat = supply.flat_error(tt, tt.cond["edge_background"])
    m_b = supply.mn3(tt, photo.vc(tt, 1e-10))
    with ThreadPoolExecutor(2) as pool:
        array = pool.submit(array_run, rendered, tmp_path)
        ladder = pool.submit(sim_ladder, tmp_path, tt, flat["v_sg"], m_b["v_sg"])
        out, (io, _) = array.result(), ladder.result()
    sim = spice.values(out)
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(out)
    monkeypatch.chdir(ROOT)
    code, figs, err = post_run(run, capsys)
    assert code == 0, err
    # each refusal said, and nothing printed for it
    for line in err.strip().splitlines():
        assert line.startswith("post edge: no prediction for ")
        base = line.split()[5].rstrip(":")
        assert f"edge_ratio_{base}_pred" not in figs

    pred, on_array, on_ladder = figs["edge_ratio_100p_pred"], sim["edge_ratio_100p"], link.edge_ratio(io)
    print(f"\nedge_ratio_100p at tt: predicted {pred:.3f}, array {on_array:.3f}, ladder {on_ladder:.3f}")
    for a, b in ((pred, on_array), (pred, on_ladder), (on_ladder, on_array)):
        assert a == pytest.approx(b, rel=AGREE), (pred, on_array, on_ladder)
    assert figs["edge_ratio_100p_pred_err_pct"] == pytest.approx(100 * abs(pred / on_array - 1), rel=1e-4)
    # the sense: above VREF beside the boundary on the dark side, below on the bright side
    for side, dark, bright in (("right", 7, 8), ("left", 8, 7)):
        for k, sign in ((dark, 1), (bright, -1)):
            got = sim[f"dev_100p_{side}_{k}_mv"]
            want = figs[f"dev_pred_100p_{side}_{k}_mv"]
            assert np.sign(got) == np.sign(want) == sign
            assert want == pytest.approx(got, rel=AGREE), (side, k, want, got)
    assert np.sign(io[7]) == -1 and np.sign(io[8]) == 1
    # the XS step across the boundary link, on at 100 pA and off at the brightest step, with its sense
    for pred_name, sim_name in (("xs_step_pred_100p_mv", "xs_step_100p_right_mv"),
                                ("xs_step_pred_1u_off_mv", "xs_step_1u_off_right_mv")):
        print(f"{pred_name} {figs[pred_name]:.2f} against {sim_name} {sim[sim_name]:.2f}")
        assert figs[pred_name] > 0 and figs[pred_name] == pytest.approx(sim[sim_name], rel=AGREE)
    # with the link off there is no edge: a ratio of 1 in both, as the prediction has it by construction
    assert figs["edge_ratio_1u_off_pred"] == pytest.approx(1.0, rel=1e-9)
    for side in ("right", "left"):
        assert sim[f"edge_ratio_1u_off_{side}"] == pytest.approx(1.0, abs=1e-3)


# the edge steps the equation layer cannot solve yet (miss:equations:edge_large_step in signoff/pending)

@pytest.mark.xfail(strict=True, raises=EquationError,
                   reason="listed miss: miss:equations:edge_large_step (signoff/pending)")
@pytest.mark.parametrize("corner,step,nf", [("tt", 1e-6, None), ("tt_hot", 1e-10, 1)], ids=["1u", "100p_link_w_div10"])
def test_every_edge_step_is_predicted(corner, step, nf):
    tile, _ = post.predicted_tile(read_corners(SPEC)[corner], SIZES, SPEC, TABLES, BIAS_SIZES)
    flat = supply.flat_error(tile, tile.cond["edge_background"])
    bright = supply.mn3(tile, photo.vc(tile, step))
    p = link.edge_prediction(tile, flat["i_mn3"], flat["v_sg"], bright["i"], bright["v_sg"], nf=nf)
    assert p["edge_ratio"] > 0
