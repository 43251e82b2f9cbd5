"""`thalamsize size`: the column's sizes from the specification and the equation layer."""
from __future__ import annotations

import json
import math
import os
import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import netlist, sizes, specification, tables
from .equations import EquationError, Tile, bias, iv, link, mismatch, photo, supply, switch

SPEC = "spec/column.toml"
HELD = "design/column.held.toml"
BIAS_HELD = "design/bias.held.toml"
OUT = "build/sizes/column.sizes.toml"
BIAS_OUT = "bias.sizes.toml"   # beside OUT
IV_HELD = "design/iv.held.toml"
IV_OUT = "iv.sizes.toml"       # beside OUT
REPORT = "build/sizes/solve.json"
TABLES = "build/tables"

MAXITER = 40          # SLSQP iterations a solve
ROUNDS = 3            # solves a run
SLACK = 0.02          # room inside each margin for the grid
EPS = 1e-3            # step on ln(size)
FTOL = 1e-4           # area gain that stops a solve
WINDOW = 0.1          # corners this near a row's worst slack
FAR = 0.5             # worst corner alone above this slack
FINGER_MAX = 2.0      # um
TYPICAL = "tt"        # Monte Carlo process
ENDS = specification.WINDOW_ROWS
BISECTIONS = 40       # probes of RB's length, and of RF's
# the I/V converter's rows and the figure of iv.figures each is held on (range: iv.swing's share)
IV_ROWS = {"iv_pm": "pm_deg", "iv_settle_fall": "t_fall_ns", "iv_settle_rise": "t_rise_ns",
           "iv_range": "range_use", "iv_offset": "offset_uv", "iv_offset_sigma": "offset_sigma_uv"}
IV_SIZED = ("RF", "CC", "CF", "MSRC")
# CC's and CF's sides (um): a coarse scan, then a fine one around its choice
CAP_LOW, CAP_HIGH = 4.0, 40.0
CAP_COARSE = 1.0
CAP_FINE = 0.25
FINE_SPAN = 1.0
CHUNK = 64            # candidates a settling batch
IV_ROUNDS = 4         # passes over MSRC, RF and the caps


class SizeError(ValueError):
    """Sizes that cannot be chosen; the message names the file, row or bound."""


@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple[str, ...]
    kind: str
    nf_fixed: int | None   # the link's ten
    nf_min: int
    even: bool
    wf_min: float
    l_min: float
    l_max: float
    grid: float
    start_w: float         # total width of one device (um)
    start_l: float

    def fingers(self, w_total: float) -> int:
        if self.nf_fixed:
            return self.nf_fixed
        n = max(self.nf_min, math.ceil(w_total / FINGER_MAX - 1e-9))
        if self.even and n % 2:
            n += 1
        return n

    @property
    def w_bounds(self) -> tuple[float, float]:
        if self.nf_fixed:
            return self.wf_min * self.nf_fixed, FINGER_MAX * self.nf_fixed
        return self.wf_min * self.nf_min, FINGER_MAX * sizes.MAX_NF


GROUPS = (
    Group("mirror_p", ("MPD", "MP2", "MP3"), "pmos", None, 2, True, sizes.MIRROR_MIN_WF,
          sizes.MIRROR_MIN_L["pmos"], 9.99, sizes.MIRROR_GRID, 3.0, 3.0),
    Group("mirror_n", ("MN1", "MN2"), "nmos", None, 2, True, sizes.MIRROR_MIN_WF,
          sizes.MIRROR_MIN_L["nmos"], 9.99, sizes.MIRROR_GRID, 3.0, 3.0),
    Group("link", sizes.LINK, "pmos", sizes.LINK_FINGERS, sizes.LINK_FINGERS, False, sizes.MIN_WF["pmos"],
          sizes.MIN_L["pmos"], sizes.MAX_L["pmos"], sizes.GRID, 5.0, 2.0),
    Group("mn3", ("MN3",), "nmos", None, 1, False, sizes.MIN_WF["nmos"], sizes.MIN_L["nmos"],
          sizes.MAX_L["nmos"], sizes.GRID, 0.5, 8.0),
)
FREE = tuple(d for g in GROUPS for d in g.devices)
# predicted figures (edge ratios by step)
PREDICTED = {
    "photo.vc_slope_min_mv": "least V_C slope over the judged decades (photo)",
    "photo.vc_slope_max_mv": "greatest V_C slope over the judged decades (photo)",
    "photo.vc_monotonic": "1 when every judged decade's slope has one sign (photo)",
    "switch.idd_on_ua": "supply current with the switch on at the highest V_C (supply)",
    "switch.idd_off_na": "supply current with the switch off (switch)",
    "switch.gate_pass_err_mv": "transmission gate error with the switch on (switch)",
    "mc.flat_dark_over_edge": "flat output's sigma in the dark half over the edge peak (mismatch, link)",
    "mc.flat_bright_over_edge": "flat output's sigma in the bright half over the edge peak (mismatch, link)",
}
EDGE_FIGURE = re.compile(r"^edge\.edge_ratio_(\d+)([fpnu])$")
PHOTO_ONLY = ("photo.vc_slope_min_mv", "photo.vc_slope_max_mv", "photo.vc_monotonic")
YES_NO = ("photo.vc_monotonic",)   # 1 = yes


def edge_step(figure: str) -> float | None:
    """The step current of an edge-ratio figure (edge.edge_ratio_100p -> 1e-10 A), else None."""
    m = EDGE_FIGURE.match(figure)
    if not m:
        return None
    return int(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)]


def predicts(row: specification.Row) -> bool:
    return row.figure in PREDICTED or edge_step(row.figure) is not None


# rows and margins

@dataclass(frozen=True)
class Held:
    """A row with its limit moved inward by the margin."""
    row: specification.Row
    margin: float

    @property
    def bound(self) -> tuple[str, float]:
        r = self.row
        if r.max is not None:
            return "max", r.max * (1 - self.margin)
        return "min", r.min * (1 + self.margin)

    def slack(self, value: float) -> float:
        """Relative distance inside the held bound, >= 0 met and < 0 missed; a figure that is not a
        number gives -1, a yes/no figure 1 or -1."""
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            return -1.0
        side, b = self.bound
        if self.row.figure in YES_NO:
            return 1.0 if (value <= b if side == "max" else value >= b) else -1.0
        if side == "max":
            return (b - value) / abs(b) if b else -value
        return (value - b) / abs(b) if b else value

    def corners(self, spec: specification.Spec) -> list[str]:
        if self.row.samples:
            return [n for n, c in spec.corners.items() if c.process == TYPICAL]
        return list(spec.corners)


def held_rows(spec: specification.Spec) -> tuple[list[Held], list[specification.Row]]:
    """The rows the solver sizes for (each with its margin) and the rows it does not predict."""
    held, other = [], []
    for r in spec.rows.values():
        if r.stretch or not predicts(r):
            other.append(r)
            continue
        if edge_step(r.figure) is not None:
            step = edge_step(r.figure)
            if not any(math.isclose(step, s, rel_tol=1e-9) for s in spec.conditions["edge_steps"]):
                raise SizeError(f"{spec.path}: row {r.name} ({r.figure}) names a step of {step:g} A that "
                                f"edge_steps {spec.conditions['edge_steps']} does not hold")
        if r.name not in spec.margins:
            raise SizeError(f"{spec.path}: [margins] has no {r.name}: every row the solver sizes for needs "
                            "its design margin")
        held.append(Held(r, spec.margins[r.name]))
    if not held:
        raise SizeError(f"{spec.path}: no row of the specification is predicted by the equation layer")
    return held, other


def near_worst(sl: dict[tuple[str, str], float], rows: list[Held]) -> list[str]:
    """Each row's worst corner, and for rows under FAR the corners within WINDOW of it."""
    out = set()
    for h in rows:
        mine = {c: s for (r, c), s in sl.items() if r == h.row.name}
        if mine:
            c0, least = worst(mine)
            out.add(c0)
            if least < FAR:
                out |= {c for c, s in mine.items() if s <= least + WINDOW}
    return sorted(out)


def worst(slacks: dict[str, float]) -> tuple[str, float]:
    """The key with the least slack (the first of equal ones in the given order)."""
    if not slacks:
        raise SizeError("no figure to judge")
    key = min(slacks, key=lambda k: slacks[k])
    return key, slacks[key]


