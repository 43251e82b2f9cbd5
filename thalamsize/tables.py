"""Device tables of sg13_hv_nmos and sg13_hv_pmos (build step 1): file format, loader, interpolation.

A table is a CSV file written by `make tables` (thalamsize/tablegen.py) into build/tables/, one a
device, process corner and temperature, named DEVICE_CORNER_TEMP.csv (temperature -40 as m40). Its
first lines are a header, `# key = value`: kit, device, corner, temp, ngspice, and the sweep of each
axis (sweep.L, sweep.W, sweep.VGS, sweep.VDS, sweep.VBS, each a list of values). Then the columns

    L, W        gate length and finger width, um
    VGS, VDS    |V_GS|, |V_DS|, V (source-referred magnitudes; for the pMOS V_SG and V_SD)
    VBS         |V_BS|, V: the bulk reverse-biased against the source by this much
    ID/W        |I_D| at the drain terminal over W, A/um
    gm/ID       d|I_D|/d|V_GS| over |I_D|, 1/V (positive for both devices)
    gds/ID      d|I_D|/d|V_DS| over |I_D|, 1/V
    gmb/ID      d|I_D|/dV_BS over |I_D|, 1/V, V_BS positive towards forward bias (so |I_D| falls
                as |V_BS| grows)
    cgg/W       total gate capacitance over W, F/um: intrinsic, overlaps and fringe
    V_T         the model's threshold voltage magnitude at that bias, V

The loader refuses, naming the file and the fault: a kit other than ihp-sg13g2, a missing header
key or column, a non-numeric or empty entry, a value off the header's sweep, a hole in the sweep (a
grid point without a row) or a point twice, and any request outside the swept range: it never
extrapolates.

Interpolation is on the grid, a tensor product of one-dimensional rules: linear in 1/W
(narrow-width effects go as 1/W) and in V_DS; in ln(L), V_GS and V_BS the mean of the two quadratics
through each interval's nodes and the next node on either side (see QUADRATIC). ID/W is interpolated
in its logarithm, the other columns as they are; along V_DS, ln(ID/W) is a cubic Hermite curve whose
slope at each node is the table's gds/ID (see HERMITE).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

KIT = "ihp-sg13g2"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
AXES = ("L", "W", "VGS", "VDS", "VBS")
OUTPUTS = ("ID/W", "gm/ID", "gds/ID", "gmb/ID", "cgg/W", "V_T")
COLUMNS = AXES + OUTPUTS
HEADER_KEYS = ("kit", "device", "corner", "temp", "ngspice") + tuple(f"sweep.{a}" for a in AXES)
# How close a value must come to a sweep value or a range end to count as on it.
TOL = 1e-6
# Axes interpolated by piecewise quadratics rather than straight lines: along them ln(ID/W) bends
# most between grid points (body effect, moderate inversion, short channels). Against a second
# simulation (tt, 27 C) straight lines put a pMOS at L 4 um, |V_GS| 1.21 V, |V_BS| 1.0 V 4.8 % low
# in ID/W, and an nMOS 0.7/0.7 um in weak inversion 10 % high; along W the quadratic did worse than
# the straight line and is not used (docs/design-notes.md, section "Device tables").
QUADRATIC = ("L", "VGS", "VBS")
# ln(ID/W) along V_DS is the cubic Hermite rule between the two neighbouring nodes, each node's slope
# being the table's gds/ID there (the other columns stay straight lines in V_DS). Straight lines in
# ln(ID/W) between the V_DS nodes 0.3 and 1.0 V, across the saturation knee, put a diode-connected
# mirror device's current low against its copy at another V_DS: the mirrors of col_tile read a
# systematic flat-field error of -6.7 nA against ngspice's -5.5 nA (tt, 27 C, 1 pA), and the Hermite
# rule -5.3 nA (the design notes, section "Equation layer", "Two changes to the tables' interpolation").
HERMITE = "VDS"
# vgs_for solves the interpolant to this V_GS (V) within at most this many steps (a count).
VGS_XTOL = 1e-10
VGS_MAXITER = 60


class TableError(ValueError):
    """A table that cannot be used, or a request it cannot serve; the message names the file."""


def table_name(device: str, corner: str, temp: int | float) -> str:
    t = int(round(temp))
    return f"{device}_{corner}_{'m' if t < 0 else ''}{abs(t)}"


def write(path: str | Path, header: dict[str, str], cols: dict[str, np.ndarray]) -> None:
    """Write a table: the header lines, then the columns in COLUMNS order."""
    path = Path(path)
    n = {len(v) for v in cols.values()}
    if len(n) != 1 or set(cols) != set(COLUMNS):
        raise TableError(f"{path}: cannot write columns {sorted(cols)} of lengths {sorted(n)}")
    lines = [f"# thalamsize device table, written by `make tables` (thalamsize/tablegen.py); not committed"]
    lines += [f"# {k} = {v}" for k, v in header.items()]
    data = np.column_stack([np.asarray(cols[c], dtype=float) for c in COLUMNS])
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n" + ",".join(COLUMNS) + "\n")
        fmt = ["%.6g"] * len(AXES) + ["%.6e"] * len(OUTPUTS)
        np.savetxt(f, data, fmt=fmt, delimiter=",")
    tmp.replace(path)


def _read_header(path: Path) -> tuple[dict[str, str], int]:
    header: dict[str, str] = {}
    n = 0
    with open(path, errors="replace") as f:
        for line in f:
            if not line.startswith("#"):
                break
            n += 1
            m = re.match(r"#\s*([\w.]+)\s*=\s*(.*?)\s*$", line)
            if m:
                header[m.group(1)] = m.group(2)
    return header, n


def _floats(path: Path, key: str, text: str) -> np.ndarray:
    try:
        v = np.array([float(x) for x in text.split()])
    except ValueError:
        raise TableError(f"{path}: header {key} = {text!r} is not a list of numbers") from None
    if len(v) == 0 or not np.all(np.isfinite(v)):
        raise TableError(f"{path}: header {key} is empty or not finite")
    if len(v) > 1 and not np.all(np.diff(v) > 0):
        raise TableError(f"{path}: header {key} does not rise")
    return v


@dataclass
class Table:
    path: Path
    header: dict[str, str]
    axes: dict[str, np.ndarray]
    values: dict[str, np.ndarray]  # each of shape (nL, nW, nVGS, nVDS, nVBS)
    _ln_idw: np.ndarray | None = None  # ln(ID/W) at the nodes, taken once (the whole table's log)
    _poly: dict | None = None          # each axis's weights as quadratics in each interval (_fast_weights)
    _views: dict | None = None         # DeviceView by (L, W), at most VIEWS of them

    def ln_idw(self) -> np.ndarray:
        if self._ln_idw is None:
            self._ln_idw = np.log(self.values["ID/W"])
        return self._ln_idw

    @property
    def device(self) -> str:
        return self.header["device"]

    @property
    def corner(self) -> str:
        return self.header["corner"]

    @property
    def temp(self) -> float:
        return float(self.header["temp"])

    def _coords(self, name: str, x) -> np.ndarray:
        x = np.asarray(x, dtype=float)
        if name == "L":
            return np.log(x)
        if name == "W":
            return -1.0 / x
        return x

    def check_range(self, **req) -> None:
        """Each axis given (by name) within its sweep, TOL allowed past either end."""
        for a in req:
            v = np.asarray(req[a], dtype=float)
            lo, hi = self.axes[a][0], self.axes[a][-1]
            if not np.all(np.isfinite(v)):
                raise TableError(f"{self.path}: {a} = {req[a]!r} is not a number")
            bad = (v < lo - TOL) | (v > hi + TOL)
            if np.any(bad):
                first = np.atleast_1d(v)[np.atleast_1d(bad)][0]
                raise TableError(f"{self.path}: {a} = {first:g} is outside the swept range {lo:g} to {hi:g} "
                                 "(no extrapolation)")

    def _weights(self, a: str, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Node indices and weights along axis `a` for query coordinates x (shape N): linear between
        the two neighbours; along QUADRATIC axes with three or more nodes, the mean of the two
        quadratics through the interval's nodes and the node on either side (a single quadratic in
        an end interval), which is continuous and passes through every node."""
        c = self._coords(a, self.axes[a])
        n = len(c)
        if n == 1:
            return np.zeros((len(x), 1), dtype=int), np.ones((len(x), 1))
        k = np.clip(np.searchsorted(c, x, side="right") - 1, 0, n - 2)
        if a not in QUADRATIC or n < 3:
            t = (x - c[k]) / (c[k + 1] - c[k])
            return np.stack([k, k + 1], axis=1), np.stack([1 - t, t], axis=1)
        idx = np.stack([k - 1, k, k + 1, k + 2], axis=1)
        w = np.zeros((len(x), 4))

        def lagrange(nodes):
            xs = c[np.clip(nodes, 0, n - 1)]
            out = np.zeros((len(x), 3))
            for p in range(3):
                term = np.ones(len(x))
                for q in range(3):
                    if p != q:
                        term *= (x - xs[:, q]) / (xs[:, p] - xs[:, q])
                out[:, p] = term
            return out

        has_left, has_right = k >= 1, k + 2 <= n - 1
        # nodes k-1, k, k+1 and k, k+1, k+2; where one side runs off the axis its weight is 0, and
        # a shifted (valid) triple stands in so that no division by zero occurs
        left = np.where(has_left[:, None], lagrange(idx[:, 0:3] + (~has_left)[:, None]), 0.0)
        right = np.where(has_right[:, None], lagrange(idx[:, 1:4] - (~has_right)[:, None]), 0.0)
        both = has_left & has_right
        wl = np.where(both, 0.5, np.where(has_left, 1.0, 0.0))[:, None]
        wr = np.where(both, 0.5, np.where(has_right, 1.0, 0.0))[:, None]
        w[:, 0:3] += wl * left
        w[:, 1:4] += wr * right
        return np.clip(idx, 0, n - 1), w

    def _fast_weights(self, a: str, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The same as _weights(a, x), from a table made once per axis: inside each interval every
        node's weight is a polynomial of at most second degree in the coordinate (a straight line, or
        the mean of two quadratics), so _weights is sampled at three points inside each interval and the
        polynomial through them is kept, in the interval's own coordinate t = x - c_k. A test holds
        the two within 1e-12 over every axis of a table."""
        if self._poly is None:
            self._poly = {}
        if a not in self._poly:
            c = self._coords(a, self.axes[a])
            n = len(c)
            if n == 1:
                self._poly[a] = (c, None, None)
            else:
                h = np.diff(c)
                # three points strictly inside each interval (a node itself belongs to the next one)
                ts = np.stack([h / 4, h / 2, 3 * h / 4], axis=1)                # (n-1, 3) in t
                ix, w = self._weights(a, (c[:-1, None] + ts).ravel())
                m = ix.shape[1]
                ix = ix.reshape(n - 1, 3, m)[:, 0, :]                        # the same nodes at all three
                w = w.reshape(n - 1, 3, m)                                   # (interval, sample, node)
                # the quadratic through (h/4, w0), (h/2, w1), (3h/4, w2): w = p0 + p1 t + p2 t^2
                hh = h[:, None]
                w0, w1, w2 = w[:, 0, :], w[:, 1, :], w[:, 2, :]
                p2 = 8 * (w0 - 2 * w1 + w2) / hh**2
                p1 = 2 * (w2 - w0) / hh - p2 * hh
                p0 = w1 - p1 * hh / 2 - p2 * hh**2 / 4
                self._poly[a] = (c, ix, np.stack([p0, p1, p2], axis=2))
        c, ix, p = self._poly[a]
        if ix is None:
            return np.zeros((len(x), 1), dtype=int), np.ones((len(x), 1))
        k = np.clip(np.searchsorted(c, x, side="right") - 1, 0, len(c) - 2)
        t = (x - c[k])[:, None]
        pk = p[k]
        return ix[k], pk[:, :, 0] + t * (pk[:, :, 1] + t * pk[:, :, 2])

    def _interpolate(self, out: str, coords: list[np.ndarray], parts=None) -> np.ndarray:
        """One output at the query coordinates (one array per axis of AXES); `parts`, each axis's
        (node indices, weights) for those coordinates, may be passed in so that several outputs share
        them."""
        if parts is None:
            parts = [self._fast_weights(a, x) for a, x in zip(AXES, coords)]
        j = AXES.index(HERMITE)
        return _interpolate(self.values, self.ln_idw, out, parts, j, coords[j],
                            self._coords(HERMITE, self.axes[HERMITE]))

    def _query(self, axes: tuple[str, ...], req: dict) -> tuple[tuple, list[np.ndarray]]:
        """Range-check the request (a value per axis) and return its broadcast shape and each axis's
        coordinates, clipped to the sweep (TOL past an end is served as the end)."""
        self.check_range(**req)
        b = np.broadcast_arrays(*[np.asarray(req[a], dtype=float) for a in axes])
        coords = [np.clip(self._coords(a, x), self._coords(a, self.axes[a][0]),
                          self._coords(a, self.axes[a][-1])).ravel() for a, x in zip(axes, b)]
        return b[0].shape, coords

    def at(self, L, W, VGS, VDS, VBS, outputs=OUTPUTS) -> dict[str, np.ndarray | float]:
        """Interpolated outputs at a point (or arrays of points, broadcast together). With one L and
        one W the work goes through that size's DeviceView (the same rule, contracted along L and W
        once); arrays of L or W take the whole tensor product here."""
        _check_outputs(self.path, outputs)
        if np.ndim(L) == 0 and np.ndim(W) == 0:
            return self.view(L, W).at(VGS, VDS, VBS, outputs)
        shape, coords = self._query(AXES, dict(L=L, W=W, VGS=VGS, VDS=VDS, VBS=VBS))
        parts = [self._fast_weights(a, x) for a, x in zip(AXES, coords)]
        return {out: _shaped(self._interpolate(out, coords, parts), shape) for out in outputs}

    def view(self, L: float, W: float) -> "DeviceView":
        """The table at one gate length and finger width: every output (and ln(ID/W)) contracted
        along L and W with this table's weights, so that a device of that size is interpolated along
        V_GS, V_DS and V_BS alone. The tensor-product rule is separable, so the result is the whole
        rule's to rounding; a test holds the two within 1e-12. Views are kept by (L, W), at most
        VIEWS a table (the oldest dropped first)."""
        L, W = float(L), float(W)
        if self._views is None:
            self._views = {}
        key = (L, W)
        if key not in self._views:
            self.check_range(L=L, W=W, VGS=self.axes["VGS"][0], VDS=self.axes["VDS"][0], VBS=self.axes["VBS"][0])
            parts = []
            for a, x in (("L", L), ("W", W)):
                c = np.clip(self._coords(a, x), self._coords(a, self.axes[a][0]), self._coords(a, self.axes[a][-1]))
                ix, w = self._fast_weights(a, np.atleast_1d(c))
                parts.append((ix[0], w[0]))
            (il, wl), (iw, ww) = parts

            def contract(v: np.ndarray) -> np.ndarray:
                return np.einsum("i,j,ij...->...", wl, ww, v[np.ix_(il, iw)])

            vals = {out: contract(self.values[out]) for out in OUTPUTS}
            if len(self._views) >= VIEWS:
                self._views.pop(next(iter(self._views)))
            self._views[key] = DeviceView(self, L, W, vals, contract(self.ln_idw()))
        return self._views[key]

    def vgs_for(self, idw: float, L: float, W: float, VDS: float, VBS: float) -> float:
        """|V_GS| at which |I_D|/W equals `idw` (A/um) at the given L, W, V_DS and V_BS: the inverse
        of `at` (DeviceView.vgs_for)."""
        return self.view(L, W).vgs_for(idw, VDS, VBS)


# Device views kept a table (a count): about 0.5 MB each, so at most 32 MB a table; a tile of the
# column uses about ten sizes a table, and the solver moves a few of them between evaluations.
VIEWS = 64
VIEW_AXES = ("VGS", "VDS", "VBS")


def _check_outputs(path, outputs) -> None:
    for out in outputs:
        if out not in OUTPUTS:
            raise TableError(f"{path}: no output {out!r}; the outputs are {', '.join(OUTPUTS)}")


def _shaped(v: np.ndarray, shape: tuple):
    v = v.reshape(shape)
    return float(v) if np.ndim(v) == 0 else v


def _tensor(v: np.ndarray, parts: list[tuple[np.ndarray, np.ndarray]]) -> np.ndarray:
    """The tensor product of the axes' (node indices, weights) over the node values v: for each
    query point, the block of node values that its weights span, contracted with the weights'
    outer product (one gather and one contraction, not a loop over the block's nodes)."""
    n = len(parts[0][0])
    d = len(parts)
    idx = []
    for a, (ix, _) in enumerate(parts):
        shape = [n] + [1] * d
        shape[a + 1] = ix.shape[1]
        idx.append(ix.reshape(shape))
    block = v[tuple(idx)]                      # (n, k_axis1, k_axis2, ...)
    for _, wx in parts:                        # contract one axis at a time, the first left
        block = np.einsum("nk...,nk->n...", block, wx)
    return block


def _interpolate(values: dict, ln_idw, out: str, parts: list, j: int, x: np.ndarray, c: np.ndarray) -> np.ndarray:
    """One output from node values (`values[out]`, and `ln_idw()` the nodes' ln(ID/W)) with each axis's
    (node indices, weights) in `parts`; axis j is V_DS, x the queries' V_DS and c its nodes."""
    if out != "ID/W":
        return _tensor(values[out], parts)
    # ln(ID/W) along V_DS: the cubic Hermite rule through the two neighbouring nodes with the
    # table's own slope there, d ln|I_D| / d|V_DS| = gds/ID (see HERMITE).
    if len(c) < 2:
        return np.exp(_tensor(ln_idw(), parts))
    k = np.clip(np.searchsorted(c, x, side="right") - 1, 0, len(c) - 2)
    h = c[k + 1] - c[k]
    s = (x - c[k]) / h
    idx = np.stack([k, k + 1], axis=1)
    value_w = np.stack([2 * s**3 - 3 * s**2 + 1, -2 * s**3 + 3 * s**2], axis=1)
    slope_w = np.stack([(s**3 - 2 * s**2 + s) * h, (s**3 - s**2) * h], axis=1)
    y = _tensor(ln_idw(), parts[:j] + [(idx, value_w)] + parts[j + 1:])
    d = _tensor(values["gds/ID"], parts[:j] + [(idx, slope_w)] + parts[j + 1:])
    return np.exp(y + d)


@dataclass
class DeviceView:
    """A table at one L and finger width W (Table.view): outputs over V_GS, V_DS and V_BS."""
    table: Table
    L: float
    W: float
    values: dict[str, np.ndarray]   # each of shape (nVGS, nVDS, nVBS)
    ln_values: np.ndarray           # ln(ID/W) at the nodes, contracted the same way

    @property
    def path(self) -> Path:
        return self.table.path

    def _ln(self) -> np.ndarray:
        return self.ln_values

    def at(self, VGS, VDS, VBS, outputs=OUTPUTS) -> dict[str, np.ndarray | float]:
        """Interpolated outputs of this size at a bias (or arrays of biases, broadcast together)."""
        t = self.table
        _check_outputs(t.path, outputs)
        shape, coords = t._query(VIEW_AXES, dict(VGS=VGS, VDS=VDS, VBS=VBS))
        parts = [t._fast_weights(a, x) for a, x in zip(VIEW_AXES, coords)]
        j = VIEW_AXES.index(HERMITE)
        c = t._coords(HERMITE, t.axes[HERMITE])
        return {out: _shaped(_interpolate(self.values, self._ln, out, parts, j, coords[j], c), shape)
                for out in outputs}

    def vgs_for(self, idw: float, VDS: float, VBS: float) -> float:
        """|V_GS| at which |I_D|/W equals `idw` (A/um) at V_DS and V_BS: the interval found on the
        interpolated curve at the sweep's V_GS points and the root solved inside it. Refused where
        the current is outside what the sweep reaches or the curve does not rise there."""
        t, L, W = self.table, self.L, self.W
        if not (isinstance(idw, (int, float)) and math.isfinite(idw) and idw > 0):
            raise TableError(f"{t.path}: ID/W = {idw!r} is not a positive current density")
        vg = t.axes["VGS"]
        curve = np.log(self.at(vg, VDS, VBS, outputs=("ID/W",))["ID/W"])
        target = math.log(idw)
        if not curve[0] <= target <= curve[-1]:
            raise TableError(f"{t.path}: ID/W = {idw:g} A/um is outside {math.exp(curve[0]):g} to "
                             f"{math.exp(curve[-1]):g} A/um reached over V_GS {vg[0]:g} to {vg[-1]:g} V "
                             f"at L {L:g}, W {W:g}, V_DS {VDS:g}, V_BS {VBS:g}")
        k = int(np.searchsorted(curve, target))
        k = min(max(k, 1), len(vg) - 1)
        lo, hi = curve[k - 1], curve[k]
        if not hi > lo:
            raise TableError(f"{t.path}: ID/W does not rise with V_GS between {vg[k-1]:g} and {vg[k]:g} V")
        if target == lo:
            return float(vg[k - 1])
        if target == hi:
            return float(vg[k])
        # The root of the same interpolation that `at` serves, inside the bracketing interval (the
        # interpolant passes through both nodes, so the ends bracket it). A straight line in ln(ID/W)
        # between the nodes alone disagreed with `at` by up to 2 % in current in moderate inversion
        # (a pMOS diode of 3/3 um at 0.23 uA, tt, 27 C), which a mirror's ratio cannot bear.
        # The tensor product is separable, so the curve's own values at the V_GS nodes (ln(ID/W) at
        # this V_DS and V_BS) interpolated along V_GS alone are the whole rule's value at any V_GS.
        def f(v: float) -> float:
            ix, w = t._fast_weights("VGS", np.array([v], dtype=float))
            return float(w[0] @ curve[ix[0]]) - target

        try:
            return float(brentq(f, float(vg[k - 1]), float(vg[k]), xtol=VGS_XTOL, maxiter=VGS_MAXITER))
        except (RuntimeError, ValueError) as e:
            raise TableError(f"{t.path}: no V_GS for ID/W = {idw:g} A/um between {vg[k-1]:g} and {vg[k]:g} V "
                             f"within {VGS_MAXITER} steps ({e})") from None


def load(path: str | Path) -> Table:
    """Read and check one table (see the module's text for what is refused)."""
    import pandas as pd

    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (build it with `make tables`)")
    header, n_head = _read_header(path)
    for key in HEADER_KEYS:
        if key not in header:
            raise TableError(f"{path}: the header has no {key}")
    if header["kit"] != KIT:
        raise TableError(f"{path}: kit = {header['kit']!r}; this tool reads {KIT} tables only")
    if header["device"] not in DEVICES:
        raise TableError(f"{path}: device = {header['device']!r} is not one of {', '.join(DEVICES)}")
    try:
        float(header["temp"])
    except ValueError:
        raise TableError(f"{path}: temp = {header['temp']!r} is not a number") from None
    axes = {a: _floats(path, f"sweep.{a}", header[f"sweep.{a}"]) for a in AXES}

    def read(dtype):
        try:
            return pd.read_csv(path, skiprows=n_head, dtype=dtype, keep_default_na=False, engine="c")
        except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as e:
            raise TableError(f"{path}: not a readable CSV table: {str(e).splitlines()[0]}") from None

    try:
        df = read(float)  # the fast path; any entry that is not a number sends it to the slow one
    except (ValueError, TypeError):
        df = read(str)
    df.columns = [str(c).strip() for c in df.columns]
    for c in COLUMNS:
        if c not in df.columns:
            raise TableError(f"{path}: missing column {c!r}")
    if len(df) == 0:
        raise TableError(f"{path}: no rows")
    data = {}
    for c in COLUMNS:
        col = df[c]
        if not pd.api.types.is_numeric_dtype(col):
            col = col.astype(str).str.strip()
            num = pd.to_numeric(col, errors="coerce").to_numpy(dtype=float)
        else:
            num = col.to_numpy(dtype=float)
        bad = ~np.isfinite(num)
        if bad.any():
            i = int(np.argmax(bad))
            line = n_head + 2 + i
            raise TableError(f"{path}: line {line}, column {c}: {str(df[c].iloc[i])!r} is not a number")
        data[c] = num

    shape = tuple(len(axes[a]) for a in AXES)
    idx = []
    for a in AXES:
        ax = axes[a]
        k = np.clip(np.searchsorted(ax, data[a]), 0, len(ax) - 1)
        km = np.clip(k - 1, 0, len(ax) - 1)
        near = np.where(np.abs(ax[km] - data[a]) < np.abs(ax[k] - data[a]), km, k)
        off = np.abs(ax[near] - data[a]) > TOL * np.maximum(1.0, np.abs(data[a]))
        if off.any():
            i = int(np.argmax(off))
            raise TableError(f"{path}: line {n_head + 2 + i}: {a} = {data[a][i]:g} is not on the header's sweep")
        idx.append(near)
    flat = np.ravel_multi_index(tuple(idx), shape)
    count = np.bincount(flat, minlength=int(np.prod(shape)))
    if (count > 1).any():
        p = np.unravel_index(int(np.argmax(count > 1)), shape)
        raise TableError(f"{path}: the point {_point(axes, p)} appears {int(count.max())} times")
    if (count == 0).any():
        p = np.unravel_index(int(np.argmax(count == 0)), shape)
        raise TableError(f"{path}: hole in the sweep: no row at {_point(axes, p)} "
                         f"({int((count == 0).sum())} grid points missing)")
    values = {}
    for c in OUTPUTS:
        v = np.empty(int(np.prod(shape)))
        v[flat] = data[c]
        values[c] = v.reshape(shape)
    if np.any(values["ID/W"] <= 0):
        i = int(np.argmax(values["ID/W"].ravel() <= 0))
        raise TableError(f"{path}: ID/W is zero or negative at {_point(axes, np.unravel_index(i, shape))}")
    return Table(path=path, header=header, axes=axes, values=values)


def _point(axes, p) -> str:
    return ", ".join(f"{a} {axes[a][i]:g}" for a, i in zip(AXES, p))


def find(folder: str | Path, device: str, corner: str, temp: int | float) -> Table:
    """The table of a device at a process corner and temperature, checked against its own header."""
    path = Path(folder) / f"{table_name(device, corner, temp)}.csv"
    t = load(path)
    if t.device != device or t.corner != corner or abs(t.temp - temp) > 1e-9:
        raise TableError(f"{path}: the header says {t.device}, {t.corner}, {t.temp:g} C, not "
                         f"{device}, {corner}, {temp:g} C")
    return t
