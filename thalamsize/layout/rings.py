"""Well islands and tie rings: the ptap1 guard ring (kit PCells) and the n-tap rings drawn here."""
from __future__ import annotations

from dataclasses import dataclass, field

from . import pcells
from . import tech
from .builder import CellBuilder, LayoutError, snap_down
from .tech import RULE

NTAP_T, PTAP_T = 360, 780    # ring thickness: the n-tap one contact row (Cnt.a 160, Cnt.c 70 + 30), ptap1 its minimum
NTAP_M1_IN = 50          # the n-tap's Metal1 frame inside its Activ (260 wide: M1.c1 50 over the contacts)
CONT_PITCH = 340         # contacts in a row (Cnt.a 160 + Cnt.b 180)
RING_GAP = 60            # gap between ring PCells, filled (keeps their contacts 0.18 apart)
NWELL_OVER = 620         # an island's NWell beyond its ring's Activ (NW.e1: a tie in thick oxide)


@dataclass
class Island:
    name: str
    net: str                 # the well's net, tied through its n-tap ring
    bands: list[int] = field(default_factory=list)
    box: tuple = None        # ring's outer Activ box, set by the floorplan


@dataclass
class Ring:
    kind: str                # 'ntap' (drawn here) or 'ptap1' (kit PCells)
    box: tuple               # outer Activ box
    t: int
    net: str
    bands: list = None       # bands it encloses (None: all)
    bars: list = field(default_factory=list)   # y of the outer Activ bottom of each bar across it

    def segments(self):
        """(x, y, w, l) of the four PCells: left, right (full height), bottom, top (between them)."""
        x0, y0, x1, y1 = self.box
        t = self.t
        return [(x0, y0, t, y1 - y0), (x1 - t, y0, t, y1 - y0), self._across(y0), self._across(y1 - t)]

    def bar_segments(self):
        """(x, y, w, l) of each bar's PCell, between the left and right sides as the bottom is."""
        return [self._across(y) for y in self.bars]

    def _across(self, y):
        x0, _, x1, _ = self.box
        t, g = self.t, RING_GAP
        return (x0 + t + g, y, x1 - x0 - 2 * (t + g), t)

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

    def draw(self, cell: CellBuilder):
        if self.kind == "ntap":
            return self._draw_ntap(cell)
        kind, (x0, y0, x1, y1), t, g = self.kind, self.box, self.t, RING_GAP
        if any(not y0 + t < y < y1 - 2 * t for y in self.bars):
            raise LayoutError(f"{self.kind} ring around {self.net}: a bar at {self.bars} is not inside it ({self.box})")
        shapes = []
        for (x, y, w, l) in self.segments() + self.bar_segments():
            if w < t or l < t:
                raise LayoutError(f"{self.kind} ring around {self.net} is too small ({self.box})")
            cell.instance(kind, {"w": pcells.um(w), "l": pcells.um(l)}, x, y, f"ring_{self.net}")
            m = pcells.read(kind, {"w": pcells.um(w), "l": pcells.um(l)}).extent("Metal1")
            shapes.append((x + m[0], y + m[1], x + m[2], y + m[3]))
        left, right, *horizontals = shapes
        # fill the gaps between verticals and horizontals
        for xa, xb in ((x0 + t, x0 + t + g), (x1 - t - g, x1 - t)):
            for ya, yb in [(y0, y0 + t), (y1 - t, y1)] + [(y, y + t) for y in self.bars]:
                cell.rect("Activ", (xa, ya, xb, yb))
                cell.rect("pSD", (xa, ya - 30, xb, yb + 30))
                cell.rect("Substrate", (xa, ya, xb, yb))
        for hz in horizontals:
            for vt, at_left in ((left, True), (right, False)):
                ya, yb = max(hz[1], vt[1]), min(hz[3], vt[3])
                xa, xb = (vt[2] - 10, hz[0] + 10) if at_left else (hz[2] - 10, vt[0] + 10)
                cell.rect("Metal1", (xa, ya, xb, yb), self.net)
        return shapes

    def _draw_ntap(self, cell: CellBuilder):
        """n+ Activ frame, one row of contacts along its middle, Metal1 frame. The kit's ntap1 is not
        used: it draws nBuLay, which needs 3.2 um (NBL.c) between wells on different nets."""
        x0, y0, x1, y1 = self.box
        t = self.t
        if x1 - x0 < 3 * t or y1 - y0 < 3 * t:
            raise LayoutError(f"n-tap ring around {self.net} is too small ({self.box})")
        for box in ((x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1), (x0 + t, y0, x1 - t, y0 + t), (x0 + t, y1 - t, x1 - t, y1)):
            cell.rect("Activ", box)
        for box in self.m1():
            cell.rect("Metal1", box, self.net)
        h = t // 2
        c = RULE["Cnt.a"] // 2

        def row(a, b):
            # centres from a to b, both included, at least CONT_PITCH apart, on the 10 nm grid
            n = max(1, (b - a) // CONT_PITCH)
            return [a + snap_down((b - a) * i // n, tech.PLACE_PITCH) for i in range(n + 1)]

        for cx in (x0 + h, x1 - h):
            for cy in row(y0 + h, y1 - h):
                cell.rect("Cont", (cx - c, cy - c, cx + c, cy + c))
        for cy in (y0 + h, y1 - h):
            for cx in row(x0 + h + CONT_PITCH, x1 - h - CONT_PITCH):
                cell.rect("Cont", (cx - c, cy - c, cx + c, cy + c))
