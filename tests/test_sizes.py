"""The sizes loader and the solver's bounds: every refusal names the file and the device; nothing is written
on an error."""
import re
from pathlib import Path

import pytest

from thalamsize import netlist, sizes
from thalamsize.sizes import SizesError

from conftest import SIZES, SPEC, set_device, sizes_copy


edit = sizes_copy  # one key of one device changed


def test_committed_sizes_load():
    dev = sizes.load(SIZES, schematic=netlist.COL_TILE_DEVICES)
    assert set(netlist.COL_TILE_DEVICES) <= set(dev)
    assert dev["MP4A"].nf == dev["MP4B"].nf == 10


def test_committed_sizes_hold_the_solvers_bounds():
    """The committed sizes are the solver's, so they keep DR-6's mirror and link bounds."""
    dev = sizes.check_solved(SIZES)
    for name in sizes.MIRRORS:
        assert dev[name].wf >= sizes.MIRROR_MIN_WF and dev[name].l >= sizes.MIRROR_MIN_L[dev[name].kind]
    assert {dev[n].nf for n in sizes.LINK} == {sizes.LINK_FINGERS}


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match=r"nope\.toml: no such sizes file"):
        sizes.load(tmp_path / "nope.toml")


def test_garbled_toml(tmp_path):
    p = tmp_path / "bad.toml"
    p.write_text("[device.MN3\nkind = nmos\n")
    with pytest.raises(SizesError, match="bad.toml: not valid TOML"):
        sizes.load(p)


def test_garbled_value_names_file_and_device(tmp_path):
    p = edit(tmp_path, "MN3", "l", '"eight"')
    with pytest.raises(SizesError, match=r"sizes\.toml: device MN3: l = 'eight' is not a number"):
        sizes.load(p)


def test_non_integer_fingers(tmp_path):
    p = edit(tmp_path, "MN3", "nf", "1.5")
    with pytest.raises(SizesError, match="device MN3: nf = 1.5 is not a whole number"):
        sizes.load(p)


def test_unknown_and_missing_keys(tmp_path):
    with pytest.raises(SizesError, match="device MN3: unknown key"):
        sizes.load(edit(tmp_path, "MN3", "vt", "0.5"))
    text = SIZES.read_text().replace("[device.MN3]\nkind = \"nmos\"\n", "[device.MN3]\nkind = \"nmos\"\nwf_missing = 1\n")
    p = tmp_path / "m.toml"
    p.write_text(text)
    with pytest.raises(SizesError, match="device MN3"):
        sizes.load(p)


def test_unknown_kind(tmp_path):
    with pytest.raises(SizesError, match="device MN3: kind = 'nokit_nmos'"):
        sizes.load(edit(tmp_path, "MN3", "kind", '"nokit_nmos"'))


@pytest.mark.parametrize("device,key,bad,good", [
    ("MN6", "wf", 0.29, 0.30),     # kit minimum width
    ("MN6", "l", 0.44, 0.45),      # nMOS minimum length
    ("MP6", "l", 0.39, 0.40),      # pMOS minimum length
    ("MN1", "wf", 0.29, 0.30),     # a mirror device, held to the kit's minimums alone
    ("MN1", "l", 0.44, 0.45),
    ("MPD", "l", 0.39, 0.40),
])
def test_just_past_each_minimum(tmp_path, device, key, bad, good):
    with pytest.raises(SizesError, match=rf"device {device}: {key} = {bad} um is below the kit's minimum"):
        sizes.load(edit(tmp_path, device, key, bad))
    assert getattr(sizes.load(edit(tmp_path, device, key, good))[device], key) == good


@pytest.mark.parametrize("device,key,bad", [
    ("MN3", "l", 8.005),   # off the 10 nm grid
    ("MN1", "wf", 1.505),  # a mirror device on the same grid
    ("MPD", "l", 3.005),
])
def test_off_grid(tmp_path, device, key, bad):
    with pytest.raises(SizesError, match=rf"sizes\.toml: device {device}: {key} = {bad} um is off the 0\.01 um grid"):
        sizes.load(edit(tmp_path, device, key, bad))


