"""The project's own layout check of a drawn cell, on its GDS: the guard ring, latch-up and the mirror dummies."""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import netlist as netlist_mod
from . import tech
from . import latchup
from .latchup import LU_B, farthest

# layers the extraction reads; the optional ones may be absent from a drawing
LAYERS = {name: tech.LAYERS[(name, "drawing")] for name in
          ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell", "ThickGateOx")}
OPTIONAL = {"Substrate": tech.LAYERS[("Substrate", "drawing")], "nSD_block": (7, 21), "Recog_diode": (99, 31)}
TEXTS = {name: tech.LAYERS[(name, "text")] for name in ("Metal1", "Metal2", "Metal3")}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

MAX_CONTACT_GAP = 1000      # between neighbouring ring contacts, edge to edge
MAX_DUMMY_GAP = 1000        # dummy gate to end finger gate, edge to edge


class CheckError(RuntimeError):
    """The check cannot run: the message names the file, cell or layer."""


@dataclass(frozen=True)
class Mos:
    """An extracted MOS finger: kind 'nmos' or 'pmos', gate centre and sizes in nm."""
    kind: str
    x: int
    y: int
    w: int
    l: int
    g: str
    s: str
    d: str

    @property
    def dummy(self) -> bool:
        return self.g == self.s == self.d

    def on(self, net: str) -> bool:
        return self.g == self.s == self.d == net

    def where(self) -> str:
        return f"({self.x / 1000:g}, {self.y / 1000:g}) um"

    def size(self) -> str:
        return f"W {self.w / 1000:g} um, L {self.l / 1000:g} um"


# reading and extraction

def read(gds: str | Path, cell: str) -> tuple[db.Layout, db.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such GDS file")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise CheckError(f"{gds}: not a readable GDS file: {e}") from None
    top = ly.cell(cell)
    if top is None:
        raise CheckError(f"{gds}: no cell {cell}")
    present = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
               if not top.bbox_per_layer(li).empty()}
    absent = [f"{name} {ln}/{dt}" for name, (ln, dt) in LAYERS.items() if (ln, dt) not in present]
    if absent:
        raise CheckError(f"{gds}: cell {cell} has no shapes on layer(s) {', '.join(absent)}")
    return ly, top


class Extraction:
    """The cell's regions (merged, in nm), its MOS fingers and a probe for net names."""

    def __init__(self, ly: db.Layout, top: db.Cell):
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

        def layer(name, spec, text=False):
            li = ly.find_layer(*spec)
            if li is None:
                li = ly.layer(*spec)      # absent optional layer, left empty
            return l2n.make_text_layer(li, name) if text else l2n.make_polygon_layer(li, name)

        g = {n: layer(n, s) for n, s in {**LAYERS, **OPTIONAL}.items()}
        texts = {n: layer(n + "_text", s, text=True) for n, s in TEXTS.items()}
        chip = db.Region(top.bbox())
        # the kit's lvs derivations
        nactiv = g["Activ"] - (g["pSD"] + g["nSD_block"])
        pactiv = g["Activ"] & g["pSD"]
        tgate = g["GatPoly"] & g["Activ"]
        excl = g["Substrate"] + g["Recog_diode"]
        ngate = ((nactiv & tgate) & g["ThickGateOx"]) - excl - g["NWell"]
        pgate = ((pactiv & tgate) & g["ThickGateOx"]) - excl
        pgate = pgate & g["NWell"]
        nsd = (nactiv - g["NWell"]).interacting(ngate) - ngate
        psd = (pactiv & g["NWell"]).interacting(pgate) - pgate
        pwell = chip - g["NWell"]
        ntap = (nactiv & g["NWell"]) - g["GatPoly"] - g["Recog_diode"]
        ptap = (pactiv - g["NWell"]) - g["GatPoly"] - g["Recog_diode"]
        for name, r in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd), ("ntap", ntap),
                        ("ptap", ptap), ("pwellr", pwell)):
            l2n.register(r, name)
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["nmos"]),
                            {"SD": nsd, "G": ngate, "tG": g["GatPoly"], "W": pwell})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["pmos"]),
                            {"SD": psd, "G": pgate, "tG": g["GatPoly"], "W": g["NWell"]})
        conductors = [nsd, psd, ntap, ptap, g["GatPoly"], g["Cont"], g["Metal1"], g["Via1"], g["Metal2"],
                      g["Via2"], g["Metal3"], g["NWell"], pwell]
        for r in conductors:
            l2n.connect(r)
        for a, b in ((nsd, g["Cont"]), (psd, g["Cont"]), (ntap, g["Cont"]), (ptap, g["Cont"]),
                     (g["GatPoly"], g["Cont"]), (g["Cont"], g["Metal1"]), (g["Metal1"], g["Via1"]),
                     (g["Via1"], g["Metal2"]), (g["Metal2"], g["Via2"]), (g["Via2"], g["Metal3"]),
                     (ntap, g["NWell"]), (ptap, pwell)):
            l2n.connect(a, b)
        for n, t in texts.items():
            l2n.connect(g[n], t)
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.netlist.flatten()
        circuit = self.netlist.circuit_by_name(top.name)
        if circuit is None:
            raise CheckError(f"cell {top.name}: the extraction gave no circuit")
        self.metal1 = g["Metal1"]
        self.regions = {}
        for n, spec in {**LAYERS, **OPTIONAL}.items():
            li = ly.find_layer(*spec)
            self.regions[n] = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        self.devices: list[Mos] = []
        kinds = {v: k for k, v in MODELS.items()}
        for dev in circuit.each_device():
            cls = dev.device_class()
            if cls.name not in kinds:
                continue
            net = {t.name: dev.net_for_terminal(t.id()) for t in cls.terminal_definitions()}
            name = {k: (v.expanded_name() if v is not None else "?") for k, v in net.items()}
            p = dev.trans.disp
            self.devices.append(Mos(kinds[cls.name], round(p.x * 1000), round(p.y * 1000),
                                    round(dev.parameter("W") * 1000), round(dev.parameter("L") * 1000),
                                    name["G"], name["S"], name["D"]))
        self.devices.sort(key=lambda m: (m.y, m.x))

    def net_at(self, x: int, y: int) -> str | None:
        """The name of the Metal1 net at (x, y) nm, or None where there is no Metal1."""
        net = self.l2n.probe_net(self.metal1, db.DPoint(x / 1000, y / 1000))
        return net.expanded_name() if net is not None else None


