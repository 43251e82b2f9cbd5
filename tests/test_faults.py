"""The planted faults: the patches under tests/faults/ and their [[fault]] entries."""
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thalamsize import netlist, sizes

from conftest import ROOT

CONFIG = ROOT / "signoff" / "column.toml"
COPIED = ("thalamsize", "design", "spec", "signoff")   # what netlist and layout read
PHRASE = "deliberate test bug"
HEAD_LINES = 10                                      # signoff reads the first ten lines for it
BUILD = "make build"
OWN_CHECKS = ("drc", "lvs")                          # signoff checks a layout fault may fail
OWN_COMMAND = "make check-layout"                    # the project's own layout check


def read_config(path=CONFIG) -> dict:
    """The configuration with its included files' [[spec]] rows added."""
    data = tomllib.loads(Path(path).read_text())
    inc = data.get("include")
    if inc:
        data["spec"] = tomllib.loads((ROOT / inc).read_text()).get("spec", []) + data.get("spec", [])
    return data


CELLS = ("col_tile", "col_bias", "col_iv")          # the drawn cells a fault may patch


def tile_rows(data: dict) -> set[str]:
    """Binding rows that the benches of the drawn cells measure, and ROW/schematic for each binding row
    of a cell with no layout yet: signoff fails such a row itself with or without a fault, and holds
    its schematic by that item."""
    undrawn = {c["name"] for c in data.get("cell", []) if not c.get("layout")}
    binding = [r for r in data.get("spec", []) if not r.get("stretch")]
    return ({r["name"] for r in binding if r.get("cell") in CELLS}
            | {f"{r['name']}/schematic" for r in binding if r.get("cell") in undrawn})


def form_problem(entry: dict, rows: set[str]) -> str | None:
    """What is wrong with a [[fault]] entry's form, or None. The forms: a patch
    tests/faults/NAME.patch built with `make build`, and either fails = "drc", "lvs" or
    "spec:ROW" (a binding row of a drawn cell) or "spec:ROW/schematic" (one of a cell not drawn yet),
    or command = "make check-layout" with says."""
    name = entry.get("name")
    if not name:
        return "no name"
    if entry.get("patch") != f"tests/faults/{name}.patch":
        return f"patch = {entry.get('patch')!r}, not tests/faults/{name}.patch"
    if entry.get("build") != BUILD:
        return f"build = {entry.get('build')!r}, not {BUILD!r}"
    if ("fails" in entry) == ("command" in entry):
        return "needs exactly one of fails and command"
    if "command" in entry:
        if entry["command"] != OWN_COMMAND:
            return f"command = {entry['command']!r}, not {OWN_COMMAND!r}"
        if not entry.get("says"):
            return "a command needs says"
        return None
    fails = entry["fails"]
    if fails in OWN_CHECKS:
        return None
    check, _, row = fails.partition(":")
    if check == "spec" and row in rows:
        return None
    return (f"fails = {fails!r} is none of {', '.join(OWN_CHECKS)}, spec:ROW of a binding row of "
            f"{' or '.join(CELLS)}, or spec:ROW/schematic of a binding row of a cell not drawn yet")


def says_deliberate(patch: Path) -> bool:
    head = patch.read_text(errors="replace").splitlines()[:HEAD_LINES]
    return PHRASE in " ".join(head).lower()


def dry_run(patch: Path, root: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                          cwd=root, capture_output=True, text=True)


