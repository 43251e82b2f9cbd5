"""col_iv, the column's I/V converter, from the device tables and the kit's rppd and cap_cmim files."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import netlist, sizes, specification, tables
from ..specification import Corner
from . import SIZES as TILE_SIZES
from . import SPEC, TABLES, EquationError, Tile, bias, kit_folder, mismatch, supply

SIZES = "design/iv.sizes.toml"
HELD = "design/iv.held.toml"
CAP_LIB = bias.MODELS_DIR / "cornerCAP.lib"
CAP_MODEL_LIB = bias.MODELS_DIR / "capacitors_mod.lib"
CAP_CORNERS = ("typ", "bcs", "wcs")
# model card keys of cmim_core this module reads; any other is refused
CMIM_KEYS = ("tc1", "tc2", "tnom", "cj", "cjsw")
# the subcircuit's scale factor: l/sf and w/sf are the sides in um
CMIM_SF = 1e-6

# fixed-point solves (steps) and their tolerance (V)
MAXITER = 60
TOL = 1e-7
# crossover search: a log grid, then bisection (counts)
F_LOW, F_HIGH = 1.0, 1e10
F_POINTS = 201
BISECTIONS = 60
# linear step response: a log time grid from the fastest to past the slowest closed-loop pole (counts)
T_POINTS = 4000
T_FAST = 0.01      # first time, over the fastest pole's rate
T_SLOW = 14.0      # last time, over the slowest pole's rate (e^-14 is 1e-6)
BAND = 0.01        # 1 % settling
# large-signal steps as the bench makes them: a 1 ns edge, a 2 us hold
EDGE_S = 1e-9
HOLD_S = 2e-6
STEP_S = 1e-9
NEWTON_STEPS = 30
NEWTON_TOL = 1e-7  # V
UNSETTLED = 0.1    # the hold's last share that must lie in the band
DC_STEPS = 200
DC_CLIP = 0.1      # V a Newton step
DC_TOL = 1e-12     # V
# device curves of the large-signal model: V_GS up to CURVE_VGS, V_DS from CURVE_VDS_LOW (the tables'
# least), CURVE_STEP apart
CURVE_VGS = 2.6
CURVE_VDS_LOW = 0.05
CURVE_STEP = 0.01
# MCS and MSRC leave saturation at V_DS = 2 I_D / gm (V* of the gm/ID method)
VSTAR = 2.0


class KitCapacitorError(EquationError):
    """The kit's cap_cmim files cannot be read or no longer have the form this module reads; the
    message names the file and the parameter."""


# kit cap_cmim

@dataclass(frozen=True)
class KitCmim:
    """The kit's cap_cmim at one capacitor library: carea in F/um^2 (cap_carea), cjsw in F/um of
    perimeter, tc1 per K and tc2 per K^2 about tnom (C)."""
    library: str
    carea: float
    cjsw: float
    tc1: float
    tc2: float
    tnom: float
    source: Path

    def capacitance(self, w: float, l: float, temp: float) -> float:
        """F of a w by l um plate at temp (C): area and perimeter terms of the model cmim_core."""
        dt = temp - self.tnom
        return (self.carea * w * l + 2 * self.cjsw * (w + l)) * (1 + self.tc1 * dt + self.tc2 * dt * dt)


def cap_library(cap: str) -> str:
    """The capacitor library of cornerCAP.lib for a corner's `cap` (typ, bcs, wcs)."""
    return f"cap_{cap}"


def _product(path: Path, name: str, raw: str) -> float:
    """A plain number or a product of plain numbers (the kit writes 0.9*1.5E-15)."""
    parts = raw.split("*")
    return math.prod(bias._number(path, name, p, KitCapacitorError) for p in parts)


def kit_cmim(cap: str, pdk_root: str | Path | None = None) -> KitCmim:
    """The kit's cap_cmim at library cap_<cap> of cornerCAP.lib and its model cmim_core of
    capacitors_mod.lib; refuses a missing file, library or parameter, a value other than a plain
    number (or a product of them for cap_carea), and a card or subcircuit other than the form read
    here (KitCapacitorError)."""
    err = KitCapacitorError
    root = kit_folder(pdk_root)
    lib_path, mod_path = root / CAP_LIB, root / CAP_MODEL_LIB
    text = bias._read(lib_path, err)
    lib = cap_library(cap)
    carea = bias.library_param(lib_path, text, lib, "cap_carea", err, _product)
    text = bias._read(mod_path, err)
    card = bias._statement(text, r"\.model[ \t]+cmim_core[ \t]+C\b")
    if not card:
        raise err(f"{mod_path}: no model cmim_core of type C")
    card = re.sub(r"^\.model\s+cmim_core\s+C\s*", "", card, flags=re.I).strip()
    if card.startswith("(") and card.endswith(")"):
        card = card[1:-1]
    found = bias._assignments(mod_path, card, err)
    other = sorted(set(found) - set(CMIM_KEYS))
    if other:
        raise err(f"{mod_path}: cmim_core sets {', '.join(other)}, which this module does not read")
    where = "model cmim_core"
    if bias._need(mod_path, found, "cj", where, err).lower() != "cap_carea":
        raise err(f"{mod_path}: cmim_core's CJ = {found['cj']} is not cap_carea")
    values = {k: bias._number(mod_path, k, bias._need(mod_path, found, k, where, err), err)
              for k in ("cjsw", "tc1", "tc2", "tnom")}
    sub = re.search(r"^[ \t]*\.subckt[ \t]+cap_cmim\b(.*?)^[ \t]*\.ends\b", text, re.M | re.S | re.I)
    if sub is None:
        raise err(f"{mod_path}: no subcircuit cap_cmim")
    body = sub.group(1)
    sf = re.findall(r"^[ \t]*\.param[ \t]+sf[ \t]*=[ \t]*(\S+)", body, re.M | re.I)
    if len(sf) != 1 or bias._number(mod_path, "sf", sf[0], err) != CMIM_SF:
        raise err(f"{mod_path}: cap_cmim's sf is not set once to {CMIM_SF:g}")
    plates = re.findall(r"^[ \t]*C\w*[ \t]+\S+[ \t]+\S+[ \t]+(.*)$", body, re.M | re.I)
    if not plates:
        raise err(f"{mod_path}: cap_cmim has no capacitor")
    for p in plates:
        flat = re.sub(r"\s+", " ", p.strip().lower())
        if not flat.startswith("cmim_core l=l/sf w=w/sf") or "scale=1" not in flat or " m=" in flat:
            raise err(f"{mod_path}: cap_cmim's capacitor '{p.strip()}' is not cmim_core l=l/sf w=w/sf scale=1")
    return KitCmim(lib, carea, values["cjsw"], values["tc1"], values["tc2"], values["tnom"], lib_path)