# guard ring

def _holes(poly: db.Polygon) -> db.Region:
    out = db.Region()
    for i in range(poly.holes()):
        out.insert(db.Polygon(list(poly.each_point_hole(i))))
    return out


def _encloser(region: db.Region, things: db.Region) -> db.Polygon | None:
    """A closed polygon of `region` whose holes hold all of `things`, else None."""
    for p in region.each_merged():
        if p.holes() and (things - _holes(p)).is_empty():
            return p
    return None


def ring_findings(r: dict[str, db.Region], net_at, ring_net: str, cell: str,
                  max_gap: int = MAX_CONTACT_GAP) -> list[str]:
    """Guard-ring findings on merged regions in nm; net_at(x, y) names the Metal1 net at a point."""
    activ = r["Activ"]
    ptap = ((activ & r["pSD"]) - r["NWell"] - r["GatPoly"]).merged()
    rings = [p for p in ptap.each_merged() if p.holes()]
    if not activ.is_empty() and not rings:
        out = [f"guard ring: no closed ptap ring (Activ under pSD, outside the n-wells) in {cell}"]
        if any(p.holes() for p in (activ - r["NWell"]).each_merged()):
            out[0] += "; Activ closes, so pSD leaves a gap in it"
        return out
    if not rings:
        return [f"guard ring: {cell} has no Activ"]

    def outside(p):
        return (activ - db.Region(p)) - _holes(p)

    # fewest Activ shapes outside, then the larger, whatever the input order
    ring = min(rings, key=lambda p: (outside(p).count(), -p.area(), str(p)))
    band = db.Region(ring)
    things = activ - band
    out = []
    left = outside(ring)
    if not left.is_empty():
        b = left.bbox()
        out.append(f"guard ring: {left.count()} Activ shape(s) outside it, the first near "
                   f"({b.left / 1000:g}, {b.bottom / 1000:g}) um")
        things = things & _holes(ring)
    m1 = (r["Metal1"] & band).merged()
    if _encloser(m1, things) is None:
        out.append("guard ring: its Metal1 is not closed over it")
    cont = r["Cont"] & band
    half = max_gap // 2
    grown = (cont.sized(half) & band).merged()
    if cont.is_empty():
        out.append("guard ring: no contacts on it")
    elif _encloser(grown, things) is None:
        out.append(f"guard ring: its contacts leave a gap of more than {max_gap / 1000:g} um along it")
    if not cont.is_empty():
        c = next(cont.each()).bbox().center()
        net = net_at(c.x, c.y)
        if net != ring_net:
            out.append(f"guard ring: on net {net}, not {ring_net}")
    return out


