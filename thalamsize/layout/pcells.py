"""Geometry of the kit's SG13_dev PCells, read from the PCells themselves, in nm."""
from __future__ import annotations

import functools
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

LIBRARY = "SG13_dev"
# gds layer and datatype
GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "SalBlock": (28, 0), "NWell": (31, 0), "nBuLay": (32, 0), "Substrate": (40, 0), "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0), "PolyRes": (128, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


class KitError(RuntimeError):
    """The kit's KLayout folder or PCell library cannot be found or loaded."""


def kit_klayout() -> Path:
    """$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, checked."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"{path}: no sg13g2_pycell_lib here; is PDK_ROOT right?")
    return path


def load_library():
    """Register the kit's SG13_dev PCell library in this process (once) and return pya."""
    import pya  # the klayout binary's own module inside it, the klayout package's outside

    if pya.Library.library_by_name(LIBRARY) is None:
        kit = kit_klayout()
        for p in (kit / "python", kit / "python" / "pycell4klayout-api" / "source" / "python"):
            if str(p) not in sys.path:
                sys.path.append(str(p))
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        if pya.Library.library_by_name(LIBRARY) is None:
            raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return pya


Box = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm


@dataclass(frozen=True)
class PCellShape:
    cell: str
    params: tuple[tuple[str, str], ...]
    bbox: Box
    layers: dict = field(hash=False, compare=False)  # name -> list of boxes (merged bounding boxes of shapes)

    def boxes(self, layer: str) -> list[Box]:
        return self.layers.get(layer, [])

    def extent(self, layer: str) -> Box | None:
        bs = self.boxes(layer)
        if not bs:
            return None
        return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))


@functools.lru_cache(maxsize=None)
def _read(cell: str, params: tuple[tuple[str, str], ...]) -> PCellShape:
    pya = load_library()
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    c = ly.create_cell(cell, LIBRARY, dict(params))
    if c is None:
        raise KitError(f"{LIBRARY} has no PCell {cell}")
    layers: dict[str, list[Box]] = {}
    for name, (num, dt) in GDS.items():
        li = ly.find_layer(num, dt)
        if li is None:
            continue
        region = pya.Region(c.begin_shapes_rec(li))
        # a box per merged polygon, so strips and gate fingers stay apart
        boxes = sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in region.merged().each())
        if boxes:
            layers[name] = boxes
    b = c.bbox()
    return PCellShape(cell, params, (b.left, b.bottom, b.right, b.top), layers)


def read(cell: str, params: dict[str, str]) -> PCellShape:
    """The shapes of one PCell variant; params as the PCell takes them (strings such as '2u')."""
    return _read(cell, tuple(sorted((k, str(v)) for k, v in params.items())))


def um(x_nm: int | float) -> str:
    """nm -> PCell parameter text in um on the 10 nm grid, e.g. 1500 -> '1.5u'."""
    return f"{round(x_nm / 10) / 100:g}u"


def mos_params(wf_nm: int, l_nm: int, ng: int) -> dict[str, str]:
    """nmosHV / pmosHV parameters: w is the total width (all fingers), ng the number of fingers."""
    return {"w": um(wf_nm * ng), "l": um(l_nm), "ng": str(ng)}


@dataclass(frozen=True)
class MosGeometry:
    """A multi-finger nmosHV/pmosHV in its own coordinates (Activ's lower left at 0, 0)."""
    activ: Box
    strips: tuple[Box, ...]   # Metal1 source/drain strips, left to right (ng + 1)
    gates: tuple[Box, ...]    # GatPoly fingers, left to right (ng)
    bbox: Box


@functools.lru_cache(maxsize=None)
def mos(cell: str, wf_nm: int, l_nm: int, ng: int) -> MosGeometry:
    s = read(cell, mos_params(wf_nm, l_nm, ng))
    strips = tuple(sorted(s.boxes("Metal1")))
    gates = tuple(sorted(s.boxes("GatPoly")))
    if len(strips) != ng + 1 or len(gates) != ng:
        raise KitError(f"{cell} {mos_params(wf_nm, l_nm, ng)}: expected {ng + 1} Metal1 strips and {ng} gates, "
                       f"found {len(strips)} and {len(gates)}")
    return MosGeometry(s.extent("Activ"), strips, gates, s.bbox)


