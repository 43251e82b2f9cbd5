"""Rows, well islands, guard rings and a channel router on the laygo2 grids of tech.py.

A cell is a stack of bands, top to bottom. A band holds one row of devices, left to right, and the
routing channel under that row. Every device terminal leaves its device as a vertical Metal1 stub
going down into its band's channel: each source/drain strip from its bottom end, each gate from a
poly contact drawn under its finger. In the channel a net runs on one horizontal Metal2 track
(Via1 at each stub), tracks being packed by the left-edge algorithm; a net that appears in several
channels, or that ties a ring, gets a vertical Metal3 spine (Via2 on its tracks, a Via2/Via1 stack on
its ring). Metal2 tracks lie on the routing_23 grid's rows and spines on its columns.

A sensitive net (a picoampere node such as the photodiode's) stays out of the channels. Its devices
sit in one band, and it runs on one Metal2 line over their row (a row route): Via1 on its source/drain
strips and on its diode's anode, and its gates contacted above their fingers instead of below, so that
no stub of it runs beside another net's stub in the channel. A Metal2 shield at a quiet net (the
band's island well net, tied by Via1 to its ring) runs one pitch above the route; the channel's top
track under it is a quiet bus, or else no net outside the quiet set (supplies and biases) runs there
within KEEP_OUT of the route; and no spine of such a net runs over the groups that carry it, KEEP_OUT
either side.

Devices in a row are sequences of fingers. Adjacent fingers share a diffusion strip where the nets
allow it (one PCell instance with ng fingers); elsewhere the row breaks into a new instance. The
orientation of every finger is chosen to break as seldom as possible (dynamic programming, ties
resolved in a fixed order, so the result is deterministic).

Well islands are n-wells drawn as one rectangle inside a closed n-tap ring; the whole cell sits
inside a closed ptap1 ring. The ptap1 ring is four kit PCells (verticals full height, horizontals
between them) joined by short fills of the same layers. The n-tap ring is drawn here: a frame of
n+ Activ (Activ without pSD) with one row of contacts under a Metal1 frame, and no nBuLay. The
kit's ntap1 draws nBuLay over its tie, and nBuLay costs NBL.c (3.2 um) between wells on different
nets and 1 um of width (NBL.a); the island's own NWell encloses the tie by NW.e1.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import laygo2
from laygo2.object.physical import Pin, Rect, Text

from . import pcells
from . import tech
from .tech import RULE, VIA_EXT, M2_PITCH, M3_PITCH, M2_WIDTH, M3_WIDTH

NMOS, PMOS = "nmosHV", "pmosHV"

# Clearances (nm) beyond the bare rules, so that no shape sits exactly on a rule's limit.
CHUNK_GAP = 250          # Activ to Activ between two instances in a row (Act.b 210)
GROUP_GAP = 800          # between groups of a row (pSD.b 310 between two pMOS pSD, 180 beyond each Activ)
GATE_POLY_BOTTOM = 380   # poly under a finger for its contact (Cnt.d 70 under the contact)
GATE_CONT = (150, 310)   # contact between these depths under Activ (Cnt.e 140)
STUB_TOP_SD = 100        # a strip's stub overlaps the strip up to here
FIRST_TRACK = 500        # first track at least this far under the row's Activ
ROW_SPACE_METAL = 250    # a channel's lowest Metal1 to the next row's highest Metal1 (M1.b 180)
ISLAND_INNER_X = 400     # device Activ to its ring's Activ, sideways (pSD 180 + pSD.d1 30)
ISLAND_INNER_TOP = 500   # device Activ to the ring above it (pSD 400 + pSD.d1 30)
RING_TO_METAL = 350      # a channel's lowest Metal1 to the ring under it
NTAP_T, PTAP_T = 360, 780    # ring thickness: the n-tap one contact row (Cnt.a 160, Cnt.c 70 + 30), ptap1 its minimum
NTAP_M1_IN = 50          # the n-tap's Metal1 frame inside its Activ (260 wide: M1.c1 50 over the contacts)
# A spine's Via1 stack on a ring's horizontal Metal1 stays this far inside that Metal1's ends: past
# the side's Metal1 (260) by M1.b (180) plus half the stack's Metal1 pad (105). At 300 a pad could
# stop 45 nm short of the side's Metal1, a notch that M1.b refuses (the solver's sizes put the VDDPH
# spine there, `signoff run` at 2026-12-22, DRC at (11.607, -24.646)).
SPINE_IN_RING = 545
CONT_PITCH = 340         # contacts in a row (Cnt.a 160 + Cnt.b 180)
RING_GAP = 60            # gap between ring PCells, filled (keeps their contacts 0.18 apart)
NWELL_OVER = 620         # an island's NWell beyond its ring's Activ (NW.e1: a tie in thick oxide)
# From a ring's outer Activ edge (island rings) to other things; each the largest of the rules that apply.
RING_TO_NACTIV = NWELL_OVER + RULE["NW.d1"] + 100
RING_TO_RING = 2 * NWELL_OVER + RULE["NW.b1"] + 100
RING_TO_PTAP = NWELL_OVER + RULE["NW.f1"] + 100
NACTIV_TO_PTAP = 550     # nMOS Activ to the substrate ring (pSD.j1 400 + pSD 30)
TGO_HOLE = 300           # thick oxide kept this far off a diode's Activ (TGO.b 270): Magic reads no pdiode in it
MIN_TRACK = 800          # shortest Metal2 piece (M2.d: 0.144 um2 at 0.2 um wide is 0.72 um)
STACK_M2 = (480, 340)    # Metal2 pad of a Via2/Via1 stack (0.163 um2, M2.d)
KEEP_OUT = 1500          # a sensitive net's wires to a switching net's track or spine, sideways
TOP_CONT = 230           # a gate contacted above its finger: the contact's centre over the Activ (GATE_CONT mirrored)
TOP_PAD = (330, 290)     # Metal1 over that contact, centred (0.096 um2, M1.d 0.09)


class LayoutError(ValueError):
    """The cell cannot be laid out as specified; the message says which device or net."""


def snap_down(v: int, pitch: int) -> int:
    return (v // pitch) * pitch


def snap_up(v: int, pitch: int) -> int:
    return -((-v) // pitch) * pitch


# ----------------------------------------------------------------------------------------------
# Fingers, chunks and groups


@dataclass(frozen=True)
class Finger:
    dev: str      # device name; a dummy is named after its group, e.g. 'dummy_MN1_MN2'
    cell: str
    wf: int
    l: int
    gate: str
    s: str
    d: str

    @property
    def dummy(self) -> bool:
        return self.gate == self.s == self.d

    def options(self):
        return [(self.s, self.d)] if self.s == self.d else [(self.s, self.d), (self.d, self.s)]


def _joins(a: Finger, b: Finger, a_right: str, b_left: str) -> bool:
    """Two neighbouring fingers share a strip: one PCell (same device type and sizes), one net."""
    return (a.cell, a.wf, a.l) == (b.cell, b.wf, b.l) and a_right == b_left


def orient(fingers: list[Finger]) -> tuple[list[tuple[str, str]], list[bool]]:
    """(left, right) nets of each finger, and whether a new instance starts at it; fewest breaks.

    Dynamic programming over each finger's two orientations; ties go to the first orientation
    (source left), so the result is deterministic."""
    if not fingers:
        return [], []
    best = [[(0, None) for _ in fingers[0].options()]]     # per option: (breaks so far, back pointer)
    for i in range(1, len(fingers)):
        a, b = fingers[i - 1], fingers[i]
        best.append([min((best[i - 1][j][0] + (not _joins(a, b, p[1], o[0])), j) for j, p in enumerate(a.options()))
                     for o in b.options()])
    k = min(range(len(best[-1])), key=lambda j: (best[-1][j][0], j))
    picks = [0] * len(fingers)
    for i in range(len(fingers) - 1, -1, -1):
        picks[i] = k
        k = best[i][k][1]
    sides = [f.options()[k] for f, k in zip(fingers, picks)]
    breaks = [True] + [not _joins(fingers[i - 1], fingers[i], sides[i - 1][1], sides[i][0]) for i in range(1, len(fingers))]
    return sides, breaks


def _row_breaks(order: list[str]) -> int:
    """Instances a matched row costs, dummies at both ends included: drains are private, the
    source (and every terminal of a dummy) is the common rail."""
    fingers = [Finger("dummy", "x", 1, 1, "S", "S", "S")]
    fingers += [Finger(d, "x", 1, 1, "g", "S", "D" + d) for d in order]
    fingers += [Finger("dummy", "x", 1, 1, "S", "S", "S")]
    return sum(orient(fingers)[1])


def _orders(counts: dict[str, int]):
    """Candidate finger orders of a multiset: every arrangement when small, else device blocks."""
    items = [d for d in sorted(counts) for _ in range(counts[d])]
    if len(items) <= 7:
        return sorted(set(itertools.permutations(items)))
    return [tuple(d for d in perm for _ in range(counts[d])) for perm in itertools.permutations(sorted(counts))]


def common_centroid(counts: dict[str, int], rows: int = 1) -> list[list[str]]:
    """Finger orders (device names) of a matched group, one list a row, with a common centroid.

    One row: a palindrome (ABBA-like); odd fingers go to the middle. Two rows: the second row is the
    first reversed, so every device's centroid is the array's centre in x and in y; each device puts
    half its fingers in each row (with an odd count anywhere, the group falls back to one row and the
    second row is empty). Among the candidates the fewest instance breaks win, then the first in
    sorted order, so the result is deterministic."""
    if rows not in (1, 2):
        raise LayoutError(f"a matched group is drawn in one or two rows, not {rows}")
    odd = sorted(d for d, n in counts.items() if n % 2)
    if rows == 2 and not odd:
        half = {d: n // 2 for d, n in counts.items()}
        best = min(_orders(half), key=lambda o: (_row_breaks(list(o)), o))
        return [list(best), list(best[::-1])]
    half = {d: n // 2 for d, n in counts.items() if n // 2}
    cands = _orders(half) if half else [()]
    best = min(cands, key=lambda o: (_row_breaks(list(o) + odd + list(o[::-1])), o))
    order = list(best) + odd + list(best[::-1])
    return [order] + [[] for _ in range(rows - 1)]


def wrap(fingers: list, rows: int) -> list[list]:
    """Split a finger sequence into `rows` consecutive rows of (nearly) equal finger counts."""
    n = len(fingers)
    size = -(-n // rows)
    return [fingers[k * size:(k + 1) * size] for k in range(rows)]


@dataclass
class Term:
    net: str
    x: int
    y_top: int
    what: str     # for messages: 'MN1 gate', 'MN1/MN2 strip 3', ...


@dataclass
class Chunk:
    """One PCell instance of a row: ng fingers sharing their strips."""
    fingers: list[Finger]
    strips: list[str]            # ng + 1 nets, left to right
    x: int = 0                   # Activ's left edge, relative to the row

    @property
    def cell(self):
        return self.fingers[0].cell

    @property
    def geom(self) -> pcells.MosGeometry:
        f = self.fingers[0]
        return pcells.mos(f.cell, f.wf, f.l, len(self.fingers))

    @property
    def width(self) -> int:
        return self.geom.activ[2]

    @property
    def height(self) -> int:
        return self.geom.activ[3]


class Group:
    """Something placed in a row: a sequence of fingers, or a diode."""
    kind = "mos"
    width = 0
    height = 0
    island = None   # name of the well island it sits in, if any

    def terms(self, x0: int, yb: int) -> list[Term]:
        raise NotImplementedError

    def emit(self, cell: "CellBuilder", x0: int, yb: int) -> None:
        raise NotImplementedError

    def tgo_holes(self, x0: int, yb: int) -> list:
        return []

    def taps(self, x0: int, yb: int, net: str) -> list:
        return []


class MosGroup(Group):
    """Fingers side by side. flip mirrors the row (its first finger on the right); gates on a net in
    top_nets are contacted above their fingers (set by assemble for row-routed nets)."""

    def __init__(self, name: str, fingers: list[Finger], island: str | None = None, flip: bool = False):
        if not fingers:
            raise LayoutError(f"row group {name} has no fingers")
        self.name, self.fingers, self.island = name, fingers, island
        self.top_nets = frozenset()
        sides, breaks = orient(fingers)
        if flip:
            fingers = self.fingers = fingers[::-1]
            sides = [(r, l) for l, r in sides[::-1]]
            breaks = [True] + [not _joins(fingers[i - 1], fingers[i], sides[i - 1][1], sides[i][0])
                               for i in range(1, len(fingers))]
        self.chunks: list[Chunk] = []
        for f, (left, right), brk in zip(fingers, sides, breaks):
            if brk:
                self.chunks.append(Chunk([f], [left, right]))
            else:
                self.chunks[-1].fingers.append(f)
                self.chunks[-1].strips.append(right)
        x = 0
        for c in self.chunks:
            c.x = x
            x += c.width + CHUNK_GAP
        self.width = x - CHUNK_GAP
        self.height = max(c.height for c in self.chunks)
        self.nmos = any(c.cell == NMOS for c in self.chunks)

    def terms(self, x0, yb):
        out = []
        for c in self.chunks:
            g = c.geom
            for i, (net, b) in enumerate(zip(c.strips, g.strips)):
                out.append(Term(net, x0 + c.x + (b[0] + b[2]) // 2, yb + STUB_TOP_SD, f"{self.name} strip"))
            for f, b in zip(c.fingers, g.gates):
                out.append(Term(f.gate, x0 + c.x + (b[0] + b[2]) // 2, yb - 100, f"{f.dev} gate"))
        return out

    def taps(self, x0, yb, net):
        """Where a row route picks up `net`: (x, lowest y, highest y) of Metal1 it may put a Via1 on."""
        out = []
        for c in self.chunks:
            g = c.geom
            for n, b in zip(c.strips, g.strips):
                if n == net:
                    out.append((x0 + c.x + (b[0] + b[2]) // 2, yb + b[1], yb + b[3]))
            for f, b in zip(c.fingers, g.gates):
                if f.gate == net:
                    y = yb + c.height + TOP_CONT
                    out.append(((x0 + c.x + (b[0] + b[2]) // 2), y, y))
        return out

    def emit(self, cell, x0, yb):
        for c in self.chunks:
            f = c.fingers[0]
            params = pcells.mos_params(f.wf, f.l, len(c.fingers))
            cell.instance(f.cell, params, x0 + c.x, yb, f"{self.name}_{c.x}")
            for fg, b in zip(c.fingers, c.geom.gates):
                gx0, gx1 = x0 + c.x + b[0], x0 + c.x + b[2]
                cx = (gx0 + gx1) // 2
                if fg.gate in self.top_nets:
                    top = yb + c.height
                    cell.rect("GatPoly", (gx0, top + 100, gx1, top + GATE_POLY_BOTTOM))
                    cell.rect("Cont", (cx - 80, top + GATE_CONT[0], cx + 80, top + GATE_CONT[1]))
                    continue
                cell.rect("GatPoly", (gx0, yb - GATE_POLY_BOTTOM, gx1, yb - 100))
                cell.rect("Cont", (cx - 80, yb - GATE_CONT[1], cx + 80, yb - GATE_CONT[0]))

    def devices(self):
        return {f.dev for f in self.fingers if not f.dummy}


class DiodeGroup(Group):
    """The kit's dpantenna: p+ anode (Metal1) in an n-well (the island's)."""
    kind = "diode"

    def __init__(self, name: str, w: int, l: int, anode: str, island: str):
        self.name, self.w, self.l, self.anode, self.island = name, w, l, anode, island
        self.shape = pcells.read("dpantenna", {"w": pcells.um(w), "l": pcells.um(l)})
        a = self.shape.extent("Activ")
        self.activ = a
        # A halo of thin oxide around it (the thick oxide is cut away over a diode).
        self.width, self.height = a[2] - a[0] + 2 * TGO_HOLE, a[3] - a[1] + TGO_HOLE
        self.m1 = self.shape.extent("Metal1")
        self.nmos = False

    def terms(self, x0, yb):
        x0 += TGO_HOLE
        return [Term(self.anode, x0 + (self.m1[0] + self.m1[2]) // 2, yb + self.m1[1] + 100, f"{self.name} anode")]

    def emit(self, cell, x0, yb):
        x0 += TGO_HOLE
        cell.instance("dpantenna", {"w": pcells.um(self.w), "l": pcells.um(self.l)}, x0, yb, self.name)
        e = RULE["M1.c1"]   # Metal1 end cap around the PCell's contacts (M1.c1)
        m = self.m1
        cell.rect("Metal1", (x0 + m[0] - e, yb + m[1] - e, x0 + m[2] + e, yb + m[3] + e), self.anode)

    def taps(self, x0, yb, net):
        if net != self.anode:
            return []
        e, m = RULE["M1.c1"], self.m1
        return [(x0 + TGO_HOLE + (m[0] + m[2]) // 2, yb + m[1] - e, yb + m[3] + e)]

    def tgo_holes(self, x0, yb):
        a = self.activ
        x0 += TGO_HOLE
        return [(x0 + a[0] - TGO_HOLE, yb + a[1] - TGO_HOLE, x0 + a[2] + TGO_HOLE, yb + a[3] + TGO_HOLE)]

    def devices(self):
        return {self.name}


# ----------------------------------------------------------------------------------------------
# Bands, islands, rings


@dataclass
class Island:
    name: str
    net: str                 # the well's net, tied through its n-tap ring
    bands: list[int] = field(default_factory=list)
    box: tuple = None        # ring's outer Activ box, set by the floorplan


@dataclass
class Band:
    groups: list[Group]
    yb: int = 0              # Activ bottom of the row
    tracks: list[int] = field(default_factory=list)   # y of each track
    xs: list[int] = field(default_factory=list)       # x of each group

    @property
    def height(self):
        return max(g.height for g in self.groups)


@dataclass
class Ring:
    kind: str                # 'ntap' (drawn here) or 'ptap1' (kit PCells)
    box: tuple               # outer Activ box
    t: int
    net: str
    bands: list = None       # bands it encloses (None: all)

    def segments(self):
        """(x, y, w, l) of the four PCells: left, right (full height), bottom, top (between them)."""
        x0, y0, x1, y1 = self.box
        t, g = self.t, RING_GAP
        return [(x0, y0, t, y1 - y0), (x1 - t, y0, t, y1 - y0),
                (x0 + t + g, y0, x1 - x0 - 2 * (t + g), t), (x0 + t + g, y1 - t, x1 - x0 - 2 * (t + g), t)]

    def m1(self):
        """Metal1 of the left, right, bottom and top sides (absolute)."""
        if self.kind == "ntap":
            x0, y0, x1, y1 = self.box
            t, e = self.t, NTAP_M1_IN
            return [(x0 + e, y0 + e, x0 + t - e, y1 - e), (x1 - t + e, y0 + e, x1 - e, y1 - e),
                    (x0 + e, y0 + e, x1 - e, y0 + t - e), (x0 + e, y1 - t + e, x1 - e, y1 - e)]
        out = []
        for (x, y, w, l) in self.segments():
            m = pcells.read(self.kind, {"w": pcells.um(w), "l": pcells.um(l)}).extent("Metal1")
            out.append((x + m[0], y + m[1], x + m[2], y + m[3]))
        return out

    def horizontal_m1(self):
        """Metal1 of the bottom and top sides (absolute), where nets tie in."""
        return self.m1()[2:]


# ----------------------------------------------------------------------------------------------
# The builder: laygo2 design plus the floorplan's bookkeeping


class CellBuilder:
    def __init__(self, name: str):
        self.templates, self.grids = tech.load()
        self.pg = self.grids["placement"]
        self.rg = self.grids["routing_23"]
        self.dsn = laygo2.object.database.Design(name=name, libname="thalamsize")
        self.name = name
        self._n = itertools.count()

    # primitives -------------------------------------------------------------------------------
    def instance(self, cellname, params, x, y, name):
        if x % tech.PLACE_PITCH or y % tech.PLACE_PITCH:
            raise LayoutError(f"{name}: ({x}, {y}) is off the {tech.PLACE_PITCH} nm placement grid")
        inst = self.templates[cellname].generate(name=f"I{next(self._n)}_{name}", params=dict(params))
        self.dsn.place(inst, self.pg, [x // tech.PLACE_PITCH, y // tech.PLACE_PITCH])
        return inst

    def rect(self, layer, box, net=None, purpose="drawing"):
        x0, y0, x1, y1 = (int(v) for v in box)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rect {box}")
        r = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=net, name=f"R{next(self._n)}")
        self.dsn.append(r)
        return r

    def via(self, which, x, y, net=None):
        v = self.templates[which].generate(name=f"V{next(self._n)}", params={"net": net} if net else None)
        v.xy = [int(x), int(y)]
        self.dsn.append(v)
        return v

    def label(self, text, layer, x, y):
        self.dsn.append(Text(xy=[int(x), int(y)], layer=[layer, "text"], text=text, name=f"T{next(self._n)}"))

    def ring(self, ring: Ring):
        if ring.kind == "ntap":
            return self.ntap_ring(ring)
        kind, (x0, y0, x1, y1), t, g = ring.kind, ring.box, ring.t, RING_GAP
        shapes = []
        for (x, y, w, l) in ring.segments():
            if w < t or l < t:
                raise LayoutError(f"{ring.kind} ring around {ring.net} is too small ({ring.box})")
            self.instance(kind, {"w": pcells.um(w), "l": pcells.um(l)}, x, y, f"ring_{ring.net}")
            m = pcells.read(kind, {"w": pcells.um(w), "l": pcells.um(l)}).extent("Metal1")
            shapes.append((x + m[0], y + m[1], x + m[2], y + m[3]))
        left, right, bottom, top = shapes
        # Fill the four gaps between the verticals and the horizontals.
        for xa, xb in ((x0 + t, x0 + t + g), (x1 - t - g, x1 - t)):
            for ya, yb in ((y0, y0 + t), (y1 - t, y1)):
                self.rect("Activ", (xa, ya, xb, yb))
                self.rect("pSD", (xa, ya - 30, xb, yb + 30))
                self.rect("Substrate", (xa, ya, xb, yb))
        for hz in (bottom, top):
            for vt, at_left in ((left, True), (right, False)):
                ya, yb = max(hz[1], vt[1]), min(hz[3], vt[3])
                xa, xb = (vt[2] - 10, hz[0] + 10) if at_left else (hz[2] - 10, vt[0] + 10)
                self.rect("Metal1", (xa, ya, xb, yb), ring.net)
        return shapes

    def ntap_ring(self, ring: Ring):
        """An n-well tie ring: n+ Activ frame, one row of contacts along its middle, Metal1 frame."""
        x0, y0, x1, y1 = ring.box
        t = ring.t
        if x1 - x0 < 3 * t or y1 - y0 < 3 * t:
            raise LayoutError(f"n-tap ring around {ring.net} is too small ({ring.box})")
        for box in ((x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1), (x0 + t, y0, x1 - t, y0 + t), (x0 + t, y1 - t, x1 - t, y1)):
            self.rect("Activ", box)
        for box in ring.m1():
            self.rect("Metal1", box, ring.net)
        h = t // 2
        c = RULE["Cnt.a"] // 2

        def row(a, b):
            # Centres from a to b (both included), evenly, at least CONT_PITCH apart, on the 10 nm grid.
            n = max(1, (b - a) // CONT_PITCH)
            return [a + snap_down((b - a) * i // n, tech.PLACE_PITCH) for i in range(n + 1)]

        for cx in (x0 + h, x1 - h):
            for cy in row(y0 + h, y1 - h):
                self.rect("Cont", (cx - c, cy - c, cx + c, cy + c))
        for cy in (y0 + h, y1 - h):
            for cx in row(x0 + h + CONT_PITCH, x1 - h - CONT_PITCH):
                self.rect("Cont", (cx - c, cy - c, cx + c, cy + c))


# ----------------------------------------------------------------------------------------------
# Routing


@dataclass
class NetPlan:
    net: str
    channels: dict = field(default_factory=dict)   # band index -> list of Term
    bus: int | None = None                          # band whose channel carries a full-width track
    edge: tuple | None = None                       # ('left'|'right', band) for an abutment port
    rings: list = field(default_factory=list)       # Ring objects tied to this net
    spine_x: int | None = None
    x_range: tuple | None = None                    # where its column may go (over its ring's Metal1)


@dataclass
class KeepOut:
    """Where a sensitive net's wires are: switching nets keep their tracks and spines away."""
    net: str
    quiet: frozenset         # nets allowed beside it (supplies, biases, the net itself)
    bands: set               # the band whose row carries it
    x: tuple                 # (lo, hi): the groups that carry it, KEEP_OUT either side
    route: tuple = None      # (lo, hi) of its Metal2 line over the row


