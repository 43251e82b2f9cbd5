"""col_iv's equations against the kit's resistor and capacitor alone, the converter alone, Monte
Carlo samples and hand sums, and their refusals."""
import dataclasses
import math
import shutil

import numpy as np
import pytest

from thalamsize import netlist, sizes, spice, specification
from thalamsize.equations import EquationError, bias, iv, mismatch

from conftest import ROOT, SPEC, fill, kit_copy

IV = ROOT / "design" / "iv.sizes.toml"
TILE = ROOT / "design" / "column.sizes.toml"
BIAS = ROOT / "design" / "bias.sizes.toml"
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
U_T = 1.380649e-23 * 300.15 / 1.602176634e-19     # at 27 C
# one-element decks
TOL_KIT = 1e-3
# the converter alone: loop gain, steps (the large-signal model read 36 % fast to 26 % slow), offset
TOL_PM_DEG = 5.0
TOL_FC = 0.1
TOL_GAIN = 0.1
TOL_STEP = 0.45
TOL_OFFSET_V = 20e-6
TOL_IDD = 0.02
# 100 samples: a sigma's standard error is 7 %
MC_SAMPLES = 100
TOL_MC = 0.25


@pytest.fixture(scope="module")
def tt(corners):
    return iv.IVCell.load(corners["tt"], IV, SPEC, TABLES, BIAS, TILE)


@pytest.fixture(scope="module")
def tt_figures(tt):
    return iv.figures(tt)