# the solver's bounds (DR-6)

@pytest.mark.parametrize("device,key,bad,good,message", [
    ("MN1", "wf", 0.87, 0.90, r"mirror wf = 0\.87 um is below 0\.9 um \(DR-6\)"),     # on the 30 nm grid
    ("MPD", "wf", 0.87, 0.90, r"mirror wf = 0\.87 um is below 0\.9 um \(DR-6\)"),
    ("MN2", "l", 1.32, 1.35, r"mirror l = 1\.32 um is below 1\.35 um \(DR-6\)"),      # nMOS
    ("MP3", "l", 1.17, 1.20, r"mirror l = 1\.17 um is below 1\.2 um \(DR-6\)"),       # pMOS
    ("MN1", "wf", 1.51, 1.50, r"mirror wf = 1\.51 um is off the 0\.03 um grid \(DR-6\)"),
    ("MP2", "l", 3.01, 3.0, r"mirror l = 3\.01 um is off the 0\.03 um grid \(DR-6\)"),
    ("MP4A", "nf", 9, 10, r"the link is drawn as 10 equal fingers, not nf = 9 \(DR-6\)"),
    ("MP4B", "nf", 11, 10, r"the link is drawn as 10 equal fingers, not nf = 11 \(DR-6\)"),
])
def test_solver_bounds_just_inside_and_past(tmp_path, device, key, bad, good, message):
    """Each DR-6 bound refuses a value just past it that the loader takes, and passes one just inside."""
    assert getattr(sizes.check_solved(edit(tmp_path, device, key, good))[device], key) == good
    past = edit(tmp_path, device, key, bad)
    assert getattr(sizes.load(past, schematic=netlist.COL_TILE_DEVICES)[device], key) == bad
    with pytest.raises(SizesError, match=rf"sizes\.toml: device {device}: {message}"):
        sizes.check_solved(past)


def test_solver_bound_names_the_device_of_each_kind(tmp_path):
    """An nMOS mirror at the pMOS bound is refused, a pMOS one there passes."""
    with pytest.raises(SizesError, match=r"device MN1: mirror l = 1\.2 um is below 1\.35 um"):
        sizes.check_solved(edit(tmp_path, "MN1", "l", 1.20))
    assert sizes.check_solved(edit(tmp_path, "MPD", "l", 1.20))["MPD"].l == 1.20


def test_solver_bounds_refuse_a_missing_device_and_a_garbled_file(tmp_path):
    text = re.sub(r"\[device\.MP4B\]\n(.*?)(?=\n\[|\Z)", "", SIZES.read_text(), flags=re.S)
    p = tmp_path / "s.toml"
    p.write_text(text)
    sizes.load(p)
    with pytest.raises(SizesError, match=r"s\.toml: device\(s\) MP4B missing; the solver sizes every mirror"):
        sizes.check_solved(p)
    p.write_text("[device.MN1\nkind = nmos\n")
    with pytest.raises(SizesError, match=r"s\.toml: not valid TOML"):
        sizes.check_solved(p)
    with pytest.raises(SizesError, match=r"nope\.toml: no such sizes file"):
        sizes.check_solved(tmp_path / "nope.toml")


def test_solver_bounds_refuse_a_mirror_of_no_mos_kind(tmp_path):
    text = SIZES.read_text()
    block = re.search(r"\[device\.MN2\]\n(.*?)(?=\n\n|\Z)", text, re.S)
    p = tmp_path / "s.toml"
    p.write_text(text[:block.start(1)] + 'kind = "dpantenna"\nw = 3\nl = 3' + text[block.end(1):])
    sizes.load(p)
    with pytest.raises(SizesError, match=r"s\.toml: device MN2: mirror kind = 'dpantenna' is not a MOS kind"):
        sizes.check_solved(p)


