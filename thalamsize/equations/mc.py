"""The Monte Carlo rows of col_array16 predicted: each device's Pelgrom error in every pixel carried
through the linearised 16-pixel ladder to the flat outputs over the edge peak."""
from __future__ import annotations

import copy
import math

import numpy as np

from . import EquationError, Tile, bias, iv, link, mismatch, photo, supply
from .mismatch import TILE_GROUPS

FIGURES = ("flat_dark_over_edge", "flat_bright_over_edge", "flat_dark_over_edge_left", "flat_bright_over_edge_left")
DARK_PIXEL, BRIGHT_PIXEL = 3, 12
FRONT = ("MF1", "MA1", "MB1", "MN3", "MPD")
BIAS_DEVICES = ("MBN1", "MBN2", "MBP1", "MBP2")
# on at the operating point, they pass V_C and the output current with no dc current of their own
# that their mismatch moves, so their part is zero (run MG1: under 5e-5)
ZERO_GROUPS = ("switch",)
# relative current step of the central differences through the photoreceptor and the bias cell
REL_STEP = 0.01


class _Scaled:
    """A cell whose devices carry `scale` times their tables' current at the same terminal voltages."""
    scale: dict

    def op(self, name, vgs, vds, vbs=0.0, **kw):
        o = super().op(name, vgs, vds, vbs, **kw)
        k = self.scale.get(name, 1.0)
        return {key: (v * k if key in ("id", "gm", "gds", "gmb") else v) for key, v in o.items()}

    def vgs(self, name, current, vds, vbs=0.0):
        return super().vgs(name, current / self.scale.get(name, 1.0), vds, vbs)


def scaled(cell: Tile, scale: dict[str, float]) -> Tile:
    """A copy of `cell` (a Tile or a BiasCell) with each named device's current times its factor."""
    out = copy.copy(cell)
    out.__class__ = type(f"Scaled{type(cell).__name__}", (_Scaled, type(cell)), {})
    out.scale = dict(scale)
    out.cache = {}
    return out


def _front_vsg(tile: Tile, iph: float, vb: float) -> float:
    st = photo.state(tile, iph, vsg_bias=vb)
    return supply.mn3(tile, st["vc"])["v_sg"]


def front(tile: Tile, iph: float, vb: float) -> dict:
    """A pixel's photoreceptor, MN3 and MPD at photocurrent iph (A), MB1's V_SG vb (V): MN3's current
    and MPD's V_SG, each front device's one-sigma current error at its own bias (sigma) and the
    slope of MPD's V_SG in it (dvsg, V per unit relative error), and the slope in vb."""
    vdd = tile.vdd
    st = photo.state(tile, iph, vsg_bias=vb)
    m = supply.mn3(tile, st["vc"])
    bias_at = {"MF1": (st["vgs_mf1"], vdd - st["vpd"], st["vpd"]),
               "MA1": (st["vpd"], st["vc"], 0.0),
               "MB1": (vb, vdd - st["vc"], 0.0),
               "MN3": (st["vc"], m["vds"], 0.0),
               "MPD": (m["v_sg"], m["v_sg"], 0.0)}
    sigma, dvsg = {}, {}
    for name in FRONT:
        sigma[name] = mismatch.device_sigma(tile, name, *bias_at[name])["total"]
        hi = _front_vsg(scaled(tile, {name: 1 + REL_STEP}), iph, vb)
        lo = _front_vsg(scaled(tile, {name: 1 - REL_STEP}), iph, vb)
        dvsg[name] = (hi - lo) / (2 * REL_STEP)
    dv = REL_STEP * vb
    dvb = (_front_vsg(tile, iph, vb + dv) - _front_vsg(tile, iph, vb - dv)) / (2 * dv)
    return {"i_mn3": m["i"], "v_sg": m["v_sg"], "vc": st["vc"], "sigma": sigma, "dvsg": dvsg, "dvsg_dvb": dvb}


def vb_sigma(cell: bias.BiasCell) -> dict[str, float]:
    """One-sigma error of MBP2's V_SG, the V_SG every tile's MB1 sees (V), from each MOS device of
    the bias cell at its running state, by device, and their root-sum-square (total). RB's own
    mismatch is not in it."""
    op = bias.operating_point(cell)
    vdd = cell.vdd
    bias_at = {"MBN1": (op["v_nx"], op["v_nx"], 0.0),
               "MBN2": (op["v_nx"] - op["v_nr"], vdd - op["v_sg"] - op["v_nr"], op["v_nr"]),
               "MBP1": (op["v_sg"], vdd - op["v_nx"], 0.0),
               "MBP2": (op["v_sg"], op["v_sg"], 0.0)}
    parts = {}
    for name in BIAS_DEVICES:
        s = mismatch.device_sigma(cell, name, *bias_at[name])["total"]
        hi = bias.operating_point(scaled(cell, {name: 1 + REL_STEP}))["v_sg"]
        lo = bias.operating_point(scaled(cell, {name: 1 - REL_STEP}))["v_sg"]
        parts[name] = s * (hi - lo) / (2 * REL_STEP)
    return {**parts, "total": math.sqrt(sum(v * v for v in parts.values()))}