def cap_corner(spec_path: str | Path, name: str) -> str:
    """The capacitor corner (cap) that the limits file gives corner `name`, typ where it gives none."""
    spec = specification.load(spec_path)
    if name not in spec.corners:
        raise EquationError(f"corner {name!r} is not one of the specification's: {', '.join(spec.corners)}")
    data = sizes.read_toml(spec.limits, "limits", specification.SpecError)
    rows = [r for r in data.get("corner", []) if isinstance(r, dict) and r.get("name") == name]
    cap = rows[0].get("cap", "typ") if len(rows) == 1 else None
    if cap not in CAP_CORNERS:
        raise EquationError(f"{spec.limits}: corner {name}: cap = {cap!r} is not one of {', '.join(CAP_CORNERS)}")
    return cap


# the converter at one corner

@dataclass
class IVCell(Tile):
    """col_iv's devices at one corner: the sizes, the corner's two device tables, the kit's rppd and
    cap_cmim there, col_bias's V_SG (V, VDDPH - VBP) that MI1 copies, and the bus-current bound (A, a
    bright pixel's MP3 current)."""
    rppd: bias.KitResistor | None = None
    cmim: KitCmim | None = None
    v_sg_bias: float | None = None
    i_bus_bound: float | None = None

    @classmethod
    def load(cls, corner: Corner, sizes_path: str | Path = SIZES, spec_path: str | Path = SPEC,
             tables_dir: str | Path = TABLES, bias_sizes: str | Path = bias.SIZES,
             tile_sizes: str | Path = TILE_SIZES, pdk_root: str | Path | None = None) -> "IVCell":
        dev = sizes.load(sizes_path, schematic=netlist.COL_IV_DEVICES)
        sizes.check_bias_mirror(bias_sizes, tile_sizes)
        tile = Tile.load(corner, tile_sizes, spec_path, tables_dir)
        cell = bias.BiasCell.at(corner, sizes.load(bias_sizes, schematic=netlist.COL_BIAS_DEVICES), tables_dir,
                                pdk_root)
        return cls.at(corner, dev, tile, cell, spec_path, pdk_root)

    @classmethod
    def at(cls, corner: Corner, dev: dict[str, sizes.Device], tile: Tile, cell: bias.BiasCell,
           spec_path: str | Path = SPEC, pdk_root: str | Path | None = None) -> "IVCell":
        """The converter fed by `cell` (col_bias) with the bus bound of `tile` (col_tile), whose bias
        is set here to the bias cell's prediction."""
        op = bias.tile_bias(cell, tile)
        tile.bias = op["i_ref"]
        bound = supply.idd_on(tile)["i_mp3"]
        return cls(corner, dict(dev), tile.cond, tile.nmos, tile.pmos, Path(spec_path),
                   rppd=bias.kit_rppd(corner.res, pdk_root), cmim=kit_cmim(cap_corner(spec_path, corner.name), pdk_root),
                   v_sg_bias=op["v_sg"], i_bus_bound=bound)

    def part(self, name: str, kind: str) -> sizes.Device:
        d = self.dev.get(name)
        if d is None or d.kind != kind:
            raise EquationError(f"no {kind} {name} in the converter's sizes")
        return d

    def resistance(self, name: str) -> float:
        d = self.part(name, "rppd")
        return self.rppd.resistance(d.w, d.l, d.b, d.ps, self.corner.temp)

    def capacitance(self, name: str) -> float:
        d = self.part(name, "cap_cmim")
        return self.cmim.capacitance(d.w, d.l, self.corner.temp)


def _fixed(name: str, corner: str, step, start: float) -> float:
    """The fixed point of v -> step(v) within MAXITER steps of TOL."""
    v = start
    for _ in range(MAXITER):
        nxt = step(v)
        if abs(nxt - v) < TOL:
            return nxt
        v = nxt
    raise EquationError(f"{corner}: {name} did not settle within {MAXITER} steps")