# latch-up (LU.b, each part of the n+ Activ; the kit's deck flags a shape only when all of it is farther)

def _boxes(region: db.Region, what: str) -> list[tuple[int, int, int, int]]:
    out = []
    for p in region.each():
        for t in p.decompose_trapezoids():
            if not t.is_box():
                b = t.bbox()
                raise CheckError(f"{what} near ({b.left / 1000:g}, {b.bottom / 1000:g}) um is not rectilinear; "
                                 f"the latch-up check measures boxes only")
            b = t.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return out


def latchup_findings(r: dict[str, db.Region], limit: int = LU_B) -> tuple[list[str], float | None]:
    """(findings, the farthest distance in nm of any part of the n+ Activ outside the n-wells from a
    ptap, or None where there is no such Activ), on merged regions in nm."""
    nact = ((r["Activ"] - (r["pSD"] + r["nSD_block"])) - r["NWell"]).merged()
    ptap = ((r["Activ"] & r["pSD"]) - r["NWell"]).merged()
    if nact.is_empty():
        return [], None
    if ptap.is_empty():
        return ["latch-up: n+ Activ outside the n-wells and no substrate tie (LU.b)"], None
    ties = _boxes(ptap, "a substrate tie")
    out, worst = [], 0.0
    for box in _boxes(nact, "n+ Activ"):
        lo, hi, (x, y) = farthest(box, ties)
        worst = max(worst, lo)
        if hi > limit:
            out.append(f"latch-up: n+ Activ at ({x / 1000:.3f}, {y / 1000:.3f}) um {latchup.beyond(lo, hi, limit)} "
                       f"from every substrate tie, over LU.b's {limit / 1000:g} um")
    return out, worst


# mirrors and their dummies

def mirrors(devices: list[Mos]) -> dict[tuple[str, str, str], list[Mos]]:
    """Current mirrors: (kind, gate net, rail net) -> their fingers, dummies left out."""
    live = [m for m in devices if not m.dummy]
    keys = set()
    for m in live:
        if m.d == m.g != m.s:
            keys.add((m.kind, m.g, m.s))
        if m.s == m.g != m.d:
            keys.add((m.kind, m.g, m.d))
    out = {}
    for kind, gate, rail in sorted(keys):
        fingers = [m for m in live if m.kind == kind and m.g == gate]
        if len(fingers) >= 2:
            out[(kind, gate, rail)] = fingers
    return out


def _rows(fingers: list[Mos]) -> list[list[Mos]]:
    """Fingers grouped by the y of their gate centre, top row first."""
    ys = sorted({m.y for m in fingers}, reverse=True)
    return [sorted((m for m in fingers if m.y == y), key=lambda m: m.x) for y in ys]


def _same_row(devices: list[Mos], y: int, w: int) -> list[Mos]:
    """Every MOS whose gate overlaps, in y, a gate of width w centred at y; left to right."""
    return sorted((m for m in devices if abs(m.y - y) * 2 < m.w + w), key=lambda m: (m.x, m.y))


