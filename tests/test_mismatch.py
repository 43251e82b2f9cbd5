"""The Pelgrom sigma of thalamsize.equations.mismatch: the MN1/MN2 mirror's predicted sigma against a
Monte Carlo of the kit's tt mismatch section (tests/cases/mirror_mc.sp), hand sums, and refusals of a
missing, garbled or changed kit file.

The prediction reads build/tables (written by `make tables`); a missing table fails, nothing skips.
The Monte Carlo runs once a module (seed 1, 1000 samples, written in the deck), one thread.
"""
import math
import re
import shutil
from pathlib import Path

import pytest

from thalamsize import sizes, spice, tables
from thalamsize.equations import Tile, read_corners
from thalamsize.equations import mismatch as mm

from conftest import ROOT, HAND, SPEC

DECK = ROOT / "tests" / "cases" / "mirror_mc.sp"
# The task's tolerance of the predicted sigma against the Monte Carlo's.
TOL_MC = 0.20
# The mirror's dark and bright levels, roughly: its input currents for the comparison.
I_LO, I_HI = 0.2e-6, 1e-6
SEED_LINE = "setseed 1"
COUNT_LINE = "let nsamples = 1000"


@pytest.fixture(scope="module")
def tile():
    return Tile.load(read_corners(SPEC)["tt"], HAND, SPEC, ROOT / "build" / "tables")


def fill(tile, text=None):
    d1, d2 = tile.device("MN1"), tile.device("MN2")
    deck = DECK.read_text() if text is None else text
    for key, value in dict(w1=f"{d1.w_total:g}", l1=f"{d1.l:g}", ng1=d1.nf, w2=f"{d2.w_total:g}",
                           l2=f"{d2.l:g}", ng2=d2.nf, i_lo=f"{I_LO:g}", i_hi=f"{I_HI:g}",
                           vref=f"{tile.cond['vref']:g}").items():
        deck = deck.replace("{" + key + "}", str(value))
    left = re.findall(r"\{[A-Za-z_0-9]+\}", deck)
    assert not left, f"fields left unfilled in the deck: {left}"
    return deck


def run_deck(deck, folder):
    out = spice.values(spice.run(deck, folder))
    need = ("samples", "mean_lo", "sigma_lo", "mean_hi", "sigma_hi") + tuple(
        f"s{k}_{b}" for k in range(3) for b in ("lo", "hi"))
    missing = [k for k in need if k not in out]
    if missing:
        raise AssertionError(f"the Monte Carlo deck printed no {', '.join(missing)}")
    return out


@pytest.fixture(scope="module")
def mc(tile, tmp_path_factory):
    return run_deck(fill(tile), tmp_path_factory.mktemp("mirror_mc"))


# --- (a) prediction against the Monte Carlo ---------------------------------------------------------

def test_deck_states_its_seed_and_count():
    text = DECK.read_text()
    assert text.count(SEED_LINE) == 1 and text.count(COUNT_LINE) == 1
    assert ".option gmin=1e-15" in text and "mos_tt_mismatch" in text and "set num_threads=1" in text


@pytest.mark.parametrize("band,current", [("lo", I_LO), ("hi", I_HI)])
def test_mirror_sigma_against_monte_carlo(tile, mc, band, current):
    """Predicted one-sigma of I_MN2/I_MN1 (tt, 27 C, MN2 at V_DS = VREF) within 20 % of the sample
    sigma of 1000 Monte Carlo draws. Runs (while the tables' interpolation was being revised):
    0.2 uA predicted 6.03 % to 6.04 %, simulated 6.23 %; 1 uA predicted 3.59 % to 3.60 %, simulated
    3.67 %."""
    assert mc["samples"] == 1000
    pred = mm.mirror_sigma(tile, "MN1", "MN2", current, tile.cond["vref"])["sigma"]
    sim = mc[f"sigma_{band}"]
    print(f"{current:g} A: predicted sigma {pred:.4%}, Monte Carlo {sim:.4%} ({pred / sim - 1:+.1%})")
    assert sim > 0
    assert abs(pred / sim - 1) <= TOL_MC


