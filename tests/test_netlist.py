"""Templates: the rendered col_tile, col_bias and their benches."""
import re

import pytest

from thalamsize import netlist, specification
from thalamsize.specification import SpecError

from conftest import SIZES, SPEC, spec_copy

PORTS = "VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF".split()
BIAS = SIZES.parent / "bias.sizes.toml"


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out, bias_sizes=BIAS)
    return out


def test_col_tile_ports_and_devices(rendered):
    ports, inst = netlist.read_subckt(rendered / "cells" / "col_tile.spice", "col_tile")
    assert ports == PORTS
    assert sorted(inst) == sorted("X" + d for d in netlist.COL_TILE_DEVICES)
    mos = [n for n, nodes in inst.items() if nodes[-1].startswith("sg13_hv_")]
    assert len(mos) == 18
    assert inst["XDPH"] == ["PD", "VDDPH", "dpantenna"]


def test_sizes_reach_the_netlist(rendered):
    text = (rendered / "cells" / "col_tile.spice").read_text()
    # w = wf * nf, l and ng on every MOS line
    from thalamsize import sizes
    dev = sizes.load(SIZES)
    for name, d in dev.items():
        if d.kind == "dpantenna":
            continue
        line = next(l for l in text.splitlines() if l.startswith(f"X{name} "))
        assert f" w={netlist.um(d.wf * d.nf)} l={netlist.um(d.l)} ng={d.nf} " in line + " "


def test_switch_has_no_header(rendered):
    """DR-3: no device gated by VTRNS in series with VDD."""
    _, inst = netlist.read_subckt(rendered / "cells" / "col_tile.spice", "col_tile")
    gated = [n for n, nodes in inst.items() if len(nodes) == 5 and nodes[1] == "VTRNS"]
    assert sorted(gated) == ["XMN6", "XMN7", "XMP5", "XMP6"]
    assert inst["XMP6"][0] == "VTRNSB"  # MP6 is the inverter's pMOS, not a header


def test_link_well_is_its_own(rendered):
    """DR-1: the link pMOS sit in a well tied to their own node, not to VDD."""
    _, inst = netlist.read_subckt(rendered / "cells" / "col_tile.spice", "col_tile")
    assert inst["XMP4A"][3] == inst["XMP4B"][3] == "XM"


def test_um_text():
    assert netlist.um(0.45) == "0.45u"
    assert netlist.um(3.0) == "3u"
    assert netlist.um(0.30000000004) == "0.3u"


def test_spec_missing_and_garbled(tmp_path):
    with pytest.raises(SpecError, match="no such specification file"):
        specification.load(tmp_path / "none.toml")
    p = spec_copy(tmp_path, ("vref = 1.0", 'vref = "one"'))
    with pytest.raises(SpecError, match="conditions.vref"):
        specification.load(p)
    p = spec_copy(tmp_path, ("slope_to = 1e-7", "slope_to = 1e-5"))
    with pytest.raises(SpecError, match="iph_min < slope_from < slope_to < iph_max"):
        specification.load(p)


