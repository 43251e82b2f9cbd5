import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "column.sizes.toml"
# hand sizes of the one-point comparisons
HAND = ROOT / "tests" / "cases" / "column.hand.sizes.toml"
SPEC = ROOT / "spec" / "column.toml"
LIMITS = ROOT / "signoff" / "column.limits.toml"
CONFIG = ROOT / "signoff" / "column.toml"
# bias of the one-point comparisons (A), inside the window
BIAS = 50e-9


def drawn_texts(layout_json, cell: str, folder) -> dict:
    """Draw a generator's JSON into GDS under `folder` and return each text of the top cell with the
    set of (layer, datatype) it sits on."""
    import pya  # a missing KLayout module fails, never skips
    from thalamsize.layout import draw_klayout

    gds = Path(folder) / f"{cell}.gds"
    assert draw_klayout.draw(str(layout_json), str(gds)) == cell
    ly = pya.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    texts = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in top.shapes(li).each(pya.Shapes.STexts):
            texts.setdefault(sh.text.string, set()).add((info.layer, info.datatype))
    return texts


def fill(deck: str, values: dict) -> str:
    """A deck with its {name} placeholders filled; one left unfilled fails."""
    for k, v in values.items():
        deck = deck.replace("{" + k + "}", str(v))
    if "{" in deck:
        raise AssertionError(f"unfilled placeholder in the deck: {deck[deck.index('{'):][:30]}")
    return deck


def sim_ladder(folder, t, vsg_dark, vsg_bright, nf=None):
    """The 16-pixel ladder (tests/cases/ladder16.sp) at the tile's corner and sizes, GP at VDD less
    MPD's V_SG (V) of each half, nf replacing the link's fingers, run under `folder`: each pixel's
    output current I_MP3 - I_MN2 (A) and XS level (V), each required."""
    import numpy as np
    from thalamsize import spice
    from thalamsize.equations import link

    vals = dict(corner=t.corner.process, temp=f"{t.corner.temp:g}", vdd=f"{t.vdd:g}",
                vref=f"{t.cond['vref']:g}", vgp_dark=f"{t.vdd - vsg_dark:.9f}",
                vgp_bright=f"{t.vdd - vsg_bright:.9f}")
    for name in ("MP2", "MN1", "MP3", "MN2", "MP4A", "MP4B"):
        d = t.dev[name]
        ng = nf if (nf is not None and name in link.LINK) else d.nf
        vals.update({f"w_{name}": f"{d.wf * ng:g}", f"l_{name}": f"{d.l:g}", f"ng_{name}": ng})
    deck = (ROOT / "tests" / "cases" / "ladder16.sp").read_text()
    out = spice.values(spice.run(fill(deck, vals), Path(folder) / f"ladder_{nf}"))
    keys = [f"io{k}" for k in range(16)] + [f"vxs{k}" for k in range(16)]
    missing = [k for k in keys if k not in out]
    if missing:
        raise AssertionError(f"the ladder deck printed no {', '.join(missing)}")
    return np.array([out[f"io{k}"] for k in range(16)]), np.array([out[f"vxs{k}"] for k in range(16)])


def set_device(text: str, device: str, **keys) -> str:
    """Sizes-file text with keys of one device's table set (each value as TOML text); a key the
    table lacks is added."""
    block = re.search(rf"\[device\.{device}\]\n(.*?)(?=\n\[|\Z)", text, re.S)
    assert block, device
    body = block.group(1)
    for key, value in keys.items():
        if re.search(rf"^{key} = .*$", body, re.M):
            body = re.sub(rf"^{key} = .*$", f"{key} = {value}", body, flags=re.M)
        else:
            body += f"\n{key} = {value}"
    return text[:block.start(1)] + body + text[block.end(1):]


def sizes_copy(folder, device, key, value):
    """A copy of the committed sizes file in `folder` with one key of one device set to `value`."""
    p = Path(folder) / "sizes.toml"
    p.write_text(set_device(SIZES.read_text(), device, **{key: value}))
    return p


def spec_copy(folder, *edits, name: str = "spec.toml"):
    """A copy of the specification table in `folder`, its limits and sign-off files by absolute path,
    with (old, new) edits made."""
    text = SPEC.read_text()
    edits = (('limits = "signoff/column.limits.toml"', f'limits = "{LIMITS}"'),
             ('signoff = "signoff/column.toml"', f'signoff = "{CONFIG}"')) + edits
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    p = Path(folder) / name
    p.write_text(text)
    return p


def tt_tile(sizes_path, bias=BIAS):
    """The equation layer's tile at tt with the given sizes and bias (A)."""
    from thalamsize import equations as eq

    return eq.Tile.load(eq.read_corners(SPEC)["tt"], sizes_path, SPEC, ROOT / "build" / "tables", bias)


def rendered_cell(sizes_path, folder) -> str:
    """The col_tile subcircuit rendered from the given sizes into `folder`."""
    from thalamsize import netlist

    netlist.render_all(sizes_path, SPEC, folder)
    return (Path(folder) / "cells" / "col_tile.spice").read_text()