# sizes

def snap(x: float, grid: float) -> float:
    return round(round(x / grid) * grid, 6)


def group_devices(g: Group, w_total: float, l: float) -> dict[str, sizes.Device]:
    """The group's devices at total width w_total and length l (um), on its grid and within its bounds."""
    nf = g.fingers(w_total)
    wf = min(max(snap(w_total / nf, g.grid), math.ceil(g.wf_min / g.grid - 1e-9) * g.grid),
             math.floor(FINGER_MAX / g.grid + 1e-9) * g.grid)
    ll = min(max(snap(l, g.grid), math.ceil(g.l_min / g.grid - 1e-9) * g.grid),
             math.floor(g.l_max / g.grid + 1e-9) * g.grid)
    wf, ll = round(wf, 6), round(ll, 6)
    return {d: sizes.Device(d, g.kind, wf=wf, l=ll, nf=nf) for d in g.devices}


def continuous_devices(g: Group, w_total: float, l: float) -> dict[str, sizes.Device]:
    """The same off the grid."""
    nf = g.fingers(w_total)
    return {d: sizes.Device(d, g.kind, wf=w_total / nf, l=l, nf=nf) for d in g.devices}


def x_start() -> np.ndarray:
    return np.log(np.array([v for g in GROUPS for v in (g.start_w, g.start_l)]))


def x_bounds() -> list[tuple[float, float]]:
    out = []
    for g in GROUPS:
        lo, hi = g.w_bounds
        out += [(math.log(lo), math.log(hi)), (math.log(g.l_min), math.log(g.l_max))]
    return out


def devices_at(x: np.ndarray, on_grid: bool) -> dict[str, sizes.Device]:
    out: dict[str, sizes.Device] = {}
    for k, g in enumerate(GROUPS):
        w, l = float(np.exp(x[2 * k])), float(np.exp(x[2 * k + 1]))
        out.update((group_devices if on_grid else continuous_devices)(g, w, l))
    return out


def area(dev: dict[str, sizes.Device]) -> float:
    """Active area (um^2): W x L of every MOS device, the diode's W x L."""
    return sum((d.w * d.l) if d.kind == "dpantenna" else d.wf * d.nf * d.l for d in dev.values())


# figures at one corner

def corner_figures(tile: Tile, figures: set[str]) -> dict[str, float | str]:
    """Each asked figure predicted at the tile's corner, in the row's unit, or the reason it is
    refused (a string)."""
    out: dict[str, float | str] = {}
    cond = tile.cond

    def guard(names, fn):
        try:
            out.update(fn())
        except (EquationError, tables.TableError) as e:
            out.update({n: str(e) for n in names})

    photo_f = [f for f in figures if f.startswith("photo.")]
    if photo_f:
        def _photo():
            s = np.array(photo.slopes(tile)["slope_mv"])
            return {"photo.vc_slope_min_mv": float(np.min(np.abs(s))), "photo.vc_slope_max_mv": float(np.max(np.abs(s))),
                    "photo.vc_monotonic": float(bool(np.all(s > 0)) or bool(np.all(s < 0)))}
        guard(photo_f, _photo)
    if "switch.idd_on_ua" in figures:
        guard(["switch.idd_on_ua"], lambda: {"switch.idd_on_ua": 1e6 * supply.idd_on(tile)["idd"]})
    if "switch.idd_off_na" in figures:
        guard(["switch.idd_off_na"], lambda: {"switch.idd_off_na": 1e9 * switch.idd_off(tile)["idd"]})
    if "switch.gate_pass_err_mv" in figures:
        guard(["switch.gate_pass_err_mv"], lambda: {"switch.gate_pass_err_mv": 1e3 * switch.gate_pass_err(tile)["err"]})
    edge_f = [f for f in figures if edge_step(f) is not None]
    mc_f = [f for f in figures if f.startswith("mc.")]
    if edge_f or mc_f:
        def _edges():
            res = {}
            bg = supply.flat_error(tile, cond["edge_background"])
            steps = {f: edge_step(f) for f in edge_f}
            if mc_f:
                steps["mc"] = cond["mc_step"]
            solved: dict[str, dict] = {}       # one ladder a step
            for f, s in steps.items():
                k = f"{s:.6e}"
                if k not in solved:
                    m = supply.mn3(tile, photo.vc(tile, s))
                    solved[k] = link.edge_prediction(tile, bg["i_mn3"], bg["v_sg"], m["i"], m["v_sg"])
                e = solved[k]
                if f == "mc":
                    bright = supply.flat_error(tile, s)
                    res["mc.flat_dark_over_edge"] = mismatch.flat_sigma(tile, bg)["sigma"] / e["edge_peak"]
                    res["mc.flat_bright_over_edge"] = mismatch.flat_sigma(tile, bright)["sigma"] / e["edge_peak"]
                else:
                    res[f] = e["edge_ratio"]
            return res
        guard(edge_f + mc_f, _edges)
    return {f: out[f] for f in figures}


class Problem:
    """The held rows at every corner, predicted in `jobs` processes; corner evaluations are counted."""

    def __init__(self, spec: specification.Spec, held_dev: dict[str, sizes.Device], tables_dir: str | Path,
                 jobs: int = 1):
        self.spec = spec
        self.held_dev = held_dev
        self.tables_dir = str(tables_dir)
        self.rows, self.other = held_rows(spec)
        self.evaluations = 0
        self.memo: dict = {}
        self.jobs = max(1, int(jobs))
        self.pool = None
        if self.jobs > 1:
            from concurrent.futures import ProcessPoolExecutor
            self.pool = ProcessPoolExecutor(self.jobs, initializer=_worker_init,
                                            initargs=(str(spec.path), held_dev, self.tables_dir))
        else:
            _worker_init(str(spec.path), held_dev, self.tables_dir, spec)

    def close(self) -> None:
        if self.pool is not None:
            self.pool.shutdown()

    def want(self, corner: str) -> tuple[str, ...]:
        return tuple(sorted({h.row.figure for h in self.rows if corner in h.corners(self.spec)}))

    def figures(self, points: list[tuple[np.ndarray, bool]], corners: list[str]) -> list[dict[str, dict]]:
        """For each point (x, on_grid): {row name: {corner: figure or refusal}} at the given corners,
        each row's figure at the worse end of the bias window."""
        tasks, keys = [], []
        for x, grid in points:
            for c in corners:
                w = self.want(c)
                if not w:
                    continue
                key = (tuple(np.round(np.asarray(x, dtype=float), 12)), grid, c)
                keys.append(key)
                if key not in self.memo and key not in {t[0] for t in tasks}:
                    tasks.append((key, x, grid, c, w))
        if tasks:
            self.evaluations += len(tasks)
            args = [(np.asarray(x, dtype=float), grid, c, w) for _, x, grid, c, w in tasks]
            results = list(self.pool.map(_worker_figures, args, chunksize=1)) if self.pool else [_worker_figures(a) for a in args]
            for (key, *_), r in zip(tasks, results):
                self.memo[key] = r
        out = []
        for x, grid in points:
            fig: dict[str, dict] = {h.row.name: {} for h in self.rows}
            for c in corners:
                key = (tuple(np.round(np.asarray(x, dtype=float), 12)), grid, c)
                if key not in self.memo:
                    continue
                for h in self.rows:
                    if c in h.corners(self.spec):
                        fig[h.row.name][c] = self.memo[key][_worse(h, self.memo[key])][h.row.figure]
            out.append(fig)
        return out

    def ends(self, x: np.ndarray, on_grid: bool = True) -> dict[str, dict[str, str]]:
        """Which end of the bias window each row's figure was held at, by corner ("both" where the two
        ends predict the same figure), at a point already predicted at every corner."""
        out: dict[str, dict[str, str]] = {h.row.name: {} for h in self.rows}
        for c in self.spec.corners:
            key = (tuple(np.round(np.asarray(x, dtype=float), 12)), on_grid, c)
            if key not in self.memo:
                continue
            for h in self.rows:
                if c in h.corners(self.spec):
                    pair = [self.memo[key][e][h.row.figure] for e in ENDS]
                    out[h.row.name][c] = "both" if pair[0] == pair[1] else _worse(h, self.memo[key])
        return out

    def table(self, x: np.ndarray, on_grid: bool = True, corners: list[str] | None = None) -> dict[str, dict]:
        return self.figures([(x, on_grid)], corners or list(self.spec.corners))[0]

    def slacks(self, fig: dict[str, dict]) -> dict[tuple[str, str], float]:
        out = {}
        for h in self.rows:
            for c, v in fig[h.row.name].items():
                out[(h.row.name, c)] = h.slack(v if not isinstance(v, str) else float("nan"))
        return out

    def g(self, fig: dict[str, dict], cons: list[tuple["Held", str]]) -> np.ndarray:
        return np.array([h.slack(v if not isinstance(v := fig[h.row.name][c], str) else float("nan"))
                         for h, c in cons])