def ladder_loads(gm_mp2, gds_mp2, i_mp2, gm_mn1, gds_mn1, i_mn1, gm_mp3, i_mp3, gm_mn2, i_mn2,
                 g_link, dg_link, step) -> dict[str, np.ndarray]:
    """Each pixel's output current's change (A, rows) per unit change of each pixel's cause (columns):
    vsg (MPD's V_SG, per V), mp2, mn1, mp3, mn2 (each device's relative current error) and link
    (each link's relative conductance error), about a solved ladder with these small-signal figures
    at every node (S, A) and link (S, S/V, V_i - V_(i+1))."""
    gm_mn2 = np.asarray(gm_mn2, dtype=float)
    jac = link.ladder_jacobian(-np.asarray(gds_mp2), np.asarray(gm_mn1) + np.asarray(gds_mn1),
                               np.asarray(g_link), np.asarray(dg_link), np.asarray(step))
    inv = np.linalg.inv(jac)
    # an injection f into the KCL residuals moves the nodes by -inv f, and the outputs by gm_MN2 inv f
    through = gm_mn2[:, None] * inv
    n = len(gm_mn2)
    cut = np.zeros((n, n - 1))
    for k, (g, d) in enumerate(zip(g_link, step)):
        cut[k, k] = -g * d
        cut[k + 1, k] = g * d
    return {"vsg": np.diag(gm_mp3) + through * np.asarray(gm_mp2),
            "mp2": through * np.asarray(i_mp2),
            "mn1": -through * np.asarray(i_mn1),
            "mp3": np.diag(i_mp3),
            "mn2": -np.diag(i_mn2),
            "link": through @ cut}


def workload(tile: Tile, levels: list[float], vb: float) -> dict:
    """The ladder at one photocurrent a pixel (A, 16 values) and each cause's column of output current
    (A per sigma) with its group: a list of (group, 16-vector)."""
    vdd, vref = tile.vdd, tile.cond["vref"]
    fronts = {lv: front(tile, lv, vb) for lv in set(levels)}
    fr = [fronts[lv] for lv in levels]
    sol = link.solve_array(tile, [f["i_mn3"] for f in fr], [f["v_sg"] for f in fr])
    v, v_sg = sol["v_xs"], np.array([f["v_sg"] for f in fr])
    o2 = tile.op("MP2", v_sg, vdd - v, 0.0)
    o1 = tile.op("MN1", v, v, 0.0)
    o3 = tile.op("MP3", v_sg, np.full_like(v, vdd - vref), 0.0)
    on = tile.op("MN2", v, np.full_like(v, vref), 0.0)
    m = 0.5 * (v[:-1] + v[1:])
    g, dg = link.link_slope(tile, m)
    loads = ladder_loads(o2["gm"], o2["gds"], o2["id"], o1["gm"], o1["gds"], o1["id"], o3["gm"], o3["id"],
                         on["gm"], on["id"], g, dg, sol["step"])
    columns: list[tuple[str, np.ndarray]] = []
    for j, f in enumerate(fr):
        for name in FRONT:
            columns.append((_group(name), loads["vsg"][:, j] * f["dvsg"][name] * f["sigma"][name]))
    for j in range(len(v)):
        for name, key, vgs, vds in (("MP2", "mp2", v_sg[j], vdd - v[j]), ("MN1", "mn1", v[j], v[j]),
                                    ("MP3", "mp3", v_sg[j], vdd - vref), ("MN2", "mn2", v[j], vref)):
            s = mismatch.device_sigma(tile, name, vgs, vds, 0.0)["total"]
            columns.append((_group(name), loads[key][:, j] * s))
    for k in range(len(m)):
        ga, gb = (float(link._source_g(tile, name, m[k], link.VDS_LIN, None)) for name in link.LINK)
        for name, share in ((link.LINK[0], gb / (ga + gb)), (link.LINK[1], ga / (ga + gb))):
            s = mismatch.device_sigma(tile, name, m[k], link.VDS_LIN, 0.0)["total"]
            columns.append((_group(name), loads["link"][:, k] * share * s))
    common = np.array([f["dvsg_dvb"] for f in fr])
    return {"i_out": sol["i_out"], "v_xs": v, "columns": columns, "vb_column": loads["vsg"] @ common}


def _group(device: str) -> str:
    for group, names in TILE_GROUPS.items():
        if device in names:
            return group
    raise EquationError(f"{device} is in no device group")


