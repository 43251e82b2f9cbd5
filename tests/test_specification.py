"""The specification reader: each bound just past and just inside, and missing or garbled files."""
import pytest

from thalamsize import specification
from thalamsize.specification import SpecError

from conftest import CONFIG, LIMITS, SPEC, spec_copy


def limits_copy(folder, *edits):
    """A specification table in `folder` naming a copy of the limits file with (old, new) edits made."""
    text = LIMITS.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    lim = folder / "limits.toml"
    lim.write_text(text)
    return spec_copy(folder, (f'limits = "{LIMITS}"', f'limits = "{lim}"'))


def config_copy(folder, *edits):
    """A specification table in `folder` naming a copy of the sign-off configuration with (old, new)
    edits made."""
    text = CONFIG.read_text().replace('include = "signoff/column.limits.toml"', f'include = "{LIMITS}"')
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    cfg = folder / "signoff.toml"
    cfg.write_text(text)
    return spec_copy(folder, (f'signoff = "{CONFIG}"', f'signoff = "{cfg}"'))


def test_committed_specification_loads():
    s = specification.load(SPEC)
    assert s.kit == "ihp-sg13g2" and s.limits == LIMITS
    assert len(s.corners) == 11 and min(c.vdd for c in s.corners.values()) == 2.97
    assert s.conditions["vref"] == 1.0 and s.conditions["mc_step"] in s.conditions["edge_steps"]
    assert s.bias_window == (pytest.approx(15e-9), pytest.approx(120e-9))
    assert {c.name: c.res for c in s.corners.values() if c.res != "typ"} == {
        "ss_cold": "wcs", "ss_hot": "wcs", "ff_cold": "bcs", "ff_hot": "bcs"}


# bias window
MIN_ROW = 'figure = "bias.ibias_na"\ncell = "col_bias"\nmin = 15\nunit = "nA"'
MAX_ROW = 'figure = "bias.ibias_na"\ncell = "col_bias"\nmax = 120\nunit = "nA"'

WINDOW_PAST = [
    ((MIN_ROW, MIN_ROW.replace("min = 15", "min = 0")), r"the bias window 0 to 120 nA is not 0 < bias_min < bias_max"),
    ((MIN_ROW, MIN_ROW.replace("min = 15", "min = 120")), r"the bias window 120 to 120 nA is not"),
    ((MAX_ROW, MAX_ROW.replace("max = 120", "max = 20001")), r"bias_max <= 20000 nA \(the specification's column supply"),
    ((MIN_ROW, MIN_ROW.replace('unit = "nA"', 'unit = "uA"')), r"row bias_min is not a min of bias\.ibias_na in nA"),
    ((MAX_ROW, MAX_ROW.replace("max = 120", "min = 120")), r"row bias_max is not a max of bias\.ibias_na in nA"),
    ((MIN_ROW, MIN_ROW.replace("bias.ibias_na", "bias.iref_na")), r"row bias_min is not a min of bias\.ibias_na"),
    ((MIN_ROW, MIN_ROW.replace("min = 15", 'min = "15"')), r"min = '15' is missing or not a number"),
    (('name = "bias_min"', 'name = "bias_low"'), r"no row bias_min \(figure bias\.ibias_na, nA\)"),
]
WINDOW_INSIDE = [
    (MIN_ROW, MIN_ROW.replace("min = 15", "min = 119.9")),
    (MIN_ROW, MIN_ROW.replace("min = 15", "min = 0.001")),
    (MAX_ROW, MAX_ROW.replace("max = 120", "max = 20000")),
]


@pytest.mark.parametrize("edit,message", WINDOW_PAST)
def test_bias_window_just_past_or_garbled(tmp_path, edit, message):
    with pytest.raises(SpecError, match=message):
        specification.load(config_copy(tmp_path, edit))


@pytest.mark.parametrize("edit", WINDOW_INSIDE)
def test_bias_window_just_inside(tmp_path, edit):
    s = specification.load(config_copy(tmp_path, edit))
    assert s.bias_window[0] < s.bias_window[1]


def test_resistor_corner_garbled(tmp_path):
    old = 'name = "ss_cold"\nprocess = "ss"\nvdd = 2.97\ntemp = -40\nres = "wcs"'
    with pytest.raises(SpecError, match=r"corner ss_cold: res = 'worst' is not one of the kit's resistor corners typ, bcs, wcs"):
        specification.load(limits_copy(tmp_path, (old, old.replace('"wcs"', '"worst"'))))