def _number(v) -> float:
    return v if not isinstance(v, str) else float("nan")


def _worse(h: Held, by_end: dict[str, dict]) -> str:
    """The end of the bias window where row h's figure has the least slack (the first of equal ones)."""
    return min(ENDS, key=lambda e: h.slack(_number(by_end[e][h.row.figure])))


_WORKER: dict = {}


def _worker_init(spec_path: str, held_dev: dict, tables_dir: str, spec=None) -> None:
    _WORKER.clear()
    _WORKER.update(spec=spec or specification.load(spec_path), held=held_dev, tables=tables_dir, tiles={})


def _worker_figures(args) -> dict:
    x, on_grid, corner, want = args
    spec, tiles = _WORKER["spec"], _WORKER["tiles"]
    if corner not in tiles:
        c = spec.corners[corner]
        tab = {k: tables.find(_WORKER["tables"], netlist.MODEL[k], c.process, c.temp) for k in netlist.MODEL}
        tiles[corner] = Tile(c, dict(_WORKER["held"]), spec.conditions, tab["nmos"], tab["pmos"], spec.path)
    t = tiles[corner]
    t.dev.update(devices_at(x, on_grid))
    out = {}
    for end, current in zip(ENDS, spec.bias_window):
        t.bias = current
        out[end] = corner_figures(t, set(want))
    return out


# solve

def _fmt(v) -> str:
    return v if isinstance(v, str) else f"{v:.4g}"


def precheck(p: Problem) -> None:
    """Refuse at once a row that rests on held devices only and misses at the held sizes."""
    rows = [h for h in p.rows if h.row.figure in PHOTO_ONLY]
    fig = p.table(x_start())
    for h in rows:
        sl = {c: h.slack(v if not isinstance(v, str) else float("nan")) for c, v in fig[h.row.name].items()}
        c, s = worst(sl)
        if s < 0:
            side, b = h.bound
            nums = [v for v in fig[h.row.name].values() if not isinstance(v, str)]
            spread = f"; the corners spread from {min(nums):.4g} to {max(nums):.4g}" if nums else ""
            raise SizeError(
                f"{p.spec.path}: no size meets row {h.row.name} ({h.row.figure}): it rests on the photoreceptor "
                f"(MF1, MA1, MB1 and its bias), which the solver holds at the held-devices file's sizes, and is "
                f"predicted {_fmt(fig[h.row.name][c])} {h.row.unit} at {c} against {side} {b:.4g} (the limit "
                f"{h.row.max if side == 'max' else h.row.min:g} with a margin of {h.margin:g}){spread}")


def _g(p: Problem, x: np.ndarray, cons, corners) -> np.ndarray:
    """Each row's slack at each corner of `cons`, off the grid."""
    return p.g(p.figures([(x, False)], corners)[0], cons)


def _jac(p: Problem, x: np.ndarray, cons, corners) -> np.ndarray:
    """Forward differences of _g, predicted in one batch."""
    pts = [(x, False)] + [(x + EPS * np.eye(len(x))[i], False) for i in range(len(x))]
    figs = p.figures(pts, corners)
    g0 = p.g(figs[0], cons)
    return np.stack([(p.g(f, cons) - g0) / EPS for f in figs[1:]], axis=1)


def _phase1(p: Problem, x: np.ndarray, cons, corners, bounds, maxiter: int) -> tuple[np.ndarray, float, int]:
    """Raise the least slack t until every constraint is 2 SLACK inside; returns x, t and the iterations."""
    n = len(x)
    g0 = p.g(p.figures([(x, False)], corners)[0], cons)
    z0 = np.append(x, min(float(np.min(g0)), 1.0))

    def cfun(z):
        return _g(p, z[:n], cons, corners) - z[n]

    def cjac(z):
        jac = _jac(p, z[:n], cons, corners)
        return np.hstack([jac, -np.ones((jac.shape[0], 1))])

    state = {"it": 0}

    def stop(zk):
        state["it"] += 1
        if float(np.min(cfun(zk))) + zk[n] >= 2 * SLACK:   # every constraint itself, not t
            raise StopIteration

    res = minimize(lambda z: -z[n], z0, jac=lambda z: np.append(np.zeros(n), -1.0), method="SLSQP",
                   bounds=list(bounds) + [(-10.0, 1.0)], callback=stop,
                   constraints=[{"type": "ineq", "fun": cfun, "jac": cjac}],
                   options={"maxiter": maxiter, "ftol": 1e-6})
    xz = np.clip(res.x[:n], [b[0] for b in bounds], [b[1] for b in bounds])
    t = float(np.min(p.g(p.figures([(xz, False)], corners)[0], cons)))
    return xz, t, state["it"]


def _phase2(p: Problem, x: np.ndarray, cons, corners, bounds, maxiter: int, a0: float) -> tuple[np.ndarray, object]:
    """Least area with every constraint >= SLACK, from x."""
    def fun(xv):
        return area({**p.held_dev, **devices_at(xv, False)}) / a0

    def jac(xv):
        f0 = fun(xv)
        return np.array([(fun(xv + EPS * np.eye(len(xv))[i]) - f0) / EPS for i in range(len(xv))])

    res = minimize(fun, x, jac=jac, method="SLSQP", bounds=bounds,
                   constraints=[{"type": "ineq", "fun": lambda xv: _g(p, xv, cons, corners) - SLACK,
                                 "jac": lambda xv: _jac(p, xv, cons, corners)}],
                   options={"maxiter": maxiter, "ftol": FTOL})
    return np.clip(res.x, [b[0] for b in bounds], [b[1] for b in bounds]), res


def solve(spec_path: str | Path = SPEC, held_path: str | Path = HELD, tables_dir: str | Path = TABLES,
          maxiter: int = MAXITER, rounds: int = ROUNDS, jobs: int = 1, log=print) -> dict:
    """Every device's size, the figures at every corner and a record of the solve; raises SizeError."""
    t0 = time.monotonic()
    try:
        spec = specification.load(spec_path)
    except specification.SpecError as e:
        raise SizeError(str(e)) from None
    held_dev = load_held(held_path)
    p = Problem(spec, held_dev, tables_dir, jobs)
    try:
        return _solve(p, spec, held_dev, maxiter, rounds, log, t0)
    except tables.TableError as e:
        raise SizeError(str(e)) from None
    finally:
        p.close()