def bias_chain(cell: IVCell) -> dict[str, float]:
    """MI1 at col_bias's V_SG into the diode MBD, MBM's copy into the pMOS diode MBPD: i_mi1, i_mbm
    (A), v_nb (MBD's V_GS) and v_sg_pb (MBPD's V_SG), each device at its own V_DS."""
    v_sg = cell.v_sg_bias
    if isinstance(v_sg, bool) or not isinstance(v_sg, (int, float)) or not (math.isfinite(v_sg) and v_sg > 0):
        raise EquationError(f"{cell.corner.name}: col_bias's V_SG {v_sg!r} is not a positive voltage")
    key = ("iv.bias_chain", float(v_sg), *(cell.device(n) for n in ("MI1", "MBD", "MBM", "MBPD")))
    if key in cell.cache:
        return cell.cache[key]
    vdd, c = cell.vdd, cell.corner.name
    v_nb = _fixed("V_NB", c, lambda v: cell.diode_vgs("MBD", cell.current("MI1", v_sg, vdd - v)), 0.7)
    i_mi1 = cell.current("MI1", v_sg, vdd - v_nb)
    v_pb = _fixed("V_PB", c, lambda v: cell.diode_vgs("MBPD", cell.current("MBM", v_nb, vdd - v)), 0.9)
    out = {"i_mi1": i_mi1, "v_nb": v_nb, "i_mbm": cell.current("MBM", v_nb, vdd - v_pb), "v_sg_pb": v_pb}
    cell.cache[key] = out
    return out


def operating_point(cell: IVCell, i_bus: float = 0.0) -> dict:
    """The converter with `i_bus` (A) flowing into BUS, which the loop holds at VREF, out through RF:
    V_OUT = VREF - i_bus RF, MCS sinking MSRC's current plus i_bus. Each branch current (A), node
    voltage (V), each device's operating point (Tile.op) at its own V_DS, the stages' gains a1, a2
    and a0, and the systematic offset (V_BUS - VREF, V). EquationError where the output stage
    cannot carry i_bus or a device leaves the tables."""
    key = ("iv.operating_point", float(i_bus), tuple(sorted(cell.dev.items())), cell.v_sg_bias)
    if key in cell.cache:
        return cell.cache[key]
    c, vdd, vref = cell.corner.name, cell.vdd, cell.cond["vref"]
    b = bias_chain(cell)
    v_sg = b["v_sg_pb"]
    rf = cell.resistance("RF")
    v_out = vref - i_bus * rf
    if not 0 < v_out < vdd:
        raise EquationError(f"{c}: V_OUT = {v_out:.3f} V at a bus current of {i_bus:g} A is outside the supply")
    i_src = cell.current("MSRC", v_sg, vdd - v_out)
    i_cs = i_src + i_bus
    if not i_cs > 0:
        raise EquationError(f"{c}: MSRC's {i_src:g} A cannot source a bus current of {-i_bus:g} A")
    v_x = cell.vgs("MCS", i_cs, vds=v_out)

    def tail(v: float) -> float:
        half = cell.current("MTAIL", v_sg, vdd - v) / 2
        return vref + cell.vgs("MINP", half, vds=v - v_x, vbs=vdd - v)

    v_tail = _fixed("V_TAIL", c, tail, vref + 1.0)
    i_tail = cell.current("MTAIL", v_sg, vdd - v_tail)
    v_in = v_tail - vref
    v_nd = cell.diode_vgs("MLD", i_tail / 2)
    vbs = vdd - v_tail
    ops = {"MI1": cell.op("MI1", cell.v_sg_bias, vdd - b["v_nb"]),
           "MBD": cell.op("MBD", b["v_nb"], b["v_nb"]),
           "MBM": cell.op("MBM", b["v_nb"], vdd - v_sg),
           "MBPD": cell.op("MBPD", v_sg, v_sg),
           "MTAIL": cell.op("MTAIL", v_sg, vdd - v_tail),
           "MINN": cell.op("MINN", v_in, v_tail - v_nd, vbs),
           "MINP": cell.op("MINP", v_in, v_tail - v_x, vbs),
           "MLD": cell.op("MLD", v_nd, v_nd),
           "MLM": cell.op("MLM", v_nd, v_x),
           "MCS": cell.op("MCS", v_x, v_out),
           "MSRC": cell.op("MSRC", v_sg, vdd - v_out)}
    a1 = ops["MINN"]["gm"] / (ops["MINP"]["gds"] + ops["MLM"]["gds"])
    a2 = ops["MCS"]["gm"] / (ops["MCS"]["gds"] + ops["MSRC"]["gds"])
    out = {**b, "i_bus": i_bus, "i_tail": i_tail, "i_msrc": i_src, "i_mcs": i_cs, "v_out": v_out, "v_x": v_x,
           "v_tail": v_tail, "v_nd": v_nd, "v_sg_in": v_in, "r_f": rf, "ops": ops, "a1": a1, "a2": a2,
           "a0": a1 * a2, "offset_sys": (v_x - v_nd) / a1}
    cell.cache[key] = out
    return out


# loop gain

