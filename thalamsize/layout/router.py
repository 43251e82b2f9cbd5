"""The channel router: Metal2 tracks in the rows' channels, Metal3 columns between them."""
from __future__ import annotations

from dataclasses import dataclass, field

from . import tech
from .builder import CellBuilder, LayoutError, snap_down, snap_up
from .rows import Band, Term
from .tech import RULE, VIA_EXT, M3_PITCH, M2_WIDTH, M3_WIDTH

MIN_TRACK = 800          # shortest Metal2 piece (M2.d: 0.144 um2 at 0.2 um wide is 0.72 um)
STACK_M2 = (480, 340)    # Metal2 pad of a Via2/Via1 stack (0.163 um2, M2.d)
KEEP_OUT = 1500          # a sensitive net's wires to a switching net's track or spine, sideways
SPINE_IN_RING = 545      # a column's via stack inside a ring's Metal1: side 260 + M1.b 180 + half pad 105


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
        self.kept_columns: list[tuple[int, int]] = []   # x ranges on Metal3 that no column may take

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
            blocked = [k.x for k in self.keep_outs if net not in k.quiet and span & k.bands] + self.kept_columns
            cands = [x for x in range(lo, hi + 1, M3_PITCH) if x not in used
                     and (p.x_range is None or p.x_range[0] <= x <= p.x_range[1])
                     and not any(a - M3_WIDTH // 2 < x < b + M3_WIDTH // 2 for a, b in blocked)]
            if not cands:
                raise LayoutError(f"no Metal3 column left for {net}")
            x = min(cands, key=lambda c: (abs(c - target), c))
            used.add(x)
            p.spine_x = x

    def pack(self):
        """Left-edge track assignment in every channel, keyed (band, net, role): 'main' joins a net's
        stubs and its column, 'bus' runs edge to edge, 'edge' from an abutment side to the column."""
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
            # order: the quiet bus under a row route, abutment pieces, buses, then by left end
            guards = [k for k in self.keep_outs if b in k.bands]
            quiet = frozenset.intersection(*[k.quiet for k in guards]) if guards else frozenset()
            shield = next((it for it in sorted(fixed, key=lambda it: it[2]) if it[3] == "bus" and it[2] in quiet), None)
            fixed.sort(key=lambda it: (-1 if it is shield else {"edge": 0, "bus": 1, "main": 2}[it[3]], it[0], it[2]))
            ends: list[int] = []

            def near_route(k, lo, hi, net):
                # track 0 lies under the row routes: only quiet nets within KEEP_OUT of one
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
                # tie in on the ring's horizontal side nearest the rest of the net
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

