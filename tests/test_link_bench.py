"""The link bench's measures against a behavioural stand-in of col_tile, and the boundary link's off
current on the rendered tile at tt_hot, as drawn and with the first link."""
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from thalamsize import specification, spice
from thalamsize.equations import read_corners

from conftest import BIAS_STANDIN, CONFIG, ROOT, SIZES, SPEC, STANDIN_OPTIONS, kit_header

VDD = 3.3
# the stand-in's XL above 1 V (V): a bright tile, and a bright tile with the link off
XL_BRIGHT = 0.1
XL_BRIGHT_OFF = 0.3
NO_PCT = "link_off_pct"


# helpers

@pytest.fixture(scope="module")
def deck(rendered):
    """The rendered link bench, after a check that the bright level is the one the stand-in tells apart."""
    cond = specification.load(SPEC).conditions
    assert cond["edge_background"] == 1e-12 and max(cond["edge_steps"]) == 1e-6
    return (rendered / "benches" / "link.sp").read_text()


def tile_cell(currents):
    """col_tile stand-in: the link draws a current (A) from XR to XL, currents[(side, off)] in the tile
    left of the boundary, side "right" when the tile is dark (its photocurrent under 1 nA) and off
    when VGATE is above VDD / 2. XL sits at 1 V, XL_BRIGHT above it in a bright tile with the link
    on and XL_BRIGHT_OFF above it with the link off."""
    on_r, off_r, on_l, off_l = (f"{currents[key]:.12g}" for key in
                                (("right", 0), ("right", 1), ("left", 0), ("left", 1)))
    return f"""* behavioural stand-in for col_tile in the link bench (a test fixture, never a cell)
.subckt col_tile VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF
Vpd PD VSS 0
Hpd ipd VSS Vpd 1
Bbright bright VSS V = abs(v(ipd)) > 1e-9 ? 1 : 0
Boff off VSS V = v(VGATE) > 0.5*v(VDD) ? 1 : 0
Bxl XL VSS V = 1 + v(bright)*({XL_BRIGHT:g} + {XL_BRIGHT_OFF - XL_BRIGHT:g}*v(off))
Blink XR XL I = v(bright) > 0.5 ? (v(off) > 0.5 ? {off_l} : {on_l}) : (v(off) > 0.5 ? {off_r} : {on_r})
.ends col_tile
"""


def run_bench(deck, cell, folder):
    """(figures, output) of the rendered link bench on the stand-in text `cell` and BIAS_STANDIN."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.spice").write_text(cell + "\n" + BIAS_STANDIN)
    title, body = deck.split("\n", 1)
    assert "{vdd}" in body
    body = body.replace("{vdd}", f"{VDD:g}")
    assert "{" not in body
    out = spice.run(f"{title}\n{STANDIN_OPTIONS}.include {folder / 'standin.spice'}\n{body}", folder)
    return spice.values(out), out


def limit():
    """The link_off row's max (%), from signoff/column.toml."""
    rows = [r for r in tomllib.loads(CONFIG.read_text())["spec"] if r["name"] == "link_off"]
    assert len(rows) == 1 and rows[0]["figure"] == "link.link_off_pct" and rows[0]["unit"] == "%"
    return rows[0]["max"]


# measures on the stand-in

# link currents (A) by (bright side, link off), and the figures by hand (%, None for none printed)
LINK = {
    # the left larger; the off current against the on current's sign
    "left_larger": dict(currents={("right", 0): 100e-9, ("right", 1): -10e-12, ("left", 0): 200e-9,
                                  ("left", 1): 30e-12},
                        right=0.01, left=0.015, worst=0.015),
    # the right larger, just past the row's 0.01 %, the left just inside it
    "right_larger": dict(currents={("right", 0): -50e-9, ("right", 1): -5.05e-12, ("left", 0): 80e-9,
                                   ("left", 1): -7.92e-12},
                         right=0.0101, left=0.0099, worst=0.0101),
    # no on current to the right
    "zero_on_right": dict(currents={("right", 0): 0.0, ("right", 1): 1e-12, ("left", 0): 100e-9,
                                    ("left", 1): 1e-12},
                          right=None, left=0.001, worst=None),
    # no on current to the left
    "zero_on_left": dict(currents={("right", 0): 100e-9, ("right", 1): 2e-12, ("left", 0): 0.0,
                                   ("left", 1): 2e-12},
                         right=0.002, left=None, worst=None),
}


@pytest.fixture(scope="module")
def link_runs(deck, tmp_path_factory):
    return {name: run_bench(deck, tile_cell(c["currents"]), tmp_path_factory.mktemp(f"link_{name}"))
            for name, c in LINK.items()}


@pytest.mark.parametrize("name", sorted(LINK))
def test_link_currents_as_magnitudes(link_runs, name):
    """link_on_SIDE_na and link_off_SIDE_pa are the boundary link's current in either sense."""
    figs, _ = link_runs[name]
    c = LINK[name]["currents"]
    for side in ("right", "left"):
        assert figs[f"link_on_{side}_na"] == pytest.approx(abs(c[(side, 0)]) * 1e9, rel=1e-5, abs=1e-9)
        assert figs[f"link_off_{side}_pa"] == pytest.approx(abs(c[(side, 1)]) * 1e12, rel=1e-5)


