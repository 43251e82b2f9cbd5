"""Rows of a cell: fingers and their orientation, matched orders, and the groups a row holds."""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from . import pcells
from .rings import PTAP_T
from .builder import CellBuilder, LayoutError, snap_down
from .tech import PLACE_PITCH, RULE

NMOS, PMOS, RHIGH, RPPD, CMIM = "nmosHV", "pmosHV", "rhigh", "rppd", "cmim"
PCELL = {"nmos": NMOS, "pmos": PMOS, "rhigh": RHIGH, "rppd": RPPD, "cap_cmim": CMIM}
# model -> its terminals in netlist order, the body last
TERMINALS = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"),
             "dpantenna": ("anode", "cathode"), "rhigh": ("plus", "minus", "b"), "rppd": ("plus", "minus", "b"),
             "cap_cmim": ("plus", "minus")}
BODILESS = {"cap_cmim"}     # no body terminal, so in no well

# clearances (nm) beyond the bare rules
CHUNK_GAP = 250          # Activ to Activ between two instances in a row (Act.b 210)
GATE_POLY_BOTTOM = 380   # poly under a finger for its contact (Cnt.d 70 under the contact)
GATE_CONT = (150, 310)   # contact between these depths under Activ (Cnt.e 140)
STUB_TOP_SD = 100        # a strip's stub overlaps the strip up to here
TOP_CONT = 230           # a gate contacted above its finger: the contact's centre over the Activ (GATE_CONT mirrored)
TGO_HOLE = 300           # thick oxide kept this far off a diode's Activ (TGO.b 270): Magic reads no pdiode in it
# from this poly space up, the kit's rhigh PCell draws an even b broken and notches its heads' pSD
# and EXTBlock at any b
RHIGH_BROKEN_PS = 400
# over this poly space the kit's rppd PCell stops, at b of 2 or more, before it fills the pSD notch
# between its stripes (pSD.b, EXTB.b and EXTB.c in a probe at 0.37 and 0.39 um; clean at 0.36 um)
RPPD_NOTCH_PS = 360
# a MIM capacitor's terminals, drawn below its plates
PLATE_GAP = 600          # the landing's Metal5 to the bottom plate (M5.f's 0.6 beside a wide plate)
STACK_IN = 250           # the bottom plate's via stack in from the plate's left edge
TIE_SIZE = (780, 2000)   # a substrate tie in a row: the guard ring's width, an nMOS row's height


def nm(um: float) -> int:
    return int(round(um * 1000))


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
    """(left, right) nets of each finger, and whether a new instance starts at it, for the fewest
    instances; ties go to source left."""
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
    """Instances a matched row costs with its end dummies, drains private and sources on one rail."""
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
    """Finger orders (device names) of a matched group about one centroid, one list a row; with an
    odd count anywhere the group takes one row and the second is empty."""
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


def _spread(counts: dict[str, int]) -> list[str]:
    """A sequence of the multiset with each device's fingers as evenly spaced as they go."""
    n = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    out = []
    for i in range(n):
        d = max(sorted(counts), key=lambda d: (i + 1) * counts[d] / n - placed[d])
        placed[d] += 1
        out.append(d)
    return out


