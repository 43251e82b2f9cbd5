"""col_bias from the device tables and the kit's resistor files: the resistor RB, the beta multiplier's
running state and the bias current that a tile's MB1 copies; the kit's rhigh and rppd."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import netlist, sizes, tables
from ..specification import Corner
from . import PLAIN_NUMBER, EquationError, Tile, kit_folder
from . import photo

MODELS_DIR = Path("libs.tech") / "ngspice" / "models"
CORNER_LIB = MODELS_DIR / "cornerRES.lib"
MODEL_LIB = MODELS_DIR / "resistors_mod.lib"
R3_SOURCE = Path("libs.tech") / "verilog-a" / "r3_cmc" / "r3_cmc.va"
SIZES = "design/bias.sizes.toml"
HELD = "design/bias.held.toml"

# kit expressions the resistance assumes
LEFF = "(b+1)*l+(2/kappa*weff+ps)*b"
RZ = "rzspec/w-(postsim>0)*rqrc/w"
# card parameters not read, refused if set
UNREAD = ("xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc1l", "tc1w", "tc1wl", "tc2l", "tc2w", "tc2wl")
# the kit's resistors read here: model card and sheet-resistance parameter of each subcircuit
KINDS = {"rhigh": ("rmod_rhigh", "rsh_rhigh"), "rppd": ("res_rppd", "rsh_rppd")}
# card parameters that take r3_cmc's own default where the card sets none (rppd's card has no tc2rc)
DEFAULTED = ("tnom", "tc2rc")

# running-state search
I_LOW, I_HIGH = 1e-11, 1e-5
GRID_PER_DECADE = 4
MAXITER = 100
XTOL = 1e-9        # in ln I


class KitResistorError(EquationError):
    """The kit's resistor files cannot be read or no longer have the form this module reads; the
    message names the file and the parameter."""


@dataclass(frozen=True)
class KitResistor:
    """One of the kit's r3_cmc resistors (rhigh, rppd) at one resistor library: rsh in ohm/sq, dw
    (subcircuit, weff = w - dw, negative where the kit adds) and xw (model card, added to weff) in
    um, rzspec in ohm m, tc1 and tc1rc per K, tc2 and tc2rc per K^2, tnom the model's reference
    temperature in C."""
    library: str
    rsh: float
    kappa: float
    dw: float
    xw: float
    rzspec: float
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float
    tnom: float
    source: Path
    kind: str = "rhigh"

    def resistance(self, w: float, l: float, b: int, ps: float, temp: float) -> float:
        """Ohm between the two ends at a low bias, w, l and ps in um, temp in C."""
        weff = w - self.dw
        leff = (b + 1) * l + (2 / self.kappa * weff + ps) * b
        dt = temp - self.tnom
        body = self.rsh * leff / (weff + self.xw) * (1 + self.tc1 * dt + self.tc2 * dt * dt)
        ends = 2 * self.rzspec / (w * 1e-6) * (1 + self.tc1rc * dt + self.tc2rc * dt * dt)
        return body + ends


def library(res: str) -> str:
    """The resistor library of cornerRES.lib for a corner's `res` (typ, bcs, wcs)."""
    return f"res_{res}"


def _read(path: Path, error: type[EquationError] = KitResistorError) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as e:
        raise error(f"{path}: cannot read the kit's file ({e.strerror})") from None


def _number(path: Path, name: str, raw: str, error: type[EquationError] = KitResistorError) -> float:
    if not PLAIN_NUMBER.fullmatch(raw):
        raise error(f"{path}: {name} = {raw!r} is not a plain number")
    value = float(raw)
    if not math.isfinite(value):
        raise error(f"{path}: {name} = {raw!r} is not a finite number")
    return value


def _statement(text: str, head: str) -> str:
    """A SPICE statement whose first line matches `head`, with its + lines joined and comments cut."""
    m = re.search(rf"^[ \t]*{head}[^\n]*(\n[ \t]*\+[^\n]*)*", text, re.M | re.I)
    if m is None:
        return ""
    lines = [re.split(r";|\$ ", ln, maxsplit=1)[0] for ln in m.group(0).splitlines()]
    return " ".join(ln.strip().lstrip("+") for ln in lines)