def _solve(p: Problem, spec, held_dev, maxiter, rounds, log, t0) -> dict:
    precheck(p)
    x = x_start()
    a0 = area({**held_dev, **devices_at(x, True)})
    sl = p.slacks(p.table(x))
    active = near_worst(sl, [h for h in p.rows if h.row.figure not in PHOTO_ONLY])
    bounds = x_bounds()
    history = []
    for rnd in range(1, rounds + 1):
        # slope rows held by precheck
        cons = [(h, c) for h in p.rows for c in active if c in h.corners(spec) and h.row.figure not in PHOTO_ONLY]
        x, t, it1 = _phase1(p, x, cons, active, bounds, maxiter)
        if t < SLACK:
            fig = p.table(x, False, active)
            (row, corner), s = worst(p.slacks(fig))
            h = next(h for h in p.rows if h.row.name == row)
            side, b = h.bound
            end = p.ends(x, False)[row][corner]
            raise SizeError(
                f"{spec.path}: no size found meets row {row} ({h.row.figure}): the sizes that keep the rows "
                f"furthest inside their margins predict {_fmt(fig[row][corner])} {h.row.unit} at {corner} "
                f"with the bias at {end} against {side} {b:.4g} (the limit "
                f"{h.row.max if side == 'max' else h.row.min:g} with a margin of {h.margin:g})")
        x, res = _phase2(p, x, cons, active, bounds, maxiter, a0)
        dev = devices_at(x, True)
        fig = p.table(x)
        sl = p.slacks(fig)
        missed = sorted({c for (r, c), s in sl.items() if s < 0})
        a = area({**held_dev, **dev})
        history.append({"round": rnd, "corners": list(active), "phase1_iterations": it1,
                        "iterations": int(res.nit), "status": str(res.message), "area_um2": a,
                        "missed_corners": missed})
        log(f"size: round {rnd}: corners {', '.join(active)}; least slack {t:+.3f} after {it1} iterations; "
            f"area {a:.1f} um^2 after {res.nit} iterations ({res.message}); rows missed at "
            f"{', '.join(missed) or 'no corner'}")
        if not missed:
            break
        active = sorted(set(active) | set(missed) | set(near_worst(sl, [h for h in p.rows if h.row.figure not in PHOTO_ONLY])))
    (row, corner), s = worst(sl)
    ends = p.ends(x)
    if s < 0:
        h = next(h for h in p.rows if h.row.name == row)
        side, b = h.bound
        raise SizeError(
            f"{spec.path}: no size found meets row {row} ({h.row.figure}) after {len(history)} solves: the best "
            f"sizes predict {_fmt(fig[row][corner])} {h.row.unit} at {corner} with the bias at {ends[row][corner]} "
            f"against {side} {b:.4g} (the limit {h.row.max if side == 'max' else h.row.min:g} with a margin of "
            f"{h.margin:g})")
    all_dev = {**held_dev, **dev}
    return {"devices": all_dev, "figures": fig, "slacks": sl, "ends": ends, "rows": p.rows, "other": p.other,
            "spec": spec, "history": history, "evaluations": p.evaluations,
            "seconds": time.monotonic() - t0, "area_um2": area(all_dev), "start_area_um2": a0}


def load_held(path: str | Path) -> dict[str, sizes.Device]:
    """The held-devices file; refuses one that lacks a held device or holds a sized one."""
    path = Path(path)
    want = {n: k for n, k in netlist.COL_TILE_DEVICES.items() if n not in FREE}
    try:
        dev = sizes.load(path, schematic=want)
    except sizes.SizesError as e:
        raise SizeError(str(e)) from None
    extra = sorted(set(dev) - set(want))
    if extra:
        raise SizeError(f"{path}: {', '.join(extra)} {'is' if len(extra) == 1 else 'are'} sized by the solver "
                        "(thalamsize.solver.GROUPS), not held")
    return dev


# bias cell

def load_bias_held(path: str | Path, tile_held: str | Path) -> dict[str, sizes.Device]:
    """The bias cell's held devices; refuses MBP1 or MBP2 other than the MB1 of `tile_held`."""
    try:
        dev = sizes.load(path, schematic=netlist.COL_BIAS_DEVICES)
        sizes.check_bias_mirror(path, tile_held)
    except sizes.SizesError as e:
        raise SizeError(str(e)) from None
    extra = sorted(set(dev) - set(netlist.COL_BIAS_DEVICES))
    if extra:
        raise SizeError(f"{path}: {', '.join(extra)} {'is' if len(extra) == 1 else 'are'} not in the col_bias schematic")
    return dev


def window_rows(spec: specification.Spec) -> list[Held]:
    """bias_min and bias_max, each with its margin."""
    out = []
    for name in ENDS:
        if name not in spec.margins:
            raise SizeError(f"{spec.path}: [margins] has no {name}: the bias cell is sized inside the window by it")
        out.append(Held(spec.rows[name], spec.margins[name]))
    return out


_BIAS_CELLS: dict = {}


def _bias_worker(args) -> dict:
    corner, spec_path, tile_dev, bias_dev, tables_dir, lengths = args
    key = (corner, spec_path, tables_dir, tuple(sorted(tile_dev.items())), tuple(sorted(bias_dev.items())))
    if key not in _BIAS_CELLS:
        spec = specification.load(spec_path)
        c = spec.corners[corner]
        cell = bias.BiasCell.at(c, bias_dev, tables_dir)
        _BIAS_CELLS[key] = (cell, Tile(c, dict(tile_dev), spec.conditions, cell.nmos, cell.pmos, spec.path))
    cell, tile = _BIAS_CELLS[key]
    out = {}
    for l in lengths:
        cell.dev["RB"] = replace(bias_dev["RB"], l=l)
        try:
            r = bias.tile_bias(cell, tile)
            out[l] = {"ibias_na": 1e9 * r["i_mb1"], "i_ref_na": 1e9 * r["i_ref"], "vbp": r["vbp"], "r_ohm": r["r"]}
        except (EquationError, tables.TableError) as e:
            out[l] = {"refused": str(e)}
    return out


def solve_bias(spec: specification.Spec, tile_dev: dict[str, sizes.Device], bias_dev: dict[str, sizes.Device],
               tables_dir: str | Path = TABLES, jobs: int = 1, log=print) -> dict:
    """The shortest RB segment (10 nm grid) that puts the predicted bias inside the held window at
    every corner, and the cell's figures; raises SizeError when no length does."""
    lo_row, hi_row = window_rows(spec)
    lo, hi = lo_row.bound[1], hi_row.bound[1]
    corners = list(spec.corners)
    probes: list[dict] = []
    pool = None
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        pool = ProcessPoolExecutor(min(jobs, len(corners)))

    def at(n: int) -> dict:
        l = round(n * sizes.GRID, 6)
        args = [(c, str(spec.path), tile_dev, bias_dev, str(tables_dir), [l]) for c in corners]
        res = list(pool.map(_bias_worker, args)) if pool else [_bias_worker(a) for a in args]
        figs = {c: r[l] for c, r in zip(corners, res)}
        values = [f["ibias_na"] for f in figs.values() if "refused" not in f]
        probes.append({"l": l, "highest_na": max(values) if values else None, "lowest_na": min(values) if values else None})
        return {"l": l, "figures": figs}

    def under_top(p: dict) -> bool:
        # a refused corner counts as too short, since the cell is refused only far above the window
        return all("refused" not in f and f["ibias_na"] <= hi for f in p["figures"].values())

    # the bias falls as RB grows, so bisect for the top of the window
    try:
        n_lo = math.ceil(sizes.RHIGH_MIN_L / sizes.GRID - 1e-9)
        n_hi = math.floor(sizes.RHIGH_MAX_L / sizes.GRID + 1e-9)
        top = at(n_hi)
        bad = {c: f["refused"] for c, f in top["figures"].items() if "refused" in f}
        if bad:
            raise SizeError(f"{spec.path}: the bias cell is not predicted at the longest RB ({top['l']:g} um): "
                            + "; ".join(f"{c}: {m}" for c, m in bad.items()))
        if not under_top(top):
            c = max(top["figures"], key=lambda k: top["figures"][k]["ibias_na"])
            raise SizeError(f"{spec.path}: even the longest RB ({top['l']:g} um) gives {top['figures'][c]['ibias_na']:.4g} "
                            f"nA at {c}, above bias_max held to {hi:.4g} nA")
        best = at(n_lo)
        if not under_top(best):
            count = 0
            while n_hi - n_lo > 1:
                count += 1
                if count > BISECTIONS:
                    raise SizeError(f"{spec.path}: RB's length did not settle within {BISECTIONS} bisections")
                mid = (n_lo + n_hi) // 2
                probe = at(mid)
                if under_top(probe):
                    n_hi, top = mid, probe
                else:
                    n_lo = mid
            best = top
    finally:
        if pool is not None:
            pool.shutdown()
    figs = {c: f["ibias_na"] for c, f in best["figures"].items()}
    c_hi, c_lo = max(figs, key=figs.get), min(figs, key=figs.get)
    low = [c for c, v in figs.items() if v < lo]
    if low:
        raise SizeError(
            f"{spec.path}: no length of RB puts the bias inside the window held to {lo:.4g} to {hi:.4g} nA at every "
            f"corner: at the shortest RB that keeps {c_hi} under {hi:.4g} nA (l {best['l']:g} um), "
            f"{', '.join(f'{c} ({figs[c]:.4g} nA)' for c in low)} fall under {lo:.4g} nA; the cell's spread across "
            f"the corners, {figs[c_hi] / figs[c_lo]:.3g} ({c_hi} over {c_lo}), is wider than the window's "
            f"{hi / lo:.3g}")
    dev = {**bias_dev, "RB": replace(bias_dev["RB"], l=best["l"])}
    log(f"size: bias cell: RB l {best['l']:g} um after {len(probes)} probes; ibias {figs[c_lo]:.4g} nA ({c_lo}) "
        f"to {figs[c_hi]:.4g} nA ({c_hi}), held to {lo:.4g} to {hi:.4g} nA")
    slacks = {(h.row.name, c): h.slack(v) for h in (lo_row, hi_row) for c, v in figs.items()}
    return {"devices": dev, "l": best["l"], "corners": best["figures"], "rows": [lo_row, hi_row],
            "figures": {h.row.name: dict(figs) for h in (lo_row, hi_row)}, "slacks": slacks, "probes": probes}