def col_tile_op(cell: str, dev: dict, cond: dict, iph: float, folder, vdd: float = 3.3,
                switch_on: bool = True, ibias: float = BIAS) -> dict:
    """The figures of col_tile at one operating point, tt, 27 C (tests/cases/col_tile_op.sp), each
    required."""
    from thalamsize import spice

    d = dev["MB1"]
    deck = (ROOT / "tests" / "cases" / "col_tile_op.sp").read_text()
    for key, value in dict(cell=cell, vdd=vdd, iph=iph, ibias=ibias, vref=cond["vref"],
                           wb=f"{d.w_total:g}", lb=f"{d.l:g}", ngb=d.nf,
                           vtrns=0 if switch_on else vdd).items():
        deck = deck.replace("{" + key + "}", str(value))
    out = spice.values(spice.run(deck, folder))
    for key in ("vc", "vgmn3", "i_mn3", "idd", "iout", "idd_sum", "gperr"):
        if key not in out:
            raise AssertionError(f"the operating-point deck printed no {key}")
    return out


@pytest.fixture
def root():
    return ROOT


@pytest.fixture(autouse=True)
def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def corners():
    from thalamsize.equations import read_corners
    return read_corners(SPEC)


def laid_out(folder, cell: str, sizes_path, draw: bool = False):
    """Render every cell's netlist under folder/build and lay out `cell` from `sizes_path`: its
    rendered netlist, its JSON placement and, with `draw`, its GDS (None without)."""
    from thalamsize import netlist
    from thalamsize.layout import draw_klayout, generate
    folder = Path(folder)
    netlist.render_all(SIZES, SPEC, folder / "build", bias_sizes=SIZES.parent / "bias.sizes.toml",
                       iv_sizes=SIZES.parent / "iv.sizes.toml")
    spice = folder / "build" / "cells" / f"{cell}.spice"
    js = generate.main(sizes_path, folder / "layout", netlist_path=spice, cell=cell)[0]
    gds = None
    if draw:
        gds = folder / f"{cell}.gds"
        assert draw_klayout.draw(str(js), str(gds)) == cell
    return spice, js, gds


def kit_header(corner) -> str:
    """The kit's libraries as signoff loads them at a tt, ss or ff corner: MOS and diode by the process,
    res and cap by the corner's res."""
    assert corner.process in ("tt", "ss", "ff"), f"{corner.name}: no diode corner for {corner.process}"
    return (f".lib cornerMOShv.lib mos_{corner.process}\n.lib cornerRES.lib res_{corner.res}\n"
            f".lib cornerCAP.lib cap_{corner.res}\n.lib cornerDIO.lib dio_{corner.process}\n"
            f".option gmin=1e-15\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")

# signoff's gmin, and a tight reltol for a behavioural stand-in's steps
STANDIN_OPTIONS = ".option gmin=1e-15 reltol=1e-6\n"
BIAS_STANDIN = """* behavioural stand-in for col_bias (a test fixture, never a cell)
.subckt col_bias VDDPH VSS VBP
Vsg VDDPH VBP 0.8
Rdd VDDPH VSS 33meg
.ends col_bias
"""


def array_standin_head(bench: str, n: int = 16) -> list[str]:
    """A col_array16 stand-in's first cards: its ports, each pixel's photocurrent as the voltage ipdK,
    the selected pixel's number as v(k) and its photocurrent as v(isel)."""
    lines = [
        f"* behavioural stand-in for col_array16 in the {bench} bench (a test fixture, never a cell)",
        ".subckt col_array16 VDD VDDPH VSS VTRNS VGATE VREF OUT " + " ".join(
            [f"PD{k}" for k in range(n)] + [f"SEL{k}" for k in range(n)] + [f"SELB{k}" for k in range(n)]),
    ]
    for k in range(n):
        lines += [f"Vpd{k} PD{k} VSS 0", f"Hpd{k} ipd{k} VSS Vpd{k} 1"]
    return lines + [
        "Bk k VSS V = (" + " + ".join(f"{k}*v(SEL{k})" for k in range(1, n)) + ") / v(VDD)",
        "Bisel isel VSS V = (" + " + ".join(f"abs(v(ipd{k}))*v(SEL{k})" for k in range(n)) + ") / v(VDD)",
    ]


def standin_deck(deck, cell, folder, vdd=3.3):
    """A rendered bench's text on a behavioural stand-in: `cell` written to folder/standin.spice and
    included, {vdd} replaced; ngspice's own {$&name} stays."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.spice").write_text(cell)
    title, body = deck.split("\n", 1)
    assert "{vdd}" in body
    body = body.replace("{vdd}", f"{vdd:g}")
    assert "{" not in re.sub(r"\{\$&\w+\}", "", body)
    return f"{title}\n{STANDIN_OPTIONS}.include {folder / 'standin.spice'}\n{body}"


@pytest.fixture(scope="session")
def rendered(tmp_path_factory):
    """Every cell and bench rendered from the committed sizes into one temporary folder for all tests."""
    from thalamsize import netlist
    out = tmp_path_factory.mktemp("rendered")
    netlist.render_all(SIZES, SPEC, out, bias_sizes=ROOT / "design" / "bias.sizes.toml",
                       iv_sizes=ROOT / "design" / "iv.sizes.toml")
    return out


def kit_copy(tmp_path, edit=None, drop=None):
    """A PDK root in tmp_path with the kit's rhigh, rppd and cap_cmim files, one edit (file, old, new)
    made or one file left out."""
    import shutil
    from thalamsize.equations import bias, iv, kit_folder
    src = kit_folder()
    root = tmp_path / "pdk"
    for rel in (bias.CORNER_LIB, bias.MODEL_LIB, bias.R3_SOURCE, iv.CAP_LIB, iv.CAP_MODEL_LIB):
        if rel == drop:
            continue
        dst = root / "ihp-sg13g2" / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src / rel, dst)
    if edit:
        rel, old, new = edit
        p = root / "ihp-sg13g2" / rel
        text = p.read_text()
        assert old in text, old
        p.write_text(text.replace(old, new, 1))
    return root