def loop(cell: IVCell, op: dict, cc=None, cf=None) -> dict:
    """The loop opened at BUS, T(s) = A(s) beta(s), as poles and zeros in rad/s:

        A(s)    = a0 (1 + s tau_z)(1 + s / 2w_m) / ((1 + s/w_p1)(1 + s/w_p2)(1 + s/w_p3)(1 + s/w_m))
        beta(s) = (1 + s RF CF) / (1 + s RF (CF + C_B))

    a0 = a1 a2 (no current flows in RF at DC, since the bus has no other DC path, so RF does not load
    the output there); w_u = gm_in / CC the OTA's unity-gain frequency and w_p1 = w_u / a0; the
    second pole w_p2 = gm_cs CC / (C1 C2 + CC (C1 + C2)) with C1 = MCS's cgg at X and C2 = CF in
    series with C_B = bus_cap + MINN's cgg; RZ's pole w_p3 = 1 / (RZ C1); the zero tau_z = CC (RZ -
    1/gm_cs), in the left half plane where RZ > 1/gm_cs; the mirror pole w_m = gm_MLD / (cgg_MLD +
    cgg_MLM) with its zero at 2 w_m. The tables give gate capacitances only, so the drains' junction
    and overlap capacitances are left out. cc and cf (F, numbers or arrays) replace the sizes' CC
    and CF."""
    o = op["ops"]
    cc = cell.capacitance("CC") if cc is None else np.asarray(cc, dtype=float)
    cf = cell.capacitance("CF") if cf is None else np.asarray(cf, dtype=float)
    rz, rf = cell.resistance("RZ"), op["r_f"]
    c_in = o["MINN"]["cgg"]
    c_b = cell.cond["bus_cap"] + c_in
    c1 = o["MCS"]["cgg"]
    c2 = cf * c_b / (cf + c_b)
    gm_in, gm_cs = o["MINN"]["gm"], o["MCS"]["gm"]
    w_u = gm_in / cc
    return {"a0": op["a0"], "w_u": w_u, "w_p1": w_u / op["a0"],
            "w_p2": gm_cs * cc / (c1 * c2 + cc * (c1 + c2)), "w_p3": 1 / (rz * c1), "tau_z": cc * (rz - 1 / gm_cs),
            "w_m": o["MLD"]["gm"] / (o["MLD"]["cgg"] + o["MLM"]["cgg"]), "w_zf": 1 / (rf * cf),
            "w_pf": 1 / (rf * (cf + c_b)), "cc": cc, "cf": cf, "rz": rz, "rf": rf, "c_b": c_b, "c_in": c_in,
            "c1": c1, "c2": c2, "gm_in": gm_in, "gm_cs": gm_cs}


def _poles(p: dict) -> list:
    return [p["w_p1"], p["w_p2"], p["w_p3"], p["w_m"], p["w_pf"]]


def _zeros(p: dict) -> list:
    """Zero rates (rad/s): the mirror's, the feedback network's and 1 / tau_z, negative for a
    right-half-plane zero (tau_z is never 0 for a real RZ and gm_cs)."""
    return [2 * p["w_m"], p["w_zf"], 1 / p["tau_z"]]


def gain(p: dict, w) -> tuple[np.ndarray, np.ndarray]:
    """|T(jw)| and its phase (degrees, each factor's angle summed, never wrapped); each rate of p
    broadcasts against w."""
    w = np.asarray(w, dtype=float)
    mag = np.asarray(p["a0"], dtype=float) * np.ones_like(w)
    ph = np.zeros_like(mag)
    for z in _zeros(p):
        mag = mag * np.hypot(1.0, w / z)
        ph = ph + np.degrees(np.arctan(w / z))
    for q in _poles(p):
        mag = mag / np.hypot(1.0, w / q)
        ph = ph - np.degrees(np.arctan(w / q))
    return mag, ph


def crossover(p: dict) -> dict:
    """The first frequency where |T| falls through 1 (Hz) and the phase margin there (degrees),
    found on a log grid of F_POINTS from F_LOW to F_HIGH and then by BISECTIONS halvings; arrays
    where p holds arrays (loop() with arrays of cc or cf)."""
    shape = np.broadcast(*[np.asarray(v) for v in [p["a0"]] + _zeros(p) + _poles(p)]).shape
    q = {k: np.broadcast_to(np.asarray(p[k], dtype=float), shape).reshape(-1, 1)
         for k in ("a0", "w_p1", "w_p2", "w_p3", "w_m", "w_pf", "w_zf", "tau_z")}
    f = np.geomspace(F_LOW, F_HIGH, F_POINTS)
    mag, _ = gain(q, 2 * math.pi * f[None, :])
    if not np.all(mag[:, 0] > 1):
        raise EquationError(f"the loop gain is {float(np.min(mag[:, 0])):.3g} at {F_LOW:g} Hz, not above 1")
    under = mag < 1
    if not np.all(under.any(axis=1)):
        raise EquationError(f"the loop gain does not fall through 1 below {F_HIGH:g} Hz")
    k = np.argmax(under, axis=1)
    lo, hi = np.log(f[k - 1]), np.log(f[k])
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        above = gain(q, 2 * math.pi * np.exp(mid)[:, None])[0][:, 0] > 1
        lo, hi = np.where(above, mid, lo), np.where(above, hi, mid)
    fc = np.exp((lo + hi) / 2)
    ph = gain(q, 2 * math.pi * fc[:, None])[1][:, 0]
    out = {"fc_hz": fc.reshape(shape), "pm_deg": (180.0 + ph).reshape(shape), "phase_deg": ph.reshape(shape)}
    return {k: float(v) for k, v in out.items()} if shape == () else out


# closed loop, linear

def _poly(rates: list, w0: float) -> np.ndarray:
    """The product of (1 + x w0 / rate) in the normalised x = s / w0, highest power first."""
    out = np.array([1.0])
    for r in rates:
        out = np.polymul(out, [w0 / r, 1.0])
    return out


