"""The laygo2 technology, the JSON export and the KLayout drawing script, on a two-device case."""
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

import pya  # KLayout's Python module: a missing one fails the tests, never skips them

from thalamsize.layout import draw_klayout, export, pcells, tech  # noqa: E402
from thalamsize.layout.builder import CellBuilder  # noqa: E402

DRAW = Path(draw_klayout.__file__)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def test_the_kit_is_there():
    assert (KIT / "python" / "sg13g2_pycell_lib").is_dir(), f"the kit's PCell library is missing under {KIT}"


def two_devices():
    """An nmosHV (2 fingers) and a pmosHV, drains joined on Metal2, gates on Metal3, labelled."""
    c = CellBuilder("two_dev")
    n = c.instance("nmosHV", pcells.mos_params(1000, 500, 2), 0, 0, "MN")
    p = c.instance("pmosHV", pcells.mos_params(1000, 500, 1), 4000, 0, "MP")
    gn, gp = pcells.mos("nmosHV", 1000, 500, 2), pcells.mos("pmosHV", 1000, 500, 1)
    dn = (gn.strips[1][0] + gn.strips[1][2]) // 2          # nMOS drain: the middle strip
    dp = 4000 + (gp.strips[1][0] + gp.strips[1][2]) // 2   # pMOS drain: its right strip
    y = -820                                                 # a routing_23 row (2 x 410 nm)
    rg = c.grids["routing_23"]
    assert rg.abs2phy[[0, -2]][1] == y
    for x in (dn, dp):
        c.rect("Metal1", (x - 80, y - tech.VIA_EXT, x + 80, 100), "OUT")
        c.via("via1", x, y, "OUT")
    c.rect("Metal2", (dn - tech.VIA_EXT, y - 100, dp + tech.VIA_EXT, y + 100), "OUT")
    # Metal3 column by laygo2's own router, Via2 at its ends
    wires = c.dsn.route(grid=rg, mn=[[5, -4], [5, -1]], via_tag=[True, True])
    assert len(wires) == 3
    c.label("OUT", "Metal2", dn, y)
    c.label("IN", "Metal3", rg.abs2phy[[5, -4]][0], rg.abs2phy[[5, -4]][1])
    return c


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    d = tmp_path_factory.mktemp("two_dev")
    c = two_devices()
    path = export.write(c.dsn, d / "two_dev.json", boundary=(0, -2000, 6000, 2000))
    return d, path, json.loads(path.read_text())


def test_export_holds_instances_rects_and_labels(exported):
    _, _, data = exported
    assert data["format"] == "thalamsize-layout-1" and data["cell"] == "two_dev"
    cells = sorted((i["cell"], i["library"], tuple(sorted(i["params"].items()))) for i in data["instances"])
    assert cells == [("nmosHV", "SG13_dev", (("l", "0.5u"), ("ng", "2"), ("w", "2u"))),
                     ("pmosHV", "SG13_dev", (("l", "0.5u"), ("ng", "1"), ("w", "1u")))]
    assert all(isinstance(v, str) for i in data["instances"] for v in i["params"].values())
    layers = {}
    for r in data["rects"]:
        layers.setdefault(tuple(r["gds"]), []).append(r["box"])
    assert len(layers[(19, 0)]) == 2            # two Via1 cuts
    assert len(layers[(29, 0)]) == 2            # two Via2 cuts (the laygo2 route's ends)
    assert all(b[2] - b[0] == 190 and b[3] - b[1] == 190 for b in layers[(19, 0)] + layers[(29, 0)])
    m3 = layers[(30, 0)]
    assert any(b[2] - b[0] == tech.M3_WIDTH for b in m3)
    assert {(t["text"], tuple(t["gds"])) for t in data["labels"]} == {("OUT", (10, 25)), ("IN", (30, 25))}
    assert data["boundary"] == [0, -2000, 6000, 2000]


