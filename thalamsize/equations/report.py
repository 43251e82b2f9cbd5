"""`thalamsize predict`: every figure of the equation layer at every corner, as tables and JSON."""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import sizes, specification, tables
from . import SIZES, SPEC, TABLES, Corner, EquationError, Tile, read_corners
from . import bias, iv, link, mc, mismatch, photo, supply
from .post import predicted_tile

JSON = "build/sizes/predicted.json"
FAULT_NF = 1  # link_w_div10 keeps one finger of ten


def _refused(fn, *args, **kw):
    try:
        return fn(*args, **kw)
    except (EquationError, tables.TableError) as e:
        return {"refused": str(e)}


def predict_corner(tile: Tile, cell: dict | None = None) -> dict:
    """Every prediction at the tile's corner; `cell` is bias.tile_bias there, whose I_ref the tile's
    bias must be."""
    c = tile.corner
    bg, steps = tile.cond["edge_background"], tile.cond["edge_steps"]
    out: dict = {"corner": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp, "res": c.res,
                 "tile_bias": tile.bias}
    if cell is not None:
        out["bias"] = cell
    out["photo"] = photo.slopes(tile)
    out["supply"] = supply.idd_on(tile)
    flat = supply.flat_error(tile, bg)
    out["flat_dark"] = flat
    vref = tile.cond["vref"]
    out["sigma_mn1_mn2_dark"] = mismatch.mirror_sigma(tile, "MN1", "MN2", flat["i_mp2"], vref)
    out["sigma_mpd_mp3_dark"] = mismatch.mirror_sigma(tile, "MPD", "MP3", flat["i_mn3"], tile.vdd - vref)
    nf = tile.device(link.LINK[0]).nf
    out["link"] = {"nf": nf, "fault_nf": FAULT_NF,
                   "g_pair_dark": link.pair_conductance(tile, flat["v_xs"]),
                   "g_pair_dark_fault": link.pair_conductance(tile, flat["v_xs"], FAULT_NF),
                   "g_mn1_dark": link.diode_conductance(tile, "MN1", flat["i_mp2"])}
    edges = {}
    for s in steps:
        m_b = supply.mn3(tile, photo.vc(tile, s))
        name = specification.level_name(s)
        for label, n in (("drawn", None), ("fault", FAULT_NF)):
            r = _refused(link.edge_prediction, tile, flat["i_mn3"], flat["v_sg"], m_b["i"], m_b["v_sg"], nf=n)
            edges[f"{name}_{label}"] = r
    out["edge"] = edges
    # Monte Carlo rows, flat sigma over the edge peak
    mc_step = tile.cond["mc_step"]
    bright = supply.flat_error(tile, mc_step)
    sd, sb = mismatch.flat_sigma(tile, flat), mismatch.flat_sigma(tile, bright)
    e = edges[f"{specification.level_name(mc_step)}_drawn"]
    out["mc"] = {"step": mc_step, "sigma_flat_dark": sd["sigma"], "sigma_flat_bright": sb["sigma"],
                 "flat_bright": bright}
    if "refused" in e:
        out["mc"].update(refused=e["refused"])
    else:
        out["mc"].update(edge_peak=e["edge_peak"], dark_over_edge=sd["sigma"] / e["edge_peak"],
                         bright_over_edge=sb["sigma"] / e["edge_peak"])
    return out


def _one(args) -> dict:
    corner, sizes_path, spec_path, tables_dir, bias_sizes, iv_sizes = args
    tile, cell = predicted_tile(corner, sizes_path, spec_path, tables_dir, bias_sizes)
    out = predict_corner(tile, cell)
    if iv_sizes is not None:
        out["iv"] = _refused(iv.predict, corner, iv_sizes, spec_path, tables_dir, bias_sizes, sizes_path)
        out["mc_array"] = ({"refused": "no converter prediction"} if "refused" in out["iv"]
                           else _refused(lambda: mc.from_parts(
                               tile, bias.BiasCell.load(corner, bias_sizes, tables_dir), out["iv"])))
    return out


