"""laygo2 technology for IHP SG13G2: layers, rule values, templates and grids, in nm."""
from __future__ import annotations

import numpy as np
import laygo2
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import ParameterizedInstanceTemplate, UserDefinedTemplate

from . import pcells

LIBNAME = pcells.LIBRARY
# laygo2 [name, purpose] -> gds layer and datatype; Magic reads port labels on purpose text
LAYERS = {
    ("Activ", "drawing"): (1, 0), ("GatPoly", "drawing"): (5, 0), ("Cont", "drawing"): (6, 0),
    ("Metal1", "drawing"): (8, 0), ("Metal1", "pin"): (8, 2), ("Metal1", "text"): (8, 25),
    ("Via1", "drawing"): (19, 0),
    ("Metal2", "drawing"): (10, 0), ("Metal2", "pin"): (10, 2), ("Metal2", "text"): (10, 25),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0), ("Metal3", "pin"): (30, 2), ("Metal3", "text"): (30, 25),
    ("Via3", "drawing"): (49, 0), ("Metal4", "drawing"): (50, 0), ("Via4", "drawing"): (66, 0),
    ("Metal5", "drawing"): (67, 0), ("TopVia1", "drawing"): (125, 0), ("TopMetal1", "drawing"): (126, 0),
    ("pSD", "drawing"): (14, 0), ("NWell", "drawing"): (31, 0), ("nBuLay", "drawing"): (32, 0),
    ("Substrate", "drawing"): (40, 0), ("ThickGateOx", "drawing"): (44, 0),
}

# kit layout rules, nm
RULE = {
    "Act.b": 210,      # Activ space
    "Gat.c": 180,      # GatPoly end cap over Activ
    "Cnt.a": 160,      # Cont size
    "Cnt.d": 70,       # GatPoly enclosure of Cont
    "Cnt.e": 140,      # Cont on GatPoly to Activ
    "M1.a": 160, "M1.b": 180, "M1.c1": 50,
    "V1.a": 190, "V1.c": 10, "V1.c1": 50,
    "M2.a": 200, "M2.b": 210, "M2.c": 5, "M2.c1": 50, "M2.d_um2": 0.144,
    "V2.a": 190, "V2.c": 5, "V2.c1": 50,
    "M3.a": 200, "M3.b": 210, "M3.c": 5, "M3.c1": 50,
    "NW.b1": 1800,     # NWell to NWell, different nets
    "NW.d1": 620,      # NWell to N+Activ outside it, thick oxide
    "NW.f1": 620,      # NWell to substrate tie, thick oxide
    "pSD.b": 310,      # pSD space
    "pSD.d": 180,      # pSD to unrelated N+Activ in PWell
    "pSD.j1": 400,     # pSD to an NFET gate in thick oxide
    "Sal.d": 200,      # SalBlock to unrelated Activ or GatPoly
    "EXTB.c": 310,     # EXTBlock to pSD
    "TGO.a": 270,      # ThickGateOx over Activ
    "TM1.a": 1640,     # TopMetal1 width
}

# routing pitches, width + space
M1_WIDTH, M1_PITCH = 160, 340            # 0.16 + 0.18
M2_WIDTH, M2_PITCH = 200, 410            # 0.20 + 0.21
M3_WIDTH, M3_PITCH = 200, 410
VIA_EXT = RULE["V1.a"] // 2 + RULE["V1.c1"]   # a wire's extension past a via's centre: 95 + 50 = 145
PLACE_PITCH = 10                          # placement grid: the PCells' own 10 nm grid


def _mos_bbox(cellname):
    def bbox(params):
        s = pcells.read(cellname, params)
        return np.array([[s.bbox[0], s.bbox[1]], [s.bbox[2], s.bbox[3]]])
    return bbox


def _mos_pins(cellname):
    """Pins S/D strips SD0..SDn (Metal1) and gates G0..Gn-1 (GatPoly), left to right."""
    def pins(params):
        s = pcells.read(cellname, params)
        out = {}
        for i, b in enumerate(sorted(s.boxes("Metal1"))):
            out[f"SD{i}"] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["Metal1", "pin"], netname=f"SD{i}")
        for i, b in enumerate(sorted(s.boxes("GatPoly"))):
            out[f"G{i}"] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["GatPoly", "drawing"], netname=f"G{i}")
        return out
    return pins


def _two_terminal_pins(cellname, names):
    """Taps (one Metal1 pin) and the diode (Metal1 over the p+ anode)."""
    def pins(params):
        s = pcells.read(cellname, params)
        b = s.extent("Metal1")
        return {names[0]: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["Metal1", "pin"], netname=names[0])}
    return pins


def _head_pins(cellname, names):
    """A resistor's two heads (Metal1), left to right."""
    def pins(params):
        heads = pcells.resistor_shape(cellname, params).heads
        return {n: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["Metal1", "pin"], netname=n)
                for n, b in zip(names, heads)}
    return pins