def test_export_refuses_numbers_as_pcell_parameters():
    c = CellBuilder("bad")
    inst = c.templates["nmosHV"].generate(name="M0", params={"w": 1e-6, "l": "0.5u", "ng": "1"})
    c.dsn.append(inst)
    with pytest.raises(export.ExportError, match="not strings"):
        export.to_dict(c.dsn)


def _shapes(path):
    """{(layer, datatype): flattened, merged region} of the top cell, and its texts."""
    ly = pya.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    out, texts = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = pya.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r.merged()
        for s in top.shapes(li).each(pya.Shapes.STexts):
            texts.add((info.layer, info.datatype, s.text.string, s.text.x, s.text.y))
    return out, texts


def test_drawn_json_matches_export(exported):
    """The module drawing holds each exported rect and label, and the PCells' own shapes."""
    d, path, data = exported
    gds = d / "module.gds"
    draw_klayout.draw(str(path), str(gds))
    shapes, texts = _shapes(gds)
    for r in data["rects"]:
        box = pya.Region(pya.Box(*r["box"]))
        assert (box - shapes[tuple(r["gds"])]).is_empty(), r
    assert {(t["gds"][0], t["gds"][1], t["text"], *t["xy"]) for t in data["labels"]} <= texts
    gates = shapes[(5, 0)]
    # three fingers, 0.5 um long
    channel = (gates & shapes[(1, 0)]).merged()
    assert channel.count() == 3
    assert all(p.bbox().width() == 500 for p in channel.each())
    assert (31, 0) in shapes and (44, 0) in shapes      # the pmosHV's well and the thick oxide


def test_binary_and_module_draw_the_same(exported):
    assert shutil.which("klayout"), "the klayout binary is not on PATH"
    d, path, _ = exported
    a, b = d / "module.gds", d / "binary.gds"
    draw_klayout.draw(str(path), str(a))
    env = dict(os.environ, KLAYOUT_PATH=str(KIT))
    run = subprocess.run(["klayout", "-zz", "-r", str(DRAW), "-rd", f"input={path}", "-rd", f"output={b}"],
                         env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    sa, ta = _shapes(a)
    sb, tb = _shapes(b)
    assert set(sa) == set(sb)
    for layer in sa:
        assert (sa[layer] ^ sb[layer]).is_empty(), f"layer {layer} differs"
    assert ta == tb


def test_draw_refuses_a_missing_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        draw_klayout.draw(str(tmp_path / "none.json"), str(tmp_path / "x.gds"))
    assert not (tmp_path / "x.gds").exists()


def test_draw_refuses_garbled_input(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"format": "thalamsize-layout-1", "cell": "x", "instances": [')
    with pytest.raises(json.JSONDecodeError):
        draw_klayout.draw(str(bad), str(tmp_path / "x.gds"))
    other = tmp_path / "other.json"
    other.write_text('{"format": "nokit-layout", "cell": "x"}')
    with pytest.raises(RuntimeError, match="not a thalamsize layout export"):
        draw_klayout.draw(str(other), str(tmp_path / "x.gds"))
    assert not (tmp_path / "x.gds").exists()


def test_draw_refuses_an_unknown_pcell(exported, tmp_path):
    _, path, data = exported
    data = json.loads(json.dumps(data))
    data["instances"][0]["cell"] = "nokitMOS"
    p = tmp_path / "unknown.json"
    p.write_text(json.dumps(data))
    with pytest.raises(RuntimeError, match="has no PCell nokitMOS"):
        draw_klayout.draw(str(p), str(tmp_path / "x.gds"))


def test_binary_run_fails_on_a_missing_input(tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=str(KIT))
    run = subprocess.run(["klayout", "-zz", "-r", str(DRAW), "-rd", f"input={tmp_path / 'none.json'}",
                          "-rd", f"output={tmp_path / 'x.gds'}"], env=env, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert not (tmp_path / "x.gds").exists()
