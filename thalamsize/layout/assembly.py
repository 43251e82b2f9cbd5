"""Placement and drawing of a cell from its floorplan."""
from __future__ import annotations

from dataclasses import dataclass, field

from laygo2.object.physical import Pin

from . import tech
from .builder import CellBuilder, LayoutError, snap_down, snap_up
from .rings import NTAP_T, NWELL_OVER, PTAP_T, Island, Ring
from .router import KEEP_OUT, MIN_TRACK, SPINE_IN_RING, KeepOut, Router
from .latchup import LU_B, beyond, farthest
from .rows import GATE_POLY_BOTTOM, NMOS, Band, MosGroup, StripGroup, TieGroup
from .tech import RULE, VIA_EXT, M2_PITCH, M2_WIDTH

# clearances (nm) beyond the bare rules
GROUP_GAP = 800          # between groups of a row (pSD.b 310 between two pMOS pSD, 180 beyond each Activ)
FIRST_TRACK = 500        # first track at least this far under the row's Activ
ROW_SPACE_METAL = 250    # a channel's lowest Metal1 to the next row's highest Metal1 (M1.b 180)
ISLAND_INNER_X = 400     # device Activ to its ring's Activ, sideways (pSD 180 + pSD.d1 30)
ISLAND_INNER_TOP = 500   # device Activ to the ring above it (pSD 400 + pSD.d1 30)
RING_TO_METAL = 350      # a channel's lowest Metal1 to the ring under it
# from an island ring's outer Activ edge, each the largest of the rules that apply
RING_TO_NACTIV = NWELL_OVER + RULE["NW.d1"] + 100
RING_TO_RING = 2 * NWELL_OVER + RULE["NW.b1"] + 100
RING_TO_PTAP = NWELL_OVER + RULE["NW.f1"] + 100
NACTIV_TO_PTAP = 550     # nMOS Activ to the substrate ring (pSD.j1 400 + pSD 30)
TOP_PAD = (330, 290)     # Metal1 over a gate contacted above its finger, centred (0.096 um2, M1.d 0.09)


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
    latch_up: bool = False                                   # refuse n+ Activ with a part beyond LU.b of every tie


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
    # content width of each island: its widest band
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
    beside = 0          # right end of the groups in the bands since the last island's
    for band in fp.bands:
        x, prev = 0, "ring"
        band.xs = []
        if _is_strip(band):      # as wide as the ring, set by the other bands
            band.xs = [0]
            continue
        for isl, groups in _segments(band):
            if isl is None:
                for g in groups:
                    if prev == "ring":
                        x += NACTIV_TO_PTAP
                    elif prev == "island":
                        x += RING_TO_NACTIV
                    else:
                        x += GROUP_GAP
                    if g.rise:     # right of the groups it rises beside
                        x = max(x, beside + GROUP_GAP)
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
        ends = [gx + g.width for g, gx in zip(band.groups, band.xs) if g.island is None and not g.rise]
        beside = 0 if any(g.island for g in band.groups) else max([beside] + ends)
    return snap_up(max(widths), tech.PLACE_PITCH)


def _is_strip(band: Band) -> bool:
    if any(isinstance(g, StripGroup) for g in band.groups):
        if len(band.groups) > 1:
            raise LayoutError(f"a ptap strip shares its band with {', '.join(g.name for g in band.groups[1:])}; "
                              f"it goes in a band of its own")
        return True
    return False


