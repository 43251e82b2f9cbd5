"""Load and check the sizes files (design/column.sizes.toml, design/bias.sizes.toml)."""
from __future__ import annotations

import math
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from .tablegen import L_UM, W_UM

# kit minimums (SG13_dev PCells) and layout grid
MIN_WF = {"nmos": 0.30, "pmos": 0.30}
MIN_L = {"nmos": 0.45, "pmos": 0.40}
MIN_DIODE = 0.78
GRID = 0.01
# widest finger and longest gate of the device tables
MAX_WF = max(W_UM)
MAX_L = {"nmos": max(L_UM["sg13_hv_nmos"]), "pmos": max(L_UM["sg13_hv_pmos"])}
# fingers of one device, twice the link's ten
MAX_NF = 20
# photodiode side, the smaller side of the tile outline
MAX_DIODE = 25.0
# the solver's mirror and link bounds (DR-6). check_solved holds them, not the loader, so that a
# planted fault's W/3, L/3 or single link finger loads; the 30 nm grid keeps W/3 and L/3 on 10 nm.
MIRRORS = ("MPD", "MP2", "MP3", "MN1", "MN2")
MIRROR_GRID = 0.03
MIRROR_MIN_WF = 0.9
MIRROR_MIN_L = {"nmos": 1.35, "pmos": 1.20}
LINK = ("MP4A", "MP4B")
LINK_FINGERS = 10
# rhigh bounds of the kit's PCell (sg13g2_tech.json)
RHIGH_MIN_W = 0.50
RHIGH_MIN_L = 0.96
RHIGH_MAX_W = 1000.0
RHIGH_MAX_L = 1000.0
RHIGH_MIN_PS = 0.18
# keep ps under 0.4 um, where the PCell starts drawing broken meanders with an even b
RHIGH_MAX_PS = 0.39
# 33 stripes fit inside a column's guard ring
RHIGH_MAX_B = 32
# rppd bounds of the kit's PCell; ps and b held as for rhigh
RPPD_MIN_W = 0.50
RPPD_MIN_L = 0.50
# cap_cmim sides of the kit's PCell (Mim.a; at most 5625 um2, Mim.g)
CMIM_MIN_SIDE = 1.14
CMIM_MAX_SIDE = 75.0
# each tile's MB1 copies the bias 1:1
BIAS_MIRROR = {"MBP1": "MB1", "MBP2": "MB1"}
KINDS = ("nmos", "pmos", "dpantenna", "rhigh", "rppd", "cap_cmim")
KEYS = {"nmos": ("wf", "l", "nf"), "pmos": ("wf", "l", "nf"), "dpantenna": ("w", "l"), "rhigh": ("w", "l", "b", "ps"),
        "rppd": ("w", "l", "b", "ps"), "cap_cmim": ("w", "l")}
RESISTORS = {"rhigh": (RHIGH_MIN_W, RHIGH_MIN_L), "rppd": (RPPD_MIN_W, RPPD_MIN_L)}


