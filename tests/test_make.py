"""`make -n` on a fresh tree: each input of signoff is made before `signoff run`, in the main job's order."""
import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from thalamsize import netlist, specification
from thalamsize.equations import post

from conftest import ROOT, SIZES, SPEC

CONFIG = ROOT / "signoff" / "column.toml"
MADE = ("build/", ".venv/")          # what a fresh clone lacks and make writes


def dry_run(tree: Path, target: str = "") -> list[str]:
    """`make -n [target]` in `tree`, a command a line (continued lines joined)."""
    r = subprocess.run(["make", "-n"] + ([target] if target else []), cwd=tree, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout.replace("\\\n", " ").splitlines()


def writes(line: str, netlist_parts: tuple[str, ...]) -> list[str]:
    """The paths a command of the Makefile writes (folders end in /); [] for any other command."""
    w = shlex.split(line.replace("\\", " "))
    out: list[str] = []

    def after(flag):
        return w[w.index(flag) + 1].rstrip("/")
    if "-m" in w and w[w.index("-m") + 1] == "venv":
        out.append(w[w.index("-m") + 2].rstrip("/") + "/")
    if "thalamsize" in w and "--out" in w:
        cmd = w[w.index("thalamsize") + 1]
        if cmd == "tables":
            out.append(after("--out") + "/")
        elif cmd == "netlist":
            out += [f"{after('--out')}/{p}/" for p in netlist_parts]
        elif cmd in ("layout", "size"):
            out.append(after("--out") + ("/" if cmd == "layout" else ""))
        if cmd == "size":
            out += [after(flag) for flag in ("--bias-out", "--iv-out") if flag in w]
    for word in w:
        if word.startswith("gds="):
            out.append(word[4:])
    if any(x.endswith("draw_klayout.py") for x in w) and w[-1].endswith(".gds") and "=" not in w[-1]:
        out.append(w[-1])
    return out


def needed() -> list[str]:
    """Every file that signoff's cells and benches and the benches' post scripts read."""
    cfg = tomllib.loads(CONFIG.read_text())
    paths: list[str] = []
    for c in cfg["cell"]:
        paths += [c[k] for k in ("schematic", "layout") if c.get(k)]
    for b in cfg["bench"]:
        paths.append(b["deck"])
        if b.get("post"):
            words = shlex.split(b["post"])
            if words[0] == "env":
                words = [w for w in words[1:] if "=" not in w]
            paths.append(words[0])
            assert words[1:3] == ["-m", "thalamsize.equations.post"], b["post"]
    for r in cfg.get("rebuilt", []):
        paths += [r["committed"], r["built"]]
    paths += [post.TABLES + "/", post.SIZES, post.SPEC]
    paths.append(str(specification.load(ROOT / post.SPEC).limits.relative_to(ROOT)))
    return paths


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The project's sources without build/, .venv or .git, as a fresh clone has them."""
    tree = tmp_path_factory.mktemp("fresh")
    shutil.copytree(ROOT, tree, dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache", "*.egg-info"))
    return tree


@pytest.fixture(scope="module")
def netlist_parts(tmp_path_factory):
    """The folders under --out that `thalamsize netlist` writes, from a render of the committed sizes."""
    out = tmp_path_factory.mktemp("render")
    return tuple(sorted({p.relative_to(out).parts[0] for p in netlist.render_all(SIZES, SPEC, out)}))


@pytest.mark.parametrize("target", ["", "signoff"])
def test_every_input_of_signoff_is_made_before_it(fresh, netlist_parts, target):
    lines = dry_run(fresh, target)
    at = [i for i, line in enumerate(lines) if line.startswith("signoff run ")]
    assert len(at) == 1, lines
    made = {p: i for i, line in enumerate(lines[:at[0]]) for p in writes(line, netlist_parts)}
    for path in needed():
        if not path.startswith(MADE):
            assert (fresh / path).is_file(), f"{path} is neither committed nor made"
            continue
        makers = [m for m in made if path == m or (m.endswith("/") and path.startswith(m))]
        assert makers, f"`make -n {target}` on a fresh tree makes no {path} before `signoff run`:\n" + "\n".join(lines)


def test_writes_reads_each_command():
    parts = ("benches", "cells")
    assert writes("python3.11 -m venv .venv", parts) == [".venv/"]
    assert writes(".venv/bin/python -m thalamsize tables --out build/tables", parts) == ["build/tables/"]
    assert writes(".venv/bin/python -m thalamsize netlist --sizes a --spec b --out build", parts) == ["build/benches/", "build/cells/"]
    assert writes("klayout -zz -r thalamsize/layout/draw_klayout.py -rd json=x.json -rd gds=build/gds/t.gds", parts) == ["build/gds/t.gds"]
    assert writes(".venv/bin/python thalamsize/layout/draw_klayout.py build/layout/t.json build/gds/t.gds", parts) == ["build/gds/t.gds"]
    assert writes(".venv/bin/python -m thalamsize size --spec s --held h --out build/sizes/c.toml --jobs 2", parts) == ["build/sizes/c.toml"]
    assert writes(".venv/bin/python -m thalamsize size --spec s --held h --out build/sizes/c.toml --bias-held b "
                  "--bias-out build/sizes/b.toml --jobs 2", parts) == ["build/sizes/c.toml", "build/sizes/b.toml"]
    assert writes("signoff run signoff/column.toml", parts) == []


def test_the_main_job_runs_tables_solver_build_signoff_in_order(fresh):
    """Tables, solver, netlists from the committed sizes, then signoff (DR-6)."""
    lines = dry_run(fresh)
    def first(pattern):
        hits = [i for i, line in enumerate(lines) if re.search(pattern, line)]
        assert hits, pattern
        return hits[0]
    order = [first(r"thalamsize tables "), first(r"thalamsize size "), first(r"thalamsize netlist "), first(r"^signoff run ")]
    assert order == sorted(order), lines
    assert all("build/sizes" not in line for line in lines if re.search(r"thalamsize (netlist|layout) ", line))


def test_make_build_never_runs_the_solver(fresh):
    assert not [line for line in dry_run(fresh, "build") if "thalamsize size" in line]


def test_make_netlist_renders_every_cell_from_the_committed_sizes(fresh):
    lines = [line for line in dry_run(fresh, "netlist") if "thalamsize netlist " in line]
    assert len(lines) == 1
    w = shlex.split(lines[0])
    assert w[w.index("--sizes") + 1] == "design/column.sizes.toml"
    assert w[w.index("--bias-sizes") + 1] == "design/bias.sizes.toml"
    assert w[w.index("--iv-sizes") + 1] == "design/iv.sizes.toml"


def test_make_size_writes_every_sizes_file(fresh):
    """`make size` writes the files that signoff's [[rebuilt]] pairs hold equal to the committed ones."""
    lines = [line for line in dry_run(fresh, "size") if "thalamsize size " in line]
    assert len(lines) == 1
    built = {r["built"] for r in tomllib.loads(CONFIG.read_text())["rebuilt"]}
    assert built == {"build/sizes/column.sizes.toml", "build/sizes/bias.sizes.toml", "build/sizes/iv.sizes.toml"}
    assert set(writes(lines[0], ())) == built


def test_a_makefile_that_runs_signoff_before_the_tables_is_caught(fresh, netlist_parts, tmp_path):
    """The Makefile of the fresh-clone failure (signoff's rule without the tables) is caught."""
    tree = tmp_path / "tree"
    shutil.copytree(fresh, tree)
    mk = tree / "Makefile"
    text = mk.read_text()
    assert "signoff: build $(TABLES) size\n" in text and "all: $(TABLES) size build" in text
    text = text.replace("signoff: build $(TABLES) size\n", "signoff: build\n").replace("all: $(TABLES) size build", "all: build")
    mk.write_text(text.replace("size: $(TABLES)\n", "size:\n"))
    lines = dry_run(tree)
    at = next(i for i, line in enumerate(lines) if line.startswith("signoff run "))
    made = {p for line in lines[:at] for p in writes(line, netlist_parts)}
    assert not any(re.match(r"build/tables/?$", m) for m in made)
