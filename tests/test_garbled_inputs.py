"""The eleven garbled inputs the tool once accepted, each refused by the commands a designer types."""
import re

import pytest

from thalamsize import netlist
from thalamsize.__main__ import main
from thalamsize.equations import agree, post, report

from conftest import LIMITS, SIZES, SPEC, sizes_copy, spec_copy

# (name, (old, new) edit of the specification table, message)
SPEC_CASES = [
    ("vref_over_supply", ("vref = 1.0", "vref = 5.0"),
     r"spec\.toml: conditions\.vref = 5\.0 V is not above 0 V and below 2\.97 V"),
    ("unknown_key", ("vref = 1.0", "vref = 1.0\nvreff = 1.2"), r"spec\.toml: unknown key\(s\) vreff in \[conditions\]"),
    ("limits_missing", (f'limits = "{LIMITS}"', 'limits = "signoff/nofile.limits.toml"'),
     r"nofile\.limits\.toml: no such limits file"),
    ("edge_step_negative", ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [-1e-11, 1e-10, 1e-6]"),
     r"spec\.toml: conditions\.edge_steps: -1e-11 A is not a current above edge_background"),
    ("slot_zero", ("slot_us = 2", "slot_us = 0"), r"spec\.toml: conditions\.slot_us = 0 us is not above 0 us"),
    ("ibias_ph_left", ("vref = 1.0", "vref = 1.0\nibias_ph = 50e-9"),
     r"spec\.toml: unknown key\(s\) ibias_ph in \[conditions\]"),
]
# (name, device, key, value, message)
SIZES_CASES = [
    ("ma1_pmos", "MA1", "kind", '"pmos"', r"device MA1: kind = 'pmos' differs from the schematic's 'nmos'"),
    ("dph_3000", "DPH", "w", 3000, r"device DPH: w = 3000\.0 um is above 25\.0 um"),
    ("mf1_l_500", "MF1", "l", 500, r"device MF1: l = 500\.0 um is above 10\.0 um, the longest gate"),
    ("mf1_nf_100000", "MF1", "nf", 100000, r"device MF1: nf = 100000 is above 20"),
]


@pytest.mark.parametrize("name,edit,message", SPEC_CASES, ids=[c[0] for c in SPEC_CASES])
def test_spec_case_refused_by_netlist(tmp_path, capsys, name, edit, message):
    out = tmp_path / "build"
    assert main(["netlist", "--sizes", str(SIZES), "--spec", str(spec_copy(tmp_path, edit)), "--out", str(out)]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


@pytest.fixture
def rendered_tree(tmp_path, monkeypatch):
    """A working folder with build/cells/col_tile.spice rendered, so that `thalamsize layout` reaches
    the sizes loader."""
    netlist.render_all(SIZES, SPEC, tmp_path / "build")
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.mark.parametrize("name,device,key,value,message", SIZES_CASES, ids=[c[0] for c in SIZES_CASES])
def test_sizes_case_refused_by_netlist_and_layout(rendered_tree, capsys, name, device, key, value, message):
    p = sizes_copy(rendered_tree, device, key, value)
    out = rendered_tree / "out"
    assert main(["netlist", "--sizes", str(p), "--spec", str(SPEC), "--out", str(out)]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert main(["layout", "--sizes", str(p), "--out", str(out / "layout")]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_limits_of_another_kit_refused_by_every_command(tmp_path, capsys):
    """A limits file of kit nokit: netlist, predict, agree and the benches' post script each refuse it."""
    lim = tmp_path / "limits.toml"
    lim.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    spec = spec_copy(tmp_path, (f'limits = "{LIMITS}"', f'limits = "{lim}"'))
    message = r"limits\.toml: kit = 'nokit' is not 'ihp-sg13g2'"
    assert main(["netlist", "--sizes", str(SIZES), "--spec", str(spec), "--out", str(tmp_path / "build")]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert report.main(["--spec", str(spec), "--corner", "tt", "--json", str(tmp_path / "p.json")]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert agree.main(["--spec", str(spec), "--runs", str(tmp_path)]) == 2
    assert re.search(message, capsys.readouterr().err)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
           "SIGNOFF_DIR": str(tmp_path)}
    assert post.main(["photo", "--spec", str(spec)], env=env) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "build").exists() and not (tmp_path / "p.json").exists()
