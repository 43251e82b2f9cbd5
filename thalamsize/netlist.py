"""Render the cell netlists and the benches from Jinja2 templates, and read a rendered subcircuit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import jinja2

from . import sizes as sizes_mod

TEMPLATES = Path(__file__).parent / "templates"
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CELLS = ("col_tile",)
COL_TILE_DEVICES = ("MF1", "MA1", "MB1", "DPH", "MP5", "MN5", "MP6", "MN7", "MN6", "MN3", "MPD", "MP2",
                    "MP3", "MN1", "MN2", "MP4A", "MP4B", "MSEL", "MPRK")


class SpecError(ValueError):
    pass


def um(x: float) -> str:
    """A length in um as SPICE text on the 10 nm grid, e.g. 0.45 -> '0.45u'."""
    return f"{round(x * 100) / 100:g}u"


def load_spec(path: str | Path) -> dict:
    path = Path(path)
    data = sizes_mod.read_toml(path, "specification", SpecError)
    cond = data.get("conditions")
    if not isinstance(cond, dict):
        raise SpecError(f"{path}: no [conditions] table")
    for key in ("vref", "iph_min", "iph_max", "iph_points_per_decade", "slope_from", "slope_to",
                "ibias_ph", "row_time_us", "slot_us"):
        v = cond.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise SpecError(f"{path}: conditions.{key} = {v!r} is missing or not a number")
    if not 0 < cond["iph_min"] < cond["slope_from"] < cond["slope_to"] < cond["iph_max"]:
        raise SpecError(f"{path}: need 0 < iph_min < slope_from < slope_to < iph_max")
    levels = cond.get("ton_levels")
    if not isinstance(levels, list) or not 1 <= len(levels) <= 6:
        raise SpecError(f"{path}: conditions.ton_levels = {levels!r} is not a list of one to six currents")
    for v in levels:
        name = level_name(v)  # refuses a non-number or an odd value
        if not cond["iph_min"] <= v <= cond["iph_max"]:
            raise SpecError(f"{path}: ton_levels: {name} is outside iph_min .. iph_max")
    if sorted(set(levels)) != levels:
        raise SpecError(f"{path}: ton_levels must rise, each level once")
    ppd = cond["iph_points_per_decade"]
    if not isinstance(ppd, int) or ppd < 1:
        raise SpecError(f"{path}: conditions.iph_points_per_decade = {ppd!r} is not a whole number of at least 1")
    for key in ("slope_from", "slope_to", "iph_max"):
        decades = math.log10(cond[key] / cond["iph_min"])
        if abs(decades - round(decades)) > 1e-6:
            raise SpecError(f"{path}: conditions.{key} = {cond[key]!r} is not a whole number of decades above iph_min")
    return data


_PREFIX = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}


def current_name(amps: float) -> str:
    """A decade current as a figure's name part: 1e-13 -> '100fa', 1e-12 -> '1pa', 1e-6 -> '1ua'."""
    e = math.floor(math.log10(amps) + 1e-9)
    group = 3 * math.floor(e / 3)
    if group not in _PREFIX or abs(amps / 10.0 ** e - 1) > 1e-6:
        raise SpecError(f"{amps!r} A is not a decade current between 1 fA and 1 A")
    return f"{10 ** (e - group)}{_PREFIX[group]}a"


def level_name(amps: float) -> str:
    """A current of one to three significant digits as a figure's name part: 5e-11 -> '50pa',
    1e-12 -> '1pa', 2.5e-10 -> '250pa'. Anything else is refused."""
    if isinstance(amps, bool) or not isinstance(amps, (int, float)) or not 1e-15 <= amps < 1:
        raise SpecError(f"{amps!r} A is not a current between 1 fA and 1 A")
    group = 3 * math.floor(math.log10(amps) / 3 + 1e-9)
    mant = amps / 10.0 ** group
    if abs(mant - round(mant)) > 1e-6 * mant:
        raise SpecError(f"{amps!r} A is not a whole number of {_PREFIX[group] or ''}A")
    return f"{round(mant)}{_PREFIX[group]}a"


def iph_sweep(cond: dict) -> dict:
    """The I_PH sweep of the photo and switch benches, as sweep indices k (I_PH = iph_min * 10^(k/ppd)).

    points: how many; ppd: points a decade; first / last: the indices of slope_from and slope_to;
    decades: (index, name part) of each whole decade from iph_min to iph_max."""
    ppd = cond["iph_points_per_decade"]

    def index(x: float) -> int:
        return round(ppd * math.log10(x / cond["iph_min"]))

    last = index(cond["iph_max"])
    return {
        "points": last + 1,
        "ppd": ppd,
        "first": index(cond["slope_from"]),
        "last": index(cond["slope_to"]),
        "decades": [(k, current_name(cond["iph_min"] * 10 ** (k // ppd))) for k in range(0, last + 1, ppd)],
    }


def environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=False)
    env.globals["um"] = um
    env.globals["model"] = MODEL
    env.globals["level_name"] = level_name
    return env


def render_all(sizes_path: str | Path, spec_path: str | Path, out: str | Path) -> list[Path]:
    """Render build/cells/*.spice and build/benches/*.sp; return the files written.

    Everything is rendered in memory first, so a bad input writes nothing. A device of the sizes file
    that no rendered cell has (a misspelt name) is refused: the template would leave it out without a
    word, and the design would not be the one sized."""
    dev = sizes_mod.load(sizes_path, required=COL_TILE_DEVICES)
    spec = load_spec(spec_path)
    env = environment()
    ctx = {"dev": dev, "spec": spec, "cond": spec["conditions"], "sweep": iph_sweep(spec["conditions"])}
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