def planted_sizes(folder, name):
    """The committed sizes file as a planted fault leaves it: mirror_area_div9 (every mirror device's
    wf and l a third) or link_w_div10_mc (MP4A and MP4B at one finger)."""
    text = SIZES.read_text()
    dev = sizes.load(SIZES)
    if name == "mirror_area_div9":
        for d in sizes.MIRRORS:
            text = set_device(text, d, wf=round(dev[d].wf / 3, 2), l=round(dev[d].l / 3, 2))
    else:
        for d in sizes.LINK:
            text = set_device(text, d, nf=1)
    p = Path(folder) / "sizes.toml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("name", ["mirror_area_div9", "link_w_div10_mc"])
def test_loader_takes_a_planted_fault_the_solver_refuses(tmp_path, name):
    p = planted_sizes(tmp_path, name)
    dev = sizes.load(p, schematic=netlist.COL_TILE_DEVICES)
    if name == "mirror_area_div9":
        assert {(dev[d].wf, dev[d].l) for d in sizes.MIRRORS} == {(0.3, 1.56), (0.3, 2.76)}
    else:
        assert {dev[d].nf for d in sizes.LINK} == {1}
    with pytest.raises(SizesError, match=r"\(DR-6\)"):
        sizes.check_solved(p)


def test_solver_writes_nothing_the_solver_bounds_refuse(tmp_path):
    """The solver's last step holds the tile's sizes to DR-6 and, refused, leaves every path as it was."""
    from thalamsize import solver
    tile, bias = tmp_path / "out" / "column.sizes.toml", tmp_path / "out" / "bias.sizes.toml"
    bias_text = (SIZES.parent / "bias.sizes.toml").read_text()
    bad = set_device(SIZES.read_text(), "MN2", l=1.32)
    with pytest.raises(SizesError, match=r"column\.sizes\.toml\.tmp: device MN2: mirror l = 1\.32 um is below"):
        solver._write_checked([(bias, bias_text, netlist.COL_BIAS_DEVICES),
                               (tile, bad, netlist.COL_TILE_DEVICES)])
    assert not tile.exists() and not bias.exists() and not list(tile.parent.glob("*.tmp"))
    solver._write_checked([(bias, bias_text, netlist.COL_BIAS_DEVICES),
                           (tile, SIZES.read_text(), netlist.COL_TILE_DEVICES)])
    assert tile.read_text() == SIZES.read_text() and bias.read_text() == bias_text


def test_diode_minimum(tmp_path):
    with pytest.raises(SizesError, match="device DPH: w = 0.77 um is below"):
        sizes.load(edit(tmp_path, "DPH", "w", 0.77))


def test_required_device_missing(tmp_path):
    text = re.sub(r"\[device\.MSEL\]\n(.*?)(?=\n\[|\Z)", "", SIZES.read_text(), flags=re.S)
    p = tmp_path / "s.toml"
    p.write_text(text)
    with pytest.raises(SizesError, match="device\\(s\\) MSEL missing"):
        sizes.load(p, schematic=netlist.COL_TILE_DEVICES)


def test_bad_sizes_write_nothing(tmp_path):
    out = tmp_path / "build"
    with pytest.raises(SizesError, match="device MN1: wf = 0.29 um is below the kit's minimum"):
        netlist.render_all(edit(tmp_path, "MN1", "wf", 0.29), SPEC, out)
    assert not out.exists()


@pytest.mark.parametrize("device", ["MN3", "MP6"])     # an nMOS and a pMOS
def test_widest_finger_just_past(tmp_path, device):
    """wf at most the device tables' widest finger: 5.0 um is served, 5.01 um refused."""
    assert sizes.load(edit(tmp_path, device, "wf", 5.0))[device].wf == 5.0
    with pytest.raises(SizesError, match=rf"device {device}: wf = 5.01 um is above 5.0 um, the widest finger"):
        sizes.load(edit(tmp_path, device, "wf", 5.01))