def closed_loop(p: dict) -> dict:
    """V_OUT / I_BUS = -RF A / ((1 + s RF (CF + C_B)) + A (1 + s RF CF)), the bus current into CF
    and RF and the bus's capacitance C_B: its DC value (-zt, ohm), poles (rad/s) and residues, with
    A(s) of loop()."""
    w0 = float(p["w_u"])
    z = _zeros(p)
    num_a = float(p["a0"]) * _poly([z[0], z[2]], w0)   # A's zeros: the mirror's and tau_z
    den_a = _poly([p["w_p1"], p["w_p2"], p["w_p3"], p["w_m"]], w0)
    rf = p["rf"]
    den = np.polyadd(np.polymul(den_a, [rf * (p["cf"] + p["c_b"]) * w0, 1.0]),
                     np.polymul(num_a, [rf * p["cf"] * w0, 1.0]))
    num = -rf * num_a
    poles = np.roots(den)
    if np.any(poles.real >= 0):
        raise EquationError(f"the closed loop has a pole in the right half plane ({poles[poles.real >= 0][0] * w0:.4g} rad/s)")
    residues = np.polyval(num, poles) / np.polyval(np.polyder(den), poles)
    return {"h0": float(num[-1] / den[-1]), "poles": poles * w0, "residues": residues * w0}


def _step(cl: dict, t: np.ndarray) -> np.ndarray:
    """The step response normalised to its final value (0 to 1) at times t."""
    p, r = cl["poles"], cl["residues"]
    return 1.0 + (np.exp(np.outer(t, p)) @ (r / p)).real / cl["h0"]


def linear_settle(p: dict) -> float:
    """1 % settling time (s) of the closed loop's linear step response (closed_loop's poles, no
    slewing): the last time it lies outside the band, found on a log time grid of T_POINTS from the
    fastest to past the slowest pole and refined by BISECTIONS halvings."""
    cl = closed_loop(p)
    rate = np.abs(cl["poles"].real)
    t = np.geomspace(T_FAST / rate.max(), T_SLOW / rate.min(), T_POINTS)
    outside = np.nonzero(np.abs(_step(cl, t) - 1) > BAND)[0]
    if len(outside) == 0:
        return 0.0
    k = int(outside[-1])
    if k + 1 >= len(t):
        raise EquationError(f"the linear step response has not settled at {t[-1]:.3g} s")
    lo, hi = t[k], t[k + 1]
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        if abs(_step(cl, np.array([mid]))[0] - 1) > BAND:
            lo = mid
        else:
            hi = mid
    return float((lo + hi) / 2)


# large-signal steps

class Curve:
    """|I_D| of one device over an even grid of |V_GS| and |V_DS| from its table (at |V_BS| = 0),
    bilinear in ln I_D; calls return I_D and its slopes along V_GS and V_DS, held at the grid's
    edges."""

    def __init__(self, cell: IVCell, name: str, vg: np.ndarray, vd: np.ndarray):
        d = cell.device(name)
        r = cell.table(name).view(d.l, d.wf).at(vg[:, None], vd[None, :], 0.0, outputs=("ID/W",))["ID/W"]
        self.ln = np.log(r * d.wf * d.nf)
        self.g0, self.hg, self.ng = float(vg[0]), float(vg[1] - vg[0]), len(vg)
        self.d0, self.hd, self.nd = float(vd[0]), float(vd[1] - vd[0]), len(vd)

    def __call__(self, g, d):
        x = np.minimum(np.maximum((g - self.g0) / self.hg, 0.0), self.ng - 1.0)
        u = np.minimum(np.maximum((d - self.d0) / self.hd, 0.0), self.nd - 1.0)
        i = np.minimum(x.astype(int), self.ng - 2)
        j = np.minimum(u.astype(int), self.nd - 2)
        s, t = x - i, u - j
        ln = self.ln
        a, b, c, e = ln[i, j], ln[i + 1, j], ln[i, j + 1], ln[i + 1, j + 1]
        ab, ce = b - a, e - c
        current = np.exp(a + ab * s + (c - a) * t + (ce - ab) * s * t)
        return current, current * (ab + (ce - ab) * t) / self.hg, current * ((c - a) + (ce - ab) * s) / self.hd


