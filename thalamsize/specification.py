"""Load and check the specification table, the limits file and the sign-off configuration it names."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import sizes as sizes_mod
from .tablegen import CORNERS as TABLE_PROCESSES

KIT = "ihp-sg13g2"
TOP_KEYS = ("limits", "signoff", "conditions", "margins")
CONDITIONS = ("vref", "iph_min", "iph_max", "iph_points_per_decade", "slope_from", "slope_to", "ton_levels",
              "edge_background", "edge_steps", "mc_step", "row_time_us", "slot_us", "readout_steps",
              "settle_floor_mv", "iv_bus_peak", "iv_headroom", "bus_cap")
# I_PH sweep points a decade
MAX_POINTS_PER_DECADE = 20
# a bias above idd_on's 20 uA is a unit slip
MAX_IBIAS = 20e-6
# bias window rows
WINDOW_ROWS = ("bias_min", "bias_max")
WINDOW_FIGURE = "bias.ibias_na"
# resistor corners of cornerRES.lib, typ when a corner names none
RES = ("typ", "bcs", "wcs")
# pixels of one column's readout
PIXELS = 16
_PREFIX = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}


class SpecError(ValueError):
    """A specification table or limits file that cannot be used; the message names the file and
    the key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"


@dataclass(frozen=True)
class Row:
    """A row of the limits file or the sign-off configuration; a `stretch` row gates nothing."""
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    cell: str
    stretch: bool
    samples: int | None
    statistic: str | None
    source: Path


@dataclass(frozen=True)
class Spec:
    path: Path
    limits: Path
    kit: str
    corners: dict[str, Corner]
    conditions: dict
    rows: dict[str, Row] = field(default_factory=dict)
    margins: dict[str, float] = field(default_factory=dict)
    signoff: Path | None = None
    bias_window: tuple[float, float] | None = None   # A, from the rows WINDOW_ROWS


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
    """The I_PH sweep by index k (I_PH = iph_min 10^(k/ppd)): points, ppd, first and last (slope_from
    and slope_to), and decades, (k, name part) of each whole decade."""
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