def test_widest_finger_is_the_tables_widest():
    """The bound is the widest finger width that build step 1 sweeps, no other figure."""
    from thalamsize import tablegen
    assert sizes.MAX_WF == max(tablegen.W_UM)


def test_committed_sizes_within_the_widest_finger():
    dev = sizes.load(SIZES)
    assert all(d.wf <= sizes.MAX_WF for d in dev.values() if d.kind != "dpantenna")


@pytest.mark.parametrize("device,key,good,bad,message", [
    ("MF1", "l", 10.0, 10.01, r"l = 10\.01 um is above 10\.0 um, the longest gate of the device tables"),   # nMOS
    ("MB1", "l", 10.0, 10.01, r"l = 10\.01 um is above 10\.0 um, the longest gate"),                      # pMOS
    ("MN1", "l", 10.0, 10.01, r"l = 10\.01 um is above 10\.0 um"),                                       # a mirror device
    ("MF1", "nf", 20, 21, r"nf = 21 is above 20, the most fingers of one device"),
    ("MN2", "nf", 20, 21, r"nf = 21 is above 20"),
    ("DPH", "w", 25.0, 25.01, r"w = 25\.01 um is above 25\.0 um, the smaller side of the tile outline"),
    ("DPH", "l", 25.0, 25.01, r"l = 25\.01 um is above 25\.0 um"),
])
def test_just_inside_and_past_each_upper_bound(tmp_path, device, key, good, bad, message):
    assert getattr(sizes.load(edit(tmp_path, device, key, good), schematic=netlist.COL_TILE_DEVICES)[device], key) == good
    with pytest.raises(SizesError, match=rf"device {device}: {message}"):
        sizes.load(edit(tmp_path, device, key, bad))


def test_upper_bounds_are_the_tables_and_the_tile():
    """The longest gate is the tables' longest L, the diode's side the smaller tile row."""
    import tomllib

    from thalamsize import tablegen
    assert sizes.MAX_L == {"nmos": max(tablegen.L_UM["sg13_hv_nmos"]), "pmos": max(tablegen.L_UM["sg13_hv_pmos"])}
    rows = {r["name"]: r for r in tomllib.loads((SIZES.parents[1] / "signoff" / "column.limits.toml").read_text())["spec"]}
    assert sizes.MAX_DIODE == min(rows["tile_width"]["max"], rows["tile_height"]["max"])


@pytest.mark.parametrize("device,kind,schematic", [
    ("MA1", "pmos", "nmos"),     # an nMOS of the schematic given as a pMOS
    ("MB1", "nmos", "pmos"),     # and the other way round
])
def test_kind_differs_from_the_schematic(tmp_path, device, kind, schematic):
    p = edit(tmp_path, device, "kind", f'"{kind}"')
    sizes.load(p)    # a legal device of its own kind: only the schematic refuses it
    with pytest.raises(SizesError, match=rf"sizes\.toml: device {device}: kind = '{kind}' differs from the "
                                         rf"schematic's '{schematic}'"):
        sizes.load(p, schematic=netlist.COL_TILE_DEVICES)


def test_schematic_kinds_are_the_rendered_models():
    """Each device renders with its kind's model, and the table names every instance."""
    text = netlist.environment().get_template("col_tile.spice.j2").render(
        dev=sizes.load(SIZES, schematic=netlist.COL_TILE_DEVICES), cond={})
    _, inst = netlist.parse_subckt(text, "col_tile", "the rendered col_tile")
    assert sorted(n[1:] for n in inst) == sorted(netlist.COL_TILE_DEVICES)
    for name, kind in netlist.COL_TILE_DEVICES.items():
        model = inst["X" + name][-1]
        assert model == (netlist.MODEL[kind] if kind != "dpantenna" else "dpantenna"), name


# col_bias

BIAS_HELD = SIZES.parent / "bias.held.toml"
TILE_HELD = SIZES.parent / "column.held.toml"