# I/V converter

def load_iv_held(path: str | Path) -> dict[str, sizes.Device]:
    """The converter's held devices, every device of its schematic, the sized ones at their start."""
    try:
        dev = sizes.load(path, schematic=netlist.COL_IV_DEVICES)
    except sizes.SizesError as e:
        raise SizeError(str(e)) from None
    extra = sorted(set(dev) - set(netlist.COL_IV_DEVICES))
    if extra:
        raise SizeError(f"{path}: {', '.join(extra)} {'is' if len(extra) == 1 else 'are'} not in the col_iv schematic")
    for name in ("CC", "CF"):
        if dev[name].w != dev[name].l:
            raise SizeError(f"{path}: {name} is {dev[name].w:g} by {dev[name].l:g} um; the solver sizes a square")
    return dev


def iv_rows(spec: specification.Spec) -> list[Held]:
    """The converter's rows (IV_ROWS), each with its margin."""
    out = []
    for name in IV_ROWS:
        if name not in spec.rows:
            raise SizeError(f"{spec.path}: no row {name}: the converter is sized for it")
        if name not in spec.margins:
            raise SizeError(f"{spec.path}: [margins] has no {name}: every row the solver sizes for needs its design margin")
        out.append(Held(spec.rows[name], spec.margins[name]))
    return out


def iv_slack(h: Held, value: float) -> float:
    """Row h's slack for its figure: iv_range's need within (1 - margin) of the swing's room (value,
    range_use, at most 1 met), the other rows by Held.slack in the row's unit."""
    if h.row.name != "iv_range":
        return h.slack(value)
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        return -1.0
    return (1 - h.margin) - value


_IV_CELLS: dict = {}


def _iv_cell(corner: str, spec_path: str, tables_dir: str, tile_dev: dict, bias_dev: dict, iv_dev: dict) -> "iv.IVCell":
    key = (corner, spec_path, tables_dir, tuple(sorted(tile_dev.items())), tuple(sorted(bias_dev.items())))
    if key not in _IV_CELLS:
        spec = specification.load(spec_path)
        c = spec.corners[corner]
        cell = bias.BiasCell.at(c, bias_dev, tables_dir)
        tile = Tile(c, dict(tile_dev), spec.conditions, cell.nmos, cell.pmos, spec.path)
        _IV_CELLS[key] = iv.IVCell.at(c, iv_dev, tile, cell, spec_path)
    cell = _IV_CELLS[key]
    cell.dev.update(iv_dev)
    return cell


def _iv_worker(args) -> dict:
    """One corner's figures for the converter: "state" (bias, swing, offsets), "pm" or "settle" of
    each pair of CC and CF sides, or "figures" (iv.figures). A refusal comes back as its text."""
    task, corner, spec_path, tables_dir, tile_dev, bias_dev, iv_dev, sides = args
    try:
        cell = _iv_cell(corner, spec_path, tables_dir, tile_dev, bias_dev, iv_dev)
        if task == "figures":
            return iv.figures(cell)
        zero = iv.operating_point(cell, 0.0)
        if task == "state":
            sw = iv.swing(cell, zero)
            msrc = cell.device("MSRC")
            return {"i_msrc": zero["i_msrc"], "i_finger": zero["i_msrc"] / msrc.nf, "need": iv.source_need(cell, zero),
                    "bound": cell.i_bus_bound, "room": min(cell.cond["vref"] - sw["vout_low_v"],
                                                           sw["vout_high_v"] - cell.cond["vref"]),
                    "range_use": sw["range_use"], "r_f": zero["r_f"]}
        cc_side, cf_side = (np.asarray(x, dtype=float) for x in sides)
        temp = cell.corner.temp
        cc, cf = cell.cmim.capacitance(cc_side, cc_side, temp), cell.cmim.capacitance(cf_side, cf_side, temp)
        if task == "pm":
            return {"pm_deg": np.atleast_1d(iv.crossover(iv.loop(cell, zero, cc, cf))["pm_deg"]).tolist()}
        t = iv.settles(cell, cc, cf)
        return {"t_fall_ns": (1e9 * t["fall"]).tolist(), "t_rise_ns": (1e9 * t["rise"]).tolist()}
    except (EquationError, tables.TableError) as e:
        return {"refused": str(e)}


class IVProblem:
    """The converter at every corner, predicted in `jobs` processes; corner evaluations are counted."""

    def __init__(self, spec: specification.Spec, tile_dev: dict, bias_dev: dict, tables_dir, jobs: int = 1):
        self.spec, self.tile_dev, self.bias_dev, self.tables_dir = spec, tile_dev, bias_dev, str(tables_dir)
        self.rows = {h.row.name: h for h in iv_rows(spec)}
        self.corners = list(spec.corners)
        self.evaluations = 0
        self.pool = None
        if jobs > 1:
            from concurrent.futures import ProcessPoolExecutor
            self.pool = ProcessPoolExecutor(min(jobs, len(self.corners)))

    def close(self) -> None:
        if self.pool is not None:
            self.pool.shutdown()

    def run(self, task: str, dev: dict, sides=None, corners=None) -> dict[str, dict]:
        """The task at each corner; a refused corner raises SizeError naming it."""
        corners = corners or self.corners
        args = [(task, c, str(self.spec.path), self.tables_dir, self.tile_dev, self.bias_dev, dev, sides) for c in corners]
        self.evaluations += len(args)
        res = list(self.pool.map(_iv_worker, args)) if self.pool else [_iv_worker(a) for a in args]
        bad = {c: r["refused"] for c, r in zip(corners, res) if "refused" in r}
        if bad:
            raise SizeError(f"{self.spec.path}: the converter is not predicted ({task}): "
                            + "; ".join(f"{c}: {m}" for c, m in bad.items()))
        return dict(zip(corners, res))


def iv_fingers(states: dict[str, dict]) -> int:
    """The fewest MSRC fingers whose current meets the rising output's need at every corner
    (iv.source_need: iv_bus_peak and the slewing currents of CC and CF); SizeError past MAX_NF."""
    nf = max(math.ceil(s["need"] / s["i_finger"] - 1e-9) for s in states.values())
    if nf > sizes.MAX_NF:
        c = max(states, key=lambda k: states[k]["need"] / states[k]["i_finger"])
        raise SizeError(f"MSRC would need {nf} fingers to source {1e6 * states[c]['need']:.3g} uA at {c}, more "
                        f"than the {sizes.MAX_NF} a device may have")
    return max(1, nf)


def iv_length(spec: specification.Spec, rf: sizes.Device, states: dict[str, dict], h: Held) -> tuple[float, int]:
    """RF's longest segment (10 nm grid) whose need, i_bus_bound x RF x (1 + iv_headroom), stays within
    (1 - margin) of the swing's room at every corner, by bisection; and the probes made."""
    headroom = spec.conditions["iv_headroom"]
    kits = {c: bias.kit_rppd(spec.corners[c].res) for c in states}

    def use(n: int) -> dict[str, float]:
        l = round(n * sizes.GRID, 6)
        return {c: s["bound"] * kits[c].resistance(rf.w, l, rf.b, rf.ps, spec.corners[c].temp) * (1 + headroom) / s["room"]
                for c, s in states.items()}

    def fits(n: int) -> bool:
        return all(iv_slack(h, u) >= 0 for u in use(n).values())

    n_lo = math.ceil(sizes.RPPD_MIN_L / sizes.GRID - 1e-9)
    n_hi = math.floor(sizes.RHIGH_MAX_L / sizes.GRID + 1e-9)
    if not fits(n_lo):
        c, u = max(use(n_lo).items(), key=lambda kv: kv[1])
        raise SizeError(f"{spec.path}: no length of RF meets row iv_range: the shortest ({n_lo * sizes.GRID:g} um) "
                        f"needs {u:.3g} of the swing's room at {c}, held to {1 - h.margin:.3g}")
    probes = 1
    if fits(n_hi):
        return round(n_hi * sizes.GRID, 6), probes + 1
    while n_hi - n_lo > 1:
        probes += 1
        if probes > BISECTIONS + 1:
            raise SizeError(f"{spec.path}: RF's length did not settle within {BISECTIONS} bisections")
        mid = (n_lo + n_hi) // 2
        if fits(mid):
            n_lo = mid
        else:
            n_hi = mid
    return round(n_lo * sizes.GRID, 6), probes