def interdigitated(counts: dict[str, int], rows: int = 1) -> list[list[str]]:
    """Finger orders of a matched group whose devices share no strip, each device spread along its
    rows about one centroid; a count that does not divide puts the group in one row."""
    if rows < 1:
        raise LayoutError(f"a matched group is drawn in one row or more, not {rows}")
    if any(n % rows for n in counts.values()):
        return interdigitated(counts, 1) + [[] for _ in range(rows - 1)]
    per_row = {d: n // rows for d, n in counts.items()}
    half = _spread({d: n // 2 for d, n in per_row.items() if n // 2})
    order = half + sorted(d for d, n in per_row.items() if n % 2) + half[::-1]
    return [list(order) if r % 2 == 0 else order[::-1] for r in range(rows)]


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
    width = 0
    height = 0
    island = None   # name of the well island it sits in, if any
    nmos = False    # n+ Activ, kept off the wells and the ptap ring
    rise = False    # drawn up beside the bands above, as far as what is above it allows

    def terms(self, x0: int, yb: int) -> list[Term]:
        raise NotImplementedError

    def emit(self, cell: CellBuilder, x0: int, yb: int) -> None:
        raise NotImplementedError

    def tgo_holes(self, x0: int, yb: int) -> list:
        return []

    def taps(self, x0: int, yb: int, net: str) -> list:
        return []

    def devices(self) -> set:
        return set()

    def columns_kept(self, x0: int) -> list:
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

    def __init__(self, name: str, w: int, l: int, anode: str, island: str):
        self.name, self.w, self.l, self.anode, self.island = name, w, l, anode, island
        self.shape = pcells.read("dpantenna", {"w": pcells.um(w), "l": pcells.um(l)})
        a = self.shape.extent("Activ")
        self.activ = a
        # a halo of thin oxide: the thick oxide is cut away over a diode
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


class ResistorGroup(Group):
    """The kit's rhigh or rppd with an odd b, both heads at the bottom, over the substrate. Its box is
    the PCell's layers grown by the rules that bind them, so nothing placed outside it comes too near."""
    nmos = True     # kept off the wells and the ring as n+ Activ is: an n-well under it floats its body

    def __init__(self, name: str, w: int, l: int, b: int, ps: int, plus: str, minus: str, cell: str = RHIGH):
        if cell == RHIGH and b % 2 == 0 and ps >= RHIGH_BROKEN_PS:
            raise LayoutError(f"{name}: rhigh with an even b ({b}) at ps {ps / 1000:g} um: the kit's PCell "
                              f"draws it broken at ps {RHIGH_BROKEN_PS / 1000:g} um or more")
        if cell == RHIGH and ps >= RHIGH_BROKEN_PS:
            raise LayoutError(f"{name}: rhigh at ps {ps / 1000:g} um: the kit's PCell notches its heads' pSD "
                              f"and EXTBlock (pSD.b, EXTB.b) at {RHIGH_BROKEN_PS / 1000:g} um or more")
        if cell == RPPD and b >= 2 and ps > RPPD_NOTCH_PS:
            raise LayoutError(f"{name}: rppd with b {b} at ps {ps / 1000:g} um: the kit's PCell leaves a notch in "
                              f"its pSD and EXTBlock (pSD.b, EXTB.b) at b of 2 or more and ps over "
                              f"{RPPD_NOTCH_PS / 1000:g} um")
        if b % 2 == 0:
            raise LayoutError(f"{name}: {cell} with an even b ({b}) has a head at each end; "
                              f"drawn with both heads at the bottom, its b must be odd")
        self.name, self.nets, self.cell = name, (plus, minus), cell
        self.params = pcells.rhigh_params(w, l, b, ps)
        self.geom = g = pcells.resistor(cell, w, l, b, ps)
        if max(h[3] for h in g.heads) > g.body[1]:
            raise LayoutError(f"{name}: the kit's {cell} {self.params} has a head above its body's bottom")
        ptap = pcells.read("ptap1", {"w": "1u", "l": "1u"})
        over = ptap.extent("pSD")[2] - ptap.extent("Activ")[2]    # a tie's pSD beyond its Activ
        grown = [(g.layers["SalBlock"], RULE["Sal.d"]),           # any Activ or GatPoly
                 (g.layers["pSD"], RULE["pSD.d"]),                # n+ Activ
                 (g.layers["pSD"], RULE["pSD.j1"]),               # an nMOS gate in thick oxide
                 (g.layers["EXTBlock"], RULE["EXTB.c"] + over),   # a tie's Activ
                 (g.layers["pSD"], RULE["pSD.b"] + over)]
        self.keep = (min(b[0] - r for b, r in grown), min(b[1] - r for b, r in grown),
                     max(b[2] + r for b, r in grown), max(b[3] + r for b, r in grown))
        self.width = self.keep[2] - self.keep[0]
        self.height = self.keep[3] - self.keep[1]

    def _origin(self, x0, yb):
        """The PCell's origin for the box's lower left at (x0, yb)."""
        return x0 - self.keep[0], yb - self.keep[1]

    def terms(self, x0, yb):
        ox, oy = self._origin(x0, yb)
        return [Term(net, ox + (h[0] + h[2]) // 2, oy + h[3], f"{self.name} head")
                for net, h in zip(self.nets, self.geom.heads)]

    def taps(self, x0, yb, net):
        ox, oy = self._origin(x0, yb)
        return [(ox + (h[0] + h[2]) // 2, oy + h[1], oy + h[3]) for n, h in zip(self.nets, self.geom.heads) if n == net]

    def emit(self, cell, x0, yb):
        ox, oy = self._origin(x0, yb)
        cell.instance(self.cell, self.params, ox, oy, self.name)

    def devices(self):
        return {self.name}


class CapGroup(Group):
    """The kit's cmim over the substrate, its terminals brought down to Metal1 under its plates by
    the kit's via stacks: the bottom plate's at its left edge, the top plate's through a TopMetal1
    strap to a landing under the plate's middle."""

    def __init__(self, name: str, w: int, l: int, top: str, bottom: str):
        self.name, self.nets = name, (top, bottom)
        self.params = pcells.cmim_params(w, l)
        self.geom = g = pcells.capacitor(w, l)
        side = min(g.top[2] - g.top[0], g.top[3] - g.top[1])
        if side < RULE["TM1.a"]:
            raise LayoutError(f"{name}: cap_cmim {w / 1000:g} x {l / 1000:g} um: the kit's PCell draws its top "
                              f"plate {side / 1000:g} um wide, under TopMetal1's {RULE['TM1.a'] / 1000:g} um (TM1.a)")
        self.landing = pcells.via_stack("Metal1", "TopMetal1")
        self.stack = pcells.via_stack("Metal1", "Metal5")
        tm, m5 = self.landing["TopMetal1"][0], self.landing["Metal5"][0]
        # landing at the bottom, the plate PLATE_GAP above its Metal5, the stack on the plate's edge
        land_y = -tm[1]
        plate_y = land_y + m5[3] + PLATE_GAP
        self.origin = ox, oy = (-g.bottom[0], plate_y - g.bottom[1])
        self.land = (snap_down(ox + (g.top[0] + g.top[2]) // 2, PLACE_PITCH), land_y)
        self.foot = (STACK_IN - self.stack["Metal5"][0][0], plate_y)
        # the stack's Metal1 stub passes the landing's Metal1
        if self.land[0] + self.landing["Metal1"][0][0] - self.foot[0] - 80 < RULE["M1.b"]:
            raise LayoutError(f"{name}: the top plate's landing comes within M1.b of the bottom plate's stub")
        self.width = g.bottom[2] - g.bottom[0]
        self.height = oy + g.bottom[3]

    def terms(self, x0, yb):
        return [Term(net, x0 + x, yb + y, f"{self.name} {side} plate")
                for net, (x, y), side in zip(self.nets, (self.land, self.foot), ("top", "bottom"))]

    def columns_kept(self, x0):
        """x ranges no Metal3 column may take: the stacks' Metal3 and its space (M3.b)."""
        out = []
        for stack, (x, _) in ((self.landing, self.land), (self.stack, self.foot)):
            m3 = stack["Metal3"][0]
            out.append((x0 + x + m3[0] - RULE["M3.b"], x0 + x + m3[2] + RULE["M3.b"]))
        return out

    def emit(self, cell, x0, yb):
        ox, oy = self.origin
        cell.instance(CMIM, self.params, x0 + ox, yb + oy, self.name)
        for stack, (x, y), net in ((self.landing, self.land, self.nets[0]), (self.stack, self.foot, self.nets[1])):
            for layer, boxes in stack.items():
                for b in boxes:
                    cell.rect(layer, (x0 + x + b[0], yb + y + b[1], x0 + x + b[2], yb + y + b[3]),
                              None if layer.startswith(("Via", "TopVia")) else net)
        # strap from the landing into the top plate, as wide as the landing
        tm = self.landing["TopMetal1"][0]
        x, y = self.land
        top = yb + oy + self.geom.top[1] + (tm[2] - tm[0])
        cell.rect("TopMetal1", (x0 + x + tm[0], yb + y, x0 + x + tm[2], top), self.nets[0])

    def devices(self):
        return {self.name}


class TieGroup(Group):
    """A kit ptap1 to the substrate's net inside the guard ring, for n+ Activ the ring leaves too far
    (LU.b)."""
    nmos = True     # p+ Activ outside the wells: kept off them as n+ Activ is (NW.f1)

    def __init__(self, name: str, net: str):
        self.name, self.net = name, net
        self.params = {"w": pcells.um(TIE_SIZE[0]), "l": pcells.um(TIE_SIZE[1])}
        s = pcells.read("ptap1", self.params)
        self.activ, self.m1 = s.extent("Activ"), s.extent("Metal1")
        self.width, self.height = self.activ[2], self.activ[3]

    def terms(self, x0, yb):
        m = self.m1
        return [Term(self.net, x0 + (m[0] + m[2]) // 2, yb + m[1] + 100, f"{self.name} tie")]

    def emit(self, cell, x0, yb):
        cell.instance("ptap1", self.params, x0, yb, self.name)


class StripGroup(Group):
    """A ptap bar across the guard ring, joined to its left and right sides and drawn with it, for
    n+ Activ that the ring's sides and the ties leave too far (LU.b)."""
    nmos = True     # p+ Activ outside the wells: kept off them as n+ Activ is (NW.f1)

    def __init__(self, name: str):
        self.name, self.height = name, PTAP_T

    def terms(self, x0, yb):
        return []

    def emit(self, cell, x0, yb):
        pass


@dataclass
class Band:
    groups: list[Group]
    yb: int = 0              # Activ bottom of the row
    tracks: list[int] = field(default_factory=list)   # y of each track
    xs: list[int] = field(default_factory=list)       # x of each group

    @property
    def height(self):
        """The row's height; a rising group reaches above it."""
        return max((g.height for g in self.groups if not g.rise), default=0)


# a floorplan entry's groups, by kind: (devices, sizes, nets, island, row, rows, flip) -> [Group]
def _fingers(dev, size, net) -> list[Finger]:
    cell = PCELL[size.kind]
    return [Finger(dev, cell, nm(size.wf), nm(size.l), net["g"], net["s"], net["d"]) for _ in range(size.nf)]


def mirror(devs, sizes, nets, island, row, rows, flip=False) -> list[Group]:
    """A matched group with a common centroid and a dummy at each end of each row."""
    units = {(sizes[d].kind, nm(sizes[d].wf), nm(sizes[d].l)) for d in devs}
    if len(units) != 1:
        raise LayoutError(f"mirror {'/'.join(devs)}: devices differ in kind, finger width or length "
                          f"({sorted(units)}); a matched group is drawn from equal unit fingers")
    rails = sorted({nets[d]["s"] for d in devs})
    diodes = sorted({nets[d]["s"] for d in devs if nets[d]["d"] == nets[d]["g"]})
    if len(rails) > 1 and len(diodes) != 1:
        raise LayoutError(f"mirror {'/'.join(devs)}: sources on {rails}, and no one diode among them "
                          f"names the rail")
    rail = rails[0] if len(rails) == 1 else diodes[0]
    kind, wf, l = units.pop()
    counts = {d: sizes[d].nf for d in devs}
    # a copy degenerated by a resistor shares no strip with the diode: its fingers go among the diode's
    order = (common_centroid(counts, rows) if len(rails) == 1 else interdigitated(counts, rows))[row]
    if not order:
        return []
    fingers = [Finger(d, PCELL[kind], wf, l, nets[d]["g"], nets[d]["s"], nets[d]["d"]) for d in order]
    dummy = Finger("dummy_" + "_".join(devs), PCELL[kind], wf, l, rail, rail, rail)
    return [MosGroup("_".join(devs) + f"_r{row}", [dummy] + fingers + [dummy], island)]


def fingers_in_row(devs, sizes, nets, island, row, rows, flip=False) -> list[Group]:
    """The devices' fingers side by side, wrapped into `rows` rows."""
    fingers = []
    for d in devs:
        fingers += _fingers(d, sizes[d], nets[d])
    part = wrap(fingers, rows)[row]
    if not part:
        return []
    return [MosGroup("_".join(devs) + (f"_r{row}" if rows > 1 else ""), part, island, flip=flip)]


def diodes(devs, sizes, nets, island, row, rows, flip=False) -> list[Group]:
    return [DiodeGroup(d, nm(sizes[d].w), nm(sizes[d].l), nets[d]["anode"], island) for d in devs]


def resistors(devs, sizes, nets, island, row, rows, flip=False) -> list[Group]:
    """Each resistor a group of its own; flip puts its first terminal on the right head."""
    if island is not None:
        raise LayoutError(f"{'/'.join(devs)}: a resistor in well island {island}; it is drawn over the "
                          f"substrate, where its body terminal is tied")
    out = []
    for d in devs:
        if sizes[d].kind not in ("rhigh", "rppd"):
            raise LayoutError(f"{d} is a {sizes[d].kind}, not a resistor")
        ends = (nets[d]["plus"], nets[d]["minus"])
        out.append(ResistorGroup(d, nm(sizes[d].w), nm(sizes[d].l), sizes[d].b, nm(sizes[d].ps),
                                 *(ends[::-1] if flip else ends), cell=PCELL[sizes[d].kind]))
    return out


def capacitors(devs, sizes, nets, island, row, rows, flip=False) -> list[Group]:
    """Each MIM capacitor a group of its own, over the substrate."""
    if island is not None:
        raise LayoutError(f"{'/'.join(devs)}: a capacitor in well island {island}; it is drawn over the substrate")
    out = []
    for d in devs:
        if sizes[d].kind != "cap_cmim":
            raise LayoutError(f"{d} is a {sizes[d].kind}, not a MIM capacitor")
        out.append(CapGroup(d, nm(sizes[d].w), nm(sizes[d].l), nets[d]["plus"], nets[d]["minus"]))
    return out


KINDS = {"mirror": mirror, "row": fingers_in_row, "diode": diodes, "resistor": resistors, "capacitor": capacitors}
