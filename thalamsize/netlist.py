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
# col_tile devices and their kinds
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
# col_bias devices and their kinds
COL_BIAS_DEVICES = {
    "MBN1": "nmos",
    "MBN2": "nmos",
    "MBP1": "pmos",
    "MBP2": "pmos",
    "RB": "rhigh",
    "MBS1": "pmos",
    "MBS2": "pmos",
    "CBS": "nmos",
}
# col_iv devices and their kinds
COL_IV_DEVICES = {
    "MI1": "pmos",
    "MBD": "nmos",
    "MBM": "nmos",
    "MBPD": "pmos",
    "MTAIL": "pmos",
    "MINN": "pmos",
    "MINP": "pmos",
    "MLD": "nmos",
    "MLM": "nmos",
    "MCS": "nmos",
    "MSRC": "pmos",
    "CC": "cap_cmim",
    "RZ": "rppd",
    "RF": "rppd",
    "CF": "cap_cmim",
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


def render_all(sizes_path: str | Path, spec_path: str | Path, out: str | Path,
               bias_sizes: str | Path | None = None, iv_sizes: str | Path | None = None) -> list[Path]:
    """Render the cells and benches under `out` and return the files written, col_bias only with
    `bias_sizes`, col_iv only with `iv_sizes` and col_array16 only with both. A refused input, such
    as a sized device that its cell lacks, writes nothing."""
    cells = [("col_tile", sizes_path, COL_TILE_DEVICES)]
    if bias_sizes is not None:
        cells.append(("col_bias", bias_sizes, COL_BIAS_DEVICES))
    if iv_sizes is not None:
        cells.append(("col_iv", iv_sizes, COL_IV_DEVICES))
    devices = {cell: sizes_mod.load(path, schematic=schematic) for cell, path, schematic in cells}
    if bias_sizes is not None:
        sizes_mod.check_bias_mirror(bias_sizes, sizes_path)
    cond = specification.load(spec_path).conditions
    env = environment()
    ctx = {"dev": devices["col_tile"], "cond": cond, "sweep": iph_sweep(cond)}
    out = Path(out)
    rendered: dict[Path, str] = {}
    for cell, path, schematic in cells:
        text = env.get_template(f"{cell}.spice.j2").render(**dict(ctx, dev=devices[cell], schematic=schematic))
        rendered[out / "cells" / f"{cell}.spice"] = text
        _, inst = parse_subckt(text, cell, f"the rendered {cell}")
        drawn = {n[1:] if n[:1].upper() == "X" else n for n in inst}
        unused = sorted(set(devices[cell]) - drawn)
        if unused:
            raise sizes_mod.SizesError(f"{path}: device(s) {', '.join(unused)} not in the {cell} schematic "
                                       f"(a misspelt name?); nothing written")
    if bias_sizes is not None and iv_sizes is not None:
        rendered[out / "cells" / "col_array16.spice"] = env.get_template("col_array16.spice.j2").render(**ctx)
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
