"""The solver (thalamsize.solver): its parts, and the refusals that stop before a solve."""
import math
import subprocess
import sys

import pytest

from thalamsize import netlist, sizes, solver, specification

from conftest import CONFIG, LIMITS, ROOT, SPEC, spec_copy

HELD = ROOT / "design" / "column.held.toml"


def row(name="r", figure="switch.idd_on_ua", mn=None, mx=None, samples=None, unit="uA"):
    return specification.Row(name, figure, mn, mx, unit, "col_tile", False, samples, None, SPEC)


# rows just met and just missed

def test_a_max_row_just_met_and_just_missed():
    h = solver.Held(row(mx=20.0), 0.2)            # held to 16
    assert h.bound == ("max", pytest.approx(16.0))
    assert h.slack(15.99) > 0
    assert h.slack(16.0) == pytest.approx(0.0, abs=1e-12)
    assert h.slack(16.01) < 0
    assert h.slack(19.0) < 0                      # met by the limit, missed by the margin


def test_a_min_row_just_met_and_just_missed():
    h = solver.Held(row(figure="edge.edge_ratio_100p", mn=4.0, unit="ratio"), 0.25)   # held to 5
    assert h.bound == ("min", pytest.approx(5.0))
    assert h.slack(5.01) > 0
    assert h.slack(4.99) < 0
    assert h.slack(4.5) < 0


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "refused: the tables end"])
def test_a_figure_that_is_not_a_number_misses(bad):
    assert solver.Held(row(mx=20.0), 0.2).slack(bad) == -1.0


def test_a_yes_no_row_is_met_or_missed():
    h = solver.Held(row(figure="photo.vc_monotonic", mn=1.0, unit="1 = yes"), 0.0)
    assert h.slack(1.0) == 1.0
    assert h.slack(0.0) == -1.0


def test_monte_carlo_rows_are_judged_at_the_typical_corners_only():
    spec = specification.load(SPEC)
    h = solver.Held(row(figure="mc.flat_dark_over_edge", mx=0.2, samples=40), 0.25)
    assert h.corners(spec) == ["tt", "tt_cold", "tt_hot"]
    assert len(solver.Held(row(mx=20.0), 0.2).corners(spec)) == 11


# worst of unequal slacks

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_slack_in_either_order(order):
    values = {"a": 0.05, "b": -0.01}
    got = solver.worst({k: values[k] for k in order})
    assert got == ("b", -0.01)


def test_worst_of_nothing_fails():
    with pytest.raises(solver.SizeError, match="no figure"):
        solver.worst({})


@pytest.mark.parametrize("first", ["tt", "ss_cold"])
def test_near_worst_keeps_each_rows_worst_corner_and_those_close_to_it(first):
    rows = [solver.Held(row(name="x", mx=1.0), 0.0), solver.Held(row(name="y", mx=1.0), 0.0)]
    sl = {("x", "tt"): 0.30, ("x", "ss_cold"): 0.05, ("x", "ff_hot"): 0.14,
          ("y", "tt"): 0.90, ("y", "ss_cold"): 0.70, ("y", "ff_hot"): 0.60}
    if first == "ss_cold":
        sl = dict(reversed(list(sl.items())))
    # x: ff_hot within WINDOW of ss_cold; y: past FAR, its worst corner alone
    assert solver.near_worst(sl, rows) == ["ff_hot", "ss_cold"]


# sizes on the grid

MIRROR_P = solver.GROUPS[0]
LINK = solver.GROUPS[2]
MN3 = solver.GROUPS[3]


def test_finger_rule_just_inside_and_just_past_the_widest_finger():
    assert MN3.fingers(solver.FINGER_MAX) == 1
    assert MN3.fingers(solver.FINGER_MAX + 0.01) == 2
    assert MIRROR_P.fingers(2 * solver.FINGER_MAX) == 2
    assert MIRROR_P.fingers(2 * solver.FINGER_MAX + 0.01) == 4      # even for a mirror
    assert MIRROR_P.fingers(0.5) == 2                              # at least two
    assert LINK.fingers(100.0) == sizes.LINK_FINGERS


