"""col_iv's layout generator and the layout check on the drawn cell."""
import json
import re
from collections import Counter
from types import SimpleNamespace

import klayout.db as db
import pytest

from thalamsize import netlist, sizes
from thalamsize.layout import check, col_iv, generate
from thalamsize.layout.assembly import NACTIV_TO_PTAP
from thalamsize.layout.builder import LayoutError
from thalamsize.layout.rows import MosGroup, TieGroup

from conftest import ROOT, drawn_texts, laid_out, set_device

IV_SIZES = ROOT / "design" / "iv.sizes.toml"


def _nm(um):
    return round(um * 1000)


@pytest.fixture(scope="module")
def iv(tmp_path_factory):
    spice, js, gds = laid_out(tmp_path_factory.mktemp("iv"), "col_iv", IV_SIZES, draw=True)
    return spice, json.loads(js.read_text()), js, gds


def _sized(tmp_path, name="iv.sizes.toml", **devices):
    """A copy of the committed sizes with some keys of some devices set."""
    text = IV_SIZES.read_text()
    for dev, keys in devices.items():
        text = set_device(text, dev, **keys)
    p = tmp_path / name
    p.write_text(text)
    return p


# floorplan from the committed sizes


def test_every_device_is_drawn_at_its_committed_size(iv):
    _, data, _, _ = iv
    dev = sizes.load(IV_SIZES, schematic=col_iv.SCHEMATIC)
    by_cell = {}
    for i in data["instances"]:
        by_cell.setdefault(i["cell"], []).append(i["params"])
    assert sorted(by_cell["rppd"], key=lambda p: p["b"]) == [
        {"b": str(dev[r].b), "l": netlist.um(dev[r].l), "ps": netlist.um(dev[r].ps), "w": netlist.um(dev[r].w)}
        for r in ("RZ", "RF")]
    assert by_cell["cmim"] == [{"l": netlist.um(dev[c].l), "w": netlist.um(dev[c].w)} for c in ("CC", "CF")]
    mos = [d for d in dev.values() if d.kind in ("nmos", "pmos")]
    units = {({"nmos": "nmosHV", "pmos": "pmosHV"}[d.kind], _nm(d.wf), _nm(d.l)) for d in mos}
    fingers = 0
    for cell in ("nmosHV", "pmosHV"):
        for p in by_cell[cell]:
            ng = int(p["ng"])
            assert (cell, _nm(float(p["w"][:-1])) // ng, _nm(float(p["l"][:-1]))) in units, p
            fingers += ng
    # every finger, and a dummy at each end of six matched rows (pair 2, PB mirror 1, load 2, NB mirror 1)
    assert fingers == sum(d.nf for d in mos) + 2 * 6


def test_port_labels_sit_on_their_nets(iv):
    spice, data, js, _ = iv
    ports, _ = netlist.read_subckt(spice, "col_iv")
    assert [t["text"] for t in data["labels"]] == ports == ["VDD", "VDDPH", "VSS", "VBP", "VREF", "INN", "BUS", "OUT"]
    for t in data["labels"]:
        x, y = t["xy"]
        assert any(r["layer"] == t["layer"] and r["net"] == t["text"] and r["box"][0] <= x <= r["box"][2]
                   and r["box"][1] <= y <= r["box"][3] for r in data["rects"]), t


def test_the_drawn_cell_labels_every_port_on_metal(iv, tmp_path):
    _, _, js, _ = iv
    texts = drawn_texts(js, "col_iv", tmp_path)
    assert set(texts) == {"VDD", "VDDPH", "VSS", "VBP", "VREF", "INN", "BUS", "OUT"}
    assert all(v <= {(8, 25), (10, 25), (30, 25)} for v in texts.values()), texts


def test_inn_is_minn_gates_apart_from_bus(iv):
    """INN's label on the net of MINN's gates, and of no other gate; BUS's on a net of its own that
    no gate is on (RF's and CF's ends, which the array joins to INN)."""
    _, data, _, gds = iv
    dev = sizes.load(IV_SIZES, schematic=col_iv.SCHEMATIC)
    ex = check.Extraction(*check.read(gds, "col_iv"))
    gates = Counter(m.g for m in ex.devices if not m.dummy)
    assert gates["INN"] == dev["MINN"].nf and gates["BUS"] == 0
    nets = {}
    for t in data["labels"]:
        x, y = t["xy"]
        net = ex.l2n.probe_net(ex.l2n.layer_by_name(t["layer"]), db.DPoint(x / 1000, y / 1000))
        assert net is not None, t
        nets[t["text"]] = (net.cluster_id, net.expanded_name())
    assert nets["INN"][1] == "INN" and nets["BUS"][1] == "BUS"
    assert len({c for c, _ in nets.values()}) == len(nets)


def test_each_plate_reaches_its_net(iv):
    """The top plate (TopMetal1, the kit's PLUS) comes down a strap of its net's TopMetal1, the bottom
    plate (Metal5, MINUS) through a via stack of its net's Metal5; the plates read from the kit."""
    spice, data, _, gds = iv
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("col_iv")
    _, inst = netlist.read_subckt(spice, "col_iv")
    dev = sizes.load(IV_SIZES, schematic=col_iv.SCHEMATIC)
    caps = [i for i in top.each_inst() if i.cell.name.startswith("cmim")]
    assert len(caps) == 2
    for c in caps:
        plates = {name: db.Region(c.cell.begin_shapes_rec(ly.layer(*spec))).transformed(c.trans).bbox()
                  for name, spec in (("mim", (36, 0)), ("top", (126, 0)), ("bottom", (67, 0)))}
        name = next(n for n in ("CC", "CF") if plates["mim"].width() == _nm(dev[n].w))
        plus, minus = inst["X" + name][:2]

        def nets(layer, box):
            return {r["net"] for r in data["rects"] if r["layer"] == layer and r["box"][0] < box.right
                    and r["box"][2] > box.left and r["box"][1] < box.top and r["box"][3] > box.bottom}
        assert nets("TopMetal1", plates["top"]) == {plus}
        assert nets("Metal5", plates["bottom"]) == {minus}
    assert [inst["XCC"][:2], inst["XCF"][:2]] == [["OUT", "Z"], ["OUT", "BUS"]]


# sizes it cannot draw


@pytest.mark.parametrize("devices,message", [
    ({"CC": {"w": 2.39}}, r"CC: cap_cmim 2.39 x [\d.]+ um: the kit's PCell draws its top plate 1.26 um wide, "
                          r"under TopMetal1's 1.64 um \(TM1.a\)"),
    ({"CF": {"l": 2.39}}, r"CF: cap_cmim [\d.]+ x 2.39 um: .* top plate 1.26 um wide"),
    ({"RF": {"ps": 0.37}}, r"RF: rppd with b 9 at ps 0.37 um: the kit's PCell leaves a notch in its pSD and "
                           r"EXTBlock \(pSD.b, EXTB.b\) at b of 2 or more and ps over 0.36 um"),
    ({"RF": {"b": 8}}, r"RF: rppd with an even b \(8\) has a head at each end"),
])
def test_sizes_past_the_kits_bounds_are_refused(iv, tmp_path, devices, message):
    spice = iv[0]
    with pytest.raises(LayoutError, match=message):
        generate.build(col_iv, _sized(tmp_path, **devices), spice)


def test_sizes_at_the_bounds_are_drawn(iv, tmp_path):
    """The smallest caps, RF's largest ps at b 9 and its shortest segments, MSRC's most fingers."""
    s = _sized(tmp_path, CC={"w": 2.4, "l": 2.4}, CF={"w": 2.4, "l": 2.4}, RF={"ps": 0.36, "l": 0.5},
               MSRC={"nf": sizes.MAX_NF})
    res = generate.build(col_iv, s, iv[0])
    assert {"CC", "CF", "RF"} <= {g.name for b in res.router.bands for g in b.groups if not isinstance(g, MosGroup)}


def _untied():
    """col_iv's floorplan without its substrate ties."""
    bands = [[e for e in band if e[0] != "tie"] for band in col_iv.FLOORPLAN]
    return SimpleNamespace(**{k: getattr(col_iv, k) for k in ("CELL", "SCHEMATIC", "SUBSTRATE", "ISLAND_OF", "LATCH_UP")},
                           FLOORPLAN=bands)


def test_nmos_farther_than_lu_b_from_every_tie_is_refused(iv, tmp_path):
    """Wider caps widen the cell: just past 20 um from the right ring, the load's inner half needs
    the ties of the floorplan. The caps' band sets the width once CC widens past the widest band."""
    spice = iv[0]
    res = generate.build(_untied(), IV_SIZES, spice)
    load = next((b, g, x) for b in res.router.bands for g, x in zip(b.groups, b.xs) if g.name == "MLD_MLM_r0")
    right = load[2] + load[1].chunks[-1].x + load[1].chunks[-1].width
    caps = next(b for b in res.router.bands if any(g.name == "CC" for g in b.groups))
    caps_w = max(x + g.width for g, x in zip(caps.groups, caps.xs)) + NACTIV_TO_PTAP
    grow = 20000 - (caps_w - right) + 10
    assert caps_w + grow - 20 > res.boundary[2] + res.boundary[0]
    cc = sizes.load(IV_SIZES, col_iv.SCHEMATIC)["CC"]
    past = _sized(tmp_path, CC={"w": round(cc.w + grow / 1000, 2)})
    with pytest.raises(LayoutError, match=r"MLD_MLM_r\d: its n\+ Activ at .* lies 20.01 um from the guard ring "
                                          r"and every tie, over LU.b's 20 um"):
        generate.build(_untied(), past, spice)
    generate.build(_untied(), _sized(tmp_path, "within.toml", CC={"w": round(cc.w + (grow - 20) / 1000, 2)}), spice)
    ties = [g for b in generate.build(col_iv, past, spice).router.bands for g in b.groups if isinstance(g, TieGroup)]
    assert len(ties) == 2


# the project's layout check on the drawn cell


def test_drawn_iv_is_clean(iv):
    spice, _, _, gds = iv
    dev = sizes.load(IV_SIZES, schematic=col_iv.SCHEMATIC)
    assert check.schematic_mirrors(spice, "col_iv") == {
        ("nmos", "VSS"): sorted([dev["MLD"].nf + dev["MLM"].nf, dev["MBD"].nf + dev["MBM"].nf]),
        ("pmos", "VDD"): [dev["MBPD"].nf + dev["MTAIL"].nf + dev["MSRC"].nf]}
    findings, summary = check.check(gds, "col_iv", spice)
    assert findings == [], findings
    assert "3 mirrors in 4 rows" in summary


def test_iv_without_its_guard_ring(iv, tmp_path):
    spice, _, _, gds = iv
    ly = db.Layout()
    ly.read(str(gds))
    ring = [i for i in ly.cell("col_iv").each_inst()
            if i.cell.name.startswith("ptap1") and max(i.bbox().width(), i.bbox().height()) > 10000]
    assert len(ring) == 4
    for i in ring:
        i.delete()
    out = tmp_path / "noring.gds"
    ly.write(str(out))
    findings, _ = check.check(out, "col_iv", spice)
    assert findings[0] == "guard ring: no closed ptap ring (Activ under pSD, outside the n-wells) in col_iv"


def test_iv_without_one_end_dummy(iv, tmp_path):
    """The PB mirror's left dummy shares its PCell with MSRC: its gate poly goes, in a flattened copy."""
    spice, _, _, gds = iv
    ex = check.Extraction(*check.read(gds, "col_iv"))
    row = next(v for k, v in check.mirrors(ex.devices).items() if k[0] == "pmos")
    row = sorted(row, key=lambda m: m.x)
    dummy = max((m for m in ex.devices if m.dummy and m.y == row[0].y and m.x < row[0].x), key=lambda m: m.x)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("col_iv")
    top.flatten(True)
    poly = top.shapes(ly.layer(5, 0))
    gone = [s for s in poly.each() if s.bbox().contains(db.Point(dummy.x, dummy.y))]
    assert len(gone) == 1
    for s in gone:
        poly.erase(s)
    out = tmp_path / "nodummy.gds"
    ly.write(str(out))
    findings, _ = check.check(out, "col_iv", spice)
    # the flattened copy numbers its inner nets anew
    assert len(findings) == 1 and re.fullmatch(rf"dummies: pmos mirror \(gate \$\d+, rail VDD\), row at y = "
                                               rf"{row[0].y / 1000:g} um has no dummy at its left end", findings[0])
