"""The horizontal link's conductance and the 16-pixel ladder against ngspice and hand sums."""
import math

import numpy as np
import pytest

from thalamsize import spice, tables
from thalamsize.equations import EquationError, Tile, read_corners
from thalamsize.equations import link, supply

from conftest import HAND, ROOT, fill, sim_ladder

PAIR = (ROOT / "tests" / "cases" / "link_pair.sp").read_text()
# V_C at 1 pA and 100 pA of I_PH, tt 27 C (the design notes, table "V_C at each decade of I_PH",
# run P1): the dark background and the bright half of the edge_ratio_100p workload.
VC_TT = {"1p": 0.878, "100p": 1.028}

_tiles = {}


def tile(name="tt") -> Tile:
    if name not in _tiles:
        _tiles[name] = Tile.load(read_corners()[name], HAND)
    return _tiles[name]


# --- the pair against ngspice ------------------------------------------------------------------------

def sim_pair(tmp_path, t: Tile, v: float, nf: int, dv: float = 0.002) -> dict:
    d = t.dev["MP4A"]
    deck = fill(PAIR, dict(corner=t.corner.process, temp=f"{t.corner.temp:g}", w=f"{d.wf * nf:g}", ng=nf,
                           l=f"{d.l:g}", vg=0, v=f"{v:.6f}", dv=dv))
    out = spice.values(spice.run(deck, tmp_path / f"pair_{t.corner.name}_{v:.4f}_{nf}"))
    for k in ("i_fwd", "i_rev", "g_pair"):
        if k not in out:
            raise AssertionError(f"the pair deck printed no {k}")
    return out


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("i_diode", [0.2e-6, 1e-6])
@pytest.mark.parametrize("nf", [10, 1])
def test_pair_conductance_against_ngspice(tmp_path, corner, i_diode, nf):
    t = tile(corner)
    v = t.diode_vgs("MN1", i_diode)          # the XS level of a flat pixel carrying i_diode
    pred = link.pair_conductance(t, v, nf=nf)
    out = sim_pair(tmp_path, t, v, nf)
    assert out["i_fwd"] > 0 > out["i_rev"]   # current leaves the higher side
    assert pred == pytest.approx(out["g_pair"], rel=0.05)
    # I(0.05 V) / 0.05 V, which the method avoids, reads far low (weak and moderate inversion)
    o = t.op("MP4A", v, 0.05, 0.0, nf=nf)
    assert o["id"] / 0.05 / 2 < 0.8 * out["g_pair"]


def test_pair_is_half_of_one_and_scales_with_fingers():
    t = tile()
    v = 0.7
    o = t.op("MP4A", v, link.VDS_LIN, 0.0)
    one = o["gm"] + o["gmb"] + o["gds"]
    assert link.pair_conductance(t, v) == pytest.approx(one / 2, rel=1e-12)
    assert link.pair_conductance(t, v, nf=1) == pytest.approx(link.pair_conductance(t, v) / 10, rel=1e-9)


class FakeTile:
    """op() of MP4A and MP4B from given source-transconductance figures (S) at V_DS 0.05 and 0.3 V."""

    def __init__(self, g):
        self.g = g  # name -> (g at 0.05 V, g at 0.3 V)

    def op(self, name, vgs, vds, vbs=0.0, nf=None):
        k = 0 if abs(vds - link.VDS_LIN) < 1e-12 else 1
        g = np.full(np.shape(vgs), self.g[name][k], dtype=float)
        return {"id": g * 0.05, "gm": 0.7 * g, "gmb": 0.2 * g, "gds": 0.1 * g, "cgg": 0 * g, "vt": 0 * g + 0.6}


