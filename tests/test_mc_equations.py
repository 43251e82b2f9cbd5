"""The flat-field sigma carried through the ladder (thalamsize/equations/mc.py)."""
import math

import numpy as np
import pytest

from thalamsize.equations import EquationError, link, mc, photo, supply

from conftest import SIZES, tt_tile


@pytest.fixture(scope="module")
def tt():
    return tt_tile(SIZES)


def two_pixels(g=40e-9, d=0.02, dg=0.0):
    """Small-signal figures of a two-pixel ladder with one link, unequal at the two nodes."""
    return dict(gm_mp2=[20e-9, 30e-9], gds_mp2=[0.1e-9, 0.2e-9], i_mp2=[1e-9, 1.5e-9],
                gm_mn1=[25e-9, 35e-9], gds_mn1=[0.05e-9, 0.07e-9], i_mn1=[1.02e-9, 1.48e-9],
                gm_mp3=[21e-9, 29e-9], i_mp3=[1.01e-9, 1.49e-9], gm_mn2=[24e-9, 36e-9], i_mn2=[0.99e-9, 1.52e-9],
                g_link=[g], dg_link=[dg], step=[d])


def test_two_pixels_and_one_link_against_a_hand_sum():
    p = two_pixels()
    loads = mc.ladder_loads(**p)
    # node conductances gn = gm_MN1 + gds_MN1 + gds_MP2; with dg = 0 the KCL Jacobian is
    # [[-(gn0 + g), g], [g, -(gn1 + g)]], whose inverse is -1/D [[gn1 + g, g], [g, gn0 + g]],
    # D = (gn0 + g)(gn1 + g) - g^2
    g = 40e-9
    gn0 = 25e-9 + 0.05e-9 + 0.1e-9
    gn1 = 35e-9 + 0.07e-9 + 0.2e-9
    D = (gn0 + g) * (gn1 + g) - g * g
    inv = -np.array([[gn1 + g, g], [g, gn0 + g]]) / D
    # MPD's V_SG at pixel 0 up 1 mV: MP3 adds gm_MP3 there, MP2's gm into node 0 moves both nodes
    dv = -inv[:, 0] * 20e-9 * 1e-3
    hand = np.array([21e-9 * 1e-3, 0.0]) - np.array([24e-9, 36e-9]) * dv
    assert np.allclose(loads["vsg"][:, 0] * 1e-3, hand, rtol=1e-12, atol=0)
    # the neighbour sees a false edge of the opposite sense through the link
    assert loads["vsg"][1, 0] < 0
    # MN1 of pixel 1 one percent strong sinks 1.48e-11 A more at node 1
    dv = -inv[:, 1] * (-1.48e-9 * 0.01)
    assert np.allclose(loads["mn1"][:, 1] * 0.01, -np.array([24e-9, 36e-9]) * dv, rtol=1e-12, atol=0)
    # output-only devices touch their own pixel
    assert np.allclose(loads["mp3"], np.diag([1.01e-9, 1.49e-9]))
    assert np.allclose(loads["mn2"], -np.diag([0.99e-9, 1.52e-9]))
    # a link one percent strong carries g d more from node 0 to node 1
    f = np.array([-g * 0.02, g * 0.02]) * 0.01
    assert np.allclose(loads["link"][:, 0] * 0.01, np.array([24e-9, 36e-9]) * (inv @ f), rtol=1e-12, atol=0)


def test_no_link_leaves_each_pixel_alone():
    loads = mc.ladder_loads(**two_pixels(g=1e-30))
    for key in ("vsg", "mp2", "mn1"):
        assert abs(loads[key][1, 0]) < 1e-12 * abs(loads[key][0, 0]) and abs(loads[key][0, 1]) < 1e-12 * abs(loads[key][1, 1])