@pytest.mark.parametrize("band,current", [("lo", I_LO), ("hi", I_HI)])
def test_monte_carlo_mean_at_the_tables_ratio(tile, mc, band, current):
    """The Monte Carlo's mean ratio lies within 2 % of the tables' nominal I_MN2/I_MN1 at the same
    bias, so the deck's mirror is biased as the prediction's is (MN2 at VREF, MN1 a diode). Runs:
    0.2 uA tables 1.023 to 1.029, Monte Carlo 1.0247; 1 uA tables 1.012 to 1.019, Monte Carlo 1.0140."""""
    vgs = tile.diode_vgs("MN1", current)
    nominal = tile.current("MN2", vgs, tile.cond["vref"]) / tile.current("MN1", vgs, vgs)
    print(f"{current:g} A: tables {nominal:.4f}, Monte Carlo mean {mc[f'mean_{band}']:.4f}")
    assert abs(mc[f"mean_{band}"] / nominal - 1) <= 0.02


def test_monte_carlo_draws_differ_and_repeat(tile, tmp_path):
    """Three samples a run: they differ from each other, repeat exactly with the same seed, and
    change with another seed (mc_source draws anew, setseed fixes the sequence)."""
    text = DECK.read_text()
    short = text.replace(COUNT_LINE, "let nsamples = 3")
    runs = [run_deck(fill(tile, short), tmp_path / "a"), run_deck(fill(tile, short), tmp_path / "b"),
            run_deck(fill(tile, short.replace(SEED_LINE, "setseed 2")), tmp_path / "c")]
    samples = [[r[f"s{k}_{b}"] for b in ("lo", "hi") for k in range(3)] for r in runs]
    print(samples)
    assert all(r["samples"] == 3 for r in runs)
    for s in samples:
        assert len({round(x, 9) for x in s[:3]}) == 3 and len({round(x, 9) for x in s[3:]}) == 3
    assert samples[0] == samples[1]
    assert all(abs(x - y) > 1e-6 for x, y in zip(samples[0], samples[2]))


DRAWS = ROOT / "tests" / "cases" / "mismatch_draws.sp"
# Sizes of the draws deck (um, fingers): the column's MN1, and a pMOS of another area.
DRAW_SIZES = {"n": (3.0, 3.0, 2), "p": (8.0, 2.0, 4)}


def test_kit_draws_have_the_sigmas_the_module_reads(tmp_path):
    """500 draws of the kit's tt mismatch section (tests/cases/mismatch_draws.sp, seed 3): each
    instance's sample sigma of delvto, factuo, w and l within 12 % (about 4 standard errors) of the
    kit_mismatch figure as this module scales it (delvto_mm/sqrt(W L), factuo_mm/sqrt(W L), dw_mm,
    dl_mm), the means at 0, 1, W and L, and the two instances uncorrelated. A sigma argument of 3,
    or an area without its square root, is off by a factor of 3 or more. Run: nMOS delvto 2.43 mV
    (formula 2.33 mV), factuo 1.68e-3 (1.67e-3), w 2.85 nm, l 3.01 nm (3 nm); pMOS delvto 1.09 mV
    (1.125 mV), factuo 1.00e-3 (1.00e-3), w 3.06 nm, l 2.83 nm (3 nm)."""
    deck = DRAWS.read_text()
    for kind, (w, l, ng) in DRAW_SIZES.items():
        deck = deck.replace(f"{{w{kind}}}", f"{w:g}").replace(f"{{l{kind}}}", f"{l:g}").replace(f"{{ng{kind}}}", str(ng))
    assert not re.findall(r"\{[A-Za-z_0-9]+\}", deck)
    out = spice.values(spice.run(deck, tmp_path))
    assert out.get("samples") == 500
    for kind, (w, l, ng) in DRAW_SIZES.items():
        kit = mm.kit_mismatch(kind + "mos")
        want = {"delvto": kit.delvto / math.sqrt(w * l), "factuo": kit.factuo / math.sqrt(w * l),
                "w": kit.dw, "l": kit.dl}
        for what, sigma in want.items():
            got = out[f"{kind}_{what}_sigma"]
            print(f"{kind}mos {what}: kit {sigma:.4g}, drawn {got:.4g}")
            assert abs(got / sigma - 1) <= 0.12
        assert abs(out[f"{kind}_delvto_mean"]) <= 4 * want["delvto"] / math.sqrt(500)
        assert abs(out[f"{kind}_factuo_mean"] - 1) <= 4 * want["factuo"] / math.sqrt(500)
        assert abs(out[f"{kind}_w_mean"] - w * 1e-6) <= 4 * kit.dw / math.sqrt(500)
        assert abs(out[f"{kind}_l_mean"] - l * 1e-6) <= 4 * kit.dl / math.sqrt(500)
    assert abs(out["delvto_corr"]) <= 0.2