def held_copy(held, name, folder, device, **keys):
    """A copy of a held file as folder/name with keys of one device set (TOML text)."""
    p = folder / name
    p.write_text(set_device(held.read_text(), device, **keys))
    return p


def bias_copy(folder, device, **keys):
    return held_copy(BIAS_HELD, "bias.toml", folder, device, **keys)


def test_bias_held_loads_with_its_schematic():
    dev = sizes.load(BIAS_HELD, schematic=netlist.COL_BIAS_DEVICES)
    assert sorted(dev) == sorted(netlist.COL_BIAS_DEVICES)
    rb = dev["RB"]
    assert (rb.kind, rb.w, rb.l, rb.b, rb.ps) == ("rhigh", 0.5, 19.05, 15, 0.18)
    sizes.check_bias_mirror(BIAS_HELD, TILE_HELD)
    sizes.check_bias_mirror(BIAS_HELD, SIZES)


def test_bias_device_missing(tmp_path):
    text = re.sub(r"\[device\.MBS2\]\n(.*?)(?=\n\[|\Z)", "", BIAS_HELD.read_text(), flags=re.S)
    p = tmp_path / "bias.toml"
    p.write_text(text)
    sizes.load(p)
    with pytest.raises(SizesError, match=r"bias\.toml: device\(s\) MBS2 missing"):
        sizes.load(p, schematic=netlist.COL_BIAS_DEVICES)


@pytest.mark.parametrize("device,kind,schematic", [("RB", "nmos", "rhigh"), ("MBN1", "rhigh", "nmos")])
def test_bias_kind_differs_from_the_schematic(tmp_path, device, kind, schematic):
    keys = {"w": 0.5, "l": 1.0, "b": 0, "ps": 0.18} if kind == "rhigh" else {"wf": 0.5, "l": 1.0, "nf": 1}
    text = BIAS_HELD.read_text()
    block = re.search(rf"\[device\.{device}\]\n(.*?)(?=\n\n|\Z)", text, re.S)
    body = f'kind = "{kind}"\n' + "\n".join(f"{k} = {v}" for k, v in keys.items())
    p = tmp_path / "bias.toml"
    p.write_text(text[:block.start(1)] + body + text[block.end(1):])
    sizes.load(p)
    with pytest.raises(SizesError, match=rf"device {device}: kind = '{kind}' differs from the schematic's '{schematic}'"):
        sizes.load(p, schematic=netlist.COL_BIAS_DEVICES)


@pytest.mark.parametrize("key", ["w", "l", "b", "ps"])
def test_rhigh_missing_key(tmp_path, key):
    text = re.sub(rf"(\[device\.RB\]\n(?:.*\n)*?){key} = .*\n", r"\1", BIAS_HELD.read_text())
    p = tmp_path / "bias.toml"
    p.write_text(text)
    with pytest.raises(SizesError, match=rf"device RB: missing key\(s\) {key}$"):
        sizes.load(p)


def test_rhigh_unknown_key_and_whole_bends(tmp_path):
    with pytest.raises(SizesError, match=r"device RB: unknown key\(s\) nf"):
        sizes.load(bias_copy(tmp_path, "RB", nf=1))
    with pytest.raises(SizesError, match=r"device RB: b = 1\.5 is not a whole number"):
        sizes.load(bias_copy(tmp_path, "RB", b=1.5))


