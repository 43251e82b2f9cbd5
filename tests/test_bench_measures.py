"""The measurement code of the photo and switch benches (their .control blocks) against behavioural
stand-ins for col_tile whose every figure has a hand value.

Each rendered bench runs in ngspice (thalamsize.spice: its own folder, one thread, the kit's
.spiceinit) much as signoff runs it: {vdd} becomes 3.3, the models of the bench's own bias pMOS (tt)
and gmin 1e-15 S go after the title line, and the cell is a stand-in from tests/cases
(standin_photo.spice, standin_switch.spice: controlled sources, one R and one C, no device of the
kit) with the inner nets vc and vgmn3 that the benches probe. A stand-in sets V_C, V_GMN3 and every
pin current as a function of x = log10(I_PH / 0.1 pA) = sweep index / 10, so each case below puts a
least, greatest or worst value where it wants it and knows what the bench must print.

A measurement is product code with short tests: a case just past each limit (the figure comes out
exactly, neither clipped nor rounded across the bar), unequal values in both orders wherever the
bench picks a worst / least / greatest, and a missing input fails (the run raises; no stand-in
number). Every case is cheap: a sweep is 71 operating points of a few sources.
"""
import math
import re

import pytest

from thalamsize import netlist, specification, spice

from conftest import ROOT, SIZES, SPEC

CASES = ROOT / "tests" / "cases"
VDD = 3.3
# What a run needs beside the stand-in: the models of the bench's bias pMOS, and signoff's gmin.
HEADER = ".lib cornerMOShv.lib mos_tt\n.option gmin=1e-15\n"
DECADE_NAMES = ["100fa", "1pa", "10pa", "100pa", "1na", "10na", "100na", "1ua"]
NO_TON = "no t_on"


# ---------------------------------------------------------------------------------------- helpers

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out)
    cond = specification.load(SPEC).conditions
    sw = specification.iph_sweep(cond)
    # The hand values below are written for this sweep (tests/test_benches.py holds it too).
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
        # (x, figure) of each t_on level; the stand-in's gate settles at tau_dark below x = 1.3 (the
        # 1 pA level) and at tau above x = 1.7 (the others)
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


def run_bench(decks, name, cell, folder):
    """(figures, output) of the rendered bench `name` on the stand-in text `cell`."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.spice").write_text(cell)
    title, body = decks[name].split("\n", 1)
    assert "{vdd}" in body
    body = body.replace("{vdd}", f"{VDD:g}")
    assert "{" not in body
    out = spice.run(f"{title}\n{HEADER}.include {folder / 'standin.spice'}\n{body}", folder)
    return spice.values(out), out


# ------------------------------------------------------------------------------------ photo bench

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
    """V_C is flat for a thousandth of a decade either side of each sweep point: the bench sets I_PH to
    6 significant digits (alter ... = $&ival), so x lands a few millionths off k / 10, and the value
    there must still be exactly vc[k] (a flat step must read as flat)."""
    pts = [(k / 10 + d, v) for k, v in enumerate(vc) for d in (-1e-3, 1e-3)]
    return standin("photo", vc_pwl=pwl(pts), iph_extra=extra)


# Judged decades are 2..5 (10 pA to 100 nA). Outside them each case puts a steeper and a flatter
# decade than any judged one, so a bench that judged the whole sweep would print other figures.
PHOTO = {
    # steep decade first, least last; just past both limits (110, 50); VDDPH current largest at the start
    "steep_first": dict(v0=0.8, slopes=[300, 40, 110.1, 80, 65, 49.9, 10], sense=+1,
                        extra="2e-6*(7 - v(x))/7", smin=49.9, smax=110.1, idd_ph=2000.0001),
    # least decade first, steep last; just inside both limits; VDDPH current largest at the end
    "steep_last": dict(v0=0.8, slopes=[10, 400, 50.1, 65, 80, 109.9, 300], sense=+1,
                       extra="50e-9*v(x)/7", smin=50.1, smax=109.9, idd_ph=1050.0),
    # V_C falls with I_PH (the sense of equation (1) of the reference paper, Section II): slopes are
    # magnitudes, decades come out descending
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
    """vc_slope_min / max are the least and greatest judged decade, in either order, just past or inside
    the bars, and never a decade outside 10 pA - 100 nA."""
    figs, _ = photo_runs[name]
    c = PHOTO[name]
    assert figs["vc_slope_min_mv"] == pytest.approx(c["smin"], abs=0.01)
    assert figs["vc_slope_max_mv"] == pytest.approx(c["smax"], abs=0.01)


@pytest.mark.parametrize("name", sorted(PHOTO))
def test_photo_decade_values_in_sense(photo_runs, name):
    """vc_<I>_v is V_C at that decade's sweep point: rising stand-ins give ascending values, the
    falling one descending, each equal to the stand-in's V_C there."""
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
    """idd_ph_na is the VDDPH pin's largest current over the sweep: at the dark end for steep_first
    (I_PH plus a falling extra), at the bright end for the others."""
    figs, _ = photo_runs[name]
    assert figs["idd_ph_na"] == pytest.approx(PHOTO[name]["idd_ph"], rel=1e-5)