def test_group_devices_are_on_their_grid_and_legal():
    d = solver.group_devices(MIRROR_P, 3.1, 4.3456)["MPD"]
    assert d.nf == 2 and d.wf == pytest.approx(1.56) and d.l == pytest.approx(4.35)  # 30 nm grid
    d = solver.group_devices(MN3, 0.4567, 4.4321)["MN3"]
    assert d.wf == pytest.approx(0.46) and d.l == pytest.approx(4.43)
    # past the bounds
    d = solver.group_devices(MIRROR_P, 0.1, 0.2)["MP2"]
    assert d.wf == pytest.approx(0.9) and d.l == pytest.approx(1.2)
    d = solver.group_devices(MN3, 0.1, 12.0)["MN3"]
    assert d.wf == pytest.approx(0.3) and d.l == pytest.approx(10.0)
    for g in solver.GROUPS:
        for w, l in ((g.w_bounds[0], g.l_min), (g.w_bounds[1], g.l_max)):
            for dev in solver.group_devices(g, w, l).values():
                sizes.check_device("test", dev)      # raises on a broken bound
                sizes.check_solved_device("test", dev)


def test_the_start_and_bounds_are_the_groups():
    x, b = solver.x_start(), solver.x_bounds()
    assert len(x) == len(b) == 2 * len(solver.GROUPS)
    assert all(lo <= v <= hi for v, (lo, hi) in zip(x, b))


def test_area_is_the_sum_of_w_times_l():
    dev = {"A": sizes.Device("A", "nmos", wf=2.0, l=3.0, nf=2), "D": sizes.Device("D", "dpantenna", w=3.0, l=3.0)}
    assert solver.area(dev) == pytest.approx(12.0 + 9.0)


def test_edge_step_from_the_figure_name():
    assert solver.edge_step("edge.edge_ratio_100p") == pytest.approx(1e-10)
    assert solver.edge_step("edge.edge_ratio_10p") == pytest.approx(1e-11)
    assert solver.edge_step("edge.edge_ratio_1u") == pytest.approx(1e-6)
    assert solver.edge_step("edge.edge_ratio") is None
    assert solver.edge_step("switch.idd_on_ua") is None


# rows sized for

def test_the_committed_specification_holds_these_rows():
    held, other = solver.held_rows(specification.load(SPEC))
    assert sorted(h.row.name for h in held) == sorted(
        ["vc_slope_min", "vc_slope_max", "vc_monotonic", "idd_on", "idd_off", "edge_ratio_100p",
         "mc_flat_dark", "mc_flat_bright", "gate_pass_err"])
    assert {r.name for r in other} >= {"settle_1us", "t_on", "slope_agree", "idd_agree", "edge_ratio_10p"}


def test_a_row_without_a_margin_is_refused(tmp_path):
    p = spec_copy(tmp_path, ("idd_on = 0.2 ", "# idd_on left out "))
    with pytest.raises(solver.SizeError, match=r"\[margins\] has no idd_on"):
        solver.held_rows(specification.load(p))


@pytest.mark.parametrize("value,match", [("1.0", "not a fraction"), ("-0.01", "not a fraction"),
                                         ('"a lot"', "missing or not a number")])
def test_a_margin_just_past_its_bounds_or_garbled_is_refused(tmp_path, value, match):
    p = spec_copy(tmp_path, ("idd_on = 0.2 ", f"idd_on = {value} "))
    with pytest.raises(specification.SpecError, match=match):
        specification.load(p)


def test_a_margin_just_inside_its_bound_is_taken(tmp_path):
    p = spec_copy(tmp_path, ("idd_on = 0.2 ", "idd_on = 0.999 "))
    assert specification.load(p).margins["idd_on"] == pytest.approx(0.999)


def test_a_margin_for_no_row_is_refused(tmp_path):
    p = spec_copy(tmp_path, ("idd_on = 0.2 ", "idd_onn = 0.2 "))
    with pytest.raises(specification.SpecError, match="margins.idd_onn: no row of that name"):
        specification.load(p)


# held devices

def test_the_held_file_holds_every_device_the_solver_does_not_size():
    dev = solver.load_held(HELD)
    assert set(dev) | set(solver.FREE) == set(netlist.COL_TILE_DEVICES)
    assert not set(dev) & set(solver.FREE)


def test_a_missing_held_file_is_refused(tmp_path):
    with pytest.raises(solver.SizeError, match="no such sizes file"):
        solver.load_held(tmp_path / "none.toml")


