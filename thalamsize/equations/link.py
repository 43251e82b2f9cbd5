"""The horizontal link (MP4A and MP4B in series) and the 16-pixel ladder of col_array16."""
from __future__ import annotations

import math

import numpy as np

from . import EquationError, Tile

LINK = ("MP4A", "MP4B")
VDS_LIN = 0.05     # the tables' lowest V_DS: where the source transconductance is read
VDS_CHECK = 0.3    # the next V_DS of the tables: where it must agree
FLAT_LIMIT = 0.05  # largest relative move of gm + gmb + gds between VDS_LIN and VDS_CHECK
N_PIXELS = 16
BOUNDARY = (7, 8)                                  # the two pixels beside the dark/bright boundary
FLAT = (1, 2, 3, 4, 5, 10, 11, 12, 13, 14)         # interior flat pixels (architecture, section 2.4)
LIMIT = 60         # Newton steps of the ladder, at most
MAX_STEP = 0.1     # V, the largest change of a node voltage in one Newton step
STEP_LIMIT = 0.1   # V, the largest XS step across a link that the linearised link is used for
DG_STEP = 0.002    # V, half-width of the central difference of the link conductance's slope
MPD_TOL = 0.02     # how far the given I_MPD may sit from the tables' current of MPD at the given V_SG
# Newton stops when every step is under VTOL and every node's residual under ITOL of its current.
VTOL = 1e-9
ITOL = 1e-7


def _finite_array(name: str, x, n: int | None = None) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise EquationError(f"{name} = {x!r} is not a list of numbers") from None
    if a.ndim != 1 or (n is not None and len(a) != n):
        raise EquationError(f"{name} has shape {a.shape}; {n} values are needed")
    if not np.all(np.isfinite(a)):
        raise EquationError(f"{name} holds a value that is not finite: {a.tolist()}")
    return a


def _finite(name: str, x) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise EquationError(f"{name} = {x!r} is not a number") from None
    if not math.isfinite(v):
        raise EquationError(f"{name} = {x!r} is not finite")
    return v


def _source_g(tile: Tile, name: str, v, vds: float, nf: int | None):
    o = tile.op(name, v, vds, 0.0, nf=nf)
    return np.asarray(o["gm"] + o["gmb"] + o["gds"], dtype=float)


def _pair_g(tile: Tile, v, nf: int | None = None) -> np.ndarray:
    """pair_conductance at each of an array of levels (S)."""
    v = np.atleast_1d(np.asarray(v, dtype=float))
    if not np.all(np.isfinite(v)):
        raise EquationError(f"link level {v.tolist()} is not finite")
    if np.any(v <= 0):
        raise EquationError(f"link level {v.min():g} V: with the gate at 0 V the link's V_SG is the XS "
                            "level, which must be positive")
    if nf is not None and (not isinstance(nf, (int, np.integer)) or isinstance(nf, bool) or nf < 1):
        raise EquationError(f"nf = {nf!r} is not a finger count")
    g = []
    for name in LINK:
        g0 = _source_g(tile, name, v, VDS_LIN, nf)
        g1 = _source_g(tile, name, v, VDS_CHECK, nf)
        if not (np.all(np.isfinite(g0)) and np.all(g0 > 0)):
            raise EquationError(f"{name}: gm + gmb + gds at V_SG {v.tolist()} V is not a positive figure")
        move = np.abs(g1 / g0 - 1.0)
        if np.any(move > FLAT_LIMIT):
            k = int(np.argmax(move))
            raise EquationError(
                f"{name} at V_SG {v[k]:g} V: gm + gmb + gds moves {100 * move[k]:.1f} % between V_DS "
                f"{VDS_LIN:g} and {VDS_CHECK:g} V (limit {100 * FLAT_LIMIT:g} %), so the source "
                "transconductance depends on the drain and is not the channel's conductance at V_DS = 0")
        g.append(g0)
    ga, gb = g
    return ga * gb / (ga + gb)


def pair_conductance(tile: Tile, v_xs: float, nf: int | None = None) -> float:
    """Small-signal conductance (S) between XL and XR of the link pair, both at v_xs (V), the well
    (XM) at v_xs and the gate at 0 V: the series sum of each device's channel conductance at
    V_DS -> 0, read as its source transconductance gm + gmb + gds at V_DS = 0.05 V and V_BS = 0 (the
    module's text gives the method and what it refuses). nf replaces both devices' finger count (the
    planted fault link_w_div10 keeps one of ten)."""
    v = _finite("v_xs", v_xs)
    return float(_pair_g(tile, v, nf)[0])


