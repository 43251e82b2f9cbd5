"""The project's own layout check (thalamsize.layout.check): guard ring, latch-up and mirror dummies."""
import json
import re

import klayout.db as db
import pytest

from thalamsize import netlist, sizes
from thalamsize.layout import check, generate, latchup
from thalamsize.layout.check import Mos

from conftest import SIZES, SPEC, laid_out

# guard-ring rule on drawn regions (nm)

OUT, T = 20000, 780          # a 20 um ring, 0.78 um wide (the ptap1 width of the tile)
C, PITCH = 160, 340          # contacts 0.16 um at 0.34 um


def _frame(t=T, size=OUT):
    return db.Region(db.Box(0, 0, size, size)) - db.Region(db.Box(t, t, size - t, size - t))


def _contacts(skip=None):
    """Contacts along the ring's centre line, every PITCH; `skip` = (side, lo, hi): none whose
    extent along the bottom side overlaps lo..hi."""
    r = db.Region()
    mid = T // 2
    n = (OUT - T) // PITCH
    for i in range(n + 1):
        a = T // 2 - C // 2 + i * (OUT - T) // n
        for box in (db.Box(a, mid - C // 2, a + C, mid + C // 2), db.Box(a, OUT - mid - C // 2, a + C, OUT - mid + C // 2),
                    db.Box(mid - C // 2, a, mid + C // 2, a + C), db.Box(OUT - mid - C // 2, a, OUT - mid + C // 2, a + C)):
            if skip and box.bottom == mid - C // 2 and box.right > skip[0] and box.left < skip[1]:
                continue
            r.insert(box)
    return r.merged()


def _layers(**change):
    activ = _frame() + db.Region(db.Box(5000, 5000, 8000, 6000))     # the ring and one device inside
    r = {"Activ": activ, "pSD": _frame().sized(30), "NWell": db.Region(), "GatPoly": db.Region(),
         "Cont": _contacts(), "Metal1": _frame(t=T - 100).moved(50, 50) & _frame()}
    r.update(change)
    return {k: v.merged() for k, v in r.items()}


def _vss(x, y):
    return "VSS"


def _cut(region, x0, width, vertical=False):
    """The region with a slot `width` nm wide across the ring's bottom side at x0."""
    slot = db.Box(x0, -10, x0 + width, T + 10)
    return region - db.Region(slot)


def test_clean_ring_has_no_finding():
    assert check.ring_findings(_layers(), _vss, "VSS", "t") == []


def test_smallest_gap_in_activ_breaks_the_ring():
    f = check.ring_findings(_layers(Activ=_cut(_layers()["Activ"], 9000, 1)), _vss, "VSS", "t")
    assert f and f[0].startswith("guard ring: no closed ptap ring")


def test_gap_in_psd_only_is_named():
    f = check.ring_findings(_layers(pSD=_cut(_frame().sized(30), 9000, 1)), _vss, "VSS", "t")
    assert len(f) == 1 and "pSD leaves a gap" in f[0]


def test_gap_in_metal1_only():
    m1 = _layers()["Metal1"]
    f = check.ring_findings(_layers(Metal1=_cut(m1, 9000, 1)), _vss, "VSS", "t")
    assert f == ["guard ring: its Metal1 is not closed over it"]


def test_contact_gap_at_the_limit_passes_and_just_past_fails():
    # bottom-side contacts taken out between two that stay, gap edge to edge
    base = _contacts()
    bottom = sorted(b.bbox().left for b in base.each() if b.bbox().bottom == T // 2 - C // 2 and 2000 < b.bbox().left < 6000)
    left_edge = bottom[0] + C

    def with_gap(gap):
        r = db.Region()
        for p in base.each():
            b = p.bbox()
            if b.bottom == T // 2 - C // 2 and left_edge - C < b.left < left_edge + gap + 2 * PITCH:
                continue
            r.insert(p)
        r.insert(db.Box(left_edge + gap, T // 2 - C // 2, left_edge + gap + C, T // 2 + C // 2))
        return r.merged()

    assert check.ring_findings(_layers(Cont=with_gap(check.MAX_CONTACT_GAP)), _vss, "VSS", "t") == []
    f = check.ring_findings(_layers(Cont=with_gap(check.MAX_CONTACT_GAP + 10)), _vss, "VSS", "t")
    assert f == ["guard ring: its contacts leave a gap of more than 1 um along it"]


def test_activ_outside_the_ring():
    activ = _layers()["Activ"] + db.Region(db.Box(OUT + 2000, 0, OUT + 3000, 1000))
    f = check.ring_findings(_layers(Activ=activ), _vss, "VSS", "t")
    assert f == ["guard ring: 1 Activ shape(s) outside it, the first near (22, 0) um"]


def test_ring_on_another_net():
    f = check.ring_findings(_layers(), lambda x, y: "VDD", "VSS", "t")
    assert f == ["guard ring: on net VDD, not VSS"]


def test_no_activ_at_all_fails():
    f = check.ring_findings(_layers(Activ=db.Region()), _vss, "VSS", "t")
    assert f == ["guard ring: t has no Activ"]


@pytest.mark.parametrize("inner_first", [True, False])
def test_of_two_rings_the_one_around_everything_is_judged(inner_first):
    """An inner ring around part of the cell and the outer ring around all of it, drawn in either
    order: the outer is the guard ring and nothing lies outside it."""
    inner = _frame(t=T, size=6000).moved(4000, 4000)
    outer = _frame()
    device = db.Region(db.Box(12000, 12000, 14000, 13000))
    activ = (inner + outer if inner_first else outer + inner) + device
    psd = (inner + outer).sized(30)
    m1 = (inner + outer)
    cont = _contacts()
    f = check.ring_findings(_layers(Activ=activ, pSD=psd, Metal1=m1, Cont=cont), _vss, "VSS", "t")
    assert f == []


# latch-up rule (LU.b) on drawn regions (nm)

def _latch(nact, ptap):
    """Regions of n+ Activ boxes and ptap boxes (Activ under pSD), nothing in an n-well."""
    activ = db.Region()
    for b in nact + ptap:
        activ.insert(db.Box(*b))
    psd = db.Region()
    for b in ptap:
        psd.insert(db.Box(*b).enlarged(30, 30))
    r = {"Activ": activ, "pSD": psd, "NWell": db.Region(), "nSD_block": db.Region()}
    return {k: v.merged() for k, v in r.items()}


def _between(gap, h=2000):
    """Two ptap columns `gap` apart, and an n+ Activ strip across the gap between them, 0.5 um
    from each: each part of it is within gap / 2 of one, by hand."""
    ptap = [(-780, 0, 0, h), (gap, 0, gap + 780, h)]
    return _latch([(500, 0, gap - 500, h)], ptap)


def test_farthest_part_by_hand():
    assert latchup.farthest((500, 0, 43220, 2000), [(-780, 0, 0, 2000), (43720, 0, 44500, 2000)])[:2] == \
        pytest.approx((21860, 21860), abs=latchup.TOL)
    # a 3-4-5 triangle to the far corner, either axis
    assert latchup.farthest((0, 0, 3000, 4000), [(-10, -10, 0, 0)])[0] == pytest.approx(5000, abs=latchup.TOL)
    assert latchup.farthest((0, 0, 4000, 3000), [(-10, -10, 0, 0)])[2] == (4000, 3000)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_nearest_tie_counts_whatever_the_order(reverse):
    ties = [(-780, 0, 0, 2000), (30000, 0, 30780, 2000)]
    lo, _, at = latchup.farthest((500, 0, 29500, 2000), ties[::-1] if reverse else ties)
    assert lo == pytest.approx(15000, abs=latchup.TOL) and at[0] == pytest.approx(15000, abs=2)


def test_latch_up_just_within_passes_and_just_past_fails():
    assert check.latchup_findings(_between(2 * 19995)) == ([], pytest.approx(19995, abs=latchup.TOL))
    f, worst = check.latchup_findings(_between(2 * 20005))
    assert worst == pytest.approx(20005, abs=latchup.TOL)
    # every part of the line x = 20.005 um is as far: y is any on it
    assert len(f) == 1 and re.fullmatch(r"latch-up: n\+ Activ at \(20\.005, [012]\.\d{3}\) um lies 20\.005 um from "
                                        r"every substrate tie, over LU.b's 20 um", f[0]), f


def test_latch_up_at_the_limit_is_not_shown_within():
    f, _ = check.latchup_findings(_between(2 * 20000))
    assert len(f) == 1 and "may lie up to 20.00" in f[0] and "(not shown within 1 nm)" in f[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_farthest_of_two_is_the_figure(reverse):
    """Two n+ strips between the same ties, one 1 um and one 3 um from the nearer: the worse one,
    drawn first or second, is the figure."""
    nact = [(500, 0, 2000, 2000), (500, 10000, 6000, 12000)]
    f, worst = check.latchup_findings(_latch(nact[::-1] if reverse else nact, [(-780, -5000, 0, 20000)]))
    assert f == [] and worst == pytest.approx(6000, abs=latchup.TOL)


def test_an_nsd_block_or_a_well_is_no_n_plus_activ():
    r = _between(60000)
    r["nSD_block"] = db.Region(db.Box(0, -100, 60000, 2100))
    assert check.latchup_findings(r) == ([], None)
    r = _between(60000)
    r["NWell"] = db.Region(db.Box(0, -100, 60000, 2100))
    assert check.latchup_findings(r) == ([], None)


def test_n_plus_activ_without_any_tie_fails():
    f, worst = check.latchup_findings(_latch([(0, 0, 1000, 1000)], []))
    assert f == ["latch-up: n+ Activ outside the n-wells and no substrate tie (LU.b)"] and worst is None


def test_a_slanted_shape_cannot_be_measured():
    r = _between(10000)
    r["Activ"] = (r["Activ"] + db.Region(db.Polygon([db.Point(3000, 5000), db.Point(4000, 5000),
                                                       db.Point(3500, 6000)]))).merged()
    with pytest.raises(check.CheckError, match=r"n\+ Activ near \(3, 5\) um is not rectilinear"):
        check.latchup_findings(r)
    with pytest.raises(ValueError, match="corners swapped"):
        latchup.farthest((10, 0, 0, 10), [(0, 0, 1, 1)])
    with pytest.raises(ValueError, match="no substrate tie"):
        latchup.farthest((0, 0, 10, 10), [])


# dummy rule on device lists (nm)

W, L, STEP = 1500, 3000, 3380     # the tile's mirror finger and its pitch across a shared strip


def _row(y=0, left=True, right=True, **dummy):
    """A mirror row: a dummy, the diode A (gate G, drain G), B (drain OUT), a dummy; rail VSS."""
    out = []
    if left:
        out.append(Mos("nmos", 0, y, dummy.get("w", W), dummy.get("l", L), "VSS", "VSS", "VSS"))
    out += [Mos("nmos", STEP, y, W, L, "G", "VSS", "G"), Mos("nmos", 2 * STEP, y, W, L, "G", "VSS", "OUT")]
    if right:
        x = 3 * STEP + dummy.get("shift", 0)
        out.append(Mos("nmos", x, y, W, L, dummy.get("g", "VSS"), "VSS", "VSS"))
    return out


def test_clean_rows_have_no_finding():
    f, rows = check.dummy_findings(_row(0) + _row(-5000))
    assert f == [] and rows == 2


@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_end_dummy(side):
    f, _ = check.dummy_findings(_row(left=side != "left", right=side != "right"))
    assert f == [f"dummies: nmos mirror (gate G, rail VSS), row at y = 0 um has no dummy at its {side} end"]


def test_dummy_of_the_wrong_length_and_width():
    f, _ = check.dummy_findings(_row(l=L - 10))
    assert f == ["dummies: nmos mirror (gate G, rail VSS), row at y = 0 um: the dummy at its left end has "
                 "W 1.5 um, L 2.99 um, not the end finger's W 1.5 um, L 3 um"]
    f, _ = check.dummy_findings(_row(w=W + 10))
    assert len(f) == 1 and "W 1.51 um, L 3 um" in f[0]


def test_dummy_gate_off_the_rail():
    f, _ = check.dummy_findings(_row(g="VB"))
    assert len(f) == 1 and "no dummy at its right end" in f[0] and "gate VB" in f[0]


def test_dummy_gap_at_the_limit_passes_and_just_past_fails():
    base_gap = STEP - L                           # 0.38 um in the drawn rows
    ok = check.MAX_DUMMY_GAP - base_gap
    f, _ = check.dummy_findings(_row(shift=ok))
    assert f == []
    f, _ = check.dummy_findings(_row(shift=ok + 10))
    assert f == ["dummies: nmos mirror (gate G, rail VSS), row at y = 0 um: the dummy at its right end is "
                 "1.01 um from the end finger (at most 1 um)"]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_nearest_device_is_the_end(reverse):
    """A far dummy beyond a near non-dummy does not count; a near dummy with a far other device
    beyond it does; in either list order."""
    row = _row(right=False)
    near_other = Mos("nmos", 3 * STEP, 0, W, L, "X", "VSS", "Y")
    far_dummy = Mos("nmos", 5 * STEP, 0, W, L, "VSS", "VSS", "VSS")
    devs = row + [near_other, far_dummy]
    f, _ = check.dummy_findings(devs[::-1] if reverse else devs)
    assert len(f) == 1 and "no dummy at its right end" in f[0]
    near_dummy = Mos("nmos", 3 * STEP, 0, W, L, "VSS", "VSS", "VSS")
    far_other = Mos("nmos", 5 * STEP, 0, W, L, "X", "VSS", "Y")
    devs = row + [far_other, near_dummy]
    f, _ = check.dummy_findings(devs[::-1] if reverse else devs)
    assert f == []


def test_devices_of_another_row_are_not_neighbours():
    """A dummy in the row below, at the right x, is not this row's dummy."""
    row = _row(right=False)
    below = Mos("nmos", 3 * STEP, -W - 10, W, L, "VSS", "VSS", "VSS")
    f, _ = check.dummy_findings(row + [below])
    assert len(f) == 1 and "row at y = 0 um has no dummy at its right end" in f[0]


def test_what_counts_as_a_mirror():
    # a series link and a lone diode are not mirrors, a pMOS diode with one copy is
    link = [Mos("pmos", 0, 0, 500, 2000, "VG", "XL", "XM"), Mos("pmos", 2380, 0, 500, 2000, "VG", "XM", "XR")]
    diode = [Mos("nmos", 0, 9000, 1000, 1000, "A", "VSS", "A")]
    pair = [Mos("pmos", 0, 20000, W, L, "GP", "VDD", "GP"), Mos("pmos", STEP, 20000, W, L, "GP", "XL", "VDD")]
    assert list(check.mirrors(link + diode + pair)) == [("pmos", "GP", "VDD")]


# drawn col_tile


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    from thalamsize.layout import draw_klayout
    d = tmp_path_factory.mktemp("check")
    netlist.render_all(SIZES, SPEC, d / "build")
    spice = d / "build" / "cells" / "col_tile.spice"
    js = generate.main(SIZES, d / "layout", netlist_path=spice)[0]
    gds = d / "col_tile.gds"
    assert draw_klayout.draw(str(js), str(gds)) == "col_tile"
    return gds, spice


def _edited(gds, out, drop):
    """A copy of the GDS without the top cell's instances for which drop(cell name, bbox) is true."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("col_tile")
    gone = [i for i in top.each_inst() if drop(i.cell.name, i.bbox())]
    for i in gone:
        i.delete()
    ly.write(str(out))
    return len(gone)


def test_drawn_tile_is_clean(tile):
    gds, spice = tile
    findings, summary = check.check(gds, "col_tile", spice)
    assert findings == [], findings
    assert "2 mirrors in 4 rows" in summary


def test_drawn_tile_mirrors_and_sizes_against_the_schematic(tile):
    """From design/column.sizes.toml: MPD, MP2, MP3 at 2 fingers each on VDD (6), MN1, MN2 at 2
    fingers each on VSS (4), each finger drawn at its device's finger width and length."""
    gds, spice = tile
    dev = sizes.load(SIZES)
    assert {dev[n].nf for n in sizes.MIRRORS} == {2}
    want = {(round(dev[n].wf * 1000), round(dev[n].l * 1000)) for n in sizes.MIRRORS}
    assert check.schematic_mirrors(spice, "col_tile") == {("pmos", "VDD"): [6], ("nmos", "VSS"): [4]}
    ex = check.Extraction(*check.read(gds, "col_tile"))
    found = check.mirrors(ex.devices)
    assert sorted((k[0], k[2], len(v)) for k, v in found.items()) == [("nmos", "VSS", 4), ("pmos", "VDD", 6)]
    assert {(m.w, m.l) for v in found.values() for m in v} == want
    assert len(ex.devices) == 50     # 42 fingers and 8 dummies


def test_device_centres_are_on_their_gates(tile):
    gds, _ = tile
    ly, top = check.read(gds, "col_tile")
    ex = check.Extraction(ly, top)
    gates = (ex.regions["GatPoly"] & ex.regions["Activ"]).merged()
    for m in ex.devices:
        box = db.Region(db.Box(m.x - m.l // 2, m.y - m.w // 2, m.x + m.l // 2, m.y + m.w // 2))
        assert (box - gates).is_empty(), m


def test_tile_without_its_guard_ring(tile, tmp_path):
    gds, spice = tile
    out = tmp_path / "noring.gds"
    assert _edited(gds, out, lambda name, box: name.startswith("ptap1")) == 4
    findings, _ = check.check(out, "col_tile", spice)
    assert findings[0] == "guard ring: no closed ptap ring (Activ under pSD, outside the n-wells) in col_tile"


def test_tile_with_one_side_of_its_ring_gone(tile, tmp_path):
    gds, spice = tile
    out = tmp_path / "gap.gds"
    ly = db.Layout()
    ly.read(str(gds))
    lefts = sorted((i.bbox().left, i.bbox().height()) for i in ly.cell("col_tile").each_inst() if i.cell.name.startswith("ptap1"))
    x_left = lefts[0][0]
    assert _edited(gds, out, lambda name, box: name.startswith("ptap1") and box.left == x_left and box.height() > 10000) == 1
    findings, _ = check.check(out, "col_tile", spice)
    assert any(f.startswith("guard ring: no closed ptap ring") for f in findings)


def test_tile_without_one_end_dummy(tile, tmp_path):
    """The pMOS mirror's upper row ends, at its right, in a dummy drawn as a PCell of its own."""
    gds, spice = tile
    ex = check.Extraction(*check.read(gds, "col_tile"))
    mpd = sizes.load(SIZES)["MPD"]
    wf = round(mpd.wf * 1000)
    pm = [m for m in ex.devices if m.kind == "pmos" and m.dummy and m.w == wf]
    top_row = max(m.y for m in pm)
    right = max((m for m in pm if m.y == top_row), key=lambda m: m.x)
    out = tmp_path / "nodummy.gds"
    hit = _edited(gds, out, lambda name, box: name.startswith("pmosHV") and box.contains(db.Point(right.x, right.y))
                  and box.width() < round(mpd.l * 1000) + 2000)   # one finger: its gate and two strips
    assert hit == 1
    findings, _ = check.check(out, "col_tile", spice)
    # MP6, further right in the row, is named as the device beside its end
    assert len(findings) == 1
    assert findings[0].startswith(f"dummies: pmos mirror (gate {_gate(ex)}, rail VDD), "
                                  f"row at y = {top_row / 1000:g} um has no dummy at its right end: the MOS beside it")


def _gate(ex):
    return next(k[1] for k in check.mirrors(ex.devices) if k[0] == "pmos")


def test_unreadable_inputs_fail(tile, tmp_path):
    gds, spice = tile
    with pytest.raises(check.CheckError, match="no such GDS"):
        check.check(tmp_path / "none.gds", "col_tile", spice)
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    with pytest.raises(check.CheckError, match="not a readable GDS"):
        check.check(bad, "col_tile", spice)
    with pytest.raises(check.CheckError, match="no cell nocell"):
        check.check(gds, "nocell", spice)
    with pytest.raises(check.CheckError, match="no such schematic"):
        check.check(gds, "col_tile", tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(spice.read_text().replace("ng=2", "ng=two", 1))
    with pytest.raises(check.CheckError, match="ng=two is not a finger count"):
        check.check(gds, "col_tile", garbled)
    # no thick oxide; written without the PCells' context, which would rebuild them, thick oxide and
    # all, where the kit's library is loaded
    ly = db.Layout()
    ly.read(str(gds))
    ly.clear_layer(ly.find_layer(44, 0))
    thin = tmp_path / "thin.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    ly.write(str(thin), opts)
    with pytest.raises(check.CheckError, match="no shapes on layer.*ThickGateOx 44/0"):
        check.check(thin, "col_tile", spice)


def test_command_line_exit_status(tile, tmp_path, capsys):
    gds, spice = tile
    assert check.main([str(gds), "--schematic", str(spice)]) == 0
    assert "check-layout: clean:" in capsys.readouterr().out
    out = tmp_path / "noring.gds"
    _edited(gds, out, lambda name, box: name.startswith("ptap1"))
    assert check.main([str(out), "--schematic", str(spice)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("check-layout: guard ring: no closed ptap ring")
    assert check.main([str(tmp_path / "none.gds"), "--schematic", str(spice)]) == 2


# drawn col_bias

BIAS_SIZES = SIZES.parent / "bias.sizes.toml"


def test_a_degenerated_copy_is_one_of_its_mirror():
    """The diode A on VSS and its copy B whose source sits on a resistor (NR): one mirror on VSS."""
    devs = [Mos("nmos", 0, 0, W, L, "VSS", "VSS", "VSS"), Mos("nmos", STEP, 0, W, L, "G", "NR", "OUT"),
            Mos("nmos", 2 * STEP, 0, W, L, "G", "VSS", "G"), Mos("nmos", 3 * STEP, 0, W, L, "G", "NR", "OUT"),
            Mos("nmos", 4 * STEP, 0, W, L, "VSS", "VSS", "VSS")]
    assert {k: len(v) for k, v in check.mirrors(devs).items()} == {("nmos", "G", "VSS"): 3}
    f, rows = check.dummy_findings(devs)
    assert f == [] and rows == 1
    f, _ = check.dummy_findings(devs[:-1])
    assert f == ["dummies: nmos mirror (gate G, rail VSS), row at y = 0 um has no dummy at its right end"]


@pytest.fixture(scope="module")
def bias_cell(tmp_path_factory):
    spice, _, gds = laid_out(tmp_path_factory.mktemp("check_bias"), "col_bias", BIAS_SIZES, draw=True)
    return gds, spice


def _edited_cell(gds, out, cell, drop):
    ly = db.Layout()
    ly.read(str(gds))
    gone = [i for i in ly.cell(cell).each_inst() if drop(i.cell.name, i.bbox())]
    for i in gone:
        i.delete()
    ly.write(str(out))
    return len(gone)


def test_drawn_bias_is_clean(bias_cell):
    """From design/bias.sizes.toml: MBN1 (4 fingers) and MBN2 (16) on the gate NX, MBN2's source on RB;
    MBP2 the diode on VBP with MBP1 and MBS1 (one finger each) on VDDPH."""
    gds, spice = bias_cell
    dev = sizes.load(BIAS_SIZES, schematic=netlist.COL_BIAS_DEVICES)
    n = dev["MBN1"].nf + dev["MBN2"].nf
    assert check.schematic_mirrors(spice, "col_bias") == {("nmos", "VSS"): [n], ("pmos", "VDDPH"): [3]}
    findings, summary = check.check(gds, "col_bias", spice)
    assert findings == [], findings
    assert "2 mirrors in 6 rows" in summary


def test_bias_without_its_guard_ring(bias_cell, tmp_path):
    gds, spice = bias_cell
    out = tmp_path / "noring.gds"
    assert _edited_cell(gds, out, "col_bias", lambda name, box: name.startswith("ptap1")) == 4
    findings, _ = check.check(out, "col_bias", spice)
    assert findings[0] == "guard ring: no closed ptap ring (Activ under pSD, outside the n-wells) in col_bias"


def test_bias_without_one_end_dummy(bias_cell, tmp_path):
    """The nMOS pair's lowest row loses its left dummy, a PCell of its own beside an MBN2 finger."""
    gds, spice = bias_cell
    ex = check.Extraction(*check.read(gds, "col_bias"))
    (_, gate, _), pair = next((k, v) for k, v in check.mirrors(ex.devices).items() if k[0] == "nmos")
    low = min(m.y for m in pair)
    first = min((m for m in pair if m.y == low), key=lambda m: m.x)
    dummy = max((m for m in ex.devices if m.dummy and m.y == low and m.x < first.x), key=lambda m: m.x)
    out = tmp_path / "nodummy.gds"
    assert _edited_cell(gds, out, "col_bias", lambda name, box: name.startswith("nmosHV")
                        and box.contains(db.Point(dummy.x, dummy.y)) and box.width() < dummy.l + 2000) == 1
    findings, _ = check.check(out, "col_bias", spice)
    assert findings == [f"dummies: nmos mirror (gate {gate}, rail VSS), row at y = {low / 1000:g} um "
                        f"has no dummy at its left end"]
