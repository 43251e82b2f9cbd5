"""Export of a laygo2 design as JSON (nm) for the drawing script, draw_klayout.py."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import laygo2

from .tech import LAYERS

FORMAT = "thalamsize-layout-1"
_TRANSFORMS = ("R0", "MX", "MY", "R180")


class ExportError(ValueError):
    pass


def _gds(layer) -> list[int]:
    key = (str(layer[0]), str(layer[1]))
    if key not in LAYERS:
        raise ExportError(f"layer {key[0]}/{key[1]} has no GDS number in the technology")
    return list(LAYERS[key])


def _apply(transform: str, x: int, y: int) -> tuple[int, int]:
    if transform == "R0":
        return x, y
    if transform == "MX":
        return x, -y
    if transform == "MY":
        return -x, y
    if transform == "R180":
        return -x, -y
    raise ExportError(f"transform {transform} is not one of {', '.join(_TRANSFORMS)}")


def rect_box(r) -> list[int]:
    """A laygo2 Rect's drawn box: its corner points widened by its extensions."""
    xy = np.asarray(r.xy)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    return [x0 - int(r.hextension), y0 - int(r.vextension), x1 + int(r.hextension), y1 + int(r.vextension)]


def _rect(layer, box, net) -> dict:
    return {"layer": str(layer[0]), "purpose": str(layer[1]), "gds": _gds(layer), "box": [int(v) for v in box],
            "net": None if net is None else str(net)}


def to_dict(dsn: laygo2.object.database.Design, boundary=None) -> dict:
    out = {"format": FORMAT, "cell": dsn.cellname if getattr(dsn, "cellname", None) else dsn.name,
           "unit_um": 0.001, "instances": [], "rects": [], "labels": [], "pins": []}
    for name, inst in dsn.instances.items():
        if inst.transform not in _TRANSFORMS:
            raise ExportError(f"instance {name}: transform {inst.transform} is not supported")
        params = inst.params or {}
        bad = [k for k, v in params.items() if not isinstance(v, str)]
        if bad:
            raise ExportError(f"instance {name}: parameters {', '.join(bad)} are not strings")
        out["instances"].append({"name": str(name), "library": inst.libname, "cell": inst.cellname,
                                 "params": dict(sorted(params.items())),
                                 "xy": [int(inst.xy[0]), int(inst.xy[1])], "transform": inst.transform})
    for name, vi in dsn.virtual_instances.items():
        ox, oy = int(vi.xy[0]), int(vi.xy[1])
        for ename, e in vi.native_elements.items():
            x0, y0, x1, y1 = rect_box(e)
            (ax, ay), (bx, by) = _apply(vi.transform, x0, y0), _apply(vi.transform, x1, y1)
            box = [ox + min(ax, bx), oy + min(ay, by), ox + max(ax, bx), oy + max(ay, by)]
            out["rects"].append(_rect(e.layer, box, getattr(vi, "netname", None) or (vi.params or {}).get("net")))
    for name, r in dsn.rects.items():
        out["rects"].append(_rect(r.layer, rect_box(r), r.netname))
    for name, p in dsn.pins.items():
        xy = np.asarray(p.xy)
        box = [int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1])]
        out["pins"].append({"name": str(name), "net": str(p.netname), "layer": str(p.layer[0]),
                            "purpose": str(p.layer[1]), "gds": _gds(p.layer), "box": box})
    for name, t in dsn.texts.items():
        out["labels"].append({"text": str(t.text), "layer": str(t.layer[0]), "purpose": str(t.layer[1]),
                              "gds": _gds(t.layer), "xy": [int(t.xy[0]), int(t.xy[1])]})
    if boundary is not None:
        out["boundary"] = [int(v) for v in boundary]
    return out


def write(dsn, path, boundary=None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_dict(dsn, boundary), indent=1) + "\n")
    return path