def assemble(fp: Floorplan) -> Result:
    cell = CellBuilder(fp.name)
    inner_w = _x_layout(fp)
    ring_out = (-PTAP_T, inner_w + PTAP_T)
    x_left, x_right = -PTAP_T // 2, inner_w + PTAP_T // 2       # abutment edges: ring centre lines
    router = Router(cell, fp.bands, x_left, x_right)
    for bi, band in enumerate(fp.bands):
        for g, x in zip(band.groups, band.xs):
            router.add_terms(bi, [t for t in g.terms(x, 0) if t.net not in fp.sensitive])
            router.kept_columns += g.columns_kept(x)
            if isinstance(g, MosGroup):
                g.top_nets = frozenset(fp.sensitive)
    for net, b in fp.buses.items():
        router.plan(net).bus = b
    for net, e in fp.edges.items():
        router.plan(net).edge = e
    # sensitive nets: a Metal2 line over their row, switching nets kept off it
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
    # rings: x known now, y follows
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

    # y, top down from the guard ring's inner edge at 0, or from the last strip's bottom
    ceiling = 0
    bars = []
    metal_floor = -RING_TO_METAL
    nactiv_floor = None                    # lowest nMOS Activ so far
    rings_above: list[tuple[int, str]] = []   # (outer bottom y, net) of the island rings above
    shelves: list[tuple[int, int, int]] = []  # (x0, x1, y): a rising group's top stays under y within x0..x1
    for bi, band in enumerate(fp.bands):
        starting = [n for n, isl in fp.islands.items() if isl.bands and isl.bands[0] == bi]
        ending = [n for n, isl in fp.islands.items() if isl.bands and isl.bands[-1] == bi]
        if _is_strip(band):
            if any(isl.bands and isl.bands[0] <= bi <= isl.bands[-1] for isl in fp.islands.values()):
                raise LayoutError(f"the ptap strip of band {bi} crosses a well island")
            t = band.height
            bounds = [metal_floor - RING_TO_METAL - t] + [y - RING_TO_PTAP - t for y, net in rings_above]
            if nactiv_floor is not None:
                bounds.append(nactiv_floor - NACTIV_TO_PTAP - t)
            band.yb = ceiling = snap_down(min(bounds), tech.PLACE_PITCH)
            band.tracks = []
            bars.append(band.yb)
            metal_floor = ceiling - RING_TO_METAL
            continue
        bounds = [metal_floor - ROW_SPACE_METAL - band.height]
        for g in band.groups:
            if g.island is None and g.nmos:
                bounds.append(ceiling - NACTIV_TO_PTAP - g.height)
                bounds += [y - RING_TO_NACTIV - g.height for y, net in rings_above]
        for g, x in zip(band.groups, band.xs):
            if g.rise:
                bounds.append(ceiling - RING_TO_METAL - ROW_SPACE_METAL - g.height)
                bounds += [y - g.height for x0, x1, y in shelves if x0 < x + g.width + GROUP_GAP and x1 > x - GROUP_GAP]
        for n in starting:
            h = max(g.height for g in band.groups if g.island == n)
            over = h + ISLAND_INNER_TOP + NTAP_T          # yb to the ring's outer Activ
            bounds.append(metal_floor - RING_TO_METAL - over)
            bounds.append(ceiling - RING_TO_PTAP - over)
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
        shelves += [(gx, gx + g.width, metal_floor - ROW_SPACE_METAL) for g, gx in zip(band.groups, band.xs)]
        for n in ending:
            isl = fp.islands[n]
            isl.box[1] = snap_down(metal_floor - RING_TO_METAL - NTAP_T, tech.PLACE_PITCH)
            rings_above.append((isl.box[1], isl.net))
            shelves.append((isl.box[0] - NWELL_OVER, isl.box[2] + NWELL_OVER, isl.box[1] - RING_TO_NACTIV))
            metal_floor = min(metal_floor, isl.box[1])
    bottom_inner = min([metal_floor - RING_TO_METAL] + ([nactiv_floor - NACTIV_TO_PTAP] if nactiv_floor is not None else [])
                       + [y - RING_TO_PTAP for y, net in rings_above])
    bottom_inner = snap_down(bottom_inner, tech.PLACE_PITCH)
    bbox = (ring_out[0], bottom_inner - PTAP_T, ring_out[1], PTAP_T)
    outer.bars = bars
    if fp.latch_up:
        _latch_up(fp, outer, bbox)

    # draw devices, wells, rings, thick oxide, routes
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
        r.draw(cell)
    outer.box = bbox
    outer.draw(cell)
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


def _latch_up(fp: Floorplan, outer: Ring, bbox: tuple) -> None:
    """Refuse n+ Activ of an nMOS with a part farther than LU.b from the guard ring, its bars and every
    tie, naming the farthest; each part is found to within latchup.TOL, and one not shown within is refused."""
    x0, y0, x1, y1 = bbox
    t = outer.t
    ties = [(x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1), (x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1)]
    ties += [(x0, y, x1, y + t) for y in outer.bars]
    ties += [(x + g.activ[0], band.yb + g.activ[1], x + g.activ[2], band.yb + g.activ[3])
             for band in fp.bands for g, x in zip(band.groups, band.xs) if isinstance(g, TieGroup)]
    past = []
    for band in fp.bands:
        for g, x in zip(band.groups, band.xs):
            if not isinstance(g, MosGroup) or g.island is not None:
                continue
            for c in g.chunks:
                if c.cell != NMOS:
                    continue
                lo, hi, at = farthest((x + c.x, band.yb, x + c.x + c.width, band.yb + c.height), ties)
                if hi > LU_B:
                    past.append((lo, hi, at, g.name))
    if past:
        lo, hi, (px, py), name = max(past)
        raise LayoutError(f"{name}: its n+ Activ at ({px / 1000:.3f}, {py / 1000:.3f}) um {beyond(lo, hi, LU_B)} "
                          f"from the guard ring, its bars and every tie, over LU.b's {LU_B / 1000:g} um; a tie or a "
                          f"ptap strip brings it nearer" + (f" ({len(past) - 1} more part(s) over)" if len(past) > 1 else ""))


def _row_route(cell: CellBuilder, fp: Floorplan, k: KeepOut, rings: dict) -> tuple:
    """Draw a sensitive net's Metal2 line over its row and the quiet shield above it; returns the line's box."""
    b = next(iter(k.bands))
    band = fp.bands[b]
    taps = [t for g, x in zip(band.groups, band.xs) for t in g.taps(x, band.yb, k.net)]
    # at the top gate contacts' height, else mid-way up the strips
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
    # shield one pitch up, KEEP_OUT past the line's ends, tied to a quiet ring it crosses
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
