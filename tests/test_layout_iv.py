"""col_iv's layout generator and the layout check on the drawn cell."""
import json
import re
from collections import Counter
from types import SimpleNamespace

import klayout.db as db
import pytest

from thalamsize import netlist, sizes
from thalamsize.layout import check, col_iv, generate
from thalamsize.layout import assembly
from thalamsize.layout.builder import CellBuilder, LayoutError
from thalamsize.layout.rings import PTAP_T, Ring
from thalamsize.layout.rows import MosGroup, StripGroup, TieGroup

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


def _plan(latch_up=True):
    """col_iv's floorplan without the ptap strip under its load."""
    bands = [band for band in col_iv.FLOORPLAN if band[0][0] != "strip"]
    assert len(bands) == len(col_iv.FLOORPLAN) - 1
    return SimpleNamespace(**{k: getattr(col_iv, k) for k in ("CELL", "SCHEMATIC", "SUBSTRATE", "ISLAND_OF")},
                           FLOORPLAN=bands, LATCH_UP=latch_up)


def _load_row_by_hand(res):
    """The farthest part of the load's upper row, by hand: on its top edge, between the ring's left
    side (x = 0) and the top left corner of the tie at the lower row's right end, at the x where
    x = hypot(x_tie - x, dy); returns x in nm."""
    band, g, x = next((b, g, x) for b in res.router.bands for g, x in zip(b.groups, b.xs) if g.name == "MLD_MLM_r0")
    tie_band, tie, x_tie = next((b, g, x) for b in res.router.bands for g, x in zip(b.groups, b.xs)
                                if isinstance(g, TieGroup) and b.yb < band.yb)
    assert tie.activ[:2] == (0, 0) and x + g.chunks[0].x > 0
    dy = band.yb + g.height - (tie_band.yb + tie.activ[3])
    assert dy > g.height
    return (x_tie ** 2 + dy ** 2) / (2 * x_tie)


def test_load_without_its_strip_is_refused(iv, monkeypatch):
    """Each part of the n+ Activ counts: the load's rows are 42 um long, and without the strip their
    middle lies over 20 um from the ring on the left and the ties on the right."""
    spice = iv[0]
    far = _load_row_by_hand(generate.build(_plan(latch_up=False), IV_SIZES, spice))
    assert 21000 < far < 23000
    with pytest.raises(LayoutError) as e:
        generate.build(_plan(), IV_SIZES, spice)
    m = re.fullmatch(r"MLD_MLM_r0: its n\+ Activ at \(([\d.]+), -[\d.]+\) um lies ([\d.]+) um from the guard ring, "
                     r"its bars and every tie, over LU.b's 20 um; a tie or a ptap strip brings it nearer "
                     r"\(\d+ more part\(s\) over\)", str(e.value))
    assert m, str(e.value)
    assert abs(float(m[2]) * 1000 - far) <= 1.5 and abs(float(m[1]) * 1000 - far) <= 2
    # the limit just past the hand figure, then just under it
    monkeypatch.setattr(assembly, "LU_B", round(far) + 5)
    generate.build(_plan(), IV_SIZES, spice)
    monkeypatch.setattr(assembly, "LU_B", round(far) - 5)
    with pytest.raises(LayoutError, match=r"MLD_MLM_r0: .* over LU.b's"):
        generate.build(_plan(), IV_SIZES, spice)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_farthest_part_is_named_whatever_the_order(iv, reverse):
    """The load's upper row has two pieces of n+ Activ, both over 20 um from every tie; the one
    farther right is farther, listed first or last."""
    res = generate.build(_plan(latch_up=False), IV_SIZES, iv[0])
    far = _load_row_by_hand(res)
    g = next(g for b in res.router.bands for g in b.groups if g.name == "MLD_MLM_r0")
    assert len(g.chunks) == 2 and g.chunks[0].x < g.chunks[1].x
    if reverse:
        g.chunks = g.chunks[::-1]
    with pytest.raises(LayoutError) as e:
        assembly._latch_up(SimpleNamespace(bands=res.router.bands), SimpleNamespace(t=PTAP_T, bars=[]), res.bbox)
    lies = float(re.search(r"lies ([\d.]+) um", str(e.value))[1]) * 1000
    assert str(e.value).startswith("MLD_MLM_r0:") and abs(lies - far) <= 1.5


