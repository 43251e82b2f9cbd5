"""col_bias's layout generator."""
import dataclasses
import json

import pytest

from thalamsize import netlist, sizes
from thalamsize.layout import col_bias, export, generate, pcells, rows
from thalamsize.layout.builder import LayoutError
from thalamsize.layout.rows import MosGroup, ResistorGroup, interdigitated
from thalamsize.layout.tech import RULE

from conftest import ROOT, SIZES, SPEC, drawn_texts, laid_out, set_device

BIAS_SIZES = ROOT / "design" / "bias.sizes.toml"


def _nm(um):
    return round(um * 1000)


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    spice, js, _ = laid_out(tmp_path_factory.mktemp("bias"), "col_bias", BIAS_SIZES)
    return spice, json.loads(js.read_text()), js


def _floorplan(spice):
    dev = sizes.load(BIAS_SIZES, schematic=col_bias.SCHEMATIC)
    return generate.floorplan(col_bias, dev, generate.Netlist(spice, "col_bias"))


# floorplan from the committed sizes


def test_every_device_is_drawn_at_its_committed_size(bias):
    _, data, _ = bias
    dev = sizes.load(BIAS_SIZES, schematic=col_bias.SCHEMATIC)
    rb = dev["RB"]
    res = [i for i in data["instances"] if i["cell"] == "rhigh"]
    assert [r["params"] for r in res] == [{"b": str(rb.b), "l": netlist.um(rb.l), "ps": netlist.um(rb.ps),
                                           "w": netlist.um(rb.w)}]
    mos = [i for i in data["instances"] if i["cell"] in ("nmosHV", "pmosHV")]
    units = {(d.kind, _nm(d.wf), _nm(d.l)) for d in dev.values() if d.kind != "rhigh"}
    for i in mos:
        p = i["params"]
        kind = {"nmosHV": "nmos", "pmosHV": "pmos"}[i["cell"]]
        assert (kind, _nm(float(p["w"][:-1])) // int(p["ng"]), _nm(float(p["l"][:-1]))) in units, i
    # every finger, and a dummy at each end of each mirror row (four nMOS rows, two pMOS rows)
    drawn = sum(int(i["params"]["ng"]) for i in mos)
    assert drawn == sum(d.nf for d in dev.values() if d.kind != "rhigh") + 2 * 6


@pytest.mark.parametrize("rb", [{"l": 0.96, "b": 1}, {"l": 40, "b": 15}, {"l": 10, "b": 31}, {"w": 1, "ps": 0.39}])
def test_the_resistor_follows_its_sizes(tmp_path, rb):
    """RB at the loader's bounds and beyond the committed size: drawn as sized, over the substrate."""
    s = tmp_path / "bias.sizes.toml"
    s.write_text(set_device(BIAS_SIZES.read_text(), "RB", **rb))
    netlist.render_all(SIZES, SPEC, tmp_path / "build", bias_sizes=s)
    data = json.loads(generate.main(s, tmp_path / "layout", netlist_path=tmp_path / "build" / "cells" / "col_bias.spice",
                                    cell="col_bias")[0].read_text())
    dev = sizes.load(s, schematic=col_bias.SCHEMATIC)["RB"]
    (inst,) = [i for i in data["instances"] if i["cell"] == "rhigh"]
    assert inst["params"] == {"b": str(dev.b), "l": netlist.um(dev.l), "ps": netlist.um(dev.ps), "w": netlist.um(dev.w)}
    body = pcells.resistor("rhigh", _nm(dev.w), _nm(dev.l), dev.b, _nm(dev.ps)).body
    x, y = inst["xy"]
    wells = [r["box"] for r in data["rects"] if r["layer"] == "NWell"]
    assert all(w[1] > y + body[3] or w[3] < y + body[1] or w[0] > x + body[2] or w[2] < x + body[0] for w in wells)


def test_port_labels_sit_on_their_nets(bias):
    spice, data, _ = bias
    ports, _ = netlist.read_subckt(spice, "col_bias")
    assert [t["text"] for t in data["labels"]] == ports == ["VDDPH", "VSS", "VBP"]
    for t in data["labels"]:
        x, y = t["xy"]
        assert any(r["layer"] == t["layer"] and r["net"] == t["text"] and r["box"][0] <= x <= r["box"][2]
                   and r["box"][1] <= y <= r["box"][3] for r in data["rects"]), t
        assert t["purpose"] == "text" and t["gds"][1] == 25


def test_vbp_reaches_the_left_edge(bias):
    """The array's tiles take VBP at the cell's left edge, on Metal2."""
    _, data, _ = bias
    x0 = data["boundary"][0]
    assert any(r["net"] == "VBP" and r["layer"] == "Metal2" and r["box"][0] == x0 for r in data["rects"])
    at = {t["text"]: t for t in data["labels"]}
    assert at["VBP"]["layer"] == "Metal2" and at["VBP"]["xy"][0] < x0 + 1000


def test_the_resistor_rises_beside_the_nmos_rows_and_stays_off_the_well(bias):
    spice, data, _ = bias
    bands = generate.build(col_bias, BIAS_SIZES, spice).router.bands
    placed = [(g, x, b) for b in bands for g, x in zip(b.groups, b.xs)]
    (rb, rx, rband), = [(g, x, b) for g, x, b in placed if isinstance(g, ResistorGroup)]
    top = rband.yb + rb.height
    beside = [(g, x) for g, x, b in placed if g.island is None and b is not rband and b.yb < top]
    assert len(beside) >= 3                                  # it reaches up past three nMOS rows
    assert all(x + g.width < rx for g, x in beside)
    wells = [r["box"] for r in data["rects"] if r["layer"] == "NWell"]
    assert wells and all(w[1] > top for w in wells)


def test_the_pairs_are_matched_groups_with_tied_dummies(bias):
    spice, _, _ = bias
    fp = _floorplan(spice)
    mirrors = [g for b in fp.bands for g in b.groups if isinstance(g, MosGroup) and g.fingers[0].dummy]
    by_rail = {}
    for g in mirrors:
        assert g.fingers[-1].dummy and not any(f.dummy for f in g.fingers[1:-1])
        by_rail.setdefault(g.fingers[0].gate, []).append([f.dev for f in g.fingers[1:-1]])
    # the nMOS pair: four alike rows, MBN1 among MBN2, each row a palindrome
    n = by_rail["VSS"]
    assert n == [["MBN2", "MBN2", "MBN1", "MBN2", "MBN2"]] * 4
    assert sorted(by_rail["VDDPH"]) == [["MBP1", "MBP2"], ["MBS1"]]


def test_the_drawn_cell_labels_every_port_on_metal(bias, tmp_path):
    spice, _, path = bias
    texts = drawn_texts(path, "col_bias", tmp_path)
    assert set(texts) == {"VDDPH", "VSS", "VBP"}
    assert all(v <= {(8, 25), (10, 25), (30, 25)} for v in texts.values()), texts


# resistor group


def _rb(**change):
    rb = sizes.load(BIAS_SIZES, schematic=col_bias.SCHEMATIC)["RB"]
    return dataclasses.replace(rb, **change)


def _group(rb, nets=("NR", "VSS")):
    return rows.resistors(("RB",), {"RB": rb}, {"RB": {"plus": nets[0], "minus": nets[1], "b": "VSS"}},
                          None, 0, 1)[0]


@pytest.mark.parametrize("b", [4, 16])
def test_an_even_b_at_ps_of_04_um_or_more_is_refused(b):
    for ps in (0.4, 0.5):
        with pytest.raises(LayoutError, match=rf"RB: rhigh with an even b \({b}\) at ps {ps:g} um: "
                                              r"the kit's PCell draws it broken at ps 0.4 um or more"):
            _group(_rb(b=b, ps=ps))


def test_an_odd_b_at_ps_of_04_um_and_an_even_b_are_refused():
    with pytest.raises(LayoutError, match=r"notches its heads' pSD and EXTBlock \(pSD.b, EXTB.b\)"):
        _group(_rb(ps=0.4))
    with pytest.raises(LayoutError, match=r"even b \(16\) has a head at each end"):
        _group(_rb(b=16))


def test_a_resistor_in_a_well_is_refused():
    with pytest.raises(LayoutError, match="in well island nw_ph"):
        rows.resistors(("RB",), {"RB": _rb()}, {"RB": {"plus": "NR", "minus": "VSS", "b": "VSS"}}, "nw_ph", 0, 1)


def test_the_groups_terminals_are_the_pcells_heads():
    """The heads read here straight from the kit's PCell, apart from thalamsize.layout.pcells."""
    pya = pcells.load_library()
    rb = _rb()
    g = _group(rb)
    params = {"w": netlist.um(rb.w), "l": netlist.um(rb.l), "b": str(rb.b), "ps": netlist.um(rb.ps)}
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    cell = ly.create_cell("rhigh", "SG13_dev", params)
    m1 = pya.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
    heads = sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in m1.each())
    body = pya.Region(cell.begin_shapes_rec(ly.layer(128, 0))).bbox()
    assert len(heads) == 2 and all(h[3] <= body.bottom for h in heads)   # odd b: both at the bottom
    x0, yb = 5000, -20000
    ox, oy = x0 - g.keep[0], yb - g.keep[1]
    terms = g.terms(x0, yb)
    assert [(t.net, t.x, t.y_top) for t in terms] == [
        ("NR", ox + (heads[0][0] + heads[0][2]) // 2, oy + heads[0][3]),
        ("VSS", ox + (heads[1][0] + heads[1][2]) // 2, oy + heads[1][3])]
    # flipped, the first terminal is on the right head
    assert [t.net for t in rows.resistors(("RB",), {"RB": rb}, {"RB": {"plus": "NR", "minus": "VSS", "b": "VSS"}},
                                           None, 0, 1, flip=True)[0].terms(0, 0)] == ["VSS", "NR"]
    # the drawn instance puts the PCell's origin where the terms say
    c = export.to_dict(_emitted(g, x0, yb))
    (inst,) = c["instances"]
    assert inst["cell"] == "rhigh" and inst["xy"] == [ox, oy] and inst["params"] == params


def _emitted(g, x0, yb):
    from thalamsize.layout.builder import CellBuilder
    cell = CellBuilder("rb")
    g.emit(cell, x0, yb)
    return cell.dsn


def test_the_resistors_box_holds_the_spacing_the_rules_ask():
    """Activ 0.4 um off the body (Sal.d over the SalBlock), a tie's Activ 0.54 um (EXTB.c over the
    EXTBlock and the tie's pSD), an nMOS gate 0.58 um (pSD.j1 over the pSD): what the probe of the
    kit's rhigh found by DRC for the first two."""
    g = _group(_rb())
    body, keep = g.geom.body, g.keep
    sides = [body[0] - keep[0], keep[2] - body[2], keep[3] - body[3]]
    salblock, extblock, psd = (g.geom.layers[k] for k in ("SalBlock", "EXTBlock", "pSD"))
    assert min(sides) >= body[0] - salblock[0] + RULE["Sal.d"] == 400
    assert min(sides) >= body[0] - extblock[0] + RULE["EXTB.c"] + 30 == 540
    assert min(sides) >= body[0] - psd[0] + RULE["pSD.j1"] == 580
    # below, the heads and their EXTBlock and pSD sit inside the box too
    assert keep[1] <= min(extblock[1], psd[1]) - RULE["pSD.j1"]
    assert g.width == keep[2] - keep[0] and g.height == keep[3] - keep[1]


# degenerated pair


def _centroid(order):
    pts = {}
    for y, row in enumerate(order):
        for x, d in enumerate(row):
            pts.setdefault(d, []).append((x, y))
    return {d: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for d, v in pts.items()}


@pytest.mark.parametrize("counts,rows_", [({"A": 4, "B": 16}, 4), ({"A": 4, "B": 16}, 2), ({"A": 4, "B": 16}, 1),
                                          ({"A": 2, "B": 6}, 2), ({"A": 2, "B": 6}, 1), ({"A": 6, "B": 10}, 2)])
def test_interdigitated_orders_share_one_centroid_and_spread_the_fewer(counts, rows_):
    out = interdigitated(counts, rows_)
    assert len(out) == rows_ and all(r in (out[0], out[0][::-1]) for r in out)
    assert sorted(d for r in out for d in r) == sorted(d for d, n in counts.items() for _ in range(n))
    assert len(set(_centroid(out).values())) == 1
    row = out[0]
    a = [i for i, d in enumerate(row) if d == "A"]
    if len(a) > 1 and len(row) > len(a) + 2:
        assert 0 not in a and len(row) - 1 not in a          # the fewer are not at the row's ends
        assert all(j - i > 1 for i, j in zip(a, a[1:]))       # nor side by side


def test_interdigitated_falls_back_to_one_row_when_a_count_does_not_divide():
    assert interdigitated({"A": 3, "B": 12}, 2)[1] == []


def test_a_pair_on_two_rails_without_one_diode_is_refused(tmp_path, bias):
    spice, _, _ = bias
    text = spice.read_text().replace("XMBN1 NX NX VSS VSS", "XMBN1 NY NX VSS VSS")
    bad = tmp_path / "col_bias.spice"
    bad.write_text(text)
    with pytest.raises(LayoutError, match=r"mirror MBN1/MBN2: sources on \['NR', 'VSS'\], and no one diode"):
        _floorplan(bad)