def test_read_subckt_unclosed(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt a b c\nX1 b c d m\n")
    with pytest.raises(ValueError, match="not closed"):
        netlist.read_subckt(p, "a")


def test_device_not_in_the_schematic_is_refused(tmp_path):
    """A sized device the template lacks (MN33 for MN3) is refused, and nothing is written."""
    from thalamsize.sizes import SizesError
    p = tmp_path / "typo.sizes.toml"
    p.write_text(SIZES.read_text() + '\n[device.MN33]\nkind = "nmos"\nwf = 0.5\nl = 2.0\nnf = 1\n')
    out = tmp_path / "build"
    with pytest.raises(SizesError, match=r"typo\.sizes\.toml: device\(s\) MN33 not in the col_tile schematic"):
        netlist.render_all(p, SPEC, out)
    assert not out.exists()


def test_device_check_reads_the_template(tmp_path, monkeypatch):
    """The devices compared are the rendered template's: one without MN6 refuses the sizes file."""
    import shutil
    from thalamsize.sizes import SizesError
    templates = tmp_path / "templates"
    shutil.copytree(netlist.TEMPLATES, templates)
    t = templates / "col_tile.spice.j2"
    text = t.read_text()
    line = '{{ mos("MN6", "VGMN3", "VTRNS", "VSS", "VSS") }}\n'
    assert line in text
    t.write_text(text.replace(line, ""))
    monkeypatch.setattr(netlist, "TEMPLATES", templates)
    out = tmp_path / "build"
    with pytest.raises(SizesError, match=r"column\.sizes\.toml: device\(s\) MN6 not in the col_tile schematic"):
        netlist.render_all(SIZES, SPEC, out)
    assert not out.exists()


def test_col_bias_ports_and_devices(rendered):
    ports, inst = netlist.read_subckt(rendered / "cells" / "col_bias.spice", "col_bias")
    assert ports == ["VDDPH", "VSS", "VBP"]
    assert sorted(inst) == sorted("X" + d for d in netlist.COL_BIAS_DEVICES)
    want = {
        "XMBN1": ["NX", "NX", "VSS", "VSS", "sg13_hv_nmos"],
        "XMBN2": ["VBP", "NX", "NR", "VSS", "sg13_hv_nmos"],
        "XMBP1": ["NX", "VBP", "VDDPH", "VDDPH", "sg13_hv_pmos"],
        "XMBP2": ["VBP", "VBP", "VDDPH", "VDDPH", "sg13_hv_pmos"],
        "XRB": ["NR", "VSS", "VSS", "rhigh"],
        "XMBS1": ["NC", "VBP", "VDDPH", "VDDPH", "sg13_hv_pmos"],
        "XMBS2": ["NX", "NC", "VDDPH", "VDDPH", "sg13_hv_pmos"],
        "XCBS": ["VSS", "NC", "VSS", "VSS", "sg13_hv_nmos"],
    }
    assert inst == want


def test_col_bias_sizes_reach_the_netlist(rendered):
    from thalamsize import sizes
    text = (rendered / "cells" / "col_bias.spice").read_text()
    dev = sizes.load(BIAS, schematic=netlist.COL_BIAS_DEVICES)
    for name, d in dev.items():
        line = next(l for l in text.splitlines() if l.startswith(f"X{name} "))
        if d.kind == "rhigh":
            assert line.endswith(f" rhigh w={netlist.um(d.w)} l={netlist.um(d.l)} b={d.b} ps={netlist.um(d.ps)} m=1")
        else:
            assert f" w={netlist.um(d.wf * d.nf)} l={netlist.um(d.l)} ng={d.nf} " in line + " "


def test_col_bias_file_opens_with_its_title(rendered):
    lines = (rendered / "cells" / "col_bias.spice").read_text().splitlines()
    assert lines[0].startswith("* col_bias: ")
    head = lines[:lines.index(".subckt col_bias VDDPH VSS VBP")]
    assert len(head) <= 3 and not any("VDDPH" in l for l in head)


def test_col_bias_only_with_its_sizes(tmp_path):
    out = tmp_path / "build"
    written = netlist.render_all(SIZES, SPEC, out)
    assert out / "cells" / "col_bias.spice" not in written and not (out / "cells" / "col_bias.spice").exists()


@pytest.mark.parametrize("device", ["MBP1", "MBP2"])
def test_col_bias_mirror_not_the_tile_is_refused(tmp_path, device):
    from conftest import set_device
    from thalamsize.sizes import SizesError
    p = tmp_path / "bias.sizes.toml"
    p.write_text(set_device(BIAS.read_text(), device, wf=0.6))
    out = tmp_path / "build"
    with pytest.raises(SizesError, match=rf"bias\.sizes\.toml: device {device} \(.*\) differs from MB1 of "
                                         rf".*column\.sizes\.toml"):
        netlist.render_all(SIZES, SPEC, out, bias_sizes=p)
    assert not out.exists()


def test_col_bias_device_not_in_the_schematic_is_refused(tmp_path):
    from thalamsize.sizes import SizesError
    p = tmp_path / "typo.bias.toml"
    p.write_text(BIAS.read_text() + '\n[device.MBS3]\nkind = "pmos"\nwf = 0.5\nl = 1.0\nnf = 1\n')
    out = tmp_path / "build"
    with pytest.raises(SizesError, match=r"typo\.bias\.toml: device\(s\) MBS3 not in the col_bias schematic"):
        netlist.render_all(SIZES, SPEC, out, bias_sizes=p)
    assert not out.exists()


def test_netlist_command_renders_col_bias(tmp_path, capsys):
    from thalamsize.__main__ import main
    out = tmp_path / "build"
    assert main(["netlist", "--sizes", str(SIZES), "--bias-sizes", str(BIAS), "--spec", str(SPEC), "--out", str(out)]) == 0
    assert (out / "cells" / "col_bias.spice").is_file() and (out / "benches" / "bias.sp").is_file()
    missing = tmp_path / "none.toml"
    assert main(["netlist", "--sizes", str(SIZES), "--bias-sizes", str(missing), "--spec", str(SPEC),
                 "--out", str(tmp_path / "other")]) == 2
    assert re.search(r"none\.toml: no such sizes file", capsys.readouterr().err)
    assert not (tmp_path / "other").exists()


def test_netlist_command_reads_the_committed_bias_and_converter_by_default(monkeypatch):
    from thalamsize.__main__ import main
    seen = {}
    monkeypatch.setattr(netlist, "render_all", lambda *a, **kw: seen.update(kw) or [])
    assert main(["netlist"]) == 0
    assert seen == {"bias_sizes": "design/bias.sizes.toml", "iv_sizes": "design/iv.sizes.toml"}


# col_array16

IV = SIZES.parent / "iv.sizes.toml"
N = 16


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    """(ports, instances by name, each instance's nodes by its cell's port) of the rendered array."""
    out = tmp_path_factory.mktemp("array")
    written = netlist.render_all(SIZES, SPEC, out, bias_sizes=BIAS, iv_sizes=IV)
    path = out / "cells" / "col_array16.spice"
    assert path in written
    ports, inst = netlist.read_subckt(path, "col_array16")
    cell_ports = {c: netlist.read_subckt(out / "cells" / f"{c}.spice", c)[0] for c in ("col_tile", "col_bias", "col_iv")}
    nodes = {}
    for name, words in inst.items():
        assert words[-1] in cell_ports, f"{name} is a {words[-1]}"
        assert len(words) - 1 == len(cell_ports[words[-1]]), name
        nodes[name] = dict(zip(cell_ports[words[-1]], words[:-1]))
    return ports, inst, nodes, path.read_text()


def tiles(array):
    _, inst, nodes, _ = array
    found = [n for n, w in inst.items() if w[-1] == "col_tile"]
    assert sorted(found) == sorted(f"Xt{k}" for k in range(N))
    return [nodes[f"Xt{k}"] for k in range(N)]


def one(array, cell):
    _, inst, nodes, _ = array
    found = [n for n, w in inst.items() if w[-1] == cell]
    assert len(found) == 1, (cell, found)
    return nodes[found[0]]


def test_col_array16_ports_are_the_cells_ports(array):
    import tomllib
    from conftest import CONFIG
    cells = [c for c in tomllib.loads(CONFIG.read_text())["cell"] if c["name"] == "col_array16"]
    assert len(cells) == 1
    assert array[0] == cells[0]["ports"].split()
    assert array[0] == ("VDD VDDPH VSS VTRNS VGATE VREF OUT".split() + [f"PD{k}" for k in range(N)]
                        + [f"SEL{k}" for k in range(N)] + [f"SELB{k}" for k in range(N)])


def test_col_array16_tiles_chain_their_links(array):
    """Tile k's XR is tile k+1's XL, tile 15's XR its own XL, and the 16 XL nets are distinct."""
    t = tiles(array)
    for k in range(N - 1):
        assert t[k]["XR"] == t[k + 1]["XL"], k
    assert t[N - 1]["XR"] == t[N - 1]["XL"]
    assert len({x["XL"] for x in t}) == N
    assert not {x["XL"] for x in t} & set(array[0])


def test_col_array16_tiles_share_bus_and_bias(array):
    """Every tile on the one BUS, VBP and the array's VREF, VTRNS, VGATE and supplies."""
    ports = set(array[0])
    t = tiles(array)
    for pin in ("VDD", "VDDPH", "VSS", "VREF", "VTRNS", "VGATE"):
        assert {x[pin] for x in t} == {pin}, pin
    for pin in ("BUS", "VBP"):
        nets = {x[pin] for x in t}
        assert len(nets) == 1 and not nets & ports, pin
    assert t[0]["BUS"] != t[0]["VBP"]


def test_col_array16_one_bias_feeds_every_tile(array):
    bias = one(array, "col_bias")
    assert bias == {"VDDPH": "VDDPH", "VSS": "VSS", "VBP": tiles(array)[0]["VBP"]}
    assert one(array, "col_iv")["VBP"] == bias["VBP"]


def test_col_array16_converter_on_the_bus(array):
    """col_iv's INN and BUS both on the tiles' bus, OUT the array's OUT."""
    iv = one(array, "col_iv")
    bus = tiles(array)[0]["BUS"]
    assert iv["INN"] == iv["BUS"] == bus
    assert iv["OUT"] == "OUT" and iv["VREF"] == "VREF"
    assert (iv["VDD"], iv["VDDPH"], iv["VSS"]) == ("VDD", "VDDPH", "VSS")


def test_col_array16_pixel_pins_on_their_tile_alone(array):
    """PDk, SELk and SELBk reach tile k's PD, SEL and SELB and no other pin of any instance."""
    _, _, nodes, _ = array
    for k in range(N):
        for port, pin in ((f"PD{k}", "PD"), (f"SEL{k}", "SEL"), (f"SELB{k}", "SELB")):
            users = [(name, p) for name, n in nodes.items() for p, net in n.items() if net == port]
            assert users == [(f"Xt{k}", pin)], (port, users)


def test_col_array16_has_no_ideal_element(array):
    """Only instances of the three cells: no source, controlled source, plain R or C."""
    _, inst, _, text = array
    assert len(inst) == N + 2
    assert all(name[0] in "Xx" for name in inst), sorted(inst)
    body = text[text.index(".subckt col_array16"):text.index(".ends col_array16")]
    cards = [l for l in body.splitlines()[1:] if l.strip() and not l.lstrip().startswith(("*", "+"))]
    assert not [l for l in cards if l.lstrip()[0].upper() in "VIEGFHBRCLK."], cards


@pytest.mark.parametrize("with_bias,with_iv", [(True, False), (False, True), (False, False)])
def test_col_array16_only_with_bias_and_converter_sizes(tmp_path, with_bias, with_iv):
    out = tmp_path / "build"
    written = netlist.render_all(SIZES, SPEC, out, bias_sizes=BIAS if with_bias else None,
                                 iv_sizes=IV if with_iv else None)
    path = out / "cells" / "col_array16.spice"
    assert path not in written and not path.exists()
