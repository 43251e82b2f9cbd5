"""The photo and switch bench templates: what signoff needs of a deck, and the I_PH sweep they share."""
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
}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out)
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
    # signoff cuts a line at ';' or '$ ' (its comment marks); no card may hold one
    assert not [l for l in lines if ";" in l or "$ " in l]
    supplies = {l.split()[0].lower(): l.split()[3] for l in lines if re.match(r"V(dd|ddph|ddb)\s", l, re.I)}
    assert supplies == {"vdd": "{vdd}", "vddph": "{vdd}", "vddb": "{vdd}"}
    assert lines[-1].lower() == ".end"


@pytest.mark.parametrize("name", sorted(FIGURES))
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


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_bias_stand_in_is_said_to_be_bench_only(benches, name):
    text = benches[name]
    assert "stand in for" in text and "bias cell" in text and "bench's only" in text
    assert re.search(r"^XMBB vbp vbp vddb vddb sg13_hv_pmos ", text, re.M)
    assert "V_C RISES with I_PH" in text or "V_C rises with I_PH" in text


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
