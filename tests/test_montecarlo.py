import json
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from thalamsize import montecarlo as mcm
from thalamsize import netlist
from thalamsize.equations import mismatch

from conftest import CONFIG, SIZES, SPEC

ROOT = Path(__file__).resolve().parents[1]
BIAS_SIZES = ROOT / "design" / "bias.sizes.toml"
IV_SIZES = ROOT / "design" / "iv.sizes.toml"


# logs written here

def figures(shift: float = 0.0) -> dict[str, float]:
    v = {f"dev_{side}_{k}_mv": 0.1 * k - 0.7 + shift for side in ("right", "left") for k in range(16)}
    v.update(edge_peak_right_mv=14.0 + shift, edge_peak_left_mv=13.5 - shift, flat_dark_over_edge=0.01 + shift,
             flat_bright_over_edge=-0.05 + shift, flat_dark_over_edge_left=0.03 - shift,
             flat_bright_over_edge_left=0.02 + 2 * shift)
    return v


def log_text(values: dict, replace: dict | None = None, drop=()) -> str:
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: * run at tt, 3.3 v, 27 c", "",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", "",
             "No. of Data Rows : 16"]
    for name, value in values.items():
        if name in drop:
            continue
        raw = (replace or {}).get(name, f"{value:g}")
        lines.append(f"{name} = {raw}")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def write_sample(runs: Path, corner: str, k: int, values: dict, seed: int | None = None) -> Path:
    folder = mcm.sample_folder(runs, corner, k)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log_text(values))
    (folder / "run.sp").write_text(f"* run at {corner}\n.option seed={k if seed is None else seed} gmin=1e-15\n")
    return folder


def test_a_good_log_gives_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(figures()))
    got = mcm.read_log(log)
    assert set(got) == set(mcm.READ)
    assert got["flat_bright_over_edge"] == pytest.approx(-0.05)
    assert got["dev_left_15_mv"] == pytest.approx(0.8)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(mcm.MonteCarloError, match="run.log: cannot read"):
        mcm.read_log(tmp_path / "run.log")


@pytest.mark.parametrize("name", ["flat_dark_over_edge", "flat_bright_over_edge_left", "edge_peak_left_mv",
                                  "dev_right_12_mv"])
def test_a_missing_figure_fails(tmp_path, name):
    log = tmp_path / "run.log"
    log.write_text(log_text(figures(), drop=(name,)))
    with pytest.raises(mcm.MonteCarloError, match=f"run.log: no {name}"):
        mcm.read_log(log)


@pytest.mark.parametrize("raw", ["0.12x", "1.2.3", "", "--0.1", "1e"])
def test_a_garbled_number_fails(tmp_path, raw):
    log = tmp_path / "run.log"
    log.write_text(log_text(figures(), replace={"flat_dark_over_edge": raw}))
    with pytest.raises(mcm.MonteCarloError, match="run.log: (flat_dark_over_edge = .* is not a number|no flat_dark_over_edge)"):
        mcm.read_log(log)


@pytest.mark.parametrize("raw", ["nan", "inf", "-inf", "1e999"])
def test_a_value_that_is_not_finite_fails(tmp_path, raw):
    log = tmp_path / "run.log"
    log.write_text(log_text(figures(), replace={"edge_peak_right_mv": raw}))
    with pytest.raises(mcm.MonteCarloError, match="edge_peak_right_mv = .* is not (finite|a number)"):
        mcm.read_log(log)


def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(figures()) + "flat_dark_over_edge = 0.5\n")
    with pytest.raises(mcm.MonteCarloError, match="printed more than once"):
        mcm.read_log(log)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "stderr Error: no such vector vo_right",
                                  "Note: Transient op started"])
def test_a_run_ngspice_complained_of_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(line + "\n" + log_text(figures()))
    with pytest.raises(mcm.MonteCarloError, match="run.log: (ngspice reported an error|the DC solver)"):
        mcm.read_log(log)


def test_samples_are_read_with_the_seeds_of_their_decks(tmp_path):
    for k in (1, 2, 3):
        write_sample(tmp_path, "tt", k, figures(0.01 * k), seed=10 + k)
    got = mcm.read_samples(tmp_path, "tt", 3)
    assert [s.seed for s in got] == [11, 12, 13]
    assert got[2].values["flat_dark_over_edge"] == pytest.approx(0.04)