@pytest.mark.parametrize("name", sorted(LINK))
def test_link_off_pct_each_side(link_runs, name):
    """100 off / on in each direction, none where the on current is zero."""
    figs, _ = link_runs[name]
    for side in ("right", "left"):
        want = LINK[name][side]
        if want is None:
            assert f"link_off_{side}_pct" not in figs
        else:
            assert figs[f"link_off_{side}_pct"] == pytest.approx(want, rel=1e-5)


@pytest.mark.parametrize("name", sorted(LINK))
def test_link_off_pct_the_larger_side(link_runs, name):
    """link_off_pct is the larger direction, in either order, and none when one direction has no
    figure."""
    figs, _ = link_runs[name]
    want = LINK[name]["worst"]
    if want is None:
        assert NO_PCT not in figs
    else:
        assert figs[NO_PCT] == pytest.approx(want, rel=1e-5)


def test_link_xs_step_at_the_boundary(link_runs):
    """xs_step_STATE_SIDE_mv is XS8 - XS7, the boundary's two sides, on and off."""
    figs, _ = link_runs["left_larger"]
    assert figs["xs_step_on_right_mv"] == pytest.approx(1000 * XL_BRIGHT, rel=1e-6)
    assert figs["xs_step_on_left_mv"] == pytest.approx(-1000 * XL_BRIGHT, rel=1e-6)
    assert figs["xs_step_off_right_mv"] == pytest.approx(1000 * XL_BRIGHT_OFF, rel=1e-6)
    assert figs["xs_step_off_left_mv"] == pytest.approx(-1000 * XL_BRIGHT_OFF, rel=1e-6)


def test_link_cut_is_the_boundary(deck):
    """Vcut joins tile 7's XR to tile 8's XL, each other tile's XR is the next XL and tile 15's its own."""
    ports = "VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF".split()
    cards = [l.split() for l in deck.splitlines() if re.match(r"xt\d+ ", l)]
    tiles = {int(w[0][2:]): dict(zip(ports, w[1:-1])) for w in cards if w[-1] == "col_tile"}
    assert len(tiles) == len(cards)
    assert sorted(tiles) == list(range(16))
    cut = [l.split() for l in deck.splitlines() if l.lower().startswith("vcut ")]
    assert len(cut) == 1 and cut[0][1:] == [tiles[7]["XR"], tiles[8]["XL"], "0"]
    for k in range(15):
        if k != 7:
            assert tiles[k]["XR"] == tiles[k + 1]["XL"], k
    assert tiles[15]["XR"] == tiles[15]["XL"]
    assert tiles[7]["XR"] not in [t["XL"] for t in tiles.values()]


def test_link_without_the_boundary_net_fails(deck, tmp_path):
    """A stand-in whose tiles leave XL undriven gives a singular circuit: the run raises, no figure."""
    cell = tile_cell(LINK["left_larger"]["currents"]).replace("Bxl XL VSS", "Bxl XLX VSS")
    with pytest.raises(spice.SpiceError):
        run_bench(deck, cell, tmp_path)


# the rendered tile at tt_hot

def first_link(cell: str) -> str:
    """The rendered col_tile with the first link of the second review's case 1: both link devices'
    n-well on XL instead of XM."""
    cell, n = re.subn(r"^(XMP4A XM VGATE XL) XM ", r"\1 XL ", cell, flags=re.M)
    assert n == 1, "XMP4A is not where the first link moves its well"
    cell, n = re.subn(r"^(XMP4B XR VGATE XM) XM ", r"\1 XL ", cell, flags=re.M)
    assert n == 1, "XMP4B is not where the first link moves its well"
    return cell


@pytest.fixture(scope="module")
def hot_runs(rendered, deck, tmp_path_factory):
    """(drawn, first link) figures of the link bench at tt_hot with gmin 1e-15."""
    corner = read_corners(SPEC)["tt_hot"]
    assert (corner.process, corner.temp, corner.vdd) == ("tt", 85.0, 3.3)
    tile = (rendered / "cells" / "col_tile.spice").read_text()
    bias = (rendered / "cells" / "col_bias.spice").read_text()
    title, body = deck.split("\n", 1)
    jobs = []
    for name, cell in (("drawn", tile), ("first", first_link(tile))):
        folder = tmp_path_factory.mktemp(f"hot_{name}")
        (folder / "cells.spice").write_text(cell + "\n" + bias)
        jobs.append((f"{title}\n{kit_header(corner)}.include {folder / 'cells.spice'}\n{body}", folder))
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda a: spice.values(spice.run(*a)), jobs))


def test_drawn_link_off_under_the_row(hot_runs):
    drawn, _ = hot_runs
    assert NO_PCT in drawn, "the link bench printed no link_off_pct on the drawn tile"
    assert drawn[NO_PCT] < limit()


def test_first_link_off_past_the_row(hot_runs):
    """The first link's junction at XR forward-biases once the link is off and the step opens."""
    _, first = hot_runs
    assert NO_PCT in first, "the link bench printed no link_off_pct on the first link"
    assert first[NO_PCT] > limit()
