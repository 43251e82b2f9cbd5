"""Generate the layout of col_tile on the laygo2 grids and export it as JSON.

    python -m thalamsize netlist     # build/cells/col_tile.spice
    python -m thalamsize layout      # build/layout/col_tile.json (this module)
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r thalamsize/layout/draw_klayout.py \\
        -rd input=build/layout/col_tile.json -rd output=build/gds/col_tile.gds

Nets come from the rendered netlist (thalamsize.netlist.read_subckt) and sizes from the sizes file,
so a change in either is drawn without touching this file. What this file fixes is the floorplan
(top to bottom):

  n-well at VDD in its ntap ring:  the pMOS mirror MPD/MP2/MP3 in two rows, the second the first
                                    reversed (one centroid for all three), a dummy at each row's ends;
                                    MP6 and MP5 beside the second row
  substrate:                       the nMOS mirror MN1/MN2 likewise in two rows, with MN3 beside the
                                    first and the switch (MN5, MN6, MN7) and MSEL, MPRK beside the second
  photocircuit:                    in an n-well at VDDPH in its own ntap ring, MB1 (mirrored, its VDDPH
                                    source towards DPH) and the photodiode stand-in DPH; beside the ring
                                    MF1 and MA1
  n-well at XM in its ntap ring:   MP4A and MP4B (ten fingers each), one finger sequence in three rows

all inside a ptap guard ring at VSS. Dummies have gate, source and drain on the row's rail, so LVS
drops them. XL leaves on the left edge and XR on the right edge on one Metal2 track, so that tiles
abut into an array (the abutment box is the guard ring's centre lines); VDD, VDDPH, VBP, VTRNS,
VGATE, BUS and VREF run across the whole tile on Metal2, and VSS on the guard ring.

PD, the photodiode node, carries picoamperes: charge that the switch's rising nets (V_GMN3, VTRNSB)
couple onto it at switch-on leaves only through the photocurrent, in about dQ / I_PH, which the
t_on row judges at 1 pA on the extracted netlist. So PD's three terminals (MF1's source, MA1's gate,
DPH's anode) share the photocircuit's row, where the switch has no device, and PD runs on one Metal2
line over that row (MA1's gate contacted from above) instead of in a channel, with a VDDPH shield
line above it, tied to the n-well's ring, and the VBP bus under it; no spine of a net outside
SENSITIVE's quiet set passes over those devices (cellgen: row routes and keep-outs).
"""
from __future__ import annotations

from pathlib import Path

from .. import netlist as netlist_mod
from .. import sizes as sizes_mod
from . import export
from .cellgen import (NMOS, PMOS, Band, DiodeGroup, Finger, Floorplan, Island, LayoutError, MosGroup,
                      assemble, common_centroid, wrap)

CELL = "col_tile"
SUBSTRATE = "VSS"
PROBED = ("VC", "VGMN3")            # inner nets labelled in the top cell for the benches
PCELL = {"nmos": NMOS, "pmos": PMOS}
# Bands, top to bottom: each a list of (kind, devices, island, row, rows). Kinds: 'mirror' (a
# matched group with a common centroid and a dummy at each end of each row), 'row' (devices' fingers
# side by side), 'diode'. A group drawn in several rows appears once a band, with its row index.
FLOORPLAN = [
    [("mirror", ("MPD", "MP2", "MP3"), "nw_vdd", 0, 2), ("row", ("MP6",), "nw_vdd", 0, 1)],
    [("mirror", ("MPD", "MP2", "MP3"), "nw_vdd", 1, 2), ("row", ("MP5",), "nw_vdd", 0, 1)],
    [("mirror", ("MN1", "MN2"), None, 0, 2), ("row", ("MN3",), None, 0, 1)],
    [("mirror", ("MN1", "MN2"), None, 1, 2), ("row", ("MN5", "MN6", "MN7"), None, 0, 1),
     ("row", ("MSEL", "MPRK"), None, 0, 1)],
    [("row", ("MB1",), "nw_ph", 0, 1), ("diode", ("DPH",), "nw_ph", 0, 1), ("row", ("MF1", "MA1"), None, 0, 1)],
    [("row", ("MP4A", "MP4B"), "nw_xm", 0, 3)],
    [("row", ("MP4A", "MP4B"), "nw_xm", 1, 3)],
    [("row", ("MP4A", "MP4B"), "nw_xm", 2, 3)],
]
# Each island's well net is its pMOS body (or the diode's cathode) in the netlist.
ISLAND_OF = {"nw_vdd": "MPD", "nw_ph": "MB1", "nw_xm": "MP4A"}
BUSES = ("VDD", "VDDPH", "VBP", "VTRNS", "VGATE", "BUS", "VREF")
EDGES = {"XL": "left", "XR": "right"}
EDGE_DEVICE = "MP4B"                 # the abutment track runs in this device's channel
# PD carries picoamperes: charge coupled onto it at switch-on leaves only through the photocurrent.
# Its wires stay in one band, beside these nets only (supplies and biases, which do not swing).
SENSITIVE = {"PD": ("VSS", "VDD", "VDDPH", "VBP", "VREF")}
FLIP = {"MB1"}                       # drawn mirrored: its source (VDDPH), not its drain (VC), faces DPH


def nm(um: float) -> int:
    return int(round(um * 1000))


