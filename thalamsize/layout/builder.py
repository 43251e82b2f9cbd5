"""The laygo2 design a cell is drawn into, and its drawing primitives (nm, on the grids of tech.py)."""
from __future__ import annotations

import itertools

import laygo2
from laygo2.object.physical import Rect, Text

from . import tech


class LayoutError(ValueError):
    """The cell cannot be laid out as specified; the message says which device or net."""


def snap_down(v: int, pitch: int) -> int:
    return (v // pitch) * pitch


def snap_up(v: int, pitch: int) -> int:
    return -((-v) // pitch) * pitch


class CellBuilder:
    def __init__(self, name: str):
        self.templates, self.grids = tech.load()
        self.pg = self.grids["placement"]
        self.rg = self.grids["routing_23"]
        self.dsn = laygo2.object.database.Design(name=name, libname="thalamsize")
        self.name = name
        self._n = itertools.count()

    def instance(self, cellname, params, x, y, name):
        if x % tech.PLACE_PITCH or y % tech.PLACE_PITCH:
            raise LayoutError(f"{name}: ({x}, {y}) is off the {tech.PLACE_PITCH} nm placement grid")
        inst = self.templates[cellname].generate(name=f"I{next(self._n)}_{name}", params=dict(params))
        self.dsn.place(inst, self.pg, [x // tech.PLACE_PITCH, y // tech.PLACE_PITCH])
        return inst

    def rect(self, layer, box, net=None, purpose="drawing"):
        x0, y0, x1, y1 = (int(v) for v in box)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rect {box}")
        r = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=net, name=f"R{next(self._n)}")
        self.dsn.append(r)
        return r

    def via(self, which, x, y, net=None):
        v = self.templates[which].generate(name=f"V{next(self._n)}", params={"net": net} if net else None)
        v.xy = [int(x), int(y)]
        self.dsn.append(v)
        return v

    def label(self, text, layer, x, y):
        self.dsn.append(Text(xy=[int(x), int(y)], layer=[layer, "text"], text=text, name=f"T{next(self._n)}"))
