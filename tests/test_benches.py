"""The bench templates: what signoff needs of a deck, the shared I_PH sweep and the bias bench's tiles."""
import re

import pytest

from thalamsize import netlist, specification
from thalamsize.specification import SpecError

from conftest import SIZES, SPEC, spec_copy

PORTS = "VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF".split()
FIGURES = {
    "photo": ["vc_slope_min_mv", "vc_slope_max_mv", "vc_monotonic", "vc_100fa_v", "vc_1pa_v", "vc_10pa_v",
              "vc_100pa_v", "vc_1na_v", "vc_10na_v", "vc_100na_v", "vc_1ua_v", "idd_ph_na"],
    "switch": ["idd_on_ua", "idd_off_na", "gate_pass_err_mv", "t_on_1pa_us", "t_on_10pa_us", "t_on_20pa_us",
               "t_on_50pa_us", "t_on_us"],
    "bias": ["ibias_na", "idd_bias_na", "vbp_v", "t_start_us"],
    "iv": ["offset_uv", "offset_signed_uv", "idd_iv_ua", "zt_kohm", "zt_droop_pct", "vout_low_v", "vout_high_v",
           "lin_err_pct", "pm_deg", "fc_mhz", "pm_closed_deg", "fc_closed_mhz", "dc_gain_db", "t_fall_ns", "t_rise_ns"],
    "iv_mc": ["offset_mc_uv"],
}
TILE_BENCHES = ["photo", "switch"]
RAMP = "dc {vdd} pwl(0 0 10u {vdd})"


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out, bias_sizes=SIZES.parent / "bias.sizes.toml")
    return {name: (out / "benches" / f"{name}.sp").read_text() for name in FIGURES}


def cards(text):
    """The deck's lines less comments, as signoff reads them (it drops the title line)."""
    return [l.strip() for l in text.split("\n")[1:] if l.strip() and not l.strip().startswith("*")]


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_is_plain_and_fed_from_vdd(benches, name):
    text = benches[name]
    first = text.split("\n", 1)[0]
    assert first and not first.startswith(("*", ".")), "a bench starts with a title line"
    lines = cards(text)
    assert not [l for l in lines if re.match(r"\.(lib|inc|include|temp|option|options)\b", l, re.I)]
    # signoff cuts a line at ';' or '$ '
    assert not [l for l in lines if ";" in l or "$ " in l]
    supplies = {l.split()[0].lower(): " ".join(l.split()[3:]) for l in lines if re.match(r"Vdd\w*\s", l, re.I)}
    if name == "bias":
        # dc for the operating point, a ramp for the transient
        assert supplies == {"vddb": RAMP, "vddph0": RAMP, "vddph": RAMP, "vdd": RAMP}
    else:
        assert supplies == {"vdd": "{vdd}", "vddph": "{vdd}", "vddb": "{vdd}"}
    assert lines[-1].lower() == ".end"


@pytest.mark.parametrize("name", TILE_BENCHES)
def test_dut_ports_and_single_tile_ties(benches, name):
    dut = [l.split() for l in cards(benches[name]) if l.lower().startswith("xdut ")]
    assert len(dut) == 1 and dut[0][-1] == "col_tile" and len(dut[0]) == len(PORTS) + 2
    node = dict(zip(PORTS, dut[0][1:-1]))
    assert node["XL"] == node["XR"], "a single tile ties XR to XL"
    assert node["VSS"] == "0"
    gate = [l.split() for l in cards(benches[name]) if l.split()[1:2] == [node["VGATE"]] and l[0] in "Vv"]
    assert gate and gate[0][3] == "0", "VGATE = 0 (link on)"


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_prints_its_figures_once_and_no_predictions(benches, name):
    text = benches[name]
    for fig in FIGURES[name]:
        assert len(re.findall(rf'echo "{fig} = ', text)) == 1, fig
    assert "pred_err_pct" not in "\n".join(cards(text))


def elements(text):
    """Each card of the deck as (name, nodes): a col_tile or col_bias instance, or a two-node source."""
    out = []
    for l in cards(text):
        w = l.split()
        if w[0][0] in "Xx":
            out.append((w[0], w[1:-1], w[-1]))
        elif w[0][0] in "VvIi":
            out.append((w[0], w[1:3], " ".join(w[3:])))
    return out


def users(text, node):
    return sorted(n for n, nodes, _ in elements(text) if node in nodes)


@pytest.mark.parametrize("name", TILE_BENCHES)
def test_tile_benches_take_vbp_from_col_bias(benches, name):
    """VBP from one col_bias on its own supply, and no ideal bias source or bench pMOS left."""
    text = benches[name]
    bias = [(n, nodes) for n, nodes, model in elements(text) if model == "col_bias"]
    assert len(bias) == 1
    vddph, vss, vbp = bias[0][1]
    dut = next(nodes for n, nodes, model in elements(text) if model == "col_tile")
    assert dict(zip(PORTS, dut))["VBP"] == vbp and vss == "0"
    assert users(text, vddph) == sorted(["Vddb", bias[0][0]])
    assert users(text, vbp) == sorted([bias[0][0], "xdut"])
    assert "ibias" not in text.lower() and "XMBB" not in text