def test_strip_runs_under_the_load_from_ring_to_ring(iv):
    res = generate.build(col_iv, IV_SIZES, iv[0])
    bands = res.router.bands
    k = next(i for i, b in enumerate(bands) if isinstance(b.groups[0], StripGroup))
    assert any(g.name == "MLD_MLM_r1" for g in bands[k - 1].groups)
    assert any(g.name == "CC" for g in bands[k + 1].groups)
    assert bands[k].tracks == [] and bands[k].yb < bands[k - 1].yb


def test_a_strip_across_a_well_island_is_refused(iv):
    bands = [b for b in col_iv.FLOORPLAN if b[0][0] != "strip"]
    k = next(i for i, b in enumerate(bands) if b[0][1] == ("MINN", "MINP"))
    bands.insert(k + 1, [("strip", (), None, 0, 1)])
    plan = SimpleNamespace(**{k: getattr(col_iv, k) for k in ("CELL", "SCHEMATIC", "SUBSTRATE", "ISLAND_OF", "LATCH_UP")},
                           FLOORPLAN=bands)
    with pytest.raises(LayoutError, match=rf"the ptap strip of band {k + 1} crosses a well island"):
        generate.build(plan, IV_SIZES, iv[0])


@pytest.mark.parametrize("y", [-780, 0, 8440, 9000])
def test_a_bar_outside_its_ring_is_refused(y):
    ring = Ring("ptap1", (-780, -780, 10780, 10000), PTAP_T, "VSS", bars=[y])
    with pytest.raises(LayoutError, match=r"a bar at \[-?\d+\] is not inside it"):
        ring.draw(CellBuilder("t"))


@pytest.mark.parametrize("y", [10, 8430])
def test_a_bar_just_inside_its_ring_is_drawn(y):
    ring = Ring("ptap1", (-780, -780, 10780, 10000), PTAP_T, "VSS", bars=[y])
    assert len(ring.draw(CellBuilder("t"))) == 5


def test_a_strip_must_have_its_band_alone(iv):
    bands = [list(b) for b in col_iv.FLOORPLAN]
    k = next(i for i, b in enumerate(bands) if b[0][0] == "strip")
    bands[k].append(("tie", (), None, 0, 1))
    plan = SimpleNamespace(**{k: getattr(col_iv, k) for k in ("CELL", "SCHEMATIC", "SUBSTRATE", "ISLAND_OF", "LATCH_UP")},
                           FLOORPLAN=bands)
    with pytest.raises(LayoutError, match=r"a ptap strip shares its band with tie_\d+_1; it goes in a band of its own"):
        generate.build(plan, IV_SIZES, iv[0])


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
    assert len(ring) == 5      # four sides and the strip
    for i in ring:
        i.delete()
    out = tmp_path / "noring.gds"
    ly.write(str(out))
    findings, _ = check.check(out, "col_iv", spice)
    assert findings[0] == "guard ring: no closed ptap ring (Activ under pSD, outside the n-wells) in col_iv"


def test_iv_without_its_strip(iv, tmp_path):
    """The drawn cell with the ptap strip under its load taken out: the load's middle is over LU.b's
    20 um from every tie, by the hand figure of the generator's test."""
    spice, _, _, gds = iv
    far = _load_row_by_hand(generate.build(_plan(latch_up=False), IV_SIZES, spice))
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("col_iv")
    ring = [i for i in top.each_inst() if i.cell.name.startswith("ptap1") and i.bbox().width() > 10000]
    strip = [i for i in ring if top.bbox().bottom + 1000 < i.bbox().bottom and i.bbox().top < top.bbox().top - 1000]
    assert len(ring) == 3 and len(strip) == 1      # the bottom and top sides, and the strip
    strip[0].delete()
    out = tmp_path / "nostrip.gds"
    ly.write(str(out))
    findings, _ = check.check(out, "col_iv", spice)
    assert findings and all(f.startswith("latch-up: n+ Activ at (") for f in findings), findings
    lies = [float(re.search(r"lies ([\d.]+) um", f)[1]) * 1000 for f in findings]
    assert max(lies) == pytest.approx(far, abs=1.5)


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