def rhigh_params(w_nm: int, l_nm: int, b: int, ps_nm: int) -> dict[str, str]:
    """rhigh parameters: w and l of one segment, b bends (a plain integer), ps the poly space."""
    return {"w": um(w_nm), "l": um(l_nm), "b": str(b), "ps": um(ps_nm)}


@dataclass(frozen=True)
class ResistorGeometry:
    """A kit poly resistor in its own coordinates (the PCell's origin)."""
    body: Box                 # PolyRes, the resistive part
    heads: tuple[Box, ...]    # Metal1 of its two terminals, left to right
    bbox: Box
    layers: dict = field(hash=False, compare=False)   # name -> extent, for the spacing rules


def resistor_shape(cell: str, params: dict[str, str]) -> ResistorGeometry:
    """The body, heads and spacing layers of one resistor variant; refuses any other count of heads."""
    s = read(cell, params)
    heads = tuple(sorted(s.boxes("Metal1")))
    body = s.extent("PolyRes")
    if len(heads) != 2 or body is None:
        raise KitError(f"{cell} {params}: expected a PolyRes body and 2 Metal1 heads, found "
                       f"{'none' if body is None else 'a body'} and {len(heads)} heads")
    # rppd draws no nSD
    layers = {name: s.extent(name) for name in ("pSD", "nSD", "SalBlock", "EXTBlock")}
    missing = [name for name, box in layers.items() if box is None and not (name == "nSD" and cell == "rppd")]
    if missing:
        raise KitError(f"{cell} {params}: no {', '.join(missing)}, which its spacing rules are measured from")
    return ResistorGeometry(body, heads, s.bbox, layers)


def resistor(cell: str, w_nm: int, l_nm: int, b: int, ps_nm: int) -> ResistorGeometry:
    return resistor_shape(cell, rhigh_params(w_nm, l_nm, b, ps_nm))


def cmim_params(w_nm: int, l_nm: int) -> dict[str, str]:
    return {"w": um(w_nm), "l": um(l_nm)}


@dataclass(frozen=True)
class CapGeometry:
    """A kit MIM capacitor in its own coordinates (the MIM's lower left at 0, 0)."""
    mim: Box
    bottom: Box               # Metal5 plate, the PCell's MINUS
    top: Box                  # TopMetal1 plate, the PCell's PLUS
    bbox: Box


@functools.lru_cache(maxsize=None)
def capacitor(w_nm: int, l_nm: int) -> CapGeometry:
    params = cmim_params(w_nm, l_nm)
    s = read("cmim", params)
    plates = {name: s.boxes(name) for name in ("MIM", "Metal5", "TopMetal1")}
    if any(len(b) != 1 for b in plates.values()):
        raise KitError(f"cmim {params}: expected one MIM, one Metal5 and one TopMetal1 shape, found "
                       + ", ".join(f"{len(b)} {n}" for n, b in plates.items()))
    return CapGeometry(plates["MIM"][0], plates["Metal5"][0], plates["TopMetal1"][0], s.bbox)


@functools.lru_cache(maxsize=None)
def via_stack(bottom: str, top: str, cuts: int = 2) -> dict:
    """The kit's via_stack from `bottom` to `top` about its origin, cuts x cuts below TopVia1 and one
    TopVia1: layer -> boxes. Its counts are integers, which a drawn PCell instance cannot carry, so
    its shapes are drawn as rects."""
    pya = load_library()
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": cuts, "vn_rows": cuts,
              "vt1_columns": 1, "vt1_rows": 1}
    c = ly.create_cell("via_stack", LIBRARY, params)
    if c is None:
        raise KitError(f"{LIBRARY} has no PCell via_stack")
    out = {}
    for name, (num, dt) in GDS.items():
        li = ly.find_layer(num, dt)
        if li is None:
            continue
        boxes = sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                       for p in pya.Region(c.begin_shapes_rec(li)).each())
        if boxes:
            out[name] = boxes
    if bottom not in out or top not in out:
        raise KitError(f"via_stack {bottom} to {top}: the kit drew no {bottom} or {top}")
    return out
