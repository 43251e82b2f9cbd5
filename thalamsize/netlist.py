"""Render the cell netlists and the benches from Jinja2 templates, and read a rendered subcircuit."""
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from . import sizes as sizes_mod
from . import specification
from .specification import iph_sweep, level_name

TEMPLATES = Path(__file__).parent / "templates"
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CELLS = ("col_tile",)
# The devices of the col_tile schematic (templates/col_tile.spice.j2) and the kind of each, which the
# template renders: a sizes file must give each of them, of this kind (thalamsize.sizes.load).
COL_TILE_DEVICES = {
    "MF1": "nmos",
    "MA1": "nmos",
    "MB1": "pmos",
    "DPH": "dpantenna",
    "MP5": "pmos",
    "MN5": "nmos",
    "MP6": "pmos",
    "MN7": "nmos",
    "MN6": "nmos",
    "MN3": "nmos",
    "MPD": "pmos",
    "MP2": "pmos",
    "MP3": "pmos",
    "MN1": "nmos",
    "MN2": "nmos",
    "MP4A": "pmos",
    "MP4B": "pmos",
    "MSEL": "nmos",
    "MPRK": "nmos",
}


def um(x: float) -> str:
    """A length in um as SPICE text on the 10 nm grid, e.g. 0.45 -> '0.45u'."""
    return f"{round(x * 100) / 100:g}u"


def environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=False)
    env.globals["um"] = um
    env.globals["model"] = MODEL
    env.globals["level_name"] = level_name
    env.globals["schematic"] = COL_TILE_DEVICES
    return env


def render_all(sizes_path: str | Path, spec_path: str | Path, out: str | Path) -> list[Path]:
    """Render build/cells/*.spice and build/benches/*.sp; return the files written.

    Everything is rendered in memory first, so a bad input writes nothing. A device of the sizes file
    that no rendered cell has (a misspelt name) is refused: the template would leave it out without a
    word, and the design would not be the one sized."""
    dev = sizes_mod.load(sizes_path, schematic=COL_TILE_DEVICES)
    cond = specification.load(spec_path).conditions
    env = environment()
    ctx = {"dev": dev, "cond": cond, "sweep": iph_sweep(cond)}
    out = Path(out)
    rendered: dict[Path, str] = {}
    drawn: set[str] = set()
    for cell in CELLS:
        text = env.get_template(f"{cell}.spice.j2").render(**ctx)
        rendered[out / "cells" / f"{cell}.spice"] = text
        _, inst = parse_subckt(text, cell, f"the rendered {cell}")
        drawn |= {n[1:] if n[:1].upper() == "X" else n for n in inst}
    unused = sorted(set(dev) - drawn)
    if unused:
        raise sizes_mod.SizesError(f"{sizes_path}: device(s) {', '.join(unused)} not in the {' or '.join(CELLS)} "
                                   f"schematic (a misspelt name?); nothing written")
    for t in sorted((TEMPLATES / "benches").glob("*.sp.j2")):
        rendered[out / "benches" / t.name[:-3]] = env.get_template(f"benches/{t.name}").render(**ctx)
    for p, text in rendered.items():
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return list(rendered)


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def read_subckt(path: str | Path, name: str) -> tuple[list[str], dict[str, list[str]]]:
    """Ports and instances (name -> node list, model last) of one subcircuit in a SPICE file."""
    return parse_subckt(Path(path).read_text(), name, str(path))


def parse_subckt(text: str, name: str, where: str) -> tuple[list[str], dict[str, list[str]]]:
    """Ports and instances of one subcircuit in SPICE text; `where` names the text in an error."""
    lines = text.splitlines()
    ports: list[str] | None = None
    inst: dict[str, list[str]] = {}
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _SUBCKT.match(s)
        if m and m.group(1) == name:
            ports = m.group(2).split()
            continue
        if ports is None:
            continue
        if s.lower().startswith(".ends"):
            return ports, inst
        words = [w for w in s.split() if "=" not in w]
        inst[words[0]] = words[1:]
    raise ValueError(f"{where}: subcircuit {name} not found or not closed by .ends")