def test_photo_monotonic_when_monotonic(photo_runs):
    for name in PHOTO:
        assert photo_runs[name][0]["vc_monotonic"] == 1, name


DIP = 0.2e-3  # V: one sweep step the wrong way by 0.2 mV, against 7.5 mV steps the right way
UNIFORM = [75] * 7
MONO = {
    # the first judged step (10 pA, point 20 -> 21) goes down
    "dip_first_judged_step": (+1, lambda v: {21: v[20] - DIP}, 0),
    # the last judged step (point 59 -> 60, to 100 nA) goes down
    "dip_last_judged_step": (+1, lambda v: {60: v[59] - DIP}, 0),
    # the step into the range (19 -> 20) goes down: outside, still monotonic
    "dip_just_before": (+1, lambda v: {20: v[19] - DIP}, 1),
    # the step out of the range (60 -> 61) goes down: outside, still monotonic
    "dip_just_after": (+1, lambda v: {61: v[60] - DIP}, 1),
    # a step that does not move inside the range is not monotonic either
    "flat_step": (+1, lambda v: {41: v[40]}, 0),
    # falling V_C with one step up in the middle of the range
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
    """A cell without the net vc: the run raises (an ngspice error on the probe), no figure is taken.

    The bench itself goes on after the error and still echoes figures made from vector()'s initial
    0, 1, 2 ... ramp (vc_monotonic = 1, slopes of 10000 mV/decade); only the error line voids the run,
    here (thalamsize.spice) as under signoff (its manual, "spec": any ngspice error voids a run)."""
    cell = photo_cell(vc_sweep(0.8, UNIFORM)).replace("Bvc vc ", "Bvc vcx ")
    with pytest.raises(spice.SpiceError):
        run_bench(decks, "photo", cell, tmp_path)
    assert re.search(r'^Error: RHS "v\(xdut\.vc\)" invalid', (tmp_path / "ngspice.out").read_text(), re.M)


# ----------------------------------------------------------------------------------- switch bench

BAND = 5e-3  # V, the t_on band (the gate_pass_err limit)


def switch_cell(vc, err, idd_on="1e-6", idd_off="1e-9", iref="0", ibus="0", tau=1e-6, vg_off=0.0, vg_extra="0",
                tau_dark=None):
    """vc, err: pwl points (x, V); the gate's time constant is tau, or tau_dark at and below the dark
    transient's level (x < 1.3: the 1 pA level sits at x = 1; tau from x = 1.7, where the 10, 20 and
    50 pA levels sit, x = 2 to 2.7), through
    cg = 1 pF."""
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


# Each case: V_C's shape, V_GMN3 - V_C from the dark to the bright end, the pin currents (A) as functions
# of x, and what the bench must print. The case's t_on (us, hand) sets the gate's tau.
SWITCH = {
    # V_C peaks mid-sweep (x = 3.5, 3.2 nA); idd_on there is 20.1 uA, just past the 20 uA bar, while
    # its largest (at the bright end) is 30.15. idd_off = VDD + |VREF| + |BUS| = (2x + 0.1) + (10 - x) + 33 nA:
    # 50.1 at the bright end, just past 50 (the parts' own largest sum to 57.1). Error -5.1 mV at the
    # dark end to +3 at the bright: 5.1, just past 5. t_on 26.5 us, just past 26.
    "peak_mid": dict(vc=[(0, 1.46), (3.5, 1.6), (7, 1.46)], err=(-5.1e-3, 3e-3),
                     idd_on="10.05e-6*(1 + v(x)/3.5)", idd_off="(2*v(x) + 0.1)*1e-9",
                     iref="(10 - v(x))*1e-9", ibus="33e-9", idd_on_ua=20.1, idd_off_na=50.1,
                     gate_mv=5.1, t_on=26.5, t_on_dark=3.0),
    # V_C highest at the dark end: idd_on read there (3 uA; its largest, at the bright end, 17).
    # idd_off = (2(7 - x) + 0.1) + (3 + x) + 33 nA: largest at the dark end, 50.1. Error +3 mV dark to
    # -5.1 bright: 5.1 at the end, negative. t_on 25.5 us, just inside 26; here the dark level is the
    # slower (25.5 against 10 us at the other level), so the greater is taken in the other order.
    "dark_high": dict(vc=[(0, 1.6), (7, 1.04)], err=(3e-3, -5.1e-3),
                      idd_on="3e-6 + 2e-6*v(x)", idd_off="(2*(7 - v(x)) + 0.1)*1e-9",
                      iref="(3 + v(x))*1e-9", ibus="33e-9", idd_on_ua=3.0, idd_off_na=50.1,
                      gate_mv=5.1, t_on=10.0, t_on_dark=25.5),
    # V_C highest at the bright end (the bench's expected sense): idd_on 17 uA there. Error -3 mV dark
    # to +5.1 bright: positive at the end. idd_off 49.9, just inside.
    "bright_high": dict(vc=[(0, 1.04), (7, 1.6)], err=(-3e-3, 5.1e-3),
                        idd_on="3e-6 + 2e-6*v(x)", idd_off="(2*v(x) - 0.1)*1e-9",
                        iref="(10 - v(x))*1e-9", ibus="33e-9", idd_on_ua=17.0, idd_off_na=49.9,
                        gate_mv=5.1, t_on=10.0, t_on_dark=4.0),
    # V_C equal and highest from point 30 to 40 (x 2.95 - 4.05 flat): the first of them, 1e-10 A,
    # 9 uA (its other points read 9.2 - 11). Error +5.1 mV dark to -3 bright: positive at the start,
    # 4.9 mV just inside. idd_off 49.9 at the dark end.
    "plateau": dict(vc=[(0, 1.3), (2.95, 1.5), (4.05, 1.5), (7, 1.3)], err=(4.9e-3, -3e-3),
                    idd_on="3e-6 + 2e-6*v(x)", idd_off="(2*(7 - v(x)) - 0.1)*1e-9",
                    iref="(3 + v(x))*1e-9", ibus="33e-9", idd_on_ua=9.0, idd_off_na=49.9,
                    gate_mv=4.9, t_on=3.0, t_on_dark=2.0),
}


def switch_v0(decks, c, x):
    """V_GMN3's step when the switch closes at level x: its final value (V_C + error there) less 0 V."""
    return interp(c["vc"], x) + interp([(0, c["err"][0]), (7, c["err"][1])], x)


def level_taus(decks, c):
    """The stand-in's two time constants for a case: (tau at the levels above x = 2, tau_dark), each
    set so that the level of that kind with the largest step settles in the case's t_on."""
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
    """The stand-in sinks through VREF and sources through BUS: both count as magnitudes, and the
    largest of the sum is taken (at the bright end for peak_mid / bright_high, the dark end for the others)."""
    figs, _, _ = switch_runs[name]
    assert figs["idd_off_na"] == pytest.approx(SWITCH[name]["idd_off_na"], abs=1e-3)


@pytest.mark.parametrize("name", sorted(SWITCH))
def test_switch_gate_pass_err_largest_magnitude(switch_runs, name):
    figs, _, _ = switch_runs[name]
    assert figs["gate_pass_err_mv"] == pytest.approx(SWITCH[name]["gate_mv"], abs=1e-3)


@pytest.mark.parametrize("name", sorted(SWITCH))
def test_switch_t_on_hand_value(decks, switch_runs, name):
    """V_GMN3 relaxes from 0 V to its switch-on value through an RC after VTRNS falls, at each level:
    t_on = fall / 2 + tau ln(V0 / 5 mV); t_on_us is the greatest (a brighter level's in peak_mid,
    bright_high and plateau, the dark level's in dark_high)."""
    figs, _, hand = switch_runs[name]
    for _, fig in decks["levels"]:
        assert figs[fig] == pytest.approx(hand[fig], rel=0.02), fig
    assert figs["t_on_us"] == pytest.approx(max(SWITCH[name]["t_on"], SWITCH[name]["t_on_dark"]), rel=0.02)
    assert figs["t_on_us"] == pytest.approx(max(hand.values()), rel=0.02)


@pytest.mark.parametrize("stuck", ["dark", "ring"])
def test_switch_t_on_one_level_unsettled(decks, tmp_path, stuck):
    """The dark level, or the brighter ones, never settle (tau = 1 s), the others settle in 3 us:
    their figures stand, the stuck levels and t_on_us print nothing (never a settled level's value
    as the worst)."""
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
    """Settled means inside the band for the run's last 20 us: a gate that settles just before that
    (59 of 60 us after the edge) gives its figure; one that settles just after (61 us) gives none,
    and the bench says so."""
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
    """A 20 mV ring on V_GMN3 that never decays, with a whole number of cycles (phase 0, inside the
    band) or a quarter more (its peak, outside) at the transient's last point."""
    stop_s = (decks["edge_us"] + decks["window_us"]) * 1e-6
    return f"0.02*sin(2*pi*{cycles_in_window_plus_edge / stop_s:.12g}*time)"


def test_switch_t_on_ringing_outside_at_end(decks, tmp_path):
    """The ring is at its peak (20 mV, outside the band) at the last point: no figure."""
    figs, out = run_ton(decks, tmp_path, tau=2e-6, vg_extra=ring(decks, 10.25))
    assert "t_on_us" not in figs and NO_TON in out


def test_switch_t_on_ringing_inside_at_end(decks, tmp_path):
    """The ring's last point falls inside the band by chance: it left the band within the last 20 us,
    so it is not settled and gets no figure (before the hold rule it printed t_on_us = 79.7)."""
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