def _assignments(path: Path, statement: str, error: type[EquationError] = KitResistorError) -> dict[str, str]:
    out: dict[str, str] = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement):
        key = key.lower()
        if key in out:
            raise error(f"{path}: {key} is set twice in '{statement[:40]}...'")
        out[key] = value
    return out


def _need(path: Path, found: dict[str, str], name: str, where: str,
          error: type[EquationError] = KitResistorError) -> str:
    if name not in found:
        raise error(f"{path}: no {name} in {where}")
    return found[name]


def library_param(path: Path, text: str, lib: str, param: str, error: type[EquationError] = KitResistorError,
                  number=None) -> float:
    """The one value of `param` inside the corner library `lib` of a kit file, read by `number`
    (path, name, raw) and above 0; refused with `error`."""
    m = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(lib)}[ \t]*$(.*?)^[ \t]*\.endl\b", text, re.M | re.S | re.I)
    if m is None:
        raise error(f"{path}: no library {lib}")
    hits = re.findall(rf"^[ \t]*\.param[ \t]+{param}[ \t]*=[ \t]*(\S+)", m.group(1), re.M | re.I)
    if len(hits) != 1:
        raise error(f"{path}: library {lib} sets {param} {len(hits)} times")
    value = number(path, f"{lib} {param}", hits[0]) if number else _number(path, f"{lib} {param}", hits[0], error)
    if not value > 0:
        raise error(f"{path}: {lib} {param} = {hits[0]} is not above 0")
    return value


def _r3_default(path: Path, name: str) -> float:
    """The default of parameter `name` in the kit's r3_cmc source (where the model card sets none)."""
    m = re.search(rf"`MPR\w\w\(\s*{name}\s*,\s*([^,\s]+)\s*,", _read(path))
    if m is None:
        raise KitResistorError(f"{path}: no {name} parameter")
    return _number(path, name, m.group(1))


def kit_resistor(kind: str, res: str, pdk_root: str | Path | None = None) -> KitResistor:
    """The kit's resistor `kind` (rhigh or rppd) at library res_<res> of cornerRES.lib, with its
    subcircuit and model card of resistors_mod.lib; refuses a missing file or parameter, a value
    that is not a plain number and an expression other than the ones this module reads
    (KitResistorError)."""
    if kind not in KINDS:
        raise KitResistorError(f"no kit resistor {kind!r}: this module reads {', '.join(KINDS)}")
    card, sheet = KINDS[kind]
    root = kit_folder(pdk_root)
    lib_path, mod_path = root / CORNER_LIB, root / MODEL_LIB
    rsh = library_param(lib_path, _read(lib_path), library(res), sheet)
    text = _read(mod_path)
    m = re.search(rf"^[ \t]*\.subckt[ \t]+{kind}\b(.*?)^[ \t]*\.ends\b", text, re.M | re.S | re.I)
    if m is None:
        raise KitResistorError(f"{mod_path}: no subcircuit {kind}")
    body = m.group(1)
    par = _assignments(mod_path, _statement(body, r"\.param"))
    where = f"the .param line of subcircuit {kind}"
    kappa = _number(mod_path, "kappa", _need(mod_path, par, "kappa", where))
    rzspec = _number(mod_path, "rzspec", _need(mod_path, par, "rzspec", where))
    if _number(mod_path, "postsim", _need(mod_path, par, "postsim", where)) != 0:
        raise KitResistorError(f"{mod_path}: {kind}'s postsim is not 0")
    weff = re.fullmatch(r"w([+-])(\S+)", _need(mod_path, par, "weff", where))
    if weff is None:
        raise KitResistorError(f"{mod_path}: {kind}'s weff = {par['weff']} is not w plus or minus a number")
    dw = (1 if weff.group(1) == "-" else -1) * 1e6 * _number(mod_path, "weff offset", weff.group(2))
    for key, want in (("leff", LEFF), ("rz", RZ)):
        if _need(mod_path, par, key, where) != want:
            raise KitResistorError(f"{mod_path}: {kind}'s {key} = {par[key]} is not {want} (the kit's formula changed)")
    inst = _assignments(mod_path, _statement(body, r"N\w+[ \t]"))
    if inst.get("l") != "leff" or inst.get("w") != "weff":
        raise KitResistorError(f"{mod_path}: {kind}'s device is not drawn with L=leff W=weff")
    model = _assignments(mod_path, _statement(body, rf"\.model[ \t]+{card}[ \t]+r3_cmc"))
    if not model:
        raise KitResistorError(f"{mod_path}: no model {card} of type r3_cmc in subcircuit {kind}")
    where = f"model {card}"
    if _need(mod_path, model, "rsh", where) != sheet or _need(mod_path, model, "rc", where) != "rz":
        raise KitResistorError(f"{mod_path}: {card}'s rsh or rc is not {sheet} and rz")
    unread = [k for k in UNREAD if k in model]
    if unread:
        raise KitResistorError(f"{mod_path}: {card} sets {', '.join(unread)}, which this module does not read")
    coeff = {}
    for k in ("xw", "tc1", "tc2", "tc1rc", "tc2rc", "tnom"):
        if k in model:
            coeff[k] = _number(mod_path, k, model[k])
        elif k in DEFAULTED:
            coeff[k] = _r3_default(root / R3_SOURCE, k)
        else:
            _need(mod_path, model, k, where)
    return KitResistor(library(res), rsh, kappa, dw, coeff["xw"], rzspec, coeff["tc1"], coeff["tc2"], coeff["tc1rc"],
                       coeff["tc2rc"], coeff["tnom"], lib_path, kind)


