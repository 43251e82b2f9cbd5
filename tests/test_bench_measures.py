"""The measurements of the photo, switch and bias benches against behavioural stand-ins of col_tile
and col_bias whose figures have hand values."""
import math
import re

import pytest

from thalamsize import netlist, specification, spice

from conftest import ROOT, SIZES, SPEC

CASES = ROOT / "tests" / "cases"
VDD = 3.3
# signoff's gmin
HEADER = ".option gmin=1e-15\n"
# col_bias stand-in
BIAS_VSG = 0.8
BIAS_R = 33e6
BIAS_CELL = f"""* behavioural stand-in for col_bias (a test fixture, never a cell)
.subckt col_bias VDDPH VSS VBP
Vsg VDDPH VBP {BIAS_VSG}
Rdd VDDPH VSS {BIAS_R:g}
.ends col_bias
"""
DECADE_NAMES = ["100fa", "1pa", "10pa", "100pa", "1na", "10na", "100na", "1ua"]
NO_TON = "no t_on"


# helpers

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out, bias_sizes=SIZES.parent / "bias.sizes.toml")
    cond = specification.load(SPEC).conditions
    sw = specification.iph_sweep(cond)
    # the hand values assume this sweep
    assert (sw["points"], sw["ppd"], sw["first"], sw["last"]) == (71, 10, 20, 60)
    assert [n for _, n in sw["decades"]] == DECADE_NAMES
    switch = (out / "benches" / "switch.sp").read_text()
    fall = re.search(r"^Vtrns vtrns 0 dc 0 pwl\(0 \{vdd\} (\S+)u \{vdd\} (\S+)u 0\)", switch, re.M)
    stop = re.search(r"^tran \S+ (\S+)u ", switch, re.M)
    assert fall and stop, "the switch bench's VTRNS edge or transient card is not where the tests read it"
    edge_us, fall_end_us = float(fall.group(1)), float(fall.group(2))
    hold = re.search(r"^\s*if time\[klast\] <= (\S+)e-6", switch, re.M)
    assert hold, "the switch bench's hold test is not where the tests read it"
    return {
        "photo": (out / "benches" / "photo.sp").read_text(),
        "switch": switch,
        "bias": (out / "benches" / "bias.sp").read_text(),
        # (x, figure) of each t_on level
        "levels": [(math.log10(i / cond["iph_min"]), f"t_on_{specification.level_name(i)}_us") for i in cond["ton_levels"]],
        "edge_us": edge_us,
        "fall_us": fall_end_us - edge_us,
        "window_us": float(stop.group(1)) - edge_us,
        "settled_by_us": float(hold.group(1)) - edge_us,   # last time after the edge it may still leave the band
    }