@dataclass
class Macro:
    """The converter's large-signal model at one corner: the nodes BUS, OUT, Z (between CC and RZ),
    X and ND with their capacitances; the pair as a tanh of the bus's distance from VREF, its tail
    current fixed; MLD, MLM, MCS and MSRC by their tables (Curve). Capacitances in F, conductances
    in S, voltages in V."""
    vref: float
    vdd: float
    rf: float
    rz: float
    c_b: float
    c1: float
    c_nd: float
    i_tail: float
    k: float            # the pair's gm / I_tail
    gds_p: float        # MINP's output conductance at X
    v_x0: float
    v_sg: float         # MSRC's V_SG
    mcs: Curve
    mlm: Curve
    mld: Curve
    msrc: Curve
    guess: tuple        # V_X and V_ND at zero bus current

    def forces(self, y: np.ndarray, i_bus: float) -> tuple[np.ndarray, np.ndarray]:
        """Currents into each node (B, 5) and their Jacobian (B, 5, 5) at states y (B, 5): V_BUS,
        V_OUT, V_Z, V_X, V_ND."""
        vb, vo, vz, vx, vn = (y[:, i] for i in range(5))
        th = np.tanh(self.k * (vb - self.vref))
        half = self.i_tail / 2
        dpair = half * (1 - th ** 2) * self.k
        ics, dcs_g, dcs_d = self.mcs(vx, vo)
        ilm, dlm_g, dlm_d = self.mlm(vn, vx)
        ild, dld_g, dld_d = self.mld(vn, vn)
        isr, _, dsr_d = self.msrc(np.full_like(vo, self.v_sg), self.vdd - vo)
        g, gz = 1 / self.rf, 1 / self.rz
        irf = (vo - vb) * g
        f = np.stack([i_bus + irf, isr - ics - irf, (vx - vz) * gz,
                      half * (1 + th) - self.gds_p * (vx - self.v_x0) - ilm + (vz - vx) * gz,
                      half * (1 - th) - ild], axis=1)
        j = np.zeros(y.shape + (5,))
        j[:, 0, 0], j[:, 0, 1] = -g, g
        j[:, 1, 0], j[:, 1, 1], j[:, 1, 3] = g, -dsr_d - dcs_d - g, -dcs_g
        j[:, 2, 2], j[:, 2, 3] = -gz, gz
        j[:, 3, 0], j[:, 3, 2], j[:, 3, 3], j[:, 3, 4] = dpair, gz, -self.gds_p - dlm_d - gz, -dlm_g
        j[:, 4, 0], j[:, 4, 4] = -dpair, -(dld_g + dld_d)
        return f, j

    def mass(self, cc: np.ndarray, cf: np.ndarray) -> np.ndarray:
        """The capacitance matrix (B, 5, 5): CF across BUS and OUT, CC across OUT and Z."""
        m = np.zeros(cc.shape + (5, 5))
        m[:, 0, 0], m[:, 0, 1] = self.c_b + cf, -cf
        m[:, 1, 0], m[:, 1, 1], m[:, 1, 2] = -cf, cf + cc, -cc
        m[:, 2, 1], m[:, 2, 2] = -cc, cc
        m[:, 3, 3], m[:, 4, 4] = self.c1, self.c_nd
        return m

    def dc(self, i_bus: float) -> np.ndarray:
        """The state at a steady bus current (5,), by damped Newton steps."""
        y = np.array([[self.vref, self.vref - i_bus * self.rf, self.guess[0], self.guess[0], self.guess[1]]])
        for _ in range(DC_STEPS):
            f, j = self.forces(y, i_bus)
            d = np.clip(np.linalg.solve(j, -f[..., None])[..., 0], -DC_CLIP, DC_CLIP)
            y = y + d
            if np.max(np.abs(d)) < DC_TOL:
                return y[0]
        raise EquationError(f"the large-signal model finds no steady state at a bus current of {i_bus:g} A "
                            f"within {DC_STEPS} steps")


def macro(cell: IVCell, op: dict) -> Macro:
    """The large-signal model at the operating point at zero bus current."""
    o, vdd = op["ops"], cell.vdd
    vg = np.linspace(0.0, CURVE_VGS, int(round(CURVE_VGS / CURVE_STEP)) + 1)
    vd = np.linspace(CURVE_VDS_LOW, vdd, int(round((vdd - CURVE_VDS_LOW) / CURVE_STEP)) + 1)
    v_sg = op["v_sg_pb"]
    return Macro(cell.cond["vref"], vdd, op["r_f"], cell.resistance("RZ"), cell.cond["bus_cap"] + o["MINN"]["cgg"],
                 o["MCS"]["cgg"], o["MLD"]["cgg"] + o["MLM"]["cgg"], op["i_tail"], o["MINN"]["gm"] / op["i_tail"],
                 o["MINP"]["gds"], op["v_x"], v_sg, Curve(cell, "MCS", vg, vd), Curve(cell, "MLM", vg, vd),
                 Curve(cell, "MLD", vg, vd), Curve(cell, "MSRC", np.array([v_sg - CURVE_STEP, v_sg + CURVE_STEP]), vd),
                 (op["v_x"], op["v_nd"]))


def step_settle(m: Macro, cc, cf, i_from: float, i_to: float) -> np.ndarray:
    """1 % settling times (s) of V_OUT after the bus current steps from i_from to i_to (A) in EDGE_S,
    for each pair of cc and cf (F): the large-signal model integrated by BDF2 (one backward Euler
    step first) at STEP_S for HOLD_S, each step's Newton solve at most NEWTON_STEPS. The band is 1 %
    of the step between the two steady states; inf where V_OUT is outside it in the last
    UNSETTLED of the hold."""
    cc, cf = np.atleast_1d(np.asarray(cc, dtype=float)), np.atleast_1d(np.asarray(cf, dtype=float))
    cc, cf = np.broadcast_arrays(cc, cf)
    b = cc.size
    mass = m.mass(cc.ravel(), cf.ravel())
    y0, y1 = m.dc(i_from), m.dc(i_to)
    n = int(round(HOLD_S / STEP_S))
    prev, y = np.tile(y0, (b, 1)), np.tile(y0, (b, 1))
    vo = np.empty((n + 1, b))
    vo[0] = y0[1]
    for k in range(1, n + 1):
        i_bus = i_from + (i_to - i_from) * min(1.0, k * STEP_S / EDGE_S)
        a, hist = (1.0, y) if k == 1 else (1.5, 2 * y - 0.5 * prev)
        z = y.copy()
        for _ in range(NEWTON_STEPS):
            f, j = m.forces(z, i_bus)
            r = np.einsum("bij,bj->bi", mass, a * z - hist) / STEP_S - f
            d = np.linalg.solve(mass * (a / STEP_S) - j, -r[..., None])[..., 0]
            z = z + d
            if np.max(np.abs(d)) < NEWTON_TOL:
                break
        else:
            raise EquationError(f"the large-signal model's step did not converge at {k * STEP_S:.3g} s")
        prev, y = y, z
        vo[k] = y[:, 1]
    band = BAND * abs(y1[1] - y0[1])
    err = np.abs(vo - y1[1])
    outside = err > band
    last = np.where(outside.any(axis=0), n - np.argmax(outside[::-1], axis=0), 0)
    out = np.zeros(b)
    for i in range(b):
        k = int(last[i])
        if k == 0:
            continue
        if k >= n * (1 - UNSETTLED):
            out[i] = math.inf
            continue
        e0, e1 = err[k, i], err[k + 1, i]
        out[i] = (k + (e0 - band) / (e0 - e1)) * STEP_S
    return out.reshape(cc.shape)


