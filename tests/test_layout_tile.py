"""col_tile's layout generator: port labels against the schematic, and the rows it draws."""
import dataclasses
import json
import os
from pathlib import Path

import pytest

from thalamsize import netlist, sizes, specification
from thalamsize.layout import col_tile, export, generate
from thalamsize.layout.assembly import assemble
from thalamsize.layout.builder import LayoutError
from thalamsize.layout.rows import Finger, MosGroup, common_centroid, orient

from conftest import drawn_texts, set_device

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "column.sizes.toml"
SPEC = ROOT / "spec" / "column.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def test_the_kit_is_there():
    assert (KIT / "python" / "sg13g2_pycell_lib").is_dir(), f"the kit's PCell library is missing under {KIT}"


def _render(tmp_path, sizes_text=None):
    s = SIZES
    if sizes_text is not None:
        s = tmp_path / "sizes.toml"
        s.write_text(sizes_text)
    netlist.render_all(s, SPEC, tmp_path / "build")
    return s, tmp_path / "build" / "cells" / "col_tile.spice"


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    d = tmp_path_factory.mktemp("tile")
    s, spice = _render(d)
    out = generate.main(s, d / "layout", netlist_path=spice)
    return spice, json.loads(out[0].read_text()), out[0]


def test_port_labels_equal_the_schematic_ports(tile):
    spice, data, _ = tile
    ports, _ = netlist.read_subckt(spice, "col_tile")
    labels = [t["text"] for t in data["labels"]]
    assert [t for t in labels if t in ports] == ports          # every port, in the .subckt order
    assert labels == ports + [n for n in col_tile.PROBED if n not in ports]
    assert len(set(labels)) == len(labels)


def test_drawn_top_cell_labels_every_port_on_metal(tile, tmp_path):
    """The GDS that signoff reads: one text a port, in the top cell, on a metal's text purpose."""
    spice, _, path = tile
    texts = drawn_texts(path, "col_tile", tmp_path)
    ports, _ = netlist.read_subckt(spice, "col_tile")
    for port in ports + list(col_tile.PROBED):
        assert port in texts, port
        assert texts[port] <= {(8, 25), (10, 25), (30, 25)}, (port, texts[port])
    assert set(texts) == set(ports) | set(col_tile.PROBED)


def test_every_label_sits_on_a_shape_of_its_net(tile):
    _, data, _ = tile
    for t in data["labels"]:
        metal = t["layer"]
        x, y = t["xy"]
        under = [r for r in data["rects"] if r["layer"] == metal and r["net"] == t["text"]
                 and r["box"][0] <= x <= r["box"][2] and r["box"][1] <= y <= r["box"][3]]
        assert under, f"label {t['text']} at {x}, {y} is on no {metal} shape of its net"
        assert t["purpose"] == "text" and t["gds"][1] == 25


def test_abutment_ports_on_opposite_edges_at_one_height(tile):
    _, data, _ = tile
    x0, _, x1, _ = data["boundary"]
    at = {t["text"]: t["xy"] for t in data["labels"]}
    assert at["XL"][1] == at["XR"][1]
    edge = {r["net"]: r["box"] for r in data["rects"] if r["layer"] == "Metal2" and r["net"] in ("XL", "XR")
            and (r["box"][0] == x0 or r["box"][2] == x1)}
    assert edge["XL"][0] == x0 and edge["XR"][2] == x1
    # buses edge to edge on Metal2
    for net in ("VDD", "VDDPH", "VBP", "VTRNS", "VGATE", "BUS", "VREF"):
        assert any(r["net"] == net and r["layer"] == "Metal2" and r["box"][0] == x0 and r["box"][2] == x1
                   for r in data["rects"]), net


def test_pcell_parameters_are_strings_and_sizes_come_from_the_file(tile):
    _, data, _ = tile
    dev = sizes.load(SIZES)
    params = [i["params"] for i in data["instances"] if i["cell"] in ("nmosHV", "pmosHV")]
    assert all(isinstance(v, str) for p in params for v in p.values())
    # every finger length is a device's L from the sizes file
    ls = {p["l"] for p in params}
    assert ls <= {netlist.um(d.l) for d in dev.values() if d.kind != "dpantenna"}


