"""Load and check design/column.sizes.toml.

Every error names the file and the device. Nothing is written by this module.
"""
from __future__ import annotations

import math
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from .tablegen import L_UM, W_UM

# Kit minimums (SG13_dev PCells nmosHV / pmosHV: Wmin 0.30 um; Lmin 0.45 um nMOS, 0.40 um pMOS;
# dpantenna 0.78 um square minimum as drawn by its PCell) and the project's layout grid.
MIN_WF = {"nmos": 0.30, "pmos": 0.30}
MIN_L = {"nmos": 0.45, "pmos": 0.40}
MIN_DIODE = 0.78
GRID = 0.01
# Upper bounds. Widest finger and longest gate: the device tables of build step 1 sweep the finger
# width from the kit's minimum to 5 um and L to 10 um (thalamsize.tablegen.W_UM and L_UM), and the
# equation layer reads only those tables, never beyond their range, so a wider finger or a longer
# gate would have no table behind it and is refused; a wider device takes more fingers.
MAX_WF = max(W_UM)
MAX_L = {"nmos": max(L_UM["sg13_hv_nmos"]), "pmos": max(L_UM["sg13_hv_pmos"])}
# Most fingers of one device: twice the link's ten. At the kit's shortest gate a finger adds 0.83 um
# to its row as drawn (MN5 to MN7's row of the tile, `make build` at 92058ce), so 20 fingers take
# about 17 um of the about 23 um inside the guard ring of a tile at the specification's tile_width
# of 26 um. The bound also keeps the layout generator's work (it places and routes every finger)
# within a count.
MAX_NF = 20
# Largest side of the photodiode stand-in: the smaller side of the tile outline of the
# specification's stretch rows (tile_width 26 um, tile_height 25 um).
MAX_DIODE = 25.0
# Mirror devices (DR-6): W per finger >= 0.9 um, L >= 1.35 um (nMOS) / 1.20 um (pMOS), 30 nm grid,
# so that W/3 and L/3 stay legal and on the grid.
MIRRORS = ("MPD", "MP2", "MP3", "MN1", "MN2")
MIRROR_GRID = 0.03
MIRROR_MIN_WF = 0.9
MIRROR_MIN_L = {"nmos": 1.35, "pmos": 1.20}
LINK = ("MP4A", "MP4B")
LINK_FINGERS = 10
KINDS = ("nmos", "pmos", "dpantenna")


class SizesError(ValueError):
    """A sizes file that cannot be used; the message names the file and the device."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    wf: float = 0.0
    l: float = 0.0
    nf: int = 1
    w: float = 0.0  # diodes only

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
    """Raise SizesError when a device breaks a kit minimum, an upper bound, the grid or a DR-6 bound."""
    p = f"{path}: device {d.name}"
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
    if d.name in MIRRORS:
        if d.wf < MIRROR_MIN_WF - 1e-9:
            raise SizesError(f"{p}: mirror wf = {d.wf} um is below {MIRROR_MIN_WF} um (DR-6)")
        if d.l < MIRROR_MIN_L[d.kind] - 1e-9:
            raise SizesError(f"{p}: mirror l = {d.l} um is below {MIRROR_MIN_L[d.kind]} um (DR-6)")
        for key, v in (("wf", d.wf), ("l", d.l)):
            if not _on_grid(v, MIRROR_GRID):
                raise SizesError(f"{p}: mirror {key} = {v} um is off the {MIRROR_GRID} um grid (DR-6)")
    if d.name in LINK and d.nf != LINK_FINGERS:
        raise SizesError(f"{p}: the link is drawn as {LINK_FINGERS} equal fingers, not nf = {d.nf} (DR-6)")


def read_toml(path: Path, what: str, error: type[Exception]) -> dict:
    """A TOML file's tables; a missing file or bad TOML raises `error` naming the file."""
    if not path.is_file():
        raise error(f"{path}: no such {what} file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise error(f"{path}: not valid TOML: {e}") from None


def load(path: str | Path, schematic: Mapping[str, str] | None = None) -> dict[str, Device]:
    """Read a sizes file; every device is checked. `schematic` (device name -> kind, such as
    thalamsize.netlist.COL_TILE_DEVICES) names the devices that must be present, each of its kind."""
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
        if kind == "dpantenna":
            allowed = {"kind", "w", "l"}
        else:
            allowed = {"kind", "wf", "l", "nf"}
        extra = set(row) - allowed
        missing = allowed - set(row)
        if extra:
            raise SizesError(f"{path}: device {name}: unknown key(s) {', '.join(sorted(extra))}")
        if missing:
            raise SizesError(f"{path}: device {name}: missing key(s) {', '.join(sorted(missing))}")
        if kind == "dpantenna":
            d = Device(name, kind, w=_num(path, name, "w", row["w"]), l=_num(path, name, "l", row["l"]))
        else:
            nf = row["nf"]
            if isinstance(nf, bool) or not isinstance(nf, int):
                raise SizesError(f"{path}: device {name}: nf = {nf!r} is not a whole number")
            d = Device(name, kind, wf=_num(path, name, "wf", row["wf"]), l=_num(path, name, "l", row["l"]), nf=nf)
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