def dummy_findings(devices: list[Mos], max_gap: int = MAX_DUMMY_GAP) -> tuple[list[str], int]:
    """Findings of the dummy rule, and the number of mirror rows checked."""
    out = []
    n = 0
    for (kind, gate, rail), fingers in mirrors(devices).items():
        for row in _rows(fingers):
            n += 1
            what = f"{kind} mirror (gate {gate}, rail {rail}), row at y = {row[0].y / 1000:g} um"
            line = _same_row(devices, row[0].y, row[0].w)
            for side, end in (("left", row[0]), ("right", row[-1])):
                beyond = [m for m in line if (m.x < end.x if side == "left" else m.x > end.x)]
                if not beyond:
                    out.append(f"dummies: {what} has no dummy at its {side} end")
                    continue
                dm = beyond[-1] if side == "left" else beyond[0]
                if dm.kind != kind or not dm.on(rail):
                    out.append(f"dummies: {what} has no dummy at its {side} end: the MOS beside it at "
                               f"{dm.where()} is a {dm.kind} with gate {dm.g}, source {dm.s}, drain {dm.d}")
                    continue
                if (dm.w, dm.l) != (end.w, end.l):
                    out.append(f"dummies: {what}: the dummy at its {side} end has {dm.size()}, "
                               f"not the end finger's {end.size()}")
                gap = abs(dm.x - end.x) - (dm.l + end.l) // 2
                if gap > max_gap:
                    out.append(f"dummies: {what}: the dummy at its {side} end is {gap / 1000:g} um from the "
                               f"end finger (at most {max_gap / 1000:g} um)")
    return out, n


def schematic_mirrors(path: str | Path, cell: str) -> dict[tuple[str, str], list[int]]:
    """The schematic's mirrors by (kind, rail): the finger count of each, found by the same rule."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such schematic")
    try:
        _, inst = netlist_mod.read_subckt(path, cell)
    except ValueError as e:
        raise CheckError(str(e)) from None
    fingers = {}                  # instance -> ng, 1 where none is given
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in inst:
            ng = next((w[3:] for w in words if w.lower().startswith("ng=")), "1")
            if not ng.isdigit() or int(ng) < 1:
                raise CheckError(f"{path}: {words[0]}: ng={ng} is not a finger count")
            fingers[words[0]] = int(ng)
    devices = []
    kinds = {v: k for k, v in MODELS.items()}
    for name, nodes in inst.items():
        if nodes[-1] in kinds:
            d, g, s = nodes[:3]
            devices += [Mos(kinds[nodes[-1]], 0, 0, 0, 0, g, s, d)] * fingers[name]
    return _by_rail(mirrors(devices))


def _by_rail(found: dict) -> dict[tuple[str, str], list[int]]:
    out: dict[tuple[str, str], list[int]] = {}
    for (kind, _gate, rail), fingers in found.items():
        out.setdefault((kind, rail), []).append(len(fingers))
    return {k: sorted(v) for k, v in out.items()}


def check(gds: str | Path, cell: str, schematic: str | Path, ring_net: str = "VSS") -> tuple[list[str], str]:
    """(findings, summary); raises CheckError when the input cannot be read."""
    ly, top = read(gds, cell)
    want = schematic_mirrors(schematic, cell)
    ex = Extraction(ly, top)
    findings = ring_findings(ex.regions, ex.net_at, ring_net, cell)
    latch, worst = latchup_findings(ex.regions)
    findings += latch
    dummies, rows = dummy_findings(ex.devices)
    findings += dummies
    got = _by_rail(mirrors(ex.devices))
    if got != want:
        findings.append(f"dummies: the drawing's mirrors {got} are not the schematic's {want} "
                        f"((kind, rail): fingers of each mirror)")
    near = ("no n+ Activ outside the n-wells" if worst is None else
            f"n+ Activ at most {worst / 1000:.3f} um from a substrate tie")
    summary = (f"{cell}: {len(ex.devices)} MOS inside one closed ptap ring at {ring_net}; {near}; "
               f"{sum(len(v) for v in got.values())} mirrors in {rows} rows, each row with a dummy at both ends")
    return findings, summary


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="thalamsize check-layout", description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?", default="build/gds/col_tile.gds")
    ap.add_argument("--cell", default="col_tile")
    ap.add_argument("--schematic", default="build/cells/col_tile.spice")
    ap.add_argument("--ring-net", default="VSS")
    a = ap.parse_args(argv)
    try:
        findings, summary = check(a.gds, a.cell, a.schematic, a.ring_net)
    except CheckError as e:
        print(f"check-layout: cannot check: {e}", file=sys.stderr)
        return 2
    for f in findings:
        print(f"check-layout: {f}")
    if findings:
        print(f"check-layout: {len(findings)} finding(s) in {a.gds}")
        return 1
    print(f"check-layout: clean: {summary}")
    return 0
