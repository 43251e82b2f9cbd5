"""The equation layer: col_tile's and col_bias's figures from the device tables, the sizes, the
specification and the kit's own files."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist, sizes, specification, tables
from ..specification import Corner

ROOT = Path(__file__).resolve().parents[2]
SPEC = "spec/column.toml"
SIZES = "design/column.sizes.toml"
TABLES = "build/tables"
MODEL = netlist.MODEL  # kind -> device name of the tables


# a number as the kit's model files write one, no expression
PLAIN_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def kit_folder(pdk_root: str | Path | None = None) -> Path:
    """The kit's folder under `pdk_root`, or under $PDK_ROOT (default /opt/pdk)."""
    base = Path(pdk_root) if pdk_root is not None else Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return base / tables.KIT


class EquationError(ValueError):
    """A prediction that cannot be made; the message names the cause."""


def read_corners(spec_path: str | Path = SPEC) -> dict[str, Corner]:
    """The corners of the limits file that the specification table names."""
    return specification.load(spec_path).corners


def place_corner(name: str | None, process: str | None, vdd, temp, spec_path: str | Path = SPEC) -> Corner:
    """The corner a run names, held to the specification's: a name it does not list, or a process,
    supply or temperature other than the listed corner's, is refused."""
    known = read_corners(spec_path)
    if not name:
        raise EquationError("no corner named (SIGNOFF_CORNER is not set)")
    if name not in known:
        raise EquationError(f"corner {name!r} is not one of the specification's: {', '.join(known)}")
    c = known[name]
    try:
        given = (str(process), float(vdd), float(temp))
    except (TypeError, ValueError):
        raise EquationError(f"corner {name}: process {process!r}, vdd {vdd!r}, temp {temp!r} cannot be read") from None
    if given[0] != c.process or not math.isclose(given[1], c.vdd, abs_tol=1e-6) or not math.isclose(given[2], c.temp, abs_tol=1e-6):
        raise EquationError(f"corner {name}: the run says {given[0]}, {given[1]:g} V, {given[2]:g} C; the "
                            f"specification says {c.process}, {c.vdd:g} V, {c.temp:g} C")
    return c


def corner_from_env(env=None, spec_path: str | Path = SPEC) -> Corner:
    """The corner of a signoff run, from SIGNOFF_CORNER, _PROCESS, _VDD and _TEMP."""
    env = os.environ if env is None else env
    return place_corner(env.get("SIGNOFF_CORNER"), env.get("SIGNOFF_PROCESS"), env.get("SIGNOFF_VDD"),
                        env.get("SIGNOFF_TEMP"), spec_path)


@dataclass
class Tile:
    """col_tile's devices at one corner; `bias` is the current (A) through the bias cell's diode MBP2,
    None until given."""
    corner: Corner
    dev: dict[str, sizes.Device]
    cond: dict
    nmos: tables.Table
    pmos: tables.Table
    spec_path: Path = field(default=Path(SPEC))
    bias: float | None = None
    # results are keyed by the devices they rest on, since the solver changes others between evaluations
    cache: dict = field(default_factory=dict, repr=False)

    @classmethod
    def load(cls, corner: Corner, sizes_path: str | Path = SIZES, spec_path: str | Path = SPEC,
             tables_dir: str | Path = TABLES, bias: float | None = None) -> "Tile":
        dev = sizes.load(sizes_path, schematic=netlist.COL_TILE_DEVICES)
        cond = specification.load(spec_path).conditions
        tab = {k: tables.find(tables_dir, MODEL[k], corner.process, corner.temp) for k in MODEL}
        return cls(corner, dev, cond, tab["nmos"], tab["pmos"], Path(spec_path), bias)

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def table(self, name: str) -> tables.Table:
        d = self.device(name)
        return self.nmos if d.kind == "nmos" else self.pmos

    def device(self, name: str) -> sizes.Device:
        if name not in self.dev:
            raise EquationError(f"no device {name} in the sizes")
        d = self.dev[name]
        if d.kind not in MODEL:
            raise EquationError(f"{name} is a {d.kind}, not a MOS device of the tables")
        return d

    def op(self, name: str, vgs: float, vds: float, vbs: float = 0.0, l: float | None = None,
           wf: float | None = None, nf: int | None = None) -> dict[str, float]:
        """Device `name` (L, finger width or count replaced if given) at a bias in source-referred
        magnitudes (V_SG, V_SD for a pMOS): id (A), gm, gds, gmb (S), cgg (F), vt (V)."""
        d = self.device(name)
        L, W, n = (d.l if l is None else l), (d.wf if wf is None else wf), (d.nf if nf is None else nf)
        r = self.table(name).at(L, W, vgs, vds, vbs)
        i = r["ID/W"] * W * n
        return {"id": i, "gm": r["gm/ID"] * i, "gds": r["gds/ID"] * i, "gmb": r["gmb/ID"] * i,
                "cgg": r["cgg/W"] * W * n, "vt": r["V_T"]}

    def current(self, name: str, vgs: float, vds: float, vbs: float = 0.0, **kw) -> float:
        return self.op(name, vgs, vds, vbs, **kw)["id"]

    def vgs(self, name: str, current: float, vds: float, vbs: float = 0.0) -> float:
        """|V_GS| of device `name` carrying `current` (A) at |V_DS| and |V_BS|."""
        d = self.device(name)
        return self.table(name).vgs_for(current / (d.wf * d.nf), d.l, d.wf, vds, vbs)

    def diode_vgs(self, name: str, current: float, tol: float = 1e-7, limit: int = 60) -> float:
        """|V_GS| = |V_DS| of a diode-connected device carrying `current` (A), within `limit` fixed-point
        steps."""
        v = 1.0
        for _ in range(limit):
            nxt = self.vgs(name, current, vds=v, vbs=0.0)
            if abs(nxt - v) < tol:
                return nxt
            v = nxt
        raise EquationError(f"{name}: the diode's V_GS at {current:g} A did not settle within {limit} steps")