# --- (b) hand sums --------------------------------------------------------------------------------

def resized(tile, name, wf, l, nf):
    dev = dict(tile.dev)
    dev[name] = sizes.Device(name, tile.dev[name].kind, wf=wf, l=l, nf=nf)
    return Tile(tile.corner, dev, tile.cond, tile.nmos, tile.pmos)


def test_hand_sum_nmos_other_size(tile):
    """MN1 and MN2 both resized to 3 fingers of 2 um, L 1.35 um (W_total 6 um != L, so a W/L or a
    finger-width/total-width mix-up shows), 0.5 uA, output at the diode's own V_DS (k = 1):
    sigma = sqrt(2) * sqrt((gm/ID * 7 mV/sqrt(8.1))^2 + (0.005/sqrt(8.1))^2 + (3 nm/6 um)^2
    + (3 nm/1.35 um)^2), to 1e-6."""
    t = resized(resized(tile, "MN1", 2.0, 1.35, 3), "MN2", 2.0, 1.35, 3)
    v = t.diode_vgs("MN1", 0.5e-6)
    op = t.op("MN1", v, v)
    g = op["gm"] / op["id"]
    area = 2.0 * 3 * 1.35  # um^2
    hand = math.sqrt(2) * math.sqrt((g * 0.007 / math.sqrt(area)) ** 2 + (0.005 / math.sqrt(area)) ** 2
                                    + (3e-9 / 6e-6) ** 2 + (3e-9 / 1.35e-6) ** 2)
    got = mm.mirror_sigma(t, "MN1", "MN2", 0.5e-6, v)
    print(f"gm/ID {g:.3f} 1/V: hand {hand:.5%}, code {got['sigma']:.5%}")
    assert got["k"] == pytest.approx(1.0, rel=1e-12)
    assert got["sigma"] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("current", [I_LO, I_HI])
def test_hand_sum_column_mirror(tile, current):
    """MN1/MN2 as sized (2 x 1.5 um, L 3 um: area 9 um^2), MN2 at VREF: sqrt(2) times the diode's own
    sum, within 2 % (the two devices' gm/ID differ by their V_DS only; a lost sqrt(2) is 41 %)."""
    v = tile.diode_vgs("MN1", current)
    op = tile.op("MN1", v, v)
    g = op["gm"] / op["id"]
    hand = math.sqrt(2) * math.sqrt((g * 0.007 / 3) ** 2 + (0.005 / 3) ** 2 + (3e-9 / 3e-6) ** 2
                                    + (3e-9 / 3e-6) ** 2)
    got = mm.mirror_sigma(tile, "MN1", "MN2", current, tile.cond["vref"])["sigma"]
    print(f"{current:g} A: gm/ID {g:.3f}: hand {hand:.4%}, code {got:.4%}")
    assert got == pytest.approx(hand, rel=0.02)