def test_a_missing_run_folder_fails(tmp_path):
    for k in (1, 3):
        write_sample(tmp_path, "tt", k, figures())
    with pytest.raises(mcm.MonteCarloError, match="tt_sample_2: no run folder for sample 2 at tt"):
        mcm.read_samples(tmp_path, "tt", 3)


def test_a_deck_without_a_seed_fails(tmp_path):
    folder = write_sample(tmp_path, "tt", 1, figures())
    (folder / "run.sp").write_text("* run at tt\n.option gmin=1e-15\n")
    with pytest.raises(mcm.MonteCarloError, match="run.sp: no .option seed"):
        mcm.read_samples(tmp_path, "tt", 1)


# statistics

def test_sigma_and_its_interval_against_a_hand_calculation():
    # mean 3, variance 10 / 4 = 2.5, sigma 1.58114; chi-square at 4 degrees, 0.48442 and 11.1433:
    # 1.58114 x sqrt(4 / 11.1433) = 0.94731 to 1.58114 x sqrt(4 / 0.48442) = 4.54349
    s = mcm.statistics([1, 2, 3, 4, 5], [1, 2, 3, 4, 5], limit=2.0)
    assert s["n"] == 5
    assert s["mean"] == pytest.approx(3.0)
    assert s["sigma"] == pytest.approx(1.58114, abs=1e-5)
    assert s["sigma_low"] == pytest.approx(0.94731, abs=1e-5)
    assert s["sigma_high"] == pytest.approx(4.54349, abs=1e-5)
    assert (s["worst"], s["worst_seed"]) == (5, 5)
    assert s["met"] is True


@pytest.mark.parametrize("target, met", [(0.2 * (1 - 1e-6), True), (0.2 * (1 + 1e-6), False)])
def test_a_sigma_just_inside_and_just_past_the_limit(target, met):
    base = np.array([0.3, -0.1, 0.05, 0.2, -0.25, 0.0, 0.12, -0.4])
    x = (base - base.mean()) / np.std(base, ddof=1) * target
    s = mcm.statistics(x, range(1, 9), limit=0.2)
    assert s["sigma"] == pytest.approx(target, rel=1e-12)
    assert s["met"] is met


@pytest.mark.parametrize("values, seeds, want", [
    ([0.1, -0.3, 0.2], [1, 2, 3], (-0.3, 2)),
    ([0.2, -0.3, 0.1], [3, 2, 1], (-0.3, 2)),
    ([-0.1, 0.35, -0.3], [4, 5, 6], (0.35, 5)),
    ([-0.3, 0.35, -0.1], [6, 5, 4], (0.35, 5)),
    ([0.5, -0.2], [7, 8], (0.5, 7)),
    ([-0.2, 0.5], [8, 7], (0.5, 7)),
    ([-0.6, 0.2], [9, 10], (-0.6, 9)),
    ([0.2, -0.6], [10, 9], (-0.6, 9)),
])
def test_the_worst_sample_is_the_largest_magnitude(values, seeds, want):
    assert mcm.worst(values, seeds) == want
    assert (lambda s: (s["worst"], s["worst_seed"]))(mcm.statistics(values, seeds)) == want


def test_a_sigma_of_one_sample_or_of_a_nan_fails():
    with pytest.raises(mcm.MonteCarloError, match="two samples"):
        mcm.statistics([0.1], [1])
    with pytest.raises(mcm.MonteCarloError, match="not finite"):
        mcm.statistics([0.1, math.nan, 0.2], [1, 2, 3])
    with pytest.raises(mcm.MonteCarloError, match="2 values against 3 seeds"):
        mcm.worst([0.1, 0.2], [1, 2, 3])


def test_the_limits_are_the_rows_of_the_limits_file():
    assert mcm.read_limits(SPEC) == {f: 0.2 for f in mcm.FIGURES}


# mismatch switch

NETLIST = """\
* a cell written here
.subckt cell A B VSS
XMA A B VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XMB B B VSS VSS sg13_hv_pmos w=1u l=2u ng=1 m=1

XR1 A B VSS rppd w=0.5u l=10u b=1 ps=0.18u m=1
XC1 A B cap_cmim w=10u l=10u m=1
XR2 A VSS VSS rhigh w=0.5u l=5u b=0 ps=0.18u m=1
XD1 A B dpantenna w=3u l=3u
Xsub A B VSS col_tile
.ends cell
"""