def _centroid(rows, dev):
    pts = [(x, y) for y, row in enumerate(rows) for x, d in enumerate(row) if d == dev]
    return sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)


@pytest.mark.parametrize("counts", [{"MN1": 2, "MN2": 2}, {"MPD": 2, "MP2": 2, "MP3": 2}, {"A": 4, "B": 2}, {"A": 6, "B": 2}])
@pytest.mark.parametrize("rows", [1, 2])
def test_matched_groups_share_one_centroid(counts, rows):
    out = common_centroid(counts, rows)
    assert len(out) == rows and all(len(r) == len(out[0]) for r in out)
    assert sorted(d for r in out for d in r) == sorted(d for d, n in counts.items() for _ in range(n))
    centres = {_centroid(out, d) for d in counts}
    assert len(centres) == 1                      # every device's centroid is the array's centre
    if rows == 1:
        assert out[0] == out[0][::-1]             # ABBA-like


def test_matched_groups_with_odd_counts_fall_back_to_one_row():
    out = common_centroid({"A": 3, "B": 3}, 2)
    assert out[1] == [] and sorted(out[0]) == ["A"] * 3 + ["B"] * 3


def test_a_mirror_row_begins_and_ends_with_tied_dummies(tmp_path):
    s, spice = _render(tmp_path)
    fp = generate.floorplan(col_tile, sizes.load(s), generate.Netlist(spice, "col_tile"))
    rows = [g for b in fp.bands for g in b.groups if isinstance(g, MosGroup) and g.name.startswith(("MPD_MP2_MP3", "MN1_MN2"))]
    assert len(rows) == 4      # two rows each
    for g in rows:
        first, last = g.fingers[0], g.fingers[-1]
        assert first.dummy and last.dummy and first.gate in ("VDD", "VSS")
        assert not any(f.dummy for f in g.fingers[1:-1])


def test_orientation_shares_strips_and_breaks_only_where_nets_differ():
    f = lambda dev, g, s, d: Finger(dev, "nmosHV", 1000, 500, g, s, d)
    sides, breaks = orient([f("A", "G", "S", "DA")] * 2 + [f("B", "G", "S", "DB")] * 2)
    assert breaks == [True, False, False, False]
    assert all(a[1] == b[0] for a, b in zip(sides, sides[1:]))
    # two devices that share no net break into two instances
    _, breaks = orient([f("A", "G", "S1", "DA"), f("B", "G", "S2", "DB")])
    assert breaks == [True, True]
    # A B B A with private drains: one instance, drains at the ends
    sides, breaks = orient([f("A", "G", "S", "DA"), f("B", "G", "S", "DB"), f("B", "G", "S", "DB"), f("A", "G", "S", "DA")])
    assert breaks == [True, False, False, False]
    assert sides[0][0] == "DA" and sides[-1][1] == "DA"


def _netlist_from(dev, folder):
    """col_tile.spice rendered from a sizes dict as it stands."""
    cond = specification.load(SPEC).conditions
    path = folder / "col_tile.spice"
    path.write_text(netlist.environment().get_template("col_tile.spice.j2").render(dev=dev, cond=cond))
    return path