def test_hand_sum_pmos_mirror(tile):
    """MPD/MP3 (pMOS, 2 x 1.5 um, L 3 um), 1 uA, MP3 at V_SD = VDD - VREF: sqrt(2) times
    sqrt((gm/ID * 4.5 mV/3)^2 + (0.004/3)^2 + 2 * (1e-3)^2), within 2 %."""
    v = tile.diode_vgs("MPD", 1e-6)
    op = tile.op("MPD", v, v)
    g = op["gm"] / op["id"]
    hand = math.sqrt(2) * math.sqrt((g * 0.0045 / 3) ** 2 + (0.004 / 3) ** 2 + 2 * (3e-9 / 3e-6) ** 2)
    got = mm.mirror_sigma(tile, "MPD", "MP3", 1e-6, tile.vdd - tile.cond["vref"])["sigma"]
    print(f"gm/ID {g:.3f}: hand {hand:.4%}, code {got:.4%}")
    assert got == pytest.approx(hand, rel=0.02)


def test_device_sigma_parts(tile):
    """The four parts of MN1 at 1 uA, each against its hand figure, and the total their quadrature."""
    v = tile.diode_vgs("MN1", I_HI)
    s = mm.device_sigma(tile, "MN1", v, v)
    assert s["sigma_vt"] == pytest.approx(0.007 / 3, rel=1e-12)
    assert s["vt"] == pytest.approx(s["gm_id"] * 0.007 / 3, rel=1e-12)
    assert s["mobility"] == pytest.approx(0.005 / 3, rel=1e-12)
    assert s["width"] == pytest.approx(1e-3, rel=1e-12)
    assert s["length"] == pytest.approx(1e-3, rel=1e-12)
    assert s["total"] == pytest.approx(math.hypot(s["vt"], s["mobility"], s["width"], s["length"]), rel=1e-12)


# --- (c) the kit's files: read, and refused when missing, garbled or changed ------------------------

def test_kit_values_read():
    n, p = mm.kit_mismatch("nmos"), mm.kit_mismatch("pmos")
    assert (n.delvto, n.factuo, n.dw, n.dl) == (0.007, 0.005, 3e-9, 3e-9)
    assert (p.delvto, p.factuo, p.dw, p.dl) == (0.0045, 0.004, 3e-9, 3e-9)


def kit_copy(tmp_path) -> Path:
    """A copy of the kit's two mismatch files under tmp_path/ihp-sg13g2; returns tmp_path."""
    real = spice.kit_root()
    for rel in (mm.MISMATCH_LIB, mm.MODEL_LIB):
        (tmp_path / tables.KIT / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / rel, tmp_path / tables.KIT / rel)
    return tmp_path


def edit(path: Path, old: str, new: str, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, count))


def test_copy_reads_the_same(tmp_path, monkeypatch):
    real_root = spice.kit_root().parent
    root = kit_copy(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(root))
    for kind in ("nmos", "pmos"):
        got, real = mm.kit_mismatch(kind), mm.kit_mismatch(kind, real_root)
        assert (got.delvto, got.factuo, got.dw, got.dl) == (real.delvto, real.factuo, real.dw, real.dl)
        assert got.source == root / tables.KIT / mm.MISMATCH_LIB


@pytest.mark.parametrize("which", ["params", "model"])
def test_missing_file(tmp_path, monkeypatch, which):
    root = kit_copy(tmp_path)
    gone = root / tables.KIT / (mm.MISMATCH_LIB if which == "params" else mm.MODEL_LIB)
    gone.unlink()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mm.MismatchError, match=re.escape(str(gone))):
        mm.kit_mismatch("nmos")


def test_no_kit_at_all(tmp_path):
    with pytest.raises(mm.MismatchError, match="sg13g2_hv_nmos_delvto_mm"):
        mm.kit_mismatch("nmos", tmp_path / "nokit")