def _number(where: str, key: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SpecError(f"{where}: {key} = {v!r} is missing or not a number")
    return float(v)


def _unknown(where: str, table: dict, known: tuple[str, ...], what: str) -> None:
    extra = sorted(set(table) - set(known))
    if extra:
        raise SpecError(f"{where}: unknown key(s) {', '.join(extra)} in {what} (known: {', '.join(known)})")


def limits_path(spec_path: Path, value, key: str = "limits") -> Path:
    """The file a table's `limits` or `signoff` names, relative to the folder above spec/ or absolute."""
    if not isinstance(value, str) or not value:
        what = "the locked specification" if key == "limits" else "the sign-off configuration"
        raise SpecError(f"{spec_path}: no {key} = \"FILE\" naming {what}")
    p = Path(value)
    return p if p.is_absolute() else spec_path.resolve().parent.parent / p


def read_limits(path: Path) -> tuple[str, dict[str, Corner]]:
    """The kit and the corners of a limits file; another kit, a missing or garbled corner, or a
    process that the device tables do not have is refused."""
    data = sizes_mod.read_toml(path, "limits", SpecError)
    kit = data.get("kit")
    if kit != KIT:
        raise SpecError(f"{path}: kit = {kit!r} is not {KIT!r}, the kit this tool sizes for")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{path}: no [[corner]] rows")
    out: dict[str, Corner] = {}
    for r in rows:
        if not isinstance(r, dict) or not isinstance(r.get("name"), str) or not isinstance(r.get("process"), str):
            raise SpecError(f"{path}: corner {r!r} lacks a name, process, vdd or temp")
        where = f"{path}: corner {r['name']}"
        try:
            vdd, temp = _number(where, "vdd", r.get("vdd")), _number(where, "temp", r.get("temp"))
        except SpecError:
            raise SpecError(f"{path}: corner {r!r} lacks a name, process, vdd or temp") from None
        if r["process"] not in TABLE_PROCESSES:
            raise SpecError(f"{where}: process = {r['process']!r} is not one of the device tables' "
                            f"{', '.join(TABLE_PROCESSES)}")
        if vdd <= 0:
            raise SpecError(f"{where}: vdd = {vdd:g} V is not above 0 V")
        res = r.get("res", "typ")
        if res not in RES:
            raise SpecError(f"{where}: res = {res!r} is not one of the kit's resistor corners {', '.join(RES)}")
        if r["name"] in out:
            raise SpecError(f"{where}: the name is given twice")
        out[r["name"]] = Corner(r["name"], r["process"], vdd, temp, res)
    return kit, out


def _within(where: str, key: str, v, lo: float, hi: float) -> float:
    """A current within the I_PH sweep, iph_min .. iph_max; the message names the key and the bound."""
    x = _number(where, key, v)
    if x < lo * (1 - 1e-9):
        raise SpecError(f"{where}: {key} = {x!r} A is below iph_min = {lo!r} A")
    if x > hi * (1 + 1e-9):
        raise SpecError(f"{where}: {key} = {x!r} A is above iph_max = {hi!r} A")
    return x


def check_conditions(where: str, cond: dict, corners: dict[str, Corner]) -> None:
    """Raise SpecError at the first condition that breaks a bound; `where` names the file."""
    c = f"{where}: conditions"
    _unknown(where, cond, CONDITIONS, "[conditions]")
    for key in ("vref", "iph_min", "iph_max", "slope_from", "slope_to", "row_time_us", "slot_us",
                "settle_floor_mv", "edge_background", "mc_step", "iv_bus_peak", "iv_headroom", "bus_cap"):
        _number(where, f"conditions.{key}", cond.get(key))
    ppd = cond.get("iph_points_per_decade")
    if isinstance(ppd, bool) or not isinstance(ppd, int) or not 1 <= ppd <= MAX_POINTS_PER_DECADE:
        raise SpecError(f"{c}.iph_points_per_decade = {ppd!r} is not a whole number from 1 to "
                        f"{MAX_POINTS_PER_DECADE}")
    low = min(corners.values(), key=lambda k: k.vdd)
    if not 0 < cond["vref"] < low.vdd:
        raise SpecError(f"{c}.vref = {cond['vref']!r} V is not above 0 V and below {low.vdd:g} V, the "
                        f"lowest supply of the specification's corners ({low.name})")
    if cond["iph_min"] < 1e-15:
        raise SpecError(f"{c}.iph_min = {cond['iph_min']!r} A is below 1 fA")
    if cond["iph_max"] >= 1:
        raise SpecError(f"{c}.iph_max = {cond['iph_max']!r} A is not below 1 A")
    if not 0 < cond["iph_min"] < cond["slope_from"] < cond["slope_to"] < cond["iph_max"]:
        raise SpecError(f"{where}: need 0 < iph_min < slope_from < slope_to < iph_max")
    for key in ("slope_from", "slope_to", "iph_max"):
        decades = math.log10(cond[key] / cond["iph_min"])
        if abs(decades - round(decades)) > 1e-6:
            raise SpecError(f"{c}.{key} = {cond[key]!r} is not a whole number of decades above iph_min")
    lo, hi = cond["iph_min"], cond["iph_max"]
    if cond["row_time_us"] <= 0:
        raise SpecError(f"{c}.row_time_us = {cond['row_time_us']!r} us is not above 0 us")
    if cond["slot_us"] <= 0:
        raise SpecError(f"{c}.slot_us = {cond['slot_us']!r} us is not above 0 us")
    if PIXELS * cond["slot_us"] > cond["row_time_us"] * (1 + 1e-9):
        raise SpecError(f"{c}.slot_us = {cond['slot_us']!r} us: {PIXELS} slots (one column's readout) take "
                        f"longer than row_time_us = {cond['row_time_us']!r} us")
    levels = cond.get("ton_levels")
    if not isinstance(levels, list) or not 1 <= len(levels) <= 6:
        raise SpecError(f"{c}.ton_levels = {levels!r} is not a list of one to six currents")
    for v in levels:
        name = level_name(v)
        if not lo <= v <= hi:
            raise SpecError(f"{c}.ton_levels: {name} is outside iph_min .. iph_max")
    if sorted(set(levels)) != levels:
        raise SpecError(f"{c}.ton_levels must rise, each level once")
    bg = _within(where, "conditions.edge_background", cond["edge_background"], lo, hi)
    steps = cond.get("edge_steps")
    if not isinstance(steps, list) or not steps:
        raise SpecError(f"{c}.edge_steps = {steps!r} is not a list of currents")
    for s in steps:
        x = _number(where, "conditions.edge_steps", s)
        if x <= bg:
            raise SpecError(f"{c}.edge_steps: {s!r} A is not a current above edge_background = {bg!r} A")
        _within(where, "conditions.edge_steps", x, lo, hi)
        level_name(x)  # a step names its figures
    if sorted(steps) != steps or len(set(steps)) != len(steps):
        raise SpecError(f"{c}.edge_steps must rise, each step once")
    if cond["mc_step"] not in steps:
        raise SpecError(f"{c}.mc_step = {cond['mc_step']!r} is not one of edge_steps {steps}")
    readout = cond.get("readout_steps")
    if not isinstance(readout, list) or not readout or any(s not in steps for s in readout):
        raise SpecError(f"{c}.readout_steps = {readout!r} is not a list of edge_steps {steps}")
    if sorted(set(readout)) != readout:
        raise SpecError(f"{c}.readout_steps must rise, each step once")
    if not 0 < cond["settle_floor_mv"] < 100:
        raise SpecError(f"{c}.settle_floor_mv = {cond['settle_floor_mv']!r} mV is not above 0 mV and below 100 mV")
    if not 0 < cond["iv_bus_peak"] <= 1e-3:
        raise SpecError(f"{c}.iv_bus_peak = {cond['iv_bus_peak']!r} A is not above 0 A and at most 1 mA")
    if not 0 <= cond["iv_headroom"] <= 1:
        raise SpecError(f"{c}.iv_headroom = {cond['iv_headroom']!r} is not a fraction from 0 to 1")
    if not 0 < cond["bus_cap"] <= 1e-9:
        raise SpecError(f"{c}.bus_cap = {cond['bus_cap']!r} F is not above 0 F and at most 1 nF")


def read_rows(path: Path, data: dict) -> dict[str, Row]:
    """The [[spec]] rows of a limits file or sign-off configuration (already read as `data`)."""
    rows = data.get("spec", [])
    if not isinstance(rows, list):
        raise SpecError(f"{path}: spec is not a list of [[spec]] rows")
    out: dict[str, Row] = {}
    for r in rows:
        if not isinstance(r, dict) or not isinstance(r.get("name"), str) or not r["name"]:
            raise SpecError(f"{path}: a [[spec]] row without a name: {r!r}")
        where = f"{path}: row {r['name']}"
        if not isinstance(r.get("figure"), str) or "." not in r["figure"]:
            raise SpecError(f"{where}: figure = {r.get('figure')!r} is not BENCH.NAME")
        bounds = {}
        for key in ("min", "max"):
            if key in r:
                bounds[key] = _number(where, key, r[key])
        if not bounds:
            raise SpecError(f"{where}: neither min nor max")
        samples = r.get("samples")
        if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
            raise SpecError(f"{where}: samples = {samples!r} is not a whole number above 0")
        if r["name"] in out:
            raise SpecError(f"{where}: the name is given twice")
        out[r["name"]] = Row(r["name"], r["figure"], bounds.get("min"), bounds.get("max"), str(r.get("unit", "")),
                             str(r.get("cell", "")), bool(r.get("stretch", False)), samples,
                             r.get("statistic"), path)
    return out


def read_signoff(path: Path, limits: Path) -> dict[str, Row]:
    """The project's own [[spec]] rows of a sign-off configuration that includes `limits`."""
    data = sizes_mod.read_toml(path, "sign-off configuration", SpecError)
    inc = data.get("include")
    root = path.resolve().parent.parent
    if not isinstance(inc, str) or (root / inc).resolve() != limits.resolve():
        raise SpecError(f"{path}: include = {inc!r} is not the specification's limits file {limits}")
    return read_rows(path, data)


def bias_window(rows: dict[str, Row], where: str) -> tuple[float, float]:
    """The bias window (A) from the rows WINDOW_ROWS; `where` names the files in a refusal."""
    found = []
    for name, side in zip(WINDOW_ROWS, ("min", "max")):
        r = rows.get(name)
        if r is None:
            raise SpecError(f"{where}: no row {name} (figure {WINDOW_FIGURE}, nA): the tile is sized over the "
                            "bias window of the rows bias_min and bias_max")
        bound = r.min if side == "min" else r.max
        other = r.max if side == "min" else r.min
        if r.figure != WINDOW_FIGURE or r.unit != "nA" or bound is None or other is not None:
            raise SpecError(f"{r.source}: row {name} is not a {side} of {WINDOW_FIGURE} in nA")
        found.append(bound)
    lo, hi = found
    if not 0 < lo < hi <= MAX_IBIAS * 1e9:
        raise SpecError(f"{rows[WINDOW_ROWS[0]].source}: the bias window {lo:g} to {hi:g} nA is not 0 < bias_min < "
                        f"bias_max <= {MAX_IBIAS * 1e9:g} nA (the specification's column supply limit idd_on)")
    return lo * 1e-9, hi * 1e-9


def load(path: str | Path) -> Spec:
    """Read and check a specification table, the limits file it names and the sign-off
    configuration it names (if any)."""
    path = Path(path)
    data = sizes_mod.read_toml(path, "specification", SpecError)
    _unknown(str(path), data, TOP_KEYS, "the table's top level")
    lim = limits_path(path, data.get("limits"))
    kit, corners = read_limits(lim)
    cond = data.get("conditions")
    if not isinstance(cond, dict):
        raise SpecError(f"{path}: no [conditions] table")
    check_conditions(str(path), cond, corners)
    rows = read_rows(lim, sizes_mod.read_toml(lim, "limits", SpecError))
    sign = None
    if "signoff" in data:
        sign = limits_path(path, data["signoff"], "signoff")
        for name, row in read_signoff(sign, lim).items():
            if name in rows:
                raise SpecError(f"{sign}: row {name} is also a row of {lim}")
            rows[name] = row
    window = bias_window(rows, f"{lim}" + (f" or {sign}" if sign else ""))
    margins = data.get("margins", {})
    if not isinstance(margins, dict):
        raise SpecError(f"{path}: margins is not a table")
    for key, v in margins.items():
        if key not in rows:
            raise SpecError(f"{path}: margins.{key}: no row of that name in {lim}"
                            + (f" or {sign}" if sign else ""))
        x = _number(str(path), f"margins.{key}", v)
        if not 0 <= x < 1:
            raise SpecError(f"{path}: margins.{key} = {v!r} is not a fraction from 0 to below 1")
    return Spec(path, lim, kit, corners, cond, rows, {k: float(v) for k, v in margins.items()}, sign, window)