def slew_rates(cell: IVCell, op: dict, cc=None, cf=None) -> dict:
    """V/s: the tail's current over CC bounds both directions; on the rising output MSRC's current
    less the bus's iv_bus_peak charges CC and CF (MCS off), so it bounds that direction too, while
    MCS, its gate driven towards the tail, sinks whatever the falling output needs."""
    cc = cell.capacitance("CC") if cc is None else np.asarray(cc, dtype=float)
    cf = cell.capacitance("CF") if cf is None else np.asarray(cf, dtype=float)
    tail = op["i_tail"] / cc
    out = (op["i_msrc"] - cell.cond["iv_bus_peak"]) / (cc + cf)
    return {"rise": np.minimum(tail, out), "fall": tail, "tail": tail, "output": out}


def source_need(cell: IVCell, op: dict) -> float:
    """The current (A) the rising output must source while the tail slews CC: the bus's
    iv_bus_peak plus the currents of CC and CF at I_tail / CC."""
    cc, cf = cell.capacitance("CC"), cell.capacitance("CF")
    return cell.cond["iv_bus_peak"] + (cc + cf) * op["i_tail"] / cc


# swing, range, offset

def vstar(cell: IVCell, name: str, current: float, vds: float) -> float:
    """2 I_D / gm (V) of device `name` carrying `current` at |V_DS| = vds."""
    o = cell.op(name, cell.vgs(name, current, vds=vds), vds)
    return VSTAR * o["id"] / o["gm"]


def swing(cell: IVCell, op: dict) -> dict[str, float]:
    """The output's linear swing: vout_low, the V* of MCS sinking MSRC's current plus iv_bus_peak,
    and vout_high, VDD less the V* of MSRC (both at V_OUT = VREF); the range each side needs,
    i_bus_bound x RF x (1 + iv_headroom), and range_use, the larger side's share of its room
    (at most 1 met)."""
    vdd, vref, cond = cell.vdd, cell.cond["vref"], cell.cond
    bound = cell.i_bus_bound
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not (math.isfinite(bound) and bound > 0):
        raise EquationError(f"{cell.corner.name}: the bus-current bound {bound!r} is not a positive current")
    low = vstar(cell, "MCS", op["i_msrc"] + cond["iv_bus_peak"], vref)
    high = vdd - vstar(cell, "MSRC", op["i_msrc"], vdd - vref)
    need = bound * op["r_f"] * (1 + cond["iv_headroom"])
    room = min(vref - low, high - vref)
    if not room > 0:
        raise EquationError(f"{cell.corner.name}: VREF {vref:g} V is outside the swing {low:.3f} to {high:.3f} V")
    return {"vout_low_v": low, "vout_high_v": high, "range_v": need, "range_use": need / room}


def offset_sigma(cell: IVCell, op: dict) -> dict[str, float]:
    """Input-referred one-sigma random offset (V) by Pelgrom from the kit's mismatch data
    (mismatch.device_sigma, each device's relative current error at its own bias): each pair
    device's error over the pair's gm/ID, and each load device's over the pair's gm/ID too (its
    threshold part so referred through gm_load / gm_in), summed in squares."""
    kits = {k: cell.cache.setdefault(("iv.kit_mismatch", k), mismatch.kit_mismatch(k)) for k in ("nmos", "pmos")}
    vdd, o = cell.vdd, op["ops"]
    bias_v = {"MINN": (op["v_sg_in"], op["v_tail"] - op["v_nd"], vdd - op["v_tail"]),
              "MINP": (op["v_sg_in"], op["v_tail"] - op["v_x"], vdd - op["v_tail"]),
              "MLD": (op["v_nd"], op["v_nd"], 0.0), "MLM": (op["v_nd"], op["v_x"], 0.0)}
    gm_id_in = o["MINN"]["gm"] / o["MINN"]["id"]
    parts = {}
    for name, (vgs, vds, vbs) in bias_v.items():
        e = mismatch.device_sigma(cell, name, vgs, vds, vbs, kits[cell.device(name).kind])["total"]
        parts[name] = e / gm_id_in
    return {"sigma": math.sqrt(sum(v * v for v in parts.values())), **{f"sigma_{k.lower()}": v for k, v in parts.items()}}


# figures

def large_signal(cell: IVCell) -> Macro:
    """The cell's large-signal model (macro at zero bus current), made once for a set of sizes."""
    key = ("iv.macro", tuple(sorted(cell.dev.items())), cell.v_sg_bias)
    if key not in cell.cache:
        cell.cache[key] = macro(cell, operating_point(cell, 0.0))
    return cell.cache[key]


def settles(cell: IVCell, cc=None, cf=None) -> dict:
    """1 % settling times (s) of the bench's two steps, falling (the bus current from -iv_bus_peak
    to +iv_bus_peak) and rising, by the large-signal model (step_settle), so slewing is counted; cc
    and cf (F, numbers or arrays) replace the sizes' CC and CF."""
    peak = cell.cond["iv_bus_peak"]
    m = large_signal(cell)
    cc = cell.capacitance("CC") if cc is None else cc
    cf = cell.capacitance("CF") if cf is None else cf
    return {"fall": step_settle(m, cc, cf, -peak, peak), "rise": step_settle(m, cc, cf, peak, -peak)}


