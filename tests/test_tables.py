"""The table loader (thalamsize.tables): refusals, interpolation, and the built tables against a hand
calculation and a second simulation.

The loader tests write small tables of their own (the `small` helper below: a grid of 2 to 3 points
an axis with values from a stated formula). The tests of the built tables read build/tables, which
`make tables` writes before pytest runs (the Makefile's pytest target depends on it); a missing table
fails them, it never skips them.
"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from thalamsize import handcalc, spice, tablegen, tables

from conftest import ROOT

BUILT = ROOT / "build" / "tables"
CORNER_TEMPS = [(c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 85)]

# --- small tables written here --------------------------------------------------------------------

AX = {"L": [1.0, 4.0], "W": [1.0, 2.0], "VGS": [0.0, 1.0, 2.0], "VDS": [0.05, 3.63], "VBS": [0.0, 3.63]}


def header(ax=None, **over):
    ax = ax or AX
    h = {"kit": "ihp-sg13g2", "device": "sg13_hv_nmos", "corner": "tt", "temp": "27", "ngspice": "ngspice-45"}
    for a in tables.AXES:
        h[f"sweep.{a}"] = " ".join(f"{v:g}" for v in ax[a])
    h.update(over)
    return h


def grid_cols(f=None, ax=None):
    """Every grid point of ax (default AX), with outputs from f(L, W, VGS, VDS, VBS) -> dict
    (default: a smooth, positive set)."""
    g = np.meshgrid(*[np.array((ax or AX)[a]) for a in tables.AXES], indexing="ij")
    L, W, VGS, VDS, VBS = (x.ravel() for x in g)
    if f is None:
        out = {"ID/W": 1e-9 * np.exp(3 * VGS) * (1 + 0.1 * VDS) / L, "gm/ID": 20 - 5 * VGS + 0 * L,
               "gds/ID": 0.1 + 0 * L, "gmb/ID": 2 + 0 * L, "cgg/W": 1e-15 * L, "V_T": 0.6 + 0.1 * VBS}
    else:
        out = f(L, W, VGS, VDS, VBS)
    return {"L": L, "W": W, "VGS": VGS, "VDS": VDS, "VBS": VBS, **out}


def small(tmp_path, name="t.csv", hdr=None, cols=None) -> Path:
    p = tmp_path / name
    tables.write(p, hdr or header(), cols or grid_cols())
    return p


def edit_line(path: Path, pred, new):
    """Replace the first line for which pred(line) holds by new(line) (None deletes it)."""
    lines = path.read_text().splitlines(keepends=True)
    for i, line in enumerate(lines):
        if pred(line):
            repl = new(line)
            if repl is None:
                del lines[i]
            else:
                lines[i] = repl
            break
    else:
        raise AssertionError("no such line")
    path.write_text("".join(lines))


def test_small_table_loads(tmp_path):
    t = tables.load(small(tmp_path))
    assert t.device == "sg13_hv_nmos" and t.corner == "tt" and t.temp == 27
    r = t.at(1.0, 1.0, 1.0, 0.05, 0.0)
    assert r["ID/W"] == pytest.approx(1e-9 * math.exp(3) * 1.005)
    assert isinstance(r["gm/ID"], float)


def test_refuses_another_kit(tmp_path):
    p = small(tmp_path, hdr=header(kit="nokit"))
    with pytest.raises(tables.TableError, match=r"t\.csv: kit = 'nokit'"):
        tables.load(p)


@pytest.mark.parametrize("key", ["kit", "device", "corner", "temp", "ngspice", "sweep.VDS"])
def test_refuses_missing_header_key(tmp_path, key):
    p = small(tmp_path)
    edit_line(p, lambda s: s.startswith(f"# {key} ="), lambda s: None)
    with pytest.raises(tables.TableError, match=f"the header has no {key}"):
        tables.load(p)


def test_refuses_unknown_device(tmp_path):
    with pytest.raises(tables.TableError, match="device = 'sg13_lv_nmos'"):
        tables.load(small(tmp_path, hdr=header(device="sg13_lv_nmos")))


def test_refuses_garbled_header(tmp_path):
    with pytest.raises(tables.TableError, match="sweep.VGS .* not a list of numbers"):
        tables.load(small(tmp_path, hdr=header(**{"sweep.VGS": "0 1 two"})))
    with pytest.raises(tables.TableError, match="temp = 'warm'"):
        tables.load(small(tmp_path, hdr=header(temp="warm")))
    with pytest.raises(tables.TableError, match="sweep.L does not rise"):
        tables.load(small(tmp_path, hdr=header(**{"sweep.L": "4 1"})))


@pytest.mark.parametrize("col", tables.COLUMNS)
def test_refuses_missing_column(tmp_path, col):
    cols = grid_cols()
    p = tmp_path / "t.csv"
    names = [c for c in tables.COLUMNS if c != col]
    data = np.column_stack([cols[c] for c in names])
    text = "".join(f"# {k} = {v}\n" for k, v in header().items()) + ",".join(names) + "\n"
    text += "\n".join(",".join(f"{x:.6g}" for x in row) for row in data) + "\n"
    p.write_text(text)
    with pytest.raises(tables.TableError, match=f"missing column '{re.escape(col)}'"):
        tables.load(p)



@pytest.mark.parametrize("bad", ["abc", "", "nan", "1.2.3", "inf"])
def test_refuses_non_numeric_entry(tmp_path, bad):
    p = small(tmp_path)
    lines = p.read_text().splitlines()
    first = next(i for i, s in enumerate(lines) if s.startswith("L,"))
    fields = lines[first + 3].split(",")
    fields[6] = bad  # gm/ID of the third data row
    lines[first + 3] = ",".join(fields)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match=rf"line {first + 4}, column gm/ID: .* is not a number"):
        tables.load(p)


def test_refuses_hole_in_sweep(tmp_path):
    p = small(tmp_path)
    edit_line(p, lambda s: s.startswith("4,2,1,3.63,0,"), lambda s: None)
    with pytest.raises(tables.TableError, match=r"hole in the sweep: no row at L 4, W 2, VGS 1, VDS 3\.63, VBS 0 "
                                                 r"\(1 grid points missing\)"):
        tables.load(p)


def test_refuses_point_twice(tmp_path):
    p = small(tmp_path)
    edit_line(p, lambda s: s.startswith("1,1,0,0.05,0,"), lambda s: s + s)
    with pytest.raises(tables.TableError, match="appears 2 times"):
        tables.load(p)


def test_refuses_value_off_the_sweep(tmp_path):
    p = small(tmp_path)
    edit_line(p, lambda s: s.startswith("1,1,1,0.05,0,"), lambda s: s.replace("1,1,1,0.05,0,", "1,1,1.001,0.05,0,", 1))
    with pytest.raises(tables.TableError, match="VGS = 1.001 is not on the header's sweep"):
        tables.load(p)


def test_refuses_missing_file_and_garbage(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        tables.load(tmp_path / "none.csv")
    p = tmp_path / "junk.csv"
    p.write_bytes(b"# kit = ihp-sg13g2\n\x00\xff\xfe garbage")
    with pytest.raises(tables.TableError):
        tables.load(p)
    p.write_text("".join(f"# {k} = {v}\n" for k, v in header().items()))  # a header and nothing else
    with pytest.raises(tables.TableError, match="not a readable CSV table|no rows"):
        tables.load(p)


def test_refuses_non_positive_current(tmp_path):
    cols = grid_cols()
    cols["ID/W"] = cols["ID/W"].copy()
    cols["ID/W"][5] = 0.0
    with pytest.raises(tables.TableError, match="ID/W is zero or negative"):
        tables.load(small(tmp_path, cols=cols))


def test_find_checks_the_header(tmp_path):
    small(tmp_path, name="sg13_hv_pmos_tt_27.csv")  # says sg13_hv_nmos inside
    with pytest.raises(tables.TableError, match="the header says sg13_hv_nmos"):
        tables.find(tmp_path, "sg13_hv_pmos", "tt", 27)
    small(tmp_path, name="sg13_hv_nmos_ss_m40.csv", hdr=header(corner="ss", temp="-40"))
    assert tables.find(tmp_path, "sg13_hv_nmos", "ss", -40).temp == -40


# --- requests at and just past each end of each axis -----------------------------------------------

@pytest.mark.parametrize("axis,inside,outside", [
    ("L", 1.0, 0.99), ("L", 4.0, 4.01), ("W", 1.0, 0.99), ("W", 2.0, 2.01), ("VGS", 0.0, -0.01),
    ("VGS", 2.0, 2.01), ("VDS", 0.05, 0.04), ("VDS", 3.63, 3.64), ("VBS", 0.0, -0.01), ("VBS", 3.63, 3.64)])
def test_range_end_served_just_past_refused(tmp_path, axis, inside, outside):
    t = tables.load(small(tmp_path))
    req = dict(L=2.0, W=1.5, VGS=1.0, VDS=1.0, VBS=1.0)
    t.at(**{**req, axis: inside})
    with pytest.raises(tables.TableError, match=f"{axis} = {outside:g} is outside the swept range"):
        t.at(**{**req, axis: outside})


def test_refuses_unknown_output_and_nan_request(tmp_path):
    t = tables.load(small(tmp_path))
    with pytest.raises(tables.TableError, match="no output 'gm'"):
        t.at(1, 1, 1, 1, 1, outputs=("gm",))
    with pytest.raises(tables.TableError, match="VDS = nan is not a number"):
        t.at(1, 1, 1, float("nan"), 1)


# --- interpolation with unequal neighbours, both orders --------------------------------------------

def one_axis_table(tmp_path, axis, lo, hi):
    """gm/ID and ID/W that change along `axis` only, from lo at its first point to hi at its last."""
    def f(L, W, VGS, VDS, VBS):
        x = {"L": L, "W": W, "VGS": VGS, "VDS": VDS, "VBS": VBS}[axis]
        first = x == AX[axis][0]
        v = np.where(first, lo, hi).astype(float)
        if axis == "VGS":  # three points on this axis: the middle one takes hi as well
            v = np.where(x == AX["VGS"][0], lo, hi).astype(float)
        return {"ID/W": v * 1e-6, "gm/ID": v, "gds/ID": v, "gmb/ID": v, "cgg/W": v * 1e-15, "V_T": v}
    return tables.load(small(tmp_path, name=f"{axis}_{lo}_{hi}.csv", cols=grid_cols(f)))


@pytest.mark.parametrize("lo,hi", [(10.0, 30.0), (30.0, 10.0)])
@pytest.mark.parametrize("axis", ["L", "W", "VDS", "VBS"])
def test_interpolation_weights(tmp_path, axis, lo, hi):
    """A quarter of the way along a two-point axis (in its own coordinate: ln L, 1/W, volts), an
    output is lo + (hi - lo) / 4 and ID/W is lo^(3/4) hi^(1/4), whichever neighbour is the greater.
    (L and VBS have two points here, so their quadratic rule falls back to the straight line.) Along
    V_DS, ID/W follows the Hermite rule with the nodes' gds/ID as slopes (lo and hi per volt here):
    test_interpolation_vds_hermite_reproduces_a_cubic holds that."""
    t = one_axis_table(tmp_path, axis, lo, hi)
    a0, a1 = AX[axis][0], AX[axis][1]
    if axis == "L":
        q = math.exp(math.log(a0) + 0.25 * (math.log(a1) - math.log(a0)))
    elif axis == "W":
        q = 1.0 / (1 / a0 + 0.25 * (1 / a1 - 1 / a0))
    else:
        q = a0 + 0.25 * (a1 - a0)
    req = dict(L=1.0, W=1.0, VGS=0.0, VDS=0.05, VBS=0.0)
    req[axis] = q
    r = t.at(**req)
    assert r["gm/ID"] == pytest.approx(lo + 0.25 * (hi - lo), rel=1e-9)
    assert r["V_T"] == pytest.approx(lo + 0.25 * (hi - lo), rel=1e-9)
    if axis == "VDS":
        h = a1 - a0
        hermite = (0.84375 * math.log(lo) + 0.15625 * math.log(hi)
                   + h * (0.140625 * lo - 0.046875 * hi))  # s = 1/4: h00, h01, h10, h11
        assert r["ID/W"] == pytest.approx(1e-6 * math.exp(hermite), rel=1e-9)
    else:
        assert r["ID/W"] == pytest.approx(1e-6 * lo ** 0.75 * hi ** 0.25, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_interpolation_vds_hermite_reproduces_a_cubic(tmp_path, sign):
    """Along V_DS, ln(ID/W) between two nodes is the cubic Hermite curve whose slopes are the nodes'
    gds/ID, so a cubic in V_DS whose derivative the table gives as gds/ID comes back exactly, rising
    or falling; straight lines in ln(ID/W) miss it inside the interval."""
    nodes = [0.05, 0.3, 1.0, 1.65, 3.63]
    ax = dict(AX, VDS=nodes)

    def cubic(v):
        return sign * (0.4 * v - 0.3 * v**2 + 0.05 * v**3)

    def slope(v):
        return sign * (0.4 - 0.6 * v + 0.15 * v**2)

    def f(L, W, VGS, VDS, VBS):
        return {"ID/W": 1e-7 * np.exp(cubic(VDS)), "gm/ID": 10 + 0 * L, "gds/ID": slope(VDS),
                "gmb/ID": 1 + 0 * L, "cgg/W": 1e-15 + 0 * L, "V_T": 0.5 + 0 * L}
    t = tables.load(small(tmp_path, hdr=header(ax), cols=grid_cols(f, ax)))
    for v in (0.1, 0.61, 0.75, 1.3, 2.7):
        r = t.at(1.0, 1.0, 0.5, v, 0.0)
        assert math.log(r["ID/W"] / 1e-7) == pytest.approx(cubic(v), abs=1e-6)  # 7 digits written
    a, b = 0.3, 1.0
    straight = cubic(a) + (0.61 - a) / (b - a) * (cubic(b) - cubic(a))
    assert abs(straight - cubic(0.61)) > 1e-3  # the case would catch the straight line


@pytest.mark.parametrize("lo,hi", [(10.0, 30.0), (30.0, 10.0)])
def test_interpolation_quadratic_end_interval(tmp_path, lo, hi):
    """VGS has three points (0, 1, 2 V) here: at 0.25 V the one quadratic through them weighs the
    nodes 0.65625, 0.4375 and -0.09375; with lo at 0 V and hi at 1 and 2 V that is
    0.65625 lo + 0.34375 hi, in either order."""
    t = one_axis_table(tmp_path, "VGS", lo, hi)
    r = t.at(1.0, 1.0, 0.25, 0.05, 0.0)
    assert r["gm/ID"] == pytest.approx(0.65625 * lo + 0.34375 * hi, rel=1e-9)
    assert r["ID/W"] == pytest.approx(1e-6 * lo ** 0.65625 * hi ** 0.34375, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("axis", ["L", "VGS", "VBS"])
def test_interpolation_quadratic_axes_reproduce_a_parabola(tmp_path, axis, sign):
    """Along L (in ln L), VGS and VBS (five points each here) the rule reproduces a parabola exactly
    in every interval, end and interior, whether it rises or falls; straight lines would miss by up
    to c h^2 / 4 at a midpoint."""
    nodes = [1.0, 2.0, 4.0, 8.0, 16.0] if axis == "L" else [0.0, 0.3, 0.6, 0.9, 1.2]
    ax = dict(AX, **{axis: nodes})

    def coord(x):
        return np.log(x) / np.log(16.0) * 1.2 if axis == "L" else x

    def para(x):
        c = coord(x)
        return 5.0 + sign * (2.0 * c - 3.0 * c * c)

    def f(L, W, VGS, VDS, VBS):
        v = para({"L": L, "VGS": VGS, "VBS": VBS}[axis])
        return {"ID/W": 1e-6 * np.exp(v), "gm/ID": v, "gds/ID": v, "gmb/ID": v, "cgg/W": 1e-15 + 0 * v, "V_T": v}
    t = tables.load(small(tmp_path, hdr=header(ax), cols=grid_cols(f, ax)))
    queries = (1.3, 2.9, 5.5, 14.0) if axis == "L" else (0.1, 0.45, 0.75, 1.15)
    for x in queries:
        req = dict(L=1.0, W=1.0, VGS=0.5, VDS=0.05, VBS=0.5)
        req[axis] = x
        r = t.at(**req)
        assert r["gm/ID"] == pytest.approx(para(x), rel=1e-6)  # written to 7 digits
        assert math.log(r["ID/W"] / 1e-6) == pytest.approx(para(x), rel=1e-6)


@pytest.mark.parametrize("lo,hi", [(1e-9, 1e-7), (1e-7, 1e-9)])
def test_vgs_for_inverts_and_refuses_a_falling_curve(tmp_path, lo, hi):
    def f(L, W, VGS, VDS, VBS):
        idw = lo * (hi / lo) ** (VGS / 2.0)  # log-linear in V_GS from lo at 0 V to hi at 2 V
        return {"ID/W": idw, "gm/ID": 1 + 0 * L, "gds/ID": 0 * L, "gmb/ID": 1 + 0 * L,
                "cgg/W": 1e-15 + 0 * L, "V_T": 0.5 + 0 * L}
    t = tables.load(small(tmp_path, cols=grid_cols(f)))
    target = math.sqrt(lo * hi) * (hi / lo) ** 0.125  # a quarter of the way past the middle point
    if hi > lo:
        assert t.vgs_for(target, 1, 1, 1, 1) == pytest.approx(1.25, rel=1e-9)
        with pytest.raises(tables.TableError, match="outside"):
            t.vgs_for(hi * 1.01, 1, 1, 1, 1)
        with pytest.raises(tables.TableError, match="outside"):
            t.vgs_for(lo * 0.99, 1, 1, 1, 1)
    else:
        with pytest.raises(tables.TableError, match="outside|does not rise"):
            t.vgs_for(target, 1, 1, 1, 1)
    with pytest.raises(tables.TableError, match="not a positive current density"):
        t.vgs_for(-1e-9, 1, 1, 1, 1)


# --- the built tables ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    if not (BUILT / ".done").is_file():
        raise AssertionError(f"{BUILT} is not complete: run `make tables` (the Makefile runs it before pytest)")
    return {(d, c, t): BUILT / f"{tables.table_name(d, c, t)}.csv"
            for d in tables.DEVICES for c, t in CORNER_TEMPS}


def test_table_count_and_headers(built):
    """2 devices x 15 corner-temperature pairs, no other table, each complete and labelled."""
    assert len(built) == 30
    on_disk = sorted(p.name for p in BUILT.glob("*.csv"))
    assert on_disk == sorted(p.name for p in built.values())
    for (d, c, temp), p in built.items():
        t = tables.find(BUILT, d, c, temp)
        assert t.header["kit"] == "ihp-sg13g2"
        assert t.header["ngspice"] == "ngspice-45"
        assert t.axes["VDS"].tolist() == [0.05, 0.3, 1.0, 1.65, 2.0, 2.5, 2.97, 3.3, 3.63]
        vbs = t.axes["VBS"]
        assert vbs[0] == 0 and vbs[-1] == pytest.approx(3.63) and np.max(np.diff(vbs)) <= 0.3 + 1e-9
        vgs = t.axes["VGS"]
        assert vgs[0] == 0 and vgs[-1] == pytest.approx(3.63)
        assert t.axes["L"][0] == (0.45 if d == "sg13_hv_nmos" else 0.40) and t.axes["L"][-1] == 10
        assert len(t.axes["W"]) >= 3
    assert (BUILT / "gmid_tt_27.png").stat().st_size > 10_000


def test_built_range_vds_363_served_364_refused(built):
    """DR-4: the ff corners run at 3.63 V."""
    t = tables.find(BUILT, "sg13_hv_nmos", "ff", 85)
    t.at(0.45, 0.5, 0.0, 3.63, 3.63)
    for axis in ("VDS", "VBS", "VGS"):
        req = dict(L=0.45, W=0.5, VGS=0.0, VDS=3.63, VBS=0.0)
        req[axis] = 3.64
        with pytest.raises(tables.TableError, match=f"{axis} = 3.64 is outside the swept range 0(.05)? to 3.63"):
            t.at(**req)


# Hand calculation: the kit's process specification (SG13G2 process specification, HV MOS tables,
# parameter "Sub Threshold Slope", measurement note A.e: |V_DS| = 0.1 V, V_BS = 0, currents J_SS1 and
# J_SS2 times W/L) gives 84 mV/decade for the HV nMOS (W x L = 10 x 0.45 um, J_SS 0.5 and 5 nA) and
# -92 mV/decade for the HV pMOS (10 x 0.4 um, J_SS 0.1 and 1 nA). In weak inversion
# gm/ID = 1 / (n kT/q) with n = S / (ln(10) kT/q), that is ln(10) / S: 27.4 /V and 25.0 /V.
# The pMOS figure is negative because V_GS falls as |I_D| rises; the table holds magnitudes, so its
# |V_GS| rises with |I_D| and its gm/ID is positive: the hand figure compared is ln(10) / |S|.
@pytest.mark.parametrize("device,current", [("sg13_hv_pmos", 2.3e-7), ("sg13_hv_nmos", 1e-11), ("sg13_hv_nmos", 1.5e-6)])
def test_vgs_for_is_the_inverse_of_at(built, device, current):
    """vgs_for solves the same interpolant that `at` serves: the current at the V_GS it returns is
    the one asked for (a 3/3 um mirror device in moderate inversion, MF1's size in weak inversion and
    MN3's size above threshold, tt, 27 C). The straight line between the V_GS nodes that it used
    before missed by 2 % in moderate inversion."""
    t = tables.find(BUILT, device, "tt", 27)
    for l, w, vds, vbs in ((3.0, 1.5, 0.75, 0.0), (1.0, 2.0, 2.6, 0.6), (8.0, 0.5, 2.3, 0.0)):
        v = t.vgs_for(current / w, l, w, vds, vbs)
        back = t.at(l, w, v, vds, vbs)["ID/W"] * w
        assert back == pytest.approx(current, rel=1e-5)


def test_vgs_for_fails_plainly_past_its_step_count(built, monkeypatch):
    """The root solve stops after VGS_MAXITER steps (a count); one step is too few, and that is an
    error naming the cause, never a V_GS."""
    t = tables.find(BUILT, "sg13_hv_pmos", "tt", 27)
    monkeypatch.setattr(tables, "VGS_MAXITER", 1)
    with pytest.raises(tables.TableError, match="within 1 steps"):
        t.vgs_for(2.3e-7 / 1.5, 3.0, 1.5, 0.75, 0.0)


# The table's widest finger is 5 um; a 10 um device is two such fingers side by side, with the same
# current density and gm/ID.
SPEC_SLOPE = {"sg13_hv_nmos": (84e-3, 0.45, 0.5e-9), "sg13_hv_pmos": (-92e-3, 0.40, 0.1e-9)}


@pytest.mark.parametrize("device", tables.DEVICES)
def test_weak_inversion_gm_id_against_process_specification(built, device):
    s_spec, l, jss1 = SPEC_SLOPE[device]
    t = tables.find(BUILT, device, "tt", 27)
    ut = handcalc.thermal_voltage(27.0)
    n = abs(s_spec) / (math.log(10) * ut)
    hand = 1 / (n * ut)
    i1, i2 = jss1 / l, 10 * jss1 / l  # A/um: J_SS W/L over W
    v1, v2 = (t.vgs_for(i, l, 5.0, 0.1, 0.0) for i in (i1, i2))
    assert v2 > v1, "|V_GS| must rise with |I_D| in the table (magnitudes) for both devices"
    signed_slope = (v2 - v1) * (1 if s_spec > 0 else -1)  # V_GS itself: falls for the pMOS
    assert signed_slope == pytest.approx(s_spec, rel=0.10)
    vm = t.vgs_for(math.sqrt(i1 * i2), l, 5.0, 0.1, 0.0)
    g = t.at(l, 5.0, vm, 0.1, 0.0)["gm/ID"]
    assert g > 0
    assert g == pytest.approx(hand, rel=0.10)  # a factor of 2 or a swapped sense fails


def single_op(device, w, l, vgs, vds, vbs, folder):
    """The device alone at tt, 27 C (tests/cases/single_device_op.sp): abs(I_D), and gm, gds and gmb
    as central differences of abs(I_D) (+-2 mV on abs(V_GS), +-20 mV on abs(V_DS) and abs(V_BS)),
    in the table's senses, and the total gate capacitance from the AC gate current at 1 MHz."""
    s = -1 if device == "sg13_hv_pmos" else 1
    deck = (ROOT / "tests" / "cases" / "single_device_op.sp").read_text()
    for k, v in dict(corner="tt", temp=27, device=device, w=w, l=l, vg=s * vgs, vd=s * vds, vb=-s * vbs,
                     sg=s, sb=-s).items():
        deck = deck.replace("{" + k + "}", f"{v:g}" if isinstance(v, float) else str(v))
    out = spice.values(spice.run(deck, folder))
    for key in ("id0", "idglo", "idghi", "iddlo", "iddhi", "idblo", "idbhi", "igim"):
        assert key in out, f"the deck printed no {key}"
    a = {k: abs(v) for k, v in out.items()}
    return {
        "I": a["id0"],
        "gm": (a["idghi"] - a["idglo"]) / 0.004,   # abs(V_GS) up
        "gds": (a["iddhi"] - a["iddlo"]) / 0.04,   # abs(V_DS) up
        "gmb": (a["idblo"] - a["idbhi"]) / 0.04,   # V_BS towards forward = abs(V_BS) down
        "cgg": a["igim"] / (2 * math.pi * 1e6),
    }


# Second simulation: one device alone (tests/cases/single_device_op.sp) at a strong-inversion point,
# V_GS off the table's grid (1.5 V lies between 1.485 and 1.54 V), L, W, V_DS on it, V_BS 0.6 V so
# that the bulk's sense is part of the check. gm, gds and gmb there are central differences of the
# drain current and the gate capacitance comes from an AC analysis, not from the model outputs that
# the table holds. Within 1 %.
POINT = dict(L=1.0, VGS=1.5, VDS=1.65, VBS=0.6)
WIDTH = {"sg13_hv_nmos": 2.0, "sg13_hv_pmos": 1.0}


@pytest.mark.parametrize("device", tables.DEVICES)
def test_strong_inversion_point_against_single_device_op(built, device, tmp_path):
    w = WIDTH[device]
    m = single_op(device, w, POINT["L"], POINT["VGS"], POINT["VDS"], POINT["VBS"], tmp_path / "op")
    assert m["gm"] > 0 and m["gds"] > 0 and m["gmb"] > 0
    t = tables.find(BUILT, device, "tt", 27)
    assert not np.isclose(t.axes["VGS"], POINT["VGS"]).any()
    r = t.at(POINT["L"], w, POINT["VGS"], POINT["VDS"], POINT["VBS"])
    assert r["ID/W"] == pytest.approx(m["I"] / w, rel=0.01)
    assert r["gm/ID"] == pytest.approx(m["gm"] / m["I"], rel=0.01)
    assert r["gds/ID"] == pytest.approx(m["gds"] / m["I"], rel=0.01)
    assert r["gmb/ID"] == pytest.approx(m["gmb"] / m["I"], rel=0.01)
    assert r["cgg/W"] == pytest.approx(m["cgg"] / w, rel=0.01)


# The same with every coordinate off the grid (DR-9: W between the swept finger widths), in moderate
# and strong inversion, for ID/W and gm/ID. Within 3 %; when written (tt, 27 C) the largest error of
# the four was 2.4 % (nMOS ID/W and pMOS gm/ID at 0.7/0.7 um).
OFF_GRID = [("sg13_hv_nmos", 1.5, 1.5, 1.2, 2.2, 1.05), ("sg13_hv_pmos", 3.0, 5.0, 1.2, 2.2, 1.0),
            ("sg13_hv_nmos", 0.7, 0.7, 0.9, 0.7, 0.45), ("sg13_hv_pmos", 0.7, 0.7, 0.9, 0.7, 0.45)]


@pytest.mark.parametrize("device,w,l,vgs,vds,vbs", OFF_GRID)
def test_off_grid_points_against_single_device_op(built, tmp_path, device, w, l, vgs, vds, vbs):
    m = single_op(device, w, l, vgs, vds, vbs, tmp_path / "op")
    t = tables.find(BUILT, device, "tt", 27)
    for a, x in zip(tables.AXES, (l, w, vgs, vds, vbs)):
        assert not np.isclose(t.axes[a], x).any(), f"{a} = {x} is on the grid"
    r = t.at(l, w, vgs, vds, vbs)
    assert r["ID/W"] == pytest.approx(m["I"] / w, rel=0.03)
    assert r["gm/ID"] == pytest.approx(m["gm"] / m["I"], rel=0.03)


# The same in weak inversion (ID/W from 0.16 pA/um to 7 nA/um), where a few millivolts of threshold
# between grid points is a few per cent of current. Within 3 % as above; when written the ID/W errors
# were -2.8 % to +3.9 % and the gm/ID errors under 1.1 %. The pMOS 0.4/0.5 um case, between the two
# narrowest widths and the two shortest lengths, reads ID/W 3.9 % high: a listed miss
# (miss:tables:weak_inversion_narrow_short in signoff/pending), kept as it is.
WEAK = [("sg13_hv_nmos", 0.7, 1.0, 0.4, 1.65, 0.0), ("sg13_hv_nmos", 1.5, 1.0, 0.4, 1.65, 0.0),
        ("sg13_hv_nmos", 1.0, 1.5, 0.4, 1.65, 0.0), ("sg13_hv_nmos", 0.7, 0.7, 0.35, 1.65, 0.45),
        ("sg13_hv_pmos", 0.7, 1.0, 0.4, 1.65, 0.0), ("sg13_hv_pmos", 1.5, 1.5, 0.45, 1.65, 0.45),
        ("sg13_hv_nmos", 3.0, 5.0, 0.45, 2.2, 1.05),
        pytest.param("sg13_hv_pmos", 0.4, 0.5, 0.45, 1.65, 0.0, marks=pytest.mark.xfail(
            strict=True, reason="listed miss: miss:tables:weak_inversion_narrow_short (signoff/pending)"))]


@pytest.mark.parametrize("device,w,l,vgs,vds,vbs", WEAK)
def test_weak_inversion_off_grid_points_against_single_device_op(built, tmp_path, device, w, l, vgs, vds, vbs):
    m = single_op(device, w, l, vgs, vds, vbs, tmp_path / "op")
    t = tables.find(BUILT, device, "tt", 27)
    r = t.at(l, w, vgs, vds, vbs)
    assert r["ID/W"] < 1e-8 and r["gm/ID"] > 20, "the point must lie in weak inversion"
    assert r["gm/ID"] == pytest.approx(m["gm"] / m["I"], rel=0.03)
    assert r["ID/W"] == pytest.approx(m["I"] / w, rel=0.03)


# Hand figures of V_T and the saturation current from the same process specification (HV MOS tables;
# measurement A.a2: abs(V_DS) 0.1 V, V_BS 0, V_T extrapolated from the steepest slope of I_D against
# V_GS, less V_DS / 2; A.b2: abs(V_GS) = abs(V_DS) = 3.3 V): long-channel V_T 0.69 V (nMOS,
# 10 x 10 um) and -0.70 V (pMOS), saturation current 560 uA/um (nMOS, 10 x 0.45 um) and -240 uA/um
# (pMOS, 10 x 0.4 um); the table's figures are magnitudes. The extrapolated V_T is formed from the
# table's ID/W and gm/ID the way the specification measures it, within 5 %. The table's V_T column is
# the model's own threshold, another definition: when written it read 0.558 V (nMOS, 19 % under the
# extrapolated figure) and 0.686 V (pMOS, 2 % under), so that comparison allows 25 %, which still
# fails a factor of 2 or a sign.
SPEC_VT_IDS = {"sg13_hv_nmos": (0.69, 0.45, 560e-6), "sg13_hv_pmos": (-0.70, 0.40, -240e-6)}


@pytest.mark.parametrize("device", tables.DEVICES)
def test_threshold_and_saturation_current_against_process_specification(built, device):
    vt, lmin, ids = SPEC_VT_IDS[device]
    t = tables.find(BUILT, device, "tt", 27)
    vg = np.linspace(0.2, 2.0, 361)
    r = t.at(10.0, 5.0, vg, 0.1, 0.0, outputs=("ID/W", "gm/ID"))
    gm = r["gm/ID"] * r["ID/W"]
    k = int(np.argmax(gm))
    assert 0 < k < len(vg) - 1, "the steepest point must lie inside the V_GS range searched"
    extrapolated = vg[k] - r["ID/W"][k] / gm[k] - 0.1 / 2
    assert extrapolated == pytest.approx(abs(vt), rel=0.05)
    column = t.at(10.0, 5.0, abs(vt), 0.1, 0.0)["V_T"]
    assert column > 0
    assert column == pytest.approx(abs(vt), rel=0.25)
    sat = t.at(lmin, 5.0, 3.3, 3.3, 0.0)["ID/W"]
    assert sat == pytest.approx(abs(ids), rel=0.15)


def test_table_sweep_is_the_generators(built):
    """What the tables hold is the sweep that tablegen states (its budget counts that sweep)."""
    t = tables.find(BUILT, "sg13_hv_pmos", "tt", 27)
    assert t.axes["L"].tolist() == list(tablegen.L_UM["sg13_hv_pmos"])
    assert t.axes["W"].tolist() == list(tablegen.W_UM)
    assert np.allclose(t.axes["VGS"], tablegen.VGS_V)
    assert t.axes["VBS"].tolist() == list(tablegen.VBS_V)


# --- the fast paths against the rule they stand for ------------------------------------------------

@pytest.mark.parametrize("device", tables.DEVICES)
def test_fast_weights_are_the_rule(built, device):
    """_fast_weights (each interval's weights kept as quadratics) gives _weights's nodes and weights
    within 1e-12 on every axis of a built table: at every node and at 500 points drawn inside the
    sweep (seed 3)."""
    t = tables.find(BUILT, device, "tt", 27)
    rng = np.random.default_rng(3)
    for a in tables.AXES:
        c = t._coords(a, t.axes[a])
        x = np.concatenate([c, rng.uniform(c[0], c[-1], 500)])
        i1, w1 = t._weights(a, x)
        i2, w2 = t._fast_weights(a, x)
        assert np.all((i1 == i2) | (np.abs(w1) < 1e-12)), a
        assert np.abs(w1 - w2).max() < 1e-12, a


@pytest.mark.parametrize("device", tables.DEVICES)
def test_device_view_is_the_whole_rule(built, device):
    """A point with one L and one W goes through that size's DeviceView; the same point as arrays of
    one L and W takes the whole five-axis tensor product. Every output agrees within 1e-12 at 200
    points drawn off the grid (seed 4), and so does vgs_for with the inverse of the whole rule."""
    t = tables.find(BUILT, device, "tt", 27)
    rng = np.random.default_rng(4)
    for _ in range(200):
        p = {a: float(rng.uniform(t.axes[a][0], t.axes[a][-1])) for a in tables.AXES}
        p["VGS"] = float(rng.uniform(0.3, 2.0))
        fast = t.at(**p)
        whole = t.at(**{a: (np.array([v]) if a in ("L", "W") else v) for a, v in p.items()})
        for out in tables.OUTPUTS:
            assert fast[out] == pytest.approx(float(whole[out][0]), rel=1e-12, abs=1e-300), out
    v = t.vgs_for(1e-7, 2.0, 1.0, 1.0, 0.3)
    whole = t.at(np.array([2.0]), np.array([1.0]), v, 1.0, 0.3, outputs=("ID/W",))["ID/W"][0]
    assert whole == pytest.approx(1e-7, rel=1e-9)


def test_device_views_are_bounded_and_range_checked(built):
    """Views are kept by size up to VIEWS a table, the oldest dropped first; a size outside the sweep
    is refused, not extrapolated."""
    t = tables.find(BUILT, "sg13_hv_nmos", "tt", 27)
    first = t.view(1.0, 1.0)
    assert t.view(1.0, 1.0) is first
    for k in range(tables.VIEWS):
        t.view(1.0 + 1e-4 * (k + 1), 1.0)
    assert len(t._views) == tables.VIEWS
    assert (1.0, 1.0) not in t._views
    with pytest.raises(tables.TableError, match="L = 11 is outside the swept range"):
        t.view(11.0, 1.0)
    with pytest.raises(tables.TableError, match="W = 0.2 is outside the swept range"):
        t.view(1.0, 0.2)