def kit_rhigh(res: str, pdk_root: str | Path | None = None) -> KitResistor:
    """The kit's rhigh at library res_<res> (kit_resistor)."""
    return kit_resistor("rhigh", res, pdk_root)


def kit_rppd(res: str, pdk_root: str | Path | None = None) -> KitResistor:
    """The kit's rppd at library res_<res> (kit_resistor)."""
    return kit_resistor("rppd", res, pdk_root)


# beta multiplier

@dataclass
class BiasCell(Tile):
    """col_bias's devices at one corner: the sizes, the corner's two device tables and its rhigh."""
    kit: KitResistor | None = None

    @classmethod
    def load(cls, corner: Corner, sizes_path: str | Path = SIZES, tables_dir: str | Path = "build/tables",
             pdk_root: str | Path | None = None) -> "BiasCell":
        dev = sizes.load(sizes_path, schematic=netlist.COL_BIAS_DEVICES)
        return cls.at(corner, dev, tables_dir, pdk_root)

    @classmethod
    def at(cls, corner: Corner, dev: dict[str, sizes.Device], tables_dir: str | Path = "build/tables",
           pdk_root: str | Path | None = None) -> "BiasCell":
        tab = {k: tables.find(tables_dir, netlist.MODEL[k], corner.process, corner.temp) for k in netlist.MODEL}
        return cls(corner, dict(dev), {}, tab["nmos"], tab["pmos"], kit=kit_rhigh(corner.res, pdk_root))

    def resistance(self) -> float:
        rb = self.dev.get("RB")
        if rb is None or rb.kind != "rhigh":
            raise EquationError("no rhigh RB in the bias cell's sizes")
        return self.kit.resistance(rb.w, rb.l, rb.b, rb.ps, self.corner.temp)


def _branch(cell: BiasCell, i: float, r: float) -> dict[str, float]:
    """The loop opened at MBP2's current i: MBN2 carries i through RB, MBP1 copies it into MBN1."""
    vdd = cell.vdd
    v_sg = cell.diode_vgs("MBP2", i)
    v_nr = i * r
    vds2 = vdd - v_sg - v_nr
    if vds2 <= 0:
        raise EquationError(f"{cell.corner.name}: MBN2 has no drain voltage left at {i:g} A")
    v_nx = v_nr + cell.vgs("MBN2", i, vds=vds2, vbs=v_nr)
    i_p1 = cell.current("MBP1", v_sg, vdd - v_nx, 0.0)
    i_n1 = cell.current("MBN1", v_nx, v_nx, 0.0)
    return {"v_sg": v_sg, "v_nr": v_nr, "v_nx": v_nx, "i_mbp1": i_p1, "i_mbn1": i_n1}