@pytest.mark.parametrize("ga,gb", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_pair_of_unequal_devices_is_their_series_sum_in_both_orders(ga, gb):
    t = FakeTile({"MP4A": (ga, ga), "MP4B": (gb, gb)})
    assert link.pair_conductance(t, 0.7) == pytest.approx(0.75e-6, rel=1e-12)


@pytest.mark.parametrize("move,refused", [(-0.051, True), (-0.049, False), (0.049, False), (0.051, True)])
@pytest.mark.parametrize("which", ["MP4A", "MP4B"])
def test_pair_refused_where_source_transconductance_moves_with_the_drain(move, refused, which):
    g = {"MP4A": (1e-6, 1e-6), "MP4B": (1e-6, 1e-6)}
    g[which] = (1e-6, 1e-6 * (1 + move))
    t = FakeTile(g)
    if refused:
        with pytest.raises(EquationError, match="moves"):
            link.pair_conductance(t, 0.7)
    else:
        assert link.pair_conductance(t, 0.7) > 0


@pytest.mark.parametrize("v", [float("nan"), float("inf"), 0.0, -0.1, "0.7V", None])
def test_pair_refuses_a_garbled_level(v):
    with pytest.raises(EquationError):
        link.pair_conductance(tile(), v)


@pytest.mark.parametrize("nf", [0, -1, 2.5, "10", True])
def test_pair_refuses_a_garbled_finger_count(nf):
    with pytest.raises(EquationError):
        link.pair_conductance(tile(), 0.7, nf=nf)


def test_pair_refuses_a_level_outside_the_tables():
    with pytest.raises(tables.TableError, match="no extrapolation"):
        link.pair_conductance(tile(), 3.64)


# --- the diode ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("name,current", [("MN1", 0.2e-6), ("MN1", 1e-6), ("MPD", 0.5e-6)])
def test_diode_conductance_is_the_slope_of_the_diode_line(name, current):
    t = tile()
    v = t.diode_vgs(name, current)
    h = 1e-4
    slope = (t.op(name, v + h, v + h)["id"] - t.op(name, v - h, v - h)["id"]) / (2 * h)
    assert link.diode_conductance(t, name, current) == pytest.approx(slope, rel=0.01)


@pytest.mark.parametrize("current", [0.0, -1e-7, float("nan"), "1uA"])
def test_diode_conductance_refuses_a_garbled_current(current):
    with pytest.raises(EquationError):
        link.diode_conductance(tile(), "MN1", current)


def test_diode_conductance_refuses_a_current_the_tables_do_not_reach():
    with pytest.raises(tables.TableError):
        link.diode_conductance(tile(), "MN1", 1.0)


# --- the linear ladder: closed form and solver -------------------------------------------------------

def linear_solve(gn, gl, i_dark, i_bright, n=16):
    inject = np.array([i_dark] * (n // 2) + [i_bright] * (n // 2))
    sol = link.solve_ladder(lambda v: (inject, np.zeros(n)), lambda v: (gn * v, np.full(n, gn)),
                            lambda m: (np.full(len(m), gl), np.zeros(len(m))),
                            v0=inject / gn, lo=-1e3, hi=1e3)
    return inject - gn * sol["v"], sol


def matches(a, b, rel=1e-9):
    a, b = np.asarray(a), np.asarray(b)
    return bool(np.all(np.abs(a - b) <= rel * np.max(np.abs(b))))


@pytest.mark.parametrize("x", [1.0, 10.0, 0.1])
def test_closed_form_obeys_kcl_at_every_node(x):
    gl, gn = 1e-6, x * 1e-6
    i_d, i_b = 2e-9, 7e-9
    out = link.ladder_closed_form(gn, gl, i_d, i_b)
    inject = np.array([i_d] * 8 + [i_b] * 8)
    v = (inject - out) / gn
    lateral = np.zeros(16)
    lateral[:-1] += gl * (v[:-1] - v[1:])
    lateral[1:] += gl * (v[1:] - v[:-1])
    assert np.max(np.abs(lateral - out)) <= 1e-12 * (i_b - i_d)


@pytest.mark.parametrize("x,peak,ratio", [(1.0, 0.28, 6.9), (10.0, 0.077, 142)])
def test_closed_form_against_the_design_review(x, peak, ratio):
    """DR-5: r + 1/r = 2 + g_m/g_h; edge peak r/(1 + r) of the contrast current, tail-limited ratio."""
    out = link.ladder_closed_form(x * 1e-6, 1e-6, 0.0, 1e-9)
    r = link.decay_ratio(x, 1.0)
    assert r + 1 / r == pytest.approx(2 + x, rel=1e-12)
    assert abs(out[8]) / 1e-9 == pytest.approx(peak, abs=0.005 if peak > 0.1 else 0.0005)
    assert abs(out[8]) / 1e-9 == pytest.approx(r / (1 + r), rel=1e-6)   # 16 nodes: near the infinite line
    assert link.edge_ratio(out) == pytest.approx(ratio, rel=0.01)
    # interior decay: one pixel further from the edge, r times the deviation, but for the reflection at
    # the free end (pixel 10 mirrors pixel 5, 11 mirrors 4: cosh(5.5 lam) / cosh(4.5 lam), lam = ln(1/r))
    lam = math.log(1 / r)
    assert out[10] / out[11] == pytest.approx(math.cosh(5.5 * lam) / math.cosh(4.5 * lam), rel=1e-12)
    assert out[10] / out[11] == pytest.approx(1 / r, rel=2 * r**9)
    assert link.space_constant(x, 1.0) == pytest.approx(1 / math.log(1 / r), rel=1e-12)


@pytest.mark.parametrize("x", [1.0, 10.0, 0.3])
@pytest.mark.parametrize("i_d,i_b", [(1e-12, 1e-10), (1e-10, 1e-12)])
def test_ladder_solver_matches_the_closed_form(x, i_d, i_b):
    gl = 1.3e-6
    gn = x * gl
    got, sol = linear_solve(gn, gl, i_d, i_b)
    want = link.ladder_closed_form(gn, gl, i_d, i_b)
    assert matches(got, want)
    # the check is tight enough to see a factor of 2 or the sides swapped
    assert not matches(2 * got, want)
    assert not matches(got[::-1], want)
    assert not matches(-got, want)
    # the bright side's boundary pixel is positive when the bright half is brighter
    assert np.sign(got[8]) == np.sign(i_b - i_d) == -np.sign(got[7])
    assert sol["steps"] <= 3


def test_ladder_solver_gives_up_after_its_step_count():
    with pytest.raises(EquationError, match="did not settle"):
        link.solve_ladder(lambda v: (np.ones(16) * 1e-6, np.zeros(16)), lambda v: (1e-6 * v**3, 3e-6 * v**2 + 1e-12),
                          lambda m: (np.full(len(m), 1e-6), np.zeros(len(m))), v0=np.full(16, 1e2),
                          lo=-1e3, hi=1e3, limit=2)


# --- edge_ratio --------------------------------------------------------------------------------------

def flat_case(dark_flat, bright_flat, p7=-10.0, p8=8.0):
    d = np.zeros(16)
    d[[1, 2, 3, 4, 5]] = dark_flat * np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    d[[10, 11, 12, 13, 14]] = bright_flat * np.array([1.0, 0.8, 0.6, 0.4, 0.2])
    d[7], d[8] = p7, p8
    return d


@pytest.mark.parametrize("dark,bright,flat", [(-2.0, 1.0, 2.0), (1.0, -2.5, 2.5)])
def test_edge_ratio_takes_the_larger_flat_in_both_orders(dark, bright, flat):
    assert link.edge_ratio(flat_case(dark, bright)) == pytest.approx(10.0 / flat, rel=1e-12)


@pytest.mark.parametrize("p7,p8", [(-10.0, 8.0), (8.0, -10.0)])
def test_edge_ratio_takes_the_larger_boundary_pixel_in_both_orders(p7, p8):
    assert link.edge_ratio(flat_case(1.0, 2.0, p7, p8)) == pytest.approx(5.0, rel=1e-12)


def test_edge_ratio_ignores_the_ends_and_the_pixels_beside_the_boundary():
    d = flat_case(1.0, 2.0)
    d[[0, 6, 9, 15]] = 100.0
    assert link.edge_ratio(d) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("dev", [np.ones(15), np.ones(17), np.ones((2, 16)), [], "0" * 16, None])
def test_edge_ratio_refuses_a_wrong_length(dev):
    with pytest.raises(EquationError):
        link.edge_ratio(dev)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
@pytest.mark.parametrize("at", [3, 7, 0])
def test_edge_ratio_refuses_a_value_that_is_not_finite(bad, at):
    d = flat_case(1.0, 2.0)
    d[at] = bad
    with pytest.raises(EquationError, match="not finite"):
        link.edge_ratio(d)


def test_edge_ratio_refuses_a_zero_flat_deviation():
    with pytest.raises(EquationError, match="zero"):
        link.edge_ratio(flat_case(0.0, 0.0))


# --- the ladder of the cell against ngspice ----------------------------------------------------------

def mirror_input(t: Tile, vc: float):
    """MN3's current at V_GS = vc with V_DS = VDD - V_SG of MPD, and that V_SG (supply.mn3)."""
    m = supply.mn3(t, vc)
    return m["i"], m["v_sg"]


@pytest.mark.parametrize("nf", [None, 1])
def test_edge_100p_against_ngspice_ladder(tmp_path, nf):
    t, i, v = tt_inputs()
    i_d, vsg_d, i_b, vsg_b = i[0], v[0], i[-1], v[-1]
    pred = link.edge_prediction(t, i_d, vsg_d, i_b, vsg_b, nf=nf)
    io, vxs = sim_ladder(tmp_path, t, vsg_d, vsg_b, nf)
    assert pred["edge_peak"] == pytest.approx(max(abs(io[7]), abs(io[8])), rel=0.05)
    assert pred["edge_ratio"] == pytest.approx(link.edge_ratio(io), rel=0.20)
    # the sense: the bright boundary pixel above its flat neighbours, the dark one below
    assert np.sign(pred["i_out"][8] - pred["i_out"][12]) == np.sign(io[8] - io[12]) == 1
    assert np.sign(pred["i_out"][7] - pred["i_out"][3]) == np.sign(io[7] - io[3]) == -1


# --- solve_array's refusals --------------------------------------------------------------------------

_inputs = {}


def tt_inputs():
    """tt 27 C, the 100 pA edge: the tile, each pixel's MPD current and V_SG (fresh arrays each call)."""
    t = tile()
    if not _inputs:
        _inputs["dark"] = mirror_input(t, VC_TT["1p"])
        _inputs["bright"] = mirror_input(t, VC_TT["100p"])
    (i_d, vsg_d), (i_b, vsg_b) = _inputs["dark"], _inputs["bright"]
    return t, np.array([i_d] * 8 + [i_b] * 8), np.array([vsg_d] * 8 + [vsg_b] * 8)


@pytest.mark.parametrize("which,bad", [("i", np.ones(15) * 1e-7), ("v", np.ones(17)), ("i", "x"),
                                       ("i", np.full(16, np.nan)), ("v", np.full(16, -0.8)),
                                       ("i", np.zeros(16))])
def test_solve_array_refuses_garbled_inputs(which, bad):
    t, i, v = tt_inputs()
    with pytest.raises(EquationError):
        link.solve_array(t, bad if which == "i" else i, bad if which == "v" else v)


@pytest.mark.parametrize("scale,refused", [(1.021, True), (1.019, False), (0.979, True), (0.981, False)])
def test_solve_array_holds_i_mpd_to_mpd_at_v_sg(scale, refused, monkeypatch):
    t, i, v = tt_inputs()
    i = np.array(i)
    i[11] = t.op("MPD", v[11], v[11])["id"] * scale
    if refused:
        with pytest.raises(EquationError, match="pixel 11"):
            link.solve_array(t, i, v)
    else:
        # the check passes; the solve itself is not needed here
        monkeypatch.setattr(link, "solve_ladder", lambda *a, **k: (_ for _ in ()).throw(RuntimeError("reached")))
        with pytest.raises(RuntimeError, match="reached"):
            link.solve_array(t, i, v)


def test_solve_array_refuses_a_link_step_past_its_limit(monkeypatch):
    t, i, v = tt_inputs()
    s = float(np.max(np.abs(link.solve_array(t, i, v)["step"])))
    monkeypatch.setattr(link, "STEP_LIMIT", s * 1.001)
    link.solve_array(t, i, v)
    monkeypatch.setattr(link, "STEP_LIMIT", s * 0.999)
    with pytest.raises(EquationError, match="linearised link"):
        link.solve_array(t, i, v)


def test_uniform_array_has_no_link_current():
    t, i, v = tt_inputs()
    sol = link.solve_array(t, np.full(16, i[0]), np.full(16, v[0]))
    assert np.max(np.abs(sol["step"])) < 1e-9
    assert np.ptp(sol["i_out"]) <= 1e-6 * abs(sol["i_mp3"][0])