@pytest.mark.parametrize("change", ["mirror_div3", "odd_fingers", "link_one_finger"])
def test_generator_follows_sizes(tmp_path, change):
    dev = sizes.load(SIZES)
    if change == "mirror_div3":       # as the planted fault mirror_area_div9: W and L of a finger / 3
        for d in ("MPD", "MP2", "MP3", "MN1", "MN2"):
            dev[d] = dataclasses.replace(dev[d], wf=round(dev[d].wf / 3, 2), l=round(dev[d].l / 3, 2))
    elif change == "odd_fingers":
        for d in ("MN1", "MP3"):
            dev[d] = dataclasses.replace(dev[d], nf=3)
    else:                             # as the planted fault link_w_div10: MP4 keeps one finger
        dev["MP4A"] = dataclasses.replace(dev["MP4A"], nf=1)
    fp = generate.floorplan(col_tile, dev, generate.Netlist(_netlist_from(dev, tmp_path), "col_tile"))
    res = assemble(fp)
    data = export.to_dict(res.cell.dsn, res.boundary)
    drawn = sum(int(i["params"]["ng"]) for i in data["instances"] if i["cell"] in ("nmosHV", "pmosHV"))
    mirror_rows = [g for b in fp.bands for g in b.groups if isinstance(g, MosGroup) and g.fingers[0].dummy]
    assert all(g.fingers[-1].dummy for g in mirror_rows) and len(mirror_rows) >= 2
    assert drawn == sum(d.nf for d in dev.values() if d.kind != "dpantenna") + 2 * len(mirror_rows)
    for i in data["instances"]:
        if i["cell"] in ("nmosHV", "pmosHV"):
            assert i["params"]["l"] in {netlist.um(d.l) for d in dev.values() if d.kind != "dpantenna"}


def test_a_device_the_floorplan_lacks_is_refused(tmp_path):
    s, spice = _render(tmp_path)
    text = spice.read_text().replace(".ends col_tile", "XMNEW VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends col_tile")
    spice.write_text(text)
    with pytest.raises(LayoutError, match="MNEW"):
        generate.floorplan(col_tile, sizes.load(s), generate.Netlist(spice, "col_tile"))


def test_a_device_left_out_of_the_netlist_is_left_out_of_the_layout(tmp_path):
    s, spice = _render(tmp_path)
    text = "\n".join(line for line in spice.read_text().splitlines() if not line.startswith("XMN6 "))
    spice.write_text(text + "\n")
    fp = generate.floorplan(col_tile, sizes.load(s), generate.Netlist(spice, "col_tile"))
    devs = {f.dev for b in fp.bands for g in b.groups if isinstance(g, MosGroup) for f in g.fingers}
    assert "MN6" not in devs and "MN7" in devs


def test_a_cell_without_a_floorplan_is_refused(tmp_path):
    for cell in ("nocell", "tech", "../col_tile"):
        with pytest.raises(LayoutError, match="no floorplan for cell"):
            generate.main(SIZES, tmp_path, cell=cell)


def test_a_missing_netlist_is_named(tmp_path):
    with pytest.raises(LayoutError, match="run `python -m thalamsize netlist` first"):
        generate.main(SIZES, tmp_path, netlist_path=tmp_path / "nothing.spice")


# PD's clearance to switching metal on the same or a neighbouring layer
SWITCHING = ("VGMN3", "VTRNSB", "VTRNS", "GP", "XL", "OUT", "SEL", "SELB")
QUIET = ("VSS", "VDD", "VDDPH", "VBP", "VREF")
PD_CLEAR = 2400
METAL = {"Metal1": 1, "Metal2": 2, "Metal3": 3}


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _pd_clearance(rects, nets):
    """Least distance (nm) from PD's metal to the metal of `nets`, same or neighbouring layer: (gap, net)."""
    pd = [r for r in rects if r["net"] == "PD" and r["layer"] in METAL]
    assert pd
    return min(((_gap(p["box"], r["box"]), r["net"]) for p in pd for r in rects
                if r["net"] in nets and r["layer"] in METAL and abs(METAL[r["layer"]] - METAL[p["layer"]]) <= 1),
               default=(float("inf"), None))


def _pd_route(rects):
    m2 = [r for r in rects if r["net"] == "PD" and r["layer"] == "Metal2"]
    return max(m2, key=lambda r: r["box"][2] - r["box"][0])["box"]


def _neighbours_of_route(rects):
    """Nets of the nearest Metal2 above and below PD's route, at every 100 nm along it."""
    lo, y0, hi, y1 = _pd_route(rects)
    m2 = [r for r in rects if r["layer"] == "Metal2" and r["net"] != "PD"]
    out = set()
    for x in range(lo, hi + 1, 100):
        over = [r for r in m2 if r["box"][0] <= x <= r["box"][2]]
        above = [r for r in over if r["box"][1] >= y1]
        below = [r for r in over if r["box"][3] <= y0]
        if above:
            out.add(min(above, key=lambda r: r["box"][1])["net"])
        if below:
            out.add(max(below, key=lambda r: r["box"][3])["net"])
    return out


