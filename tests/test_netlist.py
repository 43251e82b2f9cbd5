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
