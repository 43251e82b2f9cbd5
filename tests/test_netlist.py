"""Templates: the rendered col_tile and its benches."""
import re

import pytest

from thalamsize import netlist, specification
from thalamsize.specification import SpecError

from conftest import SIZES, SPEC, spec_copy

PORTS = "VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF".split()


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.render_all(SIZES, SPEC, out)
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
    # every MOS line carries w = wf * nf, l and ng from the sizes file
    from thalamsize import sizes
    dev = sizes.load(SIZES)
    for name, d in dev.items():
        if d.kind == "dpantenna":
            continue
        line = next(l for l in text.splitlines() if l.startswith(f"X{name} "))
        assert f" w={netlist.um(d.wf * d.nf)} l={netlist.um(d.l)} ng={d.nf} " in line + " "


def test_switch_has_no_header(rendered):
    """DR-3: nothing but MN6 stands between the column path and off; no device in series with VDD
    gated by VTRNS."""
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
    """A sizes entry that the col_tile template has no device for (MN33 for MN3) is refused, naming
    the file and the device, and nothing is written."""
    from thalamsize.sizes import SizesError
    p = tmp_path / "typo.sizes.toml"
    p.write_text(SIZES.read_text() + '\n[device.MN33]\nkind = "nmos"\nwf = 0.5\nl = 2.0\nnf = 1\n')
    out = tmp_path / "build"
    with pytest.raises(SizesError, match=r"typo\.sizes\.toml: device\(s\) MN33 not in the col_tile schematic"):
        netlist.render_all(p, SPEC, out)
    assert not out.exists()


def test_device_check_reads_the_template(tmp_path, monkeypatch):
    """The devices compared against are the rendered template's, not a typed list: a template
    without MN6 refuses the committed sizes file, which has it."""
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