@pytest.mark.parametrize("key,good,bad,message", [
    ("w", 0.5, 0.49, r"w = 0\.49 um is below the kit's minimum 0\.5 um"),
    ("w", 1000.0, 1000.01, r"w = 1000\.01 um is above 1000\.0 um, the kit PCell's largest"),
    ("l", 0.96, 0.95, r"l = 0\.95 um is below the kit's minimum 0\.96 um"),
    ("l", 1000.0, 1000.01, r"l = 1000\.01 um is above 1000\.0 um"),
    ("l", 19.06, 19.055, r"l = 19\.055 um is off the 0\.01 um grid"),
    ("ps", 0.18, 0.17, r"ps = 0\.17 um is below the kit's minimum 0\.18 um"),
    ("ps", 0.39, 0.4, r"ps = 0\.4 um is above 0\.39 um; from 0\.4 um on the kit's PCell draws broken meanders"),
    ("ps", 0.2, 0.205, r"ps = 0\.205 um is off the 0\.01 um grid"),
    ("w", 0.51, 0.515, r"w = 0\.515 um is off the 0\.01 um grid"),
    ("b", 0, -1, r"b = -1 is below 0"),
    ("b", 32, 33, r"b = 33 is above 32, the most bends whose stripes fit across a column"),
])
def test_rhigh_just_inside_and_past_each_bound(tmp_path, key, good, bad, message):
    assert getattr(sizes.load(bias_copy(tmp_path, "RB", **{key: good}), schematic=netlist.COL_BIAS_DEVICES)["RB"], key) == good
    with pytest.raises(SizesError, match=rf"bias\.toml: device RB: {message}"):
        sizes.load(bias_copy(tmp_path, "RB", **{key: bad}))


def test_rhigh_bounds_are_the_kits():
    """The minimums are the kit PCell's own (sg13g2_tech.json of the kit's KLayout library)."""
    import json
    import os
    from pathlib import Path
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(tech.read_text())["techParams"]

    def um_of(text):
        scale = {"u": 1, "m": 1e3}[text[-1]]
        return float(text[:-1]) * scale
    assert sizes.RHIGH_MIN_W == um_of(params["rhigh_minW"])
    assert sizes.RHIGH_MIN_L == um_of(params["rhigh_minL"])
    assert sizes.RHIGH_MIN_PS == um_of(params["rhigh_minPS"])
    assert sizes.RHIGH_MAX_W == um_of(params["rhigh_maxW"]) and sizes.RHIGH_MAX_L == um_of(params["rhigh_maxL"])
    assert sizes.RHIGH_MAX_B <= int(params["rhigh_maxB"])


@pytest.mark.parametrize("device,key,value", [("MBP1", "wf", 0.6), ("MBP2", "l", 4.01), ("MBP2", "nf", 2)])
def test_bias_mirror_differs_from_the_tile(tmp_path, device, key, value):
    p = bias_copy(tmp_path, device, **{key: value})
    sizes.load(p, schematic=netlist.COL_BIAS_DEVICES)    # legal on its own
    with pytest.raises(SizesError, match=rf"bias\.toml: device {device} \(.*\) differs from MB1 of "
                                         rf".*column\.held\.toml \(pmos wf 0\.5, l 4, nf 1\)"):
        sizes.check_bias_mirror(p, TILE_HELD)


def test_bias_mirror_follows_the_tile(tmp_path):
    """A tile whose MB1 changes refuses the held bias cell; the bias cell changed with it is accepted."""
    tile = tmp_path / "tile.toml"
    tile.write_text(set_device(TILE_HELD.read_text(), "MB1", l=5.0))
    with pytest.raises(SizesError, match=r"device MBP1 .* differs from MB1 of .*tile\.toml"):
        sizes.check_bias_mirror(BIAS_HELD, tile)
    text = set_device(set_device(BIAS_HELD.read_text(), "MBP1", l=5.0), "MBP2", l=5.0)
    p = tmp_path / "bias.toml"
    p.write_text(text)
    sizes.check_bias_mirror(p, tile)


# col_iv

IV_HELD = SIZES.parent / "iv.held.toml"


def iv_copy(folder, device, **keys):
    return held_copy(IV_HELD, "iv.toml", folder, device, **keys)


def test_iv_files_load_with_their_schematic():
    for path in (IV_HELD, SIZES.parent / "iv.sizes.toml"):
        dev = sizes.load(path, schematic=netlist.COL_IV_DEVICES)
        assert sorted(dev) == sorted(netlist.COL_IV_DEVICES)
        assert {dev[n].kind for n in ("RF", "RZ")} == {"rppd"} and {dev[n].kind for n in ("CC", "CF")} == {"cap_cmim"}