def test_bias_bench_loads_vbp_with_sixteen_parked_tiles(benches):
    text = benches["bias"]
    cond = specification.load(SPEC).conditions
    el = elements(text)
    bias = [(n, nodes) for n, nodes, model in el if model == "col_bias"]
    tiles = [(n, dict(zip(PORTS, nodes))) for n, nodes, model in el if model == "col_tile"]
    assert len(bias) == 1 and len(tiles) == 16
    vddb, vss, vbp = bias[0][1]
    assert vss == "0" and users(text, vddb) == sorted(["Vddb", bias[0][0]])
    assert users(text, vbp) == sorted([bias[0][0]] + [n for n, _ in tiles])
    sources = {n: (nodes, value) for n, nodes, value in el if n[0] in "VvIi"}
    by_node = {nodes[0]: (n, value) for n, (nodes, value) in sources.items() if nodes[1] == "0"}
    # tile 0's VDDPH on its own source
    first = tiles[0][1]
    assert users(text, first["VDDPH"]) == sorted(["Vddph0", tiles[0][0]])
    rest = {t["VDDPH"] for _, t in tiles[1:]}
    assert len(rest) == 1 and first["VDDPH"] not in rest and rest.isdisjoint({vddb, first["VDD"]})
    assert {t["VDD"] for _, t in tiles} == {first["VDD"]}
    for n, t in tiles:
        assert t["VSS"] == "0" and t["XL"] == t["XR"], n
        assert users(text, t["PD"]) == sorted([by_node[t["PD"]][0], n])
        assert by_node[t["PD"]][0][0] in "Ii" and float(by_node[t["PD"]][1]) == cond["edge_background"], n
        assert by_node[t["VTRNS"]][1] == "0" and by_node[t["VGATE"]][1] == "0" and by_node[t["SEL"]][1] == "0"
        assert by_node[t["SELB"]][1] == RAMP
        assert float(by_node[t["BUS"]][1]) == float(by_node[t["VREF"]][1]) == cond["vref"]
    assert len({t["XL"] for _, t in tiles}) == 16 and len({t["PD"] for _, t in tiles}) == 16


def test_bias_bench_transient_from_zero(benches):
    """One transient of 100 us from all nodes at 0 V, its largest step bounded, 2500 points at least."""
    tran = [l.split() for l in cards(benches["bias"]) if l.split()[0] == "tran"]
    assert len(tran) == 1
    step, stop, start, largest, uic = tran[0][1:]
    assert (stop, start, uic) == ("100u", "0", "uic")
    assert float(largest[:-1]) <= 40 and largest.endswith("n")
    assert 100e3 / float(largest[:-1]) >= 2500


def test_sweep_indices():
    sw = specification.iph_sweep(specification.load(SPEC).conditions)
    assert sw["points"] == 71 and sw["ppd"] == 10 and sw["first"] == 20 and sw["last"] == 60
    assert [n for _, n in sw["decades"]] == ["100fa", "1pa", "10pa", "100pa", "1na", "10na", "100na", "1ua"]
    assert [k for k, _ in sw["decades"]] == list(range(0, 71, 10))


def test_current_name():
    assert specification.current_name(1e-13) == "100fa"
    assert specification.current_name(1e-12) == "1pa"
    assert specification.current_name(1e-6) == "1ua"
    with pytest.raises(SpecError, match="not a decade current"):
        specification.current_name(2e-12)


def test_level_name():
    assert specification.level_name(5e-11) == "50pa"
    assert specification.level_name(1e-12) == "1pa"
    assert specification.level_name(2.5e-10) == "250pa"
    assert specification.level_name(1e-6) == "1ua"
    with pytest.raises(SpecError, match="not a whole number of pA"):
        specification.level_name(1.5e-12)
    with pytest.raises(SpecError, match="not a current"):
        specification.level_name("1p")


@pytest.mark.parametrize("old,new,message", [
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = [1e-12, 2e-6]", "2ua is outside"),
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = [0.99e-13, 1e-12]", "99fa is outside"),
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = [1.5e-12]", "not a whole number of pA"),
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = [5e-11, 1e-12]", "must rise"),
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = [1e-12, 1e-12]", "must rise"),
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = []", "not a list"),
    ("ton_levels = [1e-12, 1e-11, 2e-11, 5e-11]", "ton_levels = 1e-12", "not a list"),
    ("slope_from = 1e-11", "slope_from = 2e-11", "slope_from .* not a whole number of decades"),
    ("iph_points_per_decade = 10", "iph_points_per_decade = 10.5", "iph_points_per_decade"),
])
def test_spec_sweep_checks(tmp_path, old, new, message):
    p = spec_copy(tmp_path, (old, new))
    with pytest.raises(SpecError, match=message):
        specification.load(p)