def _sides(low: float, high: float, step: float) -> np.ndarray:
    n = int(math.floor((high - low) / step + 1e-9))
    return np.round(low + step * np.arange(n + 1), 6)


def iv_caps(p: IVProblem, dev: dict, cc_sides: np.ndarray, cf_sides: np.ndarray) -> dict:
    """The least CC and CF area among the pairs of sides (each pair's squares) that keep the phase
    margin and both settling times inside their held bounds at every corner: the phase margin of
    every pair first, then the settling of those that pass, CHUNK at a time in order of area
    (then CC's side, then CF's), stopping at the first batch with a pair that passes."""
    rows = p.rows
    cc, cf = (a.ravel() for a in np.meshgrid(cc_sides, cf_sides, indexing="ij"))
    pm = p.run("pm", dev, (cc.tolist(), cf.tolist()))
    least_pm = np.min([r["pm_deg"] for r in pm.values()], axis=0)
    keep = np.array([iv_slack(rows["iv_pm"], v) >= 0 for v in least_pm])
    if not keep.any():
        k = int(np.argmax(least_pm))
        side, b = rows["iv_pm"].bound
        raise SizeError(f"{p.spec.path}: no CC and CF sides from {cc_sides[0]:g} to {cc_sides[-1]:g} um meet row iv_pm: "
                        f"the best pair ({cc[k]:g} and {cf[k]:g} um) keeps {least_pm[k]:.4g} deg at its worst corner "
                        f"against {side} {b:.4g}")
    order = sorted(np.nonzero(keep)[0], key=lambda k: (cc[k] ** 2 + cf[k] ** 2, cc[k], cf[k]))
    fastest = None
    for start in range(0, len(order), CHUNK):
        batch = order[start:start + CHUNK]
        st = p.run("settle", dev, (cc[batch].tolist(), cf[batch].tolist()))
        fall = np.max([r["t_fall_ns"] for r in st.values()], axis=0)
        rise = np.max([r["t_rise_ns"] for r in st.values()], axis=0)
        ok = [iv_slack(rows["iv_settle_fall"], f) >= 0 and iv_slack(rows["iv_settle_rise"], r) >= 0
              for f, r in zip(fall, rise)]
        if any(ok):
            i = ok.index(True)
            k = batch[i]
            return {"cc": float(cc[k]), "cf": float(cf[k]), "pm_deg": float(least_pm[k]), "t_fall_ns": float(fall[i]),
                    "t_rise_ns": float(rise[i]), "pairs": len(cc), "settled": start + len(batch)}
        i = int(np.argmin(np.maximum(fall, rise)))
        if fastest is None or max(fall[i], rise[i]) < max(fastest[1], fastest[2]):
            fastest = (batch[i], fall[i], rise[i])
    k, f, r = fastest
    raise SizeError(f"{p.spec.path}: no CC and CF sides meet rows iv_settle_fall and iv_settle_rise with iv_pm: the "
                    f"fastest pair that keeps the phase margin ({cc[k]:g} and {cf[k]:g} um) settles in {f:.4g} ns "
                    f"falling and {r:.4g} ns rising at its worst corner, held to {rows['iv_settle_fall'].bound[1]:.4g} "
                    f"and {rows['iv_settle_rise'].bound[1]:.4g} ns")


def _square(d: sizes.Device, side: float) -> sizes.Device:
    return replace(d, w=side, l=side)


def iv_figure(name: str, f: dict) -> float:
    """Row `name`'s figure from iv.figures in the row's unit."""
    key = IV_ROWS[name]
    if key == "offset_uv":
        return 1e6 * abs(f["offset_sys_v"])
    if key == "offset_sigma_uv":
        return 1e6 * f["offset_sigma_v"]
    if f[key] is None:
        raise SizeError(f"{f['corner']}: no {key}: {f.get('settle_refused', 'not predicted')}")
    return f[key]


def solve_iv(spec: specification.Spec, tile_dev: dict[str, sizes.Device], bias_dev: dict[str, sizes.Device],
             iv_dev: dict[str, sizes.Device], tables_dir: str | Path = TABLES, jobs: int = 1, log=print) -> dict:
    """MSRC's fingers, RF's segment length and CC's and CF's sides from the converter's rows, in
    passes until they repeat (at most IV_ROUNDS): MSRC by iv_fingers, RF by iv_length, the caps by
    iv_caps on a coarse grid and then a fine one; the held devices as given. Every row checked at
    the result (SizeError naming the row, corner and figure where one misses)."""
    t0 = time.monotonic()
    p = IVProblem(spec, tile_dev, bias_dev, tables_dir, jobs)
    dev = dict(iv_dev)
    history = []
    scans: dict = {}
    try:
        cond = spec.conditions
        for rnd in range(1, IV_ROUNDS + 1):
            before = tuple(dev[n] for n in IV_SIZED)
            states = p.run("state", dev)
            over = {c: s["bound"] for c, s in states.items() if s["bound"] > cond["iv_bus_peak"] * (1 + 1e-9)}
            if over:
                raise SizeError(f"{spec.path}: iv_bus_peak = {cond['iv_bus_peak']:g} A does not bound the bus current "
                                "of the edge workload: " + ", ".join(f"{c} {v:.4g} A" for c, v in over.items()))
            dev["MSRC"] = replace(dev["MSRC"], nf=iv_fingers(states))
            states = p.run("state", dev)
            l, probes = iv_length(spec, dev["RF"], states, p.rows["iv_range"])
            dev["RF"] = replace(dev["RF"], l=l)
            # the caps rest on MSRC and RF alone among the sized devices
            key = (dev["MSRC"], dev["RF"])
            if key not in scans:
                coarse = iv_caps(p, dev, _sides(CAP_LOW, CAP_HIGH, CAP_COARSE), _sides(CAP_LOW, CAP_HIGH, CAP_COARSE))
                fine = iv_caps(p, dev, *(_sides(max(CAP_LOW, coarse[k] - FINE_SPAN), coarse[k] + FINE_SPAN, CAP_FINE)
                                        for k in ("cc", "cf")))
                scans[key] = (coarse, fine)
            coarse, fine = scans[key]
            dev["CC"], dev["CF"] = _square(dev["CC"], fine["cc"]), _square(dev["CF"], fine["cf"])
            history.append({"round": rnd, "msrc_nf": dev["MSRC"].nf, "rf_l": l, "rf_probes": probes,
                            "cc": fine["cc"], "cf": fine["cf"], "coarse": coarse, "fine": fine})
            log(f"size: converter: round {rnd}: MSRC nf {dev['MSRC'].nf}, RF l {l:g} um, CC {fine['cc']:g} um, "
                f"CF {fine['cf']:g} um (least phase margin {fine['pm_deg']:.3g} deg, settling {fine['t_fall_ns']:.4g} "
                f"and {fine['t_rise_ns']:.4g} ns)")
            if tuple(dev[n] for n in IV_SIZED) == before:
                break
        figs = p.run("figures", dev)
    finally:
        p.close()
    figures, slacks = {}, {}
    for name, h in p.rows.items():
        figures[name] = {c: iv_figure(name, f) for c, f in figs.items() if c in h.corners(spec)}
        for c, v in figures[name].items():
            slacks[(name, c)] = iv_slack(h, v)
    (row, corner), s = worst(slacks)
    if s < 0:
        h = p.rows[row]
        raise SizeError(f"{spec.path}: the converter misses row {row} ({h.row.figure}) at {corner}: "
                        f"{figures[row][corner]:.4g} against the bound held by a margin of {h.margin:g}"
                        + (" (the share of the swing's room the range needs, held to 1 - margin)" if row == "iv_range" else
                           f" ({h.bound[0]} {h.bound[1]:.4g} {h.row.unit})"))
    return {"devices": dev, "rows": list(p.rows.values()), "figures": figures, "slacks": slacks, "corners": figs,
            "history": history, "evaluations": p.evaluations, "seconds": time.monotonic() - t0}