def operating_point(cell: BiasCell) -> dict:
    """The running state, the start-up branch off: i_ref (A, MBP2's and MBN2's current), vbp, v_sg
    (MBP2's, VDDPH - VBP), v_nx, v_nr (V), r (ohm) and gm_id (1/V) of each device. EquationError
    when no running state is found between I_LOW and I_HIGH or the solve does not close."""
    key = ("bias.operating_point", tuple(sorted(cell.dev.items())))
    if key in cell.cache:
        return cell.cache[key]
    r = cell.resistance()

    def gap(ln_i: float) -> float:
        b = _branch(cell, math.exp(ln_i), r)
        return math.log(b["i_mbp1"] / b["i_mbn1"])

    # solve on MBP2's current alone, from I_LOW up, so that the state with no current is never bracketed
    n = round(GRID_PER_DECADE * math.log10(I_HIGH / I_LOW))
    grid = [math.log(I_LOW) + k * math.log(I_HIGH / I_LOW) / n for k in range(n + 1)]
    prev = None
    for x in grid:
        try:
            g = gap(x)
        except (EquationError, tables.TableError):
            g = None
        if prev is not None and g is not None and prev[1] > 0 >= g:
            break
        prev = (x, g) if g is not None else None
    else:
        raise EquationError(f"{cell.corner.name}: col_bias has no running state between {I_LOW:g} and "
                            f"{I_HIGH:g} A (R = {r:.4g} ohm)")
    try:
        ln_i = brentq(gap, prev[0], x, xtol=XTOL, maxiter=MAXITER)
    except RuntimeError as e:
        raise EquationError(f"{cell.corner.name}: col_bias's running state did not close: {e}") from None
    i = math.exp(ln_i)
    b = _branch(cell, i, r)
    vdd = cell.vdd
    ops = {"MBN1": cell.op("MBN1", b["v_nx"], b["v_nx"], 0.0),
           "MBN2": cell.op("MBN2", b["v_nx"] - b["v_nr"], vdd - b["v_sg"] - b["v_nr"], b["v_nr"]),
           "MBP1": cell.op("MBP1", b["v_sg"], vdd - b["v_nx"], 0.0),
           "MBP2": cell.op("MBP2", b["v_sg"], b["v_sg"], 0.0)}
    out = {"i_ref": i, "vbp": vdd - b["v_sg"], "v_sg": b["v_sg"], "v_nx": b["v_nx"], "v_nr": b["v_nr"], "r": r,
           "i_mbp1": b["i_mbp1"], "i_mbn1": b["i_mbn1"],
           "gm_id": {k: o["gm"] / o["id"] for k, o in ops.items()}}
    cell.cache[key] = out
    return out


def tile_bias(cell: BiasCell, tile: Tile) -> dict:
    """The bias cell's running state with the current a tile's MB1 carries at I_PH = the edge
    background (i_mb1, A; the bias bench's ibias_na) and V_C there."""
    op = operating_point(cell)
    st = photo.state(tile, tile.cond["edge_background"], vsg_bias=op["v_sg"])
    return {**op, "i_mb1": st["i_mb1"], "vc": st["vc"]}


def hand_current(cell: BiasCell, op: dict) -> float:
    """n U_T ln(K) / R with n from MBN1's gm/ID at the running state (A): the weak-inversion beta
    multiplier without MBN2's body effect or the mirrors' V_DS."""
    n1, n2 = cell.device("MBN1"), cell.device("MBN2")
    k = (n2.wf * n2.nf / n2.l) / (n1.wf * n1.nf / n1.l)
    return math.log(k) / (op["gm_id"]["MBN1"] * op["r"])