def diode_conductance(tile: Tile, name: str, current: float) -> float:
    """gm + gds (S) of a diode-connected device (gate on drain, source at bulk) carrying `current` (A),
    at the voltage Tile.diode_vgs finds for it."""
    i = _finite("current", current)
    if i <= 0:
        raise EquationError(f"{name}: a diode current of {i:g} A is not positive")
    v = tile.diode_vgs(name, i)
    o = tile.op(name, v, v, 0.0)
    return float(o["gm"] + o["gds"])


# --- the ladder -------------------------------------------------------------------------------------

def ladder_jacobian(d_src, d_snk, g, dg, d) -> np.ndarray:
    """d KCL residual / d V of the ladder: d_src and d_snk are each node's source and sink slopes,
    g and dg each link's conductance and its slope in the mean level, d = V_i - V_(i+1)."""
    a = g + 0.5 * dg * d                     # d i_link / d V_i
    b = -g + 0.5 * dg * d                    # d i_link / d V_(i+1)
    jac = np.diag(np.asarray(d_src, dtype=float) - np.asarray(d_snk, dtype=float))
    for j in range(len(d)):
        jac[j, j] -= a[j]
        jac[j, j + 1] -= b[j]
        jac[j + 1, j] += a[j]
        jac[j + 1, j + 1] += b[j]
    return jac