@pytest.mark.parametrize("what", mm.PARAMS)
def test_missing_parameter(tmp_path, what):
    root = kit_copy(tmp_path)
    f = root / tables.KIT / mm.MISMATCH_LIB
    name = f"sg13g2_hv_nmos_{what}_mm"
    f.write_text("\n".join(l for l in f.read_text().splitlines() if name not in l) + "\n")
    with pytest.raises(mm.MismatchError, match=rf"{re.escape(str(f))}.*{name}"):
        mm.kit_mismatch("nmos", root)
    mm.kit_mismatch("pmos", root)  # the other kind's parameters are still whole


@pytest.mark.parametrize("garbled", ["0.0o7", "", "7m", "-0.007", "nan", "inf", "0.0045 0.002", "$ 0.0045", "4_5e-4", "0x12"])
def test_garbled_value(tmp_path, garbled):
    root = kit_copy(tmp_path)
    f = root / tables.KIT / mm.MISMATCH_LIB
    edit(f, ".param sg13g2_hv_pmos_delvto_mm  = 0.0045", f".param sg13g2_hv_pmos_delvto_mm  = {garbled}")
    with pytest.raises(mm.MismatchError, match=rf"{re.escape(str(f))}.*sg13g2_hv_pmos_delvto_mm"):
        mm.kit_mismatch("pmos", root)


def test_inline_comment_read_past(tmp_path):
    root = kit_copy(tmp_path)
    f = root / tables.KIT / mm.MISMATCH_LIB
    edit(f, ".param sg13g2_hv_pmos_delvto_mm  = 0.0045", ".param sg13g2_hv_pmos_delvto_mm  = 0.0046 $ a comment")
    assert mm.kit_mismatch("pmos", root).delvto == 0.0046


def test_parameter_set_twice(tmp_path):
    root = kit_copy(tmp_path)
    f = root / tables.KIT / mm.MISMATCH_LIB
    f.write_text(f.read_text() + ".param sg13g2_hv_nmos_factuo_mm = 0.01\n")
    with pytest.raises(mm.MismatchError, match="sg13g2_hv_nmos_factuo_mm is set 2 times"):
        mm.kit_mismatch("nmos", root)


CHANGES = {
    "delvto area in m^2 x 1e6": ("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e6)"),
    "delvto over the area, not its root": ("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm/(m*l*w*1e12)"),
    "factuo without m": ("sg13g2_hv_nmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_factuo_mm/sqrt(l*w*1e12)"),
    "delvto 3-sigma": ("delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
                       "delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 3))'"),
    "w relative": ("w='agauss(w, sg13g2_hv_nmos_dw_mm,", "w='agauss(w, w*sg13g2_hv_nmos_dw_mm,"),
    "l of the pmos's parameter": ("l='agauss(l, sg13g2_hv_nmos_dl_mm,", "l='agauss(l, sg13g2_hv_pmos_dl_mm,"),
    "factuo about 0": ("factuo='agauss(1, sg13g2_hv_nmos_factuo_mm", "factuo='agauss(0, sg13g2_hv_nmos_factuo_mm"),
    "one delvto dropped": ("              + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n", ""),
    "mm_ok off by default": ("ng=1 m=1 mm_ok=1 as=0", "ng=1 m=1 mm_ok=0 as=0"),
}


@pytest.mark.parametrize("change", list(CHANGES))
def test_changed_formula(tmp_path, change):
    """One instance line (the first) of the nMOS subcircuit changed: refused, naming the model file."""
    root = kit_copy(tmp_path)
    f = root / tables.KIT / mm.MODEL_LIB
    edit(f, *CHANGES[change])
    with pytest.raises(mm.MismatchError, match=re.escape(str(f))):
        mm.kit_mismatch("nmos", root)