def figures(cell: IVCell) -> dict:
    """Every figure of the converter at the cell's corner, in SI units where the key names none.
    t_fall_ns and t_rise_ns are the large-signal model's (settles(), slewing counted);
    t_fall_linear_ns and t_rise_linear_ns the closed loop's poles alone at each step's final
    current (linear_settle); t_settle_ns the slower of the first two. Where a step does not settle
    within the bench's hold, or the closed loop is unstable, these are None and settle_refused says why."""
    cond = cell.cond
    peak, headroom = cond["iv_bus_peak"], cond["iv_headroom"]
    zero = operating_point(cell, 0.0)
    p0 = loop(cell, zero)
    cross = crossover(p0)
    zt = zero["r_f"] / (1 + 1 / zero["a0"])
    rates = slew_rates(cell, zero)
    # an unstable loop has no settling figure; the others still stand
    try:
        steps = settles(cell)
        fall, rise = float(steps["fall"][0]), float(steps["rise"][0])
        if not (math.isfinite(fall) and math.isfinite(rise)):
            raise EquationError(f"{cell.corner.name}: V_OUT does not settle within the hold of {1e6 * HOLD_S:g} us "
                                f"(falling {fall:.3g} s, rising {rise:.3g} s)")
        settling = {"t_fall_ns": 1e9 * fall, "t_rise_ns": 1e9 * rise, "t_settle_ns": 1e9 * max(fall, rise),
                    "t_fall_linear_ns": 1e9 * linear_settle(loop(cell, operating_point(cell, peak))),
                    "t_rise_linear_ns": 1e9 * linear_settle(loop(cell, operating_point(cell, -peak)))}
    except EquationError as e:
        settling = {k: None for k in ("t_fall_ns", "t_rise_ns", "t_settle_ns", "t_fall_linear_ns", "t_rise_linear_ns")}
        settling["settle_refused"] = str(e)
    ends = [operating_point(cell, s * peak * (1 + headroom)) for s in (1, -1)]
    droop = max(abs((1 + 1 / zero["a0"]) / (1 + 1 / e["a0"]) * e["r_f"] / zero["r_f"] - 1) for e in ends)
    sw = swing(cell, zero)
    sig = offset_sigma(cell, zero)
    b = {k: zero[k] for k in ("i_mi1", "i_mbm", "i_tail", "i_msrc")}
    o = zero["ops"]
    two_pi = 2 * math.pi
    return {
        "corner": cell.corner.name, "r_f": zero["r_f"], "r_z": p0["rz"], "c_c": float(p0["cc"]),
        "c_f": float(p0["cf"]), "c_b": p0["c_b"], "zt": zt, "a1": zero["a1"], "a2": zero["a2"], "a0": zero["a0"],
        "a0_db": 20 * math.log10(zero["a0"]), "f_u_hz": float(p0["w_u"]) / two_pi,
        "f_p1_hz": float(p0["w_p1"]) / two_pi, "f_p2_hz": float(p0["w_p2"]) / two_pi,
        "f_p3_hz": p0["w_p3"] / two_pi, "f_mirror_hz": p0["w_m"] / two_pi,
        "f_z_hz": 1 / (two_pi * float(p0["tau_z"])), "f_feedback_zero_hz": float(p0["w_zf"]) / two_pi,
        "f_feedback_pole_hz": float(p0["w_pf"]) / two_pi, "fc_hz": cross["fc_hz"], "pm_deg": cross["pm_deg"],
        **settling,
        "slew_v_per_us": 1e-6 * float(min(rates["rise"], rates["fall"])),
        "slew_tail_v_per_us": 1e-6 * float(rates["tail"]), "slew_output_v_per_us": 1e-6 * float(rates["output"]),
        "i_source_need": source_need(cell, zero),
        **sw, "i_bus_bound": cell.i_bus_bound, "zt_droop_pct": 100 * droop,
        "offset_sys_v": zero["offset_sys"], "offset_sigma_v": sig["sigma"], "offset_parts_v": sig,
        "idd_a": sum(b.values()), "idd_vdd_a": b["i_mbm"] + b["i_tail"] + b["i_msrc"], "idd_vddph_a": b["i_mi1"],
        **b, "i_mcs": zero["i_mcs"], "v_sg_bias": cell.v_sg_bias,
        "nodes": {k: zero[k] for k in ("v_nb", "v_sg_pb", "v_tail", "v_nd", "v_x", "v_out")},
        "devices": {n: {"id": d["id"], "gm": d["gm"], "gds": d["gds"], "cgg": d["cgg"]} for n, d in o.items()},
    }


def predict(corner: Corner, sizes_path: str | Path = SIZES, spec_path: str | Path = SPEC,
            tables_dir: str | Path = TABLES, bias_sizes: str | Path = bias.SIZES,
            tile_sizes: str | Path = TILE_SIZES, pdk_root: str | Path | None = None) -> dict:
    """The converter's figures (figures()) at `corner` from its sizes, fed by col_bias's predicted
    bias and bounded by col_tile's predicted MP3 current there."""
    try:
        return figures(IVCell.load(corner, sizes_path, spec_path, tables_dir, bias_sizes, tile_sizes, pdk_root))
    except tables.TableError as e:
        raise EquationError(f"{corner.name}: {e}") from None