def link_slope(tile: Tile, m, nf: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Each link's pair conductance at its mean level m (S) and its slope in m (S/V)."""
    m = np.atleast_1d(np.asarray(m, dtype=float))
    g, hi, lo = np.split(_pair_g(tile, np.concatenate([m, m + DG_STEP, m - DG_STEP]), nf), 3)
    return g, (hi - lo) / (2 * DG_STEP)


def solve_ladder(source, sink, link, v0, lo: float, hi: float, limit: int = LIMIT) -> dict:
    """Node voltages of a chain of nodes, each with a current `source(v)` in and `sink(v)` out and a
    link to the next node carrying g(m) * (V_i - V_(i+1)), m the link's mean level. source and sink
    map the node voltages to (current, d current / dV) arrays; link maps the n - 1 mean levels to
    (g, dg/dm). Newton's method on the tridiagonal Jacobian from v0, each step held to MAX_STEP and
    to [lo, hi], at most `limit` steps; stops when every step is under VTOL and every node's KCL
    residual under ITOL of the larger of its source and sink currents. Returns v, the lateral current
    out of each node, the link conductances and the step count."""
    v = np.array(v0, dtype=float)
    n = len(v)
    for k in range(1, limit + 1):
        i_src, d_src = source(v)
        i_snk, d_snk = sink(v)
        m = 0.5 * (v[:-1] + v[1:])
        g, dg = link(m)
        d = v[:-1] - v[1:]                       # V_i - V_(i+1)
        i_link = g * d                           # from i to i + 1
        lateral = np.zeros(n)
        lateral[:-1] += i_link
        lateral[1:] -= i_link
        f = i_src - i_snk - lateral
        jac = ladder_jacobian(d_src, d_snk, g, dg, d)
        try:
            step = np.linalg.solve(jac, -f)
        except np.linalg.LinAlgError:
            raise EquationError("the ladder's Jacobian is singular") from None
        if not np.all(np.isfinite(step)):
            raise EquationError("the ladder's Newton step is not finite")
        scale = np.maximum(np.abs(i_src), np.abs(i_snk))
        if np.max(np.abs(step)) < VTOL and np.all(np.abs(f) <= ITOL * scale):
            return {"v": v, "lateral": lateral, "g_link": g, "steps": k}
        v = np.clip(v + np.clip(step, -MAX_STEP, MAX_STEP), lo, hi)
    raise EquationError(f"the ladder did not settle within {limit} Newton steps")


def solve_array(tile: Tile, i_mpd, v_sg, nf: int | None = None) -> dict:
    """The 16 XS levels of col_array16 and each pixel's output current, from each pixel's MPD current
    i_mpd (A, = MN3's) and MPD's diode V_SG v_sg (V): KCL at XS_i, I_MP2(V_SG,i, VDD - V_XS,i) =
    I_MN1(V_XS,i) + the current out through the links, the links linearised (the module's text says
    how and why). Then I_out,i = I_MP3(V_SG,i, VDD - VREF) - I_MN2(V_XS,i, VREF). nf replaces MP4A's
    and MP4B's finger count. i_mpd is held to the tables' MPD current at v_sg within MPD_TOL (2 %) and
    starts each node at MN1's diode voltage at that current. Returns v_xs, i_out, i_mp2, i_mn1, i_mp3, i_mn2 (arrays),
    g_link and step (each link's conductance and V_XS,i - V_XS,i+1), and the Newton step count."""
    i_mpd = _finite_array("i_mpd", i_mpd, N_PIXELS)
    v_sg = _finite_array("v_sg", v_sg, N_PIXELS)
    if np.any(i_mpd <= 0) or np.any(v_sg <= 0):
        raise EquationError("i_mpd and v_sg must be positive at every pixel")
    vdd = tile.vdd
    vref = _finite("the specification's vref", tile.cond.get("vref"))
    if not VDS_LIN <= vref <= vdd - VDS_LIN:
        raise EquationError(f"vref = {vref:g} V leaves MN2 or MP3 outside the tables' V_DS at VDD {vdd:g} V")
    i_mpd_tab = np.asarray(tile.op("MPD", v_sg, v_sg, 0.0)["id"], dtype=float)
    off = np.abs(i_mpd / i_mpd_tab - 1.0)
    if np.any(off > MPD_TOL):
        k = int(np.argmax(off))
        raise EquationError(f"pixel {k}: i_mpd {i_mpd[k]:g} A is {100 * off[k]:.1f} % from MPD's "
                            f"{i_mpd_tab[k]:g} A at V_SG {v_sg[k]:g} V (limit {100 * MPD_TOL:g} %)")
    start = {float(i): tile.diode_vgs("MN1", float(i)) for i in set(i_mpd.tolist())}
    v0 = np.array([start[float(i)] for i in i_mpd])

    def source(v):
        o = tile.op("MP2", v_sg, vdd - v, 0.0)
        return np.asarray(o["id"], dtype=float), -np.asarray(o["gds"], dtype=float)

    def sink(v):
        o = tile.op("MN1", v, v, 0.0)
        return np.asarray(o["id"], dtype=float), np.asarray(o["gm"] + o["gds"], dtype=float)

    sol = solve_ladder(source, sink, lambda m: link_slope(tile, m, nf), v0, lo=VDS_LIN, hi=vdd - VDS_LIN)
    v = sol["v"]
    step = v[:-1] - v[1:]
    if np.max(np.abs(step)) > STEP_LIMIT:
        k = int(np.argmax(np.abs(step)))
        raise EquationError(f"link {k}-{k + 1}: an XS step of {1000 * step[k]:.1f} mV, over the "
                            f"{1000 * STEP_LIMIT:g} mV to which the linearised link was measured")
    i_mp2 = np.asarray(tile.op("MP2", v_sg, vdd - v, 0.0)["id"], dtype=float)
    i_mn1 = np.asarray(tile.op("MN1", v, v, 0.0)["id"], dtype=float)
    i_mp3 = np.asarray(tile.op("MP3", v_sg, vdd - vref, 0.0)["id"], dtype=float)
    i_mn2 = np.asarray(tile.op("MN2", v, np.full_like(v, vref), 0.0)["id"], dtype=float)
    return {"v_xs": v, "i_out": i_mp3 - i_mn2, "i_mp2": i_mp2, "i_mn1": i_mn1, "i_mp3": i_mp3,
            "i_mn2": i_mn2, "g_link": sol["g_link"], "step": step, "steps": sol["steps"]}


# --- figures ----------------------------------------------------------------------------------------

def edge_ratio(dev) -> float:
    """edge_ratio_* of the architecture (section 2.4, "Figures") on 16 output deviations from VREF
    (or output currents, to which they are proportional), pixels 0-7 dark and 8-15 bright: the larger
    magnitude of pixels 7 and 8 over the largest magnitude among pixels 1-5 and 10-14. A wrong length,
    an entry that is not finite, or a zero flat deviation is refused."""
    d = _finite_array("the output deviations", dev, N_PIXELS)
    peak = max(abs(d[k]) for k in BOUNDARY)
    flat = max(abs(d[k]) for k in FLAT)
    if flat == 0:
        raise EquationError("every interior flat deviation is zero: the edge ratio has no denominator")
    return float(peak / flat)


def decay_ratio(g_node: float, g_link: float) -> float:
    """r of a linear ladder (node conductance g_node to ground, g_link between nodes): the root below
    one of r + 1/r = 2 + g_node / g_link."""
    gn, gl = _finite("g_node", g_node), _finite("g_link", g_link)
    if gn <= 0 or gl <= 0:
        raise EquationError(f"conductances {gn:g} and {gl:g} S must be positive")
    x = gn / gl
    return float(1 + x / 2 - math.sqrt(x + x * x / 4))


def space_constant(g_node: float, g_link: float) -> float:
    """The linear ladder's space constant in pixels, 1 / ln(1 / r)."""
    return float(1.0 / math.log(1.0 / decay_ratio(g_node, g_link)))


def ladder_closed_form(g_node: float, g_link: float, i_dark: float, i_bright: float,
                       n: int = N_PIXELS) -> np.ndarray:
    """Output deviation (A) of each node of a linear ladder of n nodes (n even; nodes 0 to n/2 - 1
    receive i_dark, the rest i_bright; node conductance g_node to ground, g_link between neighbours,
    the end nodes with one link): the injected current minus g_node V_i, i.e. the net current each
    node sends out through its links. With r = exp(-lam) from decay_ratio and dI = i_bright - i_dark,
    node i of the dark half gives -dI cosh((i + 1/2) lam) / (cosh(h lam - lam/2) + cosh(h lam + lam/2)),
    h = n/2, and node n - 1 - i the same with the sign turned; the free ends make each half a sum of
    r^i and r^-i symmetric about the half-node beyond the end. As n grows the peak tends to
    dI r / (1 + r)."""
    if n < 4 or n % 2:
        raise EquationError(f"n = {n!r}: an even number of nodes, at least 4, is needed")
    lam = -math.log(decay_ratio(g_node, g_link))
    di = _finite("i_bright", i_bright) - _finite("i_dark", i_dark)
    h = n // 2
    c = di / (math.cosh((h - 0.5) * lam) + math.cosh((h + 0.5) * lam))
    half = np.array([-c * math.cosh((i + 0.5) * lam) for i in range(h)])
    return np.concatenate([half, -half[::-1]])


def edge_prediction(tile: Tile, i_mpd_dark: float, v_sg_dark: float, i_mpd_bright: float,
                    v_sg_bright: float, nf: int | None = None) -> dict:
    """The edge bench's figures predicted: pixels 0-7 at the dark MPD current and V_SG, 8-15 at the
    bright ones, solved by solve_array (nf replaces MP4A's and MP4B's finger count). Returns
    edge_ratio; edge_peak and flat (A, the magnitudes edge_ratio divides); i_out and v_xs (lists, one
    a pixel); the dark level's figures at pixel 3 (an interior dark pixel): v_xs_dark, g_pair_dark
    (pair_conductance there), g_node_dark (MN1's gm + gds plus MP2's gds there), r and
    space_constant (pixels) of the linear ladder with those two; max_step (V, the largest XS step
    across a link) and steps (Newton steps)."""
    i_mpd = [_finite("i_mpd_dark", i_mpd_dark)] * 8 + [_finite("i_mpd_bright", i_mpd_bright)] * 8
    v_sg = [_finite("v_sg_dark", v_sg_dark)] * 8 + [_finite("v_sg_bright", v_sg_bright)] * 8
    sol = solve_array(tile, i_mpd, v_sg, nf=nf)
    dev = sol["i_out"]
    v3 = float(sol["v_xs"][3])
    mn1 = tile.op("MN1", v3, v3, 0.0)
    mp2 = tile.op("MP2", float(v_sg[3]), tile.vdd - v3, 0.0)
    g_node = float(mn1["gm"] + mn1["gds"] + mp2["gds"])
    g_pair = pair_conductance(tile, v3, nf)
    return {
        "edge_ratio": edge_ratio(dev),
        "edge_peak": float(max(abs(dev[k]) for k in BOUNDARY)),
        "flat": float(max(abs(dev[k]) for k in FLAT)),
        "i_out": [float(x) for x in dev],
        "v_xs": [float(x) for x in sol["v_xs"]],
        "v_xs_dark": v3,
        "g_pair_dark": g_pair,
        "g_node_dark": g_node,
        "r": decay_ratio(g_node, g_pair),
        "space_constant": space_constant(g_node, g_pair),
        "max_step": float(np.max(np.abs(sol["step"]))),
        "steps": sol["steps"],
    }
