"""The sizes loader: every refusal names the file and the device; nothing is written on an error."""
import re

import pytest

from thalamsize import netlist, sizes
from thalamsize.sizes import SizesError

from conftest import SIZES, SPEC, sizes_copy


edit = sizes_copy  # a copy of the committed sizes file with one key of one device changed


def test_committed_sizes_load():
    dev = sizes.load(SIZES, schematic=netlist.COL_TILE_DEVICES)
    assert set(netlist.COL_TILE_DEVICES) <= set(dev)
    assert dev["MP4A"].nf == dev["MP4B"].nf == 10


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
    ("MN1", "wf", 0.87, 0.90),     # mirror width per finger (DR-6), on the 30 nm grid
    ("MN1", "l", 1.32, 1.35),      # nMOS mirror length (DR-6)
    ("MPD", "l", 1.17, 1.20),      # pMOS mirror length (DR-6)
])
def test_just_past_each_minimum(tmp_path, device, key, bad, good):
    with pytest.raises(SizesError, match=rf"device {device}: .*{key} = {bad} um is below"):
        sizes.load(edit(tmp_path, device, key, bad))
    assert getattr(sizes.load(edit(tmp_path, device, key, good))[device], key) == good


@pytest.mark.parametrize("device,key,bad", [
    ("MN3", "l", 8.005),   # off the 10 nm grid
    ("MN1", "wf", 1.51),   # a mirror off the 30 nm grid
    ("MPD", "l", 3.01),
])
def test_off_grid(tmp_path, device, key, bad):
    with pytest.raises(SizesError, match=rf"device {device}: .*{key} = {bad} um is off the"):
        sizes.load(edit(tmp_path, device, key, bad))


@pytest.mark.parametrize("nf", [9, 11])
def test_link_has_ten_fingers(tmp_path, nf):
    with pytest.raises(SizesError, match=f"device MP4A: the link is drawn as 10 equal fingers, not nf = {nf}"):
        sizes.load(edit(tmp_path, "MP4A", "nf", nf))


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
    with pytest.raises(SizesError):
        netlist.render_all(edit(tmp_path, "MN1", "wf", 0.6), SPEC, out)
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
    ("MN1", "l", 9.99, 10.02, r"l = 10\.02 um is above 10\.0 um"),                                       # a mirror, 30 nm grid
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
    """The longest gate is the device tables' longest L; the diode's side is the smaller of the
    specification's tile_width and tile_height rows."""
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
    """Each device of the schematic table renders with its kind's model (the template reads the
    table), and the table names every instance of the rendered col_tile."""
    text = netlist.environment().get_template("col_tile.spice.j2").render(
        dev=sizes.load(SIZES, schematic=netlist.COL_TILE_DEVICES), cond={})
    _, inst = netlist.parse_subckt(text, "col_tile", "the rendered col_tile")
    assert sorted(n[1:] for n in inst) == sorted(netlist.COL_TILE_DEVICES)
    for name, kind in netlist.COL_TILE_DEVICES.items():
        model = inst["X" + name][-1]
        assert model == (netlist.MODEL[kind] if kind != "dpantenna" else "dpantenna"), name