@pytest.fixture(scope="module")
def cell_text(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    netlist.render_all(TILE, SPEC, out, bias_sizes=BIAS, iv_sizes=IV)
    return (out / "cells" / "col_iv.spice").read_text()


# kit rppd and cap_cmim

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_rppd_against_a_one_resistor_deck(corners, tmp_path, corner):
    """RF of the sizes against the kit's rppd alone at 50 mV."""
    c = corners[corner]
    rf = sizes.load(IV)["RF"]
    pred = bias.kit_rppd(c.res).resistance(rf.w, rf.l, rf.b, rf.ps, c.temp)
    out = spice.values(spice.run(fill((CASES / "rppd_one.sp").read_text(), dict(
        res=bias.library(c.res), temp=c.temp, w=rf.w, l=rf.l, b=rf.b, ps=rf.ps, v=0.05)), tmp_path / corner))
    assert "r" in out, "the resistor deck printed no r"
    assert pred == pytest.approx(out["r"], rel=TOL_KIT)


def test_rppd_reads_the_kit():
    """rppd's width adds 6 nm in the subcircuit and 6 nm on the card; its card has no tc2rc (0)."""
    k = bias.kit_rppd("typ")
    assert k.kind == "rppd"
    assert (k.rsh, k.dw, k.xw, k.tc1, k.tc2, k.tc1rc, k.tc2rc) == pytest.approx(
        (260.0, -0.006, 0.006, 170e-6, 0.4e-6, -950e-6, 0.0))
    assert bias.kit_rppd("wcs").rsh == 286.0 and bias.kit_rppd("bcs").rsh == 234.0
    # by hand, 10 um, no bends, 27 C
    assert k.resistance(0.5, 10.0, 0, 0.18, 27.0) == pytest.approx(260 * 10 / 0.512 + 2 * 35e-6 / 0.5e-6)


@pytest.mark.parametrize("cap,temp", [("typ", 27), ("wcs", -40), ("bcs", 85)])
def test_cmim_against_a_one_capacitor_deck(tmp_path, cap, temp):
    """CF of the sizes against the kit's cap_cmim alone at 1 MHz."""
    cf = sizes.load(IV)["CF"]
    pred = iv.kit_cmim(cap).capacitance(cf.w, cf.l, temp)
    out = spice.values(spice.run(fill((CASES / "col_iv_cmim_one.sp").read_text(), dict(
        cap=iv.cap_library(cap), temp=temp, w=cf.w, l=cf.l, f=1e6)), tmp_path / cap))
    assert "c" in out, "the capacitor deck printed no c"
    assert pred == pytest.approx(out["c"], rel=TOL_KIT)


def test_cmim_by_hand():
    """1.5 fF/um2 times 1.1 at wcs, 40 aF/um of perimeter, at the model's 27 C."""
    assert iv.kit_cmim("wcs").capacitance(20, 10, 27) == pytest.approx(1.1 * 1.5e-15 * 200 + 40e-18 * 60)
    assert iv.kit_cmim("bcs").carea == pytest.approx(0.9 * 1.5e-15)


@pytest.mark.parametrize("edit,drop,message", [
    (None, iv.CAP_LIB, r"cornerCAP\.lib: cannot read the kit's file"),
    (None, iv.CAP_MODEL_LIB, r"capacitors_mod\.lib: cannot read the kit's file"),
    ((iv.CAP_LIB, ".LIB cap_wcs\n", ".LIB cap_worst\n"), None, r"no library cap_wcs"),
    ((iv.CAP_LIB, ".param cap_carea = 1.1*1.5E-15", ".param cap_carea = 1.1*1.5EE-15"), None,
     r"cap_wcs cap_carea = '1\.5EE-15' is not a plain number"),
    ((iv.CAP_LIB, ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n", ".LIB cap_wcs\n"), None,
     r"library cap_wcs sets cap_carea 0 times"),
    ((iv.CAP_MODEL_LIB, "CJ=cap_carea", "CJ=1.5e-15"), None, r"CJ = 1\.5e-15 is not cap_carea"),
    ((iv.CAP_MODEL_LIB, "CJSW=40E-18", "CJSW=40E-18 NARROW=1e-7"), None, r"cmim_core sets narrow"),
    ((iv.CAP_MODEL_LIB, "CJSW=40E-18", "CJSW=4OE-18"), None, r"cjsw = '4OE-18' is not a plain number"),
    ((iv.CAP_MODEL_LIB, "TC2=2E-9 ", ""), None, r"no tc2 in model cmim_core"),
    ((iv.CAP_MODEL_LIB, ".param sf=1E-6\n.param ic=1E10\nR1 PLUS 1 r=55m", ".param sf=1E-3\n.param ic=1E10\nR1 PLUS 1 r=55m"),
     None, r"cap_cmim's sf is not set once to 1e-06"),
    ((iv.CAP_MODEL_LIB, "C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1", "C1 1 MINUS cmim_core l=l w=w/sf scale=1"), None,
     r"is not cmim_core l=l/sf w=w/sf scale=1"),
])
def test_kit_capacitor_missing_or_garbled_is_refused(tmp_path, edit, drop, message):
    with pytest.raises(iv.KitCapacitorError, match=message):
        iv.kit_cmim("wcs", kit_copy(tmp_path, edit, drop))


@pytest.mark.parametrize("edit,message", [
    ((bias.CORNER_LIB, "  .param rsh_rppd  = 286.0\n", ""), r"library res_wcs sets rsh_rppd 0 times"),
    ((bias.CORNER_LIB, "rsh_rppd  = 286.0", "rsh_rppd  = 2B6.0"), r"res_wcs rsh_rppd = '2B6\.0' is not a plain number"),
    ((bias.MODEL_LIB, "+weff=w+0.006e-6", "+weff=w*1.01"), r"rppd's weff = w\*1\.01 is not w plus or minus a number"),
    ((bias.MODEL_LIB, "+tc1rc=-950e-6\n+gth0", "+gth0"), r"no tc1rc in model res_rppd"),
    ((bias.MODEL_LIB, "+tc1rc=-950e-6\n+gth0", "+tc1rc=-950e-6\n+tc1w=1e-4\n+gth0"), r"res_rppd sets tc1w"),
])
def test_kit_rppd_garbled_is_refused(tmp_path, edit, message):
    with pytest.raises(bias.KitResistorError, match=message):
        bias.kit_rppd("wcs", kit_copy(tmp_path, edit))


def test_rppd_tc2rc_from_the_r3_source(tmp_path):
    """rppd's card sets no tc2rc: r3_cmc's default is read, and its source missing is refused."""
    with pytest.raises(bias.KitResistorError, match=r"r3_cmc\.va: cannot read"):
        bias.kit_rppd("typ", kit_copy(tmp_path, drop=bias.R3_SOURCE))


def test_cap_corner_of_the_limits_file(corners, tmp_path):
    assert iv.cap_corner(SPEC, "ss_cold") == "wcs" and iv.cap_corner(SPEC, "ff_hot") == "bcs"
    assert iv.cap_corner(SPEC, "tt") == "typ"
    with pytest.raises(EquationError, match="tt_warm"):
        iv.cap_corner(SPEC, "tt_warm")
    from conftest import CONFIG, LIMITS
    # a copy of the three files in the project's layout, the limits file garbled
    (tmp_path / "spec").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(SPEC, tmp_path / "spec" / "column.toml")
    shutil.copy(CONFIG, tmp_path / "signoff" / "column.toml")
    (tmp_path / "signoff" / "column.limits.toml").write_text(LIMITS.read_text().replace('cap = "wcs"', 'cap = "worst"', 1))
    spec = tmp_path / "spec" / "column.toml"
    with pytest.raises(EquationError, match="cap = 'worst' is not one of typ, bcs, wcs"):
        iv.cap_corner(spec, "ss_cold")


# the converter alone

@pytest.fixture(scope="module")
def alone(corners, cell_text, tmp_path_factory):
    """The converter alone at tt and ss_cold (tests/cases/col_iv_loop.sp), VBP at the bias cell's
    predicted value, and the equations' figures there."""
    cond = specification.load(SPEC).conditions
    out = {}
    for name in ("tt", "ss_cold"):
        c = corners[name]
        cell = iv.IVCell.load(c, IV, SPEC, TABLES, BIAS, TILE)
        deck = fill((CASES / "col_iv_loop.sp").read_text(), dict(
            cell=cell_text, mos=f"mos_{c.process}", res=bias.library(c.res),
            cap=iv.cap_library(iv.cap_corner(SPEC, name)), temp=c.temp, vdd=c.vdd, vbp=f"{c.vdd - cell.v_sg_bias:.6f}",
            vref=cond["vref"], bus_cap=cond["bus_cap"], peak=cond["iv_bus_peak"], npeak=-cond["iv_bus_peak"], dstep=1e-8))
        sim = spice.values(spice.run(deck, tmp_path_factory.mktemp(f"alone_{name}")))
        for key in ("offset", "idd", "itail", "imsrc", "zt", "fc", "pm", "tfall", "trise", "vdss_mcs", "gmin", "gmcs"):
            assert key in sim, f"the converter's deck printed no {key}"
        out[name] = (cell, iv.figures(cell), sim)
    return out


@pytest.mark.parametrize("name", ["tt", "ss_cold"])
def test_loop_gain_against_the_converter_alone(alone, name):
    _, f, sim = alone[name]
    assert f["pm_deg"] == pytest.approx(sim["pm"], abs=TOL_PM_DEG)
    assert f["fc_hz"] == pytest.approx(sim["fc"], rel=TOL_FC)
    assert f["zt"] == pytest.approx(sim["zt"], rel=1e-3)
    assert f["i_tail"] == pytest.approx(sim["itail"], rel=TOL_IDD) and f["i_msrc"] == pytest.approx(sim["imsrc"], rel=TOL_IDD)
    assert f["idd_a"] == pytest.approx(sim["idd"], rel=TOL_IDD)
    assert f["devices"]["MINN"]["gm"] == pytest.approx(sim["gmin"], rel=TOL_GAIN)
    assert f["devices"]["MCS"]["gm"] == pytest.approx(sim["gmcs"], rel=TOL_GAIN)


@pytest.mark.parametrize("name", ["tt", "ss_cold"])
def test_steps_and_offset_against_the_converter_alone(alone, name):
    _, f, sim = alone[name]
    assert f["t_fall_ns"] == pytest.approx(sim["tfall"], rel=TOL_STEP)
    assert f["t_rise_ns"] == pytest.approx(sim["trise"], rel=TOL_STEP)
    assert f["t_settle_ns"] == max(f["t_fall_ns"], f["t_rise_ns"])
    assert f["offset_sys_v"] == pytest.approx(sim["offset"], abs=TOL_OFFSET_V)
    # the swing's V* against PSP's own saturation voltage: conservative, not twice it
    assert sim["vdss_mcs"] < f["vout_low_v"] < 2 * sim["vdss_mcs"]


def test_gm_in_weak_inversion_is_id_over_n_ut(tt):
    """At 1 nA the pair and the load diode are in weak inversion: gm = I_D / (n U_T), n = 1 + gmb/gm."""
    for name, vds in (("MINN", 1.0), ("MLD", 0.5)):
        o = tt.op(name, tt.vgs(name, 1e-9, vds=vds), vds)
        n = 1 + o["gmb"] / o["gm"]
        assert 1.1 < n < 1.8
        assert o["gm"] == pytest.approx(o["id"] / (n * U_T), rel=0.05)


def test_gains_by_hand(tt):
    z = iv.operating_point(tt, 0.0)
    o = z["ops"]
    assert z["a1"] == pytest.approx(o["MINN"]["gm"] / (o["MINP"]["gds"] + o["MLM"]["gds"]))
    assert z["a2"] == pytest.approx(o["MCS"]["gm"] / (o["MCS"]["gds"] + o["MSRC"]["gds"]))
    assert z["offset_sys"] == pytest.approx((z["v_x"] - z["v_nd"]) / z["a1"])
    # MI1 is eight of MB1 at col_bias's V_SG
    assert z["i_mi1"] == pytest.approx(tt.current("MI1", tt.v_sg_bias, tt.vdd - z["v_nb"]))
    assert z["i_tail"] + z["i_msrc"] + z["i_mbm"] + z["i_mi1"] == pytest.approx(iv.figures(tt)["idd_a"])


def test_crossover_of_a_single_pole_by_hand():
    """A one-pole loop with every other rate far: fc = a0 w_p1 / 2 pi, PM = 90 deg less the second pole's
    angle there."""
    far = 1e15
    p = {"a0": 1e4, "w_p1": 1e3, "w_p2": 2 * math.pi * 40e6, "w_p3": far, "w_m": far, "w_pf": far, "w_zf": far,
         "tau_z": 1 / far}
    c = iv.crossover(p)
    fc = 1e4 * 1e3 / (2 * math.pi)
    assert c["fc_hz"] == pytest.approx(fc, rel=0.01)
    assert c["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(fc / 40e6)), abs=0.1)
    arr = iv.crossover({**p, "a0": np.array([1e4, 2e4])})
    assert arr["fc_hz"][1] == pytest.approx(2 * arr["fc_hz"][0], rel=0.01)


def test_linear_settling_of_an_ideal_amplifier_is_rf_cf(tt):
    """With a huge, fast amplifier the closed loop is RF || CF alone: 1 % in RF CF ln(100)."""
    far = 1e15
    rf, cf = 1e5, 0.5e-12
    p = {"a0": 1e9, "w_u": 1e13, "w_p1": 1e4, "w_p2": far, "w_p3": far, "w_m": far, "tau_z": 1 / far,
         "w_zf": 1 / (rf * cf), "w_pf": 1 / (rf * (cf + 0.3e-12)), "rf": rf, "cf": cf, "c_b": 0.3e-12}
    assert iv.linear_settle(p) == pytest.approx(rf * cf * math.log(100), rel=0.01)


def test_slew_rates_and_the_source_need_by_hand(tt):
    z = iv.operating_point(tt, 0.0)
    cc, cf, peak = tt.capacitance("CC"), tt.capacitance("CF"), tt.cond["iv_bus_peak"]
    r = iv.slew_rates(tt, z)
    assert r["tail"] == pytest.approx(z["i_tail"] / cc)
    assert r["output"] == pytest.approx((z["i_msrc"] - peak) / (cc + cf))
    assert r["rise"] == min(r["tail"], r["output"]) and r["fall"] == r["tail"]
    assert iv.source_need(tt, z) == pytest.approx(peak + z["i_tail"] * (1 + cf / cc))


def test_swing_and_range_by_hand(tt):
    z = iv.operating_point(tt, 0.0)
    cond = tt.cond
    sw = iv.swing(tt, z)
    i = z["i_msrc"] + cond["iv_bus_peak"]
    o = tt.op("MCS", tt.vgs("MCS", i, vds=cond["vref"]), cond["vref"])
    assert sw["vout_low_v"] == pytest.approx(2 * o["id"] / o["gm"])
    need = tt.i_bus_bound * z["r_f"] * (1 + cond["iv_headroom"])
    assert sw["range_use"] == pytest.approx(need / min(cond["vref"] - sw["vout_low_v"], sw["vout_high_v"] - cond["vref"]))


@pytest.mark.parametrize("low,high", [(0.3, 2.9), (0.1, 1.5)])
def test_swing_takes_the_narrower_side_in_either_order(tt, monkeypatch, low, high):
    """The low side binds in the first case, the high side in the second."""
    vdd = tt.vdd
    monkeypatch.setattr(iv, "vstar", lambda cell, name, current, vds: low if name == "MCS" else vdd - high)
    sw = iv.swing(tt, iv.operating_point(tt, 0.0))
    room = min(1.0 - low, high - 1.0)
    assert sw["range_use"] == pytest.approx(sw["range_v"] / room)


def test_range_just_inside_and_just_past_the_swing(tt):
    z = iv.operating_point(tt, 0.0)
    use = iv.swing(tt, z)["range_use"]
    for scale, met in ((0.999, True), (1.001, False)):
        cell = dataclasses.replace(tt, i_bus_bound=tt.i_bus_bound * scale / use)
        assert (iv.swing(cell, z)["range_use"] <= 1) is met, scale


@pytest.mark.parametrize("fall,rise", [(1e-7, 2e-7), (2e-7, 1e-7)])
def test_settling_takes_the_slower_step_in_either_order(tt, monkeypatch, fall, rise):
    monkeypatch.setattr(iv, "settles", lambda cell: {"fall": np.array([fall]), "rise": np.array([rise])})
    f = iv.figures(tt)
    assert f["t_settle_ns"] == pytest.approx(2e2) and (f["t_fall_ns"], f["t_rise_ns"]) == pytest.approx((1e9 * fall, 1e9 * rise))


def test_a_step_that_does_not_settle_has_no_settling_figure(tt, monkeypatch):
    """The other figures stand (the post script still judges the transimpedance), and the solver
    refuses the row."""
    monkeypatch.setattr(iv, "settles", lambda cell: {"fall": np.array([1e-7]), "rise": np.array([math.inf])})
    f = iv.figures(tt)
    assert f["t_settle_ns"] is None and f["t_fall_ns"] is None
    assert "does not settle within the hold" in f["settle_refused"]
    assert f["zt"] > 0 and math.isfinite(f["pm_deg"])
    from thalamsize import solver
    with pytest.raises(solver.SizeError, match="no t_rise_ns: .*does not settle within the hold"):
        solver.iv_figure("iv_settle_rise", f)


def test_step_settle_just_inside_the_hold(tt, monkeypatch):
    """A hold too short for the step reads inf; the bench's 2 us reads a time."""
    m = iv.macro(tt, iv.operating_point(tt, 0.0))
    cc, cf = tt.capacitance("CC"), tt.capacitance("CF")
    peak = tt.cond["iv_bus_peak"]
    t = iv.step_settle(m, cc, cf, -peak, peak)[0]
    assert 20e-9 < t < iv.HOLD_S * (1 - iv.UNSETTLED)
    monkeypatch.setattr(iv, "HOLD_S", t * 0.95)
    assert iv.step_settle(m, cc, cf, -peak, peak)[0] == math.inf


# offset over mismatch

def test_offset_sigma_by_hand(tt):
    """The pair's and the load's Pelgrom errors, each over the pair's gm/ID, summed in squares."""
    z = iv.operating_point(tt, 0.0)
    o = z["ops"]
    gm_id_in = o["MINN"]["gm"] / o["MINN"]["id"]
    total = 0.0
    for name in ("MINN", "MINP", "MLD", "MLM"):
        d = tt.dev[name]
        k = mismatch.kit_mismatch(d.kind)
        w, l = d.wf * d.nf, d.l
        gm_id = o[name]["gm"] / o[name]["id"]
        e2 = (gm_id * k.delvto) ** 2 / (w * l) + k.factuo ** 2 / (w * l) + (k.dw / (w * 1e-6)) ** 2 + (k.dl / (l * 1e-6)) ** 2
        total += e2 / gm_id_in ** 2
    assert iv.offset_sigma(tt, z)["sigma"] == pytest.approx(math.sqrt(total), rel=1e-3)


def test_offset_sigma_against_monte_carlo(corners, tt, tt_figures, cell_text, tmp_path):
    """100 samples of the kit's tt mismatch section (tests/cases/col_iv_mc.sp)."""
    c = corners["tt"]
    deck = (CASES / "col_iv_mc.sp").read_text()
    for key, value in dict(cell=cell_text, temp=c.temp, vdd=c.vdd, vbp=f"{c.vdd - tt.v_sg_bias:.6f}",
                           vref=tt.cond["vref"], samples=MC_SAMPLES).items():
        deck = deck.replace("{" + key + "}", str(value))
    sim = spice.values(spice.run(deck, tmp_path))
    assert sim.get("samples") == MC_SAMPLES, "the Monte Carlo deck did not run every sample"
    assert tt_figures["offset_sigma_v"] == pytest.approx(sim["sigma_off"], rel=TOL_MC)


# inputs missing or garbled

def test_predict_gives_the_post_scripts_keys(tt_figures):
    for key in ("r_f", "zt", "a0_db", "fc_hz", "pm_deg", "t_settle_ns", "t_fall_ns", "t_rise_ns", "slew_v_per_us",
                "vout_low_v", "vout_high_v", "i_bus_bound", "offset_sys_v", "offset_sigma_v", "idd_a"):
        assert key in tt_figures and math.isfinite(tt_figures[key]), key
    assert tt_figures["zt"] == pytest.approx(tt_figures["r_f"] / (1 + 10 ** (-tt_figures["a0_db"] / 20)))


@pytest.mark.parametrize("device,kind", [("RF", "rppd"), ("CC", "cap_cmim")])
def test_a_converter_without_a_part_is_refused(tt, device, kind):
    cell = dataclasses.replace(tt, dev={k: v for k, v in tt.dev.items() if k != device}, cache={})
    with pytest.raises(EquationError, match=f"no {kind} {device}"):
        iv.figures(cell)


@pytest.mark.parametrize("field,value,message", [("v_sg_bias", None, "col_bias's V_SG None"),
                                                 ("v_sg_bias", float("nan"), "col_bias's V_SG nan"),
                                                 ("i_bus_bound", None, "bus-current bound None"),
                                                 ("i_bus_bound", -1e-6, "bus-current bound -1e-06")])
def test_a_missing_bias_or_bound_is_refused(tt, field, value, message):
    cell = dataclasses.replace(tt, cache={}, **{field: value})
    with pytest.raises(EquationError, match=message):
        iv.figures(cell)


def test_missing_sizes_or_tables_are_refused(corners, tmp_path):
    text = IV.read_text()
    block = text.index("[device.CF]")
    p = tmp_path / "iv.toml"
    p.write_text(text[:block])
    with pytest.raises(sizes.SizesError, match="CF missing"):
        iv.predict(corners["tt"], p, SPEC, TABLES, BIAS, TILE)
    with pytest.raises(Exception, match="no such table"):
        iv.predict(corners["tt"], IV, SPEC, tmp_path, BIAS, TILE)


def test_an_output_that_cannot_source_the_bus_is_refused(tt):
    """One finger of MSRC carries less than iv_bus_peak: the rising output's state is refused."""
    cell = dataclasses.replace(tt, dev={**tt.dev, "MSRC": dataclasses.replace(tt.dev["MSRC"], nf=1)}, cache={})
    with pytest.raises(EquationError, match="cannot source a bus current"):
        iv.operating_point(cell, -tt.cond["iv_bus_peak"])
    with pytest.raises(EquationError):
        iv.figures(cell)
