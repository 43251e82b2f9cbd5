"""The Pelgrom sigma of a device and of a current mirror, from the kit's mismatch files and the tables."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import PLAIN_NUMBER, EquationError, Tile, kit_folder

MODELS_DIR = Path("libs.tech") / "ngspice" / "models"
MISMATCH_LIB = MODELS_DIR / "sg13g2_moshv_mismatch.lib"
MODEL_LIB = MODELS_DIR / "sg13g2_moshv_mod_mismatch.lib"
KINDS = ("nmos", "pmos")
PARAMS = ("delvto", "factuo", "dw", "dl")
# The sigma argument of every agauss call: 1 for an instance with mm_ok = 1. A bare 1 is taken too.
SIGMA_ARG = ("(mm_ok!=1?0:1)", "1")
# device groups of the column's mismatch, as the prediction and the group-by-group runs split it
TILE_GROUPS = {
    "photoreceptor": ("MF1", "MA1", "MB1"),
    "mn3": ("MN3",),
    "mpd": ("MPD",),
    "mp2": ("MP2",),
    "mp3": ("MP3",),
    "mn1": ("MN1",),
    "mn2": ("MN2",),
    "link": ("MP4A", "MP4B"),
    "switch": ("MP5", "MN5", "MP6", "MN7", "MN6", "MSEL", "MPRK"),
}
# whole cells of col_array16 that are one group each
CELL_GROUPS = {"converter": "col_iv", "bias": "col_bias"}


class MismatchError(EquationError):
    """The kit's mismatch data cannot be read or no longer has the form this module assumes; the
    message names the file and the parameter."""


def param_name(kind: str, what: str) -> str:
    return f"sg13g2_hv_{kind}_{what}_mm"


def expected_formulas(kind: str) -> dict[str, str]:
    """Each instance parameter's expression in the model file, without spaces and without the sigma
    argument (checked apart, SIGMA_ARG)."""
    p = {w: param_name(kind, w) for w in PARAMS}
    return {"delvto": f"agauss(0,{p['delvto']}/sqrt(m*l*w*1e12),",
            "factuo": f"agauss(1,{p['factuo']}/sqrt(m*l*w*1e12),",
            "w": f"agauss(w,{p['dw']},",
            "l": f"agauss(l,{p['dl']},"}


@dataclass(frozen=True)
class KitMismatch:
    """One kind's mismatch parameters as the kit's file gives them: delvto in V um, factuo in um
    (both over sqrt(area in um^2)), dw and dl in m."""
    kind: str
    delvto: float
    factuo: float
    dw: float
    dl: float
    source: Path


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as e:
        raise MismatchError(f"{path}: cannot read the kit's mismatch file for {what} ({e.strerror})") from None


def _param(path: Path, text: str, name: str) -> float:
    hits = re.findall(rf"^[ \t]*\.param[ \t]+{re.escape(name)}[ \t]*=(.*)$", text, re.M | re.I)
    if not hits:
        raise MismatchError(f"{path}: no .param {name}")
    if len(hits) > 1:
        raise MismatchError(f"{path}: .param {name} is set {len(hits)} times")
    # An inline comment (ngspice: " $ ..." or " ; ...") is dropped; anything else must be the number.
    raw = re.split(r"\s[$;]|^[$;]", hits[0].strip(), maxsplit=1)[0].strip()
    if not PLAIN_NUMBER.fullmatch(raw):
        raise MismatchError(f"{path}: .param {name} = {raw!r} is not a plain number")
    value = float(raw)
    if not math.isfinite(value) or value < 0:
        raise MismatchError(f"{path}: .param {name} = {raw!r} is not a finite, non-negative number")
    return value


def _subckt(path: Path, text: str, kind: str) -> str:
    m = re.search(rf"^[ \t]*\.subckt[ \t]+sg13_hv_{kind}\b(.*?)^[ \t]*\.ends\b", text, re.M | re.S | re.I)
    if m is None:
        raise MismatchError(f"{path}: no subcircuit sg13_hv_{kind}")
    return m.group(1)


def check_formulas(path: Path, text: str, kind: str) -> None:
    """Every instance of subcircuit sg13_hv_<kind> in the model file assigns delvto, factuo, w and l
    exactly as expected_formulas(kind), each with a sigma argument of SIGMA_ARG; otherwise
    MismatchError naming the file, the parameter and the expression found."""
    body = _subckt(path, text, kind)
    header = body.split("\n.", 1)[0]
    if not re.search(r"\bmm_ok\s*=\s*1\b", header):
        raise MismatchError(f"{path}: sg13_hv_{kind} no longer defaults mm_ok = 1")
    n_inst = len(re.findall(r"^[ \t]*N\w+", body, re.M))
    if n_inst == 0:
        raise MismatchError(f"{path}: sg13_hv_{kind} has no device instance")
    for key, want in expected_formulas(kind).items():
        found = re.findall(rf"(?<![\w.]){key}[ \t]*=[ \t]*'([^']*)'", body, re.I)
        if len(found) != n_inst:
            raise MismatchError(f"{path}: sg13_hv_{kind}: {key} is assigned {len(found)} times for "
                                f"{n_inst} instances")
        for expr in found:
            flat = re.sub(r"\s+", "", expr)
            if not (flat.startswith(want) and flat.endswith(")")
                    and flat[len(want):-1] in SIGMA_ARG):
                raise MismatchError(f"{path}: sg13_hv_{kind}: {key} = '{expr}' is not "
                                    f"{want}{SIGMA_ARG[0]}) (the kit's mismatch formula changed)")


def kit_mismatch(kind: str, pdk_root: str | Path | None = None) -> KitMismatch:
    """The kit's mismatch parameters of `kind` ("nmos" or "pmos"), read from MISMATCH_LIB under
    PDK_ROOT/ihp-sg13g2 (or pdk_root/ihp-sg13g2), after check_formulas on MODEL_LIB."""
    if kind not in KINDS:
        raise MismatchError(f"no mismatch data for a {kind!r}: the kinds are {', '.join(KINDS)}")
    root = kit_folder(pdk_root)
    par_path, mod_path = root / MISMATCH_LIB, root / MODEL_LIB
    par_text = _read(par_path, ", ".join(param_name(kind, w) for w in PARAMS))
    values = {w: _param(par_path, par_text, param_name(kind, w)) for w in PARAMS}
    check_formulas(mod_path, _read(mod_path, f"the formulas of sg13_hv_{kind}"), kind)
    return KitMismatch(kind, values["delvto"], values["factuo"], values["dw"], values["dl"], par_path)


def device_sigma(tile: Tile, name: str, vgs: float, vds: float, vbs: float = 0.0,
                 kit: KitMismatch | None = None) -> dict[str, float]:
    """The one-sigma relative error of device `name`'s drain current at fixed terminal voltages
    (|V_GS|, |V_DS|, |V_BS|), from the kit's four independent draws:

        vt       = gm/ID * delvto_mm / sqrt(A)     A = W_total * L in um^2 (m = 1)
        mobility = factuo_mm / sqrt(A)             assumes I_D proportional to the mobility
        width    = dw_mm / W_total                 assumes I_D proportional to W
        length   = dl_mm / L                       assumes I_D proportional to 1/L
        total    = sqrt(vt^2 + mobility^2 + width^2 + length^2)

    gm/ID is the device table's at that bias (a threshold shift moves I_D as a gate voltage step of
    the same size). Returns those five and gm_id (1/V), sigma_vt (V)."""
    d = tile.device(name)
    kit = kit or kit_mismatch(d.kind)
    if kit.kind != d.kind:
        raise MismatchError(f"{name} is a {d.kind}; the mismatch data given is the {kit.kind}'s")
    w_total, l = d.wf * d.nf, d.l
    if not (w_total > 0 and l > 0):
        raise MismatchError(f"{name}: W_total {w_total!r} um, L {l!r} um is not a device size")
    op = tile.op(name, vgs, vds, vbs)
    gm_id = op["gm"] / op["id"] if op["id"] else float("nan")
    if not (math.isfinite(gm_id) and gm_id > 0):
        raise MismatchError(f"{name}: gm/ID = {gm_id!r} at V_GS {vgs:g}, V_DS {vds:g} V is not a positive number")
    area = w_total * l
    parts = {"vt": gm_id * kit.delvto / math.sqrt(area),
             "mobility": kit.factuo / math.sqrt(area),
             "width": kit.dw / (w_total * 1e-6),
             "length": kit.dl / (l * 1e-6)}
    total = math.sqrt(sum(v * v for v in parts.values()))
    return {**parts, "total": total, "gm_id": gm_id, "sigma_vt": kit.delvto / math.sqrt(area)}


def mirror_sigma(tile: Tile, diode: str, out: str, current: float, vds_out: float,
                 kit: KitMismatch | None = None) -> dict[str, float]:
    """The one-sigma relative error of I_out / I_in of a simple mirror: `diode` (gate = drain, source
    at its bulk) carries I_in = `current` at V_GS = V_DS = tile.diode_vgs(diode, current); `out`
    sits at the same V_GS with |V_DS| = vds_out.

    With e_d and e_o each device's relative current error at fixed terminal voltages (device_sigma,
    each at its own bias and gm/ID): the diode holds I_in, so its error moves the common V_GS by
    -e_d / (gm/ID)_d, and the output current moves by (gm/ID)_o times that. To first order

        dI_out/I_out = e_o - k * e_d,    k = (gm/ID)_o / (gm/ID)_d

        sigma = sqrt( sigma_o^2 + (k * sigma_d)^2 )

    (for equal biases k = 1 and sigma = sqrt(2) * sigma_device). Returns sigma, k, vgs, and the
    diode's and the output's totals (sigma_diode, sigma_out) and gm/ID (gm_id_diode, gm_id_out)."""
    if not (isinstance(current, (int, float)) and not isinstance(current, bool)
            and math.isfinite(current) and current > 0):
        raise MismatchError(f"mirror {diode}/{out}: the current {current!r} A is not a positive number")
    kd, ko = tile.device(diode).kind, tile.device(out).kind
    if kd != ko:
        raise MismatchError(f"mirror {diode}/{out}: a {kd} diode cannot mirror into a {ko}")
    kit = kit or kit_mismatch(kd)
    vgs = tile.diode_vgs(diode, current)
    d = device_sigma(tile, diode, vgs, vgs, 0.0, kit)
    o = device_sigma(tile, out, vgs, vds_out, 0.0, kit)
    k = o["gm_id"] / d["gm_id"]
    sigma = math.sqrt(o["total"] ** 2 + (k * d["total"]) ** 2)
    return {"sigma": sigma, "k": k, "vgs": vgs, "sigma_diode": d["total"], "sigma_out": o["total"],
            "gm_id_diode": d["gm_id"], "gm_id_out": o["gm_id"]}


def flat_sigma(tile: Tile, flat: dict, kit_n: KitMismatch | None = None,
               kit_p: KitMismatch | None = None) -> dict[str, float]:
    """The one-sigma mismatch of one pixel's output current I_MP3 - I_MN2 in a flat field, the link
    carrying nothing (as the tile benches, XR tied to XL): `flat` is supply.flat_error's result at
    the light level (MPD's V_SG there among them).

    MP2 and MP3 copy the same gate voltage, so MPD's own error (and MN3's, and the photoreceptor's)
    moves both copies alike and cancels in the difference to first order; what is left is MP2's and
    MP3's own errors at their V_SD, and the MN1/MN2 mirror's (mirror_sigma, MN1 carrying I_MP2):

        sigma(I_out) = sqrt( (I_MP3 e_MP3)^2 + (I_MN2 e_MP2)^2 + (I_MN2 sigma_MN1/MN2)^2 )

    with e the device_sigma totals. Returns sigma (A) and its three parts (A)."""
    vref, vdd = tile.cond["vref"], tile.vdd
    kit_p = kit_p or kit_mismatch("pmos")
    kit_n = kit_n or kit_mismatch("nmos")
    e3 = device_sigma(tile, "MP3", flat["v_sg"], vdd - vref, 0.0, kit_p)["total"]
    e2 = device_sigma(tile, "MP2", flat["v_sg"], vdd - flat["v_xs"], 0.0, kit_p)["total"]
    n = mirror_sigma(tile, "MN1", "MN2", flat["i_mp2"], vref, kit_n)["sigma"]
    parts = {"mp3": flat["i_mp3"] * e3, "mp2": flat["i_mn2"] * e2, "mn1_mn2": flat["i_mn2"] * n}
    return {"sigma": math.sqrt(sum(v * v for v in parts.values())), **parts}