def test_loads_against_the_nonlinear_ladder_at_tt(tt):
    """MPD's V_SG of pixel 3 moved 0.1 mV: the linearised loads against link.solve_array solved again."""
    c = tt.cond
    vb = photo.bias_vsg(tt)
    levels = [c["edge_background"]] * 8 + [c["mc_step"]] * 8
    w = mc.workload(tt, levels, vb)
    fr = {lv: supply.mn3(tt, photo.state(tt, lv, vsg_bias=vb)["vc"]) for lv in set(levels)}
    i_mpd = [fr[lv]["i"] for lv in levels]
    v_sg = np.array([fr[lv]["v_sg"] for lv in levels])
    base = link.solve_array(tt, i_mpd, v_sg)["i_out"]
    dv = 1e-4
    moved = v_sg.copy()
    moved[3] += dv
    i_moved = list(i_mpd)
    i_moved[3] = float(tt.op("MPD", moved[3], moved[3], 0.0)["id"])
    nonlinear = (link.solve_array(tt, i_moved, moved)["i_out"] - base) / dv
    vdd, vref = tt.vdd, c["vref"]
    o2 = tt.op("MP2", v_sg, vdd - w["v_xs"], 0.0)
    o1 = tt.op("MN1", w["v_xs"], w["v_xs"], 0.0)
    o3 = tt.op("MP3", v_sg, np.full(16, vdd - vref), 0.0)
    on = tt.op("MN2", w["v_xs"], np.full(16, vref), 0.0)
    m = 0.5 * (w["v_xs"][:-1] + w["v_xs"][1:])
    g, dg = link.link_slope(tt, m)
    loads = mc.ladder_loads(o2["gm"], o2["gds"], o2["id"], o1["gm"], o1["gds"], o1["id"], o3["gm"], o3["id"],
                            on["gm"], on["id"], g, dg, -np.diff(w["v_xs"]))
    linear = loads["vsg"][:, 3]
    assert np.allclose(linear, nonlinear, rtol=0.02, atol=0.02 * np.max(np.abs(nonlinear)))
    assert linear[3] > 0 and linear[2] < 0 and linear[4] < 0


def test_scaled_cell_carries_its_factor(tt):
    s = mc.scaled(tt, {"MN3": 1.05})
    a, b = tt.op("MN3", 0.9, 1.5, 0.0), s.op("MN3", 0.9, 1.5, 0.0)
    assert math.isclose(b["id"], 1.05 * a["id"], rel_tol=1e-12) and math.isclose(b["gm"], 1.05 * a["gm"], rel_tol=1e-12)
    assert s.op("MPD", 1.0, 1.0)["id"] == tt.op("MPD", 1.0, 1.0)["id"]
    # the same current needs less gate drive in the stronger device
    assert s.vgs("MN3", a["id"], 1.5) < 0.9 and math.isclose(s.vgs("MN3", b["id"], 1.5), 0.9, abs_tol=1e-5)
    assert s.cache is not tt.cache


def test_front_slopes_against_hand_sums(tt):
    """MPD's V_SG moves by e / (gm/ID)_MPD for MPD's own error (less the small gds of MN3) and by the
    same with the other sign for MN3's; a photoreceptor error moves V_C, which MN3 turns into current."""
    f = mc.front(tt, tt.cond["edge_background"], photo.bias_vsg(tt))
    o = tt.op("MPD", f["v_sg"], f["v_sg"], 0.0)
    hand = f["i_mn3"] / (o["gm"] + o["gds"])
    assert math.isclose(-f["dvsg"]["MPD"], hand, rel_tol=0.05)
    assert math.isclose(f["dvsg"]["MN3"], hand, rel_tol=0.05)
    # MF1 stronger: V_C falls, so MN3 sinks less and MPD's V_SG falls; MA1 stronger: V_PD and V_C fall
    assert f["dvsg"]["MF1"] < 0 and f["dvsg"]["MA1"] < 0 and f["dvsg"]["MB1"] > 0
    assert all(s > 0 for s in f["sigma"].values())