@pytest.mark.parametrize("device,key,good,bad,message", [
    ("RF", "w", 0.5, 0.49, r"w = 0\.49 um is below the kit's minimum 0\.5 um"),
    ("RF", "l", 0.5, 0.49, r"l = 0\.49 um is below the kit's minimum 0\.5 um"),
    ("RF", "l", 1000.0, 1000.01, r"l = 1000\.01 um is above 1000\.0 um"),
    ("RZ", "ps", 0.18, 0.17, r"ps = 0\.17 um is below the kit's minimum 0\.18 um"),
    ("RZ", "b", 32, 33, r"b = 33 is above 32"),
    ("RZ", "l", 19.51, 19.515, r"l = 19\.515 um is off the 0\.01 um grid"),
    ("CC", "w", 1.14, 1.13, r"w = 1\.13 um is below the kit's minimum 1\.14 um"),
    ("CF", "l", 75.0, 75.01, r"l = 75\.01 um is above 75\.0 um, the kit's largest square"),
    ("CF", "w", 18.26, 18.255, r"w = 18\.255 um is off the 0\.01 um grid"),
])
def test_iv_passives_just_inside_and_past_each_bound(tmp_path, device, key, good, bad, message):
    assert getattr(sizes.load(iv_copy(tmp_path, device, **{key: good}), schematic=netlist.COL_IV_DEVICES)[device], key) == good
    with pytest.raises(SizesError, match=rf"iv\.toml: device {device}: {message}"):
        sizes.load(iv_copy(tmp_path, device, **{key: bad}))


def test_iv_passive_keys(tmp_path):
    with pytest.raises(SizesError, match=r"device CC: unknown key\(s\) b"):
        sizes.load(iv_copy(tmp_path, "CC", b=1))
    text = re.sub(r"(\[device\.RF\]\n(?:.*\n)*?)ps = .*\n", r"\1", IV_HELD.read_text())
    p = tmp_path / "iv.toml"
    p.write_text(text)
    with pytest.raises(SizesError, match=r"device RF: missing key\(s\) ps$"):
        sizes.load(p)


def test_iv_passive_bounds_are_the_kits():
    import json
    import os
    from pathlib import Path
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(tech.read_text())["techParams"]
    assert sizes.RPPD_MIN_W == float(params["rppd_minW"][:-1])
    assert sizes.RPPD_MIN_L == float(params["rppd_minL"][:-1])
    assert sizes.CMIM_MIN_SIDE == float(params["cmim_minLW"][:-1])
    assert sizes.CMIM_MAX_SIDE ** 2 == params["Mim_g"]


def test_iv_schematic_kinds_are_the_rendered_models():
    text = netlist.environment().get_template("col_iv.spice.j2").render(
        dev=sizes.load(IV_HELD, schematic=netlist.COL_IV_DEVICES), schematic=netlist.COL_IV_DEVICES)
    ports, inst = netlist.parse_subckt(text, "col_iv", "the rendered col_iv")
    assert ports == "VDD VDDPH VSS VBP VREF INN BUS OUT".split()
    assert sorted(n[1:] for n in inst) == sorted(netlist.COL_IV_DEVICES)
    for name, kind in netlist.COL_IV_DEVICES.items():
        assert inst["X" + name][-1] == netlist.MODEL.get(kind, kind), name
    # the feedback and the Miller pair: RF and CF from OUT to BUS, CC's top plate at OUT
    assert inst["XRF"][:2] == ["OUT", "BUS"] and inst["XCF"][:2] == ["OUT", "BUS"]
    # the inverting input on a pin of its own, which the array joins to BUS
    assert inst["XMINN"][1] == "INN" and not [n for n, nodes in inst.items() if n != "XMINN" and "INN" in nodes]
    assert inst["XCC"][:2] == ["OUT", "Z"] and inst["XRZ"][:2] == ["Z", "X"]