def test_pd_keeps_clear_of_the_switching_nets(tile):
    _, data, _ = tile
    gap, net = _pd_clearance(data["rects"], SWITCHING)
    assert gap >= PD_CLEAR, f"{net} is {gap:.0f} nm from PD"
    # PD in one band: no Metal3, one Metal2 line over its row
    assert not [r for r in data["rects"] if r["net"] == "PD" and r["layer"] == "Metal3"]
    assert _neighbours_of_route(data["rects"]) <= set(QUIET)


def test_pd_clearance_check_finds_a_switching_wire_just_inside(tile):
    _, data, _ = tile
    lo, y0, hi, y1 = _pd_route(data["rects"])
    for net, layer in (("VGMN3", "Metal2"), ("VTRNSB", "Metal3"), ("OUT", "Metal1")):
        # over the highest PD shape on this or a neighbouring layer, across all of them
        pd = [r["box"] for r in data["rects"] if r["net"] == "PD" and r["layer"] in METAL
              and abs(METAL[r["layer"]] - METAL[layer]) <= 1]
        x0, x1, top = min(b[0] for b in pd), max(b[2] for b in pd), max(b[3] for b in pd)
        for gap, ok in ((PD_CLEAR - 10, False), (PD_CLEAR, True)):
            wire = {"layer": layer, "net": net, "box": [x0, top + gap, x1, top + gap + 200]}
            assert (_pd_clearance(data["rects"] + [wire], SWITCHING)[0] >= PD_CLEAR) is ok, (net, layer, gap)
    # a switching wire between the route and its shield is its neighbour
    wire = {"layer": "Metal2", "net": "VGMN3", "box": [lo, y1 + 5, hi, y1 + 6]}
    assert "VGMN3" in _neighbours_of_route(data["rects"] + [wire])


def _largest(text, keep=()):
    """The committed sizes with every device but those in `keep` at the largest size the loader
    accepts: MOS fingers of 5 um, gates of 10 um, 20 fingers, the diode 25 um square."""
    for name, kind in netlist.COL_TILE_DEVICES.items():
        if name in keep:
            continue
        if kind == "dpantenna":
            new = {"w": sizes.MAX_DIODE, "l": sizes.MAX_DIODE}
        else:
            new = {"wf": sizes.MAX_WF, "l": sizes.MAX_L[kind], "nf": sizes.MAX_NF}
        text = set_device(text, name, **new)
    return text


# listed miss: sizes the loader accepts and the generator cannot route
PD_ROUTE_MISS = pytest.mark.xfail(strict=True, raises=LayoutError,
                                  reason="listed miss: miss:layout:pd_route_wide_ma1 (signoff/pending)")


@pytest.mark.parametrize("change", [
    pytest.param("largest", marks=PD_ROUTE_MISS),
    pytest.param("ma1_wf_2", marks=PD_ROUTE_MISS),
    "largest_but_ma1",
])
def test_accepted_sizes_are_drawn(tmp_path, change):
    """Every size the loader accepts is drawn, in a bounded count of fingers: each device at its
    largest, and MA1 as wide as MF1. The generator ends on each (a LayoutError is a miss, not a hang)."""
    text = SIZES.read_text()
    if change == "ma1_wf_2":
        text = set_device(text, "MA1", wf=2.0)
    else:
        text = _largest(text, keep=("MA1",) if change == "largest_but_ma1" else ())
    s, spice = _render(tmp_path, text)
    dev = sizes.load(s, schematic=netlist.COL_TILE_DEVICES)
    out = generate.main(s, tmp_path / "layout", netlist_path=spice)
    data = json.loads(out[0].read_text())
    drawn = sum(int(i["params"]["ng"]) for i in data["instances"] if i["cell"] in ("nmosHV", "pmosHV"))
    assert drawn >= sum(d.nf for d in dev.values() if d.kind != "dpantenna")