def test_a_garbled_held_file_is_refused(tmp_path):
    p = tmp_path / "held.toml"
    p.write_text(HELD.read_text().replace("wf = 2.0", "wf = two", 1))
    with pytest.raises(solver.SizeError, match="not valid TOML"):
        solver.load_held(p)


def test_a_held_file_without_a_device_is_refused(tmp_path):
    p = tmp_path / "held.toml"
    text = HELD.read_text()
    start = text.index("[device.MB1]")
    p.write_text(text[:start] + text[text.index("[device.DPH]"):])
    with pytest.raises(solver.SizeError, match="MB1"):
        solver.load_held(p)


def test_a_held_file_that_sizes_a_solver_device_is_refused(tmp_path):
    p = tmp_path / "held.toml"
    p.write_text(HELD.read_text() + '\n[device.MN3]\nkind = "nmos"\nwf = 0.5\nl = 8.0\nnf = 1\n')
    with pytest.raises(solver.SizeError, match="MN3"):
        solver.load_held(p)


# refusals by the command

def size(tmp_path, *args):
    out = tmp_path / "out.toml"
    r = subprocess.run([sys.executable, "-m", "thalamsize", "size", "--out", str(out), "--report",
                        str(tmp_path / "solve.json"), "--jobs", "1", *args],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    return r, out


def test_a_limits_file_of_another_kit_is_refused(tmp_path):
    lim = tmp_path / "limits.toml"
    lim.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    p = spec_copy(tmp_path, (f'limits = "{LIMITS}"', f'limits = "{lim}"'))
    text = p.read_text()
    p.write_text(text[:text.index("signoff = ")] + text[text.index("\n", text.index("signoff = ")) + 1:])
    r, out = size(tmp_path, "--spec", str(p))
    assert r.returncode == 2, r.stderr
    assert "kit = 'nokit'" in r.stderr and not out.exists()


@pytest.mark.parametrize("edit", [("vref = 1.0 ", "vref = "), ("vref = 1.0 ", 'vref = "one" ')])
def test_a_missing_or_garbled_entry_is_refused(tmp_path, edit):
    p = spec_copy(tmp_path, edit)
    r, out = size(tmp_path, "--spec", str(p))
    assert r.returncode == 2
    assert "thalamsize size:" in r.stderr and not out.exists()


def test_a_missing_vref_is_refused(tmp_path):
    p = spec_copy(tmp_path, ("vref = 1.0 ", "# vref = 1.0 "))
    r, out = size(tmp_path, "--spec", str(p))
    assert r.returncode == 2 and "vref" in r.stderr and not out.exists()


def test_an_infeasible_slope_window_names_the_row_that_binds(tmp_path):
    """A window of 50 to 60 mV/decade, narrower than the corners' spread."""
    lim = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert 'figure = "photo.vc_slope_max_mv"\ncell = "col_tile"\nmax = 110' in text
    lim.write_text(text.replace('figure = "photo.vc_slope_max_mv"\ncell = "col_tile"\nmax = 110',
                                'figure = "photo.vc_slope_max_mv"\ncell = "col_tile"\nmax = 60'))
    cfg = tmp_path / "signoff.toml"
    cfg.write_text((ROOT / "signoff" / "column.toml").read_text().replace(
        'include = "signoff/column.limits.toml"', f'include = "{lim}"'))
    p = spec_copy(tmp_path, (f'limits = "{LIMITS}"', f'limits = "{lim}"'),
                  (f'signoff = "{CONFIG}"', f'signoff = "{cfg}"'))
    r, out = size(tmp_path, "--spec", str(p))
    assert r.returncode == 2, r.stdout + r.stderr
    assert "no size meets row vc_slope_max" in r.stderr
    assert "the corners spread from" in r.stderr and not out.exists()


def test_a_signoff_configuration_of_other_limits_is_refused(tmp_path):
    cfg = tmp_path / "signoff.toml"
    cfg.write_text((ROOT / "signoff" / "column.toml").read_text().replace(
        'include = "signoff/column.limits.toml"', 'include = "signoff/other.limits.toml"'))
    p = spec_copy(tmp_path, (f'signoff = "{CONFIG}"', f'signoff = "{cfg}"'))
    with pytest.raises(specification.SpecError, match="is not the specification's limits file"):
        specification.load(p)


# sizes file written

def test_render_says_it_is_generated_and_loads_back(tmp_path):
    spec = specification.load(SPEC)
    dev = {**solver.load_held(HELD), **solver.devices_at(solver.x_start(), True)}
    result = {"spec": spec, "devices": dev}
    text = solver.render(result, "spec/column.toml", "design/column.held.toml")
    assert text.startswith("# Generated by `make size`")
    assert "design/column.held.toml" in text and "signoff/column.limits.toml" in text
    assert str(ROOT) not in text                 # the committed copy must match CI's
    p = tmp_path / "s.toml"
    p.write_text(text)
    back = sizes.load(p, schematic=netlist.COL_TILE_DEVICES)
    assert back == dev


def test_the_committed_sizes_say_they_are_generated():
    text = (ROOT / "design" / "column.sizes.toml").read_text()
    assert text.startswith("# Generated by `make size`")
    assert "design/column.held.toml" in text
    held = solver.load_held(HELD)
    committed = sizes.load(ROOT / "design" / "column.sizes.toml", schematic=netlist.COL_TILE_DEVICES)
    for name, d in held.items():
        assert committed[name] == d, name


def test_unknown_top_level_keys_stay_refused(tmp_path):
    p = spec_copy(tmp_path, ("[margins]", "[margin]"))
    with pytest.raises(specification.SpecError, match="unknown key"):
        specification.load(p)
    assert math.isfinite(specification.load(SPEC).margins["idd_on"])


# bias window and bias cell

TABLES = ROOT / "build" / "tables"
BIAS_HELD = ROOT / "design" / "bias.held.toml"


@pytest.mark.parametrize("order", [("bias_min", "bias_max"), ("bias_max", "bias_min")])
def test_the_worse_end_of_the_window_is_held(order):
    h = solver.Held(row(mx=20.0), 0.2)
    values = {"bias_min": {"switch.idd_on_ua": 12.0}, "bias_max": {"switch.idd_on_ua": 15.0}}
    assert solver._worse(h, {e: values[e] for e in order}) == "bias_max"
    h = solver.Held(row(figure="edge.edge_ratio_100p", mn=4.0, unit="ratio"), 0.25)
    values = {"bias_min": {"edge.edge_ratio_100p": 5.5}, "bias_max": {"edge.edge_ratio_100p": 6.0}}
    assert solver._worse(h, {e: values[e] for e in order}) == "bias_min"
    values["bias_max"]["edge.edge_ratio_100p"] = "refused: the tables end"
    assert solver._worse(h, {e: values[e] for e in order}) == "bias_max"


def test_tile_rows_are_predicted_at_both_ends_and_held_at_the_worse():
    """At ss_cold with the hand sizes idd_on is highest with the bias at 120 nA."""
    spec = specification.load(SPEC)
    p = solver.Problem(spec, solver.load_held(HELD), TABLES, jobs=1)
    x = solver.x_start()
    by_end = solver._worker_figures((x, True, "ss_cold", ("switch.idd_on_ua",)))
    assert set(by_end) == {"bias_min", "bias_max"}
    assert by_end["bias_max"]["switch.idd_on_ua"] > by_end["bias_min"]["switch.idd_on_ua"]
    fig = p.table(x, True, ["ss_cold"])
    assert fig["idd_on"]["ss_cold"] == by_end["bias_max"]["switch.idd_on_ua"]
    ends = p.ends(x)
    assert ends["idd_on"]["ss_cold"] == "bias_max"
    assert ends["idd_off"]["ss_cold"] == "both"    # the switch off does not see the bias


def fake_bias(scale: dict[str, float]):
    """Stand-in for the bias cell's corner worker, ibias = scale[corner] / l nA with l in um."""
    def work(args):
        corner, *_, lengths = args
        return {l: {"ibias_na": scale[corner] / l, "i_ref_na": scale[corner] / l, "vbp": 2.5, "r_ohm": 1e5 * l}
                for l in lengths}
    return work


def test_bias_cell_takes_the_shortest_rb_inside_the_window(monkeypatch):
    """Corners spread 3.5 times in a window held to 17.25 to 102 nA."""
    spec = specification.load(SPEC)
    scale = {c: 1000.0 for c in spec.corners}
    scale["ff_hot"], scale["ss_cold"] = 1550.0, 1550.0 / 3.5
    monkeypatch.setattr(solver, "_bias_worker", fake_bias(scale))
    dev = sizes.load(BIAS_HELD, schematic=netlist.COL_BIAS_DEVICES)
    r = solver.solve_bias(spec, {}, dev, TABLES, jobs=1, log=lambda *a: None)
    l = r["l"]
    assert 1550 / l <= 102.0 < 1550 / (l - 0.01)
    assert r["devices"]["RB"].l == l and r["devices"]["RB"].w == dev["RB"].w
    assert all(17.25 <= v <= 102.0 for v in r["figures"]["bias_min"].values())
    assert len(r["probes"]) <= solver.BISECTIONS + 2


@pytest.mark.parametrize("low", ["ss_cold", "tt_cold"])
def test_bias_cell_spread_wider_than_the_window_is_refused(monkeypatch, low):
    """A spread of 6 against a held window of 5.9."""
    spec = specification.load(SPEC)
    scale = {c: 1000.0 for c in spec.corners}
    scale["ff_hot"], scale[low] = 1200.0, 200.0
    monkeypatch.setattr(solver, "_bias_worker", fake_bias(scale))
    dev = sizes.load(BIAS_HELD, schematic=netlist.COL_BIAS_DEVICES)
    with pytest.raises(solver.SizeError, match=rf"no length of RB .* keeps ff_hot under 102 nA .*{low} \("):
        solver.solve_bias(spec, {}, dev, TABLES, jobs=1, log=lambda *a: None)
    scale[low] = 1200.0 / 5.8     # just inside
    assert solver.solve_bias(spec, {}, dev, TABLES, jobs=1, log=lambda *a: None)["l"] > 0


def test_bias_cell_without_its_margins_is_refused(tmp_path):
    p = spec_copy(tmp_path, ("bias_min = 0.15", "# bias_min left out"))
    with pytest.raises(solver.SizeError, match=r"\[margins\] has no bias_min"):
        solver.window_rows(specification.load(p))


def test_the_bias_cell_at_the_committed_tile(tmp_path):
    """The whole bias solve on the committed tile sizes, and its file loaded back."""
    spec = specification.load(SPEC)
    tile = sizes.load(ROOT / "design" / "column.sizes.toml", schematic=netlist.COL_TILE_DEVICES)
    dev = solver.load_bias_held(BIAS_HELD, HELD)
    r = solver.solve_bias(spec, tile, dev, TABLES, jobs=2, log=lambda *a: None)
    assert r["l"] == pytest.approx(round(r["l"], 2))
    assert all(17.25 <= v <= 102.0 for v in r["figures"]["bias_max"].values())
    text = solver.render_bias(r, spec, "spec/column.toml", "design/bias.held.toml", "design/column.held.toml")
    assert text.startswith("# Generated by `make size`") and str(ROOT) not in text
    p = tmp_path / "bias.toml"
    p.write_text(text)
    assert sizes.load(p, schematic=netlist.COL_BIAS_DEVICES) == r["devices"]


def test_a_bias_held_file_whose_mirror_is_not_mb1_is_refused(tmp_path):
    text = BIAS_HELD.read_text()
    block = text.index("[device.MBP1]")
    p = tmp_path / "bias.toml"
    p.write_text(text[:block] + text[block:].replace("wf = 0.5", "wf = 0.6", 1))
    with pytest.raises(solver.SizeError, match=rf"MBP1 .* differs from MB1 of {HELD}"):
        solver.load_bias_held(p, HELD)
    with pytest.raises(solver.SizeError, match="no such sizes file"):
        solver.load_bias_held(tmp_path / "none.toml", HELD)


# I/V converter

IV_HELD = ROOT / "design" / "iv.held.toml"


def test_the_converters_rows_and_their_margins(tmp_path):
    held = solver.iv_rows(specification.load(SPEC))
    assert [h.row.name for h in held] == list(solver.IV_ROWS)
    assert all(0 < h.margin < 1 for h in held)
    p = spec_copy(tmp_path, ("iv_pm = ", "# iv_pm left out "))
    with pytest.raises(solver.SizeError, match=r"\[margins\] has no iv_pm"):
        solver.iv_rows(specification.load(p))


def test_the_range_slack_just_inside_and_just_past():
    h = next(h for h in solver.iv_rows(specification.load(SPEC)) if h.row.name == "iv_range")
    held = 1 - h.margin
    assert solver.iv_slack(h, held * 0.999) > 0
    assert solver.iv_slack(h, held * 1.001) < 0
    assert solver.iv_slack(h, float("nan")) == -1.0
    pm = next(h for h in solver.iv_rows(specification.load(SPEC)) if h.row.name == "iv_pm")
    assert solver.iv_slack(pm, 50 * (1 + pm.margin) + 0.01) > 0 > solver.iv_slack(pm, 50 * (1 + pm.margin) - 0.01)


@pytest.mark.parametrize("first", ["tt", "ss_cold"])
def test_msrc_fingers_meet_the_neediest_corner_in_either_order(first):
    states = {"tt": {"need": 20e-6, "i_finger": 2e-6}, "ss_cold": {"need": 13e-6, "i_finger": 1e-6}}
    if first == "ss_cold":
        states = dict(reversed(list(states.items())))
    assert solver.iv_fingers(states) == 13
    states["ss_cold"]["need"] = 13.0001e-6          # just past 13 fingers
    assert solver.iv_fingers(states) == 14


def test_msrc_fingers_past_the_most_a_device_may_have_are_refused():
    states = {"ss_cold": {"need": sizes.MAX_NF * 1e-6 + 1e-9, "i_finger": 1e-6}}
    with pytest.raises(solver.SizeError, match=f"MSRC would need {sizes.MAX_NF + 1} fingers"):
        solver.iv_fingers(states)


@pytest.mark.parametrize("first", ["tt", "ss_cold"])
def test_rf_takes_the_longest_segment_the_tightest_corner_allows(first):
    spec = specification.load(SPEC)
    h = next(h for h in solver.iv_rows(spec) if h.row.name == "iv_range")
    rf = solver.load_iv_held(IV_HELD)["RF"]
    states = {"tt": {"bound": 3e-6, "room": 0.6}, "ss_cold": {"bound": 4.4e-6, "room": 0.6}}
    if first == "ss_cold":
        states = dict(reversed(list(states.items())))
    l, probes = solver.iv_length(spec, rf, states, h)
    assert probes <= solver.BISECTIONS + 2
    c = spec.corners["ss_cold"]
    kit = solver.bias.kit_rppd(c.res)
    headroom = spec.conditions["iv_headroom"]

    def use(x):
        return 4.4e-6 * kit.resistance(rf.w, x, rf.b, rf.ps, c.temp) * (1 + headroom) / 0.6

    assert use(l) <= 1 - h.margin < use(round(l + sizes.GRID, 6))


def test_rf_that_cannot_fit_the_swing_is_refused():
    spec = specification.load(SPEC)
    h = next(h for h in solver.iv_rows(spec) if h.row.name == "iv_range")
    rf = solver.load_iv_held(IV_HELD)["RF"]
    with pytest.raises(solver.SizeError, match="no length of RF meets row iv_range"):
        solver.iv_length(spec, rf, {"ss_cold": {"bound": 4.4e-6, "room": 0.01}}, h)


def test_the_converters_held_file(tmp_path):
    dev = solver.load_iv_held(IV_HELD)
    assert set(dev) == set(netlist.COL_IV_DEVICES)
    text = IV_HELD.read_text()
    block = text.index("[device.CC]")
    p = tmp_path / "iv.toml"
    p.write_text(text[:block] + text[block:].replace("l = 20.0", "l = 21.0", 1))
    with pytest.raises(solver.SizeError, match="CC is 20 by 21 um"):
        solver.load_iv_held(p)
    p.write_text(text[:block])
    with pytest.raises(solver.SizeError, match="CC, RZ, RF, CF missing"):
        solver.load_iv_held(p)
    with pytest.raises(solver.SizeError, match="no such sizes file"):
        solver.load_iv_held(tmp_path / "none.toml")


def test_render_iv_says_it_is_generated_and_loads_back(tmp_path):
    spec = specification.load(SPEC)
    dev = solver.load_iv_held(IV_HELD)
    dev["RF"] = solver.replace(dev["RF"], l=17.5)
    text = solver.render_iv({"devices": dev}, spec, "spec/column.toml", "design/iv.held.toml")
    assert text.startswith("# Generated by `make size`") and str(ROOT) not in text
    p = tmp_path / "iv.toml"
    p.write_text(text)
    assert sizes.load(p, schematic=netlist.COL_IV_DEVICES) == dev


def test_the_committed_converter_sizes_say_they_are_generated():
    text = (ROOT / "design" / "iv.sizes.toml").read_text()
    assert text.startswith("# Generated by `make size`") and "design/iv.held.toml" in text
    held = solver.load_iv_held(IV_HELD)
    committed = solver.load_iv_held(ROOT / "design" / "iv.sizes.toml")
    for name, d in held.items():
        if name not in solver.IV_SIZED:
            assert committed[name] == d, name
    assert committed["MSRC"].wf == held["MSRC"].wf and committed["RF"].w == held["RF"].w


class FakeIV:
    """Stand-in for IVProblem.run: the phase margin grows with CC, settling with CC and CF."""

    def __init__(self, pm_at=lambda cc, cf: 45 + cc, settle_at=lambda cc, cf: 10 * (cc + cf)):
        spec = specification.load(SPEC)
        self.spec = spec
        self.rows = {h.row.name: h for h in solver.iv_rows(spec)}
        self.pm_at, self.settle_at = pm_at, settle_at

    def run(self, task, dev, sides=None, corners=None):
        cc, cf = sides
        if task == "pm":
            return {"tt": {"pm_deg": [self.pm_at(a, b) for a, b in zip(cc, cf)]}}
        t = [self.settle_at(a, b) for a, b in zip(cc, cf)]
        return {"tt": {"t_fall_ns": t, "t_rise_ns": t}}


@pytest.mark.parametrize("reverse", [False, True])
def test_caps_take_the_least_area_that_meets_the_rows_in_either_order(reverse):
    """The phase margin needs CC of 18 um or more (held to 62.5 deg); settling needs CC + CF under 32.5."""
    p = FakeIV()
    sides = solver._sides(10.0, 30.0, 1.0)
    if reverse:
        sides = sides[::-1]
    r = solver.iv_caps(p, {}, sides, sides)
    assert (r["cc"], r["cf"]) == (18.0, 10.0)
    assert r["pm_deg"] == 63.0 and r["t_fall_ns"] == 280.0


def test_caps_refused_when_no_pair_keeps_the_phase_margin():
    p = FakeIV(pm_at=lambda cc, cf: 40.0)
    with pytest.raises(solver.SizeError, match="meet row iv_pm: the best pair .* keeps 40 deg"):
        solver.iv_caps(p, {}, solver._sides(10.0, 12.0, 1.0), solver._sides(10.0, 12.0, 1.0))


def test_caps_refused_when_no_pair_settles():
    p = FakeIV(pm_at=lambda cc, cf: 65.0, settle_at=lambda cc, cf: 400.0)
    with pytest.raises(solver.SizeError, match="settles in 400 ns falling"):
        solver.iv_caps(p, {}, solver._sides(10.0, 12.0, 1.0), solver._sides(10.0, 12.0, 1.0))


def test_caps_at_tt_on_the_converters_own_figures():
    """A 3 by 3 grid at tt alone, predicted in full: the pair taken is the least area of those that
    meet the held phase margin and settling."""
    spec = specification.load(SPEC)
    tile = sizes.load(ROOT / "design" / "column.sizes.toml", schematic=netlist.COL_TILE_DEVICES)
    bias_dev = sizes.load(ROOT / "design" / "bias.sizes.toml", schematic=netlist.COL_BIAS_DEVICES)
    p = solver.IVProblem(spec, tile, bias_dev, TABLES, jobs=1)
    p.corners = ["tt"]
    dev = solver.load_iv_held(ROOT / "design" / "iv.sizes.toml")
    sides = solver._sides(14.0, 22.0, 4.0)
    r = solver.iv_caps(p, dev, sides, sides)
    pairs = [(a, b) for a in sides for b in sides]
    cc, cf = [a for a, _ in pairs], [b for _, b in pairs]
    pm = p.run("pm", dev, (cc, cf))["tt"]["pm_deg"]
    st = p.run("settle", dev, (cc, cf))["tt"]
    ok = [(a * a + b * b, a, b) for a, b, m, f, u in zip(cc, cf, pm, st["t_fall_ns"], st["t_rise_ns"])
          if m >= 50 * (1 + p.rows["iv_pm"].margin) and max(f, u) <= 500 * (1 - p.rows["iv_settle_fall"].margin)]
    assert ok, "no pair of the grid meets the rows at tt"
    assert (r["cc"], r["cf"]) == min(ok)[1:]