# output

HEADER = """\
# Generated by `make size` (thalamsize size, thalamsize/solver.py); do not edit. The committed copy,
# design/column.sizes.toml, is held equal to the one `make size` writes under build/sizes/ (signoff's
# [[rebuilt]] in signoff/column.toml).
# Inputs:
#   {spec} (the conditions and the [margins])
#   {limits} (the locked rows and corners){signoff}
#   {held} (the devices the solver holds)
#   the device tables of `make tables`
# Sized by the solver: {free}.
# Held: {held_names}.
# Units: um. wf is the width of one finger, nf the number of fingers, l the gate length; a device's
# total width is wf * nf. Bounds held by thalamsize.sizes: kit minimums, wf at most 5, l at most 10,
# nf at most 20, a 10 nm grid; the mirrors (MPD, MP2, MP3, MN1, MN2) wf >= 0.9 and l >= 1.35 (nMOS)
# or 1.20 (pMOS) on a 30 nm grid (DR-6); MP4A and MP4B ten equal fingers.
"""


BIAS_HEADER = """\
# Generated by `make size` (thalamsize size, thalamsize/solver.py); do not edit. The committed copy,
# design/bias.sizes.toml, is held equal to the one `make size` writes under build/sizes/ (signoff's
# [[rebuilt]] in signoff/column.toml).
# Inputs:
#   {spec} (the [margins] of bias_min and bias_max)
#   {limits} (the corners){signoff}
#   {bias_held} (the devices the solver holds)
#   {held} (MF1, MA1 and MB1, which set the current a tile's MB1 carries)
#   the device tables of `make tables` and the kit's rhigh files (cornerRES.lib, resistors_mod.lib)
# Sized by the solver: RB's segment length l.
# Held: {held_names}; RB's w, b and ps.
# Units: um. wf is the width of one finger, nf the number of fingers, l the gate length. RB is the
# kit's rhigh: w its width, l the length of one segment, b its bends, ps the poly space between
# segments. MBP1 and MBP2 are the tile's MB1.
"""


IV_HEADER = """\
# Generated by `make size` (thalamsize size, thalamsize/solver.py); do not edit. The committed copy,
# design/iv.sizes.toml, is held equal to the one `make size` writes under build/sizes/ (signoff's
# [[rebuilt]] in signoff/column.toml).
# Inputs:
#   {spec} (the conditions and the [margins] of the iv rows)
#   {limits} (the corners){signoff}
#   {iv_held} (the devices the solver holds, and the start of those it sizes)
#   the tile's and the bias cell's sizes as this run solves them (the bias and the bus current)
#   the device tables of `make tables` and the kit's rppd, cap_cmim and mismatch files
# Sized by the solver: MSRC's fingers, RF's segment length l, CC's and CF's sides.
# Held: {held_names}; MSRC's wf and l; RF's w, b and ps.
# Units: um. wf is the width of one finger, nf the number of fingers, l the gate length. RZ and RF
# are the kit's rppd: w their width, l the length of one segment, b their bends, ps the poly space
# between segments. CC and CF are the kit's cap_cmim, w by l.
"""


def _rel(spec: specification.Spec, p: Path) -> str:
    root = spec.path.resolve().parent.parent
    try:
        return str(p.resolve().relative_to(root))
    except ValueError:
        return str(p)


def _device_text(d: sizes.Device) -> str:
    text = f"\n[device.{d.name}]\nkind = \"{d.kind}\"\n"
    if d.kind == "dpantenna":
        return text + f"w = {d.w:g}\nl = {d.l:g}\n"
    if d.kind in ("rhigh", "rppd"):
        return text + f"w = {d.w:g}\nl = {d.l:g}\nb = {d.b}\nps = {d.ps:g}\n"
    if d.kind == "cap_cmim":
        return text + f"w = {d.w:g}\nl = {d.l:g}\n"
    return text + f"wf = {d.wf:g}\nl = {d.l:g}\nnf = {d.nf}\n"


def render(result: dict, spec_arg: str, held_arg: str) -> str:
    spec = result["spec"]
    held_names = [n for n in netlist.COL_TILE_DEVICES if n not in FREE]
    text = HEADER.format(spec=spec_arg, limits=_rel(spec, spec.limits),
                         signoff=f"\n#   {_rel(spec, spec.signoff)} (the project's own binding rows)" if spec.signoff else "",
                         held=held_arg,
                         free=", ".join(FREE), held_names=", ".join(held_names))
    for name in netlist.COL_TILE_DEVICES:
        text += _device_text(result["devices"][name])
    return text


def render_bias(result: dict, spec: specification.Spec, spec_arg: str, bias_held_arg: str, held_arg: str) -> str:
    held_names = [n for n in netlist.COL_BIAS_DEVICES if n != "RB"]
    text = BIAS_HEADER.format(spec=spec_arg, limits=_rel(spec, spec.limits),
                              signoff=(f"\n#   {_rel(spec, spec.signoff)} (the bias window: rows bias_min and bias_max)"
                                       if spec.signoff else ""),
                              bias_held=bias_held_arg, held=held_arg, held_names=", ".join(held_names))
    for name in netlist.COL_BIAS_DEVICES:
        text += _device_text(result["devices"][name])
    return text


def render_iv(result: dict, spec: specification.Spec, spec_arg: str, iv_held_arg: str) -> str:
    held_names = [n for n in netlist.COL_IV_DEVICES if n not in IV_SIZED]
    text = IV_HEADER.format(spec=spec_arg, limits=_rel(spec, spec.limits),
                            signoff=(f"\n#   {_rel(spec, spec.signoff)} (the rows of col_iv)" if spec.signoff else ""),
                            iv_held=iv_held_arg, held_names=", ".join(held_names))
    for name in netlist.COL_IV_DEVICES:
        text += _device_text(result["devices"][name])
    return text


def _row_report(h: Held, figures: dict, slacks: dict, ends: dict | None) -> dict:
    sl = {c: s for (r, c), s in slacks.items() if r == h.row.name}
    c, s = worst(sl)
    side, b = h.bound
    out = {"row": h.row.name, "figure": h.row.figure, "unit": h.row.unit,
           "limit": [side, h.row.max if side == "max" else h.row.min], "margin": h.margin, "held_to": b,
           "worst_corner": c, "worst": figures[h.row.name][c], "slack": s, "by_corner": figures[h.row.name]}
    if ends is not None:
        out.update(worst_end=ends[h.row.name][c], end_by_corner=ends[h.row.name])
    return out