def test_every_device_outside_the_group_gets_mm_ok_0():
    text, kept = mcm.mismatch_off(NETLIST, keep=("MB", "R1"))
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("X")}
    assert kept == ["MB", "R1"]
    for name in ("XMA", "XC1", "XR2"):
        assert lines[name].endswith(" mm_ok=0"), name
    for name in ("XMB", "XR1", "XD1", "Xsub"):
        assert "mm_ok" not in lines[name], name
    assert text.count("mm_ok=0") == 3
    assert text.splitlines()[:2] == NETLIST.splitlines()[:2]


@pytest.mark.parametrize("line, says", [
    ("+ w=1u", "cannot read"),
    ("MA A B VSS VSS nmos w=1u", "cannot read"),
    ("XQ1 A B VSS npn13G2 Nx=1", "cannot tell whether npn13g2"),
    ("XMC A B VSS VSS sg13_hv_nmos w=1u l=1u $ a note", "cannot read"),
    ("XMC A B VSS VSS sg13_hv_nmos w = 1u l=1u", "cannot read"),
    ("XMC A B VSS VSS sg13_hv_nmos w=1u mm_ok=1", "XMC sets mm_ok already"),
    (".include other.spice", "cannot read"),
])
def test_a_line_the_editor_cannot_read_fails(line, says):
    with pytest.raises(mcm.MonteCarloError, match=f"cell.spice, line 11: {says}"):
        mcm.mismatch_off(NETLIST.replace(".ends cell", line + "\n.ends cell"), where="cell.spice")


def test_a_group_device_the_cell_lacks_fails():
    with pytest.raises(mcm.MonteCarloError, match="no device MN9 to keep"):
        mcm.mismatch_off(NETLIST, keep=("MA", "MN9"))


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    out = tmp_path_factory.mktemp("rendered")
    netlist.render_all(SIZES, SPEC, out, bias_sizes=BIAS_SIZES, iv_sizes=IV_SIZES)
    return {c: out / "cells" / f"{c}.spice" for c in mcm.CELLS}


def model(line: str) -> str:
    tokens = line.split()
    if not tokens or not tokens[0].upper().startswith("X"):
        return ""
    first = next(i for i, t in enumerate(tokens + ["="]) if "=" in t)
    return tokens[first - 1].lower()


@pytest.mark.parametrize("group", [*mismatch.TILE_GROUPS, *mismatch.CELL_GROUPS, mcm.NO_GROUP])
def test_each_group_keeps_its_own_devices_alone(rendered, tmp_path, group):
    cells = mcm.group_cells(group, rendered, tmp_path)
    kit = {c: [ln for ln in cells[c].read_text().splitlines() if model(ln) in mcm.MISMATCH_MODELS]
           for c in mcm.CELLS}
    on = {c: [ln.split()[0][1:] for ln in lines if "mm_ok=0" not in ln] for c, lines in kit.items()}
    cell, devices = mcm.groups().get(group, (None, None))
    for c in mcm.CELLS:
        if c == cell and devices is None:
            assert len(on[c]) == len(kit[c]) > 0
        elif c == cell:
            assert sorted(on[c]) == sorted(devices)
        else:
            assert on[c] == []
    assert "mm_ok" not in cells["col_array16"].read_text()


def test_every_tile_device_with_mismatch_is_in_a_group(rendered):
    assert mcm.ungrouped(rendered["col_tile"]) == []


def test_the_scratch_configuration_points_at_the_copies(rendered, tmp_path):
    text, schematics = mcm.config_cells(CONFIG)
    cells = {c: tmp_path / f"{c}.spice" for c in mcm.CELLS}
    out = mcm.group_config(text, schematics, cells)
    for c in mcm.CELLS:
        assert f'"{cells[c].as_posix()}"' in out
        assert f'"{schematics[c].as_posix()}"' not in out
    twice = text + f'\n# "{schematics["col_iv"].as_posix()}"\n'
    with pytest.raises(mcm.MonteCarloError, match="col_iv.spice\" 2 times"):
        mcm.group_config(twice, schematics, cells)


def test_a_configuration_without_the_mc_bench_fails(tmp_path):
    text = CONFIG.read_text()
    cut = tmp_path / "column.toml"
    cut.write_text(text.replace('name = "mc"', 'name = "mc_gone"'))
    with pytest.raises(mcm.MonteCarloError, match="no \\[\\[bench\\]\\] named mc"):
        mcm.config_cells(cut)


# the report and the histograms

def synthetic_runs(folder: Path, corners, n: int) -> None:
    rng = np.random.default_rng(7)
    for c in corners:
        for k in range(1, n + 1):
            v = figures()
            for name in v:
                v[name] += float(rng.normal(0, 0.02 if "over" in name else 1.0))
            write_sample(folder, c, k, v)