def _plate_pins(params):
    """A MIM capacitor's plates: PLUS the TopMetal1 top plate, MINUS the Metal5 bottom plate."""
    s = pcells.read("cmim", params)
    out = {}
    for name, layer in (("PLUS", "TopMetal1"), ("MINUS", "Metal5")):
        b = s.extent(layer)
        out[name] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[layer, "drawing"], netname=name)
    return out


def _via_template(name, cut, bottom, top, bottom_pad, top_pad):
    """A via as a group of rects: the cut and its two metal pads (sizes in nm, centred on the origin)."""
    def box(w, h, layer):
        return Rect(xy=[[-w // 2, -h // 2], [w - w // 2, h - h // 2]], layer=[layer, "drawing"])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elems = {"cut": box(RULE["V1.a"], RULE["V1.a"], cut),
                 "bottom": box(*bottom_pad, bottom), "top": box(*top_pad, top)}
        return VirtualInstance(xy=[0, 0], libname=LIBNAME, cellname=name_, native_elements=elems,
                               transform=transform, name=name, params=params)

    name_ = name
    w = max(bottom_pad[0], top_pad[0])
    h = max(bottom_pad[1], top_pad[1])
    return UserDefinedTemplate(name=name, bbox_func=lambda params=None: np.array([[-w // 2, -h // 2], [w // 2, h // 2]]),
                               pins_func=lambda params=None: {}, generate_func=generate)


def load_templates():
    tlib = laygo2.object.database.TemplateLibrary(name=LIBNAME)
    for cell in ("nmosHV", "pmosHV"):
        tlib.append(ParameterizedInstanceTemplate(LIBNAME, cell, bbox_func=_mos_bbox(cell), pins_func=_mos_pins(cell)))
    for cell, names in (("ptap1", ["TIE"]), ("dpantenna", ["ANODE"])):
        tlib.append(ParameterizedInstanceTemplate(LIBNAME, cell, bbox_func=_mos_bbox(cell),
                                                  pins_func=_two_terminal_pins(cell, names)))
    for cell in ("rhigh", "rppd"):
        tlib.append(ParameterizedInstanceTemplate(LIBNAME, cell, bbox_func=_mos_bbox(cell),
                                                  pins_func=_head_pins(cell, ["PLUS", "MINUS"])))
    tlib.append(ParameterizedInstanceTemplate(LIBNAME, "cmim", bbox_func=_mos_bbox("cmim"), pins_func=_plate_pins))
    v = RULE["V1.a"]
    # via1: Metal1 pad for a vertical wire (0.01 sides, 0.05 ends), Metal2 pad for a track
    tlib.append(_via_template("via1", "Via1", "Metal1", "Metal2",
                              (v + 2 * RULE["V1.c"], v + 2 * RULE["V1.c1"]), (v + 2 * RULE["M2.c1"], M2_WIDTH)))
    # via2: Metal2 pad along a track, Metal3 pad along a column
    tlib.append(_via_template("via2", "Via2", "Metal2", "Metal3",
                              (v + 2 * RULE["V2.c1"], M2_WIDTH), (M3_WIDTH, v + 2 * RULE["M3.c1"])))
    return tlib


def _routing_grid(name, vlayer, hlayer, vpitch, hpitch, vwidth, hwidth, via):
    gv = OneDimGrid(name=name + "_v", scope=[0, vpitch], elements=[0])
    gh = OneDimGrid(name=name + "_h", scope=[0, hpitch], elements=[0])
    return RoutingGrid(name=name, vgrid=gv, hgrid=gh,
                       vwidth=CM([vwidth]), hwidth=CM([hwidth]),
                       vextension=CM([VIA_EXT]), hextension=CM([VIA_EXT]),
                       vlayer=CM([[vlayer, "drawing"]], dtype=object), hlayer=CM([[hlayer, "drawing"]], dtype=object),
                       pin_vlayer=CM([[vlayer, "pin"]], dtype=object), pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
                       viamap=CMA(elements=[[via]], dtype=object), primary_grid="horizontal",
                       xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
                       vextension0=CM([VIA_EXT]), hextension0=CM([VIA_EXT]))


def load_grids(templates):
    glib = laygo2.object.database.GridLibrary(name=LIBNAME)
    g = OneDimGrid(name="placement_v", scope=[0, PLACE_PITCH], elements=[0])
    glib.append(PlacementGrid(name="placement", vgrid=g,
                              hgrid=OneDimGrid(name="placement_h", scope=[0, PLACE_PITCH], elements=[0])))
    # Metal1 columns, Metal2 tracks
    glib.append(_routing_grid("routing_12", "Metal1", "Metal2", M1_PITCH, M2_PITCH, M1_WIDTH, M2_WIDTH, templates["via1"]))
    # Metal3 columns, Metal2 tracks
    glib.append(_routing_grid("routing_23", "Metal3", "Metal2", M3_PITCH, M2_PITCH, M3_WIDTH, M2_WIDTH, templates["via2"]))
    return glib


_TECH = None


def load():
    """(templates, grids), built once."""
    global _TECH
    if _TECH is None:
        t = load_templates()
        _TECH = (t, load_grids(t))
    return _TECH
