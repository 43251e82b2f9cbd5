"""The layout generator: a cell's floorplan (thalamsize/layout/CELL.py) and netlist into JSON."""
from __future__ import annotations

import importlib
from pathlib import Path

from .. import netlist as netlist_mod
from .. import sizes as sizes_mod
from . import export, rows
from .assembly import Floorplan, assemble
from .builder import LayoutError
from .rings import Island

DEFAULT_CELL = "col_tile"


def load_plan(cell: str):
    """The floorplan module of `cell`; refuses a name without one."""
    module = f"{__package__}.{cell}"
    plan = None
    if cell.isidentifier():
        try:
            plan = importlib.import_module(module)
        except ModuleNotFoundError as e:
            if e.name != module:
                raise
    if plan is None or getattr(plan, "CELL", None) != cell or not hasattr(plan, "FLOORPLAN"):
        raise LayoutError(f"no floorplan for cell {cell!r} (thalamsize/layout/{cell}.py with CELL and FLOORPLAN)")
    return plan


class Netlist:
    """A cell's ports and devices as rendered: name (without the leading X) -> model and terminals."""

    def __init__(self, path, cell: str):
        self.ports, inst = netlist_mod.read_subckt(path, cell)
        self.devices = {}
        for name, nodes in inst.items():
            key = name[1:] if name[:1].upper() == "X" else name
            model = nodes[-1]
            if model not in rows.TERMINALS:
                raise LayoutError(f"{path}: {name} is a {model}, which this generator does not draw")
            self.devices[key] = {"model": model, **dict(zip(rows.TERMINALS[model], nodes))}

    def body(self, dev: str) -> str:
        n = self.devices[dev]
        return n[rows.TERMINALS[n["model"]][-1]]


def floorplan(plan, sizes, nl: Netlist) -> Floorplan:
    """plan.FLOORPLAN lists bands top to bottom, each a list of (kind, devices, island, row, rows);
    kind is a key of rows.KINDS, 'tie' or 'strip' (a ptap bar across the guard ring, alone in its
    band), and a group drawn in several rows appears once a band, with its row index. A device in
    plan.RISE goes right of the groups in the bands above it and reaches up beside them. A device
    left out of the netlist is left out here."""
    flip = set(getattr(plan, "FLIP", ()))
    rise = set(getattr(plan, "RISE", ()))
    placed = set()
    bands = []
    islands: dict[str, Island] = {}
    for spec in plan.FLOORPLAN:
        groups = []
        for kind, devs, island, row, row_count in spec:
            if kind in ("tie", "strip"):     # of no device: a ptap at the substrate's net
                if island is not None:
                    raise LayoutError(f"{plan.CELL}: a substrate {kind} in well island {island}")
                name = f"{kind}_{len(bands)}_{len(groups)}"
                groups.append(rows.TieGroup(name, plan.SUBSTRATE) if kind == "tie" else rows.StripGroup(name))
                continue
            devs = tuple(d for d in devs if d in nl.devices)
            if not devs:
                continue
            if kind not in rows.KINDS:
                raise LayoutError(f"{plan.CELL}: {'/'.join(devs)} are of kind {kind!r}, "
                                  f"not one of {', '.join(rows.KINDS)}")
            placed.update(devs)
            if island is not None and island not in islands:
                ref = plan.ISLAND_OF[island]
                if ref not in nl.devices:
                    raise LayoutError(f"island {island} takes its net from {ref}, which the netlist lacks")
                islands[island] = Island(island, nl.body(ref))
            made = rows.KINDS[kind](devs, sizes, nl.devices, island, row, row_count, bool(flip & set(devs)))
            if rise & set(devs):
                if island is not None:
                    raise LayoutError(f"{plan.CELL}: {'/'.join(devs)} rise, but sit in well island {island}")
                for g in made:
                    g.rise = True
            groups += made
        if groups:
            bands.append(rows.Band(groups))
    missing = sorted(set(nl.devices) - placed)
    if missing:
        raise LayoutError(f"the netlist has devices the floorplan does not place: {', '.join(missing)}")
    # wells: every body on its island's net
    for spec in plan.FLOORPLAN:
        for kind, devs, island, row, row_count in spec:
            for d in devs:
                if d not in nl.devices or nl.devices[d]["model"] in rows.BODILESS:
                    continue
                well = islands[island].net if island else plan.SUBSTRATE
                body = nl.body(d)
                if body != well:
                    raise LayoutError(f"{d}'s body is {body}, but it sits in the well or substrate at {well}")
    edge_device = getattr(plan, "EDGE_DEVICE", None)
    edge_band = max((i for i, b in enumerate(bands) for g in b.groups if edge_device in g.devices()),
                    default=len(bands) - 1)
    buses = {}
    for net in getattr(plan, "BUSES", ()):
        counts = {}
        for i, b in enumerate(bands):
            for g in b.groups:
                counts[i] = counts.get(i, 0) + sum(1 for t in g.terms(0, 0) if t.net == net)
        if any(counts.values()):
            buses[net] = max(counts, key=lambda i: (counts[i], -i))
    edges = {net: (side, edge_band) for net, side in getattr(plan, "EDGES", {}).items()}
    labels = list(nl.ports) + [n for n in getattr(plan, "PROBED", ()) if n not in nl.ports]
    sensitive = {n: q for n, q in getattr(plan, "SENSITIVE", {}).items()
                 if any(n in nl.devices[d].values() for d in placed)}
    return Floorplan(plan.CELL, bands, islands, plan.SUBSTRATE, buses, edges, labels, list(nl.ports), sensitive,
                     getattr(plan, "LATCH_UP", False))


def build(plan, sizes_path, netlist_path):
    dev = sizes_mod.load(sizes_path, schematic=plan.SCHEMATIC)
    nl = Netlist(netlist_path, plan.CELL)
    missing = sorted(set(nl.devices) - set(dev))
    if missing:
        raise LayoutError(f"{sizes_path}: no sizes for {', '.join(missing)}")
    return assemble(floorplan(plan, dev, nl))


def main(sizes_path, out_dir, netlist_path=None, cell=DEFAULT_CELL) -> list[Path]:
    """Write OUT_DIR/CELL.json from build/cells/CELL.spice unless netlist_path is given; returns the files written."""
    plan = load_plan(cell)
    if netlist_path is None:
        netlist_path = f"build/cells/{cell}.spice"
    if not Path(netlist_path).is_file():
        raise LayoutError(f"{netlist_path}: no such netlist; run `python -m thalamsize netlist` first")
    res = build(plan, sizes_path, netlist_path)
    path = export.write(res.cell.dsn, Path(out_dir) / f"{plan.CELL}.json", boundary=res.boundary)
    return [path]