@pytest.mark.parametrize("p7, p8", [(14.0, -13.0), (13.0, -14.0)])
def test_ratio_takes_the_larger_boundary_pixel_in_both_orders(p7, p8):
    dev = np.zeros(16)
    dev[7], dev[8], dev[3] = p7, p8, 0.5
    col = np.zeros(16)
    col[3] = 1.0
    bigger = 7 if abs(p7) > abs(p8) else 8
    peak_col = np.zeros(16)
    peak_col[bigger] = 2.0
    r = mc.ratio_sigma(dev, [("a", col), ("b", peak_col)], (3,))
    assert r["peak"] == 14.0
    assert math.isclose(r[3]["a"], 1 / 14)
    # the peak's own error enters as dev_3 / peak^2, with the peak's sign
    assert math.isclose(r[3]["b"], 0.5 * 2.0 / 14 ** 2)
    other = np.zeros(16)
    other[15 - bigger] = 2.0
    assert mc.ratio_sigma(dev, [("b", other)], (3,))[3]["b"] == 0.0


def test_ratio_refuses_a_zero_peak():
    with pytest.raises(EquationError, match="edge peak is zero"):
        mc.ratio_sigma(np.zeros(16), [("a", np.ones(16))], (3,))


@pytest.mark.parametrize("key, bad", [("zt", float("nan")), ("zt", -1e5), ("offset_sigma", -1e-6),
                                      ("vb_sigma_v", float("inf")), ("offset_sys", "0")])
def test_array_sigma_refuses_garbled_inputs(tt, key, bad):
    args = dict(zt=1e5, offset_sys=0.0, offset_sigma=8e-4, vb_sigma_v=5e-3)
    args[key] = bad
    with pytest.raises(EquationError):
        mc.array_sigma(tt, **args)


@pytest.fixture(scope="module")
def tt_sigma(tt):
    return mc.array_sigma(tt, zt=1e5, offset_sys=0.0, offset_sigma=8e-4, vb_sigma_v=5e-3)


def test_mirrored_workload_is_the_mirror_image(tt_sigma):
    r = tt_sigma
    assert math.isclose(r["flat_dark_over_edge"], r["flat_dark_over_edge_left"], rel_tol=1e-6)
    assert math.isclose(r["flat_bright_over_edge"], r["flat_bright_over_edge_left"], rel_tol=1e-6)
    assert np.allclose(r["sigma_dev_mv"]["right"], r["sigma_dev_mv"]["left"][::-1], rtol=1e-6)


def test_groups_add_to_the_total(tt_sigma):
    for fig in mc.FIGURES:
        parts = [g[fig] for g in tt_sigma["groups"].values() if fig in g]
        assert math.isclose(math.sqrt(sum(p * p for p in parts)), tt_sigma[fig], rel_tol=1e-9)


def test_every_device_group_has_a_part(tt_sigma):
    from thalamsize.equations.mismatch import CELL_GROUPS, TILE_GROUPS
    assert set(tt_sigma["groups"]) == set(TILE_GROUPS) | set(CELL_GROUPS)
    assert all(tt_sigma["groups"]["switch"][fig] == 0.0 for fig in mc.FIGURES)


def test_converter_offset_alone_against_a_hand_sum(tt):
    """With a converter of this offset sigma and nothing else, pixel 3's sigma is sigma_os (1 - dev_3 /
    peak) / peak: the offset moves the flat pixel and the peak alike."""
    r = mc.array_sigma(tt, zt=1e5, offset_sys=0.0, offset_sigma=1e-3, vb_sigma_v=0.0)
    dev = np.array(r["dev_mv"]["right"]) / 1000
    peak = r["edge_peak_mv"] / 1000
    p = 7 if abs(dev[7]) >= abs(dev[8]) else 8
    hand = 1e-3 * abs(1 - dev[3] / peak * math.copysign(1, dev[p])) / peak
    assert math.isclose(r["groups"]["converter"]["flat_dark_over_edge"], hand, rel_tol=1e-9)