class Router:
    def __init__(self, cell: CellBuilder, bands: list[Band], x_left: int, x_right: int):
        self.cell, self.bands = cell, bands
        self.x_left, self.x_right = x_left, x_right
        self.plans: dict[str, NetPlan] = {}
        self.assign: dict[tuple[int, str], int] = {}    # (band, net) -> track index
        self.intervals: dict[tuple[int, str], tuple[int, int]] = {}
        self.keep_outs: list[KeepOut] = []

    def spans(self, p: NetPlan) -> set:
        """Bands a net's spine may pass: from its first to its last band, rings' bands included."""
        bands = set(p.channels) | ({p.bus} if p.bus is not None else set()) | ({p.edge[1]} if p.edge else set())
        for r in p.rings:
            bands |= set(range(len(self.bands))) if r.bands is None else set(r.bands)
        return set(range(min(bands), max(bands) + 1)) if bands else set()

    def plan(self, net) -> NetPlan:
        return self.plans.setdefault(net, NetPlan(net))

    def add_terms(self, band_index: int, terms: list[Term]):
        for t in terms:
            self.plan(t.net).channels.setdefault(band_index, []).append(t)

    def needs_spine(self, p: NetPlan) -> bool:
        bands = set(p.channels) | ({p.bus} if p.bus is not None else set())
        return len(bands) > 1 or bool(p.rings) or bool(p.edge)

    def choose_spines(self):
        """Each net that needs one gets a Metal3 column of its own, near the median of its stubs; an
        abutment port's column goes to the outermost free column on its side."""
        used = set()
        lo = snap_up(self.x_left + 400, M3_PITCH)
        hi = snap_down(self.x_right - 400, M3_PITCH)
        order = sorted(self.plans, key=lambda n: (self.plans[n].edge is None, -sum(len(v) for v in self.plans[n].channels.values()), n))
        for net in order:
            p = self.plans[net]
            if not self.needs_spine(p):
                continue
            xs = sorted(t.x for ts in p.channels.values() for t in ts)
            target = xs[len(xs) // 2] if xs else (lo + hi) // 2
            if p.edge:
                target = lo if p.edge[0] == "left" else hi
            span = self.spans(p)
            blocked = [k.x for k in self.keep_outs if net not in k.quiet and span & k.bands]
            cands = [x for x in range(lo, hi + 1, M3_PITCH) if x not in used
                     and (p.x_range is None or p.x_range[0] <= x <= p.x_range[1])
                     and not any(a - M3_WIDTH // 2 < x < b + M3_WIDTH // 2 for a, b in blocked)]
            if not cands:
                raise LayoutError(f"no Metal3 column left for {net}")
            x = min(cands, key=lambda c: (abs(c - target), c))
            used.add(x)
            p.spine_x = x

    def pack(self):
        """Left-edge track assignment in every channel. Items are (band, net, role): role 'main' joins a
        net's stubs and its column, 'bus' runs edge to edge, 'edge' runs from an abutment side to the column."""
        for b in range(len(self.bands)):
            items = []
            for net, p in self.plans.items():
                xs = [t.x for t in p.channels.get(b, [])]
                if p.bus == b:
                    items.append((self.x_left, self.x_right, net, "bus"))
                elif xs:
                    if p.spine_x is not None:
                        xs.append(p.spine_x)
                    items.append((min(xs) - VIA_EXT, max(xs) + VIA_EXT, net, "main"))
                if p.edge and p.edge[1] == b:
                    if p.spine_x is None:
                        raise LayoutError(f"abutment port {net} has no column")
                    if p.edge[0] == "left":
                        items.append((self.x_left, p.spine_x + VIA_EXT, net, "edge"))
                    else:
                        items.append((p.spine_x - VIA_EXT, self.x_right, net, "edge"))
            fixed = []
            for lo, hi, net, role in items:
                if hi - lo < MIN_TRACK:
                    if role == "edge":     # grow inwards, so that it ends on the abutment edge
                        lo, hi = (lo, lo + MIN_TRACK) if lo == self.x_left else (hi - MIN_TRACK, hi)
                    else:
                        c = (lo + hi) // 2
                        lo, hi = c - MIN_TRACK // 2, c + MIN_TRACK // 2
                lo, hi = snap_down(lo, tech.PLACE_PITCH), snap_up(hi, tech.PLACE_PITCH)
                self.intervals[(b, net, role)] = (lo, hi)
                fixed.append((lo, hi, net, role))
            # Under a row route, a quiet bus first (the route's shield below); then abutment pieces,
            # together on track 0; then buses; then by left end.
            guards = [k for k in self.keep_outs if b in k.bands]
            quiet = frozenset.intersection(*[k.quiet for k in guards]) if guards else frozenset()
            shield = next((it for it in sorted(fixed, key=lambda it: it[2]) if it[3] == "bus" and it[2] in quiet), None)
            fixed.sort(key=lambda it: (-1 if it is shield else {"edge": 0, "bus": 1, "main": 2}[it[3]], it[0], it[2]))
            ends: list[int] = []

            def near_route(k, lo, hi, net):
                # Track 0 lies under the row routes: only quiet nets within KEEP_OUT of one.
                return k == 0 and any(net not in g.quiet and lo < g.route[1] + KEEP_OUT and hi > g.route[0] - KEEP_OUT
                                      for g in guards)

            for lo, hi, net, role in fixed:
                for k, end in enumerate(ends):
                    if lo >= end + RULE["M2.b"] + 40 and not near_route(k, lo, hi, net):
                        ends[k] = hi
                        self.assign[(b, net, role)] = k
                        break
                else:
                    if near_route(len(ends), lo, hi, net):   # leave track 0 empty under the route
                        ends.append(self.x_right + 1)
                    if role == "edge" and ends:
                        raise LayoutError(f"abutment ports overlap on the edge track of band {b}: {net}")
                    ends.append(hi)
                    self.assign[(b, net, role)] = len(ends) - 1
            self.bands[b].tracks = [0] * len(ends)

    def track_y(self, key):
        return self.bands[key[0]].tracks[self.assign[key]]

    def emit(self):
        c = self.cell
        for key in sorted(self.assign):
            b, net, role = key
            y = self.track_y(key)
            lo, hi = self.intervals[key]
            c.rect("Metal2", (lo, y - M2_WIDTH // 2, hi, y + M2_WIDTH // 2), net)
            if role == "edge":
                continue
            for t in self.plans[net].channels.get(b, []):
                c.rect("Metal1", (t.x - 80, y - VIA_EXT, t.x + 80, self.bands[b].yb + t.y_top), net)
                c.via("via1", t.x, y, net)
        for net, p in sorted(self.plans.items()):
            if p.spine_x is None:
                continue
            ys = [self.track_y(k) for k in self.assign if k[1] == net]
            stack_ys = []
            for ring in p.rings:
                # Tie in on the ring's horizontal piece nearest the rest of the net.
                m1s = ring.horizontal_m1()
                mid = sum(ys) / len(ys) if ys else 0
                m = min(m1s, key=lambda m: abs((m[1] + m[3]) / 2 - mid))
                if not (m[0] + SPINE_IN_RING <= p.spine_x <= m[2] - SPINE_IN_RING):
                    raise LayoutError(f"the {net} column at {p.spine_x} misses its ring's Metal1 {m}")
                stack_ys.append((m[1] + m[3]) // 2)
            allys = ys + stack_ys
            if len(allys) < 2:
                continue
            y0, y1 = min(allys) - VIA_EXT, max(allys) + VIA_EXT
            if y1 - y0 < MIN_TRACK:
                y1 = y0 + MIN_TRACK
            y0, y1 = snap_down(y0, tech.PLACE_PITCH), snap_up(y1, tech.PLACE_PITCH)
            c.rect("Metal3", (p.spine_x - M3_WIDTH // 2, y0, p.spine_x + M3_WIDTH // 2, y1), net)
            for y in sorted(set(ys)):
                c.via("via2", p.spine_x, y, net)
            for y in stack_ys:
                c.via("via2", p.spine_x, y, net)
                c.rect("Metal2", (p.spine_x - STACK_M2[0] // 2, y - STACK_M2[1] // 2,
                                  p.spine_x + STACK_M2[0] // 2, y + STACK_M2[1] // 2), net)
                c.via("via1", p.spine_x, y, net)


# ----------------------------------------------------------------------------------------------
# Floorplan: x then y, then routing


@dataclass
class Floorplan:
    name: str
    bands: list[Band]
    islands: dict[str, Island]
    substrate_net: str                     # the ptap1 guard ring's net
    buses: dict[str, int] = field(default_factory=dict)      # net -> band (full-width track)
    edges: dict[str, tuple] = field(default_factory=dict)    # net -> ('left'|'right', band)
    labels: list[str] = field(default_factory=list)          # ports and probed nets, in order
    ports: list[str] = field(default_factory=list)           # the subcircuit's ports
    sensitive: dict = field(default_factory=dict)            # net -> nets allowed beside it (see KeepOut)


@dataclass
class Result:
    cell: CellBuilder
    boundary: tuple           # abutment box: the guard ring's centre lines left and right
    bbox: tuple               # ring's outer Activ
    labels: dict              # text -> (layer, x, y)
    router: Router


def _minus(box, holes):
    """box less the holes, as rects (vertical slabs)."""
    xs = sorted({box[0], box[2]} | {v for h in holes for v in (h[0], h[2]) if box[0] < v < box[2]})
    out = []
    for xa, xb in zip(xs, xs[1:]):
        cut = sorted((h[1], h[3]) for h in holes if h[0] <= xa and h[2] >= xb)
        y = box[1]
        for ya, yb in cut:
            if ya > y:
                out.append((xa, y, xb, ya))
            y = max(y, yb)
        if y < box[3]:
            out.append((xa, y, xb, box[3]))
    return out


def _segments(band: Band):
    """Consecutive groups of a band by island: [(island or None, [groups])]."""
    out = []
    for g in band.groups:
        if out and out[-1][0] == g.island and g.island is not None:
            out[-1][1].append(g)
        else:
            out.append((g.island, [g]))
    return out


def _x_layout(fp: Floorplan) -> int:
    """Place groups in x (0 = the guard ring's inner edge) and set each island's ring x; returns the inner width."""
    # Content width of each island: the widest of its bands.
    content = {}
    for bi, band in enumerate(fp.bands):
        for isl, groups in _segments(band):
            if isl is not None:
                w = sum(g.width for g in groups) + GROUP_GAP * (len(groups) - 1)
                content[isl] = max(content.get(isl, 0), w)
                if bi not in fp.islands[isl].bands:
                    fp.islands[isl].bands.append(bi)
    starts: dict[str, int] = {}
    widths = []
    for band in fp.bands:
        x, prev = 0, "ring"
        band.xs = []
        for isl, groups in _segments(band):
            if isl is None:
                for g in groups:
                    if prev == "ring":
                        x += NACTIV_TO_PTAP
                    elif prev == "island":
                        x += RING_TO_NACTIV
                    else:
                        x += GROUP_GAP
                    band.xs.append(x)
                    x += g.width
                    prev = "group"
            else:
                x += {"ring": RING_TO_PTAP, "group": RING_TO_NACTIV, "island": RING_TO_RING}[prev]
                x = max(x, starts.get(isl, x))
                starts.setdefault(isl, x)
                if starts[isl] != x:
                    raise LayoutError(f"island {isl} starts at different x in its bands; put it first in each")
                gx = x + NTAP_T + ISLAND_INNER_X
                for g in groups:
                    band.xs.append(gx)
                    gx += g.width + GROUP_GAP
                x1 = x + 2 * (NTAP_T + ISLAND_INNER_X) + content[isl]
                fp.islands[isl].box = [x, None, x1, None]
                x = x1
                prev = "island"
        x += {"ring": 0, "group": NACTIV_TO_PTAP, "island": RING_TO_PTAP}[prev]
        widths.append(x)
    return snap_up(max(widths), tech.PLACE_PITCH)


def assemble(fp: Floorplan) -> Result:
    cell = CellBuilder(fp.name)
    inner_w = _x_layout(fp)
    ring_out = (-PTAP_T, inner_w + PTAP_T)
    x_left, x_right = -PTAP_T // 2, inner_w + PTAP_T // 2       # abutment edges: ring centre lines
    router = Router(cell, fp.bands, x_left, x_right)
    for bi, band in enumerate(fp.bands):
        for g, x in zip(band.groups, band.xs):
            router.add_terms(bi, [t for t in g.terms(x, 0) if t.net not in fp.sensitive])
            if isinstance(g, MosGroup):
                g.top_nets = frozenset(fp.sensitive)
    for net, b in fp.buses.items():
        router.plan(net).bus = b
    for net, e in fp.edges.items():
        router.plan(net).edge = e
    for net, quiet in fp.sensitive.items():
        boxes = [(bi, x, x + g.width, g.taps(x, 0, net)) for bi, band in enumerate(fp.bands)
                 for g, x in zip(band.groups, band.xs) if any(t.net == net for t in g.terms(x, 0))]
        if not boxes:
            raise LayoutError(f"sensitive net {net} is on no device terminal")
        if len({b for b, *_ in boxes}) > 1:
            raise LayoutError(f"sensitive net {net} is on devices in bands {sorted({b for b, *_ in boxes})}; "
                              f"its devices go in one band")
        xs = [t[0] for *_, taps in boxes for t in taps]
        router.keep_outs.append(KeepOut(net, frozenset(quiet) | {net}, {boxes[0][0]},
                                        (min(a for _, a, _, _ in boxes) - KEEP_OUT, max(c for _, _, c, _ in boxes) + KEEP_OUT),
                                        (min(xs) - VIA_EXT, max(xs) + VIA_EXT)))
    # Rings (x known now; y follows).
    rings = {name: Ring("ntap", None, NTAP_T, isl.net, list(isl.bands)) for name, isl in fp.islands.items() if isl.box}
    outer = Ring("ptap1", None, PTAP_T, fp.substrate_net)
    for name, r in rings.items():
        router.plan(r.net).rings.append(r)
    router.plan(outer.net).rings.append(outer)
    for name, r in rings.items():
        box = fp.islands[name].box
        m = Ring("ntap", (box[0], 0, box[2], 10 * NTAP_T), NTAP_T, r.net).m1()[2]
        router.plan(r.net).x_range = (m[0] + SPINE_IN_RING, m[2] - SPINE_IN_RING)
    router.choose_spines()
    router.pack()

    # y, top down; 0 is the guard ring's inner edge at the top.
    metal_floor = -RING_TO_METAL
    nactiv_floor = None                    # lowest nMOS Activ so far
    rings_above: list[tuple[int, str]] = []   # (outer bottom y, net) of the island rings above
    for bi, band in enumerate(fp.bands):
        starting = [n for n, isl in fp.islands.items() if isl.bands and isl.bands[0] == bi]
        ending = [n for n, isl in fp.islands.items() if isl.bands and isl.bands[-1] == bi]
        bounds = [metal_floor - ROW_SPACE_METAL - band.height]
        for g in band.groups:
            if g.island is None and g.nmos:
                bounds.append(-NACTIV_TO_PTAP - g.height)
                bounds += [y - RING_TO_NACTIV - g.height for y, net in rings_above]
        for n in starting:
            h = max(g.height for g in band.groups if g.island == n)
            over = h + ISLAND_INNER_TOP + NTAP_T          # yb to the ring's outer Activ
            bounds.append(metal_floor - RING_TO_METAL - over)
            bounds.append(-RING_TO_PTAP - over)
            if nactiv_floor is not None:
                bounds.append(nactiv_floor - RING_TO_NACTIV - over)
            bounds += [y - RING_TO_RING - over for y, net in rings_above if net != fp.islands[n].net]
        yb = snap_down(min(bounds), tech.PLACE_PITCH)
        band.yb = yb
        for n in starting:
            h = max(g.height for g in band.groups if g.island == n)
            fp.islands[n].box[3] = yb + h + ISLAND_INNER_TOP + NTAP_T
        top = snap_down(yb - FIRST_TRACK, M2_PITCH)
        band.tracks = [top - k * M2_PITCH for k in range(len(band.tracks))]
        metal_floor = (band.tracks[-1] - VIA_EXT) if band.tracks else yb - GATE_POLY_BOTTOM
        if any(g.island is None and g.nmos for g in band.groups):
            nactiv_floor = yb if nactiv_floor is None else min(nactiv_floor, yb)
        for n in ending:
            isl = fp.islands[n]
            isl.box[1] = snap_down(metal_floor - RING_TO_METAL - NTAP_T, tech.PLACE_PITCH)
            rings_above.append((isl.box[1], isl.net))
            metal_floor = min(metal_floor, isl.box[1])
    bottom_inner = min([metal_floor - RING_TO_METAL] + ([nactiv_floor - NACTIV_TO_PTAP] if nactiv_floor is not None else [])
                       + [y - RING_TO_PTAP for y, net in rings_above])
    bottom_inner = snap_down(bottom_inner, tech.PLACE_PITCH)
    bbox = (ring_out[0], bottom_inner - PTAP_T, ring_out[1], PTAP_T)

    # Draw: devices, wells, rings, thick oxide, routes.
    for band in fp.bands:
        for g, x in zip(band.groups, band.xs):
            g.emit(cell, x, band.yb)
    for name, isl in fp.islands.items():
        if not isl.box:
            continue
        r = rings[name]
        r.box = tuple(isl.box)
        x0, y0, x1, y1 = r.box
        cell.rect("NWell", (x0 - NWELL_OVER, y0 - NWELL_OVER, x1 + NWELL_OVER, y1 + NWELL_OVER), isl.net)
        cell.ring(r)
    outer.box = bbox
    cell.ring(outer)
    o = RULE["TGO.a"]
    holes = [h for band in fp.bands for g, x in zip(band.groups, band.xs) for h in g.tgo_holes(x, band.yb)]
    for box in _minus((bbox[0] - o, bbox[1] - o, bbox[2] + o, bbox[3] + o), holes):
        cell.rect("ThickGateOx", box)
    router.emit()
    routes = {k.net: _row_route(cell, fp, k, rings) for k in router.keep_outs}
    labels = _labels(fp, router, outer, routes)
    for text, (layer, x, y) in labels.items():
        cell.label(text, layer, x, y)
        if text in fp.ports:   # a pin shape on the wire under the label (Metal2 tracks are 0.2 wide)
            cell.dsn.append(Pin(xy=[[x - 100, y - 100], [x + 100, y + 100]], layer=[layer, "pin"], netname=text, name=text))
    boundary = (x_left, bbox[1], x_right, bbox[3])
    return Result(cell, boundary, bbox, labels, router)


def _row_route(cell: CellBuilder, fp: Floorplan, k: KeepOut, rings: dict) -> tuple:
    """Draw a sensitive net's Metal2 line over its row and the quiet shield above it; returns the line's box."""
    b = next(iter(k.bands))
    band = fp.bands[b]
    taps = [t for g, x in zip(band.groups, band.xs) for t in g.taps(x, band.yb, k.net)]
    # The line runs at the top gate contacts' height (or mid-way up the strips if it has no gate);
    # every strip and diode it picks up must reach that height. (A line over the tallest transistor's
    # Activ instead, its strips brought up on Metal1 between the gates' end caps, couples more to
    # those gates: measured.)
    gates = [y for _, y, y1 in taps if y == y1]
    y = max(gates) if gates else snap_down(max(y0 for _, y0, _ in taps) + min(y1 for _, _, y1 in taps), 2 * tech.PLACE_PITCH) // 2
    for x, y0, y1 in taps:
        if y0 == y1:    # a top gate contact: a Metal1 pad over it (wide enough for M1.d), up to the line
            cell.rect("Metal1", (x - TOP_PAD[0] // 2, y0 - TOP_PAD[1] // 2, x + TOP_PAD[0] // 2, y + TOP_PAD[1] // 2), k.net)
        elif not (y0 + VIA_EXT <= y <= y1 - VIA_EXT):
            raise LayoutError(f"{k.net}: the row route at {y} misses the Metal1 at x={x} ({y0} to {y1})")
        cell.via("via1", x, y, k.net)
    lo, hi = k.route
    if hi - lo < MIN_TRACK:
        lo, hi = (lo + hi) // 2 - MIN_TRACK // 2, (lo + hi) // 2 + MIN_TRACK // 2
    box = (lo, y - M2_WIDTH // 2, hi, y + M2_WIDTH // 2)
    cell.rect("Metal2", box, k.net)
    # The shield: one pitch up, KEEP_OUT past the line's ends, tied to a quiet ring it crosses.
    ys = y + M2_PITCH
    slo, shi = lo - KEEP_OUT, hi + KEEP_OUT
    for r in rings.values():
        if r.net not in k.quiet or r.box is None:
            continue
        for m in r.m1()[:2]:
            cx = (m[0] + m[2]) // 2
            if slo < cx < shi and m[1] + 300 <= ys <= m[3] - 300:
                cell.rect("Metal2", (slo, ys - M2_WIDTH // 2, shi, ys + M2_WIDTH // 2), r.net)
                cell.via("via1", cx, ys, r.net)
                return box
    raise LayoutError(f"{k.net}: no ring at a quiet net crosses the row route's shield")


def _labels(fp: Floorplan, router: Router, outer: Ring, routes: dict) -> dict:
    """A label for each name in fp.labels, on a Metal2 track of its net (Metal1 ring for the substrate;
    a row-routed net's on its line)."""
    out = {}
    cell = router.cell
    for text in fp.labels:
        if text in routes:
            lo, y0, hi, y1 = routes[text]
            out[text] = ("Metal2", lo + 150, (y0 + y1) // 2)
            continue
        p = router.plans.get(text)
        if p is None:
            raise LayoutError(f"{text} is to be labelled but no device terminal is on it")
        if text == fp.substrate_net:
            m = outer.horizontal_m1()[0]
            x, y = (m[0] + m[2]) // 2, (m[1] + m[3]) // 2
            cell.rect("Metal1", (x - 200, y - 150, x + 200, y + 150), text)   # over the ring's own Metal1
            out[text] = ("Metal1", x, y)
            continue
        keys = sorted(k for k in router.assign if k[1] == text)
        if not keys:
            raise LayoutError(f"{text} has no track to carry its label")
        role = "edge" if p.edge else "bus" if p.bus is not None else "main"
        key = next((k for k in keys if k[2] == role), keys[-1])
        lo, hi = router.intervals[key]
        y = router.track_y(key)
        x = hi - 150 if (p.edge and p.edge[0] == "right") else lo + 150
        out[text] = ("Metal2", x, y)
    return out