def predict(corners: list[Corner], sizes_path=SIZES, spec_path=SPEC, tables_dir=TABLES, jobs: int = 1,
            bias_sizes=bias.SIZES, iv_sizes=iv.SIZES) -> list[dict]:
    """predict_corner at each corner, with col_iv's figures (iv.predict) unless iv_sizes is None, in
    the given order, `jobs` corners at once."""
    work = [(c, sizes_path, spec_path, tables_dir, bias_sizes, iv_sizes) for c in corners]
    if jobs <= 1:
        return [_one(w) for w in work]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(_one, work))


def _fmt(r: dict, key: str = "edge_ratio", digits: int = 2) -> str:
    if "refused" in r:
        return "refused"
    return f"{r[key]:.{digits}f}"


def markdown(results: list[dict], steps: list[float]) -> str:
    """Three tables: the bias cell; the photoreceptor, supply and mirrors; the link and the edge ratios."""
    z = ["| corner | RB (Mohm) | I_ref (nA) | VBP (V) | V_NX (V) | V_NR (mV) | ibias, a tile's MB1 at the background (nA) |",
         "|---|---|---|---|---|---|---|"]
    for r in results:
        b = r.get("bias")
        if b is not None:
            z.append(f"| {r['corner']} | {b['r'] / 1e6:.4f} | {1e9 * b['i_ref']:.2f} | {b['vbp']:.3f} | {b['v_nx']:.3f} | "
                     f"{1e3 * b['v_nr']:.1f} | {1e9 * b['i_mb1']:.2f} |")
    a = ["| corner | slope per decade (mV) | V_C max (V) | idd_on (uA) | copies | flat I_out dark (nA) | "
         "flat / I_MN3 | sigma MN1/MN2 dark (%) | sigma MPD/MP3 dark (%) | sigma flat dark (nA) | "
         "mc_flat_dark | mc_flat_bright |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        s, p, f, mc = r["photo"], r["supply"], r["flat_dark"], r["mc"]
        ratios = ("refused | refused" if "refused" in mc else
                  f"{mc['dark_over_edge']:.2f} | {mc['bright_over_edge']:.2f}")
        a.append(f"| {r['corner']} | {', '.join(f'{x:.1f}' for x in s['slope_mv'])} | {p['vc']:.3f} | "
                 f"{1e6 * p['idd']:.3f} | {p['copies']:.3f} | {1e9 * f['i_out']:.2f} | {f['frac']:+.2%} | "
                 f"{100 * r['sigma_mn1_mn2_dark']['sigma']:.2f} | {100 * r['sigma_mpd_mp3_dark']['sigma']:.2f} | "
                 f"{1e9 * mc['sigma_flat_dark']:.2f} | {ratios} |")
    names = [specification.level_name(s) for s in steps]
    b = ["| corner | V_XS dark (V) | g link dark (nS) | g MN1 dark (nS) | space constant (px) | "
         + " | ".join(f"edge ratio {n}" for n in names) + " | "
         + " | ".join(f"{n}, link W/10" for n in names) + " |",
         "|---|---|---|---|---|" + "---|" * (2 * len(names))]
    for r in results:
        L, f = r["link"], r["flat_dark"]
        sc = next((e["space_constant"] for e in r["edge"].values() if "refused" not in e), float("nan"))
        b.append(f"| {r['corner']} | {f['v_xs']:.3f} | {1e9 * L['g_pair_dark']:.0f} | {1e9 * L['g_mn1_dark']:.0f} | "
                 f"{sc:.2f} | " + " | ".join(_fmt(r["edge"][f"{n}_drawn"]) for n in names) + " | "
                 + " | ".join(_fmt(r["edge"][f"{n}_fault"]) for n in names) + " |")
    refusals = [f"- {r['corner']}, {k}: {e['refused']}" for r in results for k, e in r["edge"].items() if "refused" in e]
    refusals += [f"- {r['corner']}, iv: {r['iv']['refused']}" for r in results if "refused" in r.get("iv", {})]
    text = "\n".join(z) + "\n\n" + "\n".join(a) + "\n\n" + "\n".join(b)
    v = ["| corner | RF (kohm) | zt (kohm) | A0 (dB) | fc (MHz) | PM (deg) | t_fall (ns) | t_rise (ns) | slew (V/us) | "
         "swing (V) | bound (uA) | offset (uV) | sigma (uV) | I_DD (uA) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        f = r.get("iv")
        if f is not None and "refused" not in f:
            v.append(f"| {r['corner']} | {f['r_f'] / 1e3:.2f} | {f['zt'] / 1e3:.2f} | {f['a0_db']:.1f} | {f['fc_hz'] / 1e6:.2f} | "
                     f"{f['pm_deg']:.1f} | {f['t_fall_ns']:.0f} | {f['t_rise_ns']:.0f} | {f['slew_v_per_us']:.1f} | "
                     f"{f['vout_low_v']:.2f} to {f['vout_high_v']:.2f} | {1e6 * f['i_bus_bound']:.2f} | "
                     f"{1e6 * f['offset_sys_v']:.1f} | {1e6 * f['offset_sigma_v']:.0f} | {1e6 * f['idd_a']:.1f} |")
    if len(v) > 2:
        text += "\n\n" + "\n".join(v)
    groups = list(mismatch.TILE_GROUPS) + list(mismatch.CELL_GROUPS)
    m = ["| corner | mc_flat_dark / mc_flat_bright through the ladder | " + " | ".join(groups) + " |",
         "|---|---|" + "---|" * len(groups)]
    for r in results:
        f = r.get("mc_array")
        if f is None:
            continue
        if "refused" in f:
            m.append(f"| {r['corner']} | refused |" + " |" * len(groups))
            continue
        parts = [f["groups"].get(g) for g in groups]
        m.append(f"| {r['corner']} | {f['flat_dark_over_edge']:.3f} / {f['flat_bright_over_edge']:.3f} | "
                 + " | ".join("not predicted" if p is None else
                              f"{p['flat_dark_over_edge']:.3f} / {p['flat_bright_over_edge']:.3f}" for p in parts) + " |")
    if len(m) > 2:
        text += "\n\n" + "\n".join(m)
    refusals += [f"- {r['corner']}, mc through the ladder: {r['mc_array']['refused']}" for r in results
                 if "refused" in r.get("mc_array", {})]
    if refusals:
        text += "\n\nRefused:\n" + "\n".join(refusals)
    return text


def _plain(x):
    """JSON-safe copies of numpy values."""
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if hasattr(x, "tolist"):
        return x.tolist()
    return x


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="thalamsize predict", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="a corner of the specification (default: all), repeatable")
    ap.add_argument("--sizes", default=SIZES)
    ap.add_argument("--bias-sizes", default=bias.SIZES)
    ap.add_argument("--iv-sizes", default=iv.SIZES)
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--tables", default=TABLES)
    ap.add_argument("--json", default=JSON)
    ap.add_argument("--jobs", type=int, default=min(11, os.cpu_count() or 1), help="corners at once")
    args = ap.parse_args(argv)
    try:
        known = read_corners(args.spec)
        names = args.corner or list(known)
        bad = [n for n in names if n not in known]
        if bad:
            raise EquationError(f"corner(s) {', '.join(bad)} not in the specification: {', '.join(known)}")
        steps = specification.load(args.spec).conditions["edge_steps"]
        results = predict([known[n] for n in names], args.sizes, args.spec, args.tables, max(1, args.jobs),
                          args.bias_sizes, args.iv_sizes)
    except (EquationError, tables.TableError, sizes.SizesError, specification.SpecError) as e:
        print(f"thalamsize predict: {e}", file=sys.stderr)
        return 2
    out = Path(args.json)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"generated_by": "thalamsize predict", "sizes": str(args.sizes),
                               "bias_sizes": str(args.bias_sizes), "iv_sizes": str(args.iv_sizes), "spec": str(args.spec),
                               "tables": str(args.tables), "corners": _plain(results)}, indent=1) + "\n")
    print(markdown(results, steps))
    print(f"\nwrote {out}")
    return 0