def pwl(points):
    """ngspice B-source pwl pairs, flat beyond the table's ends (its pwl extrapolates the end segments)."""
    pts = sorted(points)
    pts = [(pts[0][0] - 1, pts[0][1])] + pts + [(pts[-1][0] + 1, pts[-1][1])]
    pairs = [f"{x:.9g}, {v:.12g}" for x, v in pts]
    return "\n+ , ".join(", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def interp(points, x):
    pts = sorted(points)
    for (x0, v0), (x1, v1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return v0 + (v1 - v0) * (x - x0) / (x1 - x0)
    raise ValueError(x)


def standin(kind, **fill):
    text = (CASES / f"standin_{kind}.spice").read_text()
    for key, value in fill.items():
        assert "{" + key + "}" in text, key
        text = text.replace("{" + key + "}", str(value))
    left = [l for l in text.splitlines() if not l.startswith("*") and "{" in l]
    assert not left, f"unfilled names in the stand-in: {left}"
    return text


def run_bench(decks, name, cell, folder, bias=BIAS_CELL):
    """(figures, output) of the rendered bench `name` on the stand-in texts `cell` and `bias`."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.spice").write_text(cell + "\n" + bias)
    title, body = decks[name].split("\n", 1)
    assert "{vdd}" in body
    body = body.replace("{vdd}", f"{VDD:g}")
    assert "{" not in body
    out = spice.run(f"{title}\n{HEADER}.include {folder / 'standin.spice'}\n{body}", folder)
    return spice.values(out), out


# photo bench

def vc_sweep(v0, slopes_mv, sense=+1, change=None):
    """V_C at each of the 71 sweep points: slopes_mv[j] mV over decade j (x = j .. j+1), rising
    (sense +1) or falling (-1); `change` overrides single points {k: V}."""
    v = [v0]
    for k in range(1, 71):
        v.append(v[-1] + sense * slopes_mv[(k - 1) // 10] / 1000 / 10)
    for k, value in (change or {}).items():
        v[k] = value
    return v


def photo_cell(vc, extra="0"):
    """V_C flat for a thousandth of a decade either side of each sweep point, because the bench sets
    I_PH to six digits and x lands a few millionths off k / 10."""
    pts = [(k / 10 + d, v) for k, v in enumerate(vc) for d in (-1e-3, 1e-3)]
    return standin("photo", vc_pwl=pwl(pts), iph_extra=extra)


# judged decades 2 to 5, steeper and flatter ones outside
PHOTO = {
    # just past both limits, idd_ph largest at the start
    "steep_first": dict(v0=0.8, slopes=[300, 40, 110.1, 80, 65, 49.9, 10], sense=+1,
                        extra="2e-6*(7 - v(x))/7", smin=49.9, smax=110.1, idd_ph=2000.0001),
    # just inside both limits, idd_ph largest at the end
    "steep_last": dict(v0=0.8, slopes=[10, 400, 50.1, 65, 80, 109.9, 300], sense=+1,
                       extra="50e-9*v(x)/7", smin=50.1, smax=109.9, idd_ph=1050.0),
    # falling V_C
    "falling": dict(v0=2.0, slopes=[20, 30, 60, 100, 90, 70, 120], sense=-1,
                    extra="0", smin=60.0, smax=100.0, idd_ph=1000.0),
}


@pytest.fixture(scope="module")
def photo_runs(decks, tmp_path_factory):
    runs = {}
    for name, c in PHOTO.items():
        vc = vc_sweep(c["v0"], c["slopes"], c["sense"])
        figs, _ = run_bench(decks, "photo", photo_cell(vc, c["extra"]), tmp_path_factory.mktemp(f"photo_{name}"))
        runs[name] = (figs, vc)
    return runs


@pytest.mark.parametrize("name", sorted(PHOTO))
def test_photo_slope_least_and_greatest(photo_runs, name):
    """The least and greatest judged decade, in either order, never one outside 10 pA to 100 nA."""
    figs, _ = photo_runs[name]
    c = PHOTO[name]
    assert figs["vc_slope_min_mv"] == pytest.approx(c["smin"], abs=0.01)
    assert figs["vc_slope_max_mv"] == pytest.approx(c["smax"], abs=0.01)


@pytest.mark.parametrize("name", sorted(PHOTO))
def test_photo_decade_values_in_sense(photo_runs, name):
    """vc_<I>_v is V_C at that decade's sweep point, in either sense."""
    figs, vc = photo_runs[name]
    got = [figs[f"vc_{n}_v"] for n in DECADE_NAMES]
    for j, value in enumerate(got):
        assert value == pytest.approx(vc[10 * j], abs=2e-5), DECADE_NAMES[j]
    steps = [b - a for a, b in zip(got, got[1:])]
    if PHOTO[name]["sense"] > 0:
        assert all(s > 0 for s in steps)
    else:
        assert all(s < 0 for s in steps)


@pytest.mark.parametrize("name", sorted(PHOTO))
def test_photo_idd_ph_largest_at_either_end(photo_runs, name):
    """idd_ph_na is the VDDPH pin's largest current, at either end of the sweep."""
    figs, _ = photo_runs[name]
    assert figs["idd_ph_na"] == pytest.approx(PHOTO[name]["idd_ph"], rel=1e-5)


def test_photo_monotonic_when_monotonic(photo_runs):
    for name in PHOTO:
        assert photo_runs[name][0]["vc_monotonic"] == 1, name


DIP = 0.2e-3  # V, one step the wrong way
UNIFORM = [75] * 7
MONO = {
    # first judged step down
    "dip_first_judged_step": (+1, lambda v: {21: v[20] - DIP}, 0),
    # last judged step down
    "dip_last_judged_step": (+1, lambda v: {60: v[59] - DIP}, 0),
    # step into the range down
    "dip_just_before": (+1, lambda v: {20: v[19] - DIP}, 1),
    # step out of the range down
    "dip_just_after": (+1, lambda v: {61: v[60] - DIP}, 1),
    # flat step
    "flat_step": (+1, lambda v: {41: v[40]}, 0),
    # falling, one step up
    "bump_falling": (-1, lambda v: {31: v[30] + DIP}, 0),
}


@pytest.mark.parametrize("name", sorted(MONO))
def test_photo_monotonic_judges_only_its_range(decks, tmp_path, name):
    sense, change, mono = MONO[name]
    base = vc_sweep(1.0, UNIFORM, sense)
    vc = vc_sweep(1.0, UNIFORM, sense, change(base))
    figs, _ = run_bench(decks, "photo", photo_cell(vc), tmp_path)
    assert figs["vc_monotonic"] == mono


def test_photo_without_vc_fails(decks, tmp_path):
    """A cell without the net vc raises. The bench still echoes figures from vector()'s initial ramp,
    so only the error line voids the run, here as under signoff."""
    cell = photo_cell(vc_sweep(0.8, UNIFORM)).replace("Bvc vc ", "Bvc vcx ")
    with pytest.raises(spice.SpiceError):
        run_bench(decks, "photo", cell, tmp_path)
    assert re.search(r'^Error: RHS "v\(xdut\.vc\)" invalid', (tmp_path / "ngspice.out").read_text(), re.M)


# switch bench

BAND = 5e-3  # V, t_on band


def switch_cell(vc, err, idd_on="1e-6", idd_off="1e-9", iref="0", ibus="0", tau=1e-6, vg_off=0.0, vg_extra="0",
                tau_dark=None):
    """vc, err: pwl points (x, V); the gate settles through 1 pF with tau, or with tau_dark below
    x = 1.3 (the 1 pA level)."""
    cg = 1e-12
    td = tau if tau_dark is None else tau_dark
    rg = pwl([(0, td / cg), (1.3, td / cg), (1.7, tau / cg), (7, tau / cg)])
    return standin("switch", vc_pwl=pwl(vc), err_pwl=pwl(err), idd_on=idd_on, idd_off=idd_off, iref=iref,
                   ibus=ibus, rg_pwl=rg, cg=f"{cg:g}", vg_off=f"{vg_off:g}", vg_extra=vg_extra)


def tau_for(t_on_us, v0):
    """The gate's time constant (s) that settles a step of v0 into the band in t_on_us."""
    return t_on_us * 1e-6 / math.log(abs(v0) / BAND)


def hand_ton_us(decks, tau, v0):
    """Half the VTRNS fall (the target ramps over it) plus tau ln(V0 / band)."""
    return decks["fall_us"] / 2 + 1e6 * tau * math.log(abs(v0) / BAND)


# V_C, V_GMN3 - V_C from dark to bright, pin currents (A) in x, and the figures by hand
SWITCH = {
    # V_C peaks mid-sweep, every figure just past its limit
    "peak_mid": dict(vc=[(0, 1.46), (3.5, 1.6), (7, 1.46)], err=(-5.1e-3, 3e-3),
                     idd_on="10.05e-6*(1 + v(x)/3.5)", idd_off="(2*v(x) + 0.1)*1e-9",
                     iref="(10 - v(x))*1e-9", ibus="33e-9", idd_on_ua=20.1, idd_off_na=50.1,
                     gate_mv=5.1, t_on=26.5, t_on_dark=3.0),
    # V_C highest at the dark end, the dark level the slower
    "dark_high": dict(vc=[(0, 1.6), (7, 1.04)], err=(3e-3, -5.1e-3),
                      idd_on="3e-6 + 2e-6*v(x)", idd_off="(2*(7 - v(x)) + 0.1)*1e-9",
                      iref="(3 + v(x))*1e-9", ibus="33e-9", idd_on_ua=3.0, idd_off_na=50.1,
                      gate_mv=5.1, t_on=10.0, t_on_dark=25.5),
    # V_C highest at the bright end, idd_off just inside
    "bright_high": dict(vc=[(0, 1.04), (7, 1.6)], err=(-3e-3, 5.1e-3),
                        idd_on="3e-6 + 2e-6*v(x)", idd_off="(2*v(x) - 0.1)*1e-9",
                        iref="(10 - v(x))*1e-9", ibus="33e-9", idd_on_ua=17.0, idd_off_na=49.9,
                        gate_mv=5.1, t_on=10.0, t_on_dark=4.0),
    # V_C highest on a plateau, its first point taken
    "plateau": dict(vc=[(0, 1.3), (2.95, 1.5), (4.05, 1.5), (7, 1.3)], err=(4.9e-3, -3e-3),
                    idd_on="3e-6 + 2e-6*v(x)", idd_off="(2*(7 - v(x)) - 0.1)*1e-9",
                    iref="(3 + v(x))*1e-9", ibus="33e-9", idd_on_ua=9.0, idd_off_na=49.9,
                    gate_mv=4.9, t_on=3.0, t_on_dark=2.0),
}


def switch_v0(decks, c, x):
    """V_GMN3's step at level x, from 0 V to V_C plus the error there."""
    return interp(c["vc"], x) + interp([(0, c["err"][0]), (7, c["err"][1])], x)


def level_taus(decks, c):
    """(tau, tau_dark) that settle the largest step of each kind of level in the case's t_on."""
    dark = [x for x, _ in decks["levels"] if x < 1.5]
    ring = [x for x, _ in decks["levels"] if x > 1.7]
    assert dark and ring and len(dark) + len(ring) == len(decks["levels"])
    tau = tau_for(c["t_on"], max(switch_v0(decks, c, x) for x in ring))
    tau_d = tau_for(c["t_on_dark"], max(switch_v0(decks, c, x) for x in dark))
    return tau, tau_d


@pytest.fixture(scope="module")
def switch_runs(decks, tmp_path_factory):
    runs = {}
    for name, c in SWITCH.items():
        tau, tau_d = level_taus(decks, c)
        cell = switch_cell(c["vc"], [(0, c["err"][0]), (7, c["err"][1])], c["idd_on"], c["idd_off"],
                           c["iref"], c["ibus"], tau, tau_dark=tau_d)
        figs, out = run_bench(decks, "switch", cell, tmp_path_factory.mktemp(f"switch_{name}"))
        hand = {fig: hand_ton_us(decks, tau_d if x < 1.5 else tau, switch_v0(decks, c, x))
                for x, fig in decks["levels"]}
        runs[name] = (figs, out, hand)
    return runs


@pytest.mark.parametrize("name", sorted(SWITCH))
def test_switch_idd_on_at_highest_vc(switch_runs, name):
    figs, _, _ = switch_runs[name]
    assert figs["idd_on_ua"] == pytest.approx(SWITCH[name]["idd_on_ua"], abs=1e-4)


@pytest.mark.parametrize("name", sorted(SWITCH))
def test_switch_idd_off_sums_magnitudes_largest(switch_runs, name):
    """VREF's and BUS's currents count as magnitudes, and the largest sum is taken."""
    figs, _, _ = switch_runs[name]
    assert figs["idd_off_na"] == pytest.approx(SWITCH[name]["idd_off_na"], abs=1e-3)


@pytest.mark.parametrize("name", sorted(SWITCH))
def test_switch_gate_pass_err_largest_magnitude(switch_runs, name):
    figs, _, _ = switch_runs[name]
    assert figs["gate_pass_err_mv"] == pytest.approx(SWITCH[name]["gate_mv"], abs=1e-3)


@pytest.mark.parametrize("name", sorted(SWITCH))
def test_switch_t_on_hand_value(decks, switch_runs, name):
    """t_on = fall / 2 + tau ln(V0 / 5 mV) at each level, and t_on_us the greatest."""
    figs, _, hand = switch_runs[name]
    for _, fig in decks["levels"]:
        assert figs[fig] == pytest.approx(hand[fig], rel=0.02), fig
    assert figs["t_on_us"] == pytest.approx(max(SWITCH[name]["t_on"], SWITCH[name]["t_on_dark"]), rel=0.02)
    assert figs["t_on_us"] == pytest.approx(max(hand.values()), rel=0.02)


@pytest.mark.parametrize("stuck", ["dark", "ring"])
def test_switch_t_on_one_level_unsettled(decks, tmp_path, stuck):
    """Levels that never settle print nothing and void t_on_us; the others stand."""
    c = SWITCH["plateau"]
    fast = level_taus(decks, dict(c, t_on=3.0, t_on_dark=3.0))[0]
    tau, tau_d = {"dark": (fast, 1.0), "ring": (1.0, fast)}[stuck]
    cell = switch_cell(c["vc"], [(0, c["err"][0]), (7, c["err"][1])], tau=tau, tau_dark=tau_d)
    figs, out = run_bench(decks, "switch", cell, tmp_path)
    assert "t_on_us" not in figs and "switch bench: no t_on" in out
    for x, fig in decks["levels"]:
        stuck_here = (x < 1.5) == (stuck == "dark")
        assert (fig not in figs) if stuck_here else (fig in figs), fig


FLAT = dict(vc=[(0, 1.2), (7, 1.2)], err=[(0, 0.0), (7, 0.0)])


def run_ton(decks, folder, **kw):
    cell = switch_cell(FLAT["vc"], FLAT["err"], **kw)
    return run_bench(decks, "switch", cell, folder)


@pytest.mark.parametrize("fraction,printed", [(59 / 60, True), (61 / 60, False)])
def test_switch_t_on_at_the_transient_end(decks, tmp_path, fraction, printed):
    """A gate settled 59 us after the edge gives a figure, one settled at 61 us none."""
    assert decks["settled_by_us"] == pytest.approx(60)
    want = fraction * decks["settled_by_us"]
    tau = tau_for(want, 1.2)
    figs, out = run_ton(decks, tmp_path, tau=tau)
    if printed:
        assert figs["t_on_us"] == pytest.approx(hand_ton_us(decks, tau, 1.2), rel=0.02)
        assert NO_TON not in out
    else:
        assert "t_on_us" not in figs
        assert NO_TON in out


def test_switch_t_on_stuck_gate(decks, tmp_path):
    """tau = 1 s: V_GMN3 is still near 0 V at the end; no figure."""
    figs, out = run_ton(decks, tmp_path, tau=1.0)
    assert "t_on_us" not in figs and NO_TON in out
    assert figs["gate_pass_err_mv"] == pytest.approx(0, abs=1e-6)  # the operating points are fine


def test_switch_t_on_already_settled(decks, tmp_path):
    """V_GMN3 at its switch-on value before the edge (vg_off = final value): it never leaves the band, 0 us."""
    figs, out = run_ton(decks, tmp_path, tau=5e-6, vg_off=1.2)
    assert figs["t_on_us"] == pytest.approx(0, abs=1e-9)


def ring(decks, cycles_in_window_plus_edge):
    """A 20 mV ring that never decays, at phase 0 (inside) or at its peak (outside) at the last point."""
    stop_s = (decks["edge_us"] + decks["window_us"]) * 1e-6
    return f"0.02*sin(2*pi*{cycles_in_window_plus_edge / stop_s:.12g}*time)"


def test_switch_t_on_ringing_outside_at_end(decks, tmp_path):
    """The ring is at its peak (20 mV, outside the band) at the last point: no figure."""
    figs, out = run_ton(decks, tmp_path, tau=2e-6, vg_extra=ring(decks, 10.25))
    assert "t_on_us" not in figs and NO_TON in out


def test_switch_t_on_ringing_inside_at_end(decks, tmp_path):
    """A ring whose last point falls inside the band by chance gets no figure."""
    figs, out = run_ton(decks, tmp_path, tau=2e-6, vg_extra=ring(decks, 10.0))
    assert "t_on_us" not in figs and NO_TON in out


@pytest.mark.parametrize("net", ["vgmn3", "vc"])
def test_switch_without_inner_net_fails(decks, tmp_path, net):
    """A cell without the probed net: the run raises on ngspice's error, no figure is taken."""
    c = SWITCH["peak_mid"]
    cell = switch_cell(c["vc"], [(0, c["err"][0]), (7, c["err"][1])])
    renamed = re.sub(rf"\b{net}\b", f"{net}_x", cell.split(".subckt", 1)[1])
    cell = cell.split(".subckt", 1)[0] + ".subckt" + renamed
    assert f" {net} " not in renamed
    with pytest.raises(spice.SpiceError):
        run_bench(decks, "switch", cell, tmp_path)
    assert re.search(rf'^Error: RHS "v\(xdut\.{net}\)" invalid', (tmp_path / "ngspice.out").read_text(), re.M)


# bias bench

# each tile draws I_OP v(VDDPH) / vdd shape(time) besides I_PH
I_OP = 50e-9
NO_IBIAS = "no ibias_na"
NO_START = "no t_start"


def bias_tile(shape, name="col_tile", i_op=I_OP):
    return f"""* behavioural stand-in for col_tile in the bias bench (a test fixture, never a cell)
.subckt {name} VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF
Vpd VDDPH PD 0
Bph VDDPH VSS I = {i_op:g} * v(VDDPH) / {VDD:g} * pwl(time, {pwl(shape)})
Rxl XL VSS 1G
.ends {name}
"""


def starts(t_us, then=()):
    """Shape: 1 at the operating point, 0 from the transient's start, rising to 1 over 1 us from t_us,
    then the (time in us, value) points of `then`."""
    pts = [(0, 1.0), (1e-9, 0.0), (t_us * 1e-6, 0.0), ((t_us + 1) * 1e-6, 1.0)]
    return pts + [(t * 1e-6, v) for t, v in then]


# t_start by hand, where the shape reaches 0.9
BIAS = {
    # just inside the 26 us row
    "inside": dict(shape=starts(25.0), t_start=25.9, ibias=True),
    # just past it
    "past": dict(shape=starts(25.2), t_start=26.1, ibias=True),
    # the last entry counts
    "dip": dict(shape=starts(15.0, [(40.0, 1.0), (40.5, 0.5), (41.0, 1.0)]), t_start=40.9, ibias=True),
    # ends inside the 10 % band
    "ends_inside": dict(shape=starts(20.0, [(60.0, 1.0), (61.0, 0.91)]), t_start=20.9, ibias=True),
    # ends outside it
    "ends_outside": dict(shape=starts(20.0, [(60.0, 1.0), (61.0, 0.89)]), t_start=None, ibias=False),
    # leaves for good
    "drops": dict(shape=starts(20.0, [(95.0, 1.0), (96.0, 0.5)]), t_start=None, ibias=False),
    # the state with no current
    "never": dict(shape=[(0, 1.0), (1e-9, 0.0)], t_start=None, ibias=False),
}


@pytest.fixture(scope="module")
def bias_runs(decks, tmp_path_factory):
    return {name: run_bench(decks, "bias", bias_tile(c["shape"]), tmp_path_factory.mktemp(f"bias_{name}"))
            for name, c in BIAS.items()}


@pytest.mark.parametrize("name", sorted(BIAS))
def test_bias_start_time(bias_runs, name):
    """t_start_us is when tile 0's VDDPH current last enters 10 % of its operating point."""
    figs, out = bias_runs[name]
    c = BIAS[name]
    if c["t_start"] is None:
        assert "t_start_us" not in figs and NO_START in out
    else:
        assert figs["t_start_us"] == pytest.approx(c["t_start"], abs=1e-3)
        assert NO_START not in out


@pytest.mark.parametrize("name", sorted(BIAS))
def test_bias_current_only_where_the_transient_ends(bias_runs, name):
    """ibias_na, the tile current less I_PH, only when the transient ends within 10 % of it."""
    figs, out = bias_runs[name]
    if BIAS[name]["ibias"]:
        assert figs["ibias_na"] == pytest.approx(I_OP * 1e9, abs=1e-4)
        assert NO_IBIAS not in out
    else:
        assert "ibias_na" not in figs and NO_IBIAS in out


@pytest.mark.parametrize("name", ["inside", "never"])
def test_bias_cell_supply_and_vbp(bias_runs, name):
    """The bias cell's own supply current and VBP, at the operating point, whatever the transient did."""
    figs, _ = bias_runs[name]
    assert figs["idd_bias_na"] == pytest.approx(VDD / BIAS_R * 1e9, rel=1e-6)
    assert figs["vbp_v"] == pytest.approx(VDD - BIAS_VSG, abs=1e-6)


def test_bias_current_is_tile_zero_alone(decks, tmp_path):
    """The other tiles draw twice as much from their own VDDPH source: tile 0's figure does not move."""
    deck = dict(decks)
    deck["bias"] = re.sub(r"^(xt(?:[1-9]|1[0-5]) .*) col_tile$", r"\1 col_tile_other", decks["bias"], flags=re.M)
    assert deck["bias"].count(" col_tile_other\n") == 15
    cells = bias_tile(starts(20.0)) + bias_tile(starts(20.0), "col_tile_other", 2 * I_OP)
    figs, _ = run_bench(deck, "bias", cells, tmp_path)
    assert figs["ibias_na"] == pytest.approx(I_OP * 1e9, abs=1e-4)