class SizesError(ValueError):
    """A sizes file that cannot be used; the message names the file and the device."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    wf: float = 0.0
    l: float = 0.0
    nf: int = 1
    w: float = 0.0  # diodes and resistors
    b: int = 0      # resistors: bends
    ps: float = 0.0  # resistors: poly space between stripes

    @property
    def w_total(self) -> float:
        return self.wf * self.nf


def _on_grid(x: float, grid: float) -> bool:
    n = round(x / grid)
    return math.isclose(n * grid, x, rel_tol=0, abs_tol=1e-9)


def _num(path, name, key, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{path}: device {name}: {key} = {value!r} is not a number")
    return float(value)


def check_device(path, d: Device) -> None:
    """Raise SizesError when a device breaks a kit minimum, an upper bound or the 10 nm grid."""
    p = f"{path}: device {d.name}"
    if d.kind in RESISTORS:
        _check_resistor(p, d)
        return
    if d.kind == "cap_cmim":
        for key, v in (("w", d.w), ("l", d.l)):
            if v < CMIM_MIN_SIDE - 1e-9:
                raise SizesError(f"{p}: {key} = {v} um is below the kit's minimum {CMIM_MIN_SIDE} um")
            if v > CMIM_MAX_SIDE + 1e-9:
                raise SizesError(f"{p}: {key} = {v} um is above {CMIM_MAX_SIDE} um, the kit's largest square")
            if not _on_grid(v, GRID):
                raise SizesError(f"{p}: {key} = {v} um is off the {GRID} um grid")
        return
    if d.kind == "dpantenna":
        for key, v in (("w", d.w), ("l", d.l)):
            if v < MIN_DIODE - 1e-9:
                raise SizesError(f"{p}: {key} = {v} um is below the kit's minimum {MIN_DIODE} um")
            if v > MAX_DIODE + 1e-9:
                raise SizesError(f"{p}: {key} = {v} um is above {MAX_DIODE} um, the smaller side of the tile "
                                 f"outline of the specification's tile_width and tile_height rows")
            if not _on_grid(v, GRID):
                raise SizesError(f"{p}: {key} = {v} um is off the {GRID} um grid")
        return
    if d.wf < MIN_WF[d.kind] - 1e-9:
        raise SizesError(f"{p}: wf = {d.wf} um is below the kit's minimum {MIN_WF[d.kind]} um")
    if d.wf > MAX_WF + 1e-9:
        raise SizesError(f"{p}: wf = {d.wf} um is above {MAX_WF} um, the widest finger of the device tables "
                         f"(build step 1); a wider device takes more fingers")
    if d.l < MIN_L[d.kind] - 1e-9:
        raise SizesError(f"{p}: l = {d.l} um is below the kit's minimum {MIN_L[d.kind]} um")
    if d.l > MAX_L[d.kind] + 1e-9:
        raise SizesError(f"{p}: l = {d.l} um is above {MAX_L[d.kind]} um, the longest gate of the device tables "
                         f"(build step 1)")
    if d.nf < 1:
        raise SizesError(f"{p}: nf = {d.nf} must be at least 1")
    if d.nf > MAX_NF:
        raise SizesError(f"{p}: nf = {d.nf} is above {MAX_NF}, the most fingers of one device (a row across "
                         f"the tile)")
    for key, v in (("wf", d.wf), ("l", d.l)):
        if not _on_grid(v, GRID):
            raise SizesError(f"{p}: {key} = {v} um is off the {GRID} um grid")


def _check_resistor(p: str, d: Device) -> None:
    min_w, min_l = RESISTORS[d.kind]
    for key, v, low, high in (("w", d.w, min_w, RHIGH_MAX_W), ("l", d.l, min_l, RHIGH_MAX_L),
                              ("ps", d.ps, RHIGH_MIN_PS, RHIGH_MAX_PS)):
        if v < low - 1e-9:
            raise SizesError(f"{p}: {key} = {v} um is below the kit's minimum {low} um")
        if v > high + 1e-9 and key == "ps":
            raise SizesError(f"{p}: ps = {v} um is above {high} um; from 0.4 um on the kit's PCell draws broken "
                             f"meanders with an even b")
        if v > high + 1e-9:
            raise SizesError(f"{p}: {key} = {v} um is above {high} um, the kit PCell's largest")
        if not _on_grid(v, GRID):
            raise SizesError(f"{p}: {key} = {v} um is off the {GRID} um grid")
    if d.b < 0:
        raise SizesError(f"{p}: b = {d.b} is below 0")
    if d.b > RHIGH_MAX_B:
        raise SizesError(f"{p}: b = {d.b} is above {RHIGH_MAX_B}, the most bends whose stripes fit across a column")


def read_toml(path: Path, what: str, error: type[Exception]) -> dict:
    """A TOML file's tables; a missing file or bad TOML raises `error` naming the file."""
    if not path.is_file():
        raise error(f"{path}: no such {what} file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise error(f"{path}: not valid TOML: {e}") from None


def load(path: str | Path, schematic: Mapping[str, str] | None = None) -> dict[str, Device]:
    """Read and check a sizes file; `schematic` (name -> kind) names the devices it must hold."""
    path = Path(path)
    data = read_toml(path, "sizes", SizesError)
    table = data.get("device")
    if not isinstance(table, dict) or not table:
        raise SizesError(f"{path}: no [device.NAME] tables")
    out: dict[str, Device] = {}
    for name, row in table.items():
        if not isinstance(row, dict):
            raise SizesError(f"{path}: device {name}: not a table")
        kind = row.get("kind")
        if kind not in KINDS:
            raise SizesError(f"{path}: device {name}: kind = {kind!r} is not one of {', '.join(KINDS)}")
        allowed = {"kind", *KEYS[kind]}
        extra = set(row) - allowed
        missing = allowed - set(row)
        if extra:
            raise SizesError(f"{path}: device {name}: unknown key(s) {', '.join(sorted(extra))}")
        if missing:
            raise SizesError(f"{path}: device {name}: missing key(s) {', '.join(sorted(missing))}")
        for key in ("nf", "b"):
            if key in row and (isinstance(row[key], bool) or not isinstance(row[key], int)):
                raise SizesError(f"{path}: device {name}: {key} = {row[key]!r} is not a whole number")
        values = {k: (row[k] if k in ("nf", "b") else _num(path, name, k, row[k])) for k in KEYS[kind]}
        d = Device(name, kind, **values)
        check_device(path, d)
        out[name] = d
    schematic = schematic or {}
    absent = [n for n in schematic if n not in out]
    if absent:
        raise SizesError(f"{path}: device(s) {', '.join(absent)} missing")
    for name, kind in schematic.items():
        if out[name].kind != kind:
            raise SizesError(f"{path}: device {name}: kind = {out[name].kind!r} differs from the schematic's "
                             f"{kind!r}")
    return out


def check_solved_device(path, d: Device) -> None:
    """Raise SizesError when a mirror or link device breaks a bound of the solver's (DR-6)."""
    p = f"{path}: device {d.name}"
    if d.name in MIRRORS:
        if d.kind not in MIRROR_MIN_L:
            raise SizesError(f"{p}: mirror kind = {d.kind!r} is not a MOS kind (DR-6)")
        if d.wf < MIRROR_MIN_WF - 1e-9:
            raise SizesError(f"{p}: mirror wf = {d.wf} um is below {MIRROR_MIN_WF} um (DR-6)")
        if d.l < MIRROR_MIN_L[d.kind] - 1e-9:
            raise SizesError(f"{p}: mirror l = {d.l} um is below {MIRROR_MIN_L[d.kind]} um (DR-6)")
        for key, v in (("wf", d.wf), ("l", d.l)):
            if not _on_grid(v, MIRROR_GRID):
                raise SizesError(f"{p}: mirror {key} = {v} um is off the {MIRROR_GRID} um grid (DR-6)")
    if d.name in LINK and d.nf != LINK_FINGERS:
        raise SizesError(f"{p}: the link is drawn as {LINK_FINGERS} equal fingers, not nf = {d.nf} (DR-6)")


def check_solved(path: str | Path) -> dict[str, Device]:
    """Load a sizes file the solver wrote and hold its mirrors and link to DR-6; a file without every
    mirror and link device is refused."""
    dev = load(path)
    absent = [n for n in (*MIRRORS, *LINK) if n not in dev]
    if absent:
        raise SizesError(f"{path}: device(s) {', '.join(absent)} missing; the solver sizes every mirror "
                         f"and link device")
    for name in (*MIRRORS, *LINK):
        check_solved_device(path, dev[name])
    return dev


def check_bias_mirror(bias_path: str | Path, tile_path: str | Path) -> None:
    """Refuse a bias sizes file whose MBP1 or MBP2 is not the tile's MB1, naming both files."""
    bias = load(bias_path)
    tile = load(tile_path)
    for name, twin in BIAS_MIRROR.items():
        if name not in bias:
            raise SizesError(f"{bias_path}: device {name} missing")
        if twin not in tile:
            raise SizesError(f"{tile_path}: device {twin} missing")
        a, t = bias[name], tile[twin]
        if (a.kind, a.wf, a.l, a.nf) != (t.kind, t.wf, t.l, t.nf):
            raise SizesError(f"{bias_path}: device {name} ({a.kind} wf {a.wf:g}, l {a.l:g}, nf {a.nf}) differs from "
                             f"{twin} of {tile_path} ({t.kind} wf {t.wf:g}, l {t.l:g}, nf {t.nf}); each tile's {twin} "
                             f"copies the bias 1:1 only at the same size")