# (old, new just past a bound, message)
PAST = [
    ("vref = 1.0", "vref = 5.0", r"spec\.toml: conditions\.vref = 5\.0 V is not above 0 V and below 2\.97 V, the lowest supply"),
    ("vref = 1.0", "vref = 2.97", r"conditions\.vref = 2\.97 V is not above 0 V and below 2\.97 V, .*\(ss_cold\)"),
    ("vref = 1.0", "vref = 0.0", r"conditions\.vref = 0\.0 V is not above 0 V"),
    ("vref = 1.0", "vref = 1.0\nvreff = 1.2", r"spec\.toml: unknown key\(s\) vreff in \[conditions\]"),
    ('limits = ', 'limit_file = "x"\nlimits = ', r"spec\.toml: unknown key\(s\) limit_file in the table's top level"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [-1e-11, 1e-10, 1e-6]",
     r"conditions\.edge_steps: -1e-11 A is not a current above edge_background = 1e-12 A"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [1e-11, 1e-10, 2e-6]",
     r"conditions\.edge_steps = 2e-06 A is above iph_max = 1e-06 A"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [1e-11, 1e-10, 1.55e-9]", r"not a whole number of nA"),
    ("edge_background = 1e-12", "edge_background = 0.9e-13", r"conditions\.edge_background = 9e-14 A is below iph_min"),
    ("edge_background = 1e-12", "edge_background = 0", r"edge_background = 0\.0 A is below iph_min"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [1e-10, 1e-11, 1e-6]", r"edge_steps must rise"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [1e-12, 1e-10, 1e-6]",
     r"edge_steps: 1e-12 A is not a current above edge_background = 1e-12 A"),          # just not above
    ("edge_steps = [1e-11, 1e-10, 1e-6]", 'edge_steps = ["1n", 1e-10, 1e-6]', r"edge_steps = '1n' is missing or not a number"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "", r"conditions\.edge_steps = None is not a list of currents"),
    ("mc_step = 1e-10", "mc_step = 2e-10", r"conditions\.mc_step = 2e-10 is not one of edge_steps"),
    ("slot_us = 2", "slot_us = 0", r"spec\.toml: conditions\.slot_us = 0 us is not above 0 us"),
    ("slot_us = 2", "slot_us = 16.26", r"conditions\.slot_us = 16\.26 us: 16 slots .* take longer than row_time_us = 260"),
    ("row_time_us = 260", "row_time_us = 0", r"conditions\.row_time_us = 0 us is not above 0 us"),
    ("vref = 1.0", "vref = 1.0\nibias_ph = 50e-9", r"unknown key\(s\) ibias_ph in \[conditions\]"),  # the window replaced it
    ("iph_points_per_decade = 10", "iph_points_per_decade = 21", r"iph_points_per_decade = 21 is not a whole number from 1 to 20"),
    ("iph_points_per_decade = 10", "iph_points_per_decade = 0", r"iph_points_per_decade = 0 is not a whole number from 1 to 20"),
    ("iph_min = 1e-13", "iph_min = 1e-16", r"conditions\.iph_min = 1e-16 A is below 1 fA"),
    ("iph_max = 1e-6 ", "iph_max = 1.0 ", r"conditions\.iph_max = 1\.0 A is not below 1 A"),
    ("vref = 1.0", 'vref = "1 V"', r"conditions\.vref = '1 V' is missing or not a number"),
    ("vref = 1.0", "vref = nan", r"conditions\.vref = nan is missing or not a number"),
    ("slot_us = 2", "", r"conditions\.slot_us = None is missing or not a number"),
    ("mc_step = 1e-10", "", r"conditions\.mc_step = None is missing"),
    ("iv_bus_peak = 4.5e-6", "iv_bus_peak = 0", r"conditions\.iv_bus_peak = 0 A is not above 0 A and at most 1 mA"),
    ("iv_bus_peak = 4.5e-6", "iv_bus_peak = 1.01e-3", r"conditions\.iv_bus_peak = 0\.00101 A is not above 0 A"),
    ("iv_bus_peak = 4.5e-6", 'iv_bus_peak = "4.5u"', r"conditions\.iv_bus_peak = '4\.5u' is missing or not a number"),
    ("iv_headroom = 0.25", "iv_headroom = -0.01", r"conditions\.iv_headroom = -0\.01 is not a fraction from 0 to 1"),
    ("iv_headroom = 0.25", "iv_headroom = 1.01", r"conditions\.iv_headroom = 1\.01 is not a fraction from 0 to 1"),
    ("iv_headroom = 0.25", "", r"conditions\.iv_headroom = None is missing"),
    ("bus_cap = 0.25e-12", "bus_cap = 0", r"conditions\.bus_cap = 0 F is not above 0 F and at most 1 nF"),
    ("bus_cap = 0.25e-12", "bus_cap = 1.01e-9", r"conditions\.bus_cap = 1\.01e-09 F is not above 0 F"),
    ("bus_cap = 0.25e-12", "", r"conditions\.bus_cap = None is missing"),
    ("readout_steps = [1e-10, 1e-6]", "readout_steps = [1e-10, 2e-10]",
     r"conditions\.readout_steps = \[1e-10, 2e-10\] is not a list of edge_steps"),
    ("readout_steps = [1e-10, 1e-6]", "readout_steps = [1e-6, 1e-10]", r"conditions\.readout_steps must rise"),
    ("readout_steps = [1e-10, 1e-6]", "readout_steps = [1e-10, 1e-10]", r"conditions\.readout_steps must rise"),
    ("readout_steps = [1e-10, 1e-6]", "readout_steps = []", r"conditions\.readout_steps = \[\] is not a list"),
    ("readout_steps = [1e-10, 1e-6]", "", r"conditions\.readout_steps = None is not a list"),
    ("settle_floor_mv = 1.0", "settle_floor_mv = 0", r"conditions\.settle_floor_mv = 0 mV is not above 0 mV"),
    ("settle_floor_mv = 1.0", "settle_floor_mv = 100", r"conditions\.settle_floor_mv = 100 mV is not above 0 mV and below 100 mV"),
    ("settle_floor_mv = 1.0", 'settle_floor_mv = "1 mV"', r"conditions\.settle_floor_mv = '1 mV' is missing or not a number"),
    ("settle_floor_mv = 1.0", "", r"conditions\.settle_floor_mv = None is missing"),
]

# (old, new just inside a bound)
INSIDE = [
    ("vref = 1.0", "vref = 2.96"),
    ("vref = 1.0", "vref = 0.01"),
    ("edge_steps = [1e-11, 1e-10, 1e-6]", "edge_steps = [2e-12, 1e-10, 1e-6]"),
    ("edge_background = 1e-12", "edge_background = 1e-13"),
    ("slot_us = 2", "slot_us = 16.25"),
    ("slot_us = 2", "slot_us = 0.001"),
    ("iph_points_per_decade = 10", "iph_points_per_decade = 20"),
    ("iph_points_per_decade = 10", "iph_points_per_decade = 1"),
    ("iph_min = 1e-13", "iph_min = 1e-15"),
    ("iph_max = 1e-6 ", "iph_max = 1e-1 "),
    ("mc_step = 1e-10", "mc_step = 1e-11"),
    ("iv_bus_peak = 4.5e-6", "iv_bus_peak = 1e-3"),
    ("iv_bus_peak = 4.5e-6", "iv_bus_peak = 1e-12"),
    ("iv_headroom = 0.25", "iv_headroom = 0"),
    ("iv_headroom = 0.25", "iv_headroom = 1"),
    ("bus_cap = 0.25e-12", "bus_cap = 1e-9"),
    ("readout_steps = [1e-10, 1e-6]", "readout_steps = [1e-11]"),
    ("settle_floor_mv = 1.0", "settle_floor_mv = 99.99"),
    ("settle_floor_mv = 1.0", "settle_floor_mv = 0.001"),
]


@pytest.mark.parametrize("old,new,message", PAST)
def test_just_past_each_bound(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        specification.load(spec_copy(tmp_path, (old, new)))


@pytest.mark.parametrize("old,new", INSIDE)
def test_just_inside_each_bound(tmp_path, old, new):
    specification.load(spec_copy(tmp_path, (old, new)))


def test_limits_missing_garbled_or_of_another_kit(tmp_path):
    spec = spec_copy(tmp_path, (f'limits = "{LIMITS}"', 'limits = "signoff/none.toml"'))
    with pytest.raises(SpecError, match=r"signoff/none\.toml: no such limits file"):
        specification.load(spec)
    with pytest.raises(SpecError, match=r"limits\.toml: kit = 'nokit' is not 'ihp-sg13g2'"):
        specification.load(limits_copy(tmp_path, ('kit = "ihp-sg13g2"', 'kit = "nokit"')))
    with pytest.raises(SpecError, match=r"limits\.toml: kit = None"):
        specification.load(limits_copy(tmp_path, ('kit = "ihp-sg13g2"', '')))
    with pytest.raises(SpecError, match=r"limits\.toml: not valid TOML"):
        specification.load(limits_copy(tmp_path, ('kit = "ihp-sg13g2"', 'kit = ihp-sg13g2')))
    with pytest.raises(SpecError, match="no limits"):
        specification.load(spec_copy(tmp_path, (f'limits = "{LIMITS}"', '')))
    p = tmp_path / "bad.toml"
    p.write_text("[conditions\nvref = 1\n")
    with pytest.raises(SpecError, match=r"bad\.toml: not valid TOML"):
        specification.load(p)
    with pytest.raises(SpecError, match=r"none\.toml: no such specification file"):
        specification.load(tmp_path / "none.toml")


@pytest.mark.parametrize("old,new,message", [
    ('name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n', 'name = "tt"\nprocess = "tt"\ntemp = 27\n',
     "lacks a name, process, vdd or temp"),
    ('name = "tt_hot"\nprocess = "tt"', 'name = "tt_hot"\nprocess = "zz"', r"corner tt_hot: process = 'zz' is not one of"),
    ('name = "tt_hot"', 'name = "tt"', r"corner tt: the name is given twice"),
    ('name = "tt"\nprocess = "tt"\nvdd = 3.3', 'name = "tt"\nprocess = "tt"\nvdd = 0', r"corner tt: vdd = 0 V is not above 0 V"),
])
def test_limits_corner_refusals(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        specification.load(limits_copy(tmp_path, (old, new)))


def test_vref_bound_follows_the_lowest_supply(tmp_path):
    """The lowest supply is found wherever its corner stands in the file."""
    spec = limits_copy(tmp_path, ('name = "ss_cold"\nprocess = "ss"\nvdd = 2.97', 'name = "ss_cold"\nprocess = "ss"\nvdd = 2.5'))
    text = spec.read_text().replace("vref = 1.0", "vref = 2.6")
    spec.write_text(text)
    with pytest.raises(SpecError, match=r"below 2\.5 V, the lowest supply of the specification's corners \(ss_cold\)"):
        specification.load(spec)
    spec = limits_copy(tmp_path, ('name = "ff_cold"\nprocess = "ff"\nvdd = 3.63', 'name = "ff_cold"\nprocess = "ff"\nvdd = 2.5'))
    spec.write_text(spec.read_text().replace("vref = 1.0", "vref = 2.6"))
    with pytest.raises(SpecError, match=r"\(ff_cold\)"):
        specification.load(spec)


# rows of both files

def test_rows_of_both_files_are_read():
    s = specification.load(SPEC)
    assert s.rows["idd_on"].max == 20 and s.rows["idd_on"].source == LIMITS
    assert s.rows["gate_pass_err"].max == 5 and s.rows["gate_pass_err"].source == CONFIG
    assert s.rows["mc_flat_dark"].samples == 40
    assert s.rows["tile_width"].stretch


@pytest.mark.parametrize("old,new,message", [
    ('figure = "switch.idd_on_ua"', 'figure = "idd_on_ua"', "is not BENCH.NAME"),
    ('figure = "switch.idd_on_ua"\ncell = "col_tile"\nmax = 20', 'figure = "switch.idd_on_ua"\ncell = "col_tile"',
     "neither min nor max"),
    ('figure = "switch.idd_on_ua"\ncell = "col_tile"\nmax = 20', 'figure = "switch.idd_on_ua"\ncell = "col_tile"\nmax = "20"',
     "max = '20' is missing or not a number"),
    ('samples = 40\nstatistic = "sigma"\nmax = 0.2\nunit = "ratio"\nabout = "Monte Carlo sigma of the flat output in the dark',
     'samples = 0\nstatistic = "sigma"\nmax = 0.2\nunit = "ratio"\nabout = "Monte Carlo sigma of the flat output in the dark',
     "samples = 0 is not a whole number above 0"),
    ('name = "idd_off"', 'name = "idd_on"', "row idd_on: the name is given twice"),
])
def test_garbled_rows_are_refused(tmp_path, old, new, message):
    text = LIMITS.read_text()
    assert old in text, old
    lim = tmp_path / "limits.toml"
    lim.write_text(text.replace(old, new, 1))
    cfg = tmp_path / "signoff.toml"
    cfg.write_text(CONFIG.read_text().replace('include = "signoff/column.limits.toml"', f'include = "{lim}"'))
    p = spec_copy(tmp_path, (f'limits = "{LIMITS}"', f'limits = "{lim}"'), (f'signoff = "{CONFIG}"', f'signoff = "{cfg}"'))
    with pytest.raises(SpecError, match=message):
        specification.load(p)


def test_a_missing_signoff_configuration_is_refused(tmp_path):
    p = spec_copy(tmp_path, (f'signoff = "{CONFIG}"', f'signoff = "{tmp_path / "none.toml"}"'))
    with pytest.raises(SpecError, match="no such sign-off configuration file"):
        specification.load(p)


def test_a_row_in_both_files_is_refused(tmp_path):
    cfg = tmp_path / "signoff.toml"
    cfg.write_text(CONFIG.read_text().replace('name = "gate_pass_err"', 'name = "idd_on"')
                   .replace('include = "signoff/column.limits.toml"', f'include = "{LIMITS}"'))
    p = spec_copy(tmp_path, (f'signoff = "{CONFIG}"', f'signoff = "{cfg}"'))
    with pytest.raises(SpecError, match="row idd_on is also a row of"):
        specification.load(p)
