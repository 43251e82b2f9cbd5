"""The mc bench against a stand-in of col_array16, and its post script."""
import math
import re
import sys
import types

import pytest

from thalamsize import specification, spice
from thalamsize import equations as eq
from thalamsize.equations import EquationError, mismatch, post, read_corners

from conftest import SPEC, array_standin_head, kit_header, standin_deck

N = 16
VDD = 3.3
VREF = 1.0
FIGURES = ("flat_dark_over_edge", "flat_bright_over_edge", "flat_dark_over_edge_left", "flat_bright_over_edge_left")
GROUPS = list(mismatch.TILE_GROUPS) + list(mismatch.CELL_GROUPS)


# helpers

@pytest.fixture(scope="module")
def deck(rendered):
    """The rendered mc bench, after a check that its workload is the one the stand-in tells apart."""
    cond = specification.load(SPEC).conditions
    assert cond["edge_background"] == 1e-12 and cond["mc_step"] == 1e-10 and cond["vref"] == VREF
    return (rendered / "benches" / "mc.sp").read_text()


def pwl(points):
    pairs = [f"{x:.9g}, {v:.12g}" for x, v in points]
    return "\n+ , ".join(", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def array_cell(right, left, light=0.0):
    """col_array16 stand-in: V_OUT = VREF + right[k] or left[k] (V) with pixel k selected, the
    workload told by which end pixel is lit more, plus `light` V a decade of pixel k's photocurrent
    over 1 pA."""
    code = []
    for w, dev in enumerate((right, left)):
        for k in range(N):
            code += [(N * w + k - 0.25, dev[k]), (N * w + k + 0.25, dev[k])]
    code = [(-1000.0, 9.0)] + code + [(1000.0, 9.0)]
    lines = array_standin_head("mc", N) + [
        "Bleft left VSS V = abs(v(ipd0)) > abs(v(ipd15)) ? 1 : 0",
        f"Bout OUT VSS V = v(VREF) + pwl({N}*v(left) + v(k), {pwl(code)})",
        f"+ + {light:g}*log10(max(v(isel), 1e-20) / 1e-12)",
        ".ends col_array16",
    ]
    return "\n".join(lines) + "\n"


def run_bench(deck, right, left, folder, light=0.0):
    """The figures of the rendered mc bench on the stand-in."""
    return spice.values(spice.run(standin_deck(deck, array_cell(right, left, light), folder, VDD), folder))


def mv(*pairs, base=1.0):
    """16 deviations (V) from (pixel, mV) pairs, `base` mV elsewhere."""
    dev = [base / 1000] * N
    for k, value in pairs:
        dev[k] = value / 1000
    return dev


# the bench's workload

def test_workloads_and_operating_points(deck):
    """Two workloads, each a sweep of 16 operating points that selects pixel k at point k: the
    100 pA step on pixels 8-15 and then on 0-7, the rest at 1 pA, the switch and the link on."""
    body = deck.split("\n.control\n", 1)[1]
    blocks = re.findall(r"((?:^alter iph\d+ dc = \S+\n)+)(?:^\*.*\n)*^(dc .*)$", body, re.M)
    assert len(blocks) == 2 and deck.count("\ndc ") == 2
    for (alters, sweep), bright in zip(blocks, (range(8, 16), range(0, 8))):
        iph = dict(re.findall(r"^alter iph(\d+) dc = (\S+)$", alters, re.M))
        assert sorted(map(int, iph)) == list(range(N))
        assert [float(iph[str(k)]) for k in range(N)] == [1e-10 if k in bright else 1e-12 for k in range(N)]
        assert sweep == f"dc vidx 0 {N - 1} 1"
    for card in ("Vtrns vtrns 0 0", "Vgate vgate 0 0", f"Vref vref 0 {VREF}", "Vidx idx 0 0"):
        assert re.search(rf"^{re.escape(card)}$", deck, re.M), card
    assert "alter vgate" not in deck and "\ntran" not in deck
    for k in range(N):
        assert f"\nBsel{k} sel{k} 0 v = abs(v(idx) - {k}) < 0.5 ? v(vdd) : 0\n" in deck
        assert f"\nBselb{k} selb{k} 0 v = abs(v(idx) - {k}) < 0.5 ? 0 : v(vdd)\n" in deck


def test_each_pixel_printed_in_its_place(deck, tmp_path):
    """32 deviations, pixel k's under dev_SIDE_k_mv: each pixel's own, and 0.01 V a decade of its
    photocurrent over the background, so that a pixel lit wrongly shows."""
    right = [0.001 + 0.0001 * k for k in range(N)]
    left = [0.002 + 0.0001 * k for k in range(N)]
    figs = run_bench(deck, right, left, tmp_path, light=0.01)
    assert sorted(k for k in figs if k.startswith("dev_")) == sorted(
        f"dev_{side}_{k}_mv" for side in ("right", "left") for k in range(N))
    for side, table, lit in (("right", right, range(8, 16)), ("left", left, range(0, 8))):
        for k in range(N):
            want = 1000 * (table[k] + (0.02 if k in lit else 0))
            assert figs[f"dev_{side}_{k}_mv"] == pytest.approx(want, abs=1e-6), (side, k)


# the figures

# far-off pixels that are neither the peak nor pixel 3 or 12
FAR = ((0, 50.0), (2, 20.0), (4, -25.0), (6, -40.0), (9, 30.0), (11, 35.0), (13, -45.0), (15, 60.0))
# (right, left) deviations and by hand: edge peak (mV) and the four figures, None for none printed
CASES = {
    # right: pixel 7 the larger; left: pixel 8 the larger in magnitude, the lower signed
    "seven_then_eight": ((mv((3, -2.0), (7, 10.0), (8, -6.0), (12, 3.0), *FAR),
                          mv((3, -4.0), (7, 4.0), (8, -8.0), (12, 1.5), *FAR)),
                         (10.0, 8.0), (-0.2, 0.3, 0.1875, -0.5)),
    # right: pixel 8 the larger; left: pixel 7 the larger in magnitude, the lower signed
    "eight_then_seven": ((mv((3, 2.5), (7, -5.0), (8, 12.5), (12, -1.25), *FAR),
                          mv((3, 2.7), (7, -9.0), (8, 3.0), (12, -0.9), *FAR)),
                         (12.5, 9.0), (0.2, -0.1, -0.1, 0.3)),
    # no edge on the right
    "zero_right": ((mv((3, 2.0), (7, 0.0), (8, 0.0), (12, 3.0)),
                    mv((3, -1.0), (7, 5.0), (8, 4.0), (12, 2.0))),
                   (0.0, 5.0), (None, None, 0.4, -0.2)),
    # no edge on the left
    "zero_left": ((mv((3, 2.0), (7, 8.0), (8, 4.0), (12, -3.0)),
                   mv((3, -1.0), (7, 0.0), (8, 0.0), (12, 2.0))),
                  (8.0, 0.0), (0.25, -0.375, None, None)),
}


@pytest.fixture(scope="module")
def case_runs(deck, tmp_path_factory):
    return {name: run_bench(deck, *devs, tmp_path_factory.mktemp(f"mc_{name}")) for name, (devs, _, _) in CASES.items()}


@pytest.mark.parametrize("case", sorted(CASES))
def test_edge_peak_the_larger_of_pixels_7_and_8(case_runs, case):
    figs = case_runs[case]
    right, left = CASES[case][1]
    assert figs["edge_peak_right_mv"] == pytest.approx(right, rel=1e-5, abs=1e-9)
    assert figs["edge_peak_left_mv"] == pytest.approx(left, rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("case", sorted(CASES))
def test_flat_over_edge_signed_each_side(case_runs, case):
    """Pixel 3 and 12 over the right edge peak, 12 and 3 over the left one, each with its sign; no
    ratio over a zero peak."""
    figs = case_runs[case]
    for name, want in zip(FIGURES, CASES[case][2]):
        if want is None:
            assert name not in figs, name
        else:
            assert figs[name] == pytest.approx(want, rel=1e-5), name


# the post script

def log_of(values: dict) -> str:
    return "".join(f"{k} = {v}\n" for k, v in values.items())


SIM = dict(zip(FIGURES, (0.031, -0.052, 0.073, -0.094)), edge_peak_right_mv=13.9, edge_peak_left_mv=14.1)


def stand_in_prediction():
    """Unequal parts for every group and figure, their totals in root-sum-square."""
    groups = {g: {f: 0.001 * (i + 1) + 0.0001 * j for j, f in enumerate(FIGURES)} for i, g in enumerate(GROUPS)}
    totals = {f: math.sqrt(sum(groups[g][f] ** 2 for g in GROUPS)) for f in FIGURES}
    return {**totals, "edge_peak_mv": 13.95, "groups": groups}


@pytest.fixture
def predicted(monkeypatch):
    """A stand-in of thalamsize.equations.mc whose predict records its calls and returns
    calls["pred"], or raises calls["raise"]."""
    calls = {"args": [], "pred": stand_in_prediction()}

    def predict(corner, sizes_path, spec_path, tables_dir, bias_sizes, iv_sizes):
        calls["args"].append(dict(corner=corner, sizes_path=sizes_path, spec_path=spec_path, tables_dir=tables_dir,
                                  bias_sizes=bias_sizes, iv_sizes=iv_sizes))
        if "raise" in calls:
            raise calls["raise"]
        return calls["pred"]

    module = types.ModuleType("thalamsize.equations.mc")
    module.predict = predict
    monkeypatch.setitem(sys.modules, "thalamsize.equations.mc", module)
    monkeypatch.setattr(eq, "mc", module, raising=False)
    return calls


def post_run(tmp_path, capsys, seed, log=None, run_dir=True):
    """post.main for the mc bench at tt on a run.log of `log` (SIM's lines unless given): exit code,
    printed figures, standard error."""
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    if seed is not None:
        env["SIGNOFF_SEED"] = seed
    if run_dir:
        (tmp_path / "run.log").write_text(log_of(SIM) if log is None else log)
        env["SIGNOFF_DIR"] = str(tmp_path)
    code = post.main(["mc"], env)
    cap = capsys.readouterr()
    return code, spice.values(cap.out), cap.err


def expected_lines(pred):
    lines = {f"{f}_sigma_pred": pred[f] for f in FIGURES} | {"edge_peak_pred_mv": pred["edge_peak_mv"]}
    return lines | {f"{f}_sigma_pred_{g}": parts[f] for g, parts in pred["groups"].items() for f in FIGURES}


def test_seed_one_prints_the_prediction(predicted, tmp_path, capsys):
    code, out, err = post_run(tmp_path, capsys, "1")
    assert code == 0, err
    want = expected_lines(predicted["pred"])
    assert sorted(out) == sorted(want)
    for name, v in want.items():
        assert out[name] == pytest.approx(v, rel=1e-5), name
    assert len(predicted["args"]) == 1
    call = predicted["args"][0]
    assert call["corner"] == read_corners(SPEC)["tt"]
    assert (call["sizes_path"], call["spec_path"], call["tables_dir"], call["bias_sizes"], call["iv_sizes"]) == (
        eq.SIZES, eq.SPEC, eq.TABLES, eq.bias.SIZES, post.IV_SIZES)


@pytest.mark.parametrize("seed", ["2", "10", None])
def test_other_seeds_print_no_prediction(predicted, tmp_path, capsys, seed):
    """Sample 10 as well, whose seed begins with a 1, and a run with no seed."""
    code, out, err = post_run(tmp_path, capsys, seed)
    assert code == 0, err
    assert out == {} and predicted["args"] == []
    assert "at sample 1 only" in err


@pytest.mark.parametrize("seed", ["1", "2"])
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("garble", [None, "nan", "0.1.2", "1e999", ""])
def test_missing_or_garbled_figure_fails(predicted, tmp_path, capsys, seed, figure, garble):
    """A figure left out or printed as something other than a finite number exits 2 and names it."""
    kept = {k: (garble if k == figure else v) for k, v in SIM.items() if garble is not None or k != figure}
    log = "".join(f"{k} = {v}\n" for k, v in kept.items())
    code, out, err = post_run(tmp_path, capsys, seed, log=log)
    assert code == 2 and out == {}
    assert f"{figure} = " in err, err


@pytest.mark.parametrize("seed", ["1", "2"])
def test_no_run_folder_fails(predicted, tmp_path, capsys, seed):
    code, out, err = post_run(tmp_path, capsys, seed, run_dir=False)
    assert code == 2 and out == {}
    assert "SIGNOFF_DIR is not set" in err


@pytest.mark.parametrize("seed", ["1", "2"])
def test_no_run_log_fails(predicted, tmp_path, capsys, seed):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
           "SIGNOFF_SEED": seed, "SIGNOFF_DIR": str(tmp_path / "empty")}
    assert post.main(["mc"], env) == 2
    assert "run.log: no such file" in capsys.readouterr().err


def test_refused_prediction_fails(predicted, tmp_path, capsys):
    predicted["raise"] = EquationError("made up refusal")
    code, out, err = post_run(tmp_path, capsys, "1")
    assert code == 2 and out == {}
    assert "made up refusal" in err


def test_group_left_out_is_named(predicted, tmp_path, capsys):
    """A known group the prediction gives no part for prints the others and says so."""
    del predicted["pred"]["groups"]["switch"]
    code, out, err = post_run(tmp_path, capsys, "1")
    assert code == 0, err
    assert sorted(out) == sorted(expected_lines(predicted["pred"]))
    assert not [name for name in out if name.endswith("_switch")]
    assert "no part for group switch" in err


def garbled(edit):
    pred = stand_in_prediction()
    edit(pred)
    return pred


BAD_PREDICTIONS = {
    "figure_missing": lambda p: p.pop("flat_bright_over_edge_left"),
    "figure_nan": lambda p: p.update(flat_dark_over_edge=float("nan")),
    "figure_negative": lambda p: p.update(flat_bright_over_edge=-1e-12),
    "figure_bool": lambda p: p.update(flat_dark_over_edge_left=True),
    "figure_text": lambda p: p.update(flat_dark_over_edge="0.1"),
    "peak_zero": lambda p: p.update(edge_peak_mv=0.0),
    "peak_missing": lambda p: p.pop("edge_peak_mv"),
    "peak_inf": lambda p: p.update(edge_peak_mv=float("inf")),
    "groups_missing": lambda p: p.pop("groups"),
    "group_unknown": lambda p: p["groups"].update(nokit={f: 0.01 for f in FIGURES}),
    "group_part_missing": lambda p: p["groups"]["mn2"].pop("flat_bright_over_edge"),
    "group_part_negative": lambda p: p["groups"]["link"].update(flat_dark_over_edge=-1e-12),
    "group_not_a_table": lambda p: p["groups"].update(bias=0.01),
}


@pytest.mark.parametrize("case", sorted(BAD_PREDICTIONS))
def test_garbled_prediction_fails(predicted, tmp_path, capsys, case):
    predicted["pred"] = garbled(BAD_PREDICTIONS[case])
    code, out, err = post_run(tmp_path, capsys, "1")
    assert code == 2 and out == {}
    assert "post mc: no prediction figures" in err


@pytest.mark.parametrize("value,refused", [(0.0, False), (-1e-15, True)])
def test_sigma_at_zero_and_just_below(value, refused):
    if refused:
        with pytest.raises(post.PostError, match="at or above zero"):
            post.finite_sigma(value, "x")
    else:
        assert post.finite_sigma(value, "x") == 0.0


@pytest.mark.parametrize("peak,refused", [(1e-12, False), (0.0, True), (-1e-12, True)])
def test_edge_peak_just_above_zero(peak, refused):
    pred = stand_in_prediction() | {"edge_peak_mv": peak}
    if refused:
        with pytest.raises(post.PostError, match="edge_peak_mv"):
            post.mc_lines(pred)
    else:
        assert dict(post.mc_lines(pred)[0])["edge_peak_pred_mv"] == peak


def test_the_equation_layer_at_tt(tmp_path, capsys):
    """thalamsize/equations/mc.py itself at tt: every line finite, and each figure's group parts in
    root-sum-square equal to its total."""
    code, out, err = post_run(tmp_path, capsys, "1")
    assert code == 0, err
    for f in FIGURES:
        parts = [v for name, v in out.items() if name.startswith(f"{f}_sigma_pred_")]
        assert parts and all(math.isfinite(v) and v >= 0 for v in parts), f
        assert math.sqrt(sum(v * v for v in parts)) == pytest.approx(out[f"{f}_sigma_pred"], rel=1e-4), f
    assert 0 < out["edge_peak_pred_mv"] < 1000


# a nominal run on the rendered array

# right and left ratios at no mismatch: 3e-7 apart at tt, at the print's six digits
RIGHT_LEFT_AGREE = 1e-5


def test_nominal_run_on_the_array_is_symmetric(rendered, deck, tmp_path):
    """The bench on col_array16's schematic at tt with no mismatch: the four figures printed and
    finite, an edge on both sides, and each figure equal to its mirror within RIGHT_LEFT_AGREE."""
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((rendered / "cells" / f"{c}.spice").read_text()
                               for c in ("col_tile", "col_bias", "col_iv", "col_array16")))
    title, body = deck.split("\n", 1)
    assert "{vdd}" in body
    text = f"{title}\n{kit_header(read_corners(SPEC)['tt'])}.include {cells}\n{body.replace('{vdd}', f'{VDD:g}')}"
    figs = spice.values(spice.run(text, tmp_path / "run"))
    for name in FIGURES + ("edge_peak_right_mv", "edge_peak_left_mv"):
        assert name in figs and math.isfinite(figs[name]), name
    assert figs["edge_peak_right_mv"] > 1.0 and figs["edge_peak_left_mv"] > 1.0
    assert abs(figs["flat_dark_over_edge"] - figs["flat_dark_over_edge_left"]) <= RIGHT_LEFT_AGREE
    assert abs(figs["flat_bright_over_edge"] - figs["flat_bright_over_edge_left"]) <= RIGHT_LEFT_AGREE
    # the dark and bright pixels differ, so a swap would show
    assert abs(figs["flat_dark_over_edge"] - figs["flat_bright_over_edge"]) > 100 * RIGHT_LEFT_AGREE