def report(result: dict, bias_result: dict | None = None, iv_result: dict | None = None) -> dict:
    rows = [_row_report(h, result["figures"], result["slacks"], result.get("ends")) for h in result["rows"]]
    window = set(ENDS) if bias_result is not None else set()
    window |= set(IV_ROWS) if iv_result is not None else set()
    out = {"generated_by": "thalamsize size", "rows": rows,
           "bias_window_na": [1e9 * v for v in result["spec"].bias_window],
           "not_sized_for": [{"row": r.name, "figure": r.figure, "why": "stretch row" if r.stretch else "no equation"}
                             for r in result["other"] if r.name not in window],
           "area_um2": result["area_um2"], "start_area_um2": result["start_area_um2"],
           "evaluations": result["evaluations"], "seconds": result["seconds"], "history": result["history"],
           "devices": {n: {"wf": d.wf, "l": d.l, "nf": d.nf} for n, d in result["devices"].items() if n in FREE}}
    if bias_result is not None:
        rb = bias_result["devices"]["RB"]
        out["bias"] = {"rows": [_row_report(h, bias_result["figures"], bias_result["slacks"], None)
                                for h in bias_result["rows"]],
                       "rb": {"w": rb.w, "l": rb.l, "b": rb.b, "ps": rb.ps}, "corners": bias_result["corners"],
                       "probes": bias_result["probes"]}
    if iv_result is not None:
        d = iv_result["devices"]
        keys = ("r_f", "zt", "a0_db", "fc_hz", "pm_deg", "t_fall_ns", "t_rise_ns", "t_fall_linear_ns", "t_rise_linear_ns",
                "slew_v_per_us", "vout_low_v", "vout_high_v", "range_use", "i_bus_bound", "offset_sys_v",
                "offset_sigma_v", "idd_a", "i_tail", "i_msrc", "i_source_need", "c_c", "c_f")
        out["iv"] = {"rows": [_row_report(h, iv_result["figures"], iv_result["slacks"], None) for h in iv_result["rows"]],
                     "devices": {"MSRC": {"wf": d["MSRC"].wf, "l": d["MSRC"].l, "nf": d["MSRC"].nf},
                                 "RF": {"w": d["RF"].w, "l": d["RF"].l, "b": d["RF"].b, "ps": d["RF"].ps},
                                 "CC": {"w": d["CC"].w, "l": d["CC"].l}, "CF": {"w": d["CF"].w, "l": d["CF"].l}},
                     "corners": {c: {k: f[k] for k in keys} for c, f in iv_result["corners"].items()},
                     "history": iv_result["history"], "evaluations": iv_result["evaluations"],
                     "seconds": iv_result["seconds"]}
    return out


def markdown(rep: dict) -> str:
    lo, hi = rep["bias_window_na"]
    lines = [f"| row | limit | margin | held to | worst corner | bias there | predicted | slack |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rep["rows"] + (rep["bias"]["rows"] if "bias" in rep else []) + (rep["iv"]["rows"] if "iv" in rep else []):
        end = r.get("worst_end", "cell")
        end = {"bias_min": f"{lo:g} nA", "bias_max": f"{hi:g} nA", "both": "either"}.get(end, end)
        lines.append(f"| {r['row']} | {r['limit'][0]} {r['limit'][1]:g} {r['unit']} | {r['margin']:g} | "
                     f"{r['held_to']:.4g} | {r['worst_corner']} | {end} | {_fmt(r['worst'])} | {r['slack']:+.3f} |")
    lines.append("")
    lines.append(f"The tile's rows are predicted with the bias at {lo:g} nA and at {hi:g} nA (the window of bias_min "
                 "and bias_max) and held at the worse; \"bias there\" names that end at the worst corner, \"cell\" "
                 "the bias cell's own prediction.")
    lines.append("Not sized for: " + ", ".join(f"{r['row']} ({r['why']})" for r in rep["not_sized_for"]))
    lines.append(f"Area {rep['area_um2']:.1f} um^2 (start {rep['start_area_um2']:.1f}); {rep['evaluations']} corner "
                 f"evaluations, each at both ends of the window, in {len(rep['history'])} solve(s); "
                 f"{rep['seconds']:.0f} s.")
    if "bias" in rep:
        b = rep["bias"]
        rb = b["rb"]
        lines += ["", f"RB: w {rb['w']:g} um, b {rb['b']}, ps {rb['ps']:g} um, segment l {rb['l']:g} um "
                      f"({len(b['probes'])} probes).", "",
                  "| corner | R (Mohm) | I_ref (nA) | VBP (V) | ibias, a tile's MB1 (nA) |", "|---|---|---|---|---|"]
        for c, f in b["corners"].items():
            lines.append(f"| {c} | {f['r_ohm'] / 1e6:.4f} | {f['i_ref_na']:.2f} | {f['vbp']:.3f} | {f['ibias_na']:.2f} |")
    if "iv" in rep:
        v = rep["iv"]
        d = v["devices"]
        lines += ["", "iv_range's figure is the share of the swing's room that i_bus_bound x RF x (1 + iv_headroom) "
                      "needs, held to 1 - margin.",
                  f"Converter: MSRC nf {d['MSRC']['nf']}, RF l {d['RF']['l']:g} um (b {d['RF']['b']}), CC "
                  f"{d['CC']['w']:g} um, CF {d['CF']['w']:g} um square; {v['evaluations']} corner evaluations in "
                  f"{len(v['history'])} pass(es); {v['seconds']:.0f} s.", "",
                  "| corner | RF (kohm) | PM (deg) | fc (MHz) | t_fall (ns) | t_rise (ns) | swing (V) | range use | "
                  "offset (uV) | sigma (uV) | I_DD (uA) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c, f in v["corners"].items():
            lines.append(f"| {c} | {f['r_f'] / 1e3:.1f} | {f['pm_deg']:.1f} | {f['fc_hz'] / 1e6:.2f} | {f['t_fall_ns']:.0f} | "
                         f"{f['t_rise_ns']:.0f} | {f['vout_low_v']:.2f} to {f['vout_high_v']:.2f} | {f['range_use']:.3f} | "
                         f"{1e6 * f['offset_sys_v']:.1f} | {1e6 * f['offset_sigma_v']:.0f} | {1e6 * f['idd_a']:.1f} |")
    return "\n".join(lines)


def _write_checked(files: list[tuple[Path, str, dict]]) -> None:
    """Write each (path, text, schematic) through a temporary file that the sizes loader must take,
    and sizes.check_solved too where it holds a mirror or link device; a refused one leaves every path
    as it was."""
    tmps = []
    try:
        for path, text, schematic in files:
            path.parent.mkdir(parents=True, exist_ok=True)
            tmp = path.with_name(path.name + ".tmp")
            tmp.write_text(text)
            tmps.append(tmp)
            sizes.load(tmp, schematic=schematic)   # the file as the build will read it
            if set(schematic) & {*sizes.MIRRORS, *sizes.LINK}:
                sizes.check_solved(tmp)
    except sizes.SizesError:
        for tmp in tmps:
            tmp.unlink()
        raise
    for tmp, (path, _, _) in zip(tmps, files):
        tmp.replace(path)


def main(argv=None) -> int:
    import argparse
    import sys

    ap = argparse.ArgumentParser(prog="thalamsize size", description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--held", default=HELD)
    ap.add_argument("--bias-held", default=BIAS_HELD, help="the bias cell's held devices (default %(default)s)")
    ap.add_argument("--tables", default=TABLES)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--bias-out", default=None, help=f"the bias cell's sizes (default: {BIAS_OUT} beside --out)")
    ap.add_argument("--iv-held", default=IV_HELD, help="the converter's held devices (default %(default)s)")
    ap.add_argument("--iv-out", default=None, help=f"the converter's sizes (default: {IV_OUT} beside --out)")
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                    help="processes that predict corners at once (the figures do not depend on it)")
    args = ap.parse_args(argv)
    out = Path(args.out)
    bias_out = Path(args.bias_out) if args.bias_out else out.with_name(BIAS_OUT)
    iv_out = Path(args.iv_out) if args.iv_out else out.with_name(IV_OUT)
    try:
        bias_dev = load_bias_held(args.bias_held, args.held)
        iv_dev = load_iv_held(args.iv_held)
        result = solve(args.spec, args.held, args.tables, jobs=max(1, args.jobs))
        bias_result = solve_bias(result["spec"], result["devices"], bias_dev, args.tables, jobs=max(1, args.jobs))
        iv_result = solve_iv(result["spec"], result["devices"], bias_result["devices"], iv_dev, args.tables,
                             jobs=max(1, args.jobs))
    except SizeError as e:
        print(f"thalamsize size: {e}", file=sys.stderr)
        return 2
    texts = [(out, render(result, args.spec, args.held), netlist.COL_TILE_DEVICES),
             (bias_out, render_bias(bias_result, result["spec"], args.spec, args.bias_held, args.held),
              netlist.COL_BIAS_DEVICES),
             (iv_out, render_iv(iv_result, result["spec"], args.spec, args.iv_held), netlist.COL_IV_DEVICES)]
    try:
        _write_checked(texts)
    except sizes.SizesError as e:
        print(f"thalamsize size: the sizes would be refused: {e}", file=sys.stderr)
        return 2
    rep = report(result, bias_result, iv_result)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(json.dumps(rep, indent=1, default=float) + "\n")
    print(markdown(rep))
    print(f"wrote {out}\nwrote {bias_out}\nwrote {iv_out}\nwrote {args.report}")
    return 0
