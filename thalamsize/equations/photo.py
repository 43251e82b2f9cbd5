"""The feedback photoreceptor's log law from the device tables: V_C against I_PH."""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from . import EquationError, Tile

# V_C root bracket (V), iterations and tolerance
VC_LO, VC_HI = 0.2, 3.0
MAXITER = 100
XTOL = 1e-7


def bias_vsg(tile: Tile) -> float:
    """|V_GS| of the bias diode (MB1's size) at the tile's bias current; a tile without one is refused."""
    b = tile.bias
    if isinstance(b, bool) or not isinstance(b, (int, float)) or not (math.isfinite(b) and b > 0):
        raise EquationError(f"{tile.corner.name}: the tile's bias current {b!r} is not a positive current")
    key = ("photo.bias_vsg", tile.dev.get("MB1"), float(b))
    if key not in tile.cache:
        tile.cache[key] = tile.diode_vgs("MB1", float(b))
    return tile.cache[key]


def state(tile: Tile, iph: float, vsg_bias: float | None = None) -> dict[str, float]:
    """The photoreceptor at photocurrent `iph` (A): vc, vpd, vgs_mf1, i_mb1 (A) and MF1's gm/ID."""
    if not (isinstance(iph, (int, float)) and math.isfinite(iph) and iph > 0):
        raise EquationError(f"I_PH = {iph!r} is not a positive current")
    vb = bias_vsg(tile) if vsg_bias is None else vsg_bias
    # cached by the photoreceptor's devices and the bias
    key = ("photo.state", float(iph), float(vb), tile.dev.get("MF1"), tile.dev.get("MA1"), tile.dev.get("MB1"))
    if key in tile.cache:
        return dict(tile.cache[key])
    out = _state(tile, iph, vb)
    tile.cache[key] = out
    return dict(out)


def _state(tile: Tile, iph: float, vb: float) -> dict[str, float]:
    vdd = tile.vdd
    parts: dict[str, float] = {}

    def residual(vc: float) -> float:
        i_mb1 = tile.current("MB1", vb, vdd - vc, 0.0)
        vpd = tile.vgs("MA1", i_mb1, vds=vc, vbs=0.0)
        vgs_f = tile.vgs("MF1", iph, vds=vdd - vpd, vbs=vpd)
        parts.update(vpd=vpd, vgs_mf1=vgs_f, i_mb1=i_mb1)
        return vpd + vgs_f - vc

    try:
        vc = brentq(residual, VC_LO, min(VC_HI, vdd - 0.1), xtol=XTOL, maxiter=MAXITER)
    except ValueError as e:
        raise EquationError(f"{tile.corner.name}: V_C at I_PH = {iph:g} A is not bracketed between "
                            f"{VC_LO} and {min(VC_HI, vdd - 0.1):g} V ({e})") from None
    except RuntimeError as e:
        raise EquationError(f"{tile.corner.name}: V_C at I_PH = {iph:g} A did not converge: {e}") from None
    residual(vc)
    gmid = tile.op("MF1", parts["vgs_mf1"], vdd - parts["vpd"], parts["vpd"])
    return {"vc": vc, **parts, "gm_id_mf1": gmid["gm"] / gmid["id"]}


def vc(tile: Tile, iph: float) -> float:
    """V_C (V) at photocurrent `iph` (A)."""
    return state(tile, iph)["vc"]


def decades(cond: dict) -> list[float]:
    """The whole decades of I_PH from the specification table's slope_from to slope_to (A); `cond` is
    its [conditions] table."""
    c = cond
    n = round(math.log10(c["slope_to"] / c["slope_from"]))
    if n < 1 or not math.isclose(c["slope_from"] * 10 ** n, c["slope_to"], rel_tol=1e-6):
        raise EquationError(f"slope_from {c['slope_from']!r} to slope_to {c['slope_to']!r} is not a whole "
                            "number of decades")
    return [c["slope_from"] * 10 ** k for k in range(n + 1)]


def slopes(tile: Tile) -> dict:
    """V_C at each decade from slope_from to slope_to, each decade's signed slope in mV/decade (positive
    when V_C rises with I_PH) and MF1's gm/ID at each decade."""
    vb = bias_vsg(tile)
    pts = decades(tile.cond)
    st = [state(tile, i, vb) for i in pts]
    vcs = np.array([s["vc"] for s in st])
    slope = 1000 * np.diff(vcs)
    return {"iph": pts, "vc": vcs.tolist(), "slope_mv": slope.tolist(),
            "gm_id_mf1": [s["gm_id_mf1"] for s in st]}
