"""The busload bench: one tile parked and two selected, each on a bus of its own, and the 16-tile sum."""
import pytest

from thalamsize import netlist, spice, specification

from conftest import CONFIG, SIZES, SPEC

PORTS = "VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF".split()


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out, bias_sizes=SIZES.parent / "bias.sizes.toml")
    return (out / "benches" / "busload.sp").read_text()


def test_tiles_parked_and_selected(deck):
    tiles = [dict(zip(PORTS, l.split()[1:-1])) for l in deck.splitlines() if l.startswith("xt")]
    assert [(t["SEL"], t["SELB"]) for t in tiles] == [("0", "on"), ("on", "0"), ("on", "0")]
    assert len({t["BUS"] for t in tiles}) == 3
    cond = specification.load(SPEC).conditions
    levels = [float(l.split()[3]) for l in deck.splitlines() if l.startswith("Iph")]
    assert levels == [cond["edge_background"], cond["edge_background"], cond["iph_max"]]


def test_row_is_the_bench_capacitor():
    """The row bus_load holds 16 tiles within the I/V converter bench's bus_cap."""
    spec = specification.load(SPEC)
    assert spec.rows["bus_load"].max == pytest.approx(spec.conditions["bus_cap"] * 1e15)
    assert "busload" in CONFIG.read_text()


def control_run(deck, tmp_path, dark, bright):
    body = deck[deck.index("let c_sel"):deck.index(".endc")]
    text = f"busload sum\nV1 a 0 0\nR1 a 0 1\n.control\nop\nlet c_parked = 13\nlet c_dark = {dark}\nlet c_bright = {bright}\n{body}.endc\n.end\n"
    return spice.values(spice.run(text, tmp_path))


@pytest.mark.parametrize("dark,bright", [(40, 30), (30, 40)])
def test_the_larger_selected_tile_counts(deck, tmp_path, dark, bright):
    got = control_run(deck, tmp_path, dark, bright)
    assert got["c_bus_ff"] == pytest.approx(15 * 13 + 40)