def copy_sources(dest: Path) -> Path:
    for d in COPIED:
        shutil.copytree(ROOT / d, dest / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def build(copy: Path) -> list[subprocess.CompletedProcess]:
    """`python -m thalamsize netlist`, then `layout`, in the copy: its working directory and
    PYTHONPATH are the copy, so the copy's (patched) package is imported, not the editable install.
    Each run has a temporary folder of its own: the kit's PCell library writes a preprocessed module
    under the temporary folder and deletes it, and two runs at once could delete each other's."""
    tmp = copy / "tmp"
    tmp.mkdir()
    env = {**os.environ, "PYTHONPATH": str(copy), "TMPDIR": str(tmp)}
    done = []
    for argv in (["netlist"], ["layout"], ["layout", "--cell", "col_bias", "--sizes", "design/bias.sizes.toml"],
                 ["layout", "--cell", "col_iv", "--sizes", "design/iv.sizes.toml"],
                 ["-c", "import thalamsize; print(thalamsize.__file__)"]):
        cmd = [sys.executable] + (argv if argv[0] == "-c" else ["-m", "thalamsize"] + argv)
        done.append(subprocess.run(cmd, cwd=copy, env=env, capture_output=True, text=True, timeout=120))
        if done[-1].returncode:
            break
    return done


CONFIG_DATA = read_config()
FAULTS = [f for f in CONFIG_DATA.get("fault", []) if "patch" in f]
# a patch that no entry lists yet is held all the same
FAULTS += [{"name": p.stem, "patch": f"tests/faults/{p.name}"} for p in sorted((ROOT / "tests" / "faults").glob("*.patch"))
           if f"tests/faults/{p.name}" not in {f["patch"] for f in FAULTS}]
NAMES = [f.get("name") or Path(f["patch"]).stem for f in FAULTS]


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Each patched fault applied to a copy of the sources and built there, all at once; 'clean' is
    the unpatched copy. name -> (copy, patch result or None, [netlist, layout, import] results)."""
    base = tmp_path_factory.mktemp("faults")

    def one(item):
        name, patch = item
        copy = copy_sources(base / name)
        applied = None
        if patch is not None:
            applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)],
                                     cwd=copy, capture_output=True, text=True)
            if applied.returncode:
                return name, (copy, applied, [])
        return name, (copy, applied, build(copy))

    items = [("clean", None)] + [(n, f["patch"]) for n, f in zip(NAMES, FAULTS)]
    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        return dict(pool.map(one, items))


def test_every_fault_has_a_project_form():
    rows = tile_rows(CONFIG_DATA)
    assert {"idd_on", "idd_off"} <= rows
    problems = {f.get("name"): form_problem(f, rows) for f in CONFIG_DATA.get("fault", [])}
    assert not {n: p for n, p in problems.items() if p}
    assert len(set(NAMES)) == len(NAMES)


@pytest.mark.parametrize("entry,says", [
    ({"fails": "spec:idd_on"}, None),
    ({"fails": "lvs"}, None),
    ({"command": OWN_COMMAND, "says": "has no dummy"}, None),
    ({"fails": "spec:tile_width"}, "spec:ROW"),              # a stretch row gates nothing
    ({"fails": "spec:settle_1us"}, "spec:ROW"),              # col_array16's, no bench yet
    ({"fails": "spec:edge_ratio_100p"}, "spec:ROW"),         # col_array16 is not drawn: fails clean too
    ({"fails": "spec:edge_ratio_100p/schematic"}, None),
    ({"fails": "spec:idd_on/schematic"}, "spec:ROW"),        # col_tile is drawn
    ({"fails": "spec:edge_ratio_10p/schematic"}, "spec:ROW"),  # a stretch row
    ({"fails": "spec:nokit_row"}, "spec:ROW"),
    ({"fails": "timing"}, "none of"),
    ({"fails": "drc", "command": OWN_COMMAND, "says": "x"}, "exactly one"),
    ({"command": OWN_COMMAND}, "needs says"),
    ({"command": "make test", "says": "x"}, "not 'make check-layout'"),
])
def test_form_check_refuses_other_forms(entry, says):
    rows = tile_rows(CONFIG_DATA)
    e = {"name": "f", "patch": "tests/faults/f.patch", "build": BUILD, **entry}
    problem = form_problem(e, rows)
    assert problem is None if says is None else (problem is not None and says in problem)
    assert "not tests/faults/f.patch" in form_problem({**e, "patch": "f.patch"}, rows)
    assert "build" in form_problem({**e, "build": "make layout"}, rows)


@pytest.mark.parametrize("name", NAMES)
def test_patch_says_it_is_deliberate_and_applies(name):
    patch = ROOT / FAULTS[NAMES.index(name)]["patch"]
    assert patch.is_file(), f"{patch} is missing"
    assert says_deliberate(patch), f"{patch}: its first {HEAD_LINES} lines do not say '{PHRASE}'"
    done = dry_run(patch, ROOT)
    assert done.returncode == 0, f"{patch} does not apply to the tree: {done.stdout}{done.stderr}"


@pytest.mark.parametrize("name", NAMES)
def test_patched_copy_has_legal_sizes_and_builds(planted, name):
    copy, applied, done = planted[name]
    assert applied is not None and applied.returncode == 0, applied and applied.stdout
    files = sorted(copy.rglob("*.sizes.toml"))
    assert files
    for f in files:
        sizes.load(f)       # raises SizesError, naming the file and the device, if the fault breaks a bound
    assert [d.returncode for d in done] == [0, 0, 0, 0, 0], "\n".join(d.stderr for d in done)
    assert Path(done[4].stdout.strip()).resolve() == (copy / "thalamsize" / "__init__.py").resolve()
    for cell in CELLS:
        assert (copy / "build" / "cells" / f"{cell}.spice").is_file()
        assert (copy / "build" / "layout" / f"{cell}.json").is_file()


@pytest.mark.parametrize("name", NAMES)
def test_a_fault_changes_what_is_built(planted, name):
    """The copy's patched sources are the ones run: each fault's netlist or layout differs from the
    clean copy's (a fault in the layout generator alone changes the layout alone)."""
    clean, _, ok = planted["clean"]
    copy, _, done = planted[name]
    assert [d.returncode for d in ok] == [0, 0, 0, 0, 0] and [d.returncode for d in done] == [0, 0, 0, 0, 0]
    parts = [f"{kind}/{cell}.{ext}" for cell in CELLS for kind, ext in (("cells", "spice"), ("layout", "json"))]
    changed = [p for p in parts if (copy / "build" / p).read_bytes() != (clean / "build" / p).read_bytes()]
    assert changed, f"{name}: the patched copy built the same netlist and layout as the clean one"


def test_helpers_refuse_missing_and_garbled_patches(tmp_path):
    root = copy_sources(tmp_path / "tree")
    missing = dry_run(tmp_path / "nope.patch", root)
    assert missing.returncode != 0
    good = (ROOT / FAULTS[0]["patch"]).read_text() if FAULTS else ""
    plain = tmp_path / "plain.patch"
    plain.write_text("\n".join(l for l in good.splitlines() if PHRASE not in l.lower()) + "\n")
    assert not says_deliberate(plain)
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("Deliberate test bug (a test's own).\n\n--- a/design/column.sizes.toml\n"
                       "+++ b/design/column.sizes.toml\n@@ -1,2 +1,2 @@\n-no such line\n+nor this\n no context\n")
    assert says_deliberate(garbled)
    assert dry_run(garbled, root).returncode != 0


# faults of the sizes file alone: the devices each changes, and each one's (wf, l, nf) from the committed size
SIZES_FAULTS = {
    "mirror_area_div9": (sizes.MIRRORS, lambda d: (d.wf / 3, d.l / 3, d.nf)),
    "link_w_div10_mc": (sizes.LINK, lambda d: (d.wf, d.l, 1)),
}
SIZES_FILE = "design/column.sizes.toml"


def sizes_fault_problem(name: str, clean: dict, patched: dict) -> str | None:
    """What differs between a patched sizes file and what the fault `name` says it does to the
    committed one, or None."""
    changed, scaled = SIZES_FAULTS[name]
    if set(clean) != set(patched):
        return f"devices {', '.join(sorted(set(clean) ^ set(patched)))} are in one file only"
    for n, d in clean.items():
        want = dataclasses.replace(d, **dict(zip(("wf", "l", "nf"), scaled(d)))) if n in changed else d
        got = patched[n]
        for f in dataclasses.fields(sizes.Device):
            a, b = getattr(want, f.name), getattr(got, f.name)
            same = math.isclose(a, b, rel_tol=0, abs_tol=1e-9) if isinstance(a, float) else a == b
            if not same:
                return f"{n}: {f.name} = {b!r} where the fault gives {a!r}"
    return None


def patched_sizes(name: str, folder: Path) -> Path:
    """The committed sizes file with the fault's patch applied, in `folder`; a patch that does not
    apply fails."""
    (folder / "design").mkdir(parents=True)
    shutil.copy(ROOT / SIZES_FILE, folder / SIZES_FILE)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / SIZES_FILE


@pytest.mark.parametrize("name", sorted(SIZES_FAULTS))
def test_sizes_fault_is_what_it_says(tmp_path, name):
    """A third of each mirror device's finger width and length, or one link finger, and nothing else;
    kit-legal and on the 10 nm grid, and outside the solver's bounds."""
    assert name in NAMES
    path = patched_sizes(name, tmp_path)
    clean = sizes.load(ROOT / SIZES_FILE, schematic=netlist.COL_TILE_DEVICES)
    patched = sizes.load(path, schematic=netlist.COL_TILE_DEVICES)
    assert sizes_fault_problem(name, clean, patched) is None
    for d in patched.values():
        for v in (d.wf, d.l, d.w):
            assert math.isclose(round(v / sizes.GRID) * sizes.GRID, v, rel_tol=0, abs_tol=1e-9), (d.name, v)
    with pytest.raises(sizes.SizesError, match=r"\(DR-6\)"):
        sizes.check_solved(path)


def _resized(dev: dict, name: str, **keys) -> dict:
    return {**dev, name: dataclasses.replace(dev[name], **keys)}


def test_sizes_fault_check_finds_each_near_miss():
    clean = sizes.load(ROOT / SIZES_FILE)
    third = clean
    for n in sizes.MIRRORS:
        third = _resized(third, n, wf=round(clean[n].wf / 3, 2), l=round(clean[n].l / 3, 2))
    one = _resized(_resized(clean, "MP4A", nf=1), "MP4B", nf=1)
    assert sizes_fault_problem("mirror_area_div9", clean, third) is None
    assert sizes_fault_problem("link_w_div10_mc", clean, one) is None
    # 10 nm past a third, a finger more, another device changed, a device left out
    assert "MN2: l = 2.77" in sizes_fault_problem("mirror_area_div9", clean, _resized(third, "MN2", l=2.77))
    assert "MPD: wf = 0.31" in sizes_fault_problem("mirror_area_div9", clean, _resized(third, "MPD", wf=0.31))
    assert "MP3: nf = 3" in sizes_fault_problem("mirror_area_div9", clean, _resized(third, "MP3", nf=3))
    assert "MP4B: nf = 2" in sizes_fault_problem("link_w_div10_mc", clean, _resized(one, "MP4B", nf=2))
    assert "MP4A: wf = 0.31" in sizes_fault_problem("link_w_div10_mc", clean, _resized(one, "MP4A", wf=0.31))
    assert "MN3: l = 4.5" in sizes_fault_problem("link_w_div10_mc", clean, _resized(one, "MN3", l=4.5))
    both = {**third, "MP4A": one["MP4A"], "MP4B": one["MP4B"]}
    assert "MPD: wf = 0.3 " in sizes_fault_problem("link_w_div10_mc", clean, both)
    assert "MP4A: nf = 1 " in sizes_fault_problem("mirror_area_div9", clean, both)
    assert "MSEL" in sizes_fault_problem("mirror_area_div9", clean, {n: d for n, d in third.items() if n != "MSEL"})
    # the committed sizes themselves are no fault
    assert sizes_fault_problem("mirror_area_div9", clean, clean) is not None
    assert sizes_fault_problem("link_w_div10_mc", clean, clean) is not None


def test_patched_sizes_refuses_a_patch_that_does_not_apply(tmp_path):
    with pytest.raises(AssertionError):
        patched_sizes("nokit_fault", tmp_path)