def test_changed_formula_kit_wide(tmp_path, monkeypatch):
    """Every nMOS delvto line scaled by 1e6 instead of 1e12, found through PDK_ROOT."""
    root = kit_copy(tmp_path)
    f = root / tables.KIT / mm.MODEL_LIB
    f.write_text(f.read_text().replace("nmos_delvto_mm/sqrt(m*l*w*1e12)", "nmos_delvto_mm/sqrt(m*l*w*1e6)"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mm.MismatchError, match="delvto"):
        mm.kit_mismatch("nmos")


def test_unknown_kind():
    with pytest.raises(mm.MismatchError, match="dpantenna"):
        mm.kit_mismatch("dpantenna")


# --- refused inputs of the sums ---------------------------------------------------------------------

@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), float("inf"), "1e-6", None, True])
def test_mirror_refuses_a_bad_current(tile, current):
    with pytest.raises(mm.MismatchError, match="current"):
        mm.mirror_sigma(tile, "MN1", "MN2", current, 1.0)


def test_mirror_refuses_mixed_kinds(tile):
    with pytest.raises(mm.MismatchError, match="nmos diode cannot mirror into a pmos"):
        mm.mirror_sigma(tile, "MN1", "MP3", 1e-6, 1.0)


def test_device_refuses_the_other_kinds_data(tile):
    with pytest.raises(mm.MismatchError, match="pmos"):
        mm.device_sigma(tile, "MN1", 0.7, 0.7, 0.0, mm.kit_mismatch("pmos"))


def test_device_refuses_a_bias_off_the_tables(tile):
    with pytest.raises(tables.TableError):
        mm.device_sigma(tile, "MN1", 0.7, 9.0)


class StubTile:
    """Two nMOS devices A and B of 2 x 1.5 um, L 3 um, whose gm/ID is set by hand; every diode sits at
    0.6 V. Only what device_sigma and mirror_sigma call."""

    def __init__(self, gm_id):
        self.gm_id = gm_id

    def device(self, name):
        return sizes.Device(name, "nmos", wf=1.5, l=3.0, nf=2)

    def op(self, name, vgs, vds, vbs=0.0):
        i = 1e-6
        return {"id": i, "gm": self.gm_id[name] * i, "gds": 0.0, "gmb": 0.0, "cgg": 0.0, "vt": 0.5}

    def diode_vgs(self, name, current):
        return 0.6


@pytest.mark.parametrize("bad", [0.0, -5.0, float("nan")])
def test_device_refuses_a_bad_gm_id(bad):
    with pytest.raises(mm.MismatchError, match="gm/ID"):
        mm.device_sigma(StubTile({"A": bad}), "A", 0.6, 0.6)


# --- (d) the mirror's sum is not symmetric in its two devices: unequal gm/ID in both orders ---------

# Per device at A = 9 um^2: the non-threshold parts' squares (0.005/3)^2 + 2 * (1e-3)^2.
REST2 = (0.005 / 3) ** 2 + 2 * 1e-6


@pytest.mark.parametrize("diode,out", [("A", "B"), ("B", "A")])
def test_mirror_unequal_gm_id_both_orders(diode, out):
    """gm/ID 10 (A) and 20 (B): sigma^2 = e_out^2 + (g_out/g_diode)^2 e_diode^2, with
    e^2 = (g * 7 mV/3)^2 + REST2. A as the diode: k = 2, sigma = 6.618 %; B as the diode: k = 0.5,
    sigma = 3.309 %. A sum that ignored k, or took it upside down, gives another figure in one order."""
    stub = StubTile({"A": 10.0, "B": 20.0})
    e = {n: math.sqrt((g * 0.007 / 3) ** 2 + REST2) for n, g in stub.gm_id.items()}
    k = stub.gm_id[out] / stub.gm_id[diode]
    hand = math.sqrt(e[out] ** 2 + (k * e[diode]) ** 2)
    got = mm.mirror_sigma(stub, diode, out, 1e-6, 1.0)
    print(f"diode {diode}, out {out}: hand {hand:.4%}, code {got['sigma']:.4%}, k {got['k']}")
    assert got["k"] == pytest.approx(k, rel=1e-12)
    assert got["sigma"] == pytest.approx(hand, rel=1e-9)
    # The two orders' figures as written in the docstring.
    assert got["sigma"] == pytest.approx({"A": 0.06618, "B": 0.03309}[diode], rel=1e-3)