def ratio_sigma(dev, columns, pixels) -> dict:
    """Sigma of dev_k / edge peak at each of `pixels` (k), by group: dev is the 16 mean deviations
    (V), columns (group, 16-vector of V per sigma). The peak is the larger of pixels 7 and 8 at the
    mean, its change taken with its sign."""
    dev = np.asarray(dev, dtype=float)
    p = max(link.BOUNDARY, key=lambda k: abs(dev[k]))
    peak = abs(dev[p])
    if peak == 0:
        raise EquationError("the predicted edge peak is zero")
    sign = math.copysign(1.0, dev[p])
    out = {k: {} for k in pixels}
    for group, col in columns:
        col = np.asarray(col, dtype=float)
        for k in pixels:
            r = (col[k] - dev[k] / peak * sign * col[p]) / peak
            out[k][group] = out[k].get(group, 0.0) + r * r
    return {k: {grp: math.sqrt(v) for grp, v in parts.items()} for k, parts in out.items()} | {"peak": peak}


def array_sigma(tile: Tile, zt: float, offset_sys: float, offset_sigma: float, vb_sigma_v: float) -> dict:
    """The four Monte Carlo figures' predicted sigma with each group's part, from the tile (its bias
    set), the converter's transimpedance zt (ohm), systematic offset and offset sigma (V), and the
    sigma of MB1's shared V_SG (V). Returns FIGURES -> sigma, groups -> group -> FIGURES -> part,
    edge_peak_mv, dev_mv and sigma_dev_mv (right and left, 16 each)."""
    for name, x in (("zt", zt), ("offset_sys", offset_sys), ("offset_sigma", offset_sigma), ("vb_sigma", vb_sigma_v)):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise EquationError(f"{name} = {x!r} is not a finite number")
    if zt <= 0 or offset_sigma < 0 or vb_sigma_v < 0:
        raise EquationError(f"zt {zt!r} must be above zero and the sigmas {offset_sigma!r}, {vb_sigma_v!r} not below")
    c = tile.cond
    n = link.N_PIXELS
    vb = photo.bias_vsg(tile)
    dark, bright = c["edge_background"], c["mc_step"]
    cases = {"right": [dark] * (n // 2) + [bright] * (n // 2), "left": [bright] * (n // 2) + [dark] * (n // 2)}
    pixels = {"right": (DARK_PIXEL, BRIGHT_PIXEL), "left": (n - 1 - DARK_PIXEL, n - 1 - BRIGHT_PIXEL)}
    names = {"right": FIGURES[:2], "left": FIGURES[2:]}
    out = {"groups": {}, "dev_mv": {}, "sigma_dev_mv": {}}
    for side, levels in cases.items():
        w = workload(tile, levels, vb)
        dev = offset_sys - zt * w["i_out"]
        columns = [(grp, -zt * col) for grp, col in w["columns"]]
        columns.append(("converter", np.full(n, offset_sigma)))
        columns.append(("bias", -zt * w["vb_column"] * vb_sigma_v))
        r = ratio_sigma(dev, columns, pixels[side])
        total = np.sqrt(sum(np.asarray(col) ** 2 for _, col in columns))
        out["dev_mv"][side] = (1000 * dev).tolist()
        out["sigma_dev_mv"][side] = (1000 * total).tolist()
        if side == "right":
            out["edge_peak_mv"] = 1000 * r["peak"]
        for fig, k in zip(names[side], pixels[side]):
            out[fig] = math.sqrt(sum(v * v for v in r[k].values()))
            for grp, v in r[k].items():
                out["groups"].setdefault(grp, {})[fig] = v
    for grp in ZERO_GROUPS:
        out["groups"][grp] = {fig: 0.0 for fig in FIGURES}
    return out


def from_parts(tile: Tile, cell: bias.BiasCell, conv: dict) -> dict:
    """array_sigma from the tile (its bias set), the bias cell and the converter's prediction."""
    for key in ("zt", "offset_sys_v", "offset_sigma_v"):
        if key not in conv:
            raise EquationError(f"the converter's prediction has no '{key}'")
    vbs = vb_sigma(cell)
    out = array_sigma(tile, conv["zt"], conv["offset_sys_v"], conv["offset_sigma_v"], vbs["total"])
    out["vb_sigma_mv"] = 1000 * vbs["total"]
    return out


def predict(corner, sizes_path, spec_path, tables_dir, bias_sizes, iv_sizes) -> dict:
    """array_sigma at `corner` from the committed sizes of the tile, the bias cell and the converter."""
    from .post import predicted_tile

    tile, _ = predicted_tile(corner, sizes_path, spec_path, tables_dir, bias_sizes)
    cell = bias.BiasCell.load(corner, bias_sizes, tables_dir)
    conv = iv.predict(corner, iv_sizes, spec_path, tables_dir, bias_sizes, sizes_path)
    try:
        return from_parts(tile, cell, conv)
    except EquationError as e:
        raise EquationError(f"{corner.name}: {e}") from None