class Netlist:
    """col_tile's ports and devices as rendered: name (without the leading X) -> terminals."""

    def __init__(self, path):
        self.ports, inst = netlist_mod.read_subckt(path, CELL)
        self.devices = {}
        for name, nodes in inst.items():
            key = name[1:] if name[:1].upper() == "X" else name
            model = nodes[-1]
            if model.startswith("sg13_hv_"):
                d, g, s, b = nodes[:4]
                self.devices[key] = {"model": model, "d": d, "g": g, "s": s, "b": b}
            elif model == "dpantenna":
                a, c = nodes[:2]
                self.devices[key] = {"model": model, "anode": a, "cathode": c}
            else:
                raise LayoutError(f"{path}: {name} is a {model}, which this generator does not draw")


def _fingers(dev, size, net) -> list[Finger]:
    cell = PCELL[size.kind]
    return [Finger(dev, cell, nm(size.wf), nm(size.l), net["g"], net["s"], net["d"]) for _ in range(size.nf)]


def _mirror(devs, sizes, nets, island, row, rows) -> MosGroup | None:
    units = {(sizes[d].kind, nm(sizes[d].wf), nm(sizes[d].l)) for d in devs}
    if len(units) != 1:
        raise LayoutError(f"mirror {'/'.join(devs)}: devices differ in kind, finger width or length "
                          f"({sorted(units)}); a matched group is drawn from equal unit fingers")
    rails = {nets[d]["s"] for d in devs}
    if len(rails) != 1:
        raise LayoutError(f"mirror {'/'.join(devs)}: sources on {sorted(rails)}, not one rail")
    rail = rails.pop()
    kind, wf, l = units.pop()
    order = common_centroid({d: sizes[d].nf for d in devs}, rows)[row]
    if not order:
        return None
    fingers = [Finger(d, PCELL[kind], wf, l, nets[d]["g"], nets[d]["s"], nets[d]["d"]) for d in order]
    dummy = Finger("dummy_" + "_".join(devs), PCELL[kind], wf, l, rail, rail, rail)
    return MosGroup("_".join(devs) + f"_r{row}", [dummy] + fingers + [dummy], island)


def floorplan(sizes, nl: Netlist) -> Floorplan:
    placed = set()
    bands = []
    islands: dict[str, Island] = {}
    for spec in FLOORPLAN:
        groups = []
        for kind, devs, island, row, rows in spec:
            devs = tuple(d for d in devs if d in nl.devices)   # a device left out of the netlist is left out here
            if not devs:
                continue
            placed.update(devs)
            if island is not None and island not in islands:
                ref = ISLAND_OF[island]
                if ref not in nl.devices:
                    raise LayoutError(f"island {island} takes its net from {ref}, which the netlist lacks")
                islands[island] = Island(island, nl.devices[ref]["b"])
            if kind == "mirror":
                g = _mirror(devs, sizes, nl.devices, island, row, rows)
                if g is not None:
                    groups.append(g)
            elif kind == "row":
                fingers = []
                for d in devs:
                    fingers += _fingers(d, sizes[d], nl.devices[d])
                part = wrap(fingers, rows)[row]
                if part:
                    groups.append(MosGroup("_".join(devs) + (f"_r{row}" if rows > 1 else ""), part, island,
                                           flip=bool(FLIP & set(devs))))
            elif kind == "diode":
                for d in devs:
                    s, n = sizes[d], nl.devices[d]
                    groups.append(DiodeGroup(d, nm(s.w), nm(s.l), n["anode"], island))
        if groups:
            bands.append(Band(groups))
    missing = sorted(set(nl.devices) - placed)
    if missing:
        raise LayoutError(f"the netlist has devices the floorplan does not place: {', '.join(missing)}")
    # Wells: every pMOS body and diode cathode must be its island's net.
    for spec in FLOORPLAN:
        for kind, devs, island, row, rows in spec:
            for d in devs:
                if d not in nl.devices:
                    continue
                n = nl.devices[d]
                well = islands[island].net if island else SUBSTRATE
                body = n.get("b", n.get("cathode"))
                if body != well:
                    raise LayoutError(f"{d}'s body is {body}, but it sits in the well or substrate at {well}")
    edge_band = max((i for i, b in enumerate(bands) for g in b.groups
                     if isinstance(g, MosGroup) and EDGE_DEVICE in g.devices()), default=len(bands) - 1)
    buses = {}
    for net in BUSES:
        counts = {}
        for i, b in enumerate(bands):
            for g in b.groups:
                counts[i] = counts.get(i, 0) + sum(1 for t in g.terms(0, 0) if t.net == net)
        if any(counts.values()):
            buses[net] = max(counts, key=lambda i: (counts[i], -i))
    edges = {net: (side, edge_band) for net, side in EDGES.items()}
    labels = list(nl.ports) + [n for n in PROBED if n not in nl.ports]
    sensitive = {n: q for n, q in SENSITIVE.items() if any(n in nl.devices[d].values() for d in placed)}
    return Floorplan(CELL, bands, islands, SUBSTRATE, buses, edges, labels, list(nl.ports), sensitive)


def build(sizes_path, netlist_path):
    dev = sizes_mod.load(sizes_path, schematic=netlist_mod.COL_TILE_DEVICES)
    nl = Netlist(netlist_path)
    missing = sorted(set(nl.devices) - set(dev))
    if missing:
        raise LayoutError(f"{sizes_path}: no sizes for {', '.join(missing)}")
    return assemble(floorplan(dev, nl))


def main(sizes_path, out_dir, netlist_path="build/cells/col_tile.spice") -> list[Path]:
    """Write OUT_DIR/col_tile.json; returns the files written."""
    if not Path(netlist_path).is_file():
        raise LayoutError(f"{netlist_path}: no such netlist; run `python -m thalamsize netlist` first")
    res = build(sizes_path, netlist_path)
    path = export.write(res.cell.dsn, Path(out_dir) / f"{CELL}.json", boundary=res.boundary)
    return [path]