def test_the_histograms_are_a_small_png_that_names_its_command(tmp_path):
    from PIL import Image

    synthetic_runs(tmp_path, mcm.CORNERS, 500)
    data = {c: mcm.read_samples(tmp_path, c, 500) for c in mcm.CORNERS}
    png = mcm.histogram(data, tmp_path / "hist.png", "written by `make mc` (a test)")
    image = Image.open(png)
    assert image.format == "PNG"
    assert image.info["Description"] == "written by `make mc` (a test)"
    assert png.stat().st_size < 60_000


def test_histograms_of_nothing_fail(tmp_path):
    with pytest.raises(mcm.MonteCarloError, match="no samples"):
        mcm.histogram({}, tmp_path / "hist.png", "a test")


def standin_module(monkeypatch, sigma: float | None):
    def predict(corner, sizes_path, spec_path, tables_dir, bias_sizes, iv_sizes):
        out = {f: sigma for f in mcm.FIGURES}
        out["edge_peak_mv"] = 14.0
        out["groups"] = {g: {f: sigma / 2 for f in mcm.FIGURES} for g in mcm.groups()} if sigma else {}
        return out

    fake = types.ModuleType("thalamsize.equations.mc")
    fake.predict = predict
    monkeypatch.setitem(sys.modules, "thalamsize.equations.mc", fake)
    import thalamsize.equations as eq
    monkeypatch.setattr(eq, "mc", fake, raising=False)


def read_back(folder, samples: int, corners: str = "tt", png: bool = True) -> int:
    args = ["--no-run", "--samples", str(samples), "--corner", corners, "--out", str(folder)]
    return mcm.main(args + (["--png", str(folder / "hist.png")] if png else []))


def test_the_report_puts_the_prediction_beside_each_sigma(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    standin_module(monkeypatch, 0.04)
    synthetic_runs(tmp_path / "sim", ("tt", "tt_hot"), 6)
    rc = read_back(tmp_path, 6, "tt,tt_hot")
    assert rc == 0
    report = json.loads((tmp_path / "report.json").read_text())
    s = report["corners"]["tt_hot"]["figures"]["flat_bright_over_edge_left"]
    sigma = np.std([mcm.read_log(mcm.sample_folder(tmp_path / "sim", "tt_hot", k) / "run.log")
                    ["flat_bright_over_edge_left"] for k in range(1, 7)], ddof=1)
    assert s["sigma"] == pytest.approx(sigma)
    assert s["predicted_over_measured"] == pytest.approx(0.04 / sigma)
    assert report["generated_by"].startswith("thalamsize mc --no-run")
    assert "| tt_hot | flat_bright_over_edge_left | 6 |" in capsys.readouterr().out


def test_a_prediction_that_cannot_be_made_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    standin_module(monkeypatch, math.nan)
    synthetic_runs(tmp_path / "sim", ("tt",), 3)
    rc = read_back(tmp_path, 3)
    assert rc == 2
    assert "no prediction at tt" in capsys.readouterr().err


def test_a_sigma_over_the_limit_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    standin_module(monkeypatch, 0.1)
    folder = tmp_path / "sim"
    for k, x in enumerate((0.5, -0.5, 0.1), 1):
        v = figures()
        v["flat_dark_over_edge_left"] = x
        write_sample(folder, "tt", k, v)
    rc = read_back(tmp_path, 3)
    assert rc == 1
    assert "over the limit at tt flat_dark_over_edge_left" in capsys.readouterr().err


def test_runs_too_few_for_the_samples_asked_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    standin_module(monkeypatch, 0.1)
    synthetic_runs(tmp_path / "sim", ("tt",), 3)
    rc = read_back(tmp_path, 4, png=False)
    assert rc == 2
    assert "tt_sample_4: no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("largest, between, says", [
    (mcm.NOMINAL_BOUND_MV * (1 - 1e-6), 0.0, None),
    (mcm.NOMINAL_BOUND_MV * (1 + 1e-6), 0.0, "from the run without mismatch"),
    (0.0, 1e-6, "two samples at tt differ"),
])
def test_the_switch_check_with_every_device_off(largest, between, says):
    found = mcm.switch_findings("tt", {"largest_mv": largest, "between_samples_mv": between,
                                       "figure": "dev_right_8_mv", "seed": 3})
    if says is None:
        assert found == []
    else:
        assert len(found) == 1 and says in found[0]
